# A tie cell placed against some neighbours breaks the kit's nitride poly cut spacing (npc.2), which the
# router doesn't check, so every legalisation keeps one site free on each side of it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
