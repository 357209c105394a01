# Bandgap core layout

# Read the kit cells
set pdk $::env(PDK_ROOT)/ihp-sg13g2
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load bandgap_core
units microns
snap internal

# Snap to the 5 nm grid
proc g {v} { expr {round($v * 200.0) / 200.0} }
proc r {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}

# Stack vias from m0 to m1
proc via {x y m0 m1 {w 0.62} {h 0.62}} {
    set a [expr {$w / 2.0}]; set b [expr {$h / 2.0}]
    for {set k $m0} {$k <= $m1} {incr k} {
        r m$k [expr {$x-$a-0.1}] [expr {$y-$b-0.1}] [expr {$x+$a+0.1}] [expr {$y+$b+0.1}]
    }
    for {set k $m0} {$k < $m1} {incr k} { r via$k [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}] }
}

# Drop a small via stack
proc cvia {x y m0 m1} {
    for {set k $m0} {$k <= $m1} {incr k} {
        r m$k [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    }
    for {set k $m0} {$k < $m1} {incr k} { r via$k [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
}

# Place and name an instance
proc place {cell x y name} {
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $cell child 0 0 parent [g $x] [g $y]
    identify $name
}

# Generate a kit device cell
proc dev {type args} {
    magic::gencell_makecell sg13g2::$type {*}[magic::gencell_defaults $type sg13g2 [dict create {*}$args]]
}

# Draw a contacted tap strip
# Stop the contacts 'cut' short of the strip ends, because a contact at a ring corner
# lands too close to the crossing strip.
proc tap {diff x1 y1 x2 y2 {cut 0}} {
    r $diff $x1 $y1 $x2 $y2
    r m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        r ${diff}cont [expr {$x1+0.07+$cut}] [expr {$y1+0.07}] [expr {$x2-0.07-$cut}] [expr {$y2-0.07}]
    } else {
        r ${diff}cont [expr {$x1+0.07}] [expr {$y1+0.07+$cut}] [expr {$x2-0.07}] [expr {$y2-0.07-$cut}]
    }
}

# Draw a tap ring
proc ring {diff x1 y1 x2 y2 {w 0.8}} {
    tap $diff $x1 $y1 $x2 [expr {$y1+$w}]
    tap $diff $x1 [expr {$y2-$w}] $x2 $y2
    tap $diff $x1 $y1 [expr {$x1+$w}] $y2 [expr {$w+0.3}]
    tap $diff [expr {$x2-$w}] $y1 $x2 $y2 [expr {$w+0.3}]
}

# Label a port
proc lab {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# Place the channel rails
# Each net gets one Metal3 rail between the lower arrays and the transistor row. Drops come
# down on Metal2 and rises come up on Metal4, and each rail is painted last, as long as its
# stubs need.
set rails {VSS VQ3 VQ2 VE ST15 VREF VBG VN VP NB}
foreach net $rails { set railY($net) [expr {145.0 + 1.8 * [lsearch $rails $net]}] }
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

# Generate the device cells
# The npn13G2 unit comes from the kit library as it is.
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
set rta [dev rhigh w 1 l 22.84 bar 0 guard 0]
set rtb [dev rhigh w 1 l 0.5 bar 0 guard 0]
set rf [dev rhigh w 1 l 2.1 bar 0 guard 0]
set swt [dev sg13_hv_nmos w 0.3 l 0.45 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]
set swb [dev sg13_hv_nmos w 0.3 l 0.45 nf 1 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1]
set c30 [dev cap_cmim w 30 l 30]
set c26 [dev cap_cmim w 26 l 26]
load bandgap_core

# npn array
# Match Q1 (32 units, VP) to Q2 (256 units, VQ2) in a 16 x 18 common centroid. Each quadrant
# holds one Q1 per column, mirrored about both centre lines. Q3 (8 units, VQ3) sits in the
# column beside it, and a ring of dummies on VSS surrounds both.
# The units abut so that their substrate rings merge into one p-tap grid on VSS.
set XA 8.0; set YA 8.0; set PX 5.8; set PY 6.21
proc X {c} { global XA PX; expr {$XA + $c * $PX} }
proc Y {r} { global YA PY; expr {$YA + $r * $PY} }
proc unit_kind {c r} {
    if {$r == 0 || $r == 19 || $c == 0 || $c == 17 || $c == 19} { return D }
    if {$c == 18} { return [expr {$r >= 6 && $r <= 13 ? "Q3" : "D"}] }
    set i [expr {min($c-1, 16-$c)}]; set j [expr {min($r-1, 18-$r)}]
    return [expr {($i + 2*$j) % 9 == 4 ? "Q1" : "Q2"}]
}

# Place the units and strap collector to base
array set count {Q1 0 Q2 0 Q3 0 D 0}
for {set r 0} {$r <= 19} {incr r} {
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

# Run the row tracks
# VP runs above each row and VQ2 below it, and the emitters join on Metal2 to the VE track.
for {set r 1} {$r <= 18} {incr r} {
    set y [Y $r]
    r m3 [expr {[X 0]-2.3}] [expr {$y+1.6}] [expr {[X 16]+1.92}] [expr {$y+2.4}]   ;# VP
    r m3 [expr {[X 1]+1.1}] [expr {$y-2.4}] [expr {[X 17]+1.6}] [expr {$y-1.6}]    ;# VQ2
    r m2 [expr {[X 1]-0.925}] [expr {$y-0.785}] [expr {[X 16]+0.925}] [expr {$y+0.77}] ;# emitters
    via [X 16] $y 2 3
    r m3 [expr {[X 16]-0.41}] [expr {$y-0.41}] [expr {[X 19]-0.6}] [expr {$y+0.41}] ;# VE
    via [expr {[X 0]-0.8}] [expr {$y+2.0}] 3 4
    via [X 17] [expr {$y-2.0}] 3 4
    via [expr {[X 19]-1.2}] $y 3 4
    if {$r >= 6 && $r <= 13} {
        r m3 [expr {[X 18]-1.92}] [expr {$y-2.4}] [expr {[X 19]+2.4}] [expr {$y-1.6}] ;# VQ3
        via [expr {[X 19]+1.4}] [expr {$y-2.0}] 3 4
    }
}

# Rise on the dummy columns
set ybus [expr {[Y 1]-2.6}]
rise VP  [expr {[X 0]-0.8}] $ybus 3.0
rise VQ2 [X 17] $ybus 3.0
rise VE  [expr {[X 19]-1.6}] $ybus 2.0
rise VQ3 [expr {[X 19]+1.4}] [expr {[Y 6]-2.6}] 2.0

# Contact the substrate grid
set xl [expr {[X 0]-3.15}]; set xr [expr {[X 19]+3.15}]
set yb [expr {[Y 0]-3.13}]; set yt [expr {[Y 19]+3.58}]
for {set j 0} {$j <= 20} {incr j} {
    set yj [expr {[Y 0]-2.88 + $j*$PY}]
    tap psubdiff $xl [expr {$yj-0.25}] $xr [expr {$yj+0.25}]
}
for {set k 0} {$k <= 20} {incr k} {
    set xk [expr {[X 0]-2.9 + $k*$PX}]
    r psubdiff [expr {$xk-0.25}] $yb [expr {$xk+0.25}] $yt
    r m1 [expr {$xk-0.25}] $yb [expr {$xk+0.25}] $yt
    for {set j 0} {$j < 20} {incr j} {
        set yj [expr {[Y 0]-2.88 + $j*$PY}]
        r psubdiffcont [expr {$xk-0.18}] [expr {$yj+0.6}] [expr {$xk+0.18}] [expr {$yj+$PY-0.6}]
    }
}

# Tie the grid to VSS
via [expr {[X 8]+2.9}] [expr {[Y 19]+3.33}] 1 4
rise VSS [expr {[X 8]+2.9}] [expr {[Y 19]+3.33}]

# R1 / R2 / RL array
# Match R1 (5 x 10u x 73u, VN to VQ2) to R2 (8 x 2u x 39.2u, VBG to VQ3) in one row of columns,
# R1 alternating with stacks of two R2 so that both centre on R1_3. Dummies of R2 size on VSS
# close the row, RL (2 x 2u x 30u, VE to VSS) stands beside it, and a p-tap ring surrounds all.
set YR 50.0
set cols {d R1_1 s1 R1_2 s2 R1_3 s3 R1_4 s4 R1_5 d RL}
set edge [expr {127.0 + 0.8 + 1.5}]
foreach n $cols {
    set hw [expr {[string match R1_* $n] ? 5.2 : 1.2}]
    if {$n ne [lindex $cols 0] || [info exists rx(d)]} { set edge [expr {$edge + ($n eq "RL" ? 2.0 : 1.2)}] }
    lappend rx($n) [expr {$edge + $hw}]
    set edge [expr {$edge + 2*$hw}]
}

# Stack two segments, joined in the middle
proc stack {cell x hs y0 u l} {
    place $cell $x [expr {$y0+$hs}] $u
    place $cell $x [expr {$y0-$hs}] $l
    r m1 [expr {$x-0.98}] [expr {$y0-0.805}] [expr {$x+0.98}] [expr {$y0+0.805}]
}

# Place the segments
set ht2 [expr {$YR+20.5+19.84}];  set hb2 [expr {$YR-20.5-19.84}]
set ht1 [expr {$YR+36.78}];       set hb1 [expr {$YR-36.78}]
foreach {n u l} {s1 R2_1 R2_2 s2 R2_4 R2_3 s3 R2_5 R2_6 s4 R2_8 R2_7} { stack $r2 $rx($n) 20.5 $YR $u $l }
foreach n {R1_1 R1_2 R1_3 R1_4 R1_5} { place $r1 $rx($n) $YR $n }

# Tie the dummies to the ring
set i 0
foreach x $rx(d) {
    stack $r2 $x 20.5 $YR RD_[incr i] RD_[incr i]
    r m2 [expr {$x-0.3}] $hb2 [expr {$x+0.3}] $ht2
    r m1 [expr {$x-0.3}] $ht2 [expr {$x+0.3}] [expr {$YR+46.6}]
    r m1 [expr {$x-0.3}] [expr {$YR-46.6}] [expr {$x+0.3}] $hb2
}
stack $rl $rx(RL) 15.9 $YR RL1 RL2
r m1 [expr {$rx(RL)-0.3}] [expr {$YR-46.6}] [expr {$rx(RL)+0.3}] [expr {$YR-31.14}]

# Link the series segments on Metal3 lanes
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
link $ht2 [expr {$YR+43}] s2 s3      ;# R2N4
link $hb1 [expr {$YR-45}] R1_1 R1_2  ;# R1N1
link $ht1 [expr {$YR+45}] R1_2 R1_3  ;# R1N2
link $hb1 [expr {$YR-45}] R1_3 R1_4  ;# R1N3
link $ht1 [expr {$YR+45}] R1_4 R1_5  ;# R1N4

# Rise from the array ends
foreach {n net h} [list s1 VBG $ht2 R1_1 VN $ht1 s4 VQ3 $ht2 RL VE [expr {$YR+31.14}]] {
    set x $rx($n)
    r m2 [expr {$x-0.41}] $h [expr {$x+0.41}] [expr {$h+0.8}]
    via $x [expr {$h+0.8}] 2 4
    rise $net $x [expr {$h+0.8}]
}

# Rise from the VQ2 end over the end dummy
# R1 has an odd count, so its VQ2 end is at the bottom. Its rise runs over the dummy to keep
# Metal4 off the matched segments.
set x $rx(R1_5); set xd [lindex $rx(d) 1]; set y [expr {$hb1-0.8}]
r m2 [expr {$x-0.41}] $y [expr {$x+0.41}] $hb1
via $x $y 2 3
r m3 [expr {$x-0.41}] [expr {$y-0.41}] [expr {$xd+0.41}] [expr {$y+0.41}]
via $xd $y 3 4
rise VQ2 $xd $y

# Ring the array
set xre [expr {$rx(RL)+1.2+1.5+0.8}]
ring psubdiff 127.0 [expr {$YR-47.3}] $xre [expr {$YR+47.3}]
set x [lindex $rx(d) 0]
via $x [expr {$YR+46.9}] 1 4
rise VSS $x [expr {$YR+46.9}]

# Divider string
# Match RS1..RS43 (1u x 47u, VSS to VBG) to one another in one row of equal segments, with
# ST15 to M14. The trim pieces RTA and RTB stand in the columns of RS27 and RS28, each with
# its lower head on the row's link. Dummies on VSS close the row and a p-tap ring surrounds it.
set YS 70.0
set XS [expr {$xre + 3.0}]
proc sx {i} { global XS; expr {$XS + 3.0 + 2.0 * $i} }
set hts [expr {$YS+23.74}]; set hbs [expr {$YS-23.74}]
set hta [expr {$hbs+2*11.66}]; set htb [expr {$hbs+2*0.49}]

# Place the segments and link them on Metal1
for {set i 0} {$i <= 44} {incr i} {
    set x [sx $i]
    switch $i {
        27 { place $rta $x [expr {$hbs+11.66}] RTA }
        28 { place $rtb $x [expr {$hbs+0.49}] RTB }
        default { place $rs $x $YS [expr {$i == 0 || $i == 44 ? "RSD_$i" : "RS$i"}] }
    }
    if {$i == 0 || $i == 44} {
        r m1 [expr {$x-0.3}] $hts [expr {$x+0.3}] [expr {$YS+25.7}]
        r m1 [expr {$x-0.3}] [expr {$YS-25.7}] [expr {$x+0.3}] $hbs
    } elseif {$i < 43 && $i != 27} {
        set y [expr {$i % 2 ? $hts : $hbs}]
        r m1 [expr {$x-0.48}] [expr {$y-0.145}] [expr {[sx [expr {$i+1}]]+0.48}] [expr {$y+0.145}]
    }
}
r m1 [expr {[sx 1]-0.3}] [expr {$YS-25.7}] [expr {[sx 1]+0.3}] $hbs    ;# RS1 to VSS

# Rise from the taps
foreach {i net} {15 ST15 43 VBG} {
    set x [sx $i]
    r m2 [expr {$x-0.43}] $hts [expr {$x+0.43}] [expr {$YS+24.6}]
    via $x [expr {$YS+24.6}] 2 4
    rise $net $x [expr {$YS+24.6}]
}

# Ring the string
ring psubdiff $XS [expr {$YS-26.41}] [expr {[sx 44]+0.7+1.5+0.8}] [expr {$YS+26.41}]
set x [expr {[sx 0]+10.0}]
via $x [expr {$YS+26.01}] 1 4
rise VSS $x [expr {$YS+26.01}]

# Fine string
# Match RF1..RF32 (1u x 2.1u, from the top of RTA to the top of RTB) in a second row inside
# the string's ring, on the pitch and width of the coarse units, with a dummy on VSS at each
# end. RFk lies above FS(k-1), and each node leaves on Metal2 up the gap to the right of its
# column. The row's ends reach RTA and RTB on one Metal3 track over the ring's middle strip.
set YF [expr {$YS+29.6}]
set htf [expr {$YF+1.29}]; set hbf [expr {$YF-1.29}]
set YT [expr {$YS+26.0}]
proc fx {j} { sx [expr {$j + 11}] }
proc gap {j} { expr {[fx $j] + 1.0} }

# Place the segments and link them on Metal2
for {set j 0} {$j <= 33} {incr j} {
    set x [fx $j]
    place $rf $x $YF [expr {$j == 0 || $j == 33 ? "RFD_$j" : "RF$j"}]
    if {$j == 0 || $j == 33} {
        r m1 [expr {$x-0.3}] $htf [expr {$x+0.3}] [expr {$YF+3.2}]
        r m1 [expr {$x-0.3}] [expr {$YS+26.3}] [expr {$x+0.3}] $hbf
    } elseif {$j < 32} {
        set y [expr {$j % 2 ? $htf : $hbf}]
        r m2 [expr {$x-0.43}] [expr {$y-0.185}] [expr {[fx [expr {$j+1}]]+0.43}] [expr {$y+0.185}]
    }
}

# Join the row's ends to the trim pieces
foreach {j end top} [list 1 0 $hta 32 32 $htb] {
    set xe [gap $end]; set xt [sx [expr {$end ? 28 : 27}]]
    r m2 [expr {min([fx $j],$xe)-0.15}] [expr {$hbf-0.185}] [expr {max([fx $j],$xe)+0.15}] [expr {$hbf+0.185}]
    r m2 [expr {$xe-0.15}] [expr {$YT-0.15}] [expr {$xe+0.15}] $hbf
    r m2 [expr {$xt-0.15}] $top [expr {$xt+0.15}] [expr {$YT+0.15}]
    cvia $xe $YT 2 3
    cvia $xt $YT 2 3
    r m3 [expr {min($xe,$xt)-0.15}] [expr {$YT-0.15}] [expr {max($xe,$xt)+0.15}] [expr {$YT+0.15}]
}

# Ring the row
ring psubdiff [expr {[fx 0]-3.0}] [expr {$YS+25.61}] [expr {[sx 44]+3.0}] [expr {$YF+3.96}]

# Selector tree
# Five rows of switches, SEL0 next to the string. In each row the even switch of a pair
# passes while its bit is 0 (gate on SELN, contact below) and the odd one while it is 1
# (gate on SEL, contact above). Sources and drains leave on Metal2 on the side away from
# their gate contact, and each row's outputs pair up on a Metal3 track above it. The
# switches are 0.3u x 0.45u, the smallest hv device, for the least charge and leakage.
set YR1 [expr {$YF+6.0}]
set PR 4.6
set xl [expr {[gap 0]-3.0}]; set xr [expr {[gap 31]+3.0}]

# Place one switch with its source at xs
proc switch_at {level index xs y} {
    global swt swb
    set cx [expr {$xs-0.415}]
    set odd [expr {$index % 2}]
    place [expr {$odd ? $swt : $swb}] $cx $y MT${level}_$index
    set s [expr {$odd ? -1 : 1}]
    set yv [expr {$y+0.5*$s}]
    foreach xc [list $xs [expr {$xs-0.83}]] {
        r m1 [expr {$xc-0.13}] [expr {min($y+0.015*$s,$yv)}] [expr {$xc+0.13}] [expr {max($y+0.015*$s,$yv)}]
        cvia $xc $yv 1 2
    }
    r m1 [expr {$cx-0.13}] [expr {$y-0.2*$s}] [expr {$cx+0.13}] [expr {$y-1.33*$s}]
    return $yv
}

# Place the rows and their tracks
for {set k 0} {$k < 32} {incr k} { set tin($k) [gap $k] }
set drops {}
for {set level 1} {$level <= 5} {incr level} {
    set y [expr {$YR1+($level-1)*$PR}]
    set yt [expr {$y+2.3}]
    set switches [expr {32 >> ($level-1)}]
    for {set k 0} {$k < $switches} {incr k} {
        set yv [switch_at $level $k $tin($k) $y]
        set tout($k) [expr {$tin($k)-0.83}]
        if {$level == 1} {
            r m2 [expr {$tin($k)-0.15}] [expr {$k % 2 ? $htf : $hbf}] [expr {$tin($k)+0.15}] $yv
            label FS$k center m2
        } else {
            r m2 [expr {$tin($k)-0.15}] $ylast [expr {$tin($k)+0.15}] $yv
        }
        r m2 [expr {$tout($k)-0.15}] $yv [expr {$tout($k)+0.15}] $yt
        cvia $tout($k) $yt 2 3
    }
    for {set k 0} {$k < $switches} {incr k 2} {
        set k1 [expr {$k+1}]
        r m3 [expr {$tout($k)-0.15}] [expr {$yt-0.15}] [expr {$tout($k1)+0.15}] [expr {$yt+0.15}]
        set tin([expr {$k/2}]) [expr {($tout($k)+$tout($k1))/2.0}]
    }
    for {set k 0} {$k < $switches/2} {incr k} { if {$level < 5} { cvia $tin($k) $yt 2 3 } }
    set ylast $yt
    lab SELN[expr {$level-1}] m1 $xl [expr {$y-1.33}] [expr {$xl+0.6}] [expr {$y-1.07}]
    r m1 $xl [expr {$y-1.33}] $xr [expr {$y-1.07}]
    lab SEL[expr {$level-1}] m1 $xl [expr {$y+1.07}] [expr {$xl+0.6}] [expr {$y+1.33}]
    r m1 $xl [expr {$y+1.07}] $xr [expr {$y+1.33}]
}

# Rise from the tree's output
via $tin(0) $ylast 3 4
rise VREF $tin(0) $ylast

# Tie the tree's top tap strip to VSS
set yp [expr {$ylast+1.5}]
tap psubdiff $xl $yp $xr [expr {$yp+0.8}]
via [expr {$xr-1.0}] [expr {$yp+0.4}] 1 2
drop VSS [expr {$xr-1.0}] [expr {$yp+0.4}]

# PMOS mirror row
# Match the nine 8u/8u legs M1A..M1D (VP), M2 (VN), M3 (VBG), M4 (NB), M5 (IB1) and M6 (IB2)
# in one row, interdigitated as M4 M1A M3 M1B M2 M1C M5 M1D M6 so that M1 centres on M2.
# Dummies on VIN close the row, M8 follows it, and an n-tap ring on VIN surrounds both.
set YP [expr {$railY(NB) + 9.3}]
set XP0 12.0
set legs {MD_0 M4 M1A M3 M1B M2 M1C M5 M1D M6 MD_10}
set drain {M4 NB M1A VP M1B VP M1C VP M1D VP M2 VN M3 VBG}

# Place the legs and drop the drains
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

# Join the gates
set xg [expr {$XP0 + 45.0}]
lab VG m1 [expr {$XP0+9.0-3.98}] [expr {$YP+4.045}] [expr {$XP0+81.0+3.98}] [expr {$YP+4.405}]
via $xg [expr {$YP+4.65}] 1 2 0.5 0.4
r m2 [expr {$xg-0.25}] [expr {$YP+4.65}] [expr {$xg+0.25}] [expr {$YP+8.5}]

# Place the VG clamp M8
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

# Route VG to M8 and up to C2
via $xg [expr {$YP+8.5}] 2 5
r m3 $xg [expr {$YP+8.1}] [expr {$x8-0.44}] [expr {$YP+8.9}]

# Ring the row
set xpl [expr {$XP0-4.52-1.0-0.8}]; set xpr [expr {$x8+0.77+1.0+0.8}]
ring nsubdiff $xpl [expr {$YP-6.3}] $xpr [expr {$YP+6.3}]
r nwell [expr {$xpl-0.31}] [expr {$YP-6.61}] [expr {$xpr+0.31}] [expr {$YP+6.61}]
lab VIN m1 30.0 [expr {$YP-6.3}] 31.0 [expr {$YP-5.5}]

# NMOS block in a p-tap ring
set YN14 [expr {$YP + 5.6}]

# Place the NB diodes
foreach {n x} {M7A 118.0 M7B 124.2} {
    place $nm4 $x $YP $n
    r m1 [expr {$x+2.06}] [expr {$YP-5.6}] [expr {$x+2.32}] [expr {$YP-1.9}]
    r m1 [expr {$x-2.32}] [expr {$YP+1.7}] [expr {$x-1.9}] [expr {$YP+2.205}]
    r m1 [expr {$x-2.32}] [expr {$YP-2.9}] [expr {$x-2.06}] [expr {$YP-1.9}]
    via [expr {$x-2.19}] [expr {$YP-2.45}] 1 2 0.26 0.5
    drop NB [expr {$x-2.19}] [expr {$YP-2.45}]
}

# Place the clamps
foreach {n x net} {M9 128.7 VP M10 131.5 VN M11 134.3 VBG M12 137.1 VREF M13 139.9 NB} {
    place $nm1 $x $YP $n
    r m1 [expr {$x+0.31}] [expr {$YP-5.6}] [expr {$x+0.57}] [expr {$YP-0.4}]
    r m1 [expr {$x-0.57}] [expr {$YP-1.4}] [expr {$x-0.31}] [expr {$YP-0.4}]
    via [expr {$x-0.44}] [expr {$YP-1.05}] 1 2 0.26 0.5
    drop $net [expr {$x-0.44}] [expr {$YP-1.05}]
}
lab ENB m1 [expr {128.7-0.23}] [expr {$YP+0.545}] [expr {139.9+0.23}] [expr {$YP+0.705}]

# Place the latch breaker M14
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

# Ring the block
ring psubdiff 113.5 [expr {$YP-6.3}] 146.7 [expr {$YN14+11.4+0.8}]
via 127.35 [expr {$YP-5.9}] 1 2
drop VSS 127.35 [expr {$YP-5.9}]

# MIM caps
# Place C2 (VIN to VG) over the mirror
set YC2 [expr {$YP + 23.6}]
place $c26 $xg $YC2 C2
r m5 [expr {$xg-0.5}] [expr {$YP+8.5}] [expr {$xg+0.5}] [expr {$YC2-13.0}]

# Drop a TopMetal1 via
proc topvia {x y} {
    r m5 [expr {$x-0.7}] [expr {$y-0.7}] [expr {$x+0.7}] [expr {$y+0.7}]
    r m6 [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
    r via5 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
}

# Join C2's bottom plate to VG
set xv [expr {$xg-16.0}]
r m6 [expr {$xv-1.0}] [expr {$YC2-1.0}] [expr {$xg-12.5}] [expr {$YC2+1.0}]
topvia $xv $YC2
via $xv $YC2 4 5
r m4 [expr {$xv-0.4}] [expr {$YP+5.9}] [expr {$xv+0.4}] $YC2
via $xv [expr {$YP+5.9}] 1 4

# Place C3A..C3F (VP to VSS) in a row
# The bottom plates abut into one Metal5 plate and the top plates join on TopMetal1.
set YC3 [expr {$YP + 39.5}]
set names {C3A C3B C3C C3D C3E C3F}
for {set i 0} {$i < 6} {incr i} { place $c30 [expr {90.6 + 31.2*$i}] $YC3 [lindex $names $i] }
r m6 [expr {90.6-14.8}] [expr {$YC3-14.8}] [expr {90.6+5*31.2+14.8}] [expr {$YC3+14.8}]
r m6 [expr {90.6+5*31.2+14.0}] [expr {$YC3-1.0}] 271.0 [expr {$YC3+1.0}]
topvia 270.0 $YC3
via 270.0 $YC3 4 5
rise VP 270.0 $YC3
via 257.0 [expr {$YC3-14.0}] 4 5
rise VSS 257.0 [expr {$YC3-14.0}]

# Paint the rails and ports
foreach net $rails {
    set xs [lsort -real $stub($net)]
    set y $railY($net)
    r m3 [expr {[lindex $xs 0]-0.6}] [expr {$y-0.5}] [expr {[lindex $xs end]+0.6}] [expr {$y+0.5}]
}
foreach net {VSS VP VN VBG VREF NB} {
    set x [expr {[lindex [lsort -real $stub($net)] 0] + 1.5}]
    lab $net m3 $x [expr {$railY($net)-0.5}] [expr {$x+1.0}] [expr {$railY($net)+0.5}]
}

# Write the GDS
select top cell
puts "bandgap_core bbox (um): [box values]"
gds write bandgap_core
quit -noprompt
