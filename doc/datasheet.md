# eggshell-ladder datasheet

## 1. Description

eggshell-ladder is a 4-bit, 300 MS/s flash ADC IP on SKY130 for the receiver
of an ultra-wideband M-sequence radar. It converts the echo at the full system
clock with no track-and-hold, and its main figure is ENOB near Nyquist. Its
blocks are listed below with their topologies.

| block | topology | file |
|---|---|---|
| input buffer | PMOS source follower (pfet_01v8_lvt) with its bulk tied to its source, eight a branch | cells/refnet.spice |
| reference drivers | the same followers, so the tap and input common modes track | cells/refnet.spice |
| reference network | segmented parallel differential network with common-centroid current sources; tap k sits k unit res_high_po resistors above its own follower | cells/refnet.spice |
| preamplifiers (15) | resistively loaded, four-input differential pair on nfet_01v8_lvt, cascoded | cells/preamp.spice |
| comparators (15) | StrongARM latch with an SR latch | cells/strongarm.spice, cells/srlatch.spice |
| bias | a bias mirror supplies all currents, and RANGE halves the segment currents | cells/bias.spice |
| clock buffer | four tapered inverters to the StrongARMs, one inverter to the encoder | cells/clkbuf.spice |
| encoder | bubble-correcting thermometer-to-binary encoder in SystemVerilog | rtl/encoder.sv |

Each preamplifier takes two tap pairs whose indices add to 14, so every
comparator decides at the same common mode and sees the same mean tap delay.
The StrongARM latches are the sampling switches.

The figures come from one whole `signoff run signoff/adc.toml` of this tree
(the sign-off run of adc.toml). Its converter benches simulate refnet's extraction (Magic,
capacitance only, parallel fingers merged by layout/merge_parallel.py) with
every other block as schematic transistors and the encoder in ngspice through
d_cosim, called "refnet extracted, the rest schematic" here. The sign-off
tool's table says "met on the schematic" for these rows, because not every
block is extracted. The drawn refnet has its own sign-off run of refnet.toml.

## 2. Pins and modes

The pins of the top cell `adc` are listed below.

| pin | direction | function |
|---|---|---|
| inp, inn | analog in | differential input, common mode 0.20 V |
| clk | in | sampling clock, 300 MHz, rising edge samples |
| rst_n | in | asynchronous active-low reset of the encoder |
| range | in | high for the 800 mV range, low for the 400 mV range |
| ibias | in | bias current, 20 uA into the pin |
| d0..d3 | out | output code, offset binary, d0 the LSB |
| vdd, vss | supply | 1.62 to 1.98 V |

With RANGE high, full scale is 800 mV differential peak-to-peak (LSB 50 mV)
and both source halves of each segment cross its tap chain. With RANGE low it
is 400 mV (LSB 25 mV), and half B is steered into the follower's source, so
the follower keeps its current and V_SG and VBP sees no step. A RANGE step
while converting settles every tap within 0.1 LSB in one clock cycle at slow
(range_step, refnet extracted, the rest schematic).

## 3. Operating corners

The corners of every figure are listed below.

| corner | process | supply | temperature | res_high_po, capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| slow | ss | 1.62 V | -40 C | high |
| fast | ff | 1.98 V | 85 C | low |

Slow and fast together reach both ends of -40 to 85 C. Four crossed corners
were run outside CI (section 12).

## 4. Specification summary

Every row of signoff/adc.limits.toml and every row that signoff/adc.toml adds
is listed below with its worst figure over the corners and ranges it names,
from the sign-off runs of the clean-clone `.ci/run` of commit 50f9584. That
run was stopped in its residue bench, before the planted faults, after its
linearity and model runs at tt/400 had failed in the tap fit (mended in
commit 4a27e43); figures it did not reach are marked. The benches function,
enob, linearity, thresholds, residue, refnet and range_step run on refnet
extracted, the rest schematic. The comparator bench takes refnet extracted
for its decision level and the comparator's schematic, the encoder bench
runs the RTL in Icarus, encoder_cosim runs it in ngspice through d_cosim, and
encoder_flow times the routed encoder.

