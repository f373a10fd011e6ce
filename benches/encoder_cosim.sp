encoder in d_cosim: thermometer ramp, bubbles and reset at 300 MHz
* ---------------------------------------------------------------------------
* encoder_cosim.sp  encoder through d_cosim against a reference model
* ---------------------------------------------------------------------------
* Needs build/rtl/encoder_cosim.so (make -C rtl).

.param period = {1/300meg}
.param edge   = 50p
.param settle = {0.25*period}

* word n is driven from at(n) and captured on the falling edge (n + 0.5)T
.func at(n)    {n*period + settle}
.func after(n) {n*period + settle + edge}

* ---- supply, clock and reset ------------------------------------------------
vsupply supply 0 {vdd}
vclk    clk    0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})

* asynchronous reset at start and again inside the run
vrst    rst_n  0 pwl(0 0
+ {1.3*period} 0 {1.3*period + edge} {vdd}
+ {43.65*period} {vdd} {43.65*period + edge} 0
+ {44.3*period} 0 {44.3*period + edge} {vdd}
+ )

* ---- thermometer words ---------------------------------------------------------
* n 2..17 ramp 0..15, n 18..32 ramp 14..0, n 33..40 bubbles and sparkles
* (8, 5, 11, 7, 0, 14, 15, 3), n 41..47 code 9 across the reset, then 6, 13, 2
vtherm0  therm0 0 pwl(0 0
+ {at(3)} 0 {after(3)} {vdd}
+ {at(32)} {vdd} {after(32)} 0
+ {at(33)} 0 {after(33)} {vdd}
+ {at(36)} {vdd} {after(36)} 0
+ {at(38)} 0 {after(38)} {vdd}
+ )
vtherm1  therm1 0 pwl(0 0
+ {at(4)} 0 {after(4)} {vdd}
+ {at(31)} {vdd} {after(31)} 0
+ {at(33)} 0 {after(33)} {vdd}
+ {at(37)} {vdd} {after(37)} 0
+ {at(38)} 0 {after(38)} {vdd}
+ )
vtherm2  therm2 0 pwl(0 0
+ {at(5)} 0 {after(5)} {vdd}
+ {at(30)} {vdd} {after(30)} 0
+ {at(33)} 0 {after(33)} {vdd}
+ {at(37)} {vdd} {after(37)} 0
+ {at(38)} 0 {after(38)} {vdd}
+ {at(50)} {vdd} {after(50)} 0
+ )
vtherm3  therm3 0 pwl(0 0
+ {at(6)} 0 {after(6)} {vdd}
+ {at(29)} {vdd} {after(29)} 0
+ {at(33)} 0 {after(33)} {vdd}
+ {at(37)} {vdd} {after(37)} 0
+ {at(38)} 0 {after(38)} {vdd}
+ {at(40)} {vdd} {after(40)} 0
+ {at(41)} 0 {after(41)} {vdd}
+ {at(50)} {vdd} {after(50)} 0
+ )
vtherm4  therm4 0 pwl(0 0
+ {at(7)} 0 {after(7)} {vdd}
+ {at(28)} {vdd} {after(28)} 0
+ {at(34)} 0 {after(34)} {vdd}
+ {at(37)} {vdd} {after(37)} 0
+ {at(38)} 0 {after(38)} {vdd}
+ {at(40)} {vdd} {after(40)} 0
+ {at(41)} 0 {after(41)} {vdd}
+ {at(50)} {vdd} {after(50)} 0
+ )
vtherm5  therm5 0 pwl(0 0
+ {at(8)} 0 {after(8)} {vdd}
+ {at(27)} {vdd} {after(27)} 0
+ {at(33)} 0 {after(33)} {vdd}
+ {at(34)} {vdd} {after(34)} 0
+ {at(35)} 0 {after(35)} {vdd}
+ {at(37)} {vdd} {after(37)} 0
+ {at(38)} 0 {after(38)} {vdd}
+ {at(40)} {vdd} {after(40)} 0
+ {at(41)} 0 {after(41)} {vdd}
+ {at(50)} {vdd} {after(50)} 0
+ )
vtherm6  therm6 0 pwl(0 0
+ {at(9)} 0 {after(9)} {vdd}
+ {at(26)} {vdd} {after(26)} 0
+ {at(33)} 0 {after(33)} {vdd}
+ {at(34)} {vdd} {after(34)} 0
+ {at(35)} 0 {after(35)} {vdd}
+ {at(37)} {vdd} {after(37)} 0
+ {at(38)} 0 {after(38)} {vdd}
+ {at(40)} {vdd} {after(40)} 0
+ {at(41)} 0 {after(41)} {vdd}
+ {at(48)} {vdd} {after(48)} 0
+ {at(49)} 0 {after(49)} {vdd}
+ {at(50)} {vdd} {after(50)} 0
+ )
vtherm7  therm7 0 pwl(0 0
+ {at(10)} 0 {after(10)} {vdd}
+ {at(25)} {vdd} {after(25)} 0
+ {at(33)} 0 {after(33)} {vdd}
+ {at(34)} {vdd} {after(34)} 0
+ {at(35)} 0 {after(35)} {vdd}
+ {at(36)} {vdd} {after(36)} 0
+ {at(38)} 0 {after(38)} {vdd}
+ {at(40)} {vdd} {after(40)} 0
+ {at(41)} 0 {after(41)} {vdd}
+ {at(48)} {vdd} {after(48)} 0
+ {at(49)} 0 {after(49)} {vdd}
+ {at(50)} {vdd} {after(50)} 0
+ )
vtherm8  therm8 0 pwl(0 0
+ {at(11)} 0 {after(11)} {vdd}
+ {at(24)} {vdd} {after(24)} 0
+ {at(35)} 0 {after(35)} {vdd}
+ {at(36)} {vdd} {after(36)} 0
+ {at(38)} 0 {after(38)} {vdd}
+ {at(40)} {vdd} {after(40)} 0
+ {at(41)} 0 {after(41)} {vdd}
+ {at(48)} {vdd} {after(48)} 0
+ {at(49)} 0 {after(49)} {vdd}
+ {at(50)} {vdd} {after(50)} 0
+ )
vtherm9  therm9 0 pwl(0 0
+ {at(12)} 0 {after(12)} {vdd}
+ {at(23)} {vdd} {after(23)} 0
+ {at(35)} 0 {after(35)} {vdd}
+ {at(36)} {vdd} {after(36)} 0
+ {at(38)} 0 {after(38)} {vdd}
+ {at(40)} {vdd} {after(40)} 0
+ {at(49)} 0 {after(49)} {vdd}
+ {at(50)} {vdd} {after(50)} 0
+ )
vtherm10 therm10 0 pwl(0 0
+ {at(13)} 0 {after(13)} {vdd}
+ {at(22)} {vdd} {after(22)} 0
+ {at(34)} 0 {after(34)} {vdd}
+ {at(35)} {vdd} {after(35)} 0
+ {at(38)} 0 {after(38)} {vdd}
+ {at(40)} {vdd} {after(40)} 0
+ {at(49)} 0 {after(49)} {vdd}
+ {at(50)} {vdd} {after(50)} 0
+ )
vtherm11 therm11 0 pwl(0 0
+ {at(14)} 0 {after(14)} {vdd}
+ {at(21)} {vdd} {after(21)} 0
+ {at(35)} 0 {after(35)} {vdd}
+ {at(36)} {vdd} {after(36)} 0
+ {at(38)} 0 {after(38)} {vdd}
+ {at(40)} {vdd} {after(40)} 0
+ {at(49)} 0 {after(49)} {vdd}
+ {at(50)} {vdd} {after(50)} 0
+ )
vtherm12 therm12 0 pwl(0 0
+ {at(15)} 0 {after(15)} {vdd}
+ {at(20)} {vdd} {after(20)} 0
+ {at(38)} 0 {after(38)} {vdd}
+ {at(40)} {vdd} {after(40)} 0
+ {at(49)} 0 {after(49)} {vdd}
+ {at(50)} {vdd} {after(50)} 0
+ )
vtherm13 therm13 0 pwl(0 0
+ {at(16)} 0 {after(16)} {vdd}
+ {at(19)} {vdd} {after(19)} 0
+ {at(39)} 0 {after(39)} {vdd}
+ {at(40)} {vdd} {after(40)} 0
+ )
vtherm14 therm14 0 pwl(0 0
+ {at(17)} 0 {after(17)} {vdd}
+ {at(18)} {vdd} {after(18)} 0
+ {at(37)} 0 {after(37)} {vdd}
+ {at(40)} {vdd} {after(40)} 0
+ )

