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
85 C, res low). Every figure comes from the schematic, since no block is drawn
yet, from the named bench of signoff/adc.toml in one `signoff run` of
this tree. Rows not met stand on signoff/pending with their reasons.

| row | limit | worst figure | typical (tt) | bench, conditions | state |
|---|---|---|---|---|---|
| function_tt | 0 code faults | 0 | 0 | function, tt, 800 mV | met |
| function | 0 code faults | 0 | 0 | function, 3 corners, 800 mV | met |
| enob | >= 3.5 bit | 3.99 | 3.99 | enob, 3 corners, 147.7 MHz, -1 dBFS, 128 samples | met |
| power | <= 22 mW | 17.2 | 17.2 | enob, tt, 1.8 V, 800 mV | met |
| dnl | <= 0.5 LSB | 0.060 | 0.033 | linearity, 3 corners, both ranges | met |
| inl | <= 0.5 LSB | 0.060 | 0.029 | linearity, 3 corners, both ranges | met |
| thresholds | <= 0.5 LSB | 0.616 | | thresholds, slow, 400 mV, -40 and 85 C, 20 samples each | missed |
| bandwidth | >= 600 MHz | 393 | 479 | refnet, 3 corners, both ranges | missed, schematic only |
| bandwidth_1ghz (stretch) | >= 1000 MHz | 393 | 479 | refnet | missed |
| tap_step | <= 0.1 LSB | 0.011 | 0.006 | refnet, 3 corners, 400 mV | met on the schematic; the extracted run waits for the layout |
| model_agreement | <= 0.1 LSB | | | no model yet | pending |
| model_enob_long (stretch) | >= 3.8 bit | | | no model yet | pending |
| encoder_bench, encoder_reset | 0 | | | no Icarus bench yet | pending |
| encoder_setup, encoder_hold, encoder_route | >= 0 ns, 0 | | | no flow script yet | pending |

The DNL and INL figures carry the bisection's resolution of 1/32 LSB. The
bisection reads each comparator's latch output inside the whole converter.
ENOB follows IEEE Std 1241 (effective bits from the full-scale range). On this
128-sample record an ideal 4-bit quantiser reads 3.88 to 4.12 bits, depending on
the amplitude and phase of the sine, so the figure resolves about 0.1 bit. Full scale at
800 mV nominal is 756 mV at tt, 785 mV at slow and 697 mV at fast
(function, DC taps).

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

`make sim BENCH=enob CORNER=slow` runs one bench at one corner.
`make thresholds-sweep` runs the thresholds row with 100 mismatch samples at
each temperature and records the result in doc/runs/. `make crossed` runs
each block's shortest bench at four crossed corners (benches/crossed.toml)
and records it in doc/runs/. `make layout-plot` draws refnet's layout and
`make plots` the datasheet's curves (doc/plots/) from the last whole run.

The project needs these tools on the path: ngspice 45 with XSPICE and
d_cosim, Verilator (through ngspice's vlnggen script), Magic, netgen and
KLayout with its Python module, Python 3, the SKY130 kit under PDK_ROOT, and
`signoff`, the sign-off command. The last line that `signoff run` prints is
its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands on signoff/pending.

## 3. Files

| path | content |
|---|---|
| cells/ | one block a file: refnet, preamp, strongarm, srlatch, clkbuf, bias (leaf cells), comparator, bank, adc (parents) |
| layout/ | refnet.tcl (the Magic script that draws refnet), merge_parallel.py (parallel fingers of the extraction merged) and plot.py (the layout's PNG) |
| rtl/ | encoder.sv, its d_cosim wrapper and the Makefile that builds the library |
| benches/ | ngspice decks and the bisection commands |
| measure/ | FFT, endpoint line, DNL/INL, bisection and code-fault counting, with tests in tests/ |
| signoff/ | adc.toml (the converter), refnet.toml (the drawn refnet), the locked limits and the pending list |
| doc/ | datasheet, design notes, block notes, the design review and its table, recorded sweeps and plots |
