* ---------------------------------------------------------------------------
* refnet_wires.inc  wire loads and follower wells for schematic runs
* ---------------------------------------------------------------------------
* Not part of the cell: LVS cannot match them. Once refnet is drawn, the
* extraction carries both (well as area capacitance) and this file goes.
* Elements reach nets inside xref by their flattened names.

cw_range_b  xref.range_b 0 20f  $ inverter output along 16 switch gates
cw_vbp      vbp          0 50f  $ VBP line along the source array

cw_p0       p0           0 12f  $ tap to its comparators
cw_p1       p1           0 12f  $ tap to its comparators
cw_p2       p2           0 12f  $ tap to its comparators
cw_p3       p3           0 12f  $ tap to its comparators
cw_p4       p4           0 12f  $ tap to its comparators
cw_p5       p5           0 12f  $ tap to its comparators
cw_p6       p6           0 12f  $ tap to its comparators
cw_p7       p7           0 12f  $ tap to its comparators
cw_n0       n0           0 12f  $ tap to its comparators
cw_n1       n1           0 12f  $ tap to its comparators
cw_n2       n2           0 12f  $ tap to its comparators
cw_n3       n3           0 12f  $ tap to its comparators
cw_n4       n4           0 12f  $ tap to its comparators
cw_n5       n5           0 12f  $ tap to its comparators
cw_n6       n6           0 12f  $ tap to its comparators
cw_n7       n7           0 12f  $ tap to its comparators

* follower n-wells: two halves of 490/0.49, 730 um2, 175 um
xwell_p0 0 p0 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_p1 0 xref.follower_p1 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_p2 0 xref.follower_p2 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_p3 0 xref.follower_p3 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_p4 0 xref.follower_p4 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_p5 0 xref.follower_p5 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_p6 0 xref.follower_p6 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_p7 0 xref.follower_p7 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_n0 0 n0 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_n1 0 xref.follower_n1 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_n2 0 xref.follower_n2 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_n3 0 xref.follower_n3 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_n4 0 xref.follower_n4 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_n5 0 xref.follower_n5 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_n6 0 xref.follower_n6 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
xwell_n7 0 xref.follower_n7 sky130_fd_pr__model__parasitic__diode_pd2nw area=730 perim=175
