comparator bench: preamp gain, bandwidth, decisions, StrongARM resolve, offset
* ---------------------------------------------------------------------------
* comparator.sp  one comparator: figures and offset bisection
* ---------------------------------------------------------------------------
.include $ROOT/cells/preamp.spice
.include $ROOT/cells/strongarm.spice
.include $ROOT/cells/srlatch.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/refnet.spice

.param range_mv = 800
.param vcm      = 0.20
.param range_v  = {range_mv > 600 ? vdd : 0}
.param vcm_dec  = 1.10  $ fixed level of the margin rows and the *_1v10 figures
.param period   = 3.333n
.param edge     = 50p
.param delay    = 1n

* ---- supplies and bias ----------------------------------------------------
* the comparator has its own supply, so its current is read alone
vsupply     vdd  0 {vdd}
vcomparator vddc 0 {vdd}
ibench      vdd  ibias 20u
xbias ibias vbn vbp vdd 0 bias

* ---- decision level ---------------------------------------------------------
* refnet at the bench V_CM, both inputs equal, taps unloaded at DC: every
* comparator decides where the mean of the 16 taps sits (a + b + c + d = 14)
vrange range 0 {range_v}
vrefsource refsource 0 {vcm}
rrefinp refsource refinp 50
rrefinn refsource refinn 50
xref refinp refinn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vbp range vdd 0 refnet

* ---- clock ----------------------------------------------------------------
vclock clocksource 0 pulse(0 {vdd} {delay} {edge} {edge} {period/2-edge} {period})
rclock clocksource clk 50

* ---- inputs ---------------------------------------------------------------
* each pin through a tap's 500 ohm, from the decision level plus half the
* pair differential; each value changes 0.25 period after its rising edge,
* once the StrongARM has decided
* cycle       0    1    2    3    4       5    6       7
* a - b, mV  +1   -1   +1   -1   +100    -1   -100    +1
vcommon common 0 {vcm_dec}
vinputa sourcea common dc 0 ac 1 pwl(0 0.5m
+ {delay+0.25*period} 0.5m {delay+0.25*period+edge} -0.5m
+ {delay+1.25*period} -0.5m {delay+1.25*period+edge} 0.5m
+ {delay+2.25*period} 0.5m {delay+2.25*period+edge} -0.5m
+ {delay+3.25*period} -0.5m {delay+3.25*period+edge} 50m
+ {delay+4.25*period} 50m {delay+4.25*period+edge} -0.5m
+ {delay+5.25*period} -0.5m {delay+5.25*period+edge} -50m
+ {delay+6.25*period} -50m {delay+6.25*period+edge} 0.5m)
vinputb sourceb common dc 0 pwl(0 -0.5m
+ {delay+0.25*period} -0.5m {delay+0.25*period+edge} 0.5m
+ {delay+1.25*period} 0.5m {delay+1.25*period+edge} -0.5m
+ {delay+2.25*period} -0.5m {delay+2.25*period+edge} 0.5m
+ {delay+3.25*period} 0.5m {delay+3.25*period+edge} -50m
+ {delay+4.25*period} -50m {delay+4.25*period+edge} 0.5m
+ {delay+5.25*period} 0.5m {delay+5.25*period+edge} 50m
+ {delay+6.25*period} 50m {delay+6.25*period+edge} -0.5m)
vinputc sourcec common dc 0 pwl(0 0.5m
+ {delay+0.25*period} 0.5m {delay+0.25*period+edge} -0.5m
+ {delay+1.25*period} -0.5m {delay+1.25*period+edge} 0.5m
+ {delay+2.25*period} 0.5m {delay+2.25*period+edge} -0.5m
+ {delay+3.25*period} -0.5m {delay+3.25*period+edge} 50m
+ {delay+4.25*period} 50m {delay+4.25*period+edge} -0.5m
+ {delay+5.25*period} -0.5m {delay+5.25*period+edge} -50m
+ {delay+6.25*period} -50m {delay+6.25*period+edge} 0.5m)
vinputd sourced common dc 0 pwl(0 -0.5m
+ {delay+0.25*period} -0.5m {delay+0.25*period+edge} 0.5m
+ {delay+1.25*period} 0.5m {delay+1.25*period+edge} -0.5m
+ {delay+2.25*period} -0.5m {delay+2.25*period+edge} 0.5m
+ {delay+3.25*period} 0.5m {delay+3.25*period+edge} -50m
+ {delay+4.25*period} -50m {delay+4.25*period+edge} 0.5m
+ {delay+5.25*period} 0.5m {delay+5.25*period+edge} 50m
+ {delay+6.25*period} 50m {delay+6.25*period+edge} -0.5m)
* the fixed level as a node voltage, for the control section
vdecfixed decfixed 0 {vcm_dec}
rinputa sourcea a 500
rinputb sourceb b 500
rinputc sourcec c 500
rinputd sourced d 500

