# Comparator: preamplifier, StrongARM and SR latch

## 1. Design

Each comparator is a four-input preamplifier, a StrongARM latch and a NAND SR
latch in series. The preamplifier has two nfet_01v8_lvt pairs, each on its own
80 uA tail, with their drains on one pair of res_high_po loads. The StrongARM
samples the preamplifier's output on the rising edge of clk, and two inverters
on each of its outputs drive the SR latch, which holds q through precharge.

The device sizes are listed in the following table.

| device | type | W / L (um) | reason |
|---|---|---|---|
| preamp inputs (4) | nfet_01v8_lvt | 16 / 0.35, nf=4 | 5.6 um2 for matching; gm/Id near 19 at 40 uA |
| preamp tails (2) | nfet_01v8 | 20 / 1, nf=2 | four tail units, 80 uA each |
| preamp loads (2) | res_high_po | 2.85 / 68.9 | 8.0 kohm with heads (115 ohm) |
| StrongARM inputs | nfet_01v8_lvt | 4 / 0.25 | low V_T for a 0.87 V input common mode at slow |
| StrongARM tail | nfet_01v8 | 6 / 0.15 | |
| StrongARM latch | nfet / pfet_01v8 | 1.5 / 0.15, 2 / 0.15 | |
| precharge (4) | pfet_01v8 | 1 / 0.15 | |
| output inverters (2 a side) | nfet / pfet_01v8 | 1 / 0.15, 2 / 0.15 | |
| SR latch NAND | nfet / pfet_01v8 | 2 / 0.15, 1 / 0.15 | series nfets doubled |

The wire estimates in the comparator are 2 fF on each preamplifier output,
1 fF on each StrongARM output and 2 fF on q and on qb. The bench adds 10 fF
on q for the route to the encoder.

## 2. Measured figures

All figures below are from benches/comparator.sp on the schematic, with the
bias cell fed 20 uA and the pins at V_CM_dec = 1.10 V through 500 ohm. The
pair differential is a - b = c - d, applied to both pairs at once.

| figure | tt | slow | fast |
|---|---|---|---|
| preamp_gain (one pair, differential) | 5.07 | 6.06 | 4.16 |
| preamp_bw_mhz (loaded by the StrongARM in precharge) | 718 | 621 | 873 |
| cin_ff (per input, balanced pair, 100 MHz) | 33.0 | 35.2 | 31.0 |
| resolve_ps (clk edge to q at vdd/2, +-1 mV) | 308 | 526 | 238 |
| decision_errors (8 cases) | 0 | 0 | 0 |
| i_comparator_ua (300 MHz) | 199 | 196 | 204 |
| tail_vds_v | 0.443 | 0.384 | 0.494 |
| preamp_out_cm_v | 1.135 | 0.871 | 1.402 |
| offset_mv (bisection, no mismatch) | 0.005 | 0.005 | -0.005 |

The slow corner's headroom was read from an .op of the same deck (schematic).
The lvt input's V_T is 0.68 V with its source at 0.39 V, V_GS is 0.71 V and the
tail's V_DSsat is 0.14 V. The preamplifier's floor, V_GS + V_DSsat(tail), is
therefore about 0.85 V, not 0.62 V. It still leaves 0.25 V of margin below the
1.10-1.13 V decision level.

With the kit's mismatch switched on in a copy of the slow deck, the bisection
gave these offsets (pair differential, mV) for seeds 1 to 9: 1.43, 1.73, -0.19,
-2.71, -2.50, -3.79, 4.32, 0.22, 0.17. Their rms is 2.4 mV, against about
1.7 mV estimated from the kit's coefficients. The breakdown between the
preamplifier, its loads and the StrongARM has not been run yet. Seed 7 was
checked in a separate run: at a pair differential of 4.27 mV q stays 0, and at 4.37 mV
it goes to 1.

## 3. Offset bisection

The bench's last section is a clocked bisection of the offset. Each round
holds one pair differential, runs one clock cycle (tran 5p 2.6n, rising edge
at 1.025 ns), reads q at the end and halves the bracket. Twelve rounds from
+-20 mV leave 10 uV. One round of one comparator takes about 0.17 s (slow
corner, one thread). The whole bench takes about 6 s.

The loop must be written with these ngspice rules in mind:

- `>` and `<` in `if`, `while` and `let` are taken as output and input
  redirects. Use `gt`, `lt`, `ge`, `le`, `eq`. A stray `>` wrote a file named
  `half)` into the run folder.
