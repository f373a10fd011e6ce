# Crossed corners

Each block's shortest bench was run once at four crossings of the
specification's ranges, outside CI, by `make crossed` (`signoff sim
benches/crossed.toml BENCH --corner CORNER` for the benches refnet,
comparator, clock_bias and encoder_cosim). The raw output is
doc/runs/crossed-corners.txt, written by that target. refnet ran as drawn
(its extraction with parallel fingers merged, the nested-track floorplan),
every other block as schematic. The locked corners are
unchanged.

The crossings are listed below.

| name | process | supply | temperature | res_high_po, capacitors |
|---|---|---|---|---|
| fast_hot_low | ff | 1.62 V | 85 C | low |
| slow_hot | ss | 1.62 V | 85 C | high |
| slow_passives_low | ss | 1.62 V | -40 C | low |
| fast_passives_high | ff | 1.98 V | 85 C | high |

The figures at each crossing are given below. Rows the crossing misses are
marked.

| figure (row) | fast_hot_low | slow_hot | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| comparator decision errors (comparator_decisions) | 0 | 0 | 0 | 0 |
| preamp gain, V/V (preamp_gain, >= 6) | met | met | met | met |
| preamp bandwidth, MHz (preamp_bandwidth, >= 1200) | met | 1102, missed | met | 1189, missed |
| StrongARM resolve, ps (strongarm_resolve, <= 500) | met | met | 530, missed | met |
| cascode and input margins (cascode_margin, input_margin) | met | met | met | met |
| encoder in ngspice (encoder_cosim) | 0 | 0 | 0 | 0 |
| clock to clki, ps; clki rise, ps | 199; 45 | 250; 50 | 250; 47 | 158; 38 |
| refnet worst-tap bandwidth, MHz (bandwidth, >= 600) | 287 | 253 | 264 | 254 |
| refnet tap step at 400 mV, LSB (tap_step, <= 0.1) | 0.003 | 0.005 | 0.005 | 0.003 |
| VBP ripple at 800 mV, mV (vbp_ripple, <= 0.5) | 0.10 | 0.24 | 0.19 | 0.13 |
| t = 0 preamp tail V_DS - V_DSsat at 400 / 800 mV, mV (review R19, >= 50) | 20.3, missed / 67.5 | 135.2 / 202.6 | 249.0 / 295.9 | 50.7 / 121.3 |
| clock_bias bench: one VBN tail, uA; one VBP source half, uA | 84.5; 248 | 84.2; 257 | 82.1; 246 | 84.5; 266 |

What failed, and what was done:

- An lvt preamp cascode fell 7 mV into triode at fast_passives_high (preamp
  852 MHz), because high res_high_po raises the loads' drop and lowers the
  bleed current together. It was mended: the cascodes are nfet_01v8, and the
  rows cascode_margin and input_margin keep the case at every corner.
- The preamp's bandwidth stays under its 1200 MHz budget at slow_hot (1102)
  and fast_passives_high (1189), and the StrongARM takes 530 ps against 500 ps
  at slow_passives_low. Every comparator still decides right there. They are
  listed on signoff/pending (crossed-preamp-bandwidth,
  crossed-strongarm-resolve).
- refnet's bandwidth misses as at the locked corners (signoff/pending).
- The t = 0 preamp tail keeps only 20.3 mV over V_DSsat at fast_hot_low,
  400 mV (decision level 0.603 V), and 50.7 mV at fast_passives_high. It
  stands with the locked corners' figure on signoff/pending (tail-margin).
- The preamp's loads have since moved to 0.35 um (doc/design-notes.md 2);
  the comparator figures here are of the 0.69 um loads, and `make crossed`
  has not been run again.
- The full-scale row fs_tt is judged at tt only; its figure at a crossing
  (14-22% off nominal) follows res_high_po and is not a miss.
- The clock_bias bench's tail and source figures follow the cells as built
  at every crossing (82-85 uA a tail, 246-266 uA a source half).