* ---- device under test ----------------------------------------------------
xcomparator a b c d clk vbn q vddc 0 comparator
cencoder q 0 10f  $ wire estimate, route to the encoder's input register

* ---- StrongARM alone ------------------------------------------------------
* its own clock and inputs, loaded as in the comparator; 1 mV differential
* at the preamp's output common mode (set after the operating point),
* +1 mV on even cycles and -1 mV on odd ones
vclockalone clockalonesource 0 pulse(0 {vdd} {delay} {edge} {edge} {period/2-edge} {period})
rclockalone clockalonesource clkalone 50
vsacommon sacommon 0 {vcm_dec}
vsainput sasource sacommon dc 0 pwl(0 0.5m
+ {delay+0.25*period} 0.5m {delay+0.25*period+edge} -0.5m
+ {delay+1.25*period} -0.5m {delay+1.25*period+edge} 0.5m
+ {delay+2.25*period} 0.5m {delay+2.25*period+edge} -0.5m
+ {delay+3.25*period} -0.5m {delay+3.25*period+edge} 0.5m
+ {delay+4.25*period} 0.5m {delay+4.25*period+edge} -0.5m
+ {delay+5.25*period} -0.5m {delay+5.25*period+edge} 0.5m
+ {delay+6.25*period} 0.5m {delay+6.25*period+edge} -0.5m)
rsainp sasource sainp 50
rsainn sacommon sainn 50
xstrongarmalone sainp sainn clkalone saoutp saoutn vdd 0 strongarm
xsrlatchalone saoutn saoutp saq saqb vdd 0 srlatch
csaoutp saoutp 0 1f  $ wire estimate
csaoutn saoutn 0 1f  $ wire estimate
csaq    saq    0 2f  $ wire estimate
csaqb   saqb   0 2f  $ wire estimate

.control
set num_threads=1
save v(a) v(b) v(clk) v(q) v(vdd) v(xcomparator.preampp) v(xcomparator.preampn)
+ v(sourcea) i(vcomparator) v(xcomparator.xpreamp.tail1)
+ v(xcomparator.xpreamp.drainp) v(clkalone) v(saoutp) v(saoutn)
+ v(decfixed) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)

* ---- operating point at 1.10 V --------------------------------------------
* the margin rows' fixed level; the decision level is read off the taps here
op
let vdec = (v(p0)+v(p1)+v(p2)+v(p3)+v(p4)+v(p5)+v(p6)+v(p7)+v(n0)+v(n1)+v(n2)+v(n3)+v(n4)+v(n5)+v(n6)+v(n7))/16
set dectext = "$&vdec"
let vdec_fixed = v(decfixed)
set fixedtext = "$&vdec_fixed"
let half = v(vdd)/2
set halfvdd = "$&half"
let tail_vds = v(xcomparator.xpreamp.tail1)
let tail_vdsat = @m.xcomparator.xpreamp.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let input_vds = v(xcomparator.xpreamp.drainp) - v(xcomparator.xpreamp.tail1)
let input_vdsat = @m.xcomparator.xpreamp.xpair1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let preamp_cm = (v(xcomparator.preampp)+v(xcomparator.preampn))/2
let cascode_vds = v(xcomparator.preampp) - v(xcomparator.xpreamp.drainp)
let cascode_vdsat = @m.xcomparator.xpreamp.xcascodep.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_mv = 1e3*(tail_vds - tail_vdsat)
let input_margin_mv = 1e3*(input_vds - input_vdsat)
let cascode_margin_mv = 1e3*(cascode_vds - cascode_vdsat)
echo "vdec_fixed_v = $fixedtext"
echo "tail_vds_v = $&tail_vds"
echo "tail_vdsat_v = $&tail_vdsat"
echo "tail_margin_mv = $&tail_margin_mv"
echo "input_margin_mv = $&input_margin_mv"
echo "cascode_vds_v = $&cascode_vds"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "preamp_out_cm_fixed_v = $&preamp_cm"

