# Tie cell padding

# Keep one site free on each side of conb_1, because the cell breaks npc.2 beside some neighbours.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
