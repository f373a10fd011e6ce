* ---------------------------------------------------------------------------
* strongarm.spice  StrongARM latch, precharged high
* ---------------------------------------------------------------------------

.subckt strongarm inp inn clk outp outn vdd vss

* ---- input pair -----------------------------------------------------------
* lvt, and L 0.25 for a lower V_T: the input common mode is only 0.87 V at
* slow; W*L = 1 um2 gives 5.5 mV sigma, 1 mV at the preamp's input
xinputp innern inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xinputn innerp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- clocked tail ---------------------------------------------------------
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- cross-coupled inverters ----------------------------------------------
xlatchnn latchn latchp innern vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatchnp latchp latchn innerp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatchpn latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchpp latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* unequally by state, which gave the latch nodes a memory of the last decision
xbuffer1pn invertp latchp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer1pp invertp latchp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer1nn invertn latchn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer1np invertn latchn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer2pn outp invertp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer2pp outp invertp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer2nn outn invertn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer2np outn invertn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends strongarm