* ---- gain and bandwidth at 1.10 V -------------------------------------------
* the ac stimulus is on pin a alone; b sits at ac ground behind its 500 ohm
ac dec 40 1meg 20g
let outdiff = mag(v(xcomparator.preampp)-v(xcomparator.preampn))
let indiff = mag(v(a)-v(b))
let ratio = outdiff/indiff
let gain_fixed = -1
meas ac gain_fixed find ratio at=1meg
let ratio_3db = gain_fixed/sqrt(2)
let bw_fixed = -1
meas ac bw_fixed when ratio=ratio_3db fall=1
let preamp_gain_1v10 = gain_fixed
let preamp_bw_1v10_mhz = bw_fixed/1e6
if (gain_fixed gt 0) and (bw_fixed gt 0)
  echo "preamp_gain_1v10 = $&preamp_gain_1v10"
  echo "preamp_bw_1v10_mhz = $&preamp_bw_1v10_mhz"
end

* ---- operating point at the decision level ---------------------------------
* every later figure holds all four pins at the corner's own decision level
alter vcommon dc = $dectext
op
let tail_vds_dec = v(xcomparator.xpreamp.tail1)
let tail_vdsat_dec = @m.xcomparator.xpreamp.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_dec_mv = 1e3*(tail_vds_dec - tail_vdsat_dec)
let tail_current_dec_ua = 1e6*@m.xcomparator.xpreamp.xtail1.msky130_fd_pr__nfet_01v8[id]
let input_vds_dec = v(xcomparator.xpreamp.drainp) - v(xcomparator.xpreamp.tail1)
let input_vdsat_dec = @m.xcomparator.xpreamp.xpair1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let input_margin_dec_mv = 1e3*(input_vds_dec - input_vdsat_dec)
let preamp_cm = (v(xcomparator.preampp)+v(xcomparator.preampn))/2
echo "vdec_v = $dectext"
echo "tail_vds_dec_v = $&tail_vds_dec"
echo "tail_vdsat_dec_v = $&tail_vdsat_dec"
echo "tail_margin_dec_mv = $&tail_margin_dec_mv"
echo "tail_current_dec_ua = $&tail_current_dec_ua"
echo "input_margin_dec_mv = $&input_margin_dec_mv"
echo "preamp_out_cm_v = $&preamp_cm"
alter vsacommon dc = $&preamp_cm

* ---- gain, bandwidth, input capacitance at the decision level --------------
ac dec 40 1meg 20g
let outdiff = mag(v(xcomparator.preampp)-v(xcomparator.preampn))
let indiff = mag(v(a)-v(b))
let ratio = outdiff/indiff
let preamp_gain = -1
meas ac preamp_gain find ratio at=1meg
let ratio_3db = preamp_gain/sqrt(2)
let bw = -1
meas ac bw when ratio=ratio_3db fall=1
let preamp_bw_mhz = bw/1e6
let cin_current = (v(sourcea)-v(a))/500
let cin = imag(cin_current/v(a))/(2*pi*frequency)
let cin_at = -1
meas ac cin_at find cin at=100meg
let cin_ff = cin_at*1e15
if (preamp_gain gt 0) and (bw gt 0) and (cin_at gt 0)
  echo "preamp_gain = $&preamp_gain"
  echo "preamp_bw_mhz = $&preamp_bw_mhz"
  echo "cin_ff = $&cin_ff"
end

* ---- decisions ------------------------------------------------------------
* q is sampled where the encoder samples it, at each falling clk edge; a
* delay is taken only where the right decision toggles q
tran 5p 27.7n
let half = $halfvdd
let period = 3.333e-9
let start = 1e-9 + 25e-12
let expect = vector(8)*0
let expect[0] = 1
let expect[2] = 1
let expect[4] = 1
let expect[7] = 1
let decision_errors = 0
* a copy of q with its last point flipped, so the delay measure always finds
* a crossing: a missing edge then reads as a late one
let qprobe = v(q)
let last = length(qprobe) - 1
let qprobe[last] = 2*half - qprobe[last]
let delay_rise = 0
let delay_fall = 0
let k = 0
while k lt 8
  let tsample = start + k*period + period/2 - 20e-12
  let qsample = -1
  meas tran qsample find v(q) at=$&tsample
  let right = (qsample gt half) eq (expect[k] gt 0.5)
  if qsample lt -0.5
    let right = 0
  end
  if right eq 0
    let decision_errors = decision_errors + 1
  end
  let toggles = (k eq 1) or (k eq 2) or (k eq 3) or (k eq 5) or (k eq 7)
  if toggles
    let tedge = start + k*period - 200e-12
    let qdelay = -1
    meas tran qdelay trig v(clk) val=$&half td=$&tedge rise=1 targ qprobe val=$&half td=$&tedge cross=1
    if (qdelay lt 0) or (qdelay gt period/2)
      let qdelay = period/2
      if right
        let decision_errors = decision_errors + 1
      end
    end
    if expect[k] gt 0.5
      let delay_rise = max(delay_rise, qdelay)
    else
      let delay_fall = max(delay_fall, qdelay)
    end
  end
  let k = k + 1
