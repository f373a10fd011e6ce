# eggshell-ladder datasheet

## 1. Description

eggshell-ladder is a 4-bit, 300 MS/s flash ADC for SKY130. The input drives
two branches of eight PMOS source followers (pfet_01v8_lvt, body on source).
Follower k feeds tap k through k unit res_high_po resistors, and a current
source of two halves lifts the tap by k steps. Fifteen comparators, each a
resistively loaded four-input preamplifier on nfet_01v8_lvt, a StrongARM latch
and a NAND SR latch, sample on the rising clock edge. A bubble-correcting
encoder gives offset-binary D[3:0] three clock cycles after the sampling edge.
A bias mirror supplies every current from the bench's 20 uA, and RANGE halves
the current through the tap chains.

The converter has no track-and-hold. The preamplifiers and the reference
network are continuous-time, and the StrongARM latches are the sampling
switches.

The reference network is drawn (section 8) and signed off on its extraction
in signoff/refnet.toml. The converter figures of sections 4 to 7 come from
the benches of signoff/adc.toml with every block as schematic transistors,
refnet included, from one whole `signoff run` of this tree in .ci/run on a
clean clone. On the extracted refnet the converter misses overdrive recovery
(section 8), so that run is not yet the sign-off netlist.

## 2. Pins

The pins of the top cell `adc` are listed below.

| pin | direction | function |
|---|---|---|
| inp, inn | analog in | differential input, common mode 0.20 V |
| clk | in | sampling clock, 300 MHz, rising edge samples |
| rst_n | in | active-low reset of the encoder |
| range | in | high: 800 mV range; low: 400 mV range |
| ibias | in | bias current, 20 uA into the pin |
| d0..d3 | out | output code, offset binary, d0 the LSB |
| vdd, vss | supply | 1.62 to 1.98 V |

## 3. Operating corners

The corners of every figure are listed below.

| corner | process | supply | temperature | res_high_po, capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| slow | ss | 1.62 V | -40 C | high |
| fast | ff | 1.98 V | 85 C | low |

Four crossed corners were run outside CI (doc/runs/crossed-corners.md).

## 4. Full scale

Full scale follows the bias current and res_high_po. It is computed from the
DC taps of each run (16 times the mean tap step over the followers' gain).
The figures below are from the refnet bench (schematic).

| range | tt | slow | fast |
|---|---|---|---|
| 800 mV nominal | 800.0 mV | 825.0 mV | 734.5 mV |
| 400 mV nominal | 402.6 mV | 415.9 mV | 369.2 mV |

## 5. Dynamic performance

ENOB is measured on a coherent 128-sample record, 63 cycles (147.66 MHz), at
-1 dBFS of the corner's full scale, 800 mV range (enob bench, schematic). It
follows the IEEE Std 1241 definition from the full-scale range. On this record
an ideal 4-bit quantiser reads 3.88 to 4.12 bits, depending on the sine's
amplitude and phase. Power is the supply's mean over the record, with the
20 uA bias included.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| ENOB (bit) | 3.92 | 3.81 | 3.84 | >= 3.5 |
| SINAD (dB) | 23.9 | 23.5 | 23.6 | |
| power (mW) | 20.7 | 17.4 | 23.6 | <= 22 at tt |

The reference network takes 8.2 mA of the supply current at tt (16 segments
of 512 uA) and the preamplifiers 2.5 mA. The spectrum of the tt record is
shown below (doc/plots/spectrum_tt.png, drawn by `make plots` from the enob
run at tt of the same CI run, schematic). Its spurs are the quantisation
harmonics of a 4-bit converter.

![Spectrum at tt](plots/spectrum_tt.png)

## 6. Static performance

The slow ramp of the function bench steps 0.5 LSB, the narrowest code that
the DNL limit allows, then an overdrive pattern (+-1.1 full scale, then
levels half an LSB inside each threshold) checks recovery. The converter
gives 0 code faults at tt, slow and fast (function, schematic). The ramp at tt
is shown below (doc/plots/ramp_tt.png, drawn by `make plots` from the same
run).

![Ramp at tt](plots/ramp_tt.png)

Transition levels are found by a clocked bisection at 300 MS/s on the whole
converter, one transition a cycle, seven rounds from +-2 LSB (resolution
1/32 LSB), against the corner's endpoint line (linearity, schematic).

| figure | range | tt | slow | fast | limit |
|---|---|---|---|---|---|
| DNL (LSB) | 800 mV | 0.029 | 0.036 | 0.119 | <= 0.5 |
| DNL (LSB) | 400 mV | 0.060 | 0.034 | 0.090 | <= 0.5 |
| INL (LSB) | 800 mV | 0.029 | 0.040 | 0.119 | <= 0.5 |
| INL (LSB) | 400 mV | 0.060 | 0.029 | 0.090 | <= 0.5 |

The mismatch row takes 20 fixed-seed samples at each temperature end, at the
slow process, 1.62 V and the 400 mV range. Each sample's thresholds combine
the reference network's DC taps with the 15 comparators' offsets from a
clocked bisection, against that sample's own endpoint line (thresholds,
schematic).