- Vectors made by `let` belong to the current plot. After the next `tran` they
  are no longer visible, so a vector from the `op` plot is not seen in the
  `tran` plot. Keep the state in the const plot (`setplot const` before the
  first `let`), and carry values out of a `tran` plot in a `set` variable:
  `set qstring = "$&qend"`, then `setplot const`, then `let qend = $qstring`.
- `let const.x = ...` does not create a vector in the const plot, and
  `tran1.v(q)` cannot be read once another plot is current.
- `$&x[1]` does not substitute an element. Copy it to a scalar first.
- `$&x` substitutes six significant digits. Alter the small differential
  source, never an absolute level (1.1000051 becomes 1.10001).
- `vector(n)` is 0, 1, ..., n-1, not zeros. Use `vector(n)*0` or `unitvec(n)`.
- A pwl source uses its dc value for the operating point. Alter both:
  `alter vinputa dc = $&plus` and `alter vinputa pwl = [ 0 $&plus 1e-9 $&plus ]`.
- `destroy $roundplot` after each round keeps memory flat over many rounds.
- A failed `meas` keeps the old value, and the sign-off tool voids a run in
  which a failed measure feeds other lines. The delay measure therefore runs
  on a copy of q whose last point is flipped, so it always finds a crossing,
  and a missing edge reads as a late one.

For 15 comparators in one transient, the state becomes vectors in the const
plot, and the names are built with `$&k`. The form below was run on a
resistive stand-in with two known thresholds (3.3 mV and -7.7 mV), and it
returned 3.296 mV and -7.700 mV.

```
setplot const
let count = 15
let low = unitvec(count)*(-20e-3)
let high = unitvec(count)*20e-3
repeat 12
  let k = 0
  while k lt count
    let middle = (low[k] + high[k])/2
    alter vsrc$&k dc = $&middle
    alter vsrc$&k pwl = [ 0 $&middle 1e-9 $&middle ]
    let k = k + 1
  end
  tran 5p 2.6n
  let qround = vector(count)*0
  let k = 0
  while k lt count
    let qround[k] = v(q$&k)[length(time) - 1] gt threshold
    let k = k + 1
  end
  set qlist = ( $&qround )
  set roundplot = $curplot
  setplot const
  destroy $roundplot
  compose decisions values $qlist
  let k = 0
  while k lt count
    let middle = (low[k] + high[k])/2
    if decisions[k] gt 0.5
      let high[k] = middle
    else
      let low[k] = middle
    end
    let k = k + 1
  end
end
let offset = (low + high)/2
```

Two more rules apply to this form. The list in `set qlist = ( $&qround )` must
hold 0 and 1 only, because `compose` reads "0.005 -0.005" as one difference and
returns a scalar. Also, the vector filled in the tran plot must not share its
name with a vector in the const plot (`qround` and `decisions` here).

## 4. Design failures

- **StrongARM decided the previous cycle's value.** The SR latch's NAND gates
  loaded the StrongARM's two outputs unequally, depending on the stored state.
  With 12 mV at the StrongARM's input, a +1 mV input after a -1 mV one still
  gave q = 0 (tt). Two inverters were added on each StrongARM output, so both
  latch nodes see the same load in every state.
- **No recovery from overdrive within 1 ns.** With the input step placed 1 ns
  before the rising edge, a -1 mV decision after +100 mV went wrong. The
  preamplifier's time constant is about 250 ps, and it needs 4-5 of them to
  come back from saturation. The bench now changes the input 0.25 period after
  the rising edge, so 2.5 ns are left before the next decision.
- **Wrong decisions at slow with 10 kohm loads.** With 10 kohm loads the
  preamplifier's output common mode was 0.69 V at slow. The StrongARM's inputs
  (lvt, W/L 2/0.5) then resolved too slowly, and 4 of 8 decisions were wrong.
  The loads were cut to 8.0 kohm (0.87 V at slow) and the StrongARM inputs
  changed to W/L 4/0.25 (same area, lower V_T), with a wider tail and latch.
  resolve_ps at slow went from 748 (8 kohm, old inputs) to 526.

## 5. Open problems

- **Gain and bandwidth together are out of reach with these loads.** Gain 6
  and 1.2 GHz need a gain-bandwidth of 7.2 GHz, but about 4.3 GHz is reached.
  The 2.85 um res_high_po loads put 1.33 fF per kohm on each output (0.106
  fF/um2, area proportional to w^2 R). At 8 kohm that is 10.5 fF, about half of
  the output node's capacitance. The input devices' C_gd and the StrongARM's
  gate add the rest. The first cut meets neither budget at tt (5.07 and
  718 MHz), and at slow it has gain 6.06 but 621 MHz. Narrower loads (w = 1.41
  um cuts the load capacitance by 4) or PMOS bleed currents from a VBN mirror
  (gain without the output common-mode drop) are the two ways found. Both
  depart from the planned sizes.