end
let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
let resolve_ps = max(delay_rise_ps, delay_fall_ps)
let istart = start + period
let istop = start + 7*period
meas tran icomparator avg i(vcomparator) from=$&istart to=$&istop
let i_comparator_ua = -icomparator*1e6
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "resolve_ps = $&resolve_ps"
echo "decision_errors = $&decision_errors"
echo "i_comparator_ua = $&i_comparator_ua"

* ---- StrongARM alone: resolve time ----------------------------------------
* clkalone rising to the falling output at vdd/2, each cycle; the output
* that must fall is read on a copy with its last point pulled low, so the
* measure always finds an edge and a missing one reads as a late one
let fallprobep = v(saoutp)
let fallproben = v(saoutn)
let fallprobep[last] = 0
let fallproben[last] = 0
let sa_resolve = 0
let sa_errors = 0
let k = 0
while k lt 8
  let tedge = start + k*period - 200e-12
  let tsample = start + k*period + period/2 - 20e-12
  let positive = (k - 2*floor(k/2)) eq 0
  let saoutp_sample = -1
  let saoutn_sample = -1
  meas tran saoutp_sample find v(saoutp) at=$&tsample
  meas tran saoutn_sample find v(saoutn) at=$&tsample
  let sadelay = -1
  if positive
    let right = (saoutn_sample lt half) and (saoutp_sample gt half)
    meas tran sadelay trig v(clkalone) val=$&half td=$&tedge rise=1 targ fallproben val=$&half td=$&tedge fall=1
  else
    let right = (saoutp_sample lt half) and (saoutn_sample gt half)
    meas tran sadelay trig v(clkalone) val=$&half td=$&tedge rise=1 targ fallprobep val=$&half td=$&tedge fall=1
  end
  if (sadelay lt 0) or (sadelay gt period/2)
    let sadelay = period/2
    let right = 0
  end
  if right eq 0
    let sa_errors = sa_errors + 1
  end
  let sa_resolve = max(sa_resolve, sadelay)
  let k = k + 1
end
let sa_resolve_ps = sa_resolve*1e12
echo "sa_resolve_ps = $&sa_resolve_ps"
echo "sa_errors = $&sa_errors"

* ---- offset bisection -----------------------------------------------------
* one decision a round: hold a pair differential on both pairs, run one clock
* cycle, read q before clk falls, halve the bracket; 12 rounds from +-20 mV
* leave 10 uV. The state lives in the const plot: vectors made by let belong
* to the current plot and vanish from view once the next tran starts.
setplot const
let low = -20e-3
let high = 20e-3
let threshold = $halfvdd
repeat 12
  let middle = (low + high)/2
  let plus = middle/2
  let minus = -middle/2
  alter vinputa dc = $&plus
  alter vinputb dc = $&minus
  alter vinputc dc = $&plus
  alter vinputd dc = $&minus
  alter vinputa pwl = [ 0 $&plus 1e-9 $&plus ]
  alter vinputb pwl = [ 0 $&minus 1e-9 $&minus ]
  alter vinputc pwl = [ 0 $&plus 1e-9 $&plus ]
  alter vinputd pwl = [ 0 $&minus 1e-9 $&minus ]
  tran 5p 2.6n
  let qend = v(q)[length(v(q)) - 1]
  set qstring = "$&qend"
  set roundplot = $curplot
  setplot const
  destroy $roundplot
  let qend = $qstring
  if qend gt threshold
    let high = middle
  else
    let low = middle
  end
end
let offset_mv = 1e3*(low + high)/2
let offset_clipped = (abs(offset_mv) gt 19.9)
echo "offset_mv = $&offset_mv"
echo "offset_clipped = $&offset_clipped"
.endc
.end
