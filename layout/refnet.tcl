# ---------------------------------------------------------------------------
# refnet.tcl  Magic script drawing the reference network refnet
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/refnet.tcl          (env REFNET_OUT: output folder)
#
# Kit generators place the devices; straight wires join them. Metal use:
# m1/m2 inside devices, m3 vertical, m4 horizontal tracks (one y each),
# m5 doubling the follower tracks.
#
# Floorplan, bottom to top:
#   decap rows | vdd, vbp | 34 source halves, each three stacked devices
#   | switch pairs over the B halves
#   | channel T (taps, steering, RANGE, sense lines) | resistor array, one
#   row a chain, a unit three bars side by side, each follower track over
#   its chain's first head | segment
#   0 tracks | 32 follower halves | vss, inp, inn
# Taps leave on the left edge, p0 at the top, n7 at the bottom.
#
# ---- metal resistance in series with a tap (R15) ---------------------------
# kit: met3/met4 0.047, met5 0.029 ohm/sq (m4 || m5: 0.0179);
#      mcon 9.3, via1 4.5, via2 3.41, via3 3.41 ohm a cut
# Sense lines carry no current; A and B reach the tap through their current
# sources. What counts is follower source -> chain start:
#   follower   two halves behind 2/g_m each: (R_track + 2 R_half) / 4
#              R_track = 0.0179 span / W_track, W_track set from the span
#              R_half  = strips (mcon, via1) + m3 drop (0.047 l / w) + vias
#   start      m1 -> m4 stack over the middle bar's head (via1, via2, via3
#              arrays), m1 heads joining the three bars
#   chain      m1 heads 1.9 um tall across a unit's three bars (6.2 um a
#              hop, ~0.4 ohm), the same in every unit: scales R_u by ~0.4%
#              and moves no step
# The script prints each segment's sum. Worst 0.80 ohm (n3, narrow drops
# over the array), under 0.92 ohm, 1% of R_u = 92 ohm.
# ---------------------------------------------------------------------------

# ---- sizes (follow cells/refnet.spice) --------------------------------------
set F_W   490   ;# follower total W; two halves of F_NF/2 fingers
set F_L   0.49
set F_NF  56
set R_W   5.73  ;# unit resistor bar, res_high_po at a kit width (5.73, 2.85)
set R_L   3.86
set R_BARS 3    ;# bars in parallel a unit, side by side in one row
set S_W   164   ;# source half (A or B)
set S_L   1.2
set S_NF  24
set S_STACK 3   ;# devices a half, stacked in its slot (S_NF/S_STACK fingers)
set SW_W  10    ;# tap switch and steering switch
set SW_L  0.35
set SW_NF 2
set IP_W  4     ;# RANGE inverter
set IN_W  2
set I_L   0.15
set D_W   4200  ;# VBP decoupling
set D_L   3
set D_NF  420
set D_ROWS 3    ;# decap rows, one device a row (D_NF/D_ROWS fingers)
set K0_SWITCHES 1   ;# 0: segment 0's B half wired straight to its tap
set R_DUMMY 1       ;# dummy units at each row end
set S_DUMMY 1       ;# dummy source halves at each array end
set S_BAR   0.6     ;# m2 drain and source bars of a source half (um tall)

# ---- wire widths (um) ------------------------------------------------------
set RB_TRK 0.30 ;# ohm budget of a follower track, R_track / 4
set W_SNS  0.6  ;# sense lines (m3) and tracks (m2)
set W_SIG  1.0  ;# current lines fed by sources
set W_TAP  0.6  ;# tap tracks (A and B currents, outside R15)
set W_G    0.6  ;# gates
set W_PWR  3.0  ;# vdd, vbp, vss, inp, inn tracks
set GAP4   0.8  ;# m4 track spacing
set GAPT   1.4  ;# between tap tracks (coupling from tap to tap)
set GAPX   5.0  ;# between the P and N groups (they move apart)
set GAP5   1.7  ;# m5 track spacing
set S3     0.4  ;# m3 line spacing

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------
set OUT [expr {[info exists env(REFNET_OUT)] ? $env(REFNET_OUT) : "build/layout"}]
proc q {v} {expr {round($v * 200.0) / 200.0}}
proc rect {layer x0 y0 x1 y1} {
    box values [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}
# contact ct over the rectangle, metals below and above grown by ex, ey
proc via {ct lo hi x0 y0 x1 y1 {ex 0.1} {ey 0.1}} {
    rect $lo [expr {$x0-$ex}] [expr {$y0-$ey}] [expr {$x1+$ex}] [expr {$y1+$ey}]
    rect $hi [expr {$x0-$ex}] [expr {$y0-$ey}] [expr {$x1+$ex}] [expr {$y1+$ey}]
    rect $ct $x0 $y0 $x1 $y1
}
# stack from metal a up to metal b (1..4) over one rectangle
proc stack {a b x0 y0 x1 y1} {
    set m {li m1 m2 m3 m4}
    set c {mcon via1 via2 via3}
    for {set i $a} {$i < $b} {incr i} {
        via [lindex $c $i] [lindex $m $i] [lindex $m [expr {$i+1}]] $x0 $y0 $x1 $y1
    }
}
# place a kit device with its centre at (cx, cy)
proc place {dev name cx cy args} {
    box values 0 0 0 0
    magic::gencell sky130::$dev $name {*}$args
    select cell $name
    set b [box values]
    set dx [q [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 2.0 * 0.005}]]
    set dy [q [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / 2.0 * 0.005}]]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# ---- m3 lines: straight, each checked against all drawn before -------------