| row | limit | worst (where) | tt | bench | state |
|---|---|---|---|---|---|
| function_tt, function | 0 code faults | 0 | 0 | function | met |
| enob | >= 3.5 bit | 4.016 (tt) | 4.016 | enob | met |
| power | <= 22 mW at tt | 21.38 | 21.38 | enob, the record plus the routed encoder's own deck (section 9.1) | met |
| dnl, inl | <= 0.5 LSB | 0.048, 0.049 (slow/800) | 0.007, 0.009 at 800 mV | linearity (tt/400: 0.008, 0.015 after the fit's mend, `signoff sim signoff/adc.toml linearity --corner tt --at range_mv=400` on 4a27e43) | met |
| thresholds | <= 0.5 LSB | 0.346 (slow/400) | | thresholds | met |
| bandwidth, bandwidth_1ghz (stretch) | >= 600, >= 1000 MHz | 237.6 (slow/800) | 264.3 | refnet | missed, out of reach in the locked limits, signoff/pending |
| tap_step | <= 0.1 LSB | 0.0065 (slow/400) | 0.0036 | refnet | met |
| model_agreement | <= 0.1 LSB | 0.031 (slow/800, fast/800) | 0.023 at 800 mV | linearity, model beside transistors (tt/400: 0.023, the same run on 4a27e43) | met |
| model_enob_long (stretch) | >= 3.8 bit | 4.067 (slow) | 4.082 | model: tt in the run; slow from `signoff sim signoff/adc.toml model --corner slow` on 4a27e43; fast not run on this tree | met |
| model_dnl, model_inl | <= 0.5 LSB | 0.013, 0.012 | 0.013, 0.012 | model: tt/800 and fast/400 in the run, slow (0.010, 0.010) from its own run on 4a27e43; tt/400 and fast/800 not run on this tree | met |
| encoder_bench, encoder_reset | 0 mismatches, 0 cycles | 0, 0 | | encoder | met |
| encoder_setup, encoder_hold | >= 0 ns | +0.354 (slow), +0.274 (fast) | | encoder_flow | met |
| encoder_route | 0 violations | 0 | | encoder_flow | met |
| comparator_decisions | 0 | 0 | 0 | comparator, each corner's decision level, both ranges | met |
| preamp_gain | >= 6 V/V | 5.38 (fast/400) | 7.52 | comparator, each corner's decision level, both ranges | missed, signoff/pending |
| preamp_bandwidth | >= 1200 MHz | 1217.8 (slow/400) | 1291.9 | comparator, each corner's decision level, both ranges | met |
| strongarm_resolve | <= 500 ps | 477 (slow) | 209 | comparator | met |
| cascode_margin, input_margin | >= 100, >= 50 mV | 442 (tt), 167 (slow) | 442, 293 | comparator, all pins at 1.10 V | met |
| encoder_cosim | 0 codes | 0 | 0 | encoder_cosim | met |
| vbp_ripple | <= 0.5 mV | 0.380 (slow/800) | 0.124 | refnet | met |
| range_step | <= 10 cycles at slow | 1, `signoff sim signoff/adc.toml range_step --corner slow` on 4a27e43 | | range_step | met |
| fs_tt | <= 2 % at tt | 0.52 (tt/400) | 0.10 at 800 mV | refnet | met |
| noise (estimate) | <= 0.11 LSB rms | 0.0172 (fast/400), `signoff sim signoff/adc.toml noise --corner tt,slow,fast` on 4a27e43 | | noise | met |
| residue | <= 0.1 LSB at slow/800 | 1.031, spread 0.188 (`signoff sim signoff/adc.toml residue --corner slow` on 4a27e43; 0.938 before the segment-current lever) | | residue | missed, signoff/pending |

The 1.10 V figures of the preamp, which the rows used before, print as
preamp_gain_1v10 and preamp_bw_1v10_mhz: 6.50 at fast and 1222 MHz at slow.
The three planted faults of adc.toml were not reached in that run; in the
sign-off run of commit 56618ac, swapped taps at comparator P3 gave 5 code
faults in function_tt, a one-input majority gave 19483 mismatches in
encoder_bench, and tap p5's chain one unit short (drawn and schematic alike,
so LVS still matches) put the model's INL at 0.996 to 1.008 LSB over the
corners and ranges (section 13); the last was run again on the current model
at tt (model bench on a patched copy): INL 1.008 LSB at 800 mV. The layout
fault of refnet.toml is caught by LVS (section 10).

