* ---------------------------------------------------------------------------
* scale.inc  corner's LSB from the DC taps
* ---------------------------------------------------------------------------
* Control lines that the whole-converter benches share: two operating points
* give the tap step and the followers' gain, and so the corner's LSB referred
* to the differential input. The result is set on the source vlsb.
op
let step_p = (v(xadc.p7) - v(xadc.p0)) / 7
let step_n = (v(xadc.n7) - v(xadc.n0)) / 7
let step = (step_p + step_n) / 2
let taps_p0 = (v(xadc.p0) + v(xadc.p1) + v(xadc.p2) + v(xadc.p3) + v(xadc.p4) + v(xadc.p5) + v(xadc.p6) + v(xadc.p7)) / 8
let inp0 = v(inp)
let v_dec = (taps_p0 + (v(xadc.n0) + v(xadc.n1) + v(xadc.n2) + v(xadc.n3) + v(xadc.n4) + v(xadc.n5) + v(xadc.n6) + v(xadc.n7)) / 8) / 2
alter voffset dc = 0.02
op
let taps_p1 = (v(xadc.p0) + v(xadc.p1) + v(xadc.p2) + v(xadc.p3) + v(xadc.p4) + v(xadc.p5) + v(xadc.p6) + v(xadc.p7)) / 8
let follower_gain = (taps_p1 - taps_p0) / (v(inp) - inp0)
let lsb_v = step / follower_gain
let lsb_mv = lsb_v * 1000
let fs_mv = 16 * lsb_mv
let v_dec_v = v_dec
alter voffset dc = 0
alter vlsb dc = lsb_v
print lsb_mv fs_mv follower_gain v_dec_v