set M3 {}
proc m3free {x0 y0 x1 y1} {
    global M3 S3
    foreach r $M3 {
        lassign $r a b c d
        if {$x0 < $c + $S3 && $x1 > $a - $S3 && $y0 < $d + $S3 && $y1 > $b - $S3} {
            return 0
        }
    }
    return 1
}
# the lowest free x for a line w wide inside [xlo, xhi]
proc pickx {xlo xhi w y0 y1} {
    for {set x [q [expr {$xlo + $w/2}]]} {$x + $w/2 <= $xhi + 0.001} {set x [q [expr {$x + 0.05}]]} {
        if {[m3free [expr {$x-$w/2}] $y0 [expr {$x+$w/2}] $y1]} {return $x}
    }
    return ""
}
proc line3 {x w y0 y1} {
    global M3
    set r [list [expr {$x-$w/2}] [expr {min($y0,$y1)}] [expr {$x+$w/2}] [expr {max($y0,$y1)}]]
    rect m3 {*}$r
    lappend M3 $r
}

# ---- m4 tracks: y fixed first, x extent grows with what lands on them ------
# kind: m4, m45 (m4 doubled by m5) or m2 (thin metal, little coupling)
proc track {net y w {kind m4}} {
    global TY TW TX TK
    set TY($net) $y; set TW($net) $w; set TX($net) {}; set TK($net) $kind
}
proc reach {net x} {global TX; lappend TX($net) $x}
# via where a line of width w at x meets a track
proc land {net x w {ylo ""}} {
    global TY TW TK
    set h [expr {$w/2 - 0.1}]
    set y0 [expr {$TY($net) - $TW($net)/2}]; set y1 [expr {$TY($net) + $TW($net)/2}]
    if {$ylo ne ""} {set y0 [expr {max($y0, $ylo)}]}
    if {$TK($net) eq "m2"} {
        via via2 m2 m3 [expr {$x-$h}] [expr {$y0+0.1}] [expr {$x+$h}] [expr {$y1-0.1}]
    } else {
        via via3 m3 m4 [expr {$x-$h}] [expr {$y0+0.1}] [expr {$x+$h}] [expr {$y1-0.1}]
    }
    # via4 only under lines 1.5 um and wider, inside their edges (cut
    # spacing 0.8 to a neighbouring line's)
    if {$TK($net) eq "m45" && $w >= 1.5} {
        set h5 [expr {$w/2}]
        via via4 m4 m5 [expr {$x-$h5}] [expr {$y0+0.35}] [expr {$x+$h5}] [expr {$y1-0.35}] 0.31 0.31
    }
    reach $net [expr {$x-$w/2-0.8}]; reach $net [expr {$x+$w/2+0.8}]
}
# vertical from an m2 (lay 2) or m1 (lay 1) pad [ya0, ya1] to a track; the
# widest of the widths ws that fits. Returns {x w}.
proc drop {net xlo xhi ws ya0 ya1 lay} {
    global TY TW
    set yt0 [expr {$TY($net) - $TW($net)/2}]
    set yt1 [expr {$TY($net) + $TW($net)/2}]
    set y0 [expr {min($ya0, $yt0)}]; set y1 [expr {max($ya1, $yt1)}]
    foreach w $ws {
        set x [pickx $xlo $xhi $w $y0 $y1]
        if {$x ne ""} break
    }
    if {$x eq ""} {error "no room for $net in $xlo..$xhi, y $y0..$y1"}
    line3 $x $w $y0 $y1
    set h [expr {$w/2 - 0.1}]
    stack $lay 3 [expr {$x-$h}] [expr {$ya0+0.1}] [expr {$x+$h}] [expr {$ya1-0.1}]
    land $net $x $w
    return [list $x $w]
}
# vertical joining two tracks of one net
proc link {a b xlo xhi w} {
    global TY TW
    set y0 [expr {min($TY($a) - $TW($a)/2, $TY($b) - $TW($b)/2)}]
    set y1 [expr {max($TY($a) + $TW($a)/2, $TY($b) + $TW($b)/2)}]
    set x [pickx $xlo $xhi $w $y0 $y1]
    if {$x eq ""} {error "no room to join $a and $b in $xlo..$xhi"}
    line3 $x $w $y0 $y1
    land $a $x $w
    land $b $x $w
}

