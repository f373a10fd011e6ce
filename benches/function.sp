function: whole converter, slow ramp then overdrive recovery, 300 MS/s
* ---------------------------------------------------------------------------
* function.sp  slow ramp and overdrive recovery of the converter
* ---------------------------------------------------------------------------

.include $ROOT/benches/converter.inc
.include $ROOT/benches/function_pattern.inc

* KLU, as the enob record: its supply current agreed with the default
* solver to 1e-6 at 0.7 of the time
.options klu

.control
.include $ROOT/benches/scale.inc
save v(d0) v(d1) v(d2) v(d3)
tran 50p 365n
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(d0) v(d1) v(d2) v(d3)
.endc
.end
