# Comparator: preamplifier, StrongARM and SR latch

## 1. Design

Each comparator is a four-input preamplifier, a StrongARM latch and a NAND SR
latch in series. The preamplifier has two nfet_01v8_lvt pairs, each on its own
tail from VBN, with their drains joined through two cascodes (gate on VDD) to
a pair of res_high_po loads. A res_high_po bleed from VDD to each cascode's
source carries about half of each side's current, so the loads can be large
with the outputs well above the cascodes' drains. The StrongARM samples the
preamplifier's output on the rising edge of clk, and two inverters on each of
its outputs drive the SR latch, which holds q through precharge.

No block here has feedback or a self-biased branch: the tails are set by VBN,
the bleeds are resistors and the cascode gates are the supply.

Two diode-connected nfet_01v8_lvt clamps, one each way between the cascode
sources, bound how far a side's cascode source can rise above the other's.
Past a few LSB of overdrive the weak side's current falls below its bleed's,
its cascode turns off and the bleed lifts that node towards VDD: 0.38 to 1.57
V at slow under the -1 dBFS Nyquist sine (one comparator on stiff tap
sources, scratch run). Coming back from there on every sample cost 0.2 bit
of ENOB at slow/800. A clamp conducts once one node stands a V_T above the
other and hands the bleed's surplus to the strong side, whose tail fixes its
current, so the clamps draw nothing from the supply. At balance both nodes
are equal, V_DS = 0 and the clamps carry no current: no gain or offset term.
Their junctions and gates cost the preamp 2% of bandwidth at slow (1248.5 to
1222.2 MHz, comparator bench). doc/design-notes.md 5.6 has the trace.

The device sizes are listed below. The reasons stand beside the devices in
the cells.

| device | type | W / L (um) | reason |
|---|---|---|---|
| preamp inputs (4) | nfet_01v8_lvt | 24 / 0.3, nf 4 | 7.2 um2, 2.03 mV a device, sized from sigma first |
| preamp tails (2) | nfet_01v8 | 340 / 0.5, nf 34 | 4.25 units of the 80/0.5 VBN diode, 82 uA each; W/L 160 near weak inversion keeps them saturated down to 0.07 V at fast |
| preamp cascodes (2) | nfet_01v8 | 3 / 0.25, nf 2 | regular V_T keeps them saturated with res_high_po high at ff and 85 C; L 0.25 for sigma |
| preamp bleeds (2) | res_high_po | 0.69 / 41.29 | 20 kohm, about 41 uA at every corner |
| preamp loads (2) | res_high_po | 0.69 / 23.7 | 11.7 kohm with heads, 1.0 fF a side |
| preamp clamps (2) | nfet_01v8_lvt | 1 / 0.15 | diodes between the cascode sources, lvt for the lowest turn-on; off at balance |
| StrongARM inputs | nfet_01v8_lvt | 4 / 0.15 | 0.9 fF of gate on the preamp output in precharge |
| StrongARM tail | nfet_01v8 | 2 / 0.15 | a weak tail resolves 1 mV sooner |
| StrongARM latch | nfet / pfet_01v8 | 1.5 / 0.15, 1 / 0.15 | weak pfets load the latch nodes less |
| output buffers (two a side) | nfet / pfet_01v8 | 0.42-1 / 0.15 | skewed for the falling latch node |
| SR latch NAND | nfet / pfet_01v8 | 2 / 0.15, 1 / 0.15 | series nfets doubled |

## 2. Offset by device class

The offset is broken down at slow (ss, 1.62 V, -40 C, res high) with all four
pins at 1.13 V, where the pair gain G is 10.5. Each term is a DC sensitivity
(one device moved at a time) times the kit's sigma for that device, referred
to the converter's input through 1/(2 A_f), A_f 0.93. The StrongARM terms come
from a clocked bisection with a 10 mV shift on each device.