# ---- MOS geometry (generator with gate contacts on both ends) --------------
# strips i = 0..nf at x = cx + (i - nf/2) p; even strips are the outer ones.
# Draws the m2 bars: hi is the strip set of the upper half ("even" or
# "odd"), mode "all" one bar on every strip; tie: the bar that also takes
# the guard ring (body). gside n|s: the side the gate is wired from.
proc mos {dev name cx cy wf l nf guard gside hi {mode split} {tie ""} {bh 0}} {
    set p [expr {max($l, $nf > 1 ? 0.185 : $l) + 0.29}]
    set gpc [expr {[string match *pfet* $dev] ? 0.32 : 0.275}]
    place $dev $name $cx $cy w $wf l $l nf $nf guard $guard topc 1 botc 1 \
        viagl [expr {$guard ? 100 : 0}] viagr [expr {$guard ? 100 : 0}] \
        full_metal 1
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {lappend strips [expr {$cx + ($i - $nf/2.0) * $p}]}
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {lappend gates [expr {$cx + ($i + 0.5 - $nf/2.0) * $p}]}
    set gx [expr {$nf / 2.0 * $p + 0.57}]
    set yp [expr {$gside eq "n" ? $cy + $wf/2 + $gpc : $cy - $wf/2 - $gpc}]
    # gate pads joined in m1, both rows
    foreach y [list [expr {$cy + $wf/2 + $gpc}] [expr {$cy - $wf/2 - $gpc}]] {
        rect m1 [expr {[lindex $gates 0] - 0.2}] [expr {$y - 0.115}] \
                [expr {[lindex $gates end] + 0.2}] [expr {$y + 0.115}]
    }
    # m2 bars and via1 on the strips
    set top [expr {$cy + $wf/2}]; set bot [expr {$cy - $wf/2}]
    set bars {}
    if {$mode eq "all"} {
        set parts [list [list all $bot $top]]
    } else {
        set lo [expr {$hi eq "even" ? "odd" : "even"}]
        # bars bh tall at the outer ends (less overlap of the other strips)
        set ym [expr {$bh > 0 ? $wf/2 - $bh : 0.15}]
        set parts [list [list $hi [expr {$cy + $ym}] $top] [list $lo $bot [expr {$cy - $ym}]]]
    }
    foreach part $parts {
        lassign $part kind y0 y1
        set xs {}
        for {set i 0} {$i <= $nf} {incr i} {
            if {$kind eq "all" || ($kind eq "even") == ($i % 2 == 0)} {
                set x [lindex $strips $i]
                lappend xs $x
                via via1 m1 m2 [expr {$x-0.13}] [expr {$y0+0.1}] [expr {$x+0.13}] [expr {$y1-0.1}] 0.055 0.09
            }
        }
        set x0 [expr {[lindex $xs 0] - 0.3}]; set x1 [expr {[lindex $xs end] + 0.3}]
        if {$guard && $kind eq $tie} {
            foreach gxs [list [expr {$cx - $gx}] [expr {$cx + $gx}]] {
                via via1 m1 m2 [expr {$gxs-0.13}] [expr {$y0+0.1}] [expr {$gxs+0.13}] [expr {$y1-0.1}] 0.055 0.09
            }
            set x0 [expr {$cx - $gx - 0.3}]; set x1 [expr {$cx + $gx + 0.3}]
        }
        rect m2 $x0 $y0 $x1 $y1
        dict set bars $kind [list $x0 $y0 $x1 $y1]
    }
    return [dict create p $p strips $strips gates $gates yp $yp gx $gx bars $bars]
}
# gate line to a track from a stack just outside the pad row, x in [lo, hi]
proc gdrop {g side net lo hi w} {
    set yp [dict get $g yp]
    if {$side eq "n"} {
        set y0 [expr {$yp + 0.1}]; set y1 [expr {$yp + 0.75}]; set m0 [expr {$yp - 0.115}]; set m1 $y1
    } else {
        set y0 [expr {$yp - 0.75}]; set y1 [expr {$yp - 0.1}]; set m0 $y0; set m1 [expr {$yp + 0.115}]
    }
    set x [lindex [drop $net $lo $hi $w $y0 $y1 1] 0]
    rect m1 [expr {$x - $w/2 - 0.05}] $m0 [expr {$x + $w/2 + 0.05}] $m1
    return $x
}
proc mid {b} {expr {([lindex $b 0] + [lindex $b 2]) / 2.0}}

# ---------------------------------------------------------------------------
# derived sizes and places
# ---------------------------------------------------------------------------
proc pitch {l nf} {expr {max($l, $nf > 1 ? 0.185 : $l) + 0.29}}
set f_nf  [expr {$F_NF / 2}]
set f_wf  [expr {double($F_W) / $F_NF}]
set s_wf  [expr {double($S_W) / $S_NF}]
set sw_wf [expr {double($SW_W) / $SW_NF}]
set d_wf  [expr {double($D_W) / $D_NF}]
# cell half widths and heights (guard ring, n-well surround 0.265)
set f_hw  [expr {$f_nf / 2.0 * [pitch $F_L $f_nf] + 0.835}]
set f_hh  [expr {$f_wf / 2 + 1.1}]
set s_nf  [expr {$S_NF / $S_STACK}]
set s_hw  [expr {$s_nf / 2.0 * [pitch $S_L $s_nf] + 0.835}]
set s_hh  [expr {$s_wf / 2 + 1.1}]
set s_vp  [expr {2 * $s_hh + 1.2}]   ;# pitch of the stacked devices
set d_nf  [expr {$D_NF / $D_ROWS}]
set d_hw  [expr {$d_nf / 2.0 * [pitch $D_L $d_nf] + 0.835}]
set d_hh  [expr {$d_wf / 2 + 1.1}]
set d_vp  [expr {2 * $d_hh + 1.2}]
set sw_hw [expr {$SW_NF / 2.0 * [pitch $SW_L $SW_NF] + 0.5}]
set r_p   [expr {$R_W + 0.48}]
set r_hh  [expr {$R_L / 2 + 2.86}]
set branches {p n}
set segs {}
for {set k 0} {$k < 8} {incr k} {lappend segs p$k n$k}

