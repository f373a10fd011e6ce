# eggshell-ladder design notes

Each entry is a failure met while designing, with its cause and its fix. The
block notes in doc/blocks/ hold the sizing, the figures and the trade-offs.
All figures here are schematic unless an entry says otherwise.

## 1. Reference network

| failure | cause | fix |
|---|---|---|
| R_u of 116 ohm could not be drawn at w = 2.85 um | the shortest unit (l = 0.35 um) is 183 ohm, and its two heads alone are about 115 ohm | units drawn at w = 5.73 um, l = 0.765 um (116 ohm at tt); head mismatch falls as 1/sqrt(w) |
| segment current 8% low (367 uA) | source halves drawn as 15 um fingers fell in another model bin than the 6 um bias diode | each half is ten 6/0.7 fingers, the bias unit itself: 382 uA |
| follower V_SG 0.24 V at fast, t = 0 preamp tail at 95 mV (triode) | pfet_01v8_lvt at L = 0.35 um runs near weak inversion when hot and fast | follower L = 0.45 um at the same W*L: V_SG 0.36 V, tail node 184 mV |
| VBP ripple 0.43 mV at slow/800 (limit 0.5 mV) | with the higher V_dec, P7 and its B half clip harder on the input's peak | VBP decoupling doubled to about 15 pF: 0.30 mV |
| bench stopped in its control block | `let` vectors are lost when the next analysis opens a new plot; max() with one argument does not exist | running figures kept in shell variables; vecmax |

## 2. Comparator

| failure | cause | fix |
|---|---|---|
| each decision repeated the previous one (tt, 12 mV at the StrongARM) | the NAND SR latch loaded the two StrongARM outputs unequally, depending on its state | two inverters on each StrongARM output, so both latch nodes see one load in every state |
| 4 of 8 decisions wrong at slow with 10 kohm preamp loads | the preamp output common mode fell to 0.69 V and the StrongARM inputs resolved too slowly | first cut: 8 kohm loads and StrongARM inputs 4/0.25; second cut below |
| preamp gain 5.07 and bandwidth 718 MHz at tt (budgets 6 and 1.2 GHz) | the 2.85 um loads and the input drains put 32.5 fF on each output; gain-bandwidth 3.6-3.8 GHz against about 11.5 GHz needed across corners | cascode (lvt 3/0.15, gate on vdd) on each side, 20 kohm bleeds to the cascode sources, 12.5 kohm loads at w = 0.69 um: 8.27 and 1394 MHz at tt, 6.40 at fast, 1278 MHz at slow |
| cascodes without bleeds collapsed at 12 kohm | outputs at 0.51 V at slow, cascodes and inputs in triode | the bleeds carry half of each side's current |
| nfet_01v8_lvt 4/0.15 with nf = 2 stopped ngspice at fast | BSIM4 parameter check fails for 2 um fingers of that bin | cascode 3/0.15, nf = 2 |
| StrongARM alone took 668 ps for 1 mV at slow (budget 500 ps) | large tail and latch pfets | 2 um tail, 1 um latch pfets, skewed output buffers: 460 ps |

## 3. Clock, bias and encoder

| failure | cause | fix |
|---|---|---|
| vlnggen wrote its library as `.so` | the script names the library after a `.v` source, and leaves the name empty for `.sv` | rtl/Makefile renames the one library it finds |
| Verilator stopped with BADVLTPRAGMA | a comment starting with the word Verilator is read as a pragma | comment reworded |
| scratch decks gave currents 6-7% off the sign-off runs | `set ngbehavior=hsa` was missing | every scratch folder gets that .spiceinit line |
| clki rise 66 ps at slow | last stage too small for the 15 StrongARM clock loads | chain retapered (last stage 40/160 um): 46.6 ps |
| a control-block `let vbn` replaced the node vector vbn | ngspice vectors and node voltages share one name space | figures use other names |

## 4. Whole converter

