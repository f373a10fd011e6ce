# eggshell-ladder

eggshell-ladder is a 4-bit, 300 MS/s flash ADC on SKY130 for the receiver of
an ultra-wideband M-sequence radar. It converts the echo at the full system
clock, with no track-and-hold, and its main figure is ENOB near Nyquist. Full
scale is 800 mV or 400 mV differential peak-to-peak, set by the RANGE pin, and
follows the bench bias current and res_high_po, so every figure below is taken
against its corner's own endpoint line. It runs from 1.62 to 1.98 V over
-40 to 85 C.

The reference network is segmented and fully parallel. Each tap k of each
branch has its own PMOS source follower (pfet_01v8_lvt, body on source), k unit
res_high_po resistors up to the tap and a common-centroid-ready current source,
so every tap step is one LSB and no tap sits behind more than one segment of
RC. Each comparator's preamplifier takes two tap pairs whose indices add to 14,
so every comparator decides at the same level and sees the same mean tap
delay.

```
            +-- refnet P: 8 followers, taps P0..P7 --+
 INP  ------+                                        +--> 15 x [ preamp -> StrongARM -> SR ] --> encoder.sv --> D[3:0]
 INN  ------+-- refnet N: 8 followers, taps N0..N7 --+          ^ CLKI                             ^ CLKD
 CLK  --> clkbuf --> CLKI, CLKD
 IBIAS --> bias --> VBN (preamp tails), VBP (segment sources);  RANGE --> refnet (steers the B halves)
```

## 1. Results