* ---- bridges and encoder -------------------------------------------------------
.model bridge_in  adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd}
+                            rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                            input_load=1f t_rise=50p t_fall=50p)
.model encoder_model d_cosim(simulation="$ROOT/build/rtl/encoder_cosim.so"
+                            delay=100p)

abridge_in [rst_n clk therm14 therm13 therm12 therm11 therm10 therm9 therm8
+           therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0]
+          [rst_n_d clk_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d
+           t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] bridge_in

aencoder   [rst_n_d clk_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d
+           t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+          [d3_d d2_d d1_d d0_d] encoder_model

abridge_out [d3_d d2_d d1_d d0_d] [d3 d2 d1 d0] bridge_out

* sample grid is period/20: index 20m + 10 is the falling edge of cycle m
.tran {period/20} {53.6*period} 0 20p

.control
set num_threads=1
run
linearize
let half = vecmax(v(supply))/2

* ---- compare with the reference model ------------------------------------------
* The output sampled at (m + 0.5)T must be the corrected count of the word
* captured three cycles before, or 0 if rst_n was low in between.
let failures = 0
let m = 0
while m < 53
  let sample = 20*m + 10
  let capture = sample - 60
  if capture < 0
    let capture = 0
  end
  let observed = 8*(v(d3)[sample] gt half) + 4*(v(d2)[sample] gt half)
  let observed = observed + 2*(v(d1)[sample] gt half) + (v(d0)[sample] gt half)

  let expected = 0
  if vecmin(v(rst_n)[capture,sample]) gt half
    let padded = 0*vector(17)
    let padded[0] = 1
    let i = 0
    while i < 15
      let padded[i + 1] = v(therm$&i)[capture] gt half
      let i = i + 1
    end
    let i = 0
    while i < 15
      let below = padded[i]
      let bit = padded[i + 1]
      let above = padded[i + 2]
      let expected = expected + ((below + bit + above) ge 2)
      let i = i + 1
    end
  end

  if observed ne expected
    echo "mismatch cycle $&m: code $&observed, expected $&expected"
    let failures = failures + 1
  end
  let m = m + 1
end

* ---- latency -------------------------------------------------------------------
* word 10 (code 8) is the first with d3 set; it is captured on the 11th
* falling edge
let t_capture = -1
let t_code = -1
let t_period = -1
meas tran t_capture when v(clk)=$&half fall=11
meas tran t_code when v(d3)=$&half rise=1
meas tran t_period trig v(clk) val=$&half fall=11 targ v(clk) val=$&half fall=12
if t_capture gt 0 & t_code gt 0 & t_period gt 0
  let latency = (t_code - t_capture)/t_period
  let latency_sample = latency + 0.5
  echo "latency_cycles = $&latency"
  echo "latency_sample_cycles = $&latency_sample"
else
  echo "latency measure failed"
  let failures = failures + 1
end

echo "failures = $&failures"
.endc

.end
