# ------------------------------------------------------------------------------
# tie_padding.tcl  room beside the tie cells before legalisation
# ------------------------------------------------------------------------------
# conb_1 beside some cells breaks npc.2 in Magic's deck; one site either side
# keeps its poly contact clear.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
