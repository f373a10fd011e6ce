* ---------------------------------------------------------------------------
* preamp.spice  four-input cascoded, resistively loaded preamplifier
* ---------------------------------------------------------------------------
* ad as pd ps for nf fingers: drain nf/2 strips, source nf/2+1 strips,
* each strip 0.29 um long

.subckt preamp a b c d outp outn vbn vdd vss

* ---- input pairs ----------------------------------------------------------
* W*L = 7.2 um2 for 2.03 mV per device at 5.46 mV um, 2.2 mV input-referred
* for the comparator's two pairs; L 0.3 keeps gm/Id near 19 at 40 uA (tt).
* Their drain and overlap capacitance sits on the cascode sources instead of
* the outputs.
xpair1a drainn a tail1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
xpair1b drainp b tail1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
xpair2c drainn c tail2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
xpair2d drainp d tail2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74

* ---- tails ----------------------------------------------------------------
* four tail units each, 80 uA from the 20 uA VBN diode (W=5 L=1)
xtail1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
xtail2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* ---- cascodes -------------------------------------------------------------
* gate on vdd, so no bias line: the input drains sit at vdd - V_GS, 0.72 V
* at slow, which leaves the inputs 0.30 V of V_DS at V_dec 1.13 V. Small and
* lvt: one 1.5 um drain strip on each output. L 0.25 for sigma: a cascode's
* V_T moves its source and so the bleed current (0.081 of its V_T at the
* pair input, slow); 3/0.15 gave 0.50 mV at the converter's input, 3/0.25
* gives 0.39 mV, at 2% less bandwidth (3/0.3 nf=2 -3%, 6/0.3 -17%).
xcascoden outn vdd drainn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=2
+ ad=0.435 as=0.87 pd=3.58 ps=7.16
xcascodep outp vdd drainp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=2
+ ad=0.435 as=0.87 pd=3.58 ps=7.16

* ---- bleeds ---------------------------------------------------------------
* 20 kohm (heads 409 ohm) from vdd to each cascode's source. It sees the
* cascode's V_GS whatever the supply, and takes about 41 uA of each side's
* 83 uA at every corner. The loads carry the other 41-44 uA, so 11.7 kohm
* leaves the outputs at 1.06 V at slow. Its capacitance lands on a
* low-impedance node.
xbleedn vdd drainn vss sky130_fd_pr__res_high_po w=0.69 l=41.29
xbleedp vdd drainp vss sky130_fd_pr__res_high_po w=0.69 l=41.29

* ---- loads ----------------------------------------------------------------
* 11.7 kohm each: heads 409 ohm + body 325 ohm/sq * (23.7 + 0.247) / 0.69;
* w 0.69 puts 1.0 fF on each output. Set so that gain at fast (6.39) and
* bandwidth at slow (1.26 GHz) keep about the same margin, 6.5% and 5%.
xloadp vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=23.7
xloadn vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=23.7

.ends preamp
