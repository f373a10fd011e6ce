# eggshell-ladder review table

Every finding of the design review (R1 to R10 on the plan, R11 to R19 on the
first cut measured, R20 to R32 on the drawn converter measured, R33 to R45
on the third allocation and the landed tree measured) and every
case of the second review (S1), with the test or
run that covers it and its state. A run named here is a bench of
signoff/adc.toml or signoff/refnet.toml; "CI" means `signoff run` of that
configuration in .ci/run. Figures name their netlist. "Extracted" means the
converter with the drawn refnet's extraction (parallel fingers merged) and
every other block as schematic, which is what adc.toml simulates;
"schematic" means refnet's schematic (`make sim SCHEMATIC=1`).

| id | finding | test or run that covers it | state |
|---|---|---|---|
| R1 | followers on pfet_01v8 cannot reach their V_SG | refnet bench prints each follower's V_SG, V_dec per threshold and each source half's V_DS, V_ov and V_SD margin at its decision, every corner and range (CI) | covered: pfet_01v8_lvt followers; V_SG 0.518 V, V_dec 0.884 V at tt/800 (refnet, extracted, CI) |
| R2 | tap capacitance budget left out the sized devices | refnet bench: each tap's -3 dB bandwidth at the input where its comparators decide, loaded by the 15 schematic comparators (row bandwidth, CI) | open: see R11 |
| R3 | spending current cannot close bandwidth | refnet bench prints each half's V_ov and V_SD margin; row bandwidth | open with R11: at 512 uA the drains and switches alone carry 112-115 fF a tap at 800 mV |
| R4 | mismatch budget judged against the wrong line and mode | thresholds bench, 20 fixed-seed samples at slow, 400 mV, -40 and 85 C, against each sample's endpoint line (row thresholds, CI); `make thresholds-sweep` (100 samples at each end) | covered: worst 0.423 LSB over 40 runs (thresholds, extracted, CI); 100 samples at each end: worst 0.423 LSB, 0 of 200 above 0.5 LSB (make thresholds-sweep, extracted, doc/runs/thresholds-sweep.txt) |
| R5 | clipping sources kick the shared VBP | refnet transient with the -1 dBFS sine prints vbp_ripple_mv (own row vbp_ripple, CI); range_step bench toggles RANGE while converting (own row range_step, CI, slow) | covered: ripple 0.40 mV at slow/800 (refnet, extracted, CI); RANGE step settles in 1 cycle (range_step, slow, extracted, CI) |
| R6 | the function row could not see slow recovery | function bench: ramp, then +-1.1 FS alternating and levels half an LSB inside each threshold (rows function_tt and function, CI) | covered: 0 code faults at tt, slow and fast with refnet extracted (function, CI). It missed 2-5 codes after overdrive on the first floorplan, where P and N follower nodes coupled through crossing tracks (doc/design-notes.md 6) |
| R7 | encoder decoded in half a cycle | rtl/encoder.sv pipeline; the flow's slack rows need the OpenROAD script | covered: pipeline run in ngspice at every corner (own row encoder_cosim, CI); encoder bench and reset test in Icarus (rows encoder_bench, encoder_reset); routed at 300 MHz with +0.321 ns setup (slow) and +0.266 ns hold (fast) slack, 5% derate (encoder_flow, CI) |
| R8 | res_high_po spread left out its temperature coefficient | refnet bench prints fs_mv and lsb_mv at every corner; converter benches take the LSB from their own DC taps | covered: per-corner full scale in the datasheet |
| R9 | narrow res_high_po units are mostly head | three parallel 5.73/3.58 bars a unit, heads counted; rows tap_step (systematic) and thresholds (random) | covered: tap_step met in refnet.toml and in adc.toml on the extraction |
| R10 | skew budget overran its own total | refnet bench prints delay_spread_ps | open: 9.9 ps at tt/800 and 9.1-12.9 ps over the corners and ranges (refnet, extracted; 21.7 ps on the schematic) against the 6 ps share; pending (delay-spread) |
| R11 | tap capacitance went to the gates, power headroom unused | second allocation: I_seg 512 uA, no dummy gate; refnet bench prints R and C of taps 6 and 7 (row bandwidth, CI; power row) | open: bandwidth 246.9 MHz at slow/800 with refnet extracted (CI; 322 MHz on its schematic); analysis and eight attempts in doc/design-notes.md 5.2; pending |
| R12 | mismatch plan used the wrong coefficient, never broken down | sigma tables by device class in cells/refnet.spice and cells/preamp.spice and the block notes; row thresholds; make thresholds-sweep | covered: thresholds met (0.423 LSB worst of 40, extracted, CI) |
| R13 | full scale at tt 5.5% under nominal | own row fs_tt (refnet.fs_error_pct at most 2%, tt, both ranges, CI) | covered: 799.7 mV and 402.4 mV at tt (refnet, extracted, CI) |
| R14 | steering B to VSS halves the follower current at 400 mV | B steered into its own follower's source (cells/refnet.spice); row bandwidth at 400 mV; range_step | covered: follower current and V_SG equal in both ranges |
| R15 | tap-path metal resistance invisible to a C-only extraction | layout/refnet.tcl computes every segment's series metal in its comments and `make layout` prints the worst | covered: 0.694 ohm worst (p1) against 0.92 ohm (1% of R_u), `make layout` on the nested-track floorplan |
| R16 | 2.6 mV threshold budget cannot close with shrunk inputs | preamp inputs 7.2 um2 (2.19 mV); everything else 0.63 mV in the comparator and 0.9-1.4 mV in refnet; rows thresholds and bandwidth | covered for thresholds (met); bandwidth gives way (R11) |
| R17 | planned layout fault could not be caught by its row | [[fault]] refnet_tap7_unit_strap in signoff/refnet.toml, fails = "lvs", build = "make layout" (CI) | covered: caught by LVS |
| R18 | B half loses saturation at slow/800 | refnet bench prints every half's V_SD margin at its decision (vdsm_*, vds_margin_min_mv) | covered: 153 mV minimum at slow/800 (refnet, extracted, CI), at least 100 mV |
| R19 | wider followers put the preamp tails in triode at fast/400 | refnet bench prints the t = 0 tail V_DS and V_DSsat; comparator bench prints the tail margin at a low decision level | open: +34.3 mV at fast/400 (refnet, extracted, CI) against +50 mV after three attempts (doc/design-notes.md 5.3); pending (tail-margin) |
| R20 | preamp gain and bandwidth rows measured at a fixed 1.10 V | comparator bench with its common mode from refnet's mean tap at each corner and range; rows preamp_gain and preamp_bandwidth judged there (CI) | open: gain 5.38 at fast/400 and 5.75 at fast/800 (comparator, clean-clone .ci/run of 50f9584); bandwidth met, 1217.8 MHz at slow/400; signoff/pending (adc:spec:preamp_gain) |
| R21 | power row leaves the encoder out | enob bench at tt: the record's power plus the routed encoder as transistors in its own deck on the converter's supply voltage, driven by the converter's SR latches and clock buffer, the pins' charge counted (row power, CI) | covered: 21.38 mW at tt, the encoder 1.454 mW of it (clean-clone .ci/run of 50f9584, extracted) |
| R22 | tap and q nets of the undrawn bank carry no wire estimate | wire estimates from the redrawn floorplan in the comparators' order (doc/design-notes.md 5.5) | open: that floorplan was not adopted; the landed floorplan's tap nets carry no estimate (signoff/pending, bank-wire-estimates) |
| R23 | model_agreement compared different stimuli | the model is bisected on the transistors' own schedule (one probe a cycle, the same order and rounds), each tap fitted as in R34 (row model_agreement, CI) | covered: 0.031 LSB worst at slow/800 and fast/800, 1/128 LSB (clean-clone .ci/run of 50f9584, extracted; tt/400 not reached in that run) |
| R24 | no noise estimate | noise bench: .noise of refnet and the preamp at the decision level, StrongARM over its integration window, referred to the input (own row noise, CI) | covered: 0.0172 LSB rms worst at fast/400 (`signoff sim signoff/adc.toml noise`, extracted); an estimate, and the datasheet says so |
| R25 | a pending row quotes a figure no run made | signoff/pending and doc/runs/crossed-corners.md against recorded runs | covered: pending rows quote the clean-clone CI run or a named run; the crossed table carries the tail margin of the recorded `make crossed` run |
| R26 | preamp gates load a tap with about 100 fF at its worst input | refnet bench of the third allocation printed the slowest tap's R and C at its worst input (774 ohm, 554 fF at slow/800, schematic) | open: that bench came with the third allocation, which was not adopted (doc/design-notes.md 5.5) |
| R27 | bandwidth row out of reach under the specification's constraints | attempts in doc/design-notes.md 5.2 (9 to 13 on the third allocation); row bandwidth (CI) | open: 246.9 MHz at slow/800 landed; 331 MHz at slow/800 with the third allocation drawn; signoff/pending |
| R28 | lower-overlap preamp inputs cannot hold the gain at fast | inputs sized from the gain at the fast decision level: 20/0.36 gave 6.03 at V_CM 0.30 V, 30/0.24 and wider cascodes cost bandwidth at slow (doc/design-notes.md 2) | open with R20: the inputs stay 24/0.3 |
| R29 | V_CM window drawn too wide | refnet runs at both ends of the window on the third allocation (0.246-0.29 V); vbp_ripple row (CI) | open for the landed refnet: its V_CM stays 0.20 V, where the t = 0 tail keeps +34 mV at fast/400 (pending tail-margin); the window was measured on the third allocation only |
| R30 | a synthesized encoder netlist reads its power low | routed netlist (6_final.v) with its clock tree and port buffers, SPEF wire capacitance lumped a net, junction areas added (measure/encoder_netlist.py, make encoder-netlist) | covered: 2,106 transistors, 289 fF of wire over 131 nets |
| R31 | a transistor encoder in every enob run pushes CI time up | the transistor encoder runs in the tt power deck only, beside the record; README bench minutes; CI wall time | covered: minutes in the README from the clean-clone CI run |
| R32 | a RANGE edge dumps the steering gates' charge onto VBC | VBC decoupling of 110 pF in the third allocation; row range_step at slow | not applicable to the landed refnet, which has no VBC; the third allocation met range_step in 1 cycle (doc/design-notes.md 5.5) |
| R33 | the encoder's transistor netlist leaves out the cells' internal capacitance | `make encoder-cells` extracts every cell type of the routed encoder from the kit's layouts with Magic, capacitance only, checked against the kit's SPICE cell; tests/test_kit_cells.py holds dfrtp_1's clock-only energy within 10% of the tt Liberty; row power (CI) | covered: dfrtp_1 0.0441 pJ a cycle against 0.0408 pJ in the tt Liberty (0.020 pJ from the kit's SPICE cell); the encoder 1.454 mW at tt in its own deck (flow 1.46 mW) |
| R34 | model_agreement printed stale and judged coarsely | transistor and model bisection at 1/128 LSB (9 rounds from +-2 LSB); each tap fitted as its pole, a second pole or a delay for the lag beyond it and a left-half-plane zero for the follower's feed-through, the simplest form that holds; tests recover one-pole, pole-and-delay, two-pole (263 MHz + 1 GHz) and pole-and-zero responses, and a step bench (tests/model/tap_step_tb.sv) bounds the model's residue at T/2 and T within 5% of the exact two-pole step (row model_agreement, CI) | covered: 0.031 LSB worst (clean-clone .ci/run of 50f9584, extracted; tt/400, whose tap p6 the fit first refused, mended in 4a27e43 and run by `signoff sim signoff/adc.toml linearity --corner tt --at range_mv=400`) |
| R35 | a broken transistor encoder passes the power row | the encoder deck compares its codes with the ideal codes at its latency: any mismatch, fewer than 24 codes, or a code bit that never moves fails the run with no figure; tests/test_enob_bench.py exercises each error path (row power, CI) | covered: 24 codes compared, no mismatch (enob, tt) |
| R36 | the enob command ignores the corner's parameters | benches/enob.py writes the corner's value of every .param of its fixture after it (range_mv, vcm), with a test; `make enob-400` records ENOB at 400 mV at the three corners in doc/runs/enob-400.txt | covered: see the datasheet, section 6 |
| R37 | the preamp rows still read at 1.10 V | the comparator bench takes each corner's decision level from refnet's mean tap at the bench V_CM in both ranges; preamp_gain and preamp_bandwidth are judged there, the 1.10 V figures print as preamp_gain_1v10 and preamp_bw_1v10_mhz (CI) | open: preamp_gain 5.43 at fast/400 and 5.77 at fast/800 against 6 (`signoff sim signoff/adc.toml comparator --corner fast`, before the clamps); signoff/pending (adc:spec:preamp_gain) with its attempts (doc/design-notes.md 2); the clamps leave no bandwidth margin at slow for a larger load |
| R38 | ENOB at slow carries an odd, level-shaped error | traced (R43) and mended by two lvt diode clamps between the preamp's cascode sources (cells/preamp.spice); sensitivity runs at slow with the loads +-5% and V_CM 0.18 and 0.22 V (doc/design-notes.md 5.6); row enob (CI) | covered: ENOB at slow/800 4.073 against 4.016 at tt (clean-clone .ci/run of 50f9584, extracted); sensitivity 3.947 to 4.054 bits, each at least 3.8 (before the segment-current lever) |
| R39 | CI is heading for its limit | the encoder's power from its own deck beside the record (no second whole converter); every bench runs its decks one after the other; KLU for the long decks; refnet's drawing beside the encoder's flow and both configurations signed off at once in .ci/run, which prints each phase's minutes | open: the whole clean-clone run on this tree was not measured; the sign-off of adc.toml had run 43 minutes in the run of 50f9584 when it was stopped before its residue bench and faults finished (README section 1); linearity (18-20 minutes a run under load, 9 rounds), the residue bench and the 40 threshold runs are the long poles |
| R40 | cascoded sources have no headroom at the sine's peak at slow | the landed second-allocation sources stay; the B half's triode at the slow/800 peak (P7, 59 mV) judged by a run with the tap switches made ideal (doc/design-notes.md 5.6) | covered: the ideal-switch run reads the same 3.808 bits as built; the clamps add no current source, so no new source half is judged |
| R41 | a swing limiter across the preamp outputs cannot keep the inputs in saturation and costs bandwidth | no device on the preamp outputs; the clamps sit between the cascode sources, low-impedance nodes, and carry nothing at balance; row preamp_bandwidth (CI) | covered: preamp_bandwidth 1217.8 MHz at slow/400 and 1222.5 MHz at slow/800 at the decision level, with the clamps (clean-clone .ci/run of 50f9584) |
| R42 | a per-gate capacitance target cannot be met, and the bump near balance comes from the bleeds | the residue bench (benches/residue.py) bisects each transition after a +FS and after a -FS sample along a Nyquist path, with its own row at slow/800; the bleeds' part traced by the runs of R43 | open: residue 1.031 LSB worst against 0.1 LSB, nearly uniform over the transitions (spread 0.188 LSB), with the clamps and the segment-current lever (`signoff sim signoff/adc.toml residue --corner slow` on 4a27e43); signoff/pending (adc:spec:residue) |
| R43 | the slow-corner loss was not traced to a cause | the record at 33/128 beside 63/128; each suspect removed on a test copy (tap switch ideal, taps ideal, no bleeds); doc/design-notes.md 5.6 | covered: 3.866 bits at 33/128 at slow and tt; ideal switches 3.808, ideal taps 3.839, no bleeds 4.055 bits at slow/800: the bleeds lift the weak side's cascode source to 1.57 V on every Nyquist step |
| R44 | the power row has no margin and no named lever | the encoder on extracted cells in its own deck; the segment current 5.5% lower through the bias unit with refnet's bars at 5.73/3.86 so FS holds (cells/bias.spice, cells/refnet.spice, layout/refnet.tcl); levers and costs in doc/blocks/clock-bias-encoder.md 4c and doc/design-notes.md 5.4 (row power, CI) | covered: 21.38 mW at tt, 0.62 mW of margin (clean-clone .ci/run of 50f9584, extracted) |
| R45 | redrawing refnet in the comparators' order repeats a measured skew failure | the landed floorplan stays (layout/refnet.tcl, only the bar length changed); refnet bench prints delay_spread_ps (CI) | open: delay spread on the pending list (delay-spread) |
| S1 | bandwidth bench could pass with one pin driven | refnet bench drives INP and INN equal and opposite at each decision bias, each tap against its own pin | fixed in the bench as built |
