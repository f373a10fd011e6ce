noise: input-referred noise of the converter, estimated from .noise at the decision level
* ---------------------------------------------------------------------------
* noise.sp  input-referred noise estimate at the decision level
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so a clocked comparator's noise
* is estimated here from .noise at operating points:
* 1. refnet with its fifteen preamps, clock low (StrongARMs in precharge),
*    V_d = 0: comparator t = 0 at its decision level. Output: that
*    comparator's preamp output, input: the converter's differential input.
*    Each device's output noise is integrated over 10 kHz..100 GHz, so the
*    preamp's response sets the bandwidth, and referred to the input through
*    the gain at 10 kHz. measure/noise.py groups the devices into refnet,
*    preamps and bias.
* 2. One StrongARM alone at the start of its integration: clock high, inputs
*    balanced at the preamp's output common mode, its integration nodes
*    held at vdd by 0 V sources whose currents are the output (no device
*    of the cell is changed). The pair's input-referred density is weighted
*    by an integrator's response over t_int, sinc^2(pi f t_int), and
*    integrated (its 1/f part too). t_int: from the clock edge to the latch
*    nodes 10 % down, in a transient of a second, free StrongARM; the latch
*    takes over about there, so the window is short and the estimate high.
*    Then referred to the converter's input through the gain of step 1.
* The 50 ohm source resistors are the bench's: noiseless (noisy=0). The
* res_high_po units do make noise here (body and head thermal terms of each
* device in noise_terms.txt). The holding sources reach the StrongARM's
* inner nodes by their hierarchical names, as refnet.sp reaches refnet's.

.include $ROOT/cells/comparator.spice
.include $ROOT/cells/bank.spice

.param range_mv = 800
* the benches' common V_CM (converter.inc, refnet.sp)
.param vcm      = 0.20
.option sparse  $ KLU gives wrong .noise results

* ---- supply, bias, RANGE -------------------------------------------------------
vsupply vdd 0 {vdd}
ibias   vdd ibias 20u
xbias   ibias vbn vbp vdd 0 bias
vrange  range_source 0 {range_mv > 600 ? vdd : 0}
rrange  range_source range 50

* ---- refnet and its comparators -------------------------------------------------
xref  inp inn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vbp range vdd 0 refnet
xbank p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 clki vbn
+     q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vdd 0 bank
cw_vbn vbn 0 150f  $ wire estimate, bias line along 16 preamps

* ---- clock low: StrongARMs in precharge ------------------------------------------
vclock clock_source 0 0
rclock clock_source clk 50
xclock clk clki clkd vdd 0 clkbuf

* ---- inputs: vdiff carries the noise analysis's input ----------------------------
vdiff  diff 0 dc 0 ac 1
bplus  plus_source  0 v = {vcm} + 0.5*v(diff)
bminus minus_source 0 v = {vcm} - 0.5*v(diff)
rplus  plus_source  inp 50 noisy=0
rminus minus_source inn 50 noisy=0

* ---- StrongARMs alone ---------------------------------------------------------
vsacm   sacm   0 dc 1.0
vsadiff sadiff 0 dc 0 ac 1
bsap    sap 0 v = v(sacm) + 0.5*v(sadiff)
bsan    san 0 v = v(sacm) - 0.5*v(sadiff)
* noise: clock high, integration nodes held at vdd, their currents sensed
vsaclk  saclk 0 {vdd}
xsa     sap san saclk saoutp saoutn vdd 0 strongarm
vholdn  vdd xsa.innern 0
vholdp  vdd xsa.innerp 0
hsensen sensen 0 vholdn 1k
hsensep sensep 0 vholdp 1k
* transient: the same StrongARM free, one rising clock edge at 1 ns
vrunclk runclk 0 pulse(0 {vdd} 1n 30p 30p 3n 10n)
xsarun  sap san runclk runoutp runoutn vdd 0 strongarm
crunp   runoutp 0 2f  $ as the SR latch input
crunn   runoutn 0 2f

.control
set num_threads=1

* ---- decision level, LSB and the preamp's output common mode -------------------
op
let sum_p = 0
let sum_n = 0
foreach k 0 1 2 3 4 5 6 7
  let sum_p = sum_p + v(p$k)
  let sum_n = sum_n + v(n$k)
end
let v_dec_v = (sum_p + sum_n) / 16
let step_v = ((v(p7) - v(p0)) + (v(n7) - v(n0))) / 14
let spread_taps = (sum_p - sum_n) / 8
let spread_pins = v(inp) - v(inn)
let preamp_cm_v = (v(xbank.xcmp_0.preampp) + v(xbank.xcmp_0.preampn)) / 2
print v_dec_v preamp_cm_v
set step_text = "$&step_v"
set spread_taps_text = "$&spread_taps"
set spread_pins_text = "$&spread_pins"
set preamp_cm_text = "$&preamp_cm_v"

alter vdiff dc = 0.02
op
let sum_p = 0
let sum_n = 0
foreach k 0 1 2 3 4 5 6 7
  let sum_p = sum_p + v(p$k)
  let sum_n = sum_n + v(n$k)
end
let follower_gain = ((sum_p - sum_n) / 8 - $spread_taps_text) / (v(inp) - v(inn) - $spread_pins_text)
let lsb_mv = $step_text / follower_gain * 1000
print follower_gain lsb_mv
alter vdiff dc = 0
alter vsacm dc = $preamp_cm_text

* ---- 1. refnet and preamp: every device's share, integrated ----------------------
* noise leaves the integrated plot current, its spectra the one before
noise v(xbank.xcmp_0.preampp, xbank.xcmp_0.preampn) vdiff dec 10 10k 100g 1
set wr_singlescale
set wr_vecnames
wrdata noise_terms.txt all
setplot previous
let gain_dc = sqrt(onoise_spectrum[0]^2 / inoise_spectrum[0]^2)
print gain_dc

* ---- 2. StrongARM: input density and integration time ----------------------------
noise v(sensen, sensep) vsadiff dec 10 10k 100g 1
setplot previous
wrdata sa_spectrum.txt inoise_spectrum
tran 2p 2.5n
let latch_level = 0.9 * v(vdd)[0]
let clock_level = 0.5 * v(vdd)[0]
set latch_text = "$&latch_level"
set clock_text = "$&clock_level"
meas tran sa_t_int when v(xsarun.latchp) = $latch_text fall = 1 from = 1n
meas tran sa_clk_edge when v(runclk) = $clock_text rise = 1
let sa_t_int_ps = (sa_t_int - sa_clk_edge) * 1e12
print sa_t_int_ps
.endc
.end