The table gives each row of the specification with its worst figure over the
corners it names (tt; slow = ss, 1.62 V, -40 C, res high; fast = ff, 1.98 V,
85 C, res low), from the sign-off runs of the clean-clone `.ci/run` of commit
50f9584 (run 1 below). Its converter benches simulate refnet's merged
extraction with every other block as schematic transistors and the encoder in
ngspice through d_cosim, written "refnet extracted" below. The sign-off
tool's own table says "met on the schematic" for those rows, because not
every block is extracted. The drawn refnet's rows come from `signoff run
signoff/refnet.toml` in the same run. Run 1 was stopped in its residue bench,
before the planted faults: its linearity and model runs at tt/400 had failed
in the tap fit, which is mended in commit 4a27e43 (doc/design-notes.md 7).
A second clean-clone run, on 4a27e43, repeated run 1's enob and function
figures value for value and signed off refnet.toml again, and was stopped 21
minutes into adc.toml's benches, since it could not finish in the time left;
the rows that neither run reached were run alone with `signoff sim` and are
marked. Rows not met stand on signoff/pending with their reasons.

| row | limit | worst figure | typical (tt) | bench, netlist, conditions | state |
|---|---|---|---|---|---|
| function_tt | 0 code faults | 0 | 0 | function, refnet extracted, tt, 800 mV | met |
| function | 0 code faults | 0 | 0 | function, refnet extracted, 3 corners, 800 mV | met |
| enob | >= 3.5 bit | 4.016 (tt) | 4.016 | enob, refnet extracted, 3 corners, 147.7 MHz, -1 dBFS, 128 samples; slow 4.073, fast 4.034 | met |
| power | <= 22 mW | 21.38 | 21.38 | enob, refnet extracted, tt, 1.8 V, 800 mV: the record without the encoder 19.93 mW, the routed encoder as transistors with extracted cells in its own deck 1.454 mW (the flow's report_power 1.46 mW) | met, 0.62 mW of margin |
| dnl | <= 0.5 LSB | 0.048 (slow/800) | 0.007 | linearity, refnet extracted, 3 corners, both ranges, 1/128 LSB (tt/400 failed in run 1's tap fit; after the mend 0.008 DNL, 0.015 INL, `signoff sim signoff/adc.toml linearity --corner tt --at range_mv=400` on 4a27e43) | met |
| inl | <= 0.5 LSB | 0.049 (slow/800) | 0.009 | linearity, as dnl | met |
| thresholds | <= 0.5 LSB | 0.346 | | thresholds, refnet extracted, slow, 400 mV, -40 and 85 C, 20 samples each | met |
| bandwidth | >= 600 MHz | 237.6 (slow/800) | 264.3 | refnet, refnet extracted, 3 corners, both ranges | missed, out of reach in the locked limits (pending) |
| bandwidth_1ghz (stretch) | >= 1000 MHz | 237.6 | 264.3 | refnet, refnet extracted | missed |
| tap_step | <= 0.1 LSB | 0.0065 (slow/400) | 0.0036 | refnet, refnet extracted, 3 corners, 400 mV | met |
| tap_step (refnet.toml) | <= 0.1 LSB | 0.0064 | | taps, extracted refnet alone, 3 corners, 400 mV | met |
| tap_step_800 (refnet.toml) | <= 0.1 LSB | 0.0443 | | taps, extracted refnet alone, 3 corners, 800 mV | met |
| DRC, LVS (refnet.toml) | clean, matched | 0, matched | | KLayout deck and Magic; Magic and netgen | met |
| model_agreement | <= 0.1 LSB | 0.031 (slow/800, fast/800) | 0.023 | linearity, model beside the transistors (refnet extracted), 3 corners, both ranges, 1/128 LSB (tt/400: 0.023 LSB in the same run on 4a27e43) | met |
| model_enob_long (stretch) | >= 3.8 bit | 4.067 (slow) | 4.082 | model, 4096 samples, 149.93 MHz, -1 dBFS: tt in run 1, slow by `signoff sim signoff/adc.toml model --corner slow` on 4a27e43, fast not run on this tree | met |
| encoder_bench | 0 mismatches | 0 | | encoder, RTL in Icarus | met |
| encoder_reset | 0 cycles | 0 | | encoder, RTL in Icarus | met |
| encoder_setup | >= 0 ns | +0.354 | | encoder_flow, routed encoder (clkbuf_4 clock tree), slow and fast Liberty, 300 MHz, 5 % derate | met |
| encoder_hold | >= 0 ns | +0.274 | | encoder_flow, as encoder_setup | met |
| encoder_route | 0 violations | 0 | | encoder_flow, routed encoder | met |

The project's own rows in signoff/adc.toml are listed in doc/datasheet.md
section 4. Of those, preamp_gain and residue are missed and stand on
signoff/pending: the preamp's gain at each corner's own decision level reads
5.38 at fast/400 and 5.75 at fast/800 against 6 (7.52 and 9.67 at the tt and
slow minima), and a threshold moves by up to 1.03 LSB between a sample after
+FS and one after -FS at slow/800 (`signoff sim signoff/adc.toml residue
--corner slow` on 4a27e43, refnet extracted), against 0.1 LSB. The residue is nearly the same at every transition, which reads as
the taps' linear lag; that reading was not tested with ideal taps.

The ENOB at slow was 3.81 bits before this step, against 4.00 at tt. Runs at
slow/800 with each suspect removed on a copy traced it to the preamp's
bleeds: a weak side whose current falls under its bleed's lets the bleed
pull its cascode source to 1.57 V, and at Nyquist every comparator must come
back from there on each sample. Two lvt diode clamps between the cascode
sources mend it at full gain (doc/design-notes.md 5.6): ENOB at slow/800
4.006 against 4.077 at tt in the runs that measured them, and 3.947 to 4.054
bits with the preamp loads +-5% and V_CM 0.18 and 0.22 V.

The DNL and INL figures carry the bisection's resolution of 1/128 LSB. The
bisection probes go up the transitions and back down, so no probe follows
one more than about 1 LSB away. On the 128-sample ENOB record an ideal 4-bit
quantiser reads 3.88 to 4.12 bits, depending on the amplitude and phase of
the sine, so the figure resolves about 0.1 bit. Full scale at 800 mV nominal
is 799.2 mV at tt, 825.1 mV at slow and 733.4 mV at fast (refnet bench, DC
taps, run 1). The drawn refnet measures 811.9 x 342.1 um (0.2777 mm2), and
the routed encoder's die 4440 um2. With the comparators, bias and clock
buffer estimated from their devices, the converter comes to about 0.34 mm2
before top-level wiring. doc/datasheet.md has every figure per corner.

`.ci/run` builds refnet's drawing and extraction beside the encoder's flow
run, runs `make test`, then signs off every configuration at once, each into
its own log, and prints the minutes of each phase. In run 1 (commit 50f9584, 8 cores)
the build took 2.4 minutes and `make test` 1.4; refnet.toml signed off in
4.7 minutes beside adc.toml, whose benches had run for 43 minutes when the
run was stopped in the residue bench, before the planted faults, after the
tap fit had failed at tt/400. The whole run's minutes on this tree were
therefore not measured; with the residue bench's two decks and the faults
still to come it would take about an hour, over the 30-minute aim and the
40 minutes that this step set itself, and under the 120-minute limit.
The minutes a run of each bench below are read from the file times of run
1's folders, on 8 cores shared by the sign-off's own eight slots, refnet.toml
and, from 30 minutes in, three runs of `make enob-400` (refnet extracted, the
rest schematic).

| bench | minutes a run | runs |
|---|---|---|
| linearity | 18.3-19.8 | 3 corners x 2 ranges: the transistors' 9-round bisection (about 15.5) and the model's block runs |
| enob | 11.0-12.1 | 3 corners, the record with d_cosim on KLU |
| enob, tt | 17.4 | the record (11.4) and then the encoder's own deck (5.9), one ngspice after the other |
| function | 8.8-9.1 | 3 corners, and once more for its planted fault at tt |
| model | 4.7-13.0 | 3 corners x 2 ranges, and for its planted fault |
| refnet | 3.6-4.3 | 3 corners x 2 ranges |
| encoder_flow | 3.4 | once |
| noise | up to 2.2 | 3 corners x 2 ranges |
| thresholds | 1.1-1.6 | 20 samples x 2 temperatures |
| comparator | 1.1-1.5 | 3 corners x (2 ranges and one run without) |
| encoder | 0.7 | once |
| residue | not finished in run 1 | slow, its two decks one after the other |
| range_step, encoder_cosim | under 0.3 | slow; 3 corners |

The real-number model (model/adc_model.sv, Icarus) is fed at each corner by
its own block runs (measure/blockruns.py): every tap's DC transfer against its
pin, piece by piece, its response with the preamps attached fitted with the
tap's pole, a second pole or a delay for the lag beyond it and a
left-half-plane zero for the follower's feed-through (the simplest of these
forms that holds), and each comparator's offset by clocked bisection with
ideal taps at its decision level. The model runs a delay line and two
first-order states a tap. The linearity bench bisects
the model's transitions beside the transistors' on the same schedule, one
probe a clock cycle in the same order and rounds (model_agreement); the model
bench takes the histogram DNL and INL of a slow ramp and ENOB against
frequency on 4096-sample records. The model starts at the input pins: the 50
ohm sources and the pins' own pole of the transistor benches are not in it.

## 2. Use

Two commands do all of the set-up and the work. `make` installs the Python
packages of requirements.txt where they are missing, builds the encoder's
co-simulation library, draws refnet (`make layout`), extracts it and merges
its parallel fingers (`make extracted`), and signs off every configuration in
signoff/. `make test` does the same set-up and runs the tests of the
measurement code, the bench arithmetic and the finger merge.

```
make
make test
```

`make flow` runs the encoder through the stock OpenROAD flow (sky130hd,
300 MHz) into build/flow and prints the encoder_flow bench's figures: setup
and hold slack, worst of the slow and fast Liberty with a 5 % derate, route
violations, area, cell count and power. `make encoder-netlist` (run by `make`, `make sim`
and CI before sign-off) writes the routed encoder from that flow run as
sky130_fd_sc_hd transistors to build/encoder/encoder_routed.spice, with its
wire capacitance lumped a net and every cell taken from a capacitance-only
Magic extraction of the kit's cell layout (`make encoder-cells`, into
build/encoder/cells), which the enob bench runs at tt in its own deck for
the power row.
`make sim BENCH=enob CORNER=slow` runs one bench at one corner on refnet's
merged extraction, as sign-off does, or on its schematic with `SCHEMATIC=1`.
`make block-power` splits the supply power by block from the last whole
sign-off run's enob decks and records it in doc/runs/.
`make thresholds-sweep` runs the thresholds row with 100 mismatch samples at
each temperature and records the result in doc/runs/. `make enob-400` runs
the enob record in the 400 mV range at the three corners and records it in
doc/runs/enob-400.txt. `make crossed` runs
each block's shortest bench at four crossed corners (benches/crossed.toml)
and records it in doc/runs/. `make layout-plot` draws refnet's layout and
`make plots` the datasheet's curves (doc/plots/) from the last whole run.
`make encoder-bench` runs the encoder's Icarus bench and reset test
(benches/encoder/) and prints their two figures. `make model CORNER=slow`
runs the real-number model's bench at one corner (its block runs, then the
model), and `make model-replay` runs the model alone again on the
parameters that run left.

The project needs these tools on the path: ngspice 45 with XSPICE and
d_cosim, Verilator (through ngspice's vlnggen script), Icarus Verilog 13
(iverilog, vvp: the encoder's benches and the model), Magic, netgen and
KLayout with its Python module, Python 3, the SKY130 kit under PDK_ROOT,
OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), and
`signoff`, the sign-off command. The last line that `signoff run` prints is
its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands on signoff/pending.

## 3. Files

| path | content |
|---|---|
| cells/ | one block a file: refnet, preamp, strongarm, srlatch, clkbuf, bias (leaf cells), comparator, bank, adc (parents) |
| layout/ | refnet.tcl (the Magic script that draws refnet), merge_parallel.py (parallel fingers of the extraction merged) and plot.py (the layout's PNG) |
| rtl/ | encoder.sv, its d_cosim wrapper and the Makefile that builds the library |
| flow/ | the encoder's OpenROAD flow: config.mk, encoder.sdc, pin sides (io.tcl), run.sh and the STA script sta.tcl |
| model/ | adc_model.sv, the real-number model (Icarus), and adc_model_tb.sv, its stimulus and code recorder |
| benches/ | ngspice decks, the bisection commands, the model's bench, and the encoder's Icarus benches with their reference model (encoder/, run by encoder.py) |
| measure/ | FFT, endpoint line, DNL/INL, histogram DNL/INL, bisection, code-fault counting, the flow's figures, the routed encoder's transistor netlist (encoder_netlist.py), the noise bench's terms (noise.py), the model's block runs (blockruns.py) and its runner (modelrun.py), with tests in tests/ |
| signoff/ | adc.toml (the converter), refnet.toml (the drawn refnet), the locked limits and the pending list |
| doc/ | datasheet, design notes, block notes, the design review and its table, recorded sweeps and plots |