# follower slots: P0..P7 N0..N7 | N7..N0 P7..P0
set fslots {}
foreach x {p n} {for {set k 0} {$k < 8} {incr k} {lappend fslots $x$k}}
set fslots [concat $fslots [lreverse $fslots]]
set f_pitch [expr {2 * $f_hw + 1.4}]
# source slots: dummies, then each segment's A and B about the centre
set left {}; set right {}
for {set i 0} {$i < 16} {incr i} {
    set s [lindex $segs $i]
    if {$i % 2 == 0} {lappend left ${s}a; lappend right ${s}b} \
    else {lappend left ${s}b; lappend right ${s}a}
}
set sslots [concat [lrepeat $S_DUMMY dummy] $left [lreverse $right] [lrepeat $S_DUMMY dummy]]
set s_pitch [expr {2 * $s_hw + 0.6}]
# follower tracks, top down, nested as the follower pairs are: the
# innermost pair (n7) nearest the follower row, the outermost (p0) lowest.
# A follower half then drops to its own track past no other track (the
# inner ones end before it), and only thin lines (taps, steering) cross the
# tracks on their way down to channel T. (Ordered for short tap lines
# instead, drops 20 um wide crossed the wide tracks: 470-970 fF a follower
# source, and the converter missed codes after overdrive.)
set torder {n7 n6 n5 n4 n3 n2 n1 n0 p7 p6 p5 p4 p3 p2 p1 p0}
# resistor rows in the same order, one chain a row in 14 inner columns:
# every chain starts at the middle, P chains running left from column 6, N
# chains right from column 7, so each follower track reaches its chain start
# inside its own pair's span (n7's halves lie 25 um apart). A tap line runs
# down from column 7 - k (P) or 6 + k (N) and meets no other chain's first
# head below: those lie on columns 6 and 7, the columns of the one-unit
# chains p1 and n1.
set rrows [lsearch -all -inline -not -regexp $torder {0$}]
set r_cols [expr {14 * $R_BARS + 2 * $R_DUMMY}]
# units($s): the units in segment s's chain, the segment's number
foreach s $rrows {
    set k [string index $s 1]
    set units($s) $k
    if {[string index $s 0] eq "p"} {
        set cstart($s) 6; set cend($s) [expr {7 - $k}]
    } else {
        set cstart($s) 7; set cend($s) [expr {6 + $k}]
    }
}

set W_F [expr {[llength $fslots] * $f_pitch}]
set W_S [expr {[llength $sslots] * $s_pitch}]
set W_R [expr {$r_cols * $r_p}]
set W_D [expr {2 * $d_hw}]
set XC  [expr {8.0 + max($W_F, $W_S, $W_R, $W_D) / 2 + 2}]
proc fx {i} {global XC f_pitch fslots; expr {$XC + ($i - ([llength $fslots] - 1) / 2.0) * $f_pitch}}
proc sx {i} {global XC s_pitch sslots; expr {$XC + ($i - ([llength $sslots] - 1) / 2.0) * $s_pitch}}
proc rx {c} {global XC r_p r_cols; expr {$XC + ($c - ($r_cols - 1) / 2.0) * $r_p}}
# bar j of inner unit u; the unit's left and right bar edges
proc ub {u j} {global R_DUMMY R_BARS; expr {$R_DUMMY + $u * $R_BARS + $j}}
proc ul {u} {global R_W; expr {[rx [ub $u 0]] - $R_W / 2}}
proc ur {u} {global R_W R_BARS; expr {[rx [ub $u [expr {$R_BARS - 1}]]] + $R_W / 2}}
set XR0 [expr {[rx 0] - $r_p / 2 - 0.5}]
set XR1 [expr {[rx [expr {$r_cols - 1}]] + $r_p / 2 + 0.5}]

# follower track widths (m4 + m5) from the span between the two halves
set rho45 [expr {1.0 / (1.0 / 0.047 + 1.0 / 0.029)}]
set wmax 0
foreach s $segs {
    set i0 [lsearch $fslots $s]; set i1 [lsearch -start [expr {$i0+1}] $fslots $s]
    set span($s) [expr {[fx $i1] - [fx $i0]}]
    set wtrk($s) [q [expr {max(2.0, $rho45 * $span($s) / (4 * $RB_TRK))}]]
    if {$s ni {p0 n0}} {set wmax [expr {max($wmax, $wtrk($s))}]}
}

# ---------------------------------------------------------------------------
# rows and channels, bottom up
# ---------------------------------------------------------------------------
load refnet -silent
set y 2.0
set y_dec [expr {$y + $d_hh + ($D_ROWS - 1) * $d_vp / 2.0}]
set y [expr {$y_dec + ($D_ROWS - 1) * $d_vp / 2.0 + $d_hh + 1.5}]
# channel B
track vdd [expr {$y + $W_PWR/2}] $W_PWR;   set y [expr {$y + $W_PWR + $GAP4}]
track vbp [expr {$y + $W_PWR/2}] $W_PWR;   set y [expr {$y + $W_PWR + 2.0}]
set y_src [expr {$y + $s_hh + 0.6 + ($S_STACK - 1) * $s_vp / 2.0}]
set y [expr {$y_src + ($S_STACK - 1) * $s_vp / 2.0 + $s_hh + 1.5}]
set y_sw  [expr {$y + $sw_wf/2 + 1.0}];    set y [expr {$y_sw + $sw_wf/2 + 1.8}]
# channel T, bottom up: RANGE, steering, tap currents, sense lines
foreach n {range_b range} {
    track $n [expr {$y + $W_G/2 + 0.1}] [expr {$W_G + 0.2}]; set y [expr {$y + $W_G + 0.2 + $GAP4}]
}
# each sense line (m2) under its own tap track (m4): the track sees its own
# net below, not the substrate. P and N groups apart (GAPX) where they
# meet; tap order top down p0..p7 n0..n7 as the ports leave
foreach x $branches {for {set k 1} {$k < 8} {incr k} {
    track sf_$x$k [expr {$y + $W_SIG/2}] $W_SIG; set y [expr {$y + $W_SIG + $GAP4}]
}}
foreach x {n p} {for {set k 7} {$k >= 0} {incr k -1} {
    if {"$x$k" eq "p7"} {set y [expr {$y - $GAPT + $GAPX}]}
    track tap_$x$k [expr {$y + $W_TAP/2}] $W_TAP
    track sense_$x$k [expr {$y + $W_TAP/2}] $W_SNS m2
    set y [expr {$y + max($W_TAP, $W_SNS) + $GAPT}]
}}
# resistor rows: heads at y_row +- (R_L/2 .. R_L/2 + 2.02); each row's
# follower track on its top heads
set y [expr {$y + 1.5}]
set r_in  [expr {$R_L/2 + 0.05}]
set r_out [expr {$R_L/2 + 1.95}]
# bottom up: a row's track on its top heads; segment 0 has a track only
set row_floor $y; set trk_floor [expr {$y - $GAP5}]
foreach s [lreverse $torder] {
    set w $wtrk($s)
    if {$s in $rrows} {
        set yr($s) [expr {max($row_floor + $r_hh, $trk_floor + $GAP5 + $w/2 - $R_L/2 - 1.0)}]
        track fol_$s [expr {$yr($s) + $R_L/2 + 1.0}] $w m45
        set row_floor [expr {$yr($s) + $r_hh + 0.3}]
        set trk_floor [expr {$yr($s) + $R_L/2 + 1.0 + $w/2}]
    } else {
        set yt [expr {max($trk_floor + $GAP5, $row_floor) + $w/2}]
        track fol_$s $yt $w m45
        set trk_floor [expr {$yt + $w/2}]
        set row_floor [expr {$trk_floor + 0.3}]
    }
}
set y [expr {max($row_floor, $trk_floor + $GAP5)}]
set y_fol [expr {$y + 1.0 + $f_hh}];       set y [expr {$y_fol + $f_hh + 1.5}]
foreach n {vss inp inn} {track $n [expr {$y + $W_PWR/2}] $W_PWR; set y [expr {$y + $W_PWR + $GAP4}]}

