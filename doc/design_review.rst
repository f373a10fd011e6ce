==============================
eggshell-ladder design review
==============================

Each case below was found by working a concrete case through the plan before
design work began (R1 to R10), or by a second reading of the plan and the
specification (S1). Each held for the plan as written. The state of each
case's test is kept in doc/review.md.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - pfet_01v8 followers need V_SG near 1.1 V, which puts V_dec at 1.56 V at tt and above VDD at slow
     - high
     - pfet_01v8_lvt followers, V_CM 0.20 V
     - refnet bench .op at every corner
   * - R2
     - sized preamp gates, source drains and wires give C_tap(7) of 140-260 fF and a 280-600 MHz tap-7 pole
     - high
     - C_tap counted at each tap's decision; I_seg 400 uA, R_u 116 ohm
     - refnet bench, row bandwidth
   * - R3
     - at fixed V_ov the source drain capacitance grows with I_seg, so more current does not buy bandwidth
     - high
     - source V_ov 0.25-0.3 V; sigma spent on the followers
     - refnet bench (V_ov, V_DS margins), row bandwidth
   * - R4
     - the 20-sample mismatch row fails 75-84% of the time with the planned sizes against the endpoint line at 400 mV
     - high
     - raw sigma <= 3.2 mV; followers >= 100 um2, A halves >= 40 um2, preamp inputs ~5.5 um2
     - row thresholds; make thresholds-sweep (100 samples)
   * - R5
     - clipped P6/P7 sources kick the shared VBP by ~15 fC; a RANGE change steps VBP by ~35 mV
     - medium
     - VBP decoupled at the array; B halves steered, never opened
     - refnet transient (vbp_ripple_mv); RANGE-step run
   * - R6
     - a slow ramp never asks a clipped tap to recover within a cycle
     - medium
     - overdrive pattern in the function bench
     - rows function_tt and function
   * - R7
     - half-cycle decode leaves 1.58 ns for 2-3 ns of logic at the slow library corner
     - high
     - falling-edge capture, rising-edge retime, full-cycle decode stages
     - row encoder_setup (OpenROAD flow)
   * - R8
     - res_high_po spread without its temperature coefficient misstates the per-corner full scale
     - medium
     - FS per corner from the corrected numbers
     - refnet bench prints fs_mv per corner
   * - R9
     - a head-dominated 230 ohm unit has ~2% mismatch per unit
     - medium
     - wide units, heads counted, R_k as k units
     - rows tap_step and thresholds
   * - R10
     - 5 + 8 + 5 ps of skew adds to 18 ps against 15 ps; odd and even comparators load taps differently
     - medium
     - 5 + 6 + 4 ps; dummy loads on taps 0 and 7
     - refnet bench (delay_spread_ps), row enob
   * - S1
     - driving INP alone halves each preamp gate's Cgs and Miller load, so a tap at 572 MHz in use reads about 915 MHz
     - high
     - the .ac drives INP and INN equal and opposite at each decision bias, each tap against its own pin
     - refnet bench, row bandwidth
