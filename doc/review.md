# eggshell-ladder review table

Every finding of the design review of the plan (R1 to R10) and every case of
the second review (S1 onwards), with the test or run that covers it and its
state. A run named here is a bench of signoff/adc.toml; "CI" means
`signoff run signoff/adc.toml` in .ci/run. Figures are from the schematic.

| id | finding | test or run that covers it | state |
|---|---|---|---|
| R1 | followers on pfet_01v8 cannot reach their V_SG | refnet bench prints each follower's V_SG (vsg_p0..vsg_n7), V_dec per threshold (v_dec_t) and each source half's V_DS and V_ov at its decision, at every corner and both ranges (rows bandwidth and tap_step, CI) | covered: followers are pfet_01v8_lvt; V_SG 0.534 V, V_dec 0.891 V at tt/800 (refnet, tt) |
| R2 | tap capacitance budget left out the sized devices | refnet bench: each tap's -3 dB bandwidth at the input where its comparators decide, loaded by the 15 schematic comparators and the dummy preamp (row bandwidth, CI) | open: worst 393 MHz at slow/800, 479 MHz at tt/800, against 600 MHz; on signoff/pending |
| R3 | spending current cannot close bandwidth | refnet bench prints each source half's V_ov (vov_*) and the smallest V_DS margin (vds_margin_min_mv); row bandwidth | open with R2: source V_ov is 0.23 V at tt, below the planned 0.25-0.3 V |
| R4 | mismatch budget judged against the wrong line and mode | thresholds bench, 20 fixed-seed samples at slow, 400 mV, -40 and 85 C, against each sample's endpoint line (row thresholds, CI); `make thresholds-sweep` runs 100 samples and records them in doc/runs/ | open: worst 0.616 LSB, 6 of 40 runs above 0.5 LSB (CI's 20 samples); 100 samples at each end: worst 0.632 LSB, 11 of 200 above 0.5 LSB, margin -0.13 LSB (doc/runs/thresholds-sweep.txt); on signoff/pending |
| R5 | clipping sources kick the shared VBP | refnet bench transient with the -1 dBFS sine and a 300 MHz clock prints vbp_ripple_mv at every corner; RANGE steers the B halves to VSS, never opens them | ripple covered by the project's row vbp_ripple (at most 0.5 mV): 0.114 mV at tt/800, 0.341 mV at slow/800 (refnet); the RANGE-step run is not built yet and is on signoff/pending |
| R6 | the function row could not see slow recovery | function bench: slow ramp, then +-1.1 FS alternating and levels half an LSB inside each threshold, each after an overdrive of the other sign (rows function_tt and function, CI) | covered: 0 code faults at tt, slow and fast (function) |
| R7 | encoder decoded in half a cycle | rtl/encoder.sv captures on the falling edge, retimes on the rising edge with no logic between, and decodes in full-cycle stages; the flow's slack rows need the OpenROAD script | partly: pipeline built and run in ngspice at every corner (the project's row encoder_cosim, 0 failures); rows encoder_setup and encoder_hold wait for the flow and are on signoff/pending |
| R8 | res_high_po spread left out its temperature coefficient | refnet bench prints fs_mv and lsb_mv at every corner; the whole-converter benches take the LSB from their own DC taps | covered: fs_mv 756, 785 and 697 at tt, slow and fast at 800 mV; 383, 399 and 353 at 400 mV (refnet) |
| R9 | narrow res_high_po units are mostly head | units are w = 5.73 um, l = 0.765 um with heads counted; row tap_step (systematic) and row thresholds (random) | covered on the schematic: step error at most 0.011 LSB at 400 mV over the corners (refnet); the thresholds row is open (R4) |
| R10 | skew budget overran its own total | refnet bench prints delay_spread_ps, the spread of the comparators' mean tap delay; tap loads equalised by a dummy preamp on taps 0 and 7 (cells/bank.spice); row enob | open: 12.8 ps at tt/800 and 19.1 ps at slow/800 against the 6 ps share; on signoff/pending; ENOB is 3.99 bits or more at every corner (enob) |
| S1 | the bandwidth bench could pass with one pin driven | refnet bench drives INP and INN with equal and opposite ac signals (vdiff split by the two input sources) at each decision bias, and takes each P tap against v(inp) and each N tap against v(inn) | fixed in the bench as built |
