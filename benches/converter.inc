* ---------------------------------------------------------------------------
* converter.inc  whole-converter test fixture
* ---------------------------------------------------------------------------
* The converter with its bench drivers. Inputs are 50 ohm sources around V_CM,
* differential level v(shape) LSB times v(lsb) volts, plus v(offset) volts for
* the gain operating points. The clock's rising edges lie at 1 ns + n/300 MHz.

.include $ROOT/cells/comparator.spice
.include $ROOT/cells/bank.spice
.include $ROOT/cells/adc.spice

.param range_mv = 800
.param vcm      = 0.20
.param period   = {1/300e6}
.param range_v  = {range_mv > 600 ? vdd : 0}

* ---- supply and bias ---------------------------------------------------------
vsupply vdd 0 {vdd}
ibias   vdd ibias 20u

* ---- converter ---------------------------------------------------------------
xadc inp inn clk rst_n range ibias d0 d1 d2 d3 vdd 0 adc
cload0 d0 0 10f
cload1 d1 0 10f
cload2 d2 0 10f
cload3 d3 0 10f

* ---- digital pins --------------------------------------------------------------
vrange range_source 0 {range_v}
rrange range_source range 50
vreset reset_source 0 pwl(0 0 5n 0 5.05n {vdd})
rreset reset_source rst_n 50
vclock clock_source 0 pulse(0 {vdd} {1n - 25p} 50p 50p {period/2 - 50p} {period})
rclock clock_source clk 50

* ---- analog inputs -----------------------------------------------------------
vlsb    lsb    0 dc 0.05
voffset offset 0 dc 0
bplus  plus_source  0 v = {vcm} + 0.5*(v(shape)*v(lsb) + v(offset))
bminus minus_source 0 v = {vcm} - 0.5*(v(shape)*v(lsb) + v(offset))
rplus  plus_source  inp 50
rminus minus_source inn 50