- The signal drives both pairs, so the StrongARM's offset (about 5.5 mV sigma,
  1 um2) reaches the taps divided by 2 G = 10 at tt, or about 0.55 mV.
- The offset sigma in the mismatch run (2.4 mV rms, 9 seeds) is higher than
  the hand estimate, and its breakdown is still to be run.
- The floor is about 0.85 V at slow, above the planned 0.62 V, because of the
  lvt input's body effect (see section 2).
- The input capacitance is 33-35 fF per input, within the 40 fF budget.
- At fast the gain is only 4.16 (res low, 85 C), so the StrongARM's offset
  counts most there.
- The bench has been run once at each corner, and in a copy of the deck with mismatch at
  slow. It has not been run with the sign-off tool's own mismatch samples.

## 6. Second cut

### 6.1 Design

The first cut's gain-bandwidth product was 3.6-3.8 GHz at every corner. At
tt, 8 kohm and 718 MHz put 32.5 fF on each preamplifier output. Of this,
10.7 fF came from the 2.85 um loads, about 18 fF from the drains and gate
overlaps of the two input devices, 1.4 fF from the StrongARM gate and 2 fF
from the wire. The two budgets bind at opposite corners, because the gain is
lowest at fast and the bandwidth lowest at slow. The gain at slow is about
1.6 times the gain at fast (res_high_po spread and gm/Id against
temperature), so the product has to reach about 6 x 1.2 GHz x 1.6 = 11.5 GHz
at slow. The first cut reached about a third of that.

The second cut keeps the four nfet_01v8_lvt inputs, the two 80 uA tails and
the res_high_po loads, and makes these changes:

- A cascode (nfet_01v8_lvt, W/L 3/0.15, gate on vdd) sits between each
  pair of input drains and its output. The inputs' 12 fF each now loads a
  low-impedance node, and each output sees one 1.5 um drain strip.
- A 20 kohm res_high_po bleed runs from vdd to each cascode's source. It
  sees the cascode's V_GS whatever the supply, so it takes about 41 uA of
  each side's 83 uA at every corner. The loads carry 41-44 uA, so they can
  be 12.5 kohm with the outputs at 1.02 V at slow.
- The loads are w = 0.69 um (1.0 fF each, heads 409 ohm included).
- The inputs are W/L 18/0.3 (5.4 um2), which gives more gm than 16/0.35 now
  that their drain capacitance is off the output.
- The StrongARM has its inputs at W/L 4/0.15, a 2 um tail, 1 um latch
  pfets and skewed output buffers (table below).

Nothing in the preamplifier needs a bias line besides VBN, so the port order
is unchanged. The cascode gate is a supply rail and the bleed is a resistor,
so there is no feedback loop and no self-biased branch. Every current is set
by the tails from VBN and by the bleed resistors. The bleeds take their
current out of the tails and add no supply current.

The changed device sizes are listed below.

| device | type | W / L (um) | reason |
|---|---|---|---|
| preamp inputs (4) | nfet_01v8_lvt | 18 / 0.3, nf=4 | 5.4 um2 for matching, gm/Id 19 at 40 uA (tt) |
| preamp cascodes (2) | nfet_01v8_lvt | 3 / 0.15, nf=2 | gate on vdd, one 1.5 um drain strip on the output |
| preamp bleeds (2) | res_high_po | 0.69 / 41.29 | 20 kohm, about 41 uA at every corner |
| preamp loads (2) | res_high_po | 0.69 / 25.39 | 12.5 kohm with heads, 1.0 fF |
| StrongARM inputs | nfet_01v8_lvt | 4 / 0.15 | 0.9 fF gate load in precharge |
| StrongARM tail | nfet_01v8 | 2 / 0.15 | a weak tail resolves 1 mV sooner |
| StrongARM latch | nfet / pfet_01v8 | 1.5 / 0.15, 1 / 0.15 | weak pfets load the latch nodes less |
| first buffer (a side) | nfet / pfet_01v8 | 0.42 / 0.15, 1 / 0.15 | switches early on the falling latch node |
| second buffer (a side) | nfet / pfet_01v8 | 1 / 0.15, 0.5 / 0.15 | pulls the output low early |

### 6.2 How the fix was chosen

