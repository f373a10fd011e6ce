* ---------------------------------------------------------------------------
* adc.spice  4-bit 300 MS/s flash converter, top level
* ---------------------------------------------------------------------------

.subckt adc inp inn clk rst_n range ibias d0 d1 d2 d3 vdd vss

* ---- bias and clock ----------------------------------------------------------
xbias ibias vbn vbp vdd vss bias
xclock clk clki clkd vdd vss clkbuf

* ---- reference network -------------------------------------------------------
xref inp inn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vbp range vdd vss refnet

* ---- comparators -------------------------------------------------------------
xbank p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 clki vbn
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vdd vss bank
cw_vbn vbn vss 150f  $ wire estimate, bias line along 16 preamps
cw_vbp vbp vss 60f   $ wire estimate, bias to the source array

* ---- encoder -----------------------------------------------------------------
* d_cosim reads vectors MSB first: rst_n, clk, then therm[14] (t = +7) down to
* therm[0] (t = -7); the outputs come d3 first. Every bridge delay is explicit.
.model encoder_model      d_cosim(simulation="$ROOT/build/rtl/encoder_cosim.so" delay=100p)
.model encoder_bridge_in  adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model encoder_bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p)
abridge_in [rst_n clkd q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [rst_n_d clk_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] encoder_bridge_in
aencoder [rst_n_d clk_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [d3_d d2_d d1_d d0_d] encoder_model
abridge_out [d3_d d2_d d1_d d0_d] [d3 d2 d1 d0] encoder_bridge_out

.ends adc
