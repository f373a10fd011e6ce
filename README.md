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

The table gives the specification's rows with the best figure measured so
far. Every figure comes from the schematic (no block is drawn yet), from the
named bench of signoff/adc.toml at the named corner. Rows not yet met are on
signoff/pending with their reasons.

| row | limit | figure | run | state |
|---|---|---|---|---|
| function_tt (code faults, tt) | 0 | 0 | function, tt, 800 mV | met |
| function (code faults, every corner) | 0 | see signoff/pending | function, tt/slow/fast | pending |
| enob | >= 3.5 bit | see signoff/pending | enob, 800 mV | pending |
| power | <= 22 mW | see signoff/pending | enob, tt | pending |
| dnl | <= 0.5 LSB | see signoff/pending | linearity, both ranges | pending |
| inl | <= 0.5 LSB | see signoff/pending | linearity, both ranges | pending |
| thresholds (20 samples) | <= 0.5 LSB | 0.58 LSB (2 samples, slow, -40 C) | thresholds, slow, 400 mV | missed |
| bandwidth | >= 600 MHz | 479 MHz | refnet, tt, 800 mV | missed (schematic; not drawn) |
| tap_step | <= 0.1 LSB | 0.015 LSB | refnet, tt, 800 mV | schematic only |
| model_agreement | <= 0.1 LSB | none | no model yet | pending |
| encoder rows | | none | no Icarus bench or flow yet | pending |

## 2. Use

Two commands do all of the set-up and the work. `make` builds the encoder's
co-simulation library and signs off every configuration in signoff/, and
`make test` runs the measurement tests.

```
make
make test
```

`make sim BENCH=enob CORNER=slow` runs one bench at one corner, and
`make thresholds-sweep` runs the thresholds row with 100 mismatch samples
and records the result in docs/runs/.

The project needs these tools on the path: ngspice with XSPICE and d_cosim,
Verilator (through ngspice's vlnggen script), Python 3 with NumPy and pytest,
the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off command. The last
line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure stands on signoff/pending.

## 3. Files

| path | content |
|---|---|
| cells/ | one block a file: refnet, preamp, strongarm, srlatch, clkbuf, bias (leaf cells), comparator, bank, adc (parents) |
| rtl/ | encoder.sv, its d_cosim wrapper and the Makefile that builds the library |
| benches/ | ngspice decks and the bisection commands |
| measure/ | FFT, endpoint line, DNL/INL, bisection and code-fault counting, with tests in tests/ |
| signoff/ | adc.toml, the locked limits and the pending list |
| docs/ | design notes, block notes and the review table |
| doc/ | the design review of the plan |
