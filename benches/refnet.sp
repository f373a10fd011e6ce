refnet: reference network with its comparator load, taps, bandwidth, VBP ripple
* ---------------------------------------------------------------------------
* refnet.sp  reference network loaded by its fifteen comparators
* ---------------------------------------------------------------------------

.include $ROOT/cells/refnet.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/clkbuf.spice
.include $ROOT/cells/preamp.spice
.include $ROOT/cells/strongarm.spice
.include $ROOT/cells/srlatch.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/bank.spice

.param range_mv = 800
.param vcm      = 0.20
.param fin      = 147.66e6
.param period   = {1/300e6}

* ---------------------------------------------------------------------------
* supply, bias, RANGE
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
ibias   vdd ibias 20u
xbias   ibias vbn vbp vdd 0 bias

vrange  range_source 0 {range_mv > 600 ? vdd : 0}
* the range in volts, read by the control block (no current)
vspan   span 0 {range_mv / 1000}
rrange  range_source range 50

* ---------------------------------------------------------------------------
* reference network and its load
* ---------------------------------------------------------------------------
xref  inp inn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vbp range vdd 0 refnet
xbank p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 clki vbn
+     q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vdd 0 bank
cw_vbn vbn 0 150f  $ wire estimate, bias line along 16 preamps

* ---------------------------------------------------------------------------
* probes
* ---------------------------------------------------------------------------
* The extracted refnet's devices carry no names, so each source half's V_T
* and V_DSsat are read off a copy held at the same gate and drain voltage
* by controlled sources, which load nothing. The copy's size follows
* xsource_p0a in cells/refnet.spice (a test compares them).
.subckt half_replica drain_sense vbp_sense vdd
edrain drain 0 drain_sense 0 1
egate  gate  0 vbp_sense   0 1
xhalf  drain gate vdd vdd sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
.ends half_replica

xrep_p0a p0 vbp vdd half_replica
xrep_p1a p1 vbp vdd half_replica
xrep_p2a p2 vbp vdd half_replica
xrep_p3a p3 vbp vdd half_replica
xrep_p4a p4 vbp vdd half_replica
xrep_p5a p5 vbp vdd half_replica
xrep_p6a p6 vbp vdd half_replica
xrep_p7a p7 vbp vdd half_replica
xrep_n0a n0 vbp vdd half_replica
xrep_n1a n1 vbp vdd half_replica
xrep_n2a n2 vbp vdd half_replica
xrep_n3a n3 vbp vdd half_replica
xrep_n4a n4 vbp vdd half_replica
xrep_n5a n5 vbp vdd half_replica
xrep_n6a n6 vbp vdd half_replica
xrep_n7a n7 vbp vdd half_replica
xrep_p0b xref.half_p0 vbp vdd half_replica
xrep_p1b xref.half_p1 vbp vdd half_replica
xrep_p2b xref.half_p2 vbp vdd half_replica
xrep_p3b xref.half_p3 vbp vdd half_replica
xrep_p4b xref.half_p4 vbp vdd half_replica
xrep_p5b xref.half_p5 vbp vdd half_replica
xrep_p6b xref.half_p6 vbp vdd half_replica
xrep_p7b xref.half_p7 vbp vdd half_replica
xrep_n0b xref.half_n0 vbp vdd half_replica
xrep_n1b xref.half_n1 vbp vdd half_replica
xrep_n2b xref.half_n2 vbp vdd half_replica
xrep_n3b xref.half_n3 vbp vdd half_replica
xrep_n4b xref.half_n4 vbp vdd half_replica
xrep_n5b xref.half_n5 vbp vdd half_replica
xrep_n6b xref.half_n6 vbp vdd half_replica
xrep_n7b xref.half_n7 vbp vdd half_replica

* test currents out of taps 6 and 7: the tap's DC resistance
itest_p6 p6 0 dc 0
itest_p7 p7 0 dc 0
itest_n6 n6 0 dc 0
itest_n7 n7 0 dc 0

* ---------------------------------------------------------------------------
* clock: low through .op and .ac, 300 MHz in the transient
* ---------------------------------------------------------------------------
vclock clock_source 0 pulse(0 {vdd} {1n - 25p} 50p 50p {period/2 - 50p} {period})
rclock clock_source clk 50
xclock clk clki clkd vdd 0 clkbuf