# ---------------------------------------------------------------------------
# resistor array: every unit vertical, one row a chain, dummies at the ends
# ---------------------------------------------------------------------------
proc heads {s side} {
    global yr r_in r_out
    if {$side eq "t"} {return [list [expr {$yr($s) + $r_in}] [expr {$yr($s) + $r_out}]]}
    return [list [expr {$yr($s) - $r_out}] [expr {$yr($s) - $r_in}]]
}
set r_gx1 [expr {[rx [expr {$r_cols - 1}]] + $R_W/2 + 0.565}]
foreach s $rrows {
    set k $units($s)
    place sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $R_W]] r_$s $XC $yr($s) w $R_W l $R_L nx $r_cols \
        guard 1 viagl 100 viagr 100
    set cl [ub [expr {min($cstart($s), $cend($s))}] 0]
    set ce [ub [expr {max($cstart($s), $cend($s))}] [expr {$R_BARS - 1}]]
    set dir [expr {$cend($s) >= $cstart($s) ? 1 : -1}]
    # a unit's bars in parallel: heads joined at both ends
    for {set u 0} {$u < $k} {incr u} {
        set c [expr {$cstart($s) + $u * $dir}]
        foreach side {t b} {
            lassign [heads $s $side] y0 y1
            rect m1 [expr {[ul $c] - 0.1}] $y0 [expr {[ur $c] + 0.1}] $y1
        }
    }
    # serpentine from the top heads of the first unit
    for {set u 1} {$u < $k} {incr u} {
        lassign [heads $s [expr {$u % 2 ? "b" : "t"}]] y0 y1
        set c [expr {min($cstart($s) + ($u - 1) * $dir, $cstart($s) + $u * $dir)}]
        rect m1 [expr {[ur $c] - 0.1}] $y0 [expr {[ul [expr {$c+1}]] + 0.1}] $y1
    }
    # dummies: their heads joined to the guard ring (vss) on each side
    foreach side {t b} {
        lassign [heads $s $side] y0 y1
        if {$cl > 0} {rect m1 [expr {[rx 0] - $R_W/2 - 0.7}] $y0 [expr {[rx [expr {$cl-1}]] + $R_W/2 - 0.1}] $y1}
        if {$ce < $r_cols - 1} {rect m1 [expr {[rx [expr {$ce+1}]] - $R_W/2 + 0.1}] $y0 [expr {[rx [expr {$r_cols-1}]] + $R_W/2 + 0.7}] $y1}
    }
}

# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------
# followers: gate and vss up, source (with its well) down
set i 0
foreach s $fslots {
    set name f_${s}_[expr {$i < 16 ? "l" : "r"}]
    set F($name) [mos sky130_fd_pr__pfet_01v8_lvt $name [fx $i] $y_fol $f_wf $F_L $f_nf 1 n even split odd]
    incr i
}
# source halves: gate and vdd down, drain up; dummies all on vdd
# each half S_STACK devices in its slot, top one first
set i 0
foreach s $sslots {
    set key [expr {$s eq "dummy" ? "dummy$i" : $s}]
    set S($key) {}
    for {set j 0} {$j < $S_STACK} {incr j} {
        set yj [expr {$y_src + (($S_STACK - 1) / 2.0 - $j) * $s_vp}]
        if {$s eq "dummy"} {
            lappend S($key) [mos sky130_fd_pr__pfet_01v8 sd${i}_$j [sx $i] $yj $s_wf $S_L $s_nf 1 s odd all all]
        } else {
            lappend S($key) [mos sky130_fd_pr__pfet_01v8 s_${s}_$j [sx $i] $yj $s_wf $S_L $s_nf 1 s odd split even $S_BAR]
        }
    }
    incr i
}
# decap: D_ROWS devices, gate up to vbp, everything else vdd
set DC {}
for {set j 0} {$j < $D_ROWS} {incr j} {
    set yj [expr {$y_dec + (($D_ROWS - 1) / 2.0 - $j) * $d_vp}]
    lappend DC [mos sky130_fd_pr__pfet_01v8 decap_$j $XC $yj $d_wf $D_L $d_nf 1 n odd all all]
}
# switch pairs over each B half: tap switch left, steering switch right;
# their even bars (half) drawn as one
set swd [expr {$sw_hw + 1.2}]
foreach s $segs {
    if {$s in {p0 n0} && !$K0_SWITCHES} continue
    set cb [mid [dict get [lindex $S(${s}b) 0] bars odd]]
    set W(t$s) [mos sky130_fd_pr__pfet_01v8_lvt w_t$s [expr {$cb - $swd}] $y_sw $sw_wf $SW_L $SW_NF 0 n odd]
    set W(s$s) [mos sky130_fd_pr__pfet_01v8_lvt w_s$s [expr {$cb + $swd}] $y_sw $sw_wf $SW_L $SW_NF 0 n odd]
    set b0 [dict get $W(t$s) bars even]; set b1 [dict get $W(s$s) bars even]
    rect m2 [lindex $b0 0] [lindex $b0 1] [lindex $b1 2] [lindex $b1 3]
}
# RANGE inverter right of the source array, nfet outside the n-well
set nw_x0 [expr {min([sx 0] - $s_hw, $XC - $d_hw) - 0.5}]
set x_inv [expr {max([sx [expr {[llength $sslots]-1}]] + $s_hw, $XC + $d_hw) + 3.5}]
set nw_x1 [expr {$x_inv + 3.0}]
set x_invn [expr {$nw_x1 + 4.0}]
set IP [mos sky130_fd_pr__pfet_01v8 inv_p $x_inv $y_sw $IP_W $I_L 1 0 n odd]
set IN [mos sky130_fd_pr__nfet_01v8 inv_n $x_invn $y_sw $IN_W $I_L 1 1 n odd split even]
rect nwell $nw_x0 [expr {$y_dec - ($D_ROWS - 1) * $d_vp / 2.0 - $d_hh}] $nw_x1 [expr {$y_sw + $sw_wf/2 + 1.2}]
set X_SPINE [expr {max($x_invn + 4.0, $XC + max($W_F, $W_S, $W_R, $W_D) / 2 + 3.0)}]