| failure | cause | fix |
|---|---|---|
| scale step of the function bench stopped: "vector taps_p0 is not available" | each `op` opens a new plot, so vectors of the first operating point were gone at the second | values cross from one plot to the next as text (`set ... = "$&..."`) in benches/scale.inc |
| a whole-converter run of 140 cycles took 20 min of CPU | the transient's default maximum step equals its print step (10 ps) | print step 50 ps: the same codes in 120 ns at 58% of the time; the LTE control still refines every edge |
| the first linearity bisection read code 0 at every probe, so every transition ran to the edge of its bracket | d_cosim's outputs keep their first value once a paused transient is resumed, while the analog nodes go on | the bisection reads each comparator's latch output q<t+7>, which for a DC input equals code >= t + 8 |
| one linearity run of ten separate rounds cost about 200 ns of simulation a round | each round restarted from an operating point and flushed the encoder's latency | one transient paused before every sampling edge, round robin over the 15 transitions, so a transition's next probe needs only its own last decision |
| the thresholds bisection drove the comparators with 0.47 V and failed to converge | a control vector named high0 was shadowed by the circuit node high0 of the same name | control vectors renamed (lower, upper, probe, decided), none named like a node |
| the thresholds bisection ran each round from a new operating point, about 6 min a sample | `tran` per round restarts with gmin stepping | one transient with `stop when` and `resume`; the probes are altered while it is paused: 1.2-1.5 min a sample |
| ENOB on a 64-sample record read 4.02 bits at tt | an ideal 4-bit quantiser reads 3.84 to 4.14 bits on 64 samples, depending on the sine's phase | 128 samples (63 cycles), where the ideal reads 3.88 to 4.12 |

## 5. Rows not met

### 5.1 Thresholds

The thresholds row misses on the schematic: 6 of its 40 sample runs lie above
0.5 LSB, the worst at 0.616 LSB (thresholds, slow, 400 mV, -40 and 85 C). The
plan's sigma table took 5.86 mV um for the followers, the pfet_01v8 figure.
The kit gives pfet_01v8_lvt 10.89 mV um, so a 101 um2 follower has 1.08 mV of
V_SG sigma, not 0.58 mV. The comparators' offsets in the same runs are about
5.5 mV rms on (a - b) + (c - d), about 3 mV referred to the input, against
the 2.6 mV planned for the preamp. The attempts so far:

1. First cut as described in doc/blocks (followers 224/0.45, preamp inputs
   5.4 um2): worst 0.616 LSB, 6 of 40 runs above 0.5 LSB (thresholds, slow,
   400 mV, 20 samples at each temperature). With 100 samples at each end
   (make thresholds-sweep): worst 0.632 LSB, 11 of 200 above 0.5 LSB, the
   worst-of-15 error 0.32 +- 0.11 LSB at -40 C and 0.30 +- 0.10 LSB at 85 C.

Closing the row means more area on the followers (their gate capacitance is
on the input pin, but their well is on the tap chain's foot) and on the preamp
inputs (their gates are the taps' main load), so it binds with the bandwidth
row below.

### 5.2 Bandwidth

The bandwidth row is missed on the schematic: worst 393 MHz at slow/800, 479
MHz at tt/800 and 439 MHz at slow/400 (refnet, every corner and range), against
600 MHz. Each tap carries four preamp gates of about 48 fF
at balance under equal and opposite drive, about 190 fF in all, where the
plan allowed about 100 fF. With 1.24 kohm at slow/400 even a network with no
capacitance of its own would reach only 675 MHz. The attempts so far:

1. First cut (follower L = 0.35 um, first-cut preamp): 467 MHz at tt/800,
   343 MHz at slow/400 (refnet bench, schematic).
2. Follower L = 0.45 um, which keeps the preamp tails out of triode and so
   lowers their input capacitance: 479 MHz at tt/800, 439 MHz at slow/400.
3. Cascoded preamp (second cut, doc/blocks/comparator.md), which takes the
   Miller part off the input gates: 479 MHz at tt/800 and 393 MHz at slow/800
   (refnet, schematic). The remaining load is the gate-to-channel capacitance
   of the 5.4 um2 inputs, which the mismatch budget sets.

Which preamp the second attempt's figures were taken with is not recorded, so
attempts 2 and 3 may share a circuit; both are kept as measured.
