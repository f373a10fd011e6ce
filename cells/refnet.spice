* ---------------------------------------------------------------------------
* refnet.spice  segmented parallel follower reference network
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* hand calculation
* ---------------------------------------------------------------------------
* follower  pfet_01v8_lvt 224/0.45 at 400 uA: V_SG 0.54 V, 1/g_m 254 ohm,
*           A_f 0.92 (slow: V_SG 0.73 V, 1/g_m 204 ohm; fast: V_SG 0.36 V)
* source    ten 6/0.7 units a half: V_SG 1.24 V, V_ov 0.23 V (0.20 V at
*           slow); at V_SD 1.0 V a half gives 190 uA against the diode's
*           200 uA, so I_seg is 380 uA
* tap step  380 uA x 116 ohm = 44 mV, LSB 44/0.92 = 48 mV, FS 770 mV
* V_dec     V_CM + V_SG + 3.5 steps = 0.20 + 0.54 + 0.15 = 0.89 V
*           (slow 1.09 V, fast 0.69 V)
* headroom  slow: V_SD(A) = 1.62 - 1.09 = 0.53 V, V_SD(B) 0.39 V, V_dsat 0.20 V
* tap 7     R = 7 R_u + 1/g_m = 812 + 254 = 1.07 kohm (slow/400: 1.24 kohm)
*           own C: drains and switch 45 fF, resistor 6 fF, wire 12 fF;
*           follower node 50 fF well + 35 fF drain junction behind 1/g_m
*           760 MHz at slow/400 leaves about 4 x 25 fF for preamp gates
* sigma     follower 5.86 mV um / sqrt(101 um2) = 0.58 mV, P_a with N_b 0.83 mV
*           A half 5.86 / sqrt(42) = 0.90 mV, x 2/V_ov = 0.9% of its current,
*           x 7 steps = 1.5 mV at tap 7 (slow/400)

.subckt refnet inp inn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vbp range vdd vss

* ---------------------------------------------------------------------------
* RANGE control
* ---------------------------------------------------------------------------
* range_b drives the 16 tap switches, range the 16 steering switches
xinv_p        range_b    range    vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_n        range_b    range    vss        vss        sky130_fd_pr__nfet_01v8
+ w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* VBP decoupling
* ---------------------------------------------------------------------------
* inverted pfet, gate on VBP: 15 pF; 0.30 mV ripple at slow/800 (0.43 mV at 7.5 pF)
xdecap        vdd        vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=600 l=3 nf=60 ad=87 as=89.9 pd=617.4 ps=638

* ---------------------------------------------------------------------------
* P branch, follower gates on inp
* ---------------------------------------------------------------------------

* ---- segment 0 ----
* follower: W L 101 um2 for sigma; L 0.45 holds V_SG at 0.36 V at fast
xfollower_p0  vss        inp      p0         p0         sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
* source halves: ten 6/0.7 fingers, the bias unit, drain strips inside
xsource_p0a   p0         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_p0b   half_p0    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
* B half to the tap: 150 mV drop at slow (body on VDD), ~15 fF on the tap
xswitch_p0    p0         range_b  half_p0    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* B half into its follower's source: follower current equal in both ranges
xsteer_p0     p0         range    half_p0    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 1 ----
xfollower_p1  vss        inp      follower_p1 follower_p1 sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
* unit R_u 116 ohm with heads; w 2.85 cannot reach it (183 ohm at l 0.35)
xres_p1_1     follower_p1 p1         vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xsource_p1a   p1         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_p1b   half_p1    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_p1    p1         range_b  half_p1    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_p1     follower_p1 range    half_p1    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 2 ----
xfollower_p2  vss        inp      follower_p2 follower_p2 sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xres_p2_1     follower_p2 chain_p2_1 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p2_2     chain_p2_1 p2         vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xsource_p2a   p2         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_p2b   half_p2    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_p2    p2         range_b  half_p2    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_p2     follower_p2 range    half_p2    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 3 ----
xfollower_p3  vss        inp      follower_p3 follower_p3 sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xres_p3_1     follower_p3 chain_p3_1 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p3_2     chain_p3_1 chain_p3_2 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p3_3     chain_p3_2 p3         vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xsource_p3a   p3         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_p3b   half_p3    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_p3    p3         range_b  half_p3    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_p3     follower_p3 range    half_p3    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 4 ----
xfollower_p4  vss        inp      follower_p4 follower_p4 sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xres_p4_1     follower_p4 chain_p4_1 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p4_2     chain_p4_1 chain_p4_2 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p4_3     chain_p4_2 chain_p4_3 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p4_4     chain_p4_3 p4         vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xsource_p4a   p4         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_p4b   half_p4    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_p4    p4         range_b  half_p4    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_p4     follower_p4 range    half_p4    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 5 ----
xfollower_p5  vss        inp      follower_p5 follower_p5 sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xres_p5_1     follower_p5 chain_p5_1 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p5_2     chain_p5_1 chain_p5_2 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p5_3     chain_p5_2 chain_p5_3 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p5_4     chain_p5_3 chain_p5_4 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p5_5     chain_p5_4 p5         vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xsource_p5a   p5         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_p5b   half_p5    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_p5    p5         range_b  half_p5    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_p5     follower_p5 range    half_p5    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 6 ----
xfollower_p6  vss        inp      follower_p6 follower_p6 sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xres_p6_1     follower_p6 chain_p6_1 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p6_2     chain_p6_1 chain_p6_2 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p6_3     chain_p6_2 chain_p6_3 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p6_4     chain_p6_3 chain_p6_4 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p6_5     chain_p6_4 chain_p6_5 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p6_6     chain_p6_5 p6         vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xsource_p6a   p6         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_p6b   half_p6    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_p6    p6         range_b  half_p6    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_p6     follower_p6 range    half_p6    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 7 ----
xfollower_p7  vss        inp      follower_p7 follower_p7 sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xres_p7_1     follower_p7 chain_p7_1 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p7_2     chain_p7_1 chain_p7_2 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p7_3     chain_p7_2 chain_p7_3 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p7_4     chain_p7_3 chain_p7_4 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p7_5     chain_p7_4 chain_p7_5 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p7_6     chain_p7_5 chain_p7_6 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_p7_7     chain_p7_6 p7         vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xsource_p7a   p7         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_p7b   half_p7    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_p7    p7         range_b  half_p7    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_p7     follower_p7 range    half_p7    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---------------------------------------------------------------------------
* N branch, follower gates on inn
* ---------------------------------------------------------------------------