# ---------------------------------------------------------------------------
# wiring: least free lines first (chain heads, switches, followers)
# ---------------------------------------------------------------------------
# chain starts: a stack over the whole first head up to the follower track
set hw3 [expr {$R_W/2 - 0.2}]
foreach s $rrows {
  foreach j [list [expr {$R_BARS / 2}]] {
    set xc [rx [ub $cstart($s) $j]]
    lassign [heads $s t] y0 y1
    set yt1 [expr {$TY(fol_$s) + $TW(fol_$s)/2}]
    line3 $xc [expr {2 * $hw3}] $y0 $yt1
    stack 1 3 [expr {$xc - $hw3 + 0.1}] [expr {$y0 + 0.1}] [expr {$xc + $hw3 - 0.1}] [expr {$y1 - 0.1}]
    land fol_$s $xc [expr {2 * $hw3}] $y0
  }
}
# chain ends: a current line and a sense line down from the last head
foreach s $rrows {
    set k $units($s)
    lassign [heads $s [expr {$k % 2 ? "b" : "t"}]] y0 y1
    drop tap_$s [expr {[ul $cend($s)] + 0.3}] [expr {[ur $cend($s)] - 0.3}] $W_SIG $y0 $y1 1
    drop sense_$s [expr {[ul $cend($s)] + 0.3}] [expr {[ur $cend($s)] - 0.3}] $W_SNS $y0 $y1 1
}
# switches: gate and odd bar up to their tracks, sideways over the B half
# or half of a neighbouring A slot (no switches there)
foreach s $segs {
    if {$s in {p0 n0} && !$K0_SWITCHES} continue
    set k [string index $s 1]
    set cb [mid [dict get [lindex $S(${s}b) 0] bars odd]]
    set reach [expr {$s_hw + $s_pitch / 2 - 0.8}]   ;# up to half the neighbouring A slot
    foreach {sw net gnet side} [list t$s tap_$s range_b l s$s [expr {$k == 0 ? "tap_$s" : "sf_$s"}] range r] {
        set g $W($sw)
        set gs [dict get $g gates]
        set yp [dict get $g yp]
        if {$side eq "l"} {
            set lo [expr {$cb - $reach}]; set hi [expr {[lindex $gs 0] - 0.6}]
        } else {
            set lo [expr {[lindex $gs end] + 0.6}]; set hi [expr {$cb + $reach}]
        }
        set xg [gdrop $g n $gnet $lo $hi $W_G]
        rect m1 [expr {min($xg, [lindex $gs 0])}] [expr {$yp - 0.115}] \
                [expr {max($xg, [lindex $gs end])}] [expr {$yp + 0.115}]
        set b [dict get $g bars odd]
        if {$side eq "l"} {set lo [expr {$cb - $reach}]; set hi [lindex $b 2]} \
        else {set lo [lindex $b 0]; set hi [expr {$cb + $reach}]}
        set xo [lindex [drop $net $lo $hi 0.6 [lindex $b 1] [lindex $b 3] 2] 0]
        rect m2 [expr {min($xo - 0.3, [lindex $b 0])}] [lindex $b 1] [expr {max($xo + 0.3, [lindex $b 2])}] [lindex $b 3]
    }
}
# followers: source down in up to four parallel lines, as wide as the
# lines crossing below leave room for; drain and gate up
set fwd [expr {2 * ($f_nf / 2.0 * [pitch $F_L $f_nf] + 0.57) - 1}]
foreach name [lsort [array names F]] {
    regexp {f_([pn]\d)_} $name -> s
    set b [dict get $F($name) bars odd]
    set wsum 0
    for {set n 0} {$n < 4 && $wsum < $fwd - 1} {incr n} {
        set ws {}
        for {set w [q [expr {$fwd - $wsum}]]} {$w >= 1.5} {set w [q [expr {$w - 0.5}]]} {lappend ws $w}
        if {[catch {drop fol_$s [expr {[lindex $b 0]+0.3}] [expr {[lindex $b 2]-0.3}] $ws [lindex $b 1] [expr {[lindex $b 3] - 0.4}] 2} r]} break
        set wsum [expr {$wsum + [lindex $r 1]}]
    }
    if {$wsum == 0} {error "no room for the source of $name"}
    set FDROP($name) [list $wsum [expr {(([lindex $b 1] + [lindex $b 3]) / 2) - $TY(fol_$s)}]]
}
foreach name [lsort [array names F]] {
    regexp {f_([pn]\d)_} $name -> s
    set g $F($name)
    set b [dict get $g bars even]
    drop vss [lindex $b 0] [lindex $b 2] $W_SIG [expr {[lindex $b 1] + 0.4}] [lindex $b 3] 2
    set gs [dict get $g gates]
    set pin [expr {[string index $s 0] eq "p" ? "inp" : "inn"}]
    gdrop $g n $pin [expr {[lindex $gs 0] - 0.3}] [expr {[lindex $gs end] + 0.3}] $W_G
}
# source halves: A drain up to its tap, B drain up to its switch pair;
# gate and vdd down
foreach s [lsort [array names S]] {
  foreach g $S($s) {
    set gs [dict get $g gates]
    if {[string match dummy* $s]} {
        set b [dict get $g bars all]
        drop vdd [lindex $b 0] [lindex $b 2] $W_SIG [lindex $b 1] [lindex $b 3] 2
        gdrop $g s vdd [expr {[lindex $gs 0] - 0.3}] [expr {[lindex $gs end] + 0.3}] $W_G
        continue
    }
    set seg [string range $s 0 1]
    set b [dict get $g bars odd]
    # drains: one line from the lowest device up, via2 on every bar it
    # crosses (shortest tap metal)
    if {$g eq [lindex $S($s) end]} {
      if {[string index $s 2] eq "a" || ($seg in {p0 n0} && !$K0_SWITCHES)} {
        set xh [lindex [drop tap_$seg [lindex $b 0] [lindex $b 2] $W_SIG [lindex $b 1] [lindex $b 3] 2] 0]
        set hv [expr {$W_SIG/2 - 0.1}]
      } else {
        set e [dict get $W(t$seg) bars even]
        set e1 [dict get $W(s$seg) bars even]
        set xh [pickx [expr {max([lindex $b 0], [lindex $e 0]) + 0.1}] [expr {min([lindex $b 2], [lindex $e1 2]) - 0.1}] 0.8 [lindex $b 1] [lindex $e 3]]
        if {$xh eq ""} {error "no room for the drain of $s"}
        line3 $xh 0.8 [lindex $b 1] [lindex $e 3]
        set hv 0.3
        via via2 m2 m3 [expr {$xh-0.3}] [expr {[lindex $b 1]+0.1}] [expr {$xh+0.3}] [expr {[lindex $b 3]-0.1}]
        via via2 m2 m3 [expr {$xh-0.3}] [expr {[lindex $e 1]+0.1}] [expr {$xh+0.3}] [expr {[lindex $e 3]-0.1}]
      }
      foreach gu [lrange $S($s) 0 end-1] {
        set bu [dict get $gu bars odd]
        via via2 m2 m3 [expr {$xh-$hv}] [expr {[lindex $bu 1]+0.1}] [expr {$xh+$hv}] [expr {[lindex $bu 3]-0.1}]
      }
    }
    set b [dict get $g bars even]
    drop vdd [lindex $b 0] [lindex $b 2] $W_SIG [lindex $b 1] [lindex $b 3] 2
    gdrop $g s vbp [expr {[lindex $gs 0] - 0.3}] [expr {[lindex $gs end] + 0.3}] $W_G
  }
}
# joins from a follower track down to channel T: segment 0 (current and
# sense), steering lines. Each goes down under its own right follower half
# (then the left), where the track already reaches and no drop runs below
# it; beside the array as the last resort.
set side [list [expr {$XR1 + 0.5}] [expr {$X_SPINE - 2.0}]]
set sidel [list [expr {[fx 0] - $f_hw}] [expr {$XR0 - 0.5}]]
proc under {s} {
    global fslots f_hw
    set i0 [lsearch $fslots $s]; set i1 [lsearch -start [expr {$i0+1}] $fslots $s]
    list [list [expr {[fx $i1] - $f_hw + 0.5}] [expr {[fx $i1] + $f_hw - 0.5}]] \
         [list [expr {[fx $i0] - $f_hw + 0.5}] [expr {[fx $i0] + $f_hw - 0.5}]]
}
proc join_down {s a b w} {
    global side sidel
    foreach r [concat [under $s] [list $side $sidel]] {
        if {![catch {link $a $b {*}$r $w}]} return
    }
    error "no room to join $a and $b"
}
foreach x $branches {
    foreach {a b w} [list fol_${x}0 tap_${x}0 $W_SIG fol_${x}0 sense_${x}0 $W_SNS] {
        join_down ${x}0 $a $b $w
    }
    for {set k 1} {$k < 8} {incr k} {
        join_down $x$k fol_$x$k sf_$x$k $W_SIG
    }
}
# decap: gate and body up
foreach DCj $DC {
set b [dict get $DCj bars all]
set gs [dict get $DCj gates]
foreach f {0.25 0.75} {
    set xm [expr {[lindex $b 0] + $f * ([lindex $b 2] - [lindex $b 0])}]
    drop vdd [expr {$xm - 12}] [expr {$xm + 12}] $W_SIG [lindex $b 1] [lindex $b 3] 2
    # on the first gate near xm with a free column
    set i0 [expr {int(($xm - [lindex $gs 0]) / [dict get $DCj p] + 0.5)}]
    foreach di {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6} {
        set xg [lindex $gs [expr {$i0 + $di}]]
        if {![catch {gdrop $DCj n vbp [expr {$xg - 0.3}] [expr {$xg + 0.3}] $W_G}]} break
    }
}
}
# inverter: pfet vdd down, outputs and gates up; nfet source to the spine
foreach {g sup} [list $IP vdd $IN vss] {
    set gs [dict get $g gates]
    gdrop $g n range [expr {[lindex $gs 0] - 0.3}] [expr {[lindex $gs 0] + 0.3}] $W_G
    set b [dict get $g bars odd]
    set xo [lindex [drop range_b [expr {[lindex $b 2] + 0.5}] [expr {[lindex $b 2] + 2.0}] $W_G [lindex $b 1] [lindex $b 3] 2] 0]
    rect m2 [lindex $b 0] [lindex $b 1] [expr {$xo + 0.3}] [lindex $b 3]
    set b [dict get $g bars even]
    if {$sup eq "vdd"} {
        set xv [lindex [drop vdd [expr {[lindex $b 0] - 2.0}] [lindex $b 2] $W_G [lindex $b 1] [lindex $b 3] 2] 0]
        rect m2 [expr {min($xv - 0.3, [lindex $b 0])}] [lindex $b 1] [lindex $b 2] [lindex $b 3]
    } else {
        rect m2 [lindex $b 0] [lindex $b 1] [expr {$X_SPINE + 1}] [lindex $b 3]
        set SPINE_Y0 [lindex $b 1]
        via via2 m2 m3 [expr {$X_SPINE - 0.8}] [expr {[lindex $b 1] + 0.1}] [expr {$X_SPINE + 0.8}] [expr {[lindex $b 3] - 0.1}]
    }
}
# vss spine: follower drains, resistor guard rings, inverter nfet
line3 $X_SPINE 2.0 $SPINE_Y0 [expr {$TY(vss) + $W_PWR/2}]
land vss $X_SPINE 2.0
# guard rings to the spine, in the gap between the heads (0.14 um clear)
set tie [expr {min(0.3, $R_L / 2 - 0.0225 - 0.145)}]
foreach s $rrows {
    rect m1 [expr {$r_gx1 - 0.115}] [expr {$yr($s) - $tie}] [expr {$X_SPINE + 1}] [expr {$yr($s) + $tie}]
    stack 1 3 [expr {$X_SPINE - 0.9}] [expr {$yr($s) - 0.5}] [expr {$X_SPINE + 0.9}] [expr {$yr($s) + 0.5}]
}

