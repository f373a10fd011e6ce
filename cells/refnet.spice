* ---------------------------------------------------------------------------
* refnet.spice  segmented parallel follower reference network
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* hand calculation (numbers from the refnet bench .op unless marked)
* ---------------------------------------------------------------------------
* segment   I_seg = 2 x 246 uA at tt/800 (source halves 164/1.2 at the bias
*           unit's V_SG, unit 6.4/0.7); 16 x 492 uA = 7.87 mA, 14.2 mW. The
*           5.5% below the second allocation's 2 x 260 uA (unit 6/0.7, bars
*           l 3.58) pays for the encoder's extracted cells in the power row;
*           R_u rose 5.8% with it, so FS holds at tt
* (the figures below were taken at 2 x 256 uA and R_u 92 ohm)
* follower  490/0.49 at 512 uA: V_SG 0.52 V tt, 0.72 V slow, 0.34 V fast;
*           1/g_m 140 ohm slow (g_m/I 14); body on source, and B steered into
*           the source, so RANGE leaves I_f, g_m and V_SG unchanged.
*           896/0.45 (4x) gave 0.26 V at fast: V_dec 0.53 V at fast/400 and
*           57 mV on the t = 0 preamp tail; 490/0.49 lifts that by 79 mV
* R_u       3 bars 5.73/3.86 in parallel, 292 ohm each with 59 ohm of heads:
*           97 ohm tt; one such bar alone would need l 0.36 < 0.5
* full      FS = 16 I R_u / A_f = 16 x 47.0 mV / 0.951 = 791 mV at tt/800,
* scale     FS at 400 mV follows from I_A alone (B's V_SD differs by range);
*           slow +9% (res_high_po TC), fast -12%
* V_dec     V_CM + V_SG + 3.5 steps: tt/800 0.88 V, slow/800 1.10 V
* headroom  slow/800, P7 at its decision: the 10/0.35 switch drops 0.12 V
*           at 256 uA, B keeps 0.136 V over V_dsat (0.19 V)
* tap 6/7   R = k R_u + 1/g_m,f at slow: 6 x 102 + 140 = 0.75 kohm,
*           7 x 102 + 140 = 0.85 kohm (budget 0.78 and 0.98)
*           C_p, drains and switches alone (AC current into the tap):
*           112-115 fF at 800 mV (B and its switch on), 54-59 fF at 400 mV.
*           Network alone with wells, bars and wire: ~230 fF effective at
*           tap 6 (0.94 GHz, slow/800); four preamp gates at balance add
*           ~270 fF (differential drive, ~66 fF a gate): tap 6 at 0.34-0.45
*           GHz. The gates alone behind 0.75 kohm allow 0.8 GHz, so 680 MHz
*           would need C_p + wells + bars <= 50 fF: out of reach at 512 uA.
* VBP       source gates ~35 pF + 105 pF decap: clipping B halves at
*           slow/800 kick VBP by 0.43 mV p-p (0.62 mV with 60 pF)
*
* sigma at slow/400 (LSB 27.4 mV, A_f 0.95), input-referred, mV
* comparator t decides (P_a - N_b) + (P_c - N_d) > 0; odd t: one pair twice
* per device     sigma                    coeff. on its tap      t=+-7  +-5   +-1  even
* follower       9.79/sqrt(240) = 0.63 mV  1                     0.94  0.94  0.94  0.66
* source A       5.86/sqrt(197) = 0.42 mV  (1/g_m,f + k R_u) I_A  0.91  0.83  0.74  0.53-0.62
*                x g_m/I 9.3 = 0.39 % of I_A
* source B       0.39 % of I_B (steered)   1/g_m,f I_B           0.21  0.21  0.21  0.15
* unit R_u       0.45 ohm (3 bars; MC of   I_A per unit, k units 0.32  0.32  0.32  0.23
*                one 306 ohm bar: 2.34)
* switches       steering 13.9/sqrt(3.5)   g_ds,B/g_m,f          0.02  0.02  0.02  0.02
*                = 7.4 mV x g_ds,B 14 uS; tap switch off at 400 mV
* refnet, raw                                                    1.36  1.31  1.26  0.89-0.95
* refnet, against the sample's endpoint line (T(+-7) pinned)     0     1.77  1.59  0.88-1.44
* checked: 24 kit-mismatch samples of refnet alone, endpoint line: 0.86-1.79
* mV by t, within 15% of the line above. Raw, they add a gain error from
* the bias cell (one VBP for all halves): 7.5 mV at t=+-7, which the endpoint
* line removes.
* with 2.2 mV of preamp inputs: raw 2.37-2.59, endpoint 3.00-3.41 mV
* (0.12 LSB at t=+-5). refnet's aim of 0.9 mV is missed by the follower
* (held at 2.4x for the fast headroom) and source A (L 1.5 halves: 0.73
* mV at t=+-7, at -16% tap bandwidth)

.subckt refnet inp inn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vbp range vdd vss

* ---- RANGE control: range_b drives the tap switches, range the steering ----
xinv_p        range_b     range    vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_n        range_b     range    vss         vss         sky130_fd_pr__nfet_01v8
+ w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- VBP decoupling: inverted pfet, 105 pF (12600 um2) beside ~35 pF of
* source gates: 0.43 mV at slow/800, where clipping B halves kick VBP ----
xdecap        vdd         vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=4200 l=3 nf=420 ad=609 as=611.9 pd=4321.8 ps=4342.38

* ===== P branch, follower gates on inp =====

* ---- segment 0 ----
* follower: 240 um2 in the 9.79 mV um bin (L 0.49, 8.75 um fingers):
* 0.63 mV; not wider, and L at the bin's top, for V_SG at fast (0.34 V,
* preamp tails); 1/g_m 140 ohm at slow
xfollower_p0  vss         inp      p0          p0          sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
* source halves: L 1.2 for matching (0.39% of I at the bias unit's V_ov;
* sigma of I goes as 1/L), W for 256 uA a half at tt (FS 800 mV)
xsource_p0a   p0          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_p0b   half_p0     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
* tap switch: B to the tap at 800 mV; drops 0.12 V at slow, B keeps
* 0.136 V over V_dsat; 20 um would put ~40 fF more on the tap
xswitch_p0    p0          range_b  half_p0     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* steering switch: B into the follower's source at 400 mV (for K=0 the
* same node as the tap; kept so B sees the same V_SD as in every segment)
xsteer_p0     p0          range    half_p0     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 1 ----
xfollower_p1  vss         inp      follower_p1 follower_p1 sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
* R_u 97 ohm: three 5.73/3.86 bars of 292 ohm in parallel (59 ohm
* heads each); one 97 ohm bar needs l 0.36 < 0.5, three cut the head
* mismatch to about 0.45 ohm a unit
xres_p1_1a  follower_p1  p1           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p1_1b  follower_p1  p1           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p1_1c  follower_p1  p1           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xsource_p1a   p1          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_p1b   half_p1     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xswitch_p1    p1          range_b  half_p1     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_p1     follower_p1 range    half_p1     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 2 ----
xfollower_p2  vss         inp      follower_p2 follower_p2 sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
xres_p2_1a  follower_p2  chain_p2_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p2_1b  follower_p2  chain_p2_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p2_1c  follower_p2  chain_p2_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p2_2a  chain_p2_1   p2           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p2_2b  chain_p2_1   p2           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p2_2c  chain_p2_1   p2           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xsource_p2a   p2          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_p2b   half_p2     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xswitch_p2    p2          range_b  half_p2     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_p2     follower_p2 range    half_p2     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 3 ----
xfollower_p3  vss         inp      follower_p3 follower_p3 sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
xres_p3_1a  follower_p3  chain_p3_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p3_1b  follower_p3  chain_p3_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p3_1c  follower_p3  chain_p3_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p3_2a  chain_p3_1   chain_p3_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p3_2b  chain_p3_1   chain_p3_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p3_2c  chain_p3_1   chain_p3_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p3_3a  chain_p3_2   p3           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p3_3b  chain_p3_2   p3           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p3_3c  chain_p3_2   p3           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xsource_p3a   p3          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_p3b   half_p3     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xswitch_p3    p3          range_b  half_p3     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_p3     follower_p3 range    half_p3     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 4 ----
xfollower_p4  vss         inp      follower_p4 follower_p4 sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
xres_p4_1a  follower_p4  chain_p4_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p4_1b  follower_p4  chain_p4_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p4_1c  follower_p4  chain_p4_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p4_2a  chain_p4_1   chain_p4_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p4_2b  chain_p4_1   chain_p4_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p4_2c  chain_p4_1   chain_p4_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p4_3a  chain_p4_2   chain_p4_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p4_3b  chain_p4_2   chain_p4_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p4_3c  chain_p4_2   chain_p4_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p4_4a  chain_p4_3   p4           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p4_4b  chain_p4_3   p4           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p4_4c  chain_p4_3   p4           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xsource_p4a   p4          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_p4b   half_p4     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xswitch_p4    p4          range_b  half_p4     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_p4     follower_p4 range    half_p4     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 5 ----
xfollower_p5  vss         inp      follower_p5 follower_p5 sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
xres_p5_1a  follower_p5  chain_p5_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p5_1b  follower_p5  chain_p5_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p5_1c  follower_p5  chain_p5_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p5_2a  chain_p5_1   chain_p5_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p5_2b  chain_p5_1   chain_p5_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p5_2c  chain_p5_1   chain_p5_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p5_3a  chain_p5_2   chain_p5_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p5_3b  chain_p5_2   chain_p5_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p5_3c  chain_p5_2   chain_p5_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p5_4a  chain_p5_3   chain_p5_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p5_4b  chain_p5_3   chain_p5_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p5_4c  chain_p5_3   chain_p5_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p5_5a  chain_p5_4   p5           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p5_5b  chain_p5_4   p5           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p5_5c  chain_p5_4   p5           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xsource_p5a   p5          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_p5b   half_p5     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xswitch_p5    p5          range_b  half_p5     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_p5     follower_p5 range    half_p5     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 6 ----
xfollower_p6  vss         inp      follower_p6 follower_p6 sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
xres_p6_1a  follower_p6  chain_p6_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_1b  follower_p6  chain_p6_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_1c  follower_p6  chain_p6_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_2a  chain_p6_1   chain_p6_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_2b  chain_p6_1   chain_p6_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_2c  chain_p6_1   chain_p6_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_3a  chain_p6_2   chain_p6_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_3b  chain_p6_2   chain_p6_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_3c  chain_p6_2   chain_p6_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_4a  chain_p6_3   chain_p6_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_4b  chain_p6_3   chain_p6_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_4c  chain_p6_3   chain_p6_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_5a  chain_p6_4   chain_p6_5   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_5b  chain_p6_4   chain_p6_5   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_5c  chain_p6_4   chain_p6_5   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_6a  chain_p6_5   p6           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_6b  chain_p6_5   p6           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p6_6c  chain_p6_5   p6           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xsource_p6a   p6          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_p6b   half_p6     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xswitch_p6    p6          range_b  half_p6     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_p6     follower_p6 range    half_p6     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 7 ----
xfollower_p7  vss         inp      follower_p7 follower_p7 sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
xres_p7_1a  follower_p7  chain_p7_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_1b  follower_p7  chain_p7_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_1c  follower_p7  chain_p7_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_2a  chain_p7_1   chain_p7_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_2b  chain_p7_1   chain_p7_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_2c  chain_p7_1   chain_p7_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_3a  chain_p7_2   chain_p7_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_3b  chain_p7_2   chain_p7_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_3c  chain_p7_2   chain_p7_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_4a  chain_p7_3   chain_p7_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_4b  chain_p7_3   chain_p7_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_4c  chain_p7_3   chain_p7_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_5a  chain_p7_4   chain_p7_5   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_5b  chain_p7_4   chain_p7_5   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_5c  chain_p7_4   chain_p7_5   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_6a  chain_p7_5   chain_p7_6   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_6b  chain_p7_5   chain_p7_6   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_6c  chain_p7_5   chain_p7_6   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_7a  chain_p7_6   p7           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_7b  chain_p7_6   p7           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_p7_7c  chain_p7_6   p7           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xsource_p7a   p7          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_p7b   half_p7     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xswitch_p7    p7          range_b  half_p7     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_p7     follower_p7 range    half_p7     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16


