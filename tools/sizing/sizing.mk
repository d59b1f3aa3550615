# SIZING TABLES
# Included from the top Makefile; keeps whatever default goal was set before it.
sizing_default_goal := $(.DEFAULT_GOAL)

.PHONY: tables sizing-test

tables:
	python3 tools/sizing/sizing.py

sizing-test:
	python3 tools/sizing/test_sizing.py

.DEFAULT_GOAL := $(sizing_default_goal)
