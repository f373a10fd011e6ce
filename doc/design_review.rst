==============================
eggshell-ladder design review
==============================

Each case below was found by working a concrete case through the plan before
design work began (R1 to R10), by a second reading of the plan and the
specification (S1), or by reading the first cut's measured figures against the
plan and the revised plan once more (R11 to R19). Each held for the plan as
written. The state of each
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
   * - R11
     - bandwidth 393 MHz at slow/800 with 17.2 of 22 mW spent: four ~48 fF gates and ~75 fF of drains behind 1.07 kohm
     - high
     - I_seg ~510 uA under a 21.3 mW ceiling, no dummy gate, C_p <= 60 fF a tap, worst pole >= 680 MHz on the schematic
     - row bandwidth; power row; refnet bench prints R and C of taps 6 and 7
   * - R12
     - pfet_01v8_lvt V_T coefficient 9.8-13.9 mV um, not 5.86; thresholds 0.616 LSB, 11 of 200 samples over 0.5
     - high
     - sigma broken down by device class; preamp inputs from sigma; the rest <= 1.25 mV; raw sigma <= 2.55 mV at slow/400
     - row thresholds; make thresholds-sweep; breakdown tables
   * - R13
     - full scale 756 mV at tt/800 against 800 nominal
     - medium
     - re-centre at tt to 800 and 400 mV +-2%
     - own row fs_tt
   * - R14
     - B steered to VSS raises 1/g_m,f ~40% at 400 mV and moves V_SG between ranges
     - medium
     - B steered into its own follower's source
     - row bandwidth at 400 mV; range_step
   * - R15
     - C-only extraction hides tap-path metal: 10 ohm moves a tap by 0.1 LSB
     - high
     - series metal drawn under 1% of R_u, computed in the layout script
     - layout script's hand calculation; tap_step on the extraction
   * - R16
     - 5.4 um2 preamp inputs alone give 2.48 mV; total 2.93-3.15 mV
     - high
     - inputs >= 7 um2, the rest <= 1.25 mV; bandwidth gives way if both rows cannot close
     - rows thresholds and bandwidth; sigma tables
   * - R17
     - the planned layout fault could not be caught by tap_step
     - medium
     - a unit of tap 7 shorted by a metal strap, caught by LVS
     - [[fault]] in signoff/refnet.toml, fails = lvs
   * - R18
     - 10/0.35 B switch drops ~188 mV at slow/800: ceiling under the decision window
     - high
     - switch sized with its drop, B V_SD margin >= 100 mV at slow/800
     - refnet bench prints every half's V_SD margin
   * - R19
     - wider followers leave the t = 0 tail at 0.085-0.14 V at fast/400
     - medium
     - preamp tails widened (lower V_ov); V_DS >= V_DSsat + 50 mV
     - refnet bench prints the t = 0 tail V_DS
