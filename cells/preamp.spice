* ---------------------------------------------------------------------------
* preamp.spice  four-input cascoded, resistively loaded preamplifier
* ---------------------------------------------------------------------------
* ad as pd ps for nf fingers: drain nf/2 strips, source nf/2+1 strips,
* each strip 0.29 um long

* Offset by device class, slow (ss, 1.62 V, -40 C, res high), all four pins
* at V_dec 1.13 V, pair gain G 10.46. Each term: DC sensitivity (.op, one
* device moved at a time) times the kit's sigma for that device, summed over
* the class, referred to the sum of the two pairs, then to the converter's
* input through 1/(2 A_f), A_f 0.93.
*
*   class (count)            sigma a device           sens.   sum   input
*   preamp inputs (4)        V_T 2.03 mV (5.46 mV um)  1       4.07  2.19 mV
*   cascodes (2)             V_T 3.88 mV (3.36)        0.081   0.44  0.24
*   loads (2)                body 0.51 %, head 7.6 %   3.1 mV  0.42  0.22
*   bleeds (2)               body 0.39 %, head 7.6 %   1.8 mV  0.24  0.13
*   tails (2)                V_T 0.75 mV (3.36)        0       0     0    (common mode)
*   clamps (2)               V_T 14.1 mV (5.46)        0       0     0    (V_DS = 0 at balance)
*   StrongARM inputs (2)     V_T 7.04 mV (5.46)        1/G     0.95  0.51
*   StrongARM latch nfets    V_T 7.07 mV (3.36)        0.18/G  0.17  0.09
*   latch pfets, precharge   V_T 19 mV (7.36)          <0.003/G       <0.01
*   all but the inputs                                               0.63
*   comparator                                                       2.28 mV
* (load and bleed: output shift a device, from its body and its head drop.
* Cascode sensitivity measured with the lvt cascode; the table takes it
* over for the nfet_01v8 one.)
* At fast (G 6.39) the same devices give 1.0 mV besides the inputs: the
* StrongARM's share grows as 1/G.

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
* 4.25 units of the 80/0.5 VBN diode, 82 uA each (tt). The diode sits at
* W/L 160, near weak inversion, so that V_DSsat is about 0.07 V at fast:
* the tail node is V_dec less the inputs' V_GS, lowest at fast/400 (V_dec
* 0.615 V, tail margin +41 mV; W/L 80: +24 mV; 5/1: -76 mV at 0.60 V).
* Their mismatch moves both sides alike (common mode).
xtail1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=340 l=0.5 nf=34
+ ad=49.3 as=52.2 pd=349.86 ps=370.44
xtail2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=340 l=0.5 nf=34
+ ad=49.3 as=52.2 pd=349.86 ps=370.44

* ---- cascodes -------------------------------------------------------------
* gate on vdd, so no bias line. Regular V_T, not lvt: with res high at ff
* and 85 C the loads drop 0.67 V and an lvt cascode fell 7 mV into triode
* (preamp 852 MHz); nfet_01v8 keeps 211 mV there and leaves the inputs
* 113 mV at slow and V_dec 1.16 V. One 1.5 um drain strip on each output.
* L 0.25 for sigma: a cascode's V_T moves its source and so the bleed
* current (0.081 of its V_T at the pair input, measured on the lvt device).
xcascoden outn vdd drainn vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=2
+ ad=0.435 as=0.87 pd=3.58 ps=7.16
xcascodep outp vdd drainp vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=2
+ ad=0.435 as=0.87 pd=3.58 ps=7.16

* ---- bleeds ---------------------------------------------------------------
* 20 kohm (heads 409 ohm) from vdd to each cascode's source. It sees the
* cascode's V_GS whatever the supply, and takes about 41 uA of each side's
* 83 uA at every corner. The loads carry the other 41-44 uA, so 11.7 kohm
* leaves the outputs at 1.06 V at slow. Its capacitance lands on a
* low-impedance node.
xbleedn vdd drainn vss sky130_fd_pr__res_high_po w=0.69 l=41.29
xbleedp vdd drainp vss sky130_fd_pr__res_high_po w=0.69 l=41.29

* ---- clamps ---------------------------------------------------------------
* Diode-connected lvt nfets between the cascode sources, one each way. Past a
* few LSB a side's current falls below its bleed's, its cascode turns off and
* the bleed lifts its source towards vdd (0.38 to 1.57 V at slow); recovering
* from that on each Nyquist sample cost 0.2 bit at slow/800. A clamp conducts
* once one source rises a V_T above the other, and passes the bleed's surplus
* to the strong side, which the tails already fix: no supply current. At
* balance V_GS = 0: off, no gain, offset or bandwidth cost. Smallest device:
* its junctions land on low-impedance nodes.
xclampn drainn drainn drainp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampp drainp drainp drainn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- loads ----------------------------------------------------------------
* 11.7 kohm each: heads 409 ohm + body 325 ohm/sq * (23.7 + 0.247) / 0.69;
* w 0.69 puts 1.0 fF on each output. Set so that gain at fast (6.39) and
* bandwidth at slow (1.26 GHz) keep about the same margin, 6.5% and 5%.
xloadp vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=23.7
xloadn vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=23.7

.ends preamp
