# bandgap_core: the bandgap core of xschem/bandgap_core.sch, drawn in Magic.
#   make build/layout/bandgap_core.gds      (Magic runs this in build/layout)
#   $PYTHON_EXE layout/resistor_layers.py build/layout/bandgap_core.gds   (rhigh's nSD and EXTBlock)
# Units are um.  Floor plan, bottom to top:
#   row B  npn array (Q1/Q2 common centroid, Q3 beside) | R1/R2/RL array | divider string
#   channel of Metal3 rails, one per net (VSS lowest); row B rises on Metal4, row A drops on Metal2
#   row A  PMOS mirror row in its n-tap ring (with M8) | NMOS diodes, clamps and M14 in a p-tap ring
#   row C  C2 (VIN/VG) over the mirror | C3A..C3F (VP/VSS)
# Metal1 is local, Metal2 drops, Metal3 tracks and rails, Metal4 rises, Metal5/TopMetal1 the MIM caps.

set pdk $::env(PDK_ROOT)/ihp-sg13g2
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load bandgap_core
units microns
snap internal

# ---------------------------------------------------------------- procs
proc g {v} { expr {round($v * 200.0) / 200.0} }
proc r {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}
# via stack from metal m0 up to m1 centred at x y, cut area w x h, pads 0.1 larger
proc via {x y m0 m1 {w 0.62} {h 0.62}} {
    set a [expr {$w / 2.0}]; set b [expr {$h / 2.0}]
    for {set k $m0} {$k <= $m1} {incr k} {
        r m$k [expr {$x-$a-0.1}] [expr {$y-$b-0.1}] [expr {$x+$a+0.1}] [expr {$y+$b+0.1}]
    }
    for {set k $m0} {$k < $m1} {incr k} { r via$k [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}] }
}
proc place {cell x y name} {
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $cell child 0 0 parent [g $x] [g $y]
    identify $name
}
proc dev {type args} {
    magic::gencell_makecell sg13g2::$type {*}[magic::gencell_defaults $type sg13g2 [dict create {*}$args]]
}
# a contacted tap strip; contacts stop 'cut' short of the ends (to keep them off ring corners)
proc tap {diff x1 y1 x2 y2 {cut 0}} {
    r $diff $x1 $y1 $x2 $y2
    r m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        r ${diff}cont [expr {$x1+0.07+$cut}] [expr {$y1+0.07}] [expr {$x2-0.07-$cut}] [expr {$y2-0.07}]
    } else {
        r ${diff}cont [expr {$x1+0.07}] [expr {$y1+0.07+$cut}] [expr {$x2-0.07}] [expr {$y2-0.07-$cut}]
    }
}
proc ring {diff x1 y1 x2 y2 {w 0.8}} {
    tap $diff $x1 $y1 $x2 [expr {$y1+$w}]
    tap $diff $x1 [expr {$y2-$w}] $x2 $y2
    tap $diff $x1 $y1 [expr {$x1+$w}] $y2 [expr {$w+0.3}]
    tap $diff [expr {$x2-$w}] $y1 $x2 $y2 [expr {$w+0.3}]
}
proc lab {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# Channel: one Metal3 rail per net.  drop: Metal2 from a row A pad down to the rail;
# rise: Metal4 from a row B via stack up to the rail (or from the caps down to it).  The rails are
# painted at the end, each as long as its stubs need.
set rails {VSS VQ3 VQ2 VE ST15 VREF VBG VN VP NB}
foreach net $rails { set railY($net) [expr {100.0 + 1.8 * [lsearch $rails $net]}] }
proc drop {net x y {w 0.46}} {
    global railY stub
    r m2 [expr {$x-$w/2}] $railY($net) [expr {$x+$w/2}] $y
    via $x $railY($net) 2 3
    lappend stub($net) $x
}
proc rise {net x y {w 0.8}} {
    global railY stub
    r m4 [expr {$x-$w/2}] $y [expr {$x+$w/2}] $railY($net)
    via $x $railY($net) 3 4
    lappend stub($net) $x
}

# ---------------------------------------------------------------- device cells
set npn npn13G2
set pm8 [dev sg13_hv_pmos w 8 l 8 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]
set pm1 [dev sg13_hv_pmos w 1 l 0.5 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]
set nm4 [dev sg13_hv_nmos w 4 l 4 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]
set nm1 [dev sg13_hv_nmos w 1 l 0.5 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]
set nm20 [dev sg13_hv_nmos w 20 l 1 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]
set r1 [dev rhigh w 10 l 73 bar 0 guard 0]
set r2 [dev rhigh w 2 l 39.2 bar 0 guard 0]
set rl [dev rhigh w 2 l 30 bar 0 guard 0]
set rs [dev rhigh w 1 l 47 bar 0 guard 0]
set c30 [dev cap_cmim w 30 l 30]
set c26 [dev cap_cmim w 26 l 26]
load bandgap_core

# ================================================================ npn array
# Matches Q1 (32 units, VP) to Q2 (128 units, VQ2): a 16 x 10 common centroid, Q1 placed
# mirror-symmetrically about both centre lines (one Q1 in each 5-unit run of a quadrant),
# a ring of dummies (all terminals on VSS) around it, and Q3 (8 units, VQ3) in the column
# beside it between dummies.  Units abut so that their substrate rings merge into one contacted
# p-tap grid (Metal1, VSS), which is also the tie around the array.
# Per unit: Metal1 strap joins collector and base; a stack to the row's Metal3 track, top for VP,
# bottom for VQ2/VQ3.  Emitters: Metal2 strap along each row to a Metal3 track to the VE bus.
# Buses on Metal4 over dummy columns: VP (col 0), VQ2 (col 17), VE and VQ3 (col 19).
set XA 8.0; set YA 8.0; set PX 5.8; set PY 6.21
proc X {c} { global XA PX; expr {$XA + $c * $PX} }
proc Y {r} { global YA PY; expr {$YA + $r * $PY} }
proc unit_kind {c r} {
    if {$r == 0 || $r == 11 || $c == 0 || $c == 17 || $c == 19} { return D }
    if {$c == 18} { return [expr {$r >= 2 && $r <= 9 ? "Q3" : "D"}] }
    set i [expr {min($c-1, 16-$c)}]; set j [expr {min($r-1, 10-$r)}]
    return [expr {(2*$i + $j) % 5 == 2 ? "Q1" : "Q2"}]
}
array set count {Q1 0 Q2 0 Q3 0 D 0}
for {set r 0} {$r <= 11} {incr r} {
    for {set c 0} {$c <= 19} {incr c} {
        set x [X $c]; set y [Y $r]; set k [unit_kind $c $r]
        place $npn $x $y ${k}_[incr count($k)]
        switch $k {
            D  { r m1 [expr {$x-0.975}] [expr {$y-1.26}] [expr {$x+2.9}] [expr {$y+1.25}] }
            Q3 {
                r m1 [expr {$x-1.82}] [expr {$y+1.01}] [expr {$x-0.9}] [expr {$y+1.25}]
                r m1 [expr {$x-1.82}] [expr {$y-1.26}] [expr {$x-0.9}] [expr {$y-1.02}]
                r m1 [expr {$x-1.82}] [expr {$y-2.35}] [expr {$x-1.2}] [expr {$y+1.25}]
                via [expr {$x-1.51}] [expr {$y-1.95}] 1 3
                r m1 [expr {$x+0.3}] [expr {$y-0.3}] [expr {$x+2.9}] [expr {$y+0.3}]
            }
            default {
                r m1 [expr {$x+0.9}] [expr {$y+1.01}] [expr {$x+1.82}] [expr {$y+1.25}]
                r m1 [expr {$x+0.9}] [expr {$y-1.26}] [expr {$x+1.82}] [expr {$y-1.02}]
                r m1 [expr {$x+1.2}] [expr {$y-2.35}] [expr {$x+1.82}] [expr {$y+2.35}]
                via [expr {$x+1.51}] [expr {$y + ($k eq "Q1" ? 1.95 : -1.95)}] 1 3
            }
        }
    }
}
# row tracks
for {set r 1} {$r <= 10} {incr r} {
    set y [Y $r]
    r m3 [expr {[X 0]-2.3}] [expr {$y+1.6}] [expr {[X 16]+1.92}] [expr {$y+2.4}]   ;# VP
    r m3 [expr {[X 1]+1.1}] [expr {$y-2.4}] [expr {[X 17]+1.6}] [expr {$y-1.6}]    ;# VQ2
    r m2 [expr {[X 1]-0.925}] [expr {$y-0.785}] [expr {[X 16]+0.925}] [expr {$y+0.77}] ;# emitters
    via [X 16] $y 2 3
    r m3 [expr {[X 16]-0.41}] [expr {$y-0.41}] [expr {[X 19]-0.6}] [expr {$y+0.41}] ;# VE
    via [expr {[X 0]-0.8}] [expr {$y+2.0}] 3 4
    via [X 17] [expr {$y-2.0}] 3 4
    via [expr {[X 19]-1.2}] $y 3 4
    if {$r >= 2 && $r <= 9} {
        r m3 [expr {[X 18]-1.92}] [expr {$y-2.4}] [expr {[X 19]+2.4}] [expr {$y-1.6}] ;# VQ3
        via [expr {[X 19]+1.4}] [expr {$y-2.0}] 3 4
    }
}
set ybus [expr {[Y 1]-2.6}]
rise VP  [expr {[X 0]-0.8}] $ybus 3.0
rise VQ2 [X 17] $ybus 3.0
rise VE  [expr {[X 19]-1.6}] $ybus 2.0
rise VQ3 [expr {[X 19]+1.4}] [expr {[Y 2]-2.6}] 2.0
# contacted substrate grid over the merged unit rings
set xl [expr {[X 0]-3.15}]; set xr [expr {[X 19]+3.15}]
set yb [expr {[Y 0]-3.13}]; set yt [expr {[Y 11]+3.58}]
for {set j 0} {$j <= 12} {incr j} {
    set yj [expr {[Y 0]-2.88 + $j*$PY}]
    tap psubdiff $xl [expr {$yj-0.25}] $xr [expr {$yj+0.25}]
}
for {set k 0} {$k <= 20} {incr k} {
    set xk [expr {[X 0]-2.9 + $k*$PX}]
    r psubdiff [expr {$xk-0.25}] $yb [expr {$xk+0.25}] $yt
    r m1 [expr {$xk-0.25}] $yb [expr {$xk+0.25}] $yt
    for {set j 0} {$j < 12} {incr j} {
        set yj [expr {[Y 0]-2.88 + $j*$PY}]
        r psubdiffcont [expr {$xk-0.18}] [expr {$yj+0.6}] [expr {$xk+0.18}] [expr {$yj+$PY-0.6}]
    }
}
via [expr {[X 8]+2.9}] [expr {[Y 11]+3.33}] 1 4
rise VSS [expr {[X 8]+2.9}] [expr {[Y 11]+3.33}]

# ================================================================ R1 / R2 / RL array
# Matches R1 (4 x 10u x 73u, VN to VQ2) to R2 (8 x 2u x 39.2u, VBG to VQ3): one row of columns
# d S1 R1_1 S2 R1_2 R1_3 S3 R1_4 S4 d, where each S is a stack of two R2 segments, so that R1's
# wide segments sit between R2's and both have their centroid in the middle; dummies (R2 size,
# all on VSS) at the ends; RL (2 x 2u x 30u, VE to VSS) in a stack beside them; p-tap ring around.
# Series links run on Metal3 lanes above and below the array.
set YR 50.0
set cols {d s1 R1_1 s2 R1_2 R1_3 s3 R1_4 s4 d RL}
set edge [expr {127.0 + 0.8 + 1.5}]
foreach n $cols {
    set hw [expr {[string match R1_* $n] ? 5.2 : 1.2}]
    if {$n ne [lindex $cols 0] || [info exists rx(d)]} { set edge [expr {$edge + ($n eq "RL" ? 2.0 : 1.2)}] }
    lappend rx($n) [expr {$edge + $hw}]
    set edge [expr {$edge + 2*$hw}]
}
# stacks: upper segment at +hs, lower at -hs; middle heads joined on Metal1
proc stack {cell x hs y0 u l} {
    place $cell $x [expr {$y0+$hs}] $u
    place $cell $x [expr {$y0-$hs}] $l
    r m1 [expr {$x-0.98}] [expr {$y0-0.805}] [expr {$x+0.98}] [expr {$y0+0.805}]
}
set ht2 [expr {$YR+20.5+19.84}];  set hb2 [expr {$YR-20.5-19.84}]    ;# R2 stack end heads
set ht1 [expr {$YR+36.78}];       set hb1 [expr {$YR-36.78}]          ;# R1 heads
foreach {n u l} {s1 R2_1 R2_2 s2 R2_4 R2_3 s3 R2_5 R2_6 s4 R2_8 R2_7} { stack $r2 $rx($n) 20.5 $YR $u $l }
foreach n {R1_1 R1_2 R1_3 R1_4} { place $r1 $rx($n) $YR $n }
set i 0
foreach x $rx(d) {
    stack $r2 $x 20.5 $YR RD_[incr i] RD_[incr i]
    r m2 [expr {$x-0.3}] $hb2 [expr {$x+0.3}] $ht2
    r m1 [expr {$x-0.3}] $ht2 [expr {$x+0.3}] [expr {$YR+46.6}]
    r m1 [expr {$x-0.3}] [expr {$YR-46.6}] [expr {$x+0.3}] $hb2
}
stack $rl $rx(RL) 15.9 $YR RL1 RL2
r m1 [expr {$rx(RL)-0.3}] [expr {$YR-46.6}] [expr {$rx(RL)+0.3}] [expr {$YR-31.14}]
# links: {head y, lane y, from column, to column}
proc link {ya yl a b} {
    global rx
    foreach n [list $a $b] {
        set x $rx($n)
        r m2 [expr {$x-0.3}] $ya [expr {$x+0.3}] $yl
        via $x $yl 2 3
    }
    r m3 [expr {$rx($a)-0.41}] [expr {$yl-0.5}] [expr {$rx($b)+0.41}] [expr {$yl+0.5}]
}
link $hb2 [expr {$YR-43}] s1 s2      ;# R2N2
link $hb2 [expr {$YR-43}] s3 s4      ;# R2N6
link $hb1 [expr {$YR-45}] R1_1 R1_2  ;# R1N1
link $hb1 [expr {$YR-45}] R1_3 R1_4  ;# R1N3
link $ht2 [expr {$YR+43}] s2 s3      ;# R2N4
link $ht1 [expr {$YR+45}] R1_2 R1_3  ;# R1N2
foreach {n net h} [list s1 VBG $ht2 R1_1 VN $ht1 R1_4 VQ2 $ht1 s4 VQ3 $ht2 RL VE [expr {$YR+31.14}]] {
    set x $rx($n)
    r m2 [expr {$x-0.41}] $h [expr {$x+0.41}] [expr {$h+0.8}]
    via $x [expr {$h+0.8}] 2 4
    rise $net $x [expr {$h+0.8}]
}
ring psubdiff 127.0 [expr {$YR-47.3}] [expr {$rx(RL)+1.2+1.5+0.8}] [expr {$YR+47.3}]
via 160.0 [expr {$YR+46.9}] 1 4
rise VSS 160.0 [expr {$YR+46.9}]

# ================================================================ divider string
# Matches RS1..RS43 (1u x 47u each, VSS to VBG, VREF between RS27 and RS28, ST15 to M14):
# one row of equal segments in series, dummies (all on VSS) at both ends, p-tap ring around.
# Odd segments link to the next at the top, even ones at the bottom, on Metal1.
set YS 70.0
set XS 207.0
proc sx {i} { global XS; expr {$XS + 3.0 + 2.0 * $i} }
set hts [expr {$YS+23.74}]; set hbs [expr {$YS-23.74}]
for {set i 0} {$i <= 44} {incr i} {
    set x [sx $i]
    place $rs $x $YS [expr {$i == 0 || $i == 44 ? "RSD_$i" : "RS$i"}]
    if {$i == 0 || $i == 44} {
        r m1 [expr {$x-0.3}] $hts [expr {$x+0.3}] [expr {$YS+25.7}]
        r m1 [expr {$x-0.3}] [expr {$YS-25.7}] [expr {$x+0.3}] $hbs
    } elseif {$i < 43} {
        set y [expr {$i % 2 ? $hts : $hbs}]
        r m1 [expr {$x-0.48}] [expr {$y-0.145}] [expr {[sx [expr {$i+1}]]+0.48}] [expr {$y+0.145}]
    }
}
r m1 [expr {[sx 1]-0.3}] [expr {$YS-25.7}] [expr {[sx 1]+0.3}] $hbs    ;# RS1 to VSS
foreach {i net} {15 ST15 27 VREF 43 VBG} {
    set x [sx $i]
    r m2 [expr {$x-0.43}] $hts [expr {$x+0.43}] [expr {$YS+24.6}]
    via $x [expr {$YS+24.6}] 2 4
    rise $net $x [expr {$YS+24.6}]
}
ring psubdiff $XS [expr {$YS-26.41}] [expr {[sx 44]+0.7+1.5+0.8}] [expr {$YS+26.41}]
via 220.0 [expr {$YS+26.01}] 1 4
rise VSS 220.0 [expr {$YS+26.01}]

# ================================================================ PMOS mirror row
# Matches the nine 8u/8u legs M1A..M1D (VP), M2 (VN), M3 (VBG), M4 (NB), M5 (IB1), M6 (IB2):
# one row, interdigitated as M4 M1A M3 M1B M2 M1C M5 M1D M6 so that M1's four legs centre on M2,
# with a dummy at each end (all terminals on VIN); M8 at the end; n-tap ring (VIN) around.
# Gates join on a Metal1 bar (VG); drains drop on Metal2 to the rails.
set YP 125.5
set XP0 12.0
set legs {MD_0 M4 M1A M3 M1B M2 M1C M5 M1D M6 MD_10}
set drain {M4 NB M1A VP M1B VP M1C VP M1D VP M2 VN M3 VBG}
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$XP0 + 9.0*$k}]; set n [lindex $legs $k]
    place $pm8 $x $YP $n
    r m1 [expr {$x+4.06}] [expr {$YP-5.6}] [expr {$x+4.32}] [expr {$YP-3.9}]     ;# source to ring
    if {[string match MD_* $n]} {
        r m1 [expr {$x-4.32}] [expr {$YP-5.6}] [expr {$x-4.06}] [expr {$YP-3.9}]
        r m1 [expr {$x-0.5}] [expr {$YP+4.045}] [expr {$x+0.5}] [expr {$YP+5.6}]
        continue
    }
    set xd [expr {$x-4.19}]
    r m1 [expr {$x-4.32}] [expr {$YP-4.85}] [expr {$x-4.06}] [expr {$YP-3.9}]
    via $xd [expr {$YP-4.5}] 1 2 0.26 0.5
    if {[dict exists $drain $n]} {
        drop [dict get $drain $n] $xd [expr {$YP-4.5}]
    } else {
        r m2 [expr {$xd-0.23}] [expr {$YP-7.5}] [expr {$xd+0.23}] [expr {$YP-4.5}]
        lab [expr {$n eq "M5" ? "IB1" : "IB2"}] m2 [expr {$xd-0.23}] [expr {$YP-7.5}] [expr {$xd+0.23}] [expr {$YP-7.0}]
    }
}
set xg [expr {$XP0 + 45.0}]
lab VG m1 [expr {$XP0+9.0-3.98}] [expr {$YP+4.045}] [expr {$XP0+81.0+3.98}] [expr {$YP+4.405}]
via $xg [expr {$YP+4.65}] 1 2 0.5 0.4
r m2 [expr {$xg-0.25}] [expr {$YP+4.65}] [expr {$xg+0.25}] [expr {$YP+8.5}]
# M8: enable pull-up of VG
set x8 109.0
place $pm1 $x8 $YP M8
r m1 [expr {$x8+0.31}] [expr {$YP-5.6}] [expr {$x8+0.57}] [expr {$YP-0.4}]
r m1 [expr {$x8-0.57}] [expr {$YP-1.4}] [expr {$x8-0.31}] [expr {$YP-0.4}]
via [expr {$x8-0.44}] [expr {$YP-1.05}] 1 2 0.26 0.5
r m2 [expr {$x8-0.67}] [expr {$YP-1.05}] [expr {$x8-0.21}] [expr {$YP+8.5}]
via [expr {$x8-0.44}] [expr {$YP+8.5}] 2 3
r m1 [expr {$x8-0.23}] [expr {$YP+0.545}] [expr {$x8+1.3}] [expr {$YP+1.2}]
via [expr {$x8+1.0}] [expr {$YP+0.9}] 1 2 0.4 0.4
r m2 [expr {$x8+0.75}] [expr {$YP+0.9}] [expr {$x8+1.25}] [expr {$YP+7.5}]
lab ENI m2 [expr {$x8+0.75}] [expr {$YP+7.0}] [expr {$x8+1.25}] [expr {$YP+7.5}]
# VG: Metal3 from the gate bar to M8's drain, Metal5 up to C2
via $xg [expr {$YP+8.5}] 2 5
r m3 $xg [expr {$YP+8.1}] [expr {$x8-0.44}] [expr {$YP+8.9}]
set xpl [expr {$XP0-4.52-1.0-0.8}]; set xpr [expr {$x8+0.77+1.0+0.8}]
ring nsubdiff $xpl [expr {$YP-6.3}] $xpr [expr {$YP+6.3}]
r nwell [expr {$xpl-0.31}] [expr {$YP-6.61}] [expr {$xpr+0.31}] [expr {$YP+6.61}]
lab VIN m1 30.0 [expr {$YP-6.3}] 31.0 [expr {$YP-5.5}]