* ---------------------------------------------------------------------------
* inputs
* ---------------------------------------------------------------------------
* v(diff) is the differential offset and carries the .ac drive (+0.5 on INP,
* -0.5 on INN); v(shape) * v(amp) is the transient sine, differential peak.
vdiff  diff  0 dc 0 ac 1
vshape shape 0 dc 0 sin(0 1 {fin})
vamp   amp   0 dc 0
bplus  plus_source  0 v = {vcm} + 0.5*(v(diff) + v(shape)*v(amp))
bminus minus_source 0 v = {vcm} - 0.5*(v(diff) + v(shape)*v(amp))
rplus  plus_source  inp 50
rminus minus_source inn 50

.control
set num_threads=1
set failed = 0

* ---------------------------------------------------------------------------
* operating point at V_d = 0
* ---------------------------------------------------------------------------
op
let vsg_p0 = v(p0) - v(inp)
let vsg_n0 = v(n0) - v(inn)
print vsg_p0 vsg_n0
foreach k 1 2 3 4 5 6 7
  let vsg_p$k = v(xref.follower_p$k) - v(inp)
  let vsg_n$k = v(xref.follower_n$k) - v(inn)
  print vsg_p$k vsg_n$k
end

* tap steps over both branches
let steps = vector(14)
let taps_mean = (v(p0) + v(n0)) / 16
let index = 0
set previous = 0
foreach k 1 2 3 4 5 6 7
  let steps[index] = v(p$k) - v(p$previous)
  let steps[index + 7] = v(n$k) - v(n$previous)
  let taps_mean = taps_mean + (v(p$k) + v(n$k)) / 16
  let index = index + 1
  set previous = $k
end
let step_mean_mv = mean(steps) * 1000
let step_err_max_lsb = vecmax(abs(steps - mean(steps))) / mean(steps)
let v_dec = taps_mean
print v_dec step_mean_mv step_err_max_lsb

* preamp tails of comparator t = 0 at its own decision (V_d = 0)
let tail1_vds = v(xbank.xcmp_0.xpreamp.tail1)
let tail2_vds = v(xbank.xcmp_0.xpreamp.tail2)
let tail1_vdsat = @m.xbank.xcmp_0.xpreamp.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let tail2_vdsat = @m.xbank.xcmp_0.xpreamp.xtail2.msky130_fd_pr__nfet_01v8[vdsat]
let tail_vds_mv = min(tail1_vds, tail2_vds) * 1000
let tail_vdsat_mv = max(tail1_vdsat, tail2_vdsat) * 1000
let tail_margin_mv = tail_vds_mv - tail_vdsat_mv
print tail_vds_mv tail_vdsat_mv tail_margin_mv

* values carried to the next operating point
let sum_p = 0
let sum_n = 0
foreach k 0 1 2 3 4 5 6 7
  let sum_p = sum_p + v(p$k)
  let sum_n = sum_n + v(n$k)
end
let spread_taps = (sum_p - sum_n) / 8
let spread_pins = v(inp) - v(inn)
let step_v = mean(steps)
set spread_taps_0 = "$&spread_taps"
set spread_pins_0 = "$&spread_pins"
set step_0 = "$&step_v"

* ---------------------------------------------------------------------------
* follower gain, full scale and LSB
* ---------------------------------------------------------------------------
alter vdiff dc = 0.02
op
let sum_p = 0
let sum_n = 0
foreach k 0 1 2 3 4 5 6 7
  let sum_p = sum_p + v(p$k)
  let sum_n = sum_n + v(n$k)
end
let follower_gain = ((sum_p - sum_n) / 8 - $spread_taps_0) / (v(inp) - v(inn) - $spread_pins_0)
let lsb_mv = $step_0 / follower_gain * 1000
let fs_mv = 16 * lsb_mv
let fs_error_pct = abs(fs_mv / (v(span) * 1000) - 1) * 100
print follower_gain lsb_mv fs_mv fs_error_pct
set lsb_held_mv = "$&lsb_mv"
let amplitude = 0.5 * fs_mv / 1000 * 10^(-1/20)
set amplitude = "$&amplitude"

* ---------------------------------------------------------------------------
* each threshold: sources at their decision, bandwidth and group delay
* ---------------------------------------------------------------------------
* taps of comparator t = -7..+7, list position t + 8
set tap_a = ( 7 7 6 6 5 5 4 4 3 3 2 2 1 1 0 )
set tap_b = ( 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 )
set tap_c = ( 7 6 6 5 5 4 4 3 3 2 2 1 1 0 0 )
set tap_d = ( 0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 )
set odd   = ( 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 )
set names = ( m7 m6 m5 m4 m3 m2 m1 0 p1 p2 p3 p4 p5 p6 p7 )
set mhz = _mhz
set ps = _ps
set half_a = a
set half_b = b
set vth   = ".xhalf.msky130_fd_pr__pfet_01v8[vth]"
set vdsat = ".xhalf.msky130_fd_pr__pfet_01v8[vdsat]"
set mv = _mv

