* ---------------------------------------------------------------------------
* clkbuf.spice  comparator and encoder clock buffers
* ---------------------------------------------------------------------------
* clki is one net on the schematic. The 5 ps skew budget between the 15
* StrongARMs is met only by drawing the tree balanced (matched spines from
* the last stage), so the layout must hold it.
* Multi-finger devices: drain inside, ad/as count the shared diffusions.

.subckt clkbuf clk clki clkd vdd vss

* ---- main chain, taper ~3.2 -------------------------------------------------------
* first stage: ~12 fF on the clock pin, under 1 ps behind 50 ohm
xn1 clk_b  clk    vss vss sky130_fd_pr__nfet_01v8
+   w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
xp1 clk_b  clk    vdd vdd sky130_fd_pr__pfet_01v8
+   w=5    l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58

xn2 clk_2  clk_b  vss vss sky130_fd_pr__nfet_01v8
+   w=5    l=0.15 nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xp2 clk_2  clk_b  vdd vdd sky130_fd_pr__pfet_01v8
+   w=14   l=0.15 nf=2  ad=2.03  as=4.06  pd=14.58  ps=29.16

xn3 clk_3  clk_2  vss vss sky130_fd_pr__nfet_01v8
+   w=16   l=0.15 nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
xp3 clk_3  clk_2  vdd vdd sky130_fd_pr__pfet_01v8
+   w=48   l=0.15 nf=4  ad=6.96  as=10.44 pd=49.16  ps=73.74

* last stage: 0.29 pF (15 x 15 fF of StrongARM clock gates and the tree)
* at <= 50 ps edges at slow; p/n 4 because the rising edge samples
xn4 clki   clk_3  vss vss sky130_fd_pr__nfet_01v8
+   w=40   l=0.15 nf=4  ad=5.8   as=8.7   pd=41.16  ps=61.74
xp4 clki   clk_3  vdd vdd sky130_fd_pr__pfet_01v8
+   w=160  l=0.15 nf=16 ad=23.2  as=26.1  pd=164.64 ps=185.22

* tree to the comparators
cwire_clki clki vss 60f    $ wire estimate

* ---- encoder clock ------------------------------------------------------------------
* own branch off the first stage, so the bridge never loads clki
xnd clkd   clk_b  vss vss sky130_fd_pr__nfet_01v8
+   w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpd clkd   clk_b  vdd vdd sky130_fd_pr__pfet_01v8
+   w=2.2  l=0.15 nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98

cwire_clkd clkd vss 10f    $ wire estimate

.ends clkbuf
