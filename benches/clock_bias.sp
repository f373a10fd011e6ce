clock buffer and bias mirror: edges, delay, supply current, bias currents
* ---------------------------------------------------------------------------
* clock_bias.sp  clkbuf and bias loaded as in the converter
* ---------------------------------------------------------------------------

.include $ROOT/cells/clkbuf.spice
.include $ROOT/cells/bias.spice

.param period = {1/300meg}
.param edge   = 50p

* ---- StrongARM clock input -------------------------------------------------------
* tail switch and four precharge devices: 15.1 fF of gate, by charge at tt
.subckt strongarm_clock_load clk vdd vss
xtail      vss clk vss vss sky130_fd_pr__nfet_01v8
+          w=6.4 l=0.15 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
xprecharge vdd clk vdd vdd sky130_fd_pr__pfet_01v8
+          w=6.4 l=0.15 nf=4 ad=0.928 as=1.392 pd=7.56 ps=11.34
.ends strongarm_clock_load

* ---- supplies ---------------------------------------------------------------------
vsupply     vdd       0   {vdd}
* ammeter for the clock buffer alone
vclock_sense vdd      vdd_clock 0

* ---- clock: 50 ohm source, 50 ps edges, 300 MHz ------------------------------------
vclock clock_source 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2 - edge} {period})
rclock clock_source clk 50

xclkbuf clk clki clkd vdd_clock 0 clkbuf

* fifteen comparators on clki
xload1  clki vdd 0 strongarm_clock_load
xload2  clki vdd 0 strongarm_clock_load
xload3  clki vdd 0 strongarm_clock_load
xload4  clki vdd 0 strongarm_clock_load
xload5  clki vdd 0 strongarm_clock_load
xload6  clki vdd 0 strongarm_clock_load
xload7  clki vdd 0 strongarm_clock_load
xload8  clki vdd 0 strongarm_clock_load
xload9  clki vdd 0 strongarm_clock_load
xload10 clki vdd 0 strongarm_clock_load
xload11 clki vdd 0 strongarm_clock_load
xload12 clki vdd 0 strongarm_clock_load
xload13 clki vdd 0 strongarm_clock_load
xload14 clki vdd 0 strongarm_clock_load
xload15 clki vdd 0 strongarm_clock_load

* ---- bias ---------------------------------------------------------------------------
ibias vdd ibias 20u
xbias ibias vbn vbp vdd 0 bias

* tail and source half under test, drains held at their operating points:
* tail 0.5 V and source 0.7 V below VDD near a decision, then 0.1 V (the
* tail at fast/400) and 0.4 V (a source half at slow/800)
vtail_drain       tail_drain       0 0.5
vtail_low_drain   tail_low_drain   0 0.1
vsource_drain     source_drain     0 {vdd - 0.7}
vsource_low_drain source_low_drain 0 {vdd - 0.4}

xtail       tail_drain       vbn vss_tail vss_tail sky130_fd_pr__nfet_01v8
+           w=340 l=0.5 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44
xtail_low   tail_low_drain   vbn vss_tail vss_tail sky130_fd_pr__nfet_01v8
+           w=340 l=0.5 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44
xsource     source_drain     vbp vdd vdd sky130_fd_pr__pfet_01v8
+           w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_low source_low_drain vbp vdd vdd sky130_fd_pr__pfet_01v8
+           w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
vtail_ground vss_tail 0 0

* remaining tail and source gates, as load only
vrest_tail   rest_tail_drain   0 0.5
vrest_source rest_source_drain 0 {vdd - 0.7}
xtail_rest   rest_tail_drain   vbn 0   0   sky130_fd_pr__nfet_01v8
+            w=340 l=0.5 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44 m=28
xsource_rest rest_source_drain vbp vdd vdd sky130_fd_pr__pfet_01v8
+            w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21 m=30

.tran 1p {8*period} 0 2p

.control
set num_threads=1
run
let supply = vecmax(v(vdd))
let low = 0.1*supply
let high = 0.9*supply
let mid = 0.5*supply

* ---- clock figures, fifth cycle ---------------------------------------------------
let clki_rise_time = -1
let clki_fall_time = -1
let clki_delay_rise = -1
let clki_delay_fall = -1
let clkd_delay_fall = -1
let window_start = -1
let window_stop = -1
let clkbuf_charge = -1
meas tran clki_rise_time trig v(clki) val=$&low rise=5 targ v(clki) val=$&high rise=5
meas tran clki_fall_time trig v(clki) val=$&high fall=5 targ v(clki) val=$&low fall=5
meas tran clki_delay_rise trig v(clk) val=$&mid rise=5 targ v(clki) val=$&mid rise=5
meas tran clki_delay_fall trig v(clk) val=$&mid fall=5 targ v(clki) val=$&mid fall=5
meas tran clkd_delay_fall trig v(clk) val=$&mid fall=5 targ v(clkd) val=$&mid fall=5
meas tran window_start when v(clk)=$&mid rise=4
meas tran window_stop when v(clk)=$&mid rise=7
meas tran clkbuf_charge integ i(vclock_sense) from=$&window_start to=$&window_stop

let valid = (clki_rise_time gt 0) & (clki_fall_time gt 0) & (clki_delay_rise gt 0) & (clki_delay_fall gt 0)
let valid = valid & (clkd_delay_fall gt 0) & (window_stop gt window_start) & (window_start gt 0) & (clkbuf_charge gt 0)
if valid
  let clki_rise_ps = clki_rise_time*1e12
  let clki_fall_ps = clki_fall_time*1e12
  let delay_ps = 0.5*(clki_delay_rise + clki_delay_fall)*1e12
  let clkbuf_ua = clkbuf_charge/(window_stop - window_start)*1e6
  let clkd_delay_ps = clkd_delay_fall*1e12
  echo "clki_rise_ps = $&clki_rise_ps"
  echo "clki_fall_ps = $&clki_fall_ps"
  echo "clk_to_clki_ps = $&delay_ps"
  echo "clkbuf_ua = $&clkbuf_ua"
  echo "clk_to_clkd_fall_ps = $&clkd_delay_ps"
else
  echo "clock measure failed"
end

* ---- bias figures -----------------------------------------------------------------
* end of the run, taken as DC
let last = length(time) - 1
let bias_n = v(vbn)[last]
let bias_p = v(vbp)[last]
let tail_ua = -i(vtail_drain)[last]*1e6
let tail_headroom_ua = -i(vtail_low_drain)[last]*1e6
let source_ua = i(vsource_drain)[last]*1e6
let source_headroom_ua = i(vsource_low_drain)[last]*1e6
let tail_ratio = tail_ua/85
let tail_headroom_ratio = tail_headroom_ua/85
let source_ratio = source_ua/256
let source_headroom_ratio = source_headroom_ua/256
echo "vbn = $&bias_n"
echo "vbp = $&bias_p"
echo "tail_ua = $&tail_ua"
echo "tail_ratio = $&tail_ratio"
echo "tail_headroom_ua = $&tail_headroom_ua"
echo "tail_headroom_ratio = $&tail_headroom_ratio"
echo "source_ua = $&source_ua"
echo "source_ratio = $&source_ratio"
echo "source_headroom_ua = $&source_headroom_ua"
echo "source_headroom_ratio = $&source_headroom_ratio"
.endc

.end