set bw_worst = 1e6
set delay_max = -1e6
set delay_min = 1e6
set margin_min = 10
set position = 0
foreach t -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7
  let position = $position + 1
  set position = "$&position"
  set a = $tap_a[$position]
  set b = $tap_b[$position]
  set c = $tap_c[$position]
  set d = $tap_d[$position]
  set name = cmp_$names[$position]
  let vd = $t * $lsb_held_mv / 1000
  alter vdiff dc = $&vd

  * P_a and N_b decide at odd t: V_DS and V_ov of their source halves
  if $odd[$position] = 1
    op
    let v_dec_t = (v(p$a) + v(n$b)) / 2
    let vsg_source = v(vdd) - v(vbp)
    let vds_p$a$half_a = v(vdd) - v(p$a)
    let vds_p$a$half_b = v(vdd) - v(xref.half_p$a)
    let vds_n$b$half_a = v(vdd) - v(n$b)
    let vds_n$b$half_b = v(vdd) - v(xref.half_n$b)
    let vov_p$a$half_a = vsg_source - abs(@m.xrep_p$a$half_a$vth)
    let vov_p$a$half_b = vsg_source - abs(@m.xrep_p$a$half_b$vth)
    let vov_n$b$half_a = vsg_source - abs(@m.xrep_n$b$half_a$vth)
    let vov_n$b$half_b = vsg_source - abs(@m.xrep_n$b$half_b$vth)
    print v_dec_t vds_p$a$half_a vds_p$a$half_b vov_p$a$half_a vov_p$a$half_b
    print vds_n$b$half_a vds_n$b$half_b vov_n$b$half_a vov_n$b$half_b
    let vdsm_p$a$half_a$mv = (vds_p$a$half_a - abs(@m.xrep_p$a$half_a$vdsat)) * 1000
    let vdsm_p$a$half_b$mv = (vds_p$a$half_b - abs(@m.xrep_p$a$half_b$vdsat)) * 1000
    let vdsm_n$b$half_a$mv = (vds_n$b$half_a - abs(@m.xrep_n$b$half_a$vdsat)) * 1000
    let vdsm_n$b$half_b$mv = (vds_n$b$half_b - abs(@m.xrep_n$b$half_b$vdsat)) * 1000
    print vdsm_p$a$half_a$mv vdsm_p$a$half_b$mv vdsm_n$b$half_a$mv vdsm_n$b$half_b$mv
    let margin = min(vdsm_p$a$half_a$mv, vdsm_p$a$half_b$mv) / 1000
    let margin = min(margin, vdsm_n$b$half_a$mv / 1000)
    let margin = min(margin, vdsm_n$b$half_b$mv / 1000)
    let margin = min(margin, $margin_min)
    set margin_min = "$&margin"

    * R of the deciding taps 6 and 7: 10 uA drawn out of the tap
    let level_p = v(p$a)
    let level_n = v(n$b)
    set level_p_text = "$&level_p"
    set level_n_text = "$&level_n"
    if $a > 5
      alter itest_p$a dc = 10u
      op
      let r_this = ($level_p_text - v(p$a)) / 10u
      set r_p$a = "$&r_this"
      alter itest_p$a dc = 0
    end
    if $b > 5
      alter itest_n$b dc = 10u
      op
      let r_this = ($level_n_text - v(n$b)) / 10u
      set r_n$b = "$&r_this"
      alter itest_n$b dc = 0
    end
  end

  * -3 dB of each input tap, each against its own pin
  ac dec 20 1e6 1e11
  let bw_t = 1e6
  set tap_index = 0
  foreach tap p$a p$c n$b n$d
    let tap_index = $tap_index + 1
    set tap_index = "$&tap_index"
    if $tap = p$a
      let gain = mag(v($tap) / v(inp))
    end
    if $tap = p$c
      let gain = mag(v($tap) / v(inp))
    end
    if $tap = n$b
      let gain = mag(v($tap) / v(inn))
    end
    if $tap = n$d
      let gain = mag(v($tap) / v(inn))
    end
    let corner_gain = gain[0] / sqrt(2)
    let tap_corner_hz = -1
    meas ac tap_corner_hz when gain=$&corner_gain fall=1
    * a tap that never falls 3 dB inside the sweep (tap 0, where the
    * follower's C_gs carries the input straight through) is above it
    let top_gain = gain[length(gain) - 1]
    if tap_corner_hz < 0
      if top_gain > corner_gain
        echo "note: $tap stays within 3 dB up to 100 GHz for comparator $name"
      else
        echo "measure failed: -3 dB of $tap for comparator $name"
        set failed = 1
      end
    else
      let bw_t = min(bw_t, tap_corner_hz / 1e6)
      * P_a (first) and N_b (third) at odd t are at their own decision
      if $odd[$position] = 1
        if $tap_index = 1
          set f_p$a = "$&tap_corner_hz"
        end
        if $tap_index = 3
          set f_n$b = "$&tap_corner_hz"
        end
      end
    end
  end
  let bw_$name$mhz = bw_t
  print bw_$name$mhz
  let bw_t = min(bw_t, $bw_worst)
  set bw_worst = "$&bw_t"

  * group delay near 150 MHz, mean of the four inputs
  ac lin 3 140e6 160e6
  let phase_mean = (phase(v(p$a) / v(inp)) + phase(v(p$c) / v(inp)) + phase(v(n$b) / v(inn)) + phase(v(n$d) / v(inn))) / 4
  let delay_ps = -(phase_mean[2] - phase_mean[0]) / (2 * pi * 20e6) * 1e12
  let delay_$name$ps = delay_ps
  print delay_$name$ps
  let delay_high = max(delay_ps, $delay_max)
  let delay_low = min(delay_ps, $delay_min)
  set delay_max = "$&delay_high"
  set delay_min = "$&delay_low"

  * input capacitance at mid-scale: the current through each pin's 50 ohm
  * against the pin's voltage, at 150 MHz, pins driven equal and opposite
  if $t = 0
    let i_inp = (v(plus_source) - v(inp)) / 50
    let i_inn = (v(minus_source) - v(inn)) / 50
    let cin_inp = imag(i_inp[1] / v(inp)[1]) / (2 * pi * frequency[1]) * 1e15
    let cin_inn = imag(i_inn[1] / v(inn)[1]) / (2 * pi * frequency[1]) * 1e15
    let cin_ff = real(0.5 * (cin_inp + cin_inn + abs(cin_inp - cin_inn)))
    print cin_inp cin_inn cin_ff
  end
end

let vds_margin_min_mv = $margin_min * 1000

* R and C of taps 6 and 7 at their own decision: R is the tap's DC
* resistance (k R_u + 1/g_m,f against the sources' output resistance),
* C = 1 / (2 pi f_-3dB R), the lumped C that the measured pole implies
if $failed = 0
  let r_p6_ohm = $r_p6
  let r_p7_ohm = $r_p7
  let r_n6_ohm = $r_n6
  let r_n7_ohm = $r_n7
  let c_p6_ff = 1e15 / (2 * pi * $f_p6 * $r_p6)
  let c_p7_ff = 1e15 / (2 * pi * $f_p7 * $r_p7)
  let c_n6_ff = 1e15 / (2 * pi * $f_n6 * $r_n6)
  let c_n7_ff = 1e15 / (2 * pi * $f_n7 * $r_n7)
  let r_tap6_ohm = max(r_p6_ohm, r_n6_ohm)
  let r_tap7_ohm = max(r_p7_ohm, r_n7_ohm)
  let c_tap6_ff = max(c_p6_ff, c_n6_ff)
  let c_tap7_ff = max(c_p7_ff, c_n7_ff)
  print r_tap6_ohm c_tap6_ff r_tap7_ohm c_tap7_ff
end
let delay_spread_ps = $delay_max - $delay_min
let bw_worst_mhz = $bw_worst
print vds_margin_min_mv delay_spread_ps
if $failed = 0
  print bw_worst_mhz
else
  echo "bw_worst_mhz not printed: a measure failed"
end

* ---------------------------------------------------------------------------
* -1 dBFS sine, 300 MHz clock: VBP ripple
* ---------------------------------------------------------------------------
alter vdiff dc = 0
alter vamp dc = $amplitude
save v(vbp) v(p7) v(n7) v(inp) v(inn)
tran 10p 20n
let vbp_max = -1e3
let vbp_min = 1e3
meas tran vbp_max max v(vbp) from=10n to=20n
meas tran vbp_min min v(vbp) from=10n to=20n
if vbp_max < -100 or vbp_min > 100
  echo "vbp_ripple_mv not printed: a measure failed"
else
  let vbp_ripple_mv = (vbp_max - vbp_min) * 1000
  print vbp_ripple_mv
end
.endc
.end