## 5. Full scale, latency and input capacitance

Full scale follows the bias current and res_high_po, so every figure is taken
against its corner's own endpoint line. It is 16 times the mean DC tap step
over the followers' gain. The figures below are from the refnet bench (refnet
extracted, the rest schematic). The extraction holds capacitance only, so the
DC taps are those of the schematic.

| figure, 800 mV / 400 mV range | tt | slow | fast |
|---|---|---|---|
| full scale (mV) | 799.7 / 402.4 | 824.6 / 415.7 | 734.2 / 369.0 |
| decision level V_dec (V) | 0.884 / 0.802 | 1.086 / 1.001 | 0.693 / 0.617 |

The encoder captures the thermometer word on the falling clock edge after the
sampling edge. D[3:0] changes on the third rising edge after the sampling
edge, 2.5 cycles after the falling-edge capture (rtl/encoder.sv). The
encoder_cosim bench measures 3.046 cycles at every corner, the 0.046 cycle
being its bridge and d_cosim delays. clki follows the clk pin by 187 ps at
tt, 250 ps at slow and 158 ps at fast (clock_bias, schematic, the run in
doc/blocks/clock-bias-encoder.md, a bench no row uses).

Each input pin drives eight follower gates and their wiring. The refnet bench
drives both pins equal and opposite through 50 ohm at 150 MHz with the input
at mid-scale, and gives the larger pin's capacitance (cin_ff, refnet
extracted, the rest schematic).

| input capacitance a pin (fF), 800 mV / 400 mV range | tt | slow | fast |
|---|---|---|---|
| cin_ff | 1156 / 1178 | 1015 / 998 | 1336 / 1364 |

## 6. Dynamic performance

ENOB is measured on a coherent 128-sample record, 63 cycles (147.66 MHz), at
-1 dBFS of the corner's full scale, 800 mV range, by the IEEE Std 1241
definition from the full-scale range. On this record an ideal 4-bit quantiser
reads 3.88 to 4.12 bits, depending on the sine's amplitude and phase. Power is
the supply's mean over the record with the 20 uA bias. The figures below are
from the enob bench in the clean-clone `.ci/run` of commit 50f9584 (refnet
extracted, the rest schematic).

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| ENOB (bit) | 4.016 | 4.073 | 4.034 | >= 3.5 |
| SINAD (dB) | 24.41 | 24.79 | 24.62 | |
| full scale from the DC taps (mV) | 799.0 | 830.8 | 732.5 | 800 nominal |
| power without the encoder (mW) | 19.93 | 16.78 | 22.62 | |
| power with the routed encoder as transistors (mW) | 21.38 | not run | not run | <= 22 at tt |

The power row is read at tt: the record's supply power with the encoder in
d_cosim, which draws nothing, plus the routed encoder's power from its own
deck (section 9.1), 1.454 mW. The encoder deck's window toggles each
thermometer bit 0.614 a cycle against the record's 0.607, and its 24 codes
equal the ideal codes. Before this step the slow corner read 3.81 bits
against 4.00 at tt: the preamp's bleeds held a weak side's cascode source
near the supply after a large input, and at Nyquist every comparator had to
come back from there on each sample. Two lvt diode clamps between the cascode
sources mend it (doc/design-notes.md 5.6).

In the 400 mV range the same record reads as below (`make enob-400`, the
record alone with the encoder in d_cosim, refnet extracted, the rest
schematic; doc/runs/enob-400.txt). The power row is judged at 800 mV only.

| figure, 400 mV range | tt | slow | fast |
|---|---|---|---|
| ENOB (bit) | 3.983 | 4.004 | 3.962 |
| SINAD (dB) | 24.28 | 24.32 | 24.15 |
| full scale from the DC taps (mV) | 401.9 | 416.0 | 368.1 |
| power without the encoder (mW) | 19.78 | 16.85 | 22.34 |

The spectrum of the tt record is shown below (`make plots`, same run). Its
spurs are the quantisation harmonics of a 4-bit converter.

![Spectrum at tt](plots/spectrum_tt.png)

### Noise (estimate)

ngspice has no periodic noise analysis, so the converter's noise is an
estimate from .noise at operating points (benches/noise.sp, measure/noise.py),
referred to the differential input at comparator t = 0's decision level:

