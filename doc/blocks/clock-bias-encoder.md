# Clock buffer, bias mirror and encoder: design notes

## 1. Bias mirror (cells/bias.spice)

I_BIAS enters an nfet_01v8 diode of one tail unit (W=80 L=0.5, W/L 160). A
second tail unit with its gate on the diode node sinks about 20 uA from a
pfet_01v8 diode of one source unit (W=6 L=0.7), which sets VBP. VBN is joined
to the diode node by a res_high_po of w=2.85 l=20 (2.42 kohm at tt). It
carries no current, so VBN equals the diode gate at DC. With the ~44 pF of the
30 tail gates (each 4.25 units) it forms a pole near 1.5 MHz, which keeps the
preamp tails' clock kick off the node that also sets VBP. The cell draws
about 40 uA (I_BIAS plus the VBP branch).

The tail unit sits near weak inversion so that a tail keeps saturation down to
V_DS 0.07 V, which the t = 0 comparator's tail needs at fast/400 (doc/blocks/
comparator.md). The source halves (164/1.2) are not multiples of the VBP
diode's unit: their width was set from the run so that full scale is 800.0 mV
at tt (refnet, schematic), and full scale at slow and fast follows I_seg and
res_high_po per corner.

## 2. Clock buffer (cells/clkbuf.spice)

Four inverters (so clki is in phase with clk) with a taper of about 3.2.
clkd is one small inverter on the first stage's output, so the encoder's
bridge never loads clki. The sizes are listed below (W in um, L = 0.15 um).

| stage | nfet W / nf | pfet W / nf | drives |
|---|---|---|---|
| 1 | 2 / 1 | 5 / 1 | stage 2 and the clkd inverter |
| 2 | 5 / 1 | 14 / 2 | stage 3 |
| 3 | 16 / 2 | 48 / 4 | stage 4 |
| 4 | 40 / 4 | 160 / 16 | clki: 15 StrongARM clock inputs (15 fF each) and 60 fF wire estimate |
| clkd | 1 / 1 | 2.2 / 1 | 10 fF wire estimate and the encoder bridge |

The last stage's p/n ratio is 4 because the rising edge of clki is the
sampling edge. clki is one net on the schematic. The 5 ps skew budget between
comparators can only be shown on a drawn tree, with matched spines from the
last stage, so it is a layout item and is not measured here.

In the bench each StrongARM clock input is modelled by a tail switch
(nfet W=6.4) and four precharge devices (pfet W=6.4, nf=4). Their gate charge
over a 0-1.8 V step is 15.1 fF at tt.

## 3. Measured figures

All figures below are schematic, from `signoff sim signoff/adc.toml BENCH
--corner CORNER`; the bias rows with the 80/0.5 tail unit and the 164/1.2
source half of the second allocation.

| figure | clock_bias tt | clock_bias slow | clock_bias fast | unit |
|---|---|---|---|---|
| clki_rise_ps (10-90%) | 39.1 | 46.6 | 37.8 | ps |
| clki_fall_ps (90-10%) | 40.7 | 45.2 | 40.9 | ps |
| clk_to_clki_ps (mean of both edges, from the clk pin) | 186.6 | 249.8 | 157.7 | ps |
| clk_to_clkd_fall_ps | 98.2 | 137.5 | 77.5 | ps |
| clkbuf_ua (300 MHz, with its loads) | 442 | 376 | 533 | uA |
| vbn | 0.580 | 0.647 | 0.522 | V |
| vbp | 0.557 | 0.289 | 0.820 | V |
| tail_ua, V_DS 0.5 V (ratio to 85 uA) | 83.5 (0.983) | 82.1 (0.966) | 84.5 (0.994) | uA |
| tail_headroom_ua, V_DS 0.1 V | 71.5 (0.841) | 69.9 (0.823) | 72.4 (0.852) | uA |
| source_ua, V_SD 0.7 V (ratio to 256 uA) | 259.8 (1.015) | 246.4 (0.963) | 266.4 (1.040) | uA |
| source_headroom_ua, V_SD 0.4 V | 256.1 (1.000) | 243.1 (0.950) | 262.2 (1.024) | uA |

The encoder bench gives the same result at both corners it was run at.

