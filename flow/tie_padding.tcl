# TIE CELL PADDING
# A conb_1 beside some cells breaks the kit's npc.2 rule, so every tie cell keeps one free
# site on each side. The placer holds padding only for its own session, so each stage that
# legalises sets it again.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