- refnet and preamps: one .noise of refnet with its fifteen preamps, clock low
  (StrongARMs in precharge), V_d = 0, output at comparator t = 0's preamp;
  each device's output noise integrated over 10 kHz to 100 GHz, so the
  preamp's own response sets the band, then divided by the gain at 10 kHz.
  The poly resistors make noise in these runs (336 refnet resistors: 0.92
  mV of refnet's 1.84 mV at the preamp output at tt/800).
- StrongARM: its input pair's density with the integration nodes held at vdd
  (clock high), weighted by an integrator's response over t_int (clock edge
  to the latch nodes 10 % down, from a transient), its 1/f part included,
  then divided by the same gain. The latch takes over about there, so the
  window is short and this term high.
- rest: bias cell, clock buffer, the other preamps' gates and the
  StrongARMs and latches in precharge.

The ENOB estimate adds the total to an ideal 4-bit quantiser's noise,
4 - log2(1 + 12 (sigma / LSB)^2) / 2, in the same IEEE 1241 sense as the enob
bench. Figures from `signoff sim signoff/adc.toml noise --corner
tt,slow,fast -j 1` (refnet extracted, the rest schematic), in uV rms at the
input:

| term | tt/800 | tt/400 | slow/800 | slow/400 | fast/800 | fast/400 |
|---|---|---|---|---|---|---|
| refnet (followers, chains, sources) | 124.9 | 111.5 | 108.2 | 98.3 | 135.3 | 120.4 |
| preamps | 283.6 | 285.2 | 212.6 | 211.5 | 366.6 | 372.3 |
| StrongARM | 38.1 | 39.0 | 23.8 | 23.7 | 61.4 | 65.1 |
| rest | 11.0 | 11.3 | 6.8 | 6.8 | 17.9 | 19.1 |
| total | 312.4 | 308.9 | 239.8 | 234.5 | 396.0 | 397.1 |
| total (LSB rms) | 0.0063 | 0.0123 | 0.0047 | 0.0090 | 0.0086 | 0.0172 |
| ENOB estimate (bit) | 3.9997 | 3.9987 | 3.9998 | 3.9993 | 3.9994 | 3.9974 |
| gain, input to preamp output (V/V) | 14.72 | 14.37 | 18.46 | 18.52 | 10.92 | 10.27 |
| StrongARM t_int (ps) | 37.5 | 37.4 | 49.8 | 49.0 | 30.6 | 30.7 |

The project's row noise (total at most 0.11 LSB rms, which costs 0.1 bit)
holds with a margin of six at fast/400. Thermal noise is far below the 4-bit
quantisation noise (0.29 LSB rms); the ENOB figures of the table above come
from device-silent transients and stand. Not run: the crossed corners, the
comparators other than t = 0 (same devices, other tap pairs), and noise
folded by the clock's jitter (no jitter source in any bench).

## 7. Static performance

The function bench runs a slow ramp in steps of 0.5 LSB, then an overdrive
pattern of +-1.1 full scale and levels half an LSB inside each threshold. The
converter gives 0 code faults at tt, slow and fast (function, refnet
extracted, the rest schematic). The ramp at tt is shown below (`make plots`,
same run).

![Ramp at tt](plots/ramp_tt.png)

Transition levels are found by a clocked bisection at 300 MS/s on the whole
converter, one transition a cycle, nine rounds from +-2 LSB (resolution
1/128 LSB), against the line through the first and last transitions. Within a
round the probes go up the 15 transitions and back down, so no probe follows
one more than about 1 LSB away. The figures below are from the linearity
bench (refnet extracted, the rest schematic).

| figure (LSB) | range | tt | slow | fast | limit |
|---|---|---|---|---|---|
| DNL / INL | 800 mV | 0.031 / 0.031 | 0.065 / 0.069 | 0.031 / 0.031 | <= 0.5 |
| DNL / INL | 400 mV | 0.029 / 0.029 | 0.033 / 0.029 | 0.029 / 0.029 | <= 0.5 |

An earlier order probed the lowest transition right after the highest, a
14 LSB step one cycle before the decision. The settling from that step put
0.21 to 0.30 LSB into code 1 on the extracted refnet, and 0.12 LSB on its
schematic (doc/design-notes.md section 7). Settling is judged by the enob and
function rows.