* ---- segment 0 ----
xfollower_n0  vss        inn      n0         n0         sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xsource_n0a   n0         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_n0b   half_n0    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_n0    n0         range_b  half_n0    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n0     n0         range    half_n0    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 1 ----
xfollower_n1  vss        inn      follower_n1 follower_n1 sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xres_n1_1     follower_n1 n1         vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xsource_n1a   n1         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_n1b   half_n1    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_n1    n1         range_b  half_n1    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n1     follower_n1 range    half_n1    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 2 ----
xfollower_n2  vss        inn      follower_n2 follower_n2 sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xres_n2_1     follower_n2 chain_n2_1 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n2_2     chain_n2_1 n2         vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xsource_n2a   n2         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_n2b   half_n2    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_n2    n2         range_b  half_n2    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n2     follower_n2 range    half_n2    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 3 ----
xfollower_n3  vss        inn      follower_n3 follower_n3 sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xres_n3_1     follower_n3 chain_n3_1 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n3_2     chain_n3_1 chain_n3_2 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n3_3     chain_n3_2 n3         vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xsource_n3a   n3         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_n3b   half_n3    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_n3    n3         range_b  half_n3    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n3     follower_n3 range    half_n3    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 4 ----
xfollower_n4  vss        inn      follower_n4 follower_n4 sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xres_n4_1     follower_n4 chain_n4_1 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n4_2     chain_n4_1 chain_n4_2 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n4_3     chain_n4_2 chain_n4_3 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n4_4     chain_n4_3 n4         vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xsource_n4a   n4         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_n4b   half_n4    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_n4    n4         range_b  half_n4    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n4     follower_n4 range    half_n4    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 5 ----
xfollower_n5  vss        inn      follower_n5 follower_n5 sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xres_n5_1     follower_n5 chain_n5_1 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n5_2     chain_n5_1 chain_n5_2 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n5_3     chain_n5_2 chain_n5_3 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n5_4     chain_n5_3 chain_n5_4 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n5_5     chain_n5_4 n5         vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xsource_n5a   n5         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_n5b   half_n5    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_n5    n5         range_b  half_n5    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n5     follower_n5 range    half_n5    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 6 ----
xfollower_n6  vss        inn      follower_n6 follower_n6 sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xres_n6_1     follower_n6 chain_n6_1 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n6_2     chain_n6_1 chain_n6_2 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n6_3     chain_n6_2 chain_n6_3 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n6_4     chain_n6_3 chain_n6_4 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n6_5     chain_n6_4 chain_n6_5 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n6_6     chain_n6_5 n6         vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xsource_n6a   n6         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_n6b   half_n6    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_n6    n6         range_b  half_n6    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n6     follower_n6 range    half_n6    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- segment 7 ----
xfollower_n7  vss        inn      follower_n7 follower_n7 sky130_fd_pr__pfet_01v8_lvt
+ w=224 l=0.45 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xres_n7_1     follower_n7 chain_n7_1 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n7_2     chain_n7_1 chain_n7_2 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n7_3     chain_n7_2 chain_n7_3 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n7_4     chain_n7_3 chain_n7_4 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n7_5     chain_n7_4 chain_n7_5 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n7_6     chain_n7_5 chain_n7_6 vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xres_n7_7     chain_n7_6 n7         vss sky130_fd_pr__res_high_po w=5.73 l=0.765
xsource_n7a   n7         vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xsource_n7b   half_n7    vbp      vdd        vdd        sky130_fd_pr__pfet_01v8
+ w=60 l=0.7 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xswitch_n7    n7         range_b  half_n7    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsteer_n7     follower_n7 range    half_n7    vdd        sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends refnet