# ================================================================ NMOS block
# M7A/M7B (NB diodes, side by side), clamps M9..M13 (gates on ENB), latch breaker M14; p-tap ring.
set YN14 131.1
foreach {n x} {M7A 118.0 M7B 124.2} {
    place $nm4 $x $YP $n
    r m1 [expr {$x+2.06}] [expr {$YP-5.6}] [expr {$x+2.32}] [expr {$YP-1.9}]
    r m1 [expr {$x-2.32}] [expr {$YP+1.7}] [expr {$x-1.9}] [expr {$YP+2.205}]
    r m1 [expr {$x-2.32}] [expr {$YP-2.9}] [expr {$x-2.06}] [expr {$YP-1.9}]
    via [expr {$x-2.19}] [expr {$YP-2.45}] 1 2 0.26 0.5
    drop NB [expr {$x-2.19}] [expr {$YP-2.45}]
}
foreach {n x net} {M9 128.7 VP M10 131.5 VN M11 134.3 VBG M12 137.1 VREF M13 139.9 NB} {
    place $nm1 $x $YP $n
    r m1 [expr {$x+0.31}] [expr {$YP-5.6}] [expr {$x+0.57}] [expr {$YP-0.4}]
    r m1 [expr {$x-0.57}] [expr {$YP-1.4}] [expr {$x-0.31}] [expr {$YP-0.4}]
    via [expr {$x-0.44}] [expr {$YP-1.05}] 1 2 0.26 0.5
    drop $net [expr {$x-0.44}] [expr {$YP-1.05}]
}
lab ENB m1 [expr {128.7-0.23}] [expr {$YP+0.545}] [expr {139.9+0.23}] [expr {$YP+0.705}]
set x 143.0
place $nm20 $x $YN14 M14
r m1 [expr {$x+0.56}] [expr {$YP-5.6}] [expr {$x+0.82}] [expr {$YN14-9.9}]
r m1 [expr {$x-0.82}] [expr {$YN14-10.85}] [expr {$x-0.56}] [expr {$YN14-9.9}]
via [expr {$x-0.69}] [expr {$YN14-10.5}] 1 2 0.26 0.5
drop VP [expr {$x-0.69}] [expr {$YN14-10.5}]
r m1 [expr {$x-0.48}] [expr {$YN14+10.045}] [expr {$x+0.48}] [expr {$YN14+10.9}]
via $x [expr {$YN14+10.55}] 1 2 0.4 0.4
r m2 $x [expr {$YN14+10.3}] [expr {$x+2.23}] [expr {$YN14+10.8}]
drop ST15 [expr {$x+2.0}] [expr {$YN14+10.8}]
ring psubdiff 113.5 [expr {$YP-6.3}] 146.7 [expr {$YN14+11.4+0.8}]
via 127.35 [expr {$YP-5.9}] 1 2
drop VSS 127.35 [expr {$YP-5.9}]