# ---------------------------------------------------------------------------
# tracks and ports (at the left edge: taps on m2, the rest on m4)
# ---------------------------------------------------------------------------
set ports {inp inn vdd vss vbp range}
foreach x $branches {for {set k 0} {$k < 8} {incr k} {lappend ports sense_$x$k}}
foreach net [array names TY] {
    if {[llength $TX($net)] == 0} continue
    set xs [lsort -real $TX($net)]
    set x0 [lindex $xs 0]; set x1 [lindex $xs end]
    if {$net in $ports} {set x0 0}
    set y0 [expr {$TY($net) - $TW($net)/2}]; set y1 [expr {$TY($net) + $TW($net)/2}]
    rect [expr {$TK($net) eq "m2" ? "m2" : "m4"}] $x0 $y0 $x1 $y1
    if {$TK($net) eq "m45"} {rect m5 $x0 $y0 $x1 $y1}
}
set order {inp inn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vbp range vdd vss}
set i 1
foreach pin $order {
    set net [expr {[regexp {^[pn]\d$} $pin] ? "sense_$pin" : $pin}]
    box values 0um [q [expr {$TY($net) - $TW($net)/2}]]um 1um [q [expr {$TY($net) + $TW($net)/2}]]um
    label $pin c [expr {$TK($net) eq "m2" ? "m2" : "m4"}]
    port make $i
    incr i
}