* ===== N branch, follower gates on inn =====

* ---- segment 0 ----
* follower: 240 um2 in the 9.79 mV um bin (L 0.49, 8.75 um fingers):
* 0.63 mV; not wider, and L at the bin's top, for V_SG at fast (0.34 V,
* preamp tails); 1/g_m 140 ohm at slow
xfollower_n0  vss         inn      n0          n0          sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
* source halves: L 1.2 for matching (0.39% of I at the bias unit's V_ov;
* sigma of I goes as 1/L), W for 256 uA a half at tt (FS 800 mV)
xsource_n0a   n0          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_n0b   half_n0     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
* tap switch: B to the tap at 800 mV; drops 0.12 V at slow, B keeps
* 0.136 V over V_dsat; 20 um would put ~40 fF more on the tap
xswitch_n0    n0          range_b  half_n0     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* steering switch: B into the follower's source at 400 mV (for K=0 the
* same node as the tap; kept so B sees the same V_SD as in every segment)
xsteer_n0     n0          range    half_n0     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 1 ----
xfollower_n1  vss         inn      follower_n1 follower_n1 sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
* R_u 97 ohm: three 5.73/3.86 bars of 292 ohm in parallel (59 ohm
* heads each); one 97 ohm bar needs l 0.36 < 0.5, three cut the head
* mismatch to about 0.45 ohm a unit
xres_n1_1a  follower_n1  n1           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n1_1b  follower_n1  n1           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n1_1c  follower_n1  n1           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xsource_n1a   n1          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_n1b   half_n1     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xswitch_n1    n1          range_b  half_n1     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n1     follower_n1 range    half_n1     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 2 ----
xfollower_n2  vss         inn      follower_n2 follower_n2 sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
xres_n2_1a  follower_n2  chain_n2_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n2_1b  follower_n2  chain_n2_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n2_1c  follower_n2  chain_n2_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n2_2a  chain_n2_1   n2           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n2_2b  chain_n2_1   n2           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n2_2c  chain_n2_1   n2           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xsource_n2a   n2          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_n2b   half_n2     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xswitch_n2    n2          range_b  half_n2     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n2     follower_n2 range    half_n2     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 3 ----
xfollower_n3  vss         inn      follower_n3 follower_n3 sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
xres_n3_1a  follower_n3  chain_n3_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n3_1b  follower_n3  chain_n3_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n3_1c  follower_n3  chain_n3_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n3_2a  chain_n3_1   chain_n3_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n3_2b  chain_n3_1   chain_n3_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n3_2c  chain_n3_1   chain_n3_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n3_3a  chain_n3_2   n3           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n3_3b  chain_n3_2   n3           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n3_3c  chain_n3_2   n3           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xsource_n3a   n3          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_n3b   half_n3     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xswitch_n3    n3          range_b  half_n3     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n3     follower_n3 range    half_n3     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 4 ----
xfollower_n4  vss         inn      follower_n4 follower_n4 sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
xres_n4_1a  follower_n4  chain_n4_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n4_1b  follower_n4  chain_n4_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n4_1c  follower_n4  chain_n4_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n4_2a  chain_n4_1   chain_n4_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n4_2b  chain_n4_1   chain_n4_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n4_2c  chain_n4_1   chain_n4_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n4_3a  chain_n4_2   chain_n4_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n4_3b  chain_n4_2   chain_n4_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n4_3c  chain_n4_2   chain_n4_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n4_4a  chain_n4_3   n4           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n4_4b  chain_n4_3   n4           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n4_4c  chain_n4_3   n4           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xsource_n4a   n4          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_n4b   half_n4     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xswitch_n4    n4          range_b  half_n4     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n4     follower_n4 range    half_n4     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 5 ----
xfollower_n5  vss         inn      follower_n5 follower_n5 sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
xres_n5_1a  follower_n5  chain_n5_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n5_1b  follower_n5  chain_n5_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n5_1c  follower_n5  chain_n5_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n5_2a  chain_n5_1   chain_n5_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n5_2b  chain_n5_1   chain_n5_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n5_2c  chain_n5_1   chain_n5_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n5_3a  chain_n5_2   chain_n5_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n5_3b  chain_n5_2   chain_n5_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n5_3c  chain_n5_2   chain_n5_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n5_4a  chain_n5_3   chain_n5_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n5_4b  chain_n5_3   chain_n5_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n5_4c  chain_n5_3   chain_n5_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n5_5a  chain_n5_4   n5           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n5_5b  chain_n5_4   n5           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n5_5c  chain_n5_4   n5           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xsource_n5a   n5          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_n5b   half_n5     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xswitch_n5    n5          range_b  half_n5     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n5     follower_n5 range    half_n5     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 6 ----
xfollower_n6  vss         inn      follower_n6 follower_n6 sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
xres_n6_1a  follower_n6  chain_n6_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_1b  follower_n6  chain_n6_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_1c  follower_n6  chain_n6_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_2a  chain_n6_1   chain_n6_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_2b  chain_n6_1   chain_n6_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_2c  chain_n6_1   chain_n6_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_3a  chain_n6_2   chain_n6_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_3b  chain_n6_2   chain_n6_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_3c  chain_n6_2   chain_n6_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_4a  chain_n6_3   chain_n6_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_4b  chain_n6_3   chain_n6_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_4c  chain_n6_3   chain_n6_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_5a  chain_n6_4   chain_n6_5   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_5b  chain_n6_4   chain_n6_5   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_5c  chain_n6_4   chain_n6_5   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_6a  chain_n6_5   n6           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_6b  chain_n6_5   n6           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n6_6c  chain_n6_5   n6           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xsource_n6a   n6          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_n6b   half_n6     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xswitch_n6    n6          range_b  half_n6     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n6     follower_n6 range    half_n6     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 7 ----
xfollower_n7  vss         inn      follower_n7 follower_n7 sky130_fd_pr__pfet_01v8_lvt
+ w=490 l=0.49 nf=56 ad=71.05 as=73.587 pd=506.24 ps=524.32
xres_n7_1a  follower_n7  chain_n7_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_1b  follower_n7  chain_n7_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_1c  follower_n7  chain_n7_1   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_2a  chain_n7_1   chain_n7_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_2b  chain_n7_1   chain_n7_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_2c  chain_n7_1   chain_n7_2   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_3a  chain_n7_2   chain_n7_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_3b  chain_n7_2   chain_n7_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_3c  chain_n7_2   chain_n7_3   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_4a  chain_n7_3   chain_n7_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_4b  chain_n7_3   chain_n7_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_4c  chain_n7_3   chain_n7_4   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_5a  chain_n7_4   chain_n7_5   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_5b  chain_n7_4   chain_n7_5   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_5c  chain_n7_4   chain_n7_5   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_6a  chain_n7_5   chain_n7_6   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_6b  chain_n7_5   chain_n7_6   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_6c  chain_n7_5   chain_n7_6   vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_7a  chain_n7_6   n7           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_7b  chain_n7_6   n7           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xres_n7_7c  chain_n7_6   n7           vss sky130_fd_pr__res_high_po w=5.73 l=3.86
xsource_n7a   n7          vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xsource_n7b   half_n7     vbp      vdd         vdd         sky130_fd_pr__pfet_01v8
+ w=164 l=1.2 nf=24 ad=23.78 as=25.762 pd=170.96 ps=185.21
xswitch_n7    n7          range_b  half_n7     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n7     follower_n7 range    half_n7     vdd         sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends refnet