# ================================================================ MIM caps
# C2 (26u x 26u, top VIN, bottom VG) over the mirror.  C3A..C3F (30u x 30u, top VP, bottom VSS)
# in a row, bottom plates abutted into one Metal5 plate, top plates joined on TopMetal1.
set YC2 [expr {$YP + 23.6}]
place $c26 $xg $YC2 C2
r m5 [expr {$xg-0.5}] [expr {$YP+8.5}] [expr {$xg+0.5}] [expr {$YC2-13.0}]
proc topvia {x y} {
    r m5 [expr {$x-0.7}] [expr {$y-0.7}] [expr {$x+0.7}] [expr {$y+0.7}]
    r m6 [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
    r via5 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
}
set xv [expr {$xg-16.0}]
r m6 [expr {$xv-1.0}] [expr {$YC2-1.0}] [expr {$xg-12.5}] [expr {$YC2+1.0}]
topvia $xv $YC2
via $xv $YC2 4 5
r m4 [expr {$xv-0.4}] [expr {$YP+5.9}] [expr {$xv+0.4}] $YC2
via $xv [expr {$YP+5.9}] 1 4
set YC3 165.0
set names {C3A C3B C3C C3D C3E C3F}
for {set i 0} {$i < 6} {incr i} { place $c30 [expr {90.6 + 31.2*$i}] $YC3 [lindex $names $i] }
r m6 [expr {90.6-14.8}] [expr {$YC3-14.8}] [expr {90.6+5*31.2+14.8}] [expr {$YC3+14.8}]
r m6 [expr {90.6+5*31.2+14.0}] [expr {$YC3-1.0}] 271.0 [expr {$YC3+1.0}]
topvia 270.0 $YC3
via 270.0 $YC3 4 5
rise VP 270.0 $YC3
via 257.0 [expr {$YC3-14.0}] 4 5
rise VSS 257.0 [expr {$YC3-14.0}]

# ================================================================ rails and ports
foreach net $rails {
    set xs [lsort -real $stub($net)]
    set y $railY($net)
    r m3 [expr {[lindex $xs 0]-0.6}] [expr {$y-0.5}] [expr {[lindex $xs end]+0.6}] [expr {$y+0.5}]
}
foreach net {VSS VP VN VBG VREF NB} {
    set x [expr {[lindex [lsort -real $stub($net)] 0] + 1.5}]
    lab $net m3 $x [expr {$railY($net)-0.5}] [expr {$x+1.0}] [expr {$railY($net)+0.5}]
}

select top cell
puts "bandgap_core bbox (um): [box values]"
gds write bandgap_core
quit -noprompt
