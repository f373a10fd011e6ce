# Reference network: design notes

## 1. Design

Each branch has eight segments in parallel. Segment k is a pfet_01v8_lvt
follower with its body on its source, k unit resistors up to tap k, and a
source of two halves (A, B) from VDD into the tap. RANGE low steers every B
half to VSS through a second lvt switch, so the half stays in saturation and
VBP sees no step. An inverter inside the cell makes range_b for the tap
switches. VBP is decoupled by an inverted pfet_01v8.

The sizes chosen are listed below.

| device | size | reason |
|---|---|---|
| follower | pfet_01v8_lvt 224/0.45, nf 28 | W*L = 101 um2 (0.58 mV sigma). L 0.45 instead of 0.35 lifts V_SG at fast from 0.24 V to 0.36 V (see 3.4) |
| follower n-well | kit n-well diode, 325 um2, 86 um | layout estimate of the follower's own well, on the follower's source |
| unit resistor R_u | res_high_po w 5.73, l 0.765 | 116 ohm with heads at tt (see 3.1) |
| source half A, B | pfet_01v8 60/0.7, nf 10 | ten fingers of the 6/0.7 bias unit, drain strips inside |
| tap switch | pfet_01v8_lvt 10/0.35, body on VDD | 148 mV drop at slow/800 (P7 at its decision), about 15 fF on the tap |
| steering switch | pfet_01v8_lvt 10/0.35 | holds the B drain near 1.0 V at slow, B stays saturated |
| VBP decoupling | pfet_01v8 600/3, nf 60 | about 15 pF, sized from the slow/800 transient (see 3.5) |
| wire estimates | 12 fF a tap, 50 fF on VBP, 20 fF on range_b | |

## 2. Measured figures

All figures below are from the schematic. Rows marked "signoff" come from
`signoff sim signoff/adc.toml refnet` on the final cell. Rows marked
"scratch" come from the same deck under raw ngspice with the kit's corner
sections written out the way signoff writes them (slow: ss, res and cap high).

This table gives the .op figures.

| figure | tt, 800 mV (signoff) | slow, 400 mV (signoff) | slow, 800 mV (scratch) | fast, 800 mV (scratch) |
|---|---|---|---|---|
| follower V_SG, P7 | 0.534 V | 0.677 V | | 0.361 V |
| V_dec | 0.891 V | 0.960 V | 1.083 V | 0.703 V |
| mean tap step | 44.33 mV | 23.61 mV | | |
| follower gain | 0.938 | 0.948 | | 0.933 |
| LSB | 47.25 mV | 24.91 mV | 48.27 mV | 42.97 mV |
| fs_mv | 756.1 | 398.6 | 772.3 | 687.5 |
| step_err_max_lsb | 0.015 | 0.0105 | 0.045 | 0.009 |
| V_SD of A half, P7 at its decision | 0.908 V | 0.659 V | 0.535 V | |
| V_SD of B half, P7 at its decision | 0.701 V | 0.612 V (steered) | 0.387 V | |
| source V_ov | 0.230 V | 0.204 V | V_dsat 0.202 V | |
| vds_margin_min_mv (V_SD - V_dsat, all halves) | 465 | 407 | 185 (P7) | |
| preamp tail node, comparator t = 0 | | | | 0.184 V |

This table gives the .ac and transient figures.

| figure | tt, 800 mV (signoff) | slow, 400 mV (signoff) | slow, 800 mV (scratch) |
|---|---|---|---|
| bw_worst_mhz | 479.3 | 438.9 | |
| delay_spread_ps | 12.77 | 11.33 | |
| vbp_ripple_mv | 0.114 | 0.021 (7.5 pF decoupling) | 0.30 (15 pF), 0.43 (7.5 pF) |

The slow/400 run used the 7.5 pF decoupling that was in the cell before the
change in 3.5. Only the transient depends on it.

The network alone, with no comparators and no extra load on tap 7, has a
tap-7 pole of 1.32 GHz at tt/800 and 1.57 GHz at slow/400 (scratch, follower
L 0.35; the L 0.45 follower adds about 10% to 1/g_m).

The preamp input, biased at V_dec = 0.89 V with equal and opposite drive on
(a, c) and (b, d), presents 48 fF at 100 MHz and 47 fF at 550 MHz per gate
(tt, scratch). Driven on one input alone it presents 27 fF. At V_dec = 0.77 V
it presented 71 fF, because its tails were near triode.

## 3. Design failures

### 3.1 R_u of 116 ohm cannot be drawn at w = 2.85 um
A res_high_po unit of w 2.85 um measures 183 ohm at l 0.35 um, its shortest
length. Its two heads alone are about 115 ohm. The unit is drawn at the
kit's next width, 5.73 um, with l 0.765 um for 116 ohm at tt. Head mismatch
also drops, because it scales as 1/sqrt(w).

