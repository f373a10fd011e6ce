range_step: RANGE toggled while converting, clock cycles for the taps to settle
* ---------------------------------------------------------------------------
* range_step.sp  tap settling after each RANGE edge, 300 MHz clock
* ---------------------------------------------------------------------------
* Inputs sit at mid-scale (V_d = 0) while the fifteen comparators convert at
* 300 MHz. RANGE falls (800 -> 400 mV) half a cycle after sample 6 and rises
* again 18 cycles later; each window holds 18 samples. Every tap is sampled at each rising edge of the comparator
* clock; its settled value is its last sample before the next RANGE edge.
* settle_cycles is the index of the last sample, counted from the edge, at
* which any tap is more than 0.1 LSB from its settled value (0: none), worst
* of both edges. 0.1 LSB is taken as 0.1 of the settled mean tap step, which
* is the LSB times the follower gain (about 0.94), so slightly tight.

.include $ROOT/cells/refnet.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/clkbuf.spice
.include $ROOT/cells/preamp.spice
.include $ROOT/cells/strongarm.spice
.include $ROOT/cells/srlatch.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/bank.spice

.param vcm    = 0.20
.param period = {1/300e6}
* RANGE edges half a cycle after a sampling edge (samples at 1 ns + n T)
.param t_fall = {1n + 6*period + period/2}
.param t_rise = {t_fall + 18*period}
.param t_stop = {t_rise + 18*period + 0.1n}

* ---------------------------------------------------------------------------
* supply, bias, RANGE
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
ibias   vdd ibias 20u
xbias   ibias vbn vbp vdd 0 bias

vrange  range_source 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + 50p} 0 {t_rise} 0 {t_rise + 50p} {vdd})
rrange  range_source range 50

* ---------------------------------------------------------------------------
* reference network and its load
* ---------------------------------------------------------------------------
xref  inp inn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vbp range vdd 0 refnet
xbank p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 clki vbn
+     q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vdd 0 bank
cw_vbn vbn 0 150f  $ wire estimate, bias line along 16 preamps

* ---------------------------------------------------------------------------
* clock: 300 MHz, 50 ps edges through 50 ohm, mid rising edge at 1 ns + n T
* ---------------------------------------------------------------------------
vclock clock_source 0 pulse(0 {vdd} {1n - 25p} 50p 50p {period/2 - 50p} {period})
rclock clock_source clk 50
xclock clk clki clkd vdd 0 clkbuf

* ---------------------------------------------------------------------------
* inputs at mid-scale through 50 ohm
* ---------------------------------------------------------------------------
vplus  plus_source  0 {vcm}
vminus minus_source 0 {vcm}
rplus  plus_source  inp 50
rminus minus_source inn 50

* the edge times, read by the control block (no current)
vtimes times 0 {t_fall * 1e9}
vtimer timer 0 {t_rise * 1e9}

.control
set num_threads=1
set failed = 0
op
* edge times from the .params, kept as sample numbers across the new plot
let period = 1 / 300e6
let t_fall = v(times) * 1e-9
let t_rise = v(timer) * 1e-9
let n_fall = floor((t_fall - 1e-9) / period) + 1
let n_rise = floor((t_rise - 1e-9) / period) + 1
let n_end = floor((t_rise + 18 * period - 1e-9) / period)
let t_step = period / 50
let t_end = t_rise + 18 * period + 0.1e-9
set n_fall = "$&n_fall"
set n_rise = "$&n_rise"
set n_end = "$&n_end"

save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(vbp)
tran $&t_step $&t_end 0 10p

* sample n (rising comparator clock at 1 ns + n T) is point 15 + 50 n of the
* linearized run (50 points a cycle from t = 0)
linearize v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(vbp)
* the grid must put sample n_end at 1 ns + n_end T
let points = length(time)
let i_end = 15 + 50 * $n_end
if points < i_end + 1
  echo "range_step: the run is shorter than its last sample"
  set failed = 1
else
  let grid_error = abs(time[$&i_end] - (1e-9 + $n_end / 300e6))
  if grid_error > 1e-12
    echo "range_step: the linearized grid misses the clock edges"
    set failed = 1
  end
end
let worst = 0
* edge 1: RANGE falls (800 -> 400 mV); edge 2: it rises again
foreach edge 1 2
  if $failed = 0
    if $edge = 1
      let n_first = $n_fall
      let n_last = $n_rise - 1
    else
      let n_first = $n_rise
      let n_last = $n_end
    end
    * settled taps and step: the last sample of the window
    let i_last = 15 + 50 * n_last
    let step_settled = (v(p7)[$&i_last] - v(p0)[$&i_last] + v(n7)[$&i_last] - v(n0)[$&i_last]) / 14
    let tolerance = 0.1 * abs(step_settled)
    let last_bad = 0
    foreach tap p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
      let final = v($tap)[$&i_last]
      let n = n_first
      while n < n_last
        let i = 15 + 50 * n
        let error = abs(v($tap)[$&i] - final)
        if error > tolerance
          let last_bad = n - n_first + 1
        end
        let n = n + 1
      end
    end
    let window = n_last - n_first + 1
    let settle_cycles_edge$edge = last_bad
    let step_settled_mv = step_settled * 1000
    print step_settled_mv window settle_cycles_edge$edge
    * still moving in the window's last three cycles: not settled
    if last_bad > window - 3
      echo "range_step: taps not settled within the window after RANGE edge $edge"
      set failed = 1
    end
    let worst = max(worst, last_bad)
  end
end

* VBP across the RANGE low window: the sample before the fall against the
* window's last sample
if $failed = 0
  let i_before = 15 + 50 * ($n_fall - 1)
  let i_after = 15 + 50 * ($n_rise - 1)
  let vbp_shift_mv = (v(vbp)[$&i_after] - v(vbp)[$&i_before]) * 1000
  print vbp_shift_mv
end

if $failed = 0
  let settle_cycles = worst
  print settle_cycles
else
  echo "settle_cycles not printed: the taps did not settle within the run"
end
.endc
.end
