* ---------------------------------------------------------------------------
* scale.inc  corner's LSB from the DC taps
* ---------------------------------------------------------------------------
* Control lines that the whole-converter benches share. Two operating points
* give the tap step and the followers' gain, and so the corner's LSB referred
* to the differential input; it is set on the source vlsb. Values cross from
* one operating-point plot to the next as text, since each op makes a new plot.
op
let step = ((v(xadc.p7) - v(xadc.p0)) + (v(xadc.n7) - v(xadc.n0))) / 14
let taps_p = (v(xadc.p0) + v(xadc.p1) + v(xadc.p2) + v(xadc.p3) + v(xadc.p4) + v(xadc.p5) + v(xadc.p6) + v(xadc.p7)) / 8
let taps_n = (v(xadc.n0) + v(xadc.n1) + v(xadc.n2) + v(xadc.n3) + v(xadc.n4) + v(xadc.n5) + v(xadc.n6) + v(xadc.n7)) / 8
let v_dec_v = (taps_p + taps_n) / 2
let input_p = v(inp)
set step_text = "$&step"
set taps_text = "$&taps_p"
set input_text = "$&input_p"
print v_dec_v
alter voffset dc = 0.02
op
let taps_moved = (v(xadc.p0) + v(xadc.p1) + v(xadc.p2) + v(xadc.p3) + v(xadc.p4) + v(xadc.p5) + v(xadc.p6) + v(xadc.p7)) / 8
let follower_gain = (taps_moved - $taps_text) / (v(inp) - $input_text)
let lsb_v = $step_text / follower_gain
let lsb_mv = lsb_v * 1000
let fs_mv = 16 * lsb_mv
print lsb_mv fs_mv follower_gain
alter voffset dc = 0
alter vlsb dc = $&lsb_v