The candidates were compared in a scratch deck of the preamplifier loaded by
the StrongARM (schematic, .ac). The figure of merit is F = (gain at fast x
bandwidth at slow) / (6 x 1.2 GHz). The loads can trade gain for bandwidth
only when F >= 1, so F is read before the load value is set.

| variant | slow gain / MHz | fast gain / MHz | F |
|---|---|---|---|
| first cut, 8 kohm at w 2.85 | 6.07 / 630 | 4.18 / 870 | 0.37 |
| 8 kohm at w 1.41 | 6.05 / 850 | 4.20 / 1120 | 0.50 |
| 8 kohm at w 0.69 | 6.02 / 940 | 4.23 / 1200 | 0.55 |
| w 0.69, new StrongARM | 6.02 / 960 | 4.23 / 1240 | 0.57 |
| plus cascodes, inputs 18/0.3 | 7.37 / 1700 | 4.77 / 1890 | 1.13 |
| plus 20 kohm bleeds, 12.5 kohm loads | 10.58 / 1280 | 6.44 / 1540 | 1.14 |

Narrower loads alone reach only half the product that is needed, because
the input devices' drains are then most of the output capacitance. The
cascodes bring F above 1. Without the bleeds, however, raising the loads
beyond 8 kohm pulls the outputs below what the StrongARM and the cascodes
need at slow (0.88 V at 8 kohm).

With 10 kohm loads and 30 kohm bleeds, cascodes of W/L 3/0.15 (nf=2) gave
F = 1.17, 2/0.15 gave 1.15 and 2.5/0.15 gave 1.14. At the final loads,
3/0.25 gave 1.15 against 1.145 for 3/0.15, with more gain at fast and less
bandwidth at slow, and 3/0.35 gave 1.08. With the first cut's StrongARM,
inputs of 16/0.35 gave 1.10, 11/0.5 gave 0.98 and 8/0.7 gave 0.81, so
longer inputs lose more gm than they save in capacitance. With the new
StrongARM, 18/0.3 and 20/0.28 gave 1.17 and 16/0.35 gave 1.155. The loads
were set to 12.5 kohm so that the fast gain and the slow bandwidth have
about the same margin.

PMOS bleed currents on VBP were not used. The preamplifier has no VBP pin in
the fixed port order. A local VBN-to-PMOS mirror would cost a 10-20 uA
reference branch in each preamplifier (6-12% of its current), and it would
put its drain capacitance on the output. That variant was not simulated.

### 6.3 Measured figures

All figures below are from benches/comparator.sp on the schematic, run with
the sign-off tool one corner at a time. sa_resolve_ps is new. It is the
StrongARM alone, loaded by an SR latch and the comparator's wire estimates,
with 1 mV differential at the preamplifier's output common mode through 50
ohm a pin. The figure is the worst of eight cycles of alternating sign, from
clk rising to the falling output at vdd/2. cascode_vds_v is the output common
mode minus the cascode's source.

| figure | budget | tt | slow | fast |
|---|---|---|---|---|
| preamp_gain | >= 6 | 8.27 | 10.52 | 6.40 |
| preamp_bw_mhz | >= 1200 | 1394 | 1278 | 1541 |
| cin_ff | <= 40 | 26.7 | 27.2 | 26.5 |
| preamp_out_cm_v | >= 0.85 at slow | 1.272 | 1.022 | 1.525 |
| cascode_vds_v | | 0.291 | 0.295 | 0.279 |
| tail_vds_v | | 0.445 | 0.384 | 0.498 |
| sa_resolve_ps (1 mV, StrongARM alone) | <= 500 at slow | 209 | 460 | 147 |
| sa_errors | 0 | 0 | 0 | 0 |
| resolve_ps (comparator, clk to q, +-1 mV) | | 283 | 437 | 219 |
| decision_errors (8 cases) | 0 | 0 | 0 | 0 |
| i_comparator_ua (300 MHz) | | 192.3 | 191.8 | 194.1 |
| offset_mv (bisection, no mismatch) | | -0.005 | 0.005 | 0.005 |

The input capacitance fell from 31-35 fF to 26.5-27.2 fF, because the
cascodes remove the Miller part of the inputs' gate-drain capacitance. The
comparator's current fell by about 7 uA because of the smaller StrongARM
tail. In the scratch deck the first cut's StrongARM alone took 668 ps at
slow under the same stimulus.