| figure | encoder_cosim tt | encoder_cosim slow |
|---|---|---|
| failures | 0 | 0 |
| latency_cycles (from the falling-edge capture) | 2.546 | 2.546 |
| latency_sample_cycles (from the sampling rising edge) | 3.046 | 3.046 |

The 0.046 cycle (154 ps) over 2.5 and 3 is the bench's bridge and d_cosim
delays (10 ps, 100 ps, half of a 50 ps output edge) and the clock edge.

## 4. Encoder (rtl/encoder.sv)

The thermometer word is captured on the falling clk edge, retimed on the next
rising edge with no logic between, majority-corrected and turned into a
one-hot word in one full cycle, and encoded to binary into the output register
in the next. Every register has the asynchronous active-low reset, so a
reset of any length clears every word in flight (encoder_cosim's reset spans
one rising edge). The code changes on the third rising clk edge after the
comparators' sampling edge, 2.5 cycles after the capture. The OpenROAD flow
maps it to sky130_fd_sc_hd as 15 dfrtn_1 and 34 dfrtp_1 with 39 gates,
117 cells with the port buffers (19 buf_2, 2 buf_4 on rst_n) and a clock
tree of five clkbuf_4 (flow/config.mk sets CTS_BUF_LIST; the flow's own
choice was five clkbuf_16). Slack at slow and fast with the 5% derate:
+0.354 ns setup (slow), +0.274 ns hold (fast), no route violation (`make
flow`; +0.321 and +0.266 ns with the clkbuf_16 tree).

The code equals the number of ones after correction whenever the corrected
word is a thermometer. A single bubble or sparkle always gives one. Two
adjacent zeros inside the run of ones survive the 3-input majority, and the
one-hot to binary stage then returns the OR of both transition positions.
The encoder bench's reference model must use the same rule, or keep to
single-bubble words.

## 4a. Transistor netlist for the power row

`make encoder-netlist` writes build/encoder/encoder_routed.spice
(measure/encoder_netlist.py) from the flow's final results in build/flow:
the routed netlist 6_final.v (117 cells with the clock tree, its two load
cells and the port buffers), 6_final.def for the physical cells (48 well taps
and 311 fill cells, none with a device in the kit; no decap cell is placed,
and one would be instantiated on the supply) and 6_final.spef, OpenRCX's
extraction in the flow's final stage, whose total per net (271 fF over 131
nets) is lumped to ground. The subcircuit has 1,956 transistors.

The cells are not the kit's SPICE cells, which carry W and L alone: no
junction areas and none of the cell's own wiring. `make encoder-cells`
(measure/kit_cells.py, a prerequisite of encoder-netlist) extracts each cell
type that the routed netlist places from the kit's Magic layout,
capacitance only with coupling and no resistance, and checks each against
the kit's SPICE cell: the same ports (written in the kit's order) and the
same devices by model, W and L. With only its clock at 300 MHz, 1.8 V, tt,
27 C (D low, RESET_B high), dfrtp_1 takes 0.0441 pJ a cycle from its
extraction against 0.0408 pJ (rise plus fall at a 30 ps transition) from the
tt Liberty's CLK internal power, and 0.020 pJ from the kit's SPICE cell
(tests/test_kit_cells.py, which runs Magic and ngspice and holds it within
10%). The same routed encoder (every register on reset, clkbuf_16 tree)
read 0.90 mW with the kit's cells inside the converter and 1.70 mW with the
extracted cells in the deck of 4b; the flow's report_power gave 1.68 mW.

## 4b. The encoder's power deck

benches/enob.py runs the record with the encoder in d_cosim (no supply
current) for ENOB and the converter's power, then, at tt, encoder.sp: the
routed encoder as transistors alone on the converter's supply voltage.

- Thermometer pins: fifteen copies of the converter's SR latch (srlatch),
  each set or reset once a cycle as its StrongARM does, low from 0.35 ns
  after clk's rising edge (clki 0.19 ns, a decision about 0.15 ns later) to
  0.25 ns after the falling edge. The words are those of an ideal 4-bit flash
  on the record's sine (63 in 128, -1 dBFS, phase 10 degrees) at clk's rising
  edges.
- Clock: clkd of a copy of the converter's clock buffer (clkbuf) on the same
  50 ohm clock source as converter.inc; reset as converter.inc, released at
  5 ns.