| figure | -40 C | 85 C | limit |
|---|---|---|---|
| worst threshold error (LSB), over 20 samples | 0.382 | 0.349 | <= 0.5 |
| mean of the worst threshold error (LSB) | 0.227 | 0.208 | |
| samples above 0.5 LSB | 0 of 20 | 0 of 20 | 0 |

The breakdown of the threshold sigma by device class is in
doc/blocks/refnet.md and doc/blocks/comparator.md. `make thresholds-sweep`
runs 100 samples at each end and keeps its output in
doc/runs/thresholds-sweep.txt. Its figures are below (schematic).

| figure, 100 samples | -40 C | 85 C |
|---|---|---|
| mean of the worst threshold error (LSB) | 0.228 | 0.210 |
| sigma of the worst threshold error (LSB) | 0.067 | 0.059 |
| worst threshold error (LSB) | 0.437 | 0.412 |
| samples above 0.5 LSB | 0 | 0 |

## 7. Reference network, schematic

The bandwidth is taken at each tap from its own input pin, with INP and INN
driven equal and opposite and the input biased where the tap's comparators
decide, loaded by the 15 comparators (refnet bench, schematic).

| figure | range | tt | slow | fast | limit |
|---|---|---|---|---|---|
| worst-tap bandwidth (MHz) | 800 mV | 355 | 322 | 405 | >= 600 (extracted) |
| worst-tap bandwidth (MHz) | 400 mV | 482 | 424 | 503 | >= 600 (extracted) |
| tap 6 R / C at its decision | 800 mV | 709 ohm / 461 fF | 737 ohm / 547 fF | 665 ohm / 442 fF | |
| tap-step error (LSB) | 400 mV | 0.004 | 0.007 | 0.002 | <= 0.1 (extracted) |
| VBP ripple (mV) | 800 mV | 0.06 | 0.40 | 0.08 | <= 0.5 |
| smallest source-half V_SD margin (mV) | 800 mV | 436 | 153 | 718 | >= 100 |
| mean tap delay spread (ps) | 800 mV | 21.7 | 22.9 | 21.8 | 6 (skew budget) |
| V_dec (V) | 800 mV | 0.884 | 1.086 | 0.693 | |
| V_dec (V) | 400 mV | 0.802 | 1.001 | 0.617 | |

A RANGE step while converting settles every tap within 0.1 LSB in one clock
cycle at slow (range_step, schematic).

## 8. Reference network, drawn

refnet is drawn by layout/refnet.tcl from the kit's generators. The figures
below are from `signoff run signoff/refnet.toml` in the same CI run (DRC in
the kit's KLayout deck and in Magic, LVS by Magic and netgen, the taps bench
on the extraction).

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| DRC errors (KLayout, Magic) | 0 | | | 0 |
| LVS | matched | | | matched |
| tap-step error at 400 mV (LSB), extracted | 0.004 | 0.007 | 0.002 | <= 0.1 |
| tap-step error at 800 mV (LSB), extracted | 0.009 | 0.053 | 0.005 | <= 0.1 (own row) |
| area | 811.9 x 375.8 um, 0.305 mm2 | | | |
| wiring capacitance, all nets | 19.7 pF | | | |

The drawn block and its floorplan are shown below (make layout-plot).

![refnet layout](plots/refnet_layout.png)

On its extraction, with parallel fingers merged (`make sim BENCH=refnet
EXTRACTED=1`), the worst-tap bandwidth is 239 MHz at slow/800 (252 MHz at tt/800, 272 MHz at fast/800; 292-318 MHz at 400 mV). The follower-source
tracks, drawn wide so that their resistance stays under 1% of R_u, carry
470-970 fF, and with them the converter misses 3, 5 and 2 codes of the function
row's overdrive recovery at tt, slow and fast (function, extracted), while
the -1 dBFS sine still gives 3.99 bits and 20.7 mW at tt (enob, extracted). The follower
nodes then rise on the segment current alone. A floorplan that places each
follower beside its chain start is the open fix (signoff/pending).

## 9. Not yet measured

The real-number model, the encoder's Icarus bench and reset test, its
OpenROAD flow and the area of the blocks other than refnet are not built or
not measured. signoff/pending lists each with its reason.
