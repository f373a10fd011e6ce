# eggshell-ladder datasheet

## 1. Description

eggshell-ladder is a 4-bit, 300 MS/s flash ADC for SKY130. The input drives
two branches of eight PMOS source followers (pfet_01v8_lvt, body on source).
Follower k feeds tap k through k unit res_high_po resistors, and a current
source of two halves lifts the tap by k steps. Fifteen comparators, each a
four-input preamplifier, a StrongARM latch and a NAND SR latch, sample on the
rising clock edge. A bubble-correcting encoder gives offset-binary D[3:0]
three clock cycles after the sampling edge.

The converter has no track-and-hold. The preamplifiers and the reference
network are continuous-time, and the StrongARM latches are the sampling
switches.

All figures in this datasheet come from the schematic, from the benches of
signoff/adc.toml in one whole `signoff run` of this tree. No block is drawn
yet, so there is no extracted figure and no area.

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

## 4. Full scale

Full scale follows the bias current and res_high_po. It is computed from the
DC taps of each run (16 times the mean tap step over the followers' gain).
The figures below are from the refnet bench.

| range | tt | slow | fast |
|---|---|---|---|
| 800 mV nominal | 756 mV | 785 mV | 697 mV |
| 400 mV nominal | 383 mV | 399 mV | 353 mV |

## 5. Dynamic performance

ENOB is measured on a coherent 128-sample record, 63 cycles (147.66 MHz), at
-1 dBFS of the corner's full scale, 800 mV range (enob bench). It follows the
IEEE Std 1241 definition from the full-scale range. Power is the supply's mean
over the record, with the 20 uA bias included.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| ENOB (bit) | 3.99 | 4.05 | 3.99 | >= 3.5 |
| SINAD (dB) | 24.4 | 24.7 | 24.4 | |
| power (mW) | 17.2 | 14.8 | 19.3 | <= 22 at tt |

The spectrum of the tt record is shown below (doc/plots/spectrum_tt.png,
drawn by `make plots` from the enob run at tt, schematic). Its spurs are the
quantisation harmonics of a 4-bit converter.

![Spectrum at tt](plots/spectrum_tt.png)

## 6. Static performance

The slow ramp of the function bench at tt passes every code once per LSB,
with no missing code, reversal or sparkle (doc/plots/ramp_tt.png, drawn by
`make plots` from the function run at tt, schematic).

![Ramp at tt](plots/ramp_tt.png)


Transition levels are found by a clocked bisection at 300 MS/s on the whole
converter, one transition a cycle, seven rounds from +-2 LSB (resolution
1/32 LSB), against the corner's endpoint line (linearity bench).

| figure | range | tt | slow | fast | limit |
|---|---|---|---|---|---|
| DNL (LSB) | 800 mV | 0.033 | 0.029 | 0.029 | <= 0.5 |
| DNL (LSB) | 400 mV | 0.029 | 0.060 | 0.027 | <= 0.5 |
| INL (LSB) | 800 mV | 0.029 | 0.018 | 0.016 | <= 0.5 |
| INL (LSB) | 400 mV | 0.016 | 0.060 | 0.040 | <= 0.5 |

The mismatch row takes 20 fixed-seed samples at each temperature end, at the
slow process, 1.62 V and the 400 mV range. Each sample's thresholds combine
the reference network's DC taps with the 15 comparators' offsets from a
clocked bisection, against that sample's own endpoint line (thresholds bench).

| figure | -40 C | 85 C | limit |
|---|---|---|---|
| worst threshold error (LSB), over 20 samples | 0.616 | 0.541 | <= 0.5 |
| samples above 0.5 LSB | 3 of 20 | 3 of 20 | 0 |

`make thresholds-sweep` runs the same row with 100 samples at each end and
keeps its output in doc/runs/thresholds-sweep.txt. Its figures are below
(schematic); the margin against 0.5 LSB is negative.

| figure, 100 samples | -40 C | 85 C |
|---|---|---|
| mean of the worst threshold error (LSB) | 0.319 | 0.296 |
| sigma of the worst threshold error (LSB) | 0.106 | 0.096 |
| worst threshold error (LSB) | 0.632 | 0.599 |
| samples above 0.5 LSB | 6 | 5 |

## 7. Reference network

The bandwidth is taken at each tap from its own input pin, with INP and INN
driven equal and opposite and the input biased where the tap's comparators
decide, loaded by the 15 comparators and the dummy preamplifier (refnet
bench).

| figure | range | tt | slow | fast | limit |
|---|---|---|---|---|---|
| worst-tap bandwidth (MHz) | 800 mV | 479 | 393 | 539 | >= 600 (extracted) |
| worst-tap bandwidth (MHz) | 400 mV | 519 | 439 | 459 | >= 600 (extracted) |
| tap-step error (LSB) | 400 mV | 0.006 | 0.011 | 0.004 | <= 0.1 (extracted) |
| VBP ripple (mV) | 800 mV | 0.11 | 0.34 | 0.17 | <= 0.5 |
| mean tap delay spread (ps) | 800 mV | 12.8 | 19.1 | 5.7 | 6 (plan) |
| V_dec (V) | 800 mV | 0.891 | 1.087 | 0.707 | |

## 8. Not yet measured

The real-number model, the encoder's Icarus bench and reset test, its
OpenROAD flow and the drawn reference network are not built, so their rows
and the area are not measured. signoff/pending lists each with its reason.
