* ---------------------------------------------------------------------------
* bank.spice  fifteen comparators on the tap map
* ---------------------------------------------------------------------------
* Comparator t = -7..+7 decides (P_a - N_b) + (P_c - N_d) > 0, with b - a = t and
* a + b + c + d = 14, so every comparator sees the same mean tap index (3.5) and
* every input sits at the same level at its own threshold. q<t+7> is its output.
* Taps 0 and 7 carry three preamp inputs, taps 1..6 four; no dummy gates.

.subckt bank p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 clki vbn
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vdd vss

* ---- comparators: a b c d --------------------------------------------------
xcmp_m7 p7 n0 p7 n0 clki vbn q0  vdd vss comparator
xcmp_m6 p7 n1 p6 n0 clki vbn q1  vdd vss comparator
xcmp_m5 p6 n1 p6 n1 clki vbn q2  vdd vss comparator
xcmp_m4 p6 n2 p5 n1 clki vbn q3  vdd vss comparator
xcmp_m3 p5 n2 p5 n2 clki vbn q4  vdd vss comparator
xcmp_m2 p5 n3 p4 n2 clki vbn q5  vdd vss comparator
xcmp_m1 p4 n3 p4 n3 clki vbn q6  vdd vss comparator
xcmp_0  p4 n4 p3 n3 clki vbn q7  vdd vss comparator
xcmp_p1 p3 n4 p3 n4 clki vbn q8  vdd vss comparator
xcmp_p2 p3 n5 p2 n4 clki vbn q9  vdd vss comparator
xcmp_p3 p2 n5 p2 n5 clki vbn q10 vdd vss comparator
xcmp_p4 p2 n6 p1 n5 clki vbn q11 vdd vss comparator
xcmp_p5 p1 n6 p1 n6 clki vbn q12 vdd vss comparator
xcmp_p6 p1 n7 p0 n6 clki vbn q13 vdd vss comparator
xcmp_p7 p0 n7 p0 n7 clki vbn q14 vdd vss comparator

.ends bank
