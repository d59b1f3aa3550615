import pytest

from simulation import SimulationError, inner_net

SCHEMATIC = """\
.subckt tdc_comparator vcap vt vbn below vdd vss
xm1 o1n vcap tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3
.ends tdc_comparator
.subckt tdc_interp frac conv convb vbn below vcap vt vdd vss
xstretcher frac conv convb vbn vcap vt vdd vss tdc_stretcher
xcomparator vcap vt vbn below vdd vss tdc_comparator
.ends tdc_interp
"""

EXTRACTED = """\
.subckt tdc_interp frac conv convb vbn below vcap vt vdd vss
X92 xcomparator_tail vcap xcomparator_o1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
X93 xcomparator_o2 xcomparator_o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Cw61 vcap xcomparator_o1 7.87e-17
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return path


# SCHEMATIC AND LAYOUT

def test_schematic_keeps_the_hierarchy(tmp_path):
    assert inner_net(write(tmp_path, SCHEMATIC), "tdc_interp", "xcomparator", "o2") == "xcomparator.o2"


def test_extracted_layout_is_flat(tmp_path):
    assert inner_net(write(tmp_path, EXTRACTED), "tdc_interp", "xcomparator", "o2") == "xcomparator_o2"


def test_extracted_net_is_matched_whole(tmp_path):
    # o1 exists, o1n too: asking for o1 must not take o1n, and asking for o3 finds nothing
    assert inner_net(write(tmp_path, EXTRACTED), "tdc_interp", "xcomparator", "o1") == "xcomparator_o1"
    with pytest.raises(SimulationError):
        inner_net(write(tmp_path, EXTRACTED), "tdc_interp", "xcomparator", "o3")


def test_net_of_another_cell_is_not_taken(tmp_path):
    text = EXTRACTED.replace("tdc_interp", "tdc_other")
    with pytest.raises(SimulationError):
        inner_net(write(tmp_path, text), "tdc_interp", "xcomparator", "o2")
