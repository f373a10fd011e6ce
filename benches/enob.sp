enob: whole converter, coherent sine near Nyquist at -1 dBFS, 300 MS/s
* ---------------------------------------------------------------------------
* enob.sp  near-Nyquist ENOB and power of the converter
* ---------------------------------------------------------------------------

.include $ROOT/benches/converter.inc

* 63 cycles in 128 samples: 147.66 MHz. v(shape) is the sine in LSB: 0.891 * 8.
vshape shape 0 sin(0 {8*pow(10, -1/20)} {63/128*300e6} 0 0 10)

.control
.include $ROOT/benches/scale.inc
save v(d0) v(d1) v(d2) v(d3) i(vsupply) v(vdd)
tran 50p 460n
meas tran supply_current avg i(vsupply) from=21n to=447.667n
meas tran supply_volts avg v(vdd) from=21n to=447.667n
let power_mw = -supply_current * supply_volts * 1000
print power_mw
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(d0) v(d1) v(d2) v(d3)
.endc
.end