| class | sigma a device | sensitivity | at the converter's input (mV) |
|---|---|---|---|
| preamp inputs (4) | V_T 2.03 mV (5.46 mV um) | 1 | 2.19 |
| cascodes (2) | V_T 3.88 mV (3.36 mV um) | 0.081 (measured on the lvt cascode) | 0.24 |
| loads (2) | body 0.51%, head 7.6% | 3.1 mV at the output | 0.22 |
| bleeds (2) | body 0.39%, head 7.6% | 1.8 mV at the output | 0.13 |
| tails (2) | V_T 0.26 mV | common mode only | 0 |
| clamps (2) | V_T 14.1 mV | none: V_DS = 0 at balance | 0 |
| StrongARM inputs (2) | V_T 7.04 mV | 1/G | 0.51 |
| StrongARM latch nfets (2) | V_T 7.07 mV | 0.18/G | 0.09 |
| latch pfets, precharge | V_T 19 mV | under 0.003/G | under 0.01 |
| all but the inputs | | | 0.63 |
| comparator | | | 2.28 |

A fixed-seed mismatch run of the offset bisection, 20 samples at slow, gave
2.23 mV at the input with the lvt cascodes and the 5/1 tail unit, against 2.30
mV predicted, and 2.44 mV (2.27 mV as pair differential) with the cells as
built, against 2.28 mV predicted (`signoff sim signoff/adc.toml comparator
--corner slow --samples 20`, schematic). Twenty samples resolve a sigma to
about 16%. At fast, where G is 6.5, the terms besides the
inputs grow to about 1.0 mV, since the StrongARM's share goes as 1/G.

## 3. Measured figures

All figures below are from benches/comparator.sp on the schematic, with the
bias cell fed 20 uA and the pins at 1.10 V through 500 ohm (`signoff sim
signoff/adc.toml comparator --corner C`).

| figure | tt | slow | fast |
|---|---|---|---|
| preamp gain (one pair) | 8.07 | 9.72 | 6.50 |
| preamp bandwidth (MHz, loaded by the StrongARM) | 1362 | 1249 | 1509 |
| input capacitance a gate (fF, balanced pair, 100 MHz) | 36.7 | 37.7 | 36.5 |
| StrongARM alone, 1 mV, clk edge to resolved (ps) | 210 | 473 | 148 |
| decision errors (8 cases) | 0 | 0 | 0 |
| comparator current at 300 MHz (uA) | 192 | 183 | 201 |
| tail V_DS - V_DSsat at 1.10 V (mV) | 407 | 358 | 449 |
| cascode V_DS - V_DSsat (mV) | 442 | 449 | 470 |
| input V_DS - V_DSsat (mV) | 293 | 167 | 433 |

The rows preamp_gain and preamp_bandwidth are judged with all four pins at
each corner's own decision level, the mean of refnet's 16 taps at the bench
V_CM of 0.20 V in each range, which the bench finds from refnet (extracted)
beside the comparator. The figures below are from the clean-clone
`.ci/run` of commit 50f9584, with the clamps (section 4) and the segment
halves at 2 x 246 uA.

| figure | range | tt | slow | fast |
|---|---|---|---|---|
| decision level (V) | 800 / 400 mV | 0.880 / 0.797 | 1.082 / 0.998 | 0.687 / 0.611 |
| preamp gain (one pair) | 800 / 400 mV | 7.73 / 7.52 | 9.73 / 9.67 | 5.75 / 5.38 |
| preamp bandwidth (MHz) | 800 / 400 mV | 1304 / 1292 | 1223 / 1218 | 1395 / 1348 |
| tail V_DS - V_DSsat (mV) | 800 / 400 mV | 219 / 150 | 343 / 271 | 100 / 38 |

At fast the tails sit at V_DS 0.10-0.17 V and lose current, and g_m/I_D is
lowest hot, so the gain falls under 6; the item stands on signoff/pending.

At the lowest decision level (fast/400, V_dec 0.615 V) the tail keeps 41 mV
over V_DSsat (`--at vdec_low=0.615`), and the t = 0 comparator in the refnet
bench keeps 34 mV, short of the 50 mV that the review asks for; the item is
on the pending list. At slow with the pins at 1.16 V, the top
of the decision window, the inputs keep 113 mV.

The input capacitance above is one gate with one pair driven. In the
converter the taps drive each gate differentially at balance, where a gate
loads its tap with about 66 fF (doc/blocks/refnet.md).
