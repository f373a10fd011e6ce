* ---------------------------------------------------------------------------
* strongarm.spice  StrongARM latch, precharged high
* ---------------------------------------------------------------------------

.subckt strongarm inp inn clk outp outn vdd vss

* ---- input pair -----------------------------------------------------------
* lvt at minimum L for a low V_T at the 1.06 V input common mode at slow.
* The gates load the preamp's outputs (0.9 fF each in precharge), so W
* stays at 4; W 8 resolves 80 ps sooner at slow but takes 22% of the
* preamp's bandwidth. 0.6 um2: 7.04 mV a device, 9.96 mV for the pair, 0.51
* mV at the converter's input behind the preamp's gain of 10.5 (slow).
xinputp innern inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xinputn innerp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- clocked tail ---------------------------------------------------------
* small on purpose: a weaker tail keeps the input pair integrating longer
* before the latch takes over, which resolves 1 mV sooner (slow: 2 um
* 462 ps, 6 um 528 ps)
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- cross-coupled inverters ----------------------------------------------
* strong nfets, weak pfets: the falling side regenerates on the nfets,
* and 2 um pfets load the latch nodes (510 ps at slow). Offset at the
* StrongARM's input: 0.18 of an nfet's V_T (7.07 mV), 1.8 mV for the pair;
* pfets and precharge under 0.003 of theirs (clocked bisection, slow).
xlatchnn latchn latchp innern vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatchnp latchp latchn innerp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatchpn latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchpp latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- precharge ------------------------------------------------------------
* inner nodes too, so no charge is left from the last decision
xprechargeon latchn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xprechargeop latchp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xprechargein innern clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xprechargeip innerp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- output buffers -------------------------------------------------------
* two inverters a side: the SR latch's gates load its set and reset inputs
* unequally by state, which gave the latch nodes a memory of the last decision.
* Skewed for the falling latch node: the first inverter switches high, the
* second low, so the decision passes through early; precharge has half a
* period to undo them.
xbuffer1pn invertp latchp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer1pp invertp latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer1nn invertn latchn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer1np invertn latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer2pn outp invertp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer2pp outp invertp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer2nn outn invertn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer2np outn invertn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends strongarm
