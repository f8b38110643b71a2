# ------------------------------------------------------------------------------
# padding.tcl : room beside the tie cells before legalisation
# ------------------------------------------------------------------------------

# A conb_1 placed hard against some cells breaks the kit's npc.2 rule, which
# the router's DRC does not check, so each tie cell keeps one site free on
# either side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