- Pin charge: the latches and the buffer run on vpins, and a second set of
  them with no encoder on vpins_ref, on the same set and reset sources. The
  difference of the two supplies is what the encoder's pins draw.
- Window: 24 cycles from the rising edge of sample 4, when every register
  holds a word taken after reset. The deck's sample k is the record's
  sample k + shift, and the shift is the first whose window toggles the
  thermometer closest to the record's 128 read samples: 0.614 against 0.607
  toggles a bit a cycle (shift 23). The record's first 12 cycles after
  21 ns, the window of the deck this one replaces, toggle 0.50.
- Codes: samples 1 to 24 are read 3.5 cycles after their sampling edge and
  compared with the ideal codes; any mismatch, fewer than 24 codes, or a code
  bit that never moves fails the run with no figure.

The deck takes 11.5 minutes of ngspice on a loaded machine, most of it the
1,956 transistors with their extracted cells; ngspice's maximum step at
200 ps in place of 50 ps read the same power within 0.05% and saved only 10%.

## 4c. Power levers

The power row is judged at tt: power_mw = power_converter_mw (the record,
20.70 mW) + encoder_power_mw (4b). The encoder's flow variants below were
run with `bash flow/run.sh FOLDER` on rtl/encoder.sv or flow/config.mk as
named. The first two rows and the flow's own tree were also measured in the
deck of 4b (benches/enob.py's encoder deck by hand, on netlists written from
each folder with measure/kit_cells.py and measure/encoder_netlist.py); the
others have the flow's report_power alone. The clkbuf_2, binary-register and
port-buffer rows were run with the registers without reset of the second
row. The clock buffer's variants ran benches/clock_bias.sp on a scaled copy
of cells/clkbuf.spice under signoff's tt and slow headers (schematic).

With the thermometer held at code 8 (the same deck by hand, every sample's
level 0.5 LSB), the encoder takes 0.884 mW, 0.007 mW of it at its clock
pin: the clock tree and the 49 registers' clock alone (49 x 0.044 pJ at
300 MHz is 0.65 mW). The sine's data add 0.57 mW. A register costs about
18 uW of clock at tt, so the encoder's floor is set by its 49 registers.

| lever | saves at tt | costs | state |
|---|---|---|---|
| clock tree of clkbuf_4 in place of the flow's clkbuf_16 | 0.25 mW in the enob bench: 1.454 against 1.703 mW; flow 1.46 against 1.68 mW | none found: setup +0.354 ns, hold +0.274 ns | taken (flow/config.mk) |
| registers without reset: therm_rise and one_hot (30 of 49), with the clkbuf_4 tree | nothing: 1.474 mW in the deck (flow 1.48 mW) against 1.454 with every reset | a reset with one rising edge inside let a word through one_hot: encoder_cosim failures = 1 at tt | not taken |
| clock tree of clkbuf_2 | flow 1.44 mW | leaf skew: setup +0.111 ns at slow | not taken |
| binary word registered (4 flip-flops) in place of the one-hot word (15) | none: flow 1.58 mW, timing repair added 20 buf_4 and two bufinv_16 | setup -0.724 ns at slow: majority, one-hot and the OR tree in one cycle, or3 and or4 at 1.0-1.4 ns each at ss, 1.60 V, -40 C | not taken |
| no port buffers (DONT_BUFFER_PORTS=1) | none: flow 1.55 mW | antenna diodes placed, which measure/kit_cells.py does not read | not taken |
| clock buffer's last stage at 0.6 (24/96 um, nf 2/10) | 73.5 uA, 0.13 mW | clki 46.3 ps rise at tt; 60.1 ps rise and 56.7 ps fall at slow against 46.6 and 45.2 ps; ENOB, decisions and skew not run | not taken |
| clock buffer's stages 3 and 4 at 0.6 | 98.7 uA, 0.18 mW | clki 50.4/56.0 ps at tt, 63.2/61.1 ps at slow; as above | not taken |
| segment current, R_u re-centred for fs_tt | 0.4 mW is 3% of I_seg (refnet 14.98 mW) | 3% more R_u (a new bar length) and about 3% less tap bandwidth on a row already missed | estimate from doc/runs/block-power.txt, not run |
| preamp tails | 0.4 mW is a 9% cut of the tails (preamps 4.40 mW) | gain at fast (6.50 against 6) and bandwidth at slow (1249 against 1200 MHz) have 8% and 4% of margin | estimate, as above, not run |