The headroom at slow was read from an .op of the same circuit (schematic).
The input drains sit at 0.73 V and the inputs' V_T is 0.69 V, so the inputs
stay saturated up to about 1.42 V, 0.3 V above the decision level. The
inputs keep 0.34 V of V_DS, and the cascodes keep 0.28-0.30 V against a
V_DSsat of 0.10-0.14 V at the three corners.

### 6.4 Offset

The offset estimates below come from the kit's coefficients, referred to the
pair differential at tt.

| source | sigma (mV) | basis |
|---|---|---|
| input devices, 5.4 um2 | 2.35 | 5.46 mV um per device |
| cascodes, 0.45 um2 | 0.49 | 10 mV on one cascode gate moves the output by 7.1 mV (.op) |
| loads | 0.23 | body 0.49%, heads 28 ohm, 42 uA |
| bleeds | 0.18 | 0.40% each, 41 uA |
| preamplifier total | 2.42 | budget 2.6 |
| StrongARM inputs, 10 mV / (2 x gain) | 0.60 (0.48 slow, 0.78 fast) | budget 0.9 |

The cascode's V_T mismatch shifts the bleed current. At 0.5 mV it is the
largest term after the inputs. A cascode of W/L 3/0.25 would bring it to
0.38 mV at about the same F.

With the kit's mismatch switched on in a copy of the slow deck, the
bisection gave these offsets (pair differential, mV) for seeds 1 to 9: 0.17,
3.38, -0.19, -1.15, -4.15, -3.03, 4.84, -1.17, 1.77. Their rms is 2.7 mV,
against 2.5 mV estimated at slow and 2.4 mV for the first cut's nine seeds.
Nine samples leave about 24% uncertainty on an rms. The same runs show 4-5
decision errors and sa_resolve_ps = 1666 (a missing edge), because the
bench's +-1 mV cases are smaller than the offset once mismatch is on. The
bench's pass criteria hold only for the nominal circuit.

### 6.5 Design failures

- **Cascodes without bleeds collapsed at 12 kohm.** At slow the outputs fell
  to 0.51 V, and the cascodes and inputs went into triode (gain 1.1-3.2). The
  bleed resistors now carry about half of each side's current, so the loads
  carry less and the outputs stay at 1.02 V.
- **Too little bleed cost bandwidth.** With 30 kohm bleeds and 11.8 kohm
  loads the outputs sat at 0.89 V at slow. The cascodes kept only 0.19 V of
  V_DS, and the slow bandwidth fell to 1.20 GHz. 20 kohm bleeds gave 0.29 V
  and 1.36 GHz at the same load.
- **A cascode size stopped ngspice at fast.** nfet_01v8_lvt W/L 4/0.15 with
  nf=2 (2 um fingers) runs at slow but ends the ff run with a fatal BSIM4
  parameter-check error. W/L 3/0.15, nf=2 runs at all three corners.
- **A wider StrongARM input slowed the preamplifier.** At W/L 8/0.15 the
  StrongARM alone resolved 1 mV in 380 ps at slow, but the preamplifier's
  slow bandwidth fell from 1.28 to 1.00 GHz. The inputs stayed at W = 4. The
  latch was sped up instead with the smaller tail (6 um: 528 ps, 2 um:
  462 ps), 1 um latch pfets (2 um: 510 ps) and skewed buffers (unskewed:
  530 ps).
- **The first cut's StrongARM missed its own budget.** It resolved 1 mV in
  668 ps at slow. The changes in the item above bring it to 460 ps.

### 6.6 Open problems

- The margins are thin. The gain is 6.40 at fast (7%) and the bandwidth is
  1278 MHz at slow (6.5%). sa_resolve_ps at slow is 460 ps (8%).
- The gain's spread between slow and fast is 1.64, which costs most of the
  product. No change here reduces it.
- The nine-seed mismatch rms (2.7 mV) is above the first cut's (2.4 mV). A
  100-sample run and a per-device breakdown have not been run.
- The cascode gates are on vdd, so supply steps move the input drains one
  for one. Only the common mode is affected, but the whole converter's
  supply rejection has not been checked.
- Recovery from overdrive was checked only with the bench's +-100 mV cases,
  which pass at every corner. At +100 mV (slow, .op) the low output sits at
  0.48 V with its cascode and inputs in triode (source node 0.44 V). The off
  side's inputs carry its bleed current, so its cascode is nearly off, its
  output is at vdd and its source node rises from 0.73 to 0.95 V. The whole
  converter's overdrive pattern has not been run on this cut.
- Scratch decks written from the same model files give figures about
  0.7% away from the sign-off tool's (gain 8.33 against 8.27 at tt). The
  cause was not found. Every figure in 6.3 is the tool's.
