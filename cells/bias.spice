* ---------------------------------------------------------------------------
* bias.spice  bench-current mirror for VBN and VBP
* ---------------------------------------------------------------------------
* The res_high_po between the diode and the VBN line keeps the preamp
* tails' clock kick off the diode node, which also sets the VBP branch, so
* segment currents stay clean. No current flows in it, so VBN equals the
* diode's gate voltage at DC.

.subckt bias ibias vbn vbp vdd vss

* ---- VBN: I_BIAS into one tail unit ------------------------------------------
* tail unit, W/L 80/0.5 near weak inversion at 20 uA: the preamp tails
* keep saturation down to V_DS 0.07 V at fast
xdiode  ibias ibias vss vss sky130_fd_pr__nfet_01v8
+       w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* about 2.4 kohm: with ~44 pF of tail gates, a 1.5 MHz pole
xfilter ibias vbn vss sky130_fd_pr__res_high_po w=2.85 l=20

* ---- VBP: one tail unit into one source unit ---------------------------------
* same unit as the diode, so the VBP branch carries I_BIAS
xmirror vbp   ibias vss vss sky130_fd_pr__nfet_01v8
+       w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* source unit, W/L 6.4/0.7: V_ov ~0.27 V at 20 uA. 6.4 rather than 6 sets
* the segment halves 5.5% lower (2 x 246 uA at tt) for the power row's
* margin; refnet's bars are longer by as much, so FS holds
xsource vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8
+       w=6.4 l=0.7 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38

.ends bias
