# conb_1 beside some cells breaks npc.2, so it gets a site of padding on each side; padding does not
# survive from one stage to the next and is set before every legalisation
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
