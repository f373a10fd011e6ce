taps: reference network alone, DC taps at one range
* ---------------------------------------------------------------------------
* taps.sp  DC taps of the reference network alone
* ---------------------------------------------------------------------------

.include $ROOT/cells/refnet.spice
.include $ROOT/cells/bias.spice

.param range_mv = 400
.param vcm      = 0.20

* ---------------------------------------------------------------------------
* supply, bias, RANGE, inputs at the common mode through 50 ohm
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
ibias   vdd ibias 20u
xbias   ibias vbn vbp vdd 0 bias

vrange  range_source 0 {range_mv > 600 ? vdd : 0}
rrange  range_source range 50

vplus   plus_source  0 {vcm}
vminus  minus_source 0 {vcm}
rplus   plus_source  inp 50
rminus  minus_source inn 50

xref inp inn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vbp range vdd 0 refnet

.control
set num_threads=1
op
* a failed operating point leaves no p0 vector: no figure then
if length(v(p0)) > 0
  * 14 steps, 7 a branch, against their common mean
  let steps = vector(14)
  let index = 0
  set previous = 0
  foreach k 1 2 3 4 5 6 7
    let steps[index] = v(p$k) - v(p$previous)
    let steps[index + 7] = v(n$k) - v(n$previous)
    let index = index + 1
    set previous = $k
  end
  let vsg_p0 = v(p0) - v(inp)
  let vsg_n0 = v(n0) - v(inn)
  let step_mean_mv = mean(steps) * 1000
  let step_err_max_lsb = vecmax(abs(steps - mean(steps))) / mean(steps)
  print vsg_p0 vsg_n0 step_mean_mv
  print step_err_max_lsb
else
  echo "operating point failed: no figure"
end
.endc

.end