# ---------------------------------------------------------------------------
# R15: metal from follower sources to each chain start (ohm)
# ---------------------------------------------------------------------------
# half internals: odd strips in parallel, each with mcon (0.36 um pitch) on
# its length, via1 (0.32 um pitch) on half of it, and the m1 strip (0.23 um)
# spreading over that half
set n_odd [expr {$f_nf / 2}]
set r_v1  [expr {4.5 / int(($f_wf / 2 - 0.35) / 0.32) + 9.3 / int($f_wf / 0.36)}]
set r_m1  [expr {0.125 * ($f_wf / 2) / 0.23 / 3}]
set r_int [expr {($r_v1 + $r_m1) / $n_odd}]
# chain start stack: via1, via2, via3 arrays over one head
set a_st  [expr {(2 * $hw3 - 0.2) * ($r_out - $r_in - 0.2)}]
set r_st  [expr {4.5 / ($a_st / 0.1024) + 3.41 / ($a_st / 0.16) * 2}]
puts "R15 seg   track  half   start  total (ohm)"
set worst 0
foreach s $segs {
    set rt [expr {$rho45 * $span($s) / $wtrk($s)}]
    set rh 0
    foreach name [array names FDROP f_${s}_*] {
        lassign $FDROP($name) wd len
        set rh [expr {$rh + $r_int + 0.047 * $len / $wd + 3.41 / ($wd * 3.4 / 0.16) + 3.41 / ($wd * $wtrk($s) / 0.16)}]
    }
    set rs [expr {[string index $s 1] == 0 ? 0 : $r_st}]
    set tot [expr {($rt + $rh) / 4 + $rs}]
    set worst [expr {max($worst, $tot)}]
    puts [format "R15 %-3s %6.3f %6.3f %6.3f %6.3f" $s $rt [expr {$rh / 2}] $rs $tot]
}
puts [format "R15 worst %.3f ohm" $worst]

select top cell
file mkdir $OUT
puts "refnet: [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um"
gds write $OUT/refnet.gds
quit -noprompt
