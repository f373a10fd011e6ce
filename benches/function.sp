function: whole converter, slow ramp then overdrive recovery, 300 MS/s
* ---------------------------------------------------------------------------
* function.sp  slow ramp and overdrive recovery of the converter
* ---------------------------------------------------------------------------

.include $ROOT/benches/converter.inc
.include $ROOT/benches/function_pattern.inc

* KLU: the same codes at about 0.7 of the default solver's time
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