## 5. Co-simulation

The library is built with Verilator through ngspice's vlnggen script:

```
make -C rtl
```

which runs, in build/rtl/,

```
HOME=build/rtl ngspice -- vlnggen --top-module encoder_cosim -Wall rtl/encoder_cosim.sv rtl/encoder.sv
mv build/rtl/.so build/rtl/encoder_cosim.so
```

(with absolute paths). d_cosim numbers a vector's bits from the MSB, so the
A-device's first input is rst_n, then clk, then therm[14] (comparator t = +7)
down to therm[0] (t = -7), and its outputs are d3, d2, d1, d0. The top level
uses these lines (qP7..qM7 are the SR latch outputs of comparators t = +7 down
to t = -7):

```
.model encoder_model      d_cosim(simulation="$ROOT/build/rtl/encoder_cosim.so" delay=100p)
.model encoder_bridge_in  adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model encoder_bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p)

abridge_encoder_in  [rst_n clkd qP7 qP6 qP5 qP4 qP3 qP2 qP1 q0 qM1 qM2 qM3 qM4 qM5 qM6 qM7]
+                   [rst_n_d clk_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+                   encoder_bridge_in
aencoder            [rst_n_d clk_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+                   [d3_d d2_d d1_d d0_d] encoder_model
abridge_encoder_out [d3_d d2_d d1_d d0_d] [d3 d2 d1 d0] encoder_bridge_out
```

## 6. Design failures

| what failed | cause | fix |
|---|---|---|
| vlnggen wrote its library as `.so` | the script takes the library name from a `.v` source and leaves it empty for `.sv` sources | the Makefile renames the one library it finds to build/rtl/encoder_cosim.so |
| Verilator stopped with BADVLTPRAGMA on the wrapper | a `//` comment that begins with the word "Verilator" is read as a pragma | comment reworded |
| scratch .op decks gave tail and source currents 6-7% away from the signoff runs | scratch decks ran without `set ngbehavior=hsa`, which signoff sets for SKY130 | every scratch folder gets a .spiceinit with that line |
| clki rise 66 ps at slow (first cut, last stage 28/64 um) | under-sized pfet, and the first StrongARM load model held only 9.5 fF instead of 15 fF | load model resized to 15.1 fF (measured), chain resized to the table in section 2: 46.6 ps at slow |
| tail_ua read 2272 uA in the first clock_bias run | the gate-load copies of the tails and sources shared the drain sources of the devices under test | load copies moved to their own drain sources |
| a `let vbn = ...` in the bench's control block replaced the node vector vbn | ngspice control vectors and node voltages share one name space | figures are computed into vectors of other names |

## 7. Open items

- Clock skew between comparators is not measured: clki is one schematic net,
  and the 5 ps budget waits for the drawn tree.
- The StrongARM clock load in the bench is a stand-in of 15.1 fF (12.8 um of
  gate). The current strongarm.spice puts 10 um of gate on clk (tail 6 um,
  four 1 um precharge devices), so the stand-in is on the heavy side. The
  bench should load clki with the real clock pins once that cell is final.
- Encoder words with two adjacent bubbles are encoded as the OR of two
  positions (section 4). The encoder bench's reference model must agree.
- At slow the source halves deliver 0.90-0.92 of 200 uA and the tails
  0.93-0.98 of 80 uA. This keeps the planned ratios but sets the
  per-corner full scale.
- clkd's falling edge (the encoder capture) comes 96 ps (tt) to 126 ps (slow)
  before clki's, so the SR latch outputs must settle within 1.57 ns of the
  rising clki edge at slow.
- The power row is missed at tt: 22.15 mW against 22 mW, the encoder
  1.454 mW of it (section 4c, doc/design-notes.md 5.4). The encoder's
  own levers are spent; the clock buffer's stages 3 and 4 at 0.6 save
  0.18 mW at the cost of 63 ps clki edges at slow, not yet run through the
  comparator, function and enob benches.
- The encoder deck's StrongARM decision time (0.35 ns after clk) and release
  (0.25 ns after the falling edge) are taken from the clock_bias and
  comparator figures at tt, not from a converter run.
