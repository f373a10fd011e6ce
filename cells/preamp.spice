* ---------------------------------------------------------------------------
* preamp.spice  four-input resistively loaded preamplifier
* ---------------------------------------------------------------------------
* ad as pd ps for nf fingers: drain nf/2 strips, source nf/2+1 strips,
* each strip 0.29 um long

.subckt preamp a b c d outp outn vbn vdd vss

* ---- input pairs ----------------------------------------------------------
* W*L = 5.6 um2 for 2.3 mV per pair at 5.46 mV um; L 0.35 keeps gm/Id near
* 19 at 40 uA, where a shorter L loses its gain to gds
xpair1a outn a tail1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xpair1b outp b tail1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xpair2c outn c tail2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xpair2d outp d tail2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

* ---- tails ----------------------------------------------------------------
* four tail units each, 80 uA from the 20 uA VBN diode (W=5 L=1)
xtail1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
xtail2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* ---- loads ----------------------------------------------------------------
* 8.0 kohm each: heads 115 ohm + body 325 ohm/sq * (68.9 + 0.247) / 2.85;
* 80 uA drops 0.64 V, which keeps the StrongARM's input near 0.87 V at slow;
* the body area puts 10.5 fF on each output
xloadp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=68.9
xloadn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=68.9

.ends preamp