## 8. Threshold mismatch

The thresholds row takes 20 fixed-seed mismatch samples at each temperature
end, at the slow process, 1.62 V and 400 mV. Each sample's thresholds combine
refnet's DC taps with the comparators' offsets from a clocked bisection,
against the sample's own endpoint line. The figures below are from the
sign-off run of adc.toml (thresholds, refnet extracted, the rest schematic).

| figure, 20 samples | -40 C | 85 C | limit |
|---|---|---|---|
| worst threshold error (LSB) | 0.423 (sample 6) | 0.384 (sample 6) | <= 0.5 |
| mean of the worst threshold error (LSB) | 0.219 | 0.201 | |
| samples above 0.5 LSB | 0 of 20 | 0 of 20 | 0 |

`make thresholds-sweep` runs 100 samples at each end (refnet extracted, the
rest schematic, record doc/runs/thresholds-sweep.txt). Its figures are given
below. On refnet's schematic the same sweep gave 0.437 and 0.412 LSB worst.

| figure, 100 samples | -40 C | 85 C |
|---|---|---|
| worst threshold error (LSB) | 0.423 | 0.384 |
| mean of the worst threshold error (LSB) | 0.235 | 0.214 |
| sigma of the worst threshold error (LSB) | 0.062 | 0.057 |
| samples above 0.5 LSB | 0 | 0 |

The first 20 samples of the sweep are the CI run's, so its worst is the same
sample. The sigma by device class is broken down in
doc/blocks/refnet.md and doc/blocks/comparator.md.

## 9. Power and area by block

The power of each block is listed below. The analog blocks were measured by
`make block-power` (benches/block_power.py, record doc/runs/block-power.txt),
which reruns the sign-off run's enob deck at each corner (refnet extracted,
the rest schematic, the same sine) with each block's supply through its own
0 V source, averaged over the six cycles from 20 ns. That record predates
the segment-current lever (section 9.1) and the preamp clamps, and was not
rerun: refnet now takes about 5.5% less (an .op of bias and refnet at
tt/800 reads 7.91 mA against 8.37 mA of supply) and the preamplifiers a
little more.

| block | tt (mW) | slow (mW) | fast (mW) | method |
|---|---|---|---|---|
| refnet, 16 segments | 14.98 (16 x 520 uA) | 12.51 (16 x 483 uA) | 17.06 (16 x 539 uA) | measured |
| preamplifiers | 4.40 (15 x 163 uA) | 3.92 | 4.85 | measured |
| StrongARMs, buffers, SR latches | 0.52 | 0.42 | 0.67 | measured |
| clock buffer | 0.68 | 0.52 | 0.94 | measured |
| bias cell with I_BIAS | 0.07 | 0.06 | 0.08 | measured |
| sum of the analog blocks | 20.65 | 17.42 | 23.61 | measured |
| encoder, routed, as transistors with extracted cells | 1.454 | not run | not run | measured in its own deck (section 9.1) |
| encoder, the flow's report_power | 1.68 | 1.28 | 1.95 | estimate, routed netlist |

The encoder's report_power figures are OpenROAD's on the routed encoder in
an earlier sign-off run's encoder_flow bench, with the flow's clkbuf_16 clock
tree, at 0.6 toggles a cycle on each thermometer bit (flow/sta.tcl), on the
tt (1.80 V, 25 C), ss (1.60 V, -40 C) and ff (1.95 V, -40 C) Liberty; with
the clkbuf_4 tree now in flow/config.mk the flow reads 1.46 mW at tt.

### 9.1 The power row

