# eggshell-ladder design notes

Each entry is a failure met while designing, with its cause and its fix. The
block notes in doc/blocks/ hold the sizing, the figures and the trade-offs.
All figures here are schematic unless an entry says otherwise. Entries from
the second allocation name the run that made each figure.

## 1. Reference network

| failure | cause | fix |
|---|---|---|
| R_u of 116 ohm could not be drawn at w = 2.85 um | the shortest unit (l = 0.35 um) is 183 ohm, and its two heads alone are about 115 ohm | units drawn at w = 5.73 um, l = 0.765 um (116 ohm at tt); head mismatch falls as 1/sqrt(w) |
| segment current 8% low (367 uA) | source halves drawn as 15 um fingers fell in another model bin than the 6 um bias diode | each half is ten 6/0.7 fingers, the bias unit itself: 382 uA |
| follower V_SG 0.24 V at fast, t = 0 preamp tail at 95 mV (triode) | pfet_01v8_lvt at L = 0.35 um runs near weak inversion when hot and fast | follower L = 0.45 um at the same W*L: V_SG 0.36 V, tail node 184 mV |
| VBP ripple 0.43 mV at slow/800 (limit 0.5 mV) | with the higher V_dec, P7 and its B half clip harder on the input's peak | VBP decoupling doubled to about 15 pF: 0.30 mV |
| bench stopped in its control block | `let` vectors are lost when the next analysis opens a new plot; max() with one argument does not exist | running figures kept in shell variables; vecmax |
| R_u of 92 ohm could not be one bar | at w = 5.73 um it needs l = 0.34 um, under the kit's 0.5 um, and a 5.73/0.5 bar is 101 ohm with 1.75 ohm sigma, mostly head mismatch (6.3%/sqrt(w) of about 59 ohm) | three parallel 5.73/3.58 bars a unit, 276 ohm each: 92 ohm at tt, 0.45 ohm sigma a unit |
| resistor heads missing from the mismatch budget | the kit's head term dominates short bars | three-bar units, in the sigma table of cells/refnet.spice |
| full scale 4.3% low with 120/1.0 source halves | current fell short of W/L scaling (channel-length modulation, V_T against L) | W set from the run: 164/1.2 halves, 791 mV at tt/800; after the bias unit moved to 80/0.5, 800.0 mV (refnet, tt, schematic) |
| a 20 um tap switch put about 40 fF on the tap | the channel of an on switch sits on the tap | 10/0.35 switch, B keeps 136 mV of V_SD margin at slow/800 |
| VBP ripple 0.77 mV at slow/800 with 15 pF | larger halves clipping into triode kick more charge into VBP | 60 pF, then 105 pF once the followers raised V_dec at slow: 0.40 mV (refnet, slow/800, schematic) |
| V_SG 0.26 V at fast with 896/0.45 followers (4x), t = 0 tail V_DS 57 mV at fast/400 | a wider follower runs nearer weak inversion when hot | 490/0.49 (2.4x the first cut, L at the top of the 9.79 mV um bin): V_SG 0.34 V at fast |
| preamp gates load each tap with about 66 fF, not 35 fF | with equal and opposite drive at balance the tail does not bootstrap the gate | none within the threshold budget: the bandwidth row gives way (5.2) |
| a failed vbp_ripple measure kept its old value | ngspice keeps a measure's last value on failure | sentinels and a check; no figure is printed after a failed measure |
| the refnet bench stopped on the extracted network: "no such device m.xref.xsource_p7a" | extracted devices are renumbered, so probes of refnet's devices fail | V_T and V_DSsat read off copies of a source half held at each half's gate and drain voltage by controlled sources (a test ties the copy's size to the cell); tap resistance from a 10 uA test current |
| tap 0's -3 dB was not found below 100 GHz at fast/400 | tap 0 is the follower's source, and the follower's C_gs carries the input straight through, so the response never falls 3 dB | the deck checks the top of the sweep and counts such a tap as above it; a response that did fall with no crossing still prints no figure |
| the refnet bench on the extraction spent minutes in gmin stepping | Magic extracts each finger as a device: 2,898 devices against about 250 in the schematic | layout/merge_parallel.py merges parallel fingers into one device per schematic device and sums parallel capacitors: 3.5 min at tt/800, as on the schematic |

## 2. Comparator

| failure | cause | fix |
|---|---|---|
| each decision repeated the previous one (tt, 12 mV at the StrongARM) | the NAND SR latch loaded the two StrongARM outputs unequally, depending on its state | two inverters on each StrongARM output, so both latch nodes see one load in every state |
| 4 of 8 decisions wrong at slow with 10 kohm preamp loads | the preamp output common mode fell to 0.69 V and the StrongARM inputs resolved too slowly | first cut: 8 kohm loads and StrongARM inputs 4/0.25; second cut below |
| preamp gain 5.07 and bandwidth 718 MHz at tt (budgets 6 and 1.2 GHz) | the 2.85 um loads and the input drains put 32.5 fF on each output; gain-bandwidth 3.6-3.8 GHz against about 11.5 GHz needed across corners | cascode (lvt 3/0.15, gate on vdd) on each side, 20 kohm bleeds to the cascode sources, 12.5 kohm loads at w = 0.69 um: 8.27 and 1394 MHz at tt, 6.40 at fast, 1278 MHz at slow |
| cascodes without bleeds collapsed at 12 kohm | outputs at 0.51 V at slow, cascodes and inputs in triode | the bleeds carry half of each side's current |
| nfet_01v8_lvt 4/0.15 with nf = 2 stopped ngspice at fast | BSIM4 parameter check fails for 2 um fingers of that bin | cascode 3/0.15, nf = 2 |
| StrongARM alone took 668 ps for 1 mV at slow (budget 500 ps) | large tail and latch pfets | 2 um tail, 1 um latch pfets, skewed output buffers: 460 ps |
| preamp bandwidth 1188 MHz at slow after the inputs went to 24/0.3 | the larger input drains load the cascode sources | loads 11.7 kohm, cascodes at L 0.25: 1263 MHz at slow, gain 6.39 at fast |
| cascode V_T the largest offset term after the inputs (0.50 mV) | its V_T moves its source and so the bleed current into the load | cascode L 0.25, then nfet_01v8 (3.36 mV um): 0.24 mV |
| preamp tail in triode at fast with V_dec 0.60 V (-76 mV of V_DS - V_DSsat) | a wider tail on the same 5/1 VBN diode only takes more current; V_DSsat is the diode's | VBN unit 40/0.5, then 80/0.5 (W/L 160, tails 4.25 units): +34 mV at fast/400 in the refnet bench; +50 mV not reached, on the pending list |
| lvt cascode 7 mV into triode, preamp 852 MHz, at ff/1.98 V/85 C with res and cap high (a crossed corner) | high res_high_po raises the loads' drop and lowers the bleed current together | cascode on nfet_01v8 (higher V_T): 211 mV of margin there, inputs keep 113 mV at slow and V_dec 1.16 V; rows cascode_margin and input_margin |
| the comparator bench stopped with "no assignment found" at fast | the new decision-level nodes were not in the save list | nodes added to save |
| preamp gain 5.43 at fast/400 and 5.77 at fast/800, below 6, when the comparator bench takes each corner's decision level (0.617 and 0.693 V with V_CM 0.20 V) instead of 1.10 V (review R20) | at the low decision level the tails sit at V_DS 0.10-0.17 V and lose current to channel-length modulation, and g_m/I_D is lowest hot; the bench at 1.10 V reads 6.50 | not mended: the loads that hold the gain there cost ENOB at slow (below), so the preamp stays as built. The rows preamp_gain and preamp_bandwidth now measure at each corner's own decision level in both ranges (the comparator bench takes it from refnet's mean tap at the bench V_CM, and prints the 1.10 V figures as preamp_gain_1v10 and preamp_bw_1v10_mhz); preamp_gain stands on signoff/pending |

The preamp attempts at each corner's decision level, all `signoff sim
signoff/adc.toml comparator --schematic` with the bench of commit 2baead3,
which took the common mode from refnet's mean tap (gain at fast/400,
bandwidth at slow/800 unless marked):

| preamp | V_CM | gain fast/400 | bandwidth slow/800 |
|---|---|---|---|
| 24/0.3 inputs, 3/0.25 cascodes, 0.69/23.7 loads (as built) | 0.20 V | 5.43 | |
| the same | 0.30 V | 5.83 | 1227 MHz |
| 30/0.24 inputs | 0.30 V | 5.98 | 1171 MHz |
| 6/0.25 cascodes | 0.30 V | 6.12 | 1152 MHz |
| 27/0.267 inputs, 6/0.25 cascodes | 0.30 V | 6.24 | 1129 MHz |
| 0.35/11.58 loads | 0.30 V | 6.33 | 1273 MHz |
| 20/0.36 inputs, 0.35/11.58 loads | 0.30 V | 6.03 | 1320 MHz |
| 0.35/11.85 loads | 0.26 V / 0.30 V | 6.33 / 6.47 | 1271 / 1254 MHz |
| 0.35/12.1 loads | 0.20 V | 6.13 | 1257 MHz (slow/400) |

Every load that holds the gain at fast raises the load resistance at slow,
and ENOB at slow falls with it. The enob bench at slow on refnet's
schematic (`ENOB_ENCODER=cosim signoff sim signoff/adc.toml enob --corner
slow --schematic`, V_CM 0.20 V) reads 3.81 bits with the 0.69/23.7 loads,
3.29 with 0.69/26.2, 3.73 with 0.35/11.0 and 3.39 with 0.35/12.1, against
the specification's 3.5. At slow the preamp's gain is above 10, so the
comparators far from their threshold saturate their preamps on one sample
and must recover for the next, opposite one at Nyquist; the larger swing
and time constant of a larger load leave a residue that alternates with
each sample. A gain of 6 at fast and ENOB at slow need a load that falls
at slow, or a tail current that holds at the fast decision level, and
neither was built.

## 3. Clock, bias and encoder

| failure | cause | fix |
|---|---|---|
| vlnggen wrote its library as `.so` | the script names the library after a `.v` source, and leaves the name empty for `.sv` | rtl/Makefile renames the one library it finds |
| Verilator stopped with BADVLTPRAGMA | a comment starting with the word Verilator is read as a pragma | comment reworded |
| scratch decks gave currents 6-7% off the sign-off runs | `set ngbehavior=hsa` was missing | every scratch folder gets that .spiceinit line |
| clki rise 66 ps at slow | last stage too small for the 15 StrongARM clock loads | chain retapered (last stage 40/160 um): 46.6 ps |
| a control-block `let vbn` replaced the node vector vbn | ngspice vectors and node voltages share one name space | figures use other names |
| vvp 13 crashed inside `$random` in the encoder testbench | the seed was a variable local to a task | the seed is a module variable |
| Icarus warned that the encoder inherits the testbench's timescale | encoder.sv has no timescale of its own, and needs none (no delays) | the testbenches compile with `-Wno-timescale` |
| setup slack of the routed encoder only +0.230 ns at slow | the flow buffered all 20 ports with clkdlybuf4s15_1, a delay cell of 0.42 ns at slow, and the platform's footprint matching kept timing repair from swapping it | `BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2`: +0.321 ns (`make flow`) |
| the clean-clone .ci/run stopped in the flow: "No rule to make target .../2_1_floorplan.sdc" | .ci/run built refnet and the encoder with `make -j 2`, and the stock flow's make inherited the jobserver through MAKEFLAGS; its stages are not written to run out of order | flow/run.sh runs the stock flow without the parent's MAKEFLAGS, MFLAGS and MAKELEVEL |
| STA of both corners in one OpenROAD session stopped with STA-0562 | OpenROAD 26Q2 has no `report_worst_slack -corner` | one STA session a corner (flow/sta.tcl), as sign-off times them |
| the enob deck could not tell tt from the other corners, so it could not run the transistor encoder at tt alone | signoff gives a plain deck vdd and the corner's own parameters, and tt has none; SIGNOFF_CORNER reaches commands only | enob is a command bench (benches/enob.py) that writes its deck; the function bench keeps converter.inc with d_cosim alone |
| the encoder netlist generator stopped at clkload0: "pin Y is not connected" | the flow's clock-tree load cells list only their input in 6_final.v | a pin that the netlist leaves out may be an output (X, Y, Q, ...) and is left open; a missing input still stops it |
| the tt enob run with the transistor encoder over the whole 460 ns record was still running after 76 min of ngspice, and was stopped (its 61 ns copy took 16.8 min) | 2,106 encoder devices, with their own edges, on every step of the record | the record keeps d_cosim for ENOB; power_mw comes from a second deck at tt with the transistor encoder over 12 cycles, 21 to 61 ns (R31) |
| the routed encoder read 0.90 mW as transistors inside the converter, against 1.68 mW from the flow's report_power | the kit's SPICE cells carry W and L alone: no junction areas and none of the cell's own wiring; dfrtp_1 with only its clock reads 0.020 pJ a cycle from them, 0.044 pJ extracted and 0.041 pJ in the tt Liberty | cells from Magic's capacitance-only extraction of the kit's layouts (measure/kit_cells.py, make encoder-cells), checked against the kit's ports and devices; tests/test_kit_cells.py holds dfrtp_1 within 10% of the Liberty (0.0441 against 0.0408 pJ). The same routed encoder reads 1.70 mW (deck below) |
| the 12-cycle power deck toggled the thermometer 0.50 a bit a cycle, the record 0.61 | 21 to 61 ns is a stretch of the sine's slow beat with small swings | the encoder runs in its own deck over the 24 cycles of the sine whose rate is closest to the record's: 0.614 against 0.607 (benches/enob.py) |
| the tt enob run held two ngspice at once, the record and a 16.5-minute whole-converter power deck | the whole converter was simulated a second time to add the encoder's transistors | the encoder alone on the converter's supply voltage, its pins driven by copies of the converter's SR latches and clkbuf on a measured supply, less a copy of them with no encoder (0.024 mW of pin charge); the two decks run one after the other |
| the routed encoder took 1.70 mW in its own deck, so the IP took about 22.4 mW against 22 mW (20.70 mW converter record at tt) | five clkbuf_16 in the encoder's clock tree, chosen by the flow for 49 sinks, took 0.45 mW of the flow's 1.68 mW | CTS_BUF_LIST = clkbuf_4: 1.454 mW in the enob bench (flow 1.46 mW), setup +0.354 ns, hold +0.274 ns; the row is still missed (5.4) |
| encoder_cosim failed one code (tt) with no reset on the retiming and one-hot registers, a lever the Icarus reset test had passed | its reset spans one rising edge, at which one_hot took the word still in the unreset retiming register; the reset test holds reset over two edges or more | every register back on reset; the lever saved nothing anyway (1.474 mW in the deck against 1.454, flow 1.48 against 1.46 mW) |
| registering the 4-bit binary word in place of the 15-bit one-hot word missed setup by 0.724 ns at slow | majority, one-hot and the OR tree in one cycle: or3 and or4 at 1.0-1.4 ns each at ss, 1.60 V, -40 C after a 1.0 ns clock-to-Q | not taken; the one-hot register stays |
| a clock tree of clkbuf_2 left setup +0.111 ns at slow | the weak leaves skew the capture and launch clocks | clkbuf_4 |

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
| the noise bench's `setplot noise1` found no plot | ngspice numbers plots on from the operating points before, so the first spectra were noise2 | `setplot previous` after each noise analysis, which leaves the integrated plot current |
| the StrongARM's noise read 12 mV at the converter's input (0.24 LSB, noise bench, tt) | .noise at the clock-high DC point: every node discharged, the input pair in triode with almost no gain | its integration nodes held at vdd by 0 V sources, their currents the output: the pair as integration starts, 38 uV (same run) |
| the enob bench at tt took 28 minutes on a loaded machine (record 16.2, the encoder's own deck 10.2, one after the other), and the residue bench's two decks about 22 minutes each | ngspice's default sparse solver on 2,000-transistor decks | `.options klu` in the enob record, the encoder deck, the residue decks and the function deck: the encoder deck took 4.6 minutes in place of about 10 with the same encoder current (-7.958897e-04 against -7.958899e-04 A), and a 60 ns copy of the enob record 1.3 minutes in place of 1.9 with the same supply current to 1e-6 (scratch copies of the tt decks). The noise deck keeps the sparse solver, since KLU breaks .noise |

## 5. Rows not met, and their attempts

### 5.1 Thresholds

The first cut missed the thresholds row: 6 of its 40 sample runs lay above
0.5 LSB, the worst at 0.616 LSB. Its sigma table took 5.86 mV um for the
followers, the pfet_01v8 figure, where pfet_01v8_lvt has 9.79 to 13.89 mV um
by bin, and its comparators came out near 3 mV input-referred.

1. First cut (followers 224/0.45, preamp inputs 5.4 um2): worst 0.616 LSB, 6
   of 40 runs above 0.5 LSB (thresholds, slow, 400 mV, 20 samples at each
   temperature, schematic). With 100 samples at each end (make
   thresholds-sweep): worst 0.632 LSB, 11 of 200 above 0.5 LSB.
2. Second allocation, sized from the breakdown by device class (the tables in
   cells/preamp.spice and cells/refnet.spice): preamp inputs 24/0.3 (7.2
   um2, 2.19 mV input-referred), cascodes on nfet_01v8, followers 490/0.49
   in the 9.79 mV um bin, source halves 164/1.2, three-bar resistor units.
   Predicted raw sigma 2.4-2.6 mV, 3.0-3.4 mV against the endpoint line.
   Worst 0.382 LSB, 0 of 40 runs above 0.5 LSB (`signoff sim
   signoff/adc.toml thresholds --schematic -j 4`, slow, 400 mV, 20 samples at
   -40 and 85 C, schematic): met; the clean-clone CI run gives the same
   samples, 0.382 LSB at -40 C and 0.349 LSB at 85 C. With 100 samples at
   each end (make thresholds-sweep, schematic): worst 0.437 LSB, 0 of 200
   above 0.5 LSB, the worst-of-15 error 0.228 +- 0.067 LSB at -40 C and 0.210
   +- 0.059 LSB at 85 C (doc/runs/thresholds-sweep.txt).

refnet's own share (1.26-1.36 mV raw at slow/400) is over the 0.9 mV aim:
the followers were held at 2.4x the first cut for the preamp tails' headroom
at fast (5.3), and longer source halves cost tap bandwidth.

### 5.2 Bandwidth

The bandwidth row is out of reach with preamp inputs sized for the thresholds
row. Under equal and opposite drive at balance each preamp gate loads its tap
with about 66 fF, so taps 1 to 6 carry about 270 fF of gates alone. Behind the
0.75 kohm of tap 6 at slow (6 R_u + 1/g_m,f), the gates alone allow about
0.8 GHz, and the 680 MHz schematic target would leave 50 fF for the source
drains, switches, wells, resistor bars and wire, which measure about 230 fF on
the schematic at 512 uA a segment. The drawing adds 126-200 fF of tap wiring.
Lowering the gate load means smaller preamp inputs, which the thresholds row
forbids (their 2.19 mV is most of its budget), and lowering R means more
current, which the power row and the drains' capacitance forbid. So the row
gives way to thresholds and stays on the pending list with its best figure.
The attempts, all with the refnet bench:

1. First cut (follower L = 0.35 um, first-cut preamp): 467 MHz at tt/800,
   343 MHz at slow/400 (schematic).
2. Follower L = 0.45 um: 479 MHz at tt/800, 439 MHz at slow/400 (schematic).
3. Cascoded preamp, which takes the Miller part off the input gates: 479 MHz
   at tt/800, 393 MHz at slow/800 (schematic). Attempts 2 and 3 may share a
   preamp; both are kept as measured.
4. Second allocation, first try: halves 120/1.0, followers 896/0.45, units
   of two 5.73/1.96 bars, tap switch 20/0.35: 415 MHz at tt/800, 350 at
   slow/800, 451 at slow/400 (scratch decks with the sign-off corner header,
   schematic with wire estimates).
5. Tap switch 10/0.35, halves 126/1.0: 437, 367 and 451 MHz (same runs).
6. Halves 157/1.2, three-bar units: 409, 342 and 430 MHz (same runs).
7. Halves 164/1.2, followers 896/0.45, 60 pF decoupling: 407 MHz at tt/800,
   342 at slow/800, 429 at slow/400 (`signoff sim signoff/adc.toml refnet`,
   schematic with wire estimates).
8. Followers 490/0.49, 105 pF decoupling (the cell as built): 403 MHz at
   tt/800 and 316 at slow/800 (schematic with wire estimates); with the
   preamp tails on the 80/0.5 unit, 355 MHz at tt/800 and 322 at slow/800
   (schematic, no wire estimates, the CI run), and on the extracted refnet
   with the last tap-wiring cut 252 MHz at tt/800 and 239 MHz at slow/800
   (`make sim BENCH=refnet CORNER=slow EXTRACTED=1`, the flag of the time). A
   narrower preamp input of the same area (12/0.6) reached 304 MHz at tt/800
   extracted but cut the preamp gain at fast to 4.75 against 6. On the
   nested-track floorplan the extracted figures are 265.5 MHz at tt/800 and
   246.9 MHz at slow/800 (signoff run signoff/adc.toml): the layout change
   moved the follower wiring, not the taps' load, so this row stays where
   attempt 8 left it.

Attempts 9 to 13, third allocation (5.5): cascoded halves with no switch on a tap,
   V_CM 0.26 V, preamp inputs 24/0.3. On refnet's schematic: 368.7 MHz at
   tt/800, 371.5 at slow/800, 430.0 at slow/400 and 416.0 at fast/800, the
   slowest tap p6 at t = -6 with 774 ohm against 554 fF at slow/800, about
   400 fF of it preamp gates at their worst input (R26). Redrawn in the
   comparators' order and extracted: 317.2 MHz at tt/800 and 331.1 at
   slow/800 (sign-off run of that tree). The allocation was not adopted
   (ENOB at slow, 5.5), so the row stands at attempt 8's figure.

### 5.3 Preamp tail headroom at fast/400

The review asks the t = 0 comparator's tail to keep V_DS >= V_DSsat + 50 mV
at fast/400, where V_dec is lowest. The tail node sits at V_dec less the
inputs' V_GS, about 0.09 V at V_dec 0.615 V.

1. First cut, 5/1 VBN diode, 20/1 tails: -76 mV at V_dec 0.60 V (comparator,
   fast, `--at vdec_low=0.60`, schematic).
2. VBN unit 40/0.5 (W/L 80), tails 170/0.5: +21 mV at 0.60 V, +62 mV at 0.65
   V (same bench); +24 mV at fast/400 in the refnet bench (schematic).
3. VBN unit 80/0.5 (W/L 160), tails 340/0.5: +41 mV at 0.615 V, the V_dec of
   fast/400 (same bench), and +34 mV for the t = 0 comparator at its own
   decision in the refnet bench (fast/400, V_dec 0.617 V, schematic). A wider unit gains less each time, since V_DSsat near weak
   inversion falls toward a few kT/q; lower input V_GS needs a wider input
   pair, whose gates load the taps (5.2). The item stays on the pending list.
   The comparator still decides at 0.60 V at fast (0 decision errors, gain
   6.5 at 1.10 V).

### 5.4 Power with the encoder

The power row's record runs the encoder in d_cosim, which draws no supply
current: 20.70 mW at tt without the encoder (enob, record). The routed
encoder takes 1.68 mW at tt by the flow's report_power (encoder_flow, 0.6
toggles a cycle on each thermometer bit).

A 12-cycle deck with the routed encoder as transistors inside the converter
read 0.90 mW for it and 21.55 mW for the IP, and the row was taken as met.
That figure was low: the kit's SPICE cells carry no junctions and none of
the cells' own wiring (dfrtp_1's clock energy 0.020 pJ against 0.041 pJ in
the tt Liberty), and its window toggled the thermometer 0.50 a cycle against
the record's 0.61 (section 3).

With the cells extracted from the kit's layouts and the encoder in its own
deck over a window that toggles as the record (doc/blocks/
clock-bias-encoder.md 4a and 4b), the same routed encoder takes 1.703 mW
(the deck of benches/enob.py run by hand at tt on that netlist), and the IP
about 22.40 mW. The encoder's clock tree of clkbuf_4 (flow/config.mk) brings
the encoder to 1.454 mW. `signoff sim signoff/adc.toml enob --corner tt
--out build/sim/enob_tt` at commit 68b4024 (refnet extracted, the rest
schematic, the encoder as transistors from its routed netlist with extracted
cells) gives power_mw = 22.15: power_converter_mw 20.70, encoder_power_mw
1.454, of which 0.021 mW is its pins' charge, against encoder_flow_power_mw
1.46; ENOB 4.00 bits; 16.2 and 10.2 minutes of ngspice one after the other.
The row (22 mW) is missed by 0.15 mW. With the thermometer held at one code
(the same deck by hand) the encoder still takes 0.884 mW: its clock tree and
the clock of its 49 registers, which alone take the 0.9 mW that the row
leaves the encoder for a margin of 0.4 mW.

The encoder's other levers gave nothing or broke a row (doc/blocks/
clock-bias-encoder.md 4c): registers without reset saved nothing and let a
word through a one-edge reset; registering the binary word missed setup by
0.724 ns at slow; a clkbuf_2 tree and unbuffered ports cost slack or power.
What is left lies in the converter, none of it run: the clock buffer's
stages 3 and 4 at 0.6 save 0.18 mW (clock_bias deck on a scaled copy, tt)
with clki edges of 63 ps at slow against 47 ps; a 3% cut of I_seg with R_u
re-centred saves 0.45 mW and about 3% of tap bandwidth on a row already
missed; a 9% cut of the preamp tails saves 0.4 mW against 8% gain margin at
fast and 4% bandwidth margin at slow.

The lever taken is the segment current. The bias cell's source unit went
from 6/0.7 to 6.4/0.7, which sets every source half 5.5% lower (2 x 246 uA
at tt against 2 x 260 uA), and refnet's bars from 5.73/3.58 to 5.73/3.86
(R_u 97 ohm against 92), so that FS holds at tt: an .op of bias and refnet
at tt/800 (scratch deck with signoff's tt header, schematic) reads
7.910 mA against 8.369 mA of supply and a tap span p7 - p0 of 332.46 mV
against 332.64 mV. `signoff sim signoff/adc.toml enob --corner tt --out
build/sim/enob_tt` at commit 6936abb (refnet's new drawing extracted, the
rest schematic, no preamp clamps yet) gives power_mw 21.32: the record
19.87 mW and the encoder 1.454 mW; ENOB 4.017 bits. refnet.toml gives
SIGNOFF PASS on the new drawing (811.9 x 342.1 um, R15 worst 0.697 ohm).
The cost is in the taps' bandwidth, whose R grows by the same 5.8%
(section 5.2), and in the followers' V_SG, which falls a little with their
current. The figures of the whole converter with the clamps of 5.6 are in
the datasheet from the sign-off run.

### 5.5 Third allocation of refnet: built, signed off, not adopted

The third allocation was built on the schematic and drawn: main source
halves 161/1.2 in a common-centroid column, one pfet_01v8 cascode of 50/0.15
per half at its tap, B steered by two cascodes (tap or follower source) with
no switch on a tap, a cascode bias VBC from the bias cell (I_BIAS through a
1.41/47 res_high_po and a 1/0.15 replica diode, no loop), 150 pF on VBP and
110 pF on VBC, R_u bars 5.73/3.78 for about 2 x 249 uA, and the bench V_CM
at 0.26 V. refnet was redrawn in the comparators' order (16 segment rows at a
20 um comparator pitch, taps within 1.7 pitches of their gates, 485.2 x
374.1 um, R15 worst 0.433 ohm), DRC clean and LVS matched, with tap_step
0.0036 LSB at 400 mV on its extraction (`signoff run signoff/refnet.toml`,
SIGNOFF PASS on that tree).

Its gains and its failure, from one whole `signoff run signoff/adc.toml` of
that tree (refnet extracted, the rest schematic, 46 minutes):

| figure | second allocation (landed) | third allocation |
|---|---|---|
| tap wiring, taps 1-7 (fF) | 131-180 | 38.6-51.7 |
| bandwidth, worst (MHz) | 246.9 (slow/800) | 317.2 (tt/800), 331.1 at slow/800 |
| t = 0 preamp tail margin at fast/400 (mV) | +34.3 | +76.5 |
| mean tap delay spread (ps) | 9.1-12.9 | 23.6-39.6 |
| ENOB (bit), tt / slow / fast | 4.00 / 3.81 / 4.02 | 3.87 / **3.02** / 3.78 |
| power with the encoder as transistors, tt (mW) | 21.55 | 21.03 |
| thresholds worst of 40 (LSB) | 0.423 | 0.355 |

ENOB at slow fell to 3.02 bits against the specification's 3.5, a row met
before, so the allocation was not adopted and the landed refnet is the
second allocation's. The same run on refnet's schematic gave 2.99 bits
(`signoff sim signoff/adc.toml enob --corner slow --schematic`), and 3.33
bits with V_CM at 0.22 V on the extraction. The codes against a fitted sine
carry an error that alternates with each sample and grows with amplitude
(rms 0.57 LSB at slow against 0.32 at tt), so the converter reads the
near-Nyquist sine about 6% larger than its small-signal response, which
shows no peaking (each tap's .ac within 1.00 of its DC gain up to 150 MHz).
VBC, VBP and the steering line held within 3 mV during the sine. The tap
cascodes leave saturation over the top of the sine at 1.62 V (P7 clips at
1.43 V, and its line rises to 1.48 V, taking the main half into triode),
and a lower V_CM, which gives them headroom, recovers part of the loss. The
cause was not isolated further: the next step is a transient of one tap
pair's recovery from the clipped state at slow, and a cascode of lower
V_SDsat or a V_CM below the preamp tail's window, which R29 does not allow.
The bandwidth attempts 9 to 13 of 5.2 belong to this allocation.

### 5.6 ENOB at slow near Nyquist

ENOB read 3.81 bits at slow/800 against 4.00 at tt/800 and 4.02 at fast/800,
where the project's aim is slow within 0.1 bit of tt. The loss grew with the
bench V_CM and the preamp load. Every figure below is at slow/800 on refnet's
extraction, 63 cycles in 128 samples, unless it says otherwise.

Runs that tell the suspects apart. The scratch runs (build/scratch/exp.py,
not kept) copy the deck folder of
`signoff sim signoff/adc.toml enob --corner slow --out build/sim/enob63_slow`
(build/sim/enob63_slow/spec/enob/slow_range_mv_800) to build/scratch/NAME,
make the one edit named on the copy, run `ngspice -b run.sp` there and read
`python3 -m measure.report enob --table build/scratch/NAME/codes.txt --vdd
1.62`.

| run | edit | ENOB (bit) |
|---|---|---|
| as built | none (`signoff sim signoff/adc.toml enob --corner slow`) | 3.808 |
| 33 cycles in 128, slow | `ENOB_CYCLES=33 ENOB_ENCODER=cosim signoff sim signoff/adc.toml enob --corner slow` | 3.866 |
| 33 cycles in 128, tt | the same at `--corner tt` | 3.866 |
| tap switch ideal | the 16 tap switches (gate on range_b) replaced by 1 ohm | 3.808 |
| taps ideal | refnet replaced by 16 B sources, each tap a PWL of v(inp, inn) from a DC sweep of the same deck (-0.6 to 0.6 V, 10 mV steps): the same DC levels, no settling | 3.839 |
| no bleeds | both bleeds out, loads 0.69/9.45 for the same output common mode (1.187 V against 1.186 V, all pins at 1.10 V, .op) | 4.055 |
| shorter loads | loads 0.69/20, bleeds kept (gain 15% lower at every corner) | 4.028 |
| ideal clamp | a B source between the cascode sources, open within +-0.1 V and 100 mS beyond | 4.003 |
| lvt diode clamps | two nfet_01v8_lvt 1/0.15, diode-connected between the cascode sources, no junction areas | 3.984 |

The 33-cycle record loses nothing at slow, so the loss belongs to the step
between samples, not to the static transfer; the tap switch's drop (B half
59 mV into triode at P7 at the peak) costs nothing; ideal taps recover 0.03
bit of 0.19. The bleeds take the loss with them. One comparator on stiff tap
sources under the -1 dBFS Nyquist sine (scratch deck, slow, `python3
build/scratch/cmp_delay.py`, not kept) shows the mechanism: past
a few LSB the weak side's current falls under its bleed's 41-55 uA, its
cascode turns off, and the bleed lifts its source, the inputs' drain, from
0.6 V to 1.57 V (0.38 to 1.57 V over the record, 0.44 to 0.84 V without the
bleeds). Every Nyquist sample makes each comparator come back from there on
the other side. Lower gain alone is no cure that the rows allow: shorter
loads cost the preamp_gain row at fast, removing the bleeds halves the gain,
and the preamp_bandwidth row holds the loads where they are. Bounding the
swing of one cascode source against the other does it at full gain.

The mend: two diode-connected nfet_01v8_lvt 1/0.15, one each way between
the cascode sources (cells/preamp.spice). A clamp conducts once one source
stands a V_T above the other and passes the bleed's surplus to the strong
side, whose tail fixes its current, so they open no path from the supply
(what they do to the supply current at tt is below). At balance the two sources are equal and the clamps carry nothing: gain and
offset are unchanged, and their junctions take 2% of the bandwidth at slow.

| figure | as built | with the clamps | command |
|---|---|---|---|
| ENOB slow/800 (bit) | 3.808 | 4.006 | `signoff sim signoff/adc.toml enob --corner slow` |
| ENOB tt/800 (bit) | 4.00 (sign-off run); 4.001 on a scratch copy of the tt run's record with the clamps taken out | 4.077 | `signoff sim signoff/adc.toml enob --corner tt` |
| ENOB fast/800 (bit) | 4.02 (sign-off run) | 4.018 | `signoff sim signoff/adc.toml enob --corner fast` |
| power_mw tt (mW) | 21.55 (sign-off run) | 21.675 (encoder 0.917) | the same tt run |
| converter without encoder over the record, tt (mW) | 20.700 (scratch copy of that run's record, clamps taken out) | 20.761 | the same tt run |
| converter without encoder, slow (mW) | 17.443 | 17.438 | the slow runs above |
| preamp_gain slow / fast (V/V) | 9.715 / 6.504 | 9.715 / 6.504 | `signoff sim signoff/adc.toml comparator --corner tt,slow,fast` |
| preamp_bandwidth slow / fast (MHz) | 1248.5 / 1508.7 | 1222.2 / 1463.0 | the same |
| residue max / spread (LSB) | not run | 0.938 / 0.156 | `signoff sim signoff/adc.toml residue --corner slow` |

Sensitivity at slow/800 with the clamps (each at least 3.8 bits wanted):

| change | ENOB (bit) | command |
|---|---|---|
| preamp loads +5% (0.69/24.941) | 3.947 | scratch copy of the deck folder of the slow run with the clamps, loads edited, as above |
| preamp loads -5% (0.69/22.459) | 4.054 | the same |
| V_CM 0.18 V | 4.054 | `signoff sim signoff/adc.toml enob --corner slow --at vcm=0.18` |
| V_CM 0.22 V | 3.967 | `signoff sim signoff/adc.toml enob --corner slow --at vcm=0.22` |

The clamps are not quite current-neutral at tt: with the bleed's surplus
handed to the strong side, the strong output swings less and the StrongARMs
draw a little more, 0.061 mW over the tt record (20.700 to 20.761 mW without
the encoder) and 0.125 mW in the 12-cycle power deck (21.55 to 21.675 mW),
which with the kit's SPICE cells in the encoder would have left 0.325 mW
of the 0.4 mW margin. Tails of 330/0.5 (from 340) take 4.8 uA a comparator
back at tt, 72 uA for the bank, with gain 6.31 at fast and bandwidth
1213.8 MHz at slow (comparator bench on a scratch copy, tt, slow and fast);
that trim was not taken. The margin comes from the segment current instead
(5.4), which leaves the preamp as it is.

The residue bench (benches/residue.py) bisects each transition one cycle
after a sample at +8 LSB and after one at -8 LSB, the input running from
sample to sample along half a cosine as a Nyquist sine does. With the clamps
the 15 residues read 0.78 to 0.94 LSB: nearly the same at every transition,
which reads as the taps' linear lag (their -3 dB at slow/800 is 247 MHz,
the bandwidth row's miss, 5.2). That is an inference: the residue bench was
not run with ideal taps, nor without the clamps. On the enob record a linear
lag only scales and turns the fitted sine (amplitude 6.79 LSB against 7.13
driven, with the clamps). The row's 0.1 LSB is missed and stands on
signoff/pending. The residue's spread over the transitions, 0.156 LSB, is
printed beside it as residue_spread_lsb. With the segment-current lever of 5.4, whose
5.8% more R_u slows the taps, it reads 1.031 LSB with a spread of 0.188
(`signoff sim signoff/adc.toml residue --corner slow` on 4a27e43), which fits
the same reading.

The mend adds no current source, so R40's rule has nothing new to judge;
refnet's source halves are as landed, and the tap-switch run above shows
that the B half's triode at the sine's peak (P7, 59 mV, its current 15.6%
low) costs no ENOB at slow/800.

Other rows after the mend (refnet extracted): function at slow/800 reads 0
code faults (`signoff sim signoff/adc.toml function --corner slow`); the
comparator rows hold at tt, slow and fast (table above; decisions 0, cascode
margin 441.9 mV and input margin 166.8 mV worst). Thresholds at slow/400
(`signoff sim signoff/adc.toml thresholds --corner slow -j 2`) read 0.391
LSB worst of 40 samples (0.376 at 85 C) against 0.5.

The preamp load cannot grow for the gain at the fast decision level: the
clamps leave 1222.2 MHz of bandwidth at slow against 1200, and 10% more load
for 6.0 at fast/400 would take it to about 1110 MHz. preamp-decision-level
stays on signoff/pending.

## 6. Layout of refnet

| failure | cause | fix |
|---|---|---|
| LVS shorted range to vss | the inverter nfet's gate m1 ran across its own guard ring | the gate line leaves straight up from the gate |
| DRC m1.6 (minimum area) | the generator's separate gate pads on the 0.35 um switches | both pad rows joined in m1 |
| DRC m2.3ab | the gate via stack's m2 sat 0.2 um from a source-drain bar wider than 3 um, which needs 0.28 um | stack moved above the pad row |
| R15 at 1.8-3.0 ohm in the first floorplan | one resistor row under a track channel; about 110 um of m3 from each chain start | one row a chain, each follower track (m4 with m5) over its chain's first head, chain start a straight via stack: 0.85 ohm worst |
| LVS shorted follower_p1 to p1 | the chain-start via3 covered the whole track height and reached the same unit's far end | landing limited to the head |
| DRC m1.2 | a 0.13 um notch between the guard tie and the dummy heads | tie height computed from the unit length |
| no room for an m3 line as the sizes grew | fixed wiring order and slot widths | lowest free column, switch lines allowed over half of the neighbouring A slot, K = 1 chains in their own columns |
| DRC m4 spacing at the larger sizes | the bottom resistor row's track overlapped the tap channel | that row raised by half its track width |
| the taps bench voided its run on a failed-op check | `$curplot eq const` was read as a vector name | the check is `length(v(p0)) > 0` |
| no room for follower f_n2_l's source lines with three-bar units | chain-start stacks over all three bars blocked the lines crossing the array | stack on the middle bar only (0.18 ohm, inside R15) |
| KLayout via4.2 spacing (0.725 um against 0.8 um), not flagged by Magic | a narrow link line's via4 area grown to 1.6 um beside a wide follower line's via4 | via4 only under lines 1.5 um or wider, kept inside their edges |
| tap wiring 126-200 fF a tap at the second allocation (75-125 fF at the first cut) | 32 follower halves in one row set the block's 812 um width and lengthen the tap lines to the left edge | P and N tap groups apart, thin source-half bars, each sense line under its own tap track: 104-180 fF; folding the follower row is not done |
| the function row missed 4, 5 and 2 codes after overdrive on the extracted refnet at tt, slow and fast (0 on the schematic); 3, 5 and 2 after the tap-wiring cut (`make sim BENCH=function CORNER=C EXTRACTED=1` at the time) | first read as slew of the follower sources on their own wiring (470-970 fF). That was tested and ruled out: 250 fF and then 500 fF from every follower source to vss in the schematic left function at 0 codes at slow. The cause is the coupling *between* the P and N branches. The tracks were stacked by tap-line length, not by span, so the follower drops (m3, about 20 um wide) of one branch crossed the m4/m5 tracks of the other. Each follower source carried 201 fF to the other branch's nodes (mean; worst 413 fF, counted from the merged extraction), and a differential step swings that capacitance twice | tracks stacked as the follower pairs nest: innermost (n7) under the follower row, outermost (p0) lowest. Every chain starts at the array's middle column, so no track reaches past its own pair. A follower half then drops to its track past no other track. Cross-branch coupling fell to 61 fF mean (134 worst); capacitance to fixed nodes stayed at 288 fF mean (301 before). Function is 0 codes at tt, slow and fast on the extraction (`signoff sim signoff/adc.toml function --corner C`, refnet extracted); R15 worst 0.694 ohm; block 811.9 x 339.2 um |

## 7. Real-number model and its benches

| failure | cause | fix |
|---|---|---|
| model_agreement read 0.119 LSB at fast/800 (limit 0.1), and the transistor DNL/INL worst read 0.119 LSB there on refnet's schematic and 0.297 LSB on its extraction | the clocked bisection probed the 15 transitions round robin, so transition -7 always followed +7: a 14 LSB input step one cycle before the decision. Settling from that step moved -7 to -6.891 LSB (model -7.009), and the slower extracted network moved it further | the probes go up the 15 transitions and back down, so no probe follows one more than about 1 LSB away: -7 reads -6.984 LSB and the transistor DNL/INL worst falls to 0.031 LSB at fast (schematic, `signoff sim signoff/adc.toml linearity --corner fast`). Dynamic settling stays judged by the enob and function rows |
| the model also lagged a 14 LSB step (-7.047 against the transistors' -6.953 under the old order) | one pole a tap, first order | the model's transitions are found with each level held for three cycles (DC transitions) |
| the comparator offset run stopped with an error under the planted chain-short fault | it drove the comparators at the network's own tap levels; under the fault their sum sat 94 mV off zero and the search left its +-40 mV bracket | the four ideal tap levels are balanced to a zero sum at each pin's common mode, so the run measures the comparator alone and tap errors stay in the tap tables |
| vvp 13 crashed when an array element was a task's output argument; a `case` on a string stopped with "operand width mismatch" | Icarus 13 faults | a plain variable is read first; an if-chain replaces the case |
| the planted chain-short fault puts the model's DNL at 0.50045 LSB, on its limit | each comparator averages two tap pairs, so one tap a step off moves one threshold by 1 LSB and its neighbours by 0.5 LSB: any single short unit gives DNL of exactly +-0.5 LSB | the fault names the model's INL row, which reads 0.996 LSB under it (model bench, tt, schematic) |
| model_agreement compared two stimuli: the model held each probe three cycles, the transistors one, and on the same schedule the model read 0.094 LSB from the transistors at slow/800 (review R23) | the three-cycle hold hid the residue of the previous probe that the transistors carry, and a one-pole tap has the wrong sign of that residue where the follower's C_gs feeds a step straight through | the model is bisected on the transistors' own schedule (measure.bisection.converter_schedule: one probe a cycle, up and down, 7 rounds), each round replaying the earlier probes; each tap's response is fitted with a pole and a feed-through (measure/blockruns.py, fit_pole_zero), and the model passes that share of a step at once. 0.0625 LSB at slow/800 on the schematic with the third-allocation preamp (`signoff sim signoff/adc.toml linearity --corner slow --schematic`); the sign-off figures are in the datasheet |
| the first pole-zero fit read 492 MHz for a 500 MHz test response | the response was normalised by its value at 1 MHz, whose phase is not zero, which tilted the fit | the DC gain is a third unknown of the linear fit: recovered within 0.1% in the tests |
| the linearity and model benches stopped at five of six runs on the third allocation's extraction: "the fit gave a feed-through of -0.062" | the extracted taps' response lags a little more than one pole above its corner (the pin's pole and the wiring), which the fit reads as a small negative feed-through; the fit had been bounded at 0 | the fit and the model take -0.5 to 1.5, and a test recovers -0.06 |
| model_agreement resolved 1/32 LSB: the sign-off run read 0.094 LSB at slow/800, three quanta from its limit, with DNL 0.065 and INL 0.069 LSB worst | the converter bisection ran 7 rounds over +-2 LSB | 9 rounds (1/128 LSB) for the transistors and the model alike (measure/bisection.py, CONVERTER_ROUNDS). The model keeps one Icarus run a round, each replaying the earlier probes: 9 runs, 675 samples, under 2 s a range. `signoff sim signoff/adc.toml linearity --corner C --out build/sim/lin_C` (refnet extracted), model_err_max_lsb at 800 / 400 mV: slow 0.0703 / 0.0156, tt 0.0234 / 0.0234, fast 0.0234 / 0.0234; DNL worst 0.0504, INL worst 0.0571 (slow/800) |
| the feed-through fit read a negative share on the outer taps (-0.04 to -0.13 at slow, p5..p7 and n5..n7), a right-half-plane zero | one pole and a feed-through can lag no more than one pole, so the excess phase of the chain's spread RC and wiring came out as a negative share, which makes a step first move the wrong way | the lag beyond the tap's pole is a second real pole or a delay (measure/blockruns.py fit_tap; model/adc_model.sv, a delay line and a second state per tap). Tests recover one pole, a pole and a delay, 263 MHz + 1 GHz, and both, and hold the model's step residue at T/2 and T within 5 % of the exact two-pole step (tests/model/tap_step_tb.sv). The model bench at tt reads model_dnl 0 / 0.0116 LSB, model_inl 0 / 0.0116 LSB (800 / 400 mV) and enob_long 4.0935 bits (`signoff sim signoff/adc.toml model --corner tt --out build/sim/model_tt`, refnet extracted) |
| a fit of two poles and a delay alone found no two real poles on taps 0..4 of both branches (slow, both ranges) | those taps lead one pole: the follower's C_gs passes a step at once, 0.40 of it at p0 and n0 falling to 0 at k = 5 (the former fit's positive shares), a left-half-plane zero that no second pole or delay makes | the tap keeps the zero, left half plane only (0 <= tau_z < tau_1); a right-half-plane zero fails the fit |
| the fit of least miss over all forms gave n5 at slow/400 tau_1 = tau_2 = 319 ps with a 248 ps zero and a 17.5 ps delay | four free terms trade against each other where the response shows one pole | the simplest form is kept unless a richer one halves the miss and gains 0.1 % of the gain: n5 at slow/400 is one pole of 413 ps. At tt and fast taps 6 and 7 fit one pole (p7 at tt/400 a 54 ps second pole), taps 0..3 a pole, the zero (0.4-0.5 of tau_1) and at most an 82 ps second pole, taps 4 and 5 a pole with a smaller zero and at most a 37 ps delay |
| the fitted taps do not give the taps' transient residue: an ideal step at the pins at mid-scale (slow/800, clock held) leaves 0.055-0.072 of it on p5..p7 and n5..n7 at T/2 and 0.007-0.014 at T, against 0.031-0.061 and 0.001-0.003 from the fits; the bench's 50 ohm sources let the pins overshoot 11 % 0.6 ns after a step (a transient of the model_refnet block deck, input stepped +-0.5 LSB through 1 mohm or through the bench's fixture, scratch copy) | the .ac runs are small-signal at each tap's own decision level, where its preamps balance; at mid-scale the other comparators' preamps are off balance, and a slow tail follows. The overshoot is the followers' input with the 50 ohm source | not mended. The tap description moves model_agreement little: on the same transistor runs the model with every tap settled at once reads 0.047 LSB at slow/800 (0.0156 elsewhere), the fitted taps 0.070, the former one-pole-and-feed-through model 0.070, and the fitted taps driven with the pins' own step response 0.070. The largest distance, t = +6 at slow/800 (transistors 5.934, model 6.004 LSB), is static in origin; the comparators' kickback onto the shared outer taps, which the comparator block run drives from 500 ohm each, is the suspect not yet tested |
| the linearity and model benches stopped at tt/400 in the clean-clone .ci/run of 50f9584: "tap p6: the tap's forms miss the response by 0.0502 of its gain (at most 0.05)" | the fit keeps the simplest form that no richer one beats by half; on p6 the one pole missed by 0.0502 and a pole with a delay by 0.0276, not quite half, so the one pole was kept and then failed the tolerance (the segment-current lever and the clamps had moved the tap) | a richer form is also taken where the simpler one misses by more than the tolerance and the richer by less: p6 at tt/400 becomes a pole of 432 ps with a 27 ps delay (fit run again on that run's .ac files); a test with a 6% ripple that no form follows holds it; `signoff sim signoff/adc.toml linearity --corner tt --at range_mv=400` on 4a27e43 for the whole bench |
