* ---------------------------------------------------------------------------
* srlatch.spice  cross-coupled NAND set-reset latch
* ---------------------------------------------------------------------------

.subckt srlatch sn rn q qb vdd vss

* ---- set side: q = nand(sn, qb) -------------------------------------------
* series nfets at twice the width, for equal pull-up and pull-down
xsetpa q sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetpb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetna q sn setmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xsetnb setmid qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- reset side: qb = nand(rn, q) -----------------------------------------
xresetpa qb rn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetpb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetna qb rn resetmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetnb resetmid q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends srlatch