The power row is judged at tt: power_mw is the converter's supply power over
the enob record, with the encoder in d_cosim drawing nothing, plus the
encoder's power from its own deck. That deck runs the routed encoder alone at
the converter's supply voltage as 1,956 transistors, every cell taken from a
capacitance-only Magic extraction of the kit's layout (dfrtp_1's clock-only
energy 0.0441 pJ a cycle against 0.0408 pJ in the tt Liberty;
tests/test_kit_cells.py), with OpenRCX's wire capacitance lumped a net. Its
thermometer pins are driven by copies of the converter's SR latch, set and
reset as an ideal flash converts the record's sine, and its clock by a copy
of the clock buffer; those drivers run on a measured supply beside an
identical set with no encoder, and the difference (the charge of the
encoder's pins) counts. Its 24-cycle window toggles each thermometer bit
0.614 a cycle against the record's 0.607, and its codes must equal the ideal
codes at the encoder's latency: any mismatch, fewer than 24 codes or a bit
that never moves fails the run. doc/blocks/clock-bias-encoder.md section 4
has the deck and the levers.

The kit's SPICE cells carry no junctions and none of the cells' own wiring,
and read the encoder at 0.90 mW; with the extracted cells the same routed
encoder took 1.70 mW, and 1.454 mW with a clock tree of clkbuf_4 (the flow
chose clkbuf_16). That left the row at 22.15 mW, so the segment current was
lowered by 5.5% through the bias cell's source unit (6.4/0.7 from 6/0.7),
with refnet's bars lengthened to 5.73/3.86 so that FS holds at tt. The
figures of the sign-off run are in section 4.
The area of each block is listed below. The comparators, bias and clock
buffer are not drawn, so their areas are estimated from the devices in
cells/*.spice. Each device's active area is its finger width times its
diffusion length with 0.5 um source and drain strips (res_high_po body plus
2 um heads), and a layout factor of 4 covers wells, guard rings, dummies and
local wiring. By the same count refnet's drawing is 7.0 times its active area,
so the drawn comparators may come out larger.

| block | area (um2) | source |
|---|---|---|
| refnet, 811.9 x 342.1 um | 277720 | drawn and extracted, sign-off run of refnet.toml |
| comparators, 15 x 928 um2 active | 55700 | estimated |
| bias cell, 249 um2 active | 1000 | estimated |
| clock buffer, 222 um2 active | 900 | estimated |
| encoder, die (core 3716) | 4440 | routed, encoder_flow |
| sum before top-level wiring | about 339800 (0.34 mm2) | |

## 10. Reference network

The bandwidth is taken at each tap from its own input pin, INP and INN driven
equal and opposite, the input where the tap's comparators decide, loaded by
the 15 comparators. The figures below are from the refnet bench in the
clean-clone `.ci/run` of commit 50f9584 (refnet extracted with its 5.73/3.86
bars and the segment halves at 2 x 246 uA at tt, the rest schematic), with
the schematic's bandwidth from an earlier clean-clone CI run of the second
allocation before the lever. R10, R18 and R19 are items of the design review
(doc/review.md).

| figure | range | tt | slow | fast | limit |
|---|---|---|---|---|---|
| worst-tap bandwidth (MHz) | 800 mV | 264.3 | 237.6 | 283.0 | >= 600 |
| worst-tap bandwidth (MHz) | 400 mV | 320.9 | 295.7 | 331.6 | >= 600 |
| same on the schematic, before the lever (MHz) | 800 / 400 mV | 355 / 482 | 322 / 424 | 405 / 503 | |
| tap 6 R / C at its decision | 800 mV | 748 ohm / 671 fF | 779 ohm / 750 fF | 700 ohm / 669 fF | |
| tap-step error (LSB) | 800 / 400 mV | 0.0088 / 0.0036 | 0.0448 / 0.0065 | 0.0049 / 0.0024 | <= 0.1 |
| VBP ripple (mV) | 800 mV | 0.124 | 0.380 | 0.116 | <= 0.5 |
| smallest source-half V_SD margin (mV) | 800 mV | 456 | 169 | 739 | >= 100 (R18) |
| t = 0 preamp tail V_DS - V_DSsat (mV) | 400 mV | 140 | 261 | 30 | >= 50 (R19) |
| mean tap delay spread (ps) | 800 / 400 mV | 9.5 / 10.6 | 12.2 / 13.3 | 10.7 / 9.2 | 6 (R10) |

Before the lever, tap 6 at slow/800 carried 763 fF against 547 fF on the
schematic, so the drawing adds about 216 fF there. About half of the schematic figure is four preamp
gates of about 66 fF each, which the tail does not bootstrap at balance.

refnet is drawn by layout/refnet.tcl from the kit's generators, and its
sign-off run of refnet.toml passes. DRC is clean in the kit's KLayout deck and
in Magic, and LVS by Magic and netgen matches 251 devices and 22 ports. The
taps bench on the extraction of refnet alone gives a tap-step error of 0.0065
LSB at slow/400 and 0.0529 LSB at slow/800, the worst of each range, against
0.1 LSB. The block measures 811.9 x 342.1 um (0.2777 mm2), its wiring adds
17.8 pF over all nets (before the bars grew to 3.86 um), and the worst
series metal in a tap path is 0.697 ohm against 0.97 ohm, 1% of R_u (R15,
`make layout`). A planted fault, one unit
strapped short, is caught by LVS.

The follower tracks are stacked as the follower pairs nest, and every chain
starts at the array's middle, so no track reaches past its own pair. The
earlier floorplan crossed each branch's follower drops over the other
branch's tracks, and the converter then missed 3 to 5 codes after overdrive
(doc/design-notes.md section 6). The drawn block is shown below
(`make layout-plot`).

![refnet layout](plots/refnet_layout.png)

## 11. Encoder

The encoder retimes the falling-edge capture on the next rising edge,
corrects bubbles with a 3-input majority, forms a one-hot word and encodes it
in the output register, every register on the asynchronous reset. Two
adjacent bubbles give the OR of both transition positions, and the reference
model keeps that rule. The flow is the stock OpenROAD-flow-scripts on
sky130_fd_sc_hd (flow/), and STA times the routed database with its extracted
parasitics, one Liberty corner a session. The figures below are from the
sign-off run of adc.toml.

| figure | value | bench |
|---|---|---|
| mismatches against the reference model | 0 of 40728 words, exhaustive over 15 bits among them | encoder, Icarus |
| cycles after reset with an unknown output bit | 0 of 26 | encoder, Icarus |
| wrong codes in ngspice (ramp, bubbles, reset), three corners | 0 | encoder_cosim |
| setup slack at 300 MHz, 5% derate, slow / fast Liberty | +0.321 / +0.569 ns | encoder_flow |
| hold slack, 5% derate, fast / slow Liberty | +0.266 / +0.857 ns | encoder_flow |
| route violations, cells | 0, 117 | encoder_flow |

## 12. Crossed corners

`make crossed` ran each block's shortest bench at four crossings outside CI
(doc/runs/crossed-corners.md). refnet ran as drawn and extracted (the nested
tracks), and the other blocks as schematic. Every comparator decided right
and the encoder gave 0 wrong codes at every crossing. The misses besides
refnet's bandwidth (253 to 287 MHz) are the preamp's bandwidth at slow_hot (ss, 1.62 V, 85 C,
res high, 1102 MHz) and at fast_passives_high (ff, 1.98 V, 85 C, res high,
1189 MHz), and the StrongARM's 530 ps at slow_passives_low (ss, 1.62 V,
-40 C, res low).

## 13. Real-number model

model/adc_model.sv is the converter in SystemVerilog real numbers, for the
radar chip's simulations. It runs in Icarus Verilog 13, which takes real
ports and `$exp` and compiles in under a second, so a 4096-sample record runs
in about 12 s. Its equations follow the circuit.

| stage | model |
|---|---|
| tap k of each branch | its DC transfer against its pin, piece by piece, then one pole: v += (1 - exp(-dt 2 pi f_k)) (v_dc - v) |
| comparator t | decides (P_a - N_b) + (P_c - N_d) + offset_t > 0 at the rising clock edge, with the tap map of cells/bank.spice |
| encoder | rtl/encoder.sv itself, so the latency and the bubble rule are the RTL's |

Its parameters come from block runs inside the bench that uses them, at the
same corner (measure/blockruns.py): refnet's DC taps and each tap's pole with
the 15 preamps attached, on refnet's extraction, and each comparator's offset
from a clocked bisection of the comparators with ideal taps at its decision
level. The linearity bench bisects the model's transitions beside the
transistors' (model_agreement), each level held for three cycles. The model
bench takes the histogram DNL and INL of a slow ramp (80 hits an ideal code,
so 1/80 LSB resolution) and ENOB against input frequency on 4096-sample
coherent records at -1 dBFS. The figures below are from the sign-off run of
adc.toml.

| figure | range | tt | slow | fast | limit |
|---|---|---|---|---|---|
| model against transistor transitions (LSB) | 800 / 400 mV | 0.017 / 0.017 | 0.058 / 0.017 | 0.025 / 0.019 | <= 0.1 |
| model histogram DNL (LSB) | 800 / 400 mV | 0.000 / 0.012 | 0.010 / 0.012 | 0.012 / 0.013 | <= 0.5 (own row) |
| model histogram INL (LSB) | 800 / 400 mV | 0.000 / 0.012 | 0.008 / 0.012 | 0.009 / 0.012 | <= 0.5 (own row) |
| model ENOB at 149.93 MHz (bit) | 800 mV | 4.093 | 4.087 | 4.094 | >= 3.8 (stretch) |
| slowest tap pole (MHz) | 800 / 400 mV | 309 / 368 | 263 / 346 | 341 / 378 | |

ENOB against input frequency is shown below for the three corners
(doc/plots/model_enob.png, `make plots`). It stays near 3.9 bits to 60 MHz
and rises to 4.09 bits near Nyquist, because the tap poles lower the sine's
amplitude a little and an ideal 4-bit quantiser's ENOB depends on the
amplitude (3.85 to 4.12 bits on these records).

![Model ENOB against frequency](plots/model_enob.png)

The histogram DNL and INL at tt are shown below
(doc/plots/model_linearity_tt.png, `make plots`).

![Model DNL and INL at tt](plots/model_linearity_tt.png)

Each tap's .ac response at its decision level is fitted with the tap's own
pole, a second pole or a delay for the lag beyond it (the chain's spread RC
and the wiring), and a left-half-plane zero for the follower's feed-through
through its C_gs, taking the simplest of these forms that holds; the model
runs a delay line and two first-order states a tap. A step bench
(tests/model/tap_step_tb.sv) holds the model's residue at T/2 and T within
5% of the exact two-pole step. The model's transitions are bisected on the
transistors' own schedule, nine rounds to 1/128 LSB. The model leaves
out noise, clock jitter, comparator metastability, and the 50 ohm sources
with the pins' own pole.
The planted fault of tap p5's chain one unit short puts the model's INL at
1.008 LSB and its DNL at 0.511 LSB (model bench at tt, patched layout
extracted), and its ENOB at 3.65 bits. Each comparator averages two tap
pairs, so one short unit moves one threshold by 1 LSB and its neighbours by
0.5 LSB, which sets the DNL on its limit and the INL at 1 LSB. The fault
therefore names the INL row.

## 14. Not met or not built

The items below are open and stand on signoff/pending with their best
figures and reasons.

1. bandwidth, 237.6 MHz at slow/800 against 600 MHz (section 10), entered
   as out of reach in the locked limits. The preamp inputs are sized for the
   thresholds row, and bandwidth gives way to it (doc/design-notes.md section
   5.2); the segment-current lever of section 9.1 cost it 9 MHz.
2. preamp_gain (review R20, R37). At each corner's own decision level the
   preamp's gain is 5.38 at fast/400 and 5.75 at fast/800 against 6. Loads
   that reach 6.13 took ENOB at slow to 3.39 bits before the clamps, and with
   the clamps the bandwidth at slow (1217.8 MHz) leaves no room for the 10%
   more load that 6.0 needs (doc/design-notes.md sections 2 and 5.6).
3. residue (review R42, R43), 1.031 LSB at slow/800 against 0.1 LSB, nearly
   the same at every transition; read as the taps' linear lag, which was not
   tested with ideal taps (doc/design-notes.md section 5.6).
4. tail-margin (R19), 30 mV at fast/400 against 50 mV.
5. delay-spread (R10), 9.2 to 13.3 ps against the 6 ps share of the skew budget.
6. crossed-preamp-bandwidth, 1102 and 1189 MHz against 1200 MHz (section 12).
7. crossed-strongarm-resolve, 530 ps against 500 ps (section 12).
8. clock-skew. clki is one schematic net, so the 5 ps budget waits for a drawn
   clock tree.
9. bank-wire-estimates (review R22). The tap and q nets of the undrawn bank
   carry no wire estimate from the landed floorplan.

The crossed corners (section 12) and the 100-sample thresholds sweep were
not run again on this tree.
The comparators, bias, clock buffer and top level are not drawn, so their
areas are estimates (section 9).
