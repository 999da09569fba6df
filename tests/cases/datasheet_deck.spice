datasheet_deck small deck for the source classifier

* A leaf cell, a parent through an include and a continued instance line
.include datasheet_deck_parent.spice
XCMP    inp inn clk q qb vdd 0 comparator
XPAR    a b
+       vdd 0 parent_cell
XRES    a b 0 sky130_fd_pr__res_high_po w=1 l=10
.end
