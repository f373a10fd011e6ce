# Reference network: design notes

## 1. Design

Each branch has eight segments in parallel. Segment k is a pfet_01v8_lvt
follower with its body on its source, k unit res_high_po resistors up to tap
k, and a current source of two halves (A, B) from VDD into the tap. In the
800 mV range both halves cross the chain. In the 400 mV range the steering
switch takes B into the follower's own source, so only A crosses the chain
while the follower keeps its current, g_m and V_SG in both ranges. B is never
opened and never sent to VSS, so VBP sees no step when RANGE changes. An
inverter inside the cell makes range_b for the tap switches. VBP is decoupled
by an inverted pfet_01v8.

The sizes of the second allocation are listed below. The reasons and the
hand calculation stand beside the devices in cells/refnet.spice.

| device | size | reason |
|---|---|---|
| follower | pfet_01v8_lvt 490/0.49, nf 56 (8.75 um fingers) | 240 um2 in the 9.79 mV um bin (0.63 mV); L at the top of the bin keeps V_SG at 0.34 V at fast for the preamp tails |
| unit resistor R_u | three res_high_po bars 5.73/3.58 in parallel | 92 ohm at tt with heads; a single bar would need l 0.34 um, under the kit's minimum, and would be head-dominated |
| source half A, B | pfet_01v8 164/1.2, nf 24 | 256 uA a half at tt; L for matching (0.39% of I), W for a full scale of 800 mV at tt |
| tap switch | pfet_01v8_lvt 10/0.35, nf 2, body on VDD | 0.12 V drop at slow/800; B keeps 136 mV of V_SD margin there |
| steering switch | pfet_01v8_lvt 10/0.35, nf 2 | B into the follower's source in the 400 mV range |
| VBP decoupling | pfet_01v8 4200/3, nf 420 (105 pF) | VBP ripple 0.40 mV at slow/800, where the clipping B halves kick it |
| RANGE inverter | 4/0.15 and 2/0.15 | |

Each segment carries 512 uA at tt/800, so the network takes 8.2 mA.

## 2. Threshold sigma

The thresholds row combines the taps with the comparators' offsets. The
network's share at slow/400 is broken down by device class in the table
below (DC sensitivity times each device's sigma, referred to the converter's
input, mV). Odd t use one tap pair twice; even t average two pairs.

| class | device sigma | t = +-7 | +-5 | +-1 | even t |
|---|---|---|---|---|---|
| followers | 9.79 mV um / sqrt(240 um2) = 0.63 mV | 0.94 | 0.94 | 0.94 | 0.66 |
| source A halves | 0.42 mV V_T, 0.39% of I_A | 0.91 | 0.83 | 0.74 | 0.53-0.62 |
| source B halves (steered) | 0.39% of I_B | 0.21 | 0.21 | 0.21 | 0.15 |
| unit resistors | 0.45 ohm a unit (three bars) | 0.32 | 0.32 | 0.32 | 0.23 |
| switches | 7.4 mV on the steering switch | 0.02 | 0.02 | 0.02 | 0.02 |
| refnet, raw | | 1.36 | 1.31 | 1.26 | 0.89-0.95 |
| refnet, against the sample's endpoint line | | 0 | 1.77 | 1.59 | 0.88-1.44 |

24 kit-mismatch samples of the network alone gave 0.86-1.79 mV against the
endpoint line, within 15% of the table (scratch decks with the sign-off corner
header, schematic). The comparator's share is 2.28 mV (doc/blocks/comparator.md).
The row's run is reported in the datasheet.

## 3. Layout

layout/refnet.tcl draws the cell with the kit's generators and straight wires.
From bottom to top it places the decoupling in three rows, the VDD and VBP
buses, the 34 source halves in one common-centroid row (each segment's A and B
mirrored about the centre, one dummy at each end), the switch pairs over the B
halves, a channel of RANGE, steering and tap lines, the resistor array (one
row a chain, every bar in one orientation, dummy bars at the row ends) and the
32 follower halves in the order P0..P7 N0..N7 | N7..N0 P7..P0, each in its own
n-well tied to its source. Taps leave on the left edge in tap order.

The follower tracks (m4 doubled by m5) are stacked as the follower pairs
nest. The innermost pair's track (N7) lies just under the follower row and the
outermost (P0) lowest, each on the top heads of its own chain's row, and every
chain starts at the array's middle column. A follower half therefore drops to
its own track past no other track, and only the thin tap, sense and steering
lines cross the tracks on their way down. With the tracks stacked by tap-line
length instead, the wide drops of one branch crossed the other branch's
tracks. That put 201 fF (mean) between each follower source and the opposite
branch, and the converter missed codes after overdrive. The nested stack has
61 fF (mean, merged extraction).

Every metal path in series with a tap is drawn so that its resistance stays
under 1% of R_u. The script computes each segment's sum and `make layout`
prints the worst (0.694 ohm at p1, against 0.92 ohm). The extraction holds
capacitance only, so the extracted DC taps equal the schematic's, and the
drawn network's rows that move are the AC ones.

The drawn block is 811.9 x 342.1 um (2.777e5 um2, `signoff run
signoff/refnet.toml`), with 17.8 pF of wiring capacitance in all. Each tap
from 1 to 7 carries 131-180 fF of it, and each follower source 413-750 fF,
most of it to fixed nodes (the follower's own n-well and drain bars, 190 fF
for N7). The plot below is drawn by `make layout-plot`.

![refnet layout](../plots/refnet_layout.png)

The converter benches simulate this extraction with each set of parallel
fingers merged into one device (layout/merge_parallel.py), which keeps every
extracted capacitor and the schematic's device sizes and brings the refnet
bench back to 3.5 minutes a corner.
