# halrail_ctrl placement padding

# Keep a site free either side of the tie cell before every legalisation,
# since conb_1 beside some cells breaks the kit's npc.2 rule.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