### 3.2 Segment current 8% low
With the halves drawn as four 15 um fingers, I_seg was 367 uA. The 15 um
fingers fall in another model bin than the 6 um fingers of the bias diode.
The halves are now ten 6/0.7 fingers, the bias unit itself, and give 382 uA.
The remaining 5% comes from channel-length modulation, since the halves run at
V_SD near 1.0 V against the diode's 1.24 V. The full scale comes from each
corner's own run, so no change was made for it.

### 3.3 Bench control lines
The first bench version stopped on three ngspice rules. max() with one
argument does not exist (vecmax is used). Vectors made with let are lost when
the next analysis opens a new plot (running figures are kept in shell
variables). A variable followed by a dot or a bracket is read as part of the
name (the device path is held in a variable that holds its own suffix).

### 3.4 Follower V_SG too low at fast
With L 0.35 the follower's V_SG was 0.24 V at fast, so V_dec was 0.58 V and
the preamp tail of comparator t = 0 sat at 95 mV, in triode. The follower
now uses L 0.45 at the same W*L. V_SG at fast is 0.36 V and the tail node is
at 184 mV. 1/g_m rises from 226 to 254 ohm at tt. The bandwidth rose anyway
(467 to 479 MHz at tt/800, 343 to 439 MHz at slow/400), because the preamp's
input capacitance falls when its tail is saturated.

### 3.5 VBP ripple margin lost with the higher V_dec
With L 0.45, P7 and its B half clip harder at slow/800, and the ripple with
7.5 pF of decoupling rose from 0.19 mV to 0.43 mV (limit 0.5 mV). The
decoupling was doubled to 15 pF (1800 um2), which gives 0.30 mV.

## 4. Open problems

### 4.1 Bandwidth row missed
bw_worst_mhz is 479 MHz at tt/800 and 439 MHz at slow/400, against 600 MHz
on the extraction and the 760 MHz schematic target. The taps are loaded by
four preamp gates of about 48 fF each at balance, about 190 fF in all,
against the 4 x 25 fF that 760 MHz at slow/400 leaves once the network's own
capacitance is counted. The network cannot make up the difference: even with
no capacitance of its own, 1.24 kohm driving 190 fF gives 675 MHz at
slow/400.

### 4.2 Resistance budget missed
7 R_u + 1/g_m is 812 + 254 = 1.07 kohm at tt/800 (budget 1.0 kohm) and
7 x 128 + 342 = 1.24 kohm at slow/400 (budget 1.16 kohm). The lvt follower
at 400 uA is near weak inversion, so a wider device buys little g_m (W 420 at
L 0.35 gives 206 ohm) and adds well capacitance on its source.

### 4.3 Delay spread
delay_spread_ps is 12.8 ps at tt/800 and 11.3 ps at slow/400, against the
6 ps share for tap delay. The spread alternates between odd and even
comparators (190-194 ps against 198-202 ps at tt/800), and its sign flipped
with the preamp's bias point in 3.4. It follows the preamps' input
capacitance, which depends on how far each pair is from balance. With a
linear load in place of the preamps the network's own spread is 0.3 ps.

### 4.4 Source V_ov and mismatch
The bias plan sets the source unit at 6/0.7 and 20 uA, which gives
V_ov 0.23 V at tt and 0.20 V at slow, below the 0.25-0.3 V of the plan. An A
half then has a current sigma of 2/V_ov x 0.90 mV = 0.9%, which is 1.5 mV at
tap 7 at slow/400, against the 1.2 mV budget. A unit of 6/1.0 (same ratio,
ten units a half) would give V_ov near 0.24 V and W*L 60 um2, about 1.1 mV,
with the same drain capacitance. The source drains with the tap switch put
about 45 fF on a tap at the 800 mV range, over the 35 fF budget.

### 4.5 Proposed change to the RANGE steering
Steering each B half into its own follower's source node instead of VSS
keeps the follower at the full segment current at the 400 mV range. The
power is unchanged, B is still never opened, and only A's current crosses
R_k, so the tap step halves as before. In a scratch run (follower L 0.35) the
slow/400 bandwidth rose from 343 to 404 MHz, and the network's own tap-7 pole
from 1.52 to 2.04 GHz. It is not in the cell yet, because the plan steers the B halves to VSS.

### 4.6 Notes for the top level and the bench
- The top level's 60 fF VBP wire estimate stands for the route from the bias
  cell, and refnet's own 50 fF for the line along the source array.
- The bench reads each source's vth and vdsat by device name. Once refnet has
  a layout the bench needs `--schematic`, or these lines must go.
- `signoff sim` without `--at` runs both ranges at once. Use
  `--at range_mv=800` to keep to one run.
