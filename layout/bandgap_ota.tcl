# Bandgap OTA layout

set cell bandgap_ota
units microns
drc off
load ${cell}_h -force

proc rect {layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; paint $layer }
proc hwire {layer y x1 x2 {wd 0.5}} {
    set h [expr {$wd/2.0}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}]
}
proc vwire {layer x y1 y2 {wd 0.5}} {
    set h [expr {$wd/2.0}]
    rect $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}]
}
# A Via1 cut centred at x y (both metals are drawn by the wires that meet there)
proc via {x y} { rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
proc pin {name layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; label $name c $layer; port make }

# A thick-oxide MOS from the kit's generator with its diffusion's lower-left
# corner at dx dy.  Fingers are at a pitch of l + 0.38; stripe k (0..nf) is the
# k-th source/drain contact column, finger k (0..nf-1) the k-th gate.
proc mos {name type dx dy w l nf} {
    if {$type eq "pmos"} { set x [expr {$dx-0.62}]; set y [expr {$dy-0.62}] } else { set x $dx; set y [expr {$dy-0.37}] }
    box $x $y $x $y
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf \
        viasrc 0 viadrn 0 viagate 0 doports 0
}
proc stripe {dx l k} { expr {$dx + 0.15 + $k*($l+0.38)} }
proc finger {dx l k} { expr {$dx + 0.34 + $l/2.0 + $k*($l+0.38)} }
proc width {l nf} { expr {$nf*($l+0.38) + 0.30} }
# Grow finger k's gate contact Metal1 away from the channel, to take a Via1 at
# centre height y (returned)
proc gatepad {dx dy w l k side} {
    set x1 [expr {$dx + 0.36 + $k*($l+0.38)}]
    set x2 [expr {$x1 + $l - 0.04}]
    if {$side eq "top"} {
        rect m1 $x1 [expr {$dy+$w+0.14}] $x2 [expr {$dy+$w+0.60}]
        return [expr {$dy+$w+0.40}]
    }
    rect m1 $x1 [expr {$dy-0.60}] $x2 [expr {$dy-0.14}]
    return [expr {$dy-0.40}]
}
# A dummy: the device's whole area under Metal1, so all its terminals are one net
proc dummy {name type dx dy w l} {
    mos $name $type $dx $dy $w $l 1
    rect m1 $dx [expr {$dy-0.37}] [expr {$dx+[width $l 1]}] [expr {$dy+$w+0.37}]
}
# A strip of tap: diffusion, contacts and Metal1
proc tap {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect $cont [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
}
proc ring {x1 y1 x2 y2 wd} {
    tap hvpsd hvpsc $x1 $y1 $x2 [expr {$y1+$wd}]
    tap hvpsd hvpsc $x1 [expr {$y2-$wd}] $x2 $y2
    tap hvpsd hvpsc $x1 $y1 [expr {$x1+$wd}] $y2
    tap hvpsd hvpsc [expr {$x2-$wd}] $y1 $x2 $y2
}

# Floor plan (um)
# x: ring, risers, dummy, input row, dummy, risers, ring
set g 0.3    ;# diffusion gap from a dummy to its array
set X0 4.8   ;# left edge of the input pair's left dummies
set XP [expr {$X0 + [width 20 1] + $g}]            ;# input pair rows
set XR [expr {$XP + [width 20 4] + $g}]            ;# right dummies
set W  [expr {$XR + [width 20 1] + $X0}]           ;# cell width
set CX [expr {$W / 2.0}]                           ;# centre line
set XL [expr {$CX - [width 8 2]/2.0}]              ;# loads
set XT [expr {$CX - [width 4 2]/2.0}]              ;# tail pair
# y: diffusion bottoms of the tail pair, the input rows, the loads, the n+ tap
set YT 2.0
set Y2 [expr {$YT + 5.5}]
set Y1 [expr {$Y2 + 13.3}]
set YL [expr {$Y1 + 12.6}]
set YN [expr {$YL + 5.0}]
set YM [expr {$Y2 + 11.65}]                        ;# p+ tap between the rows
set H  [expr {$YN + 2.4}]                          ;# cell height
# Risers (Metal1, x of their centre lines)
array set rx [list INP 1.65 MIR 2.65 TAILL 3.65 TAILR [expr {$XR+[width 20 1]+1.15}] \
                  OUT [expr {$XR+[width 20 1]+2.15}]]

# Input pair M1 (A, gate INP) and M2 (B, gate INN)
# Matches M1 to M2: common centroid in x and y, the fingers interleaved
# A B B A in the upper row over B A A B in the lower one, each device with two
# fingers of each drain-source direction; one diffusion per row with the tail
# (TAIL) between every two fingers, and a dummy finger of the same size at each
# end of each row.
foreach {row dy drains gates} {
    1 Y1 {MIR TAIL OUT TAIL MIR} {INP INN INN INP}
    2 Y2 {OUT TAIL MIR TAIL OUT} {INN INP INP INN}
} {
    set dy [set $dy]
    mos pair$row nmos $XP $dy 10 20 4
    dummy dl$row nmos $X0 $dy 10 20
    dummy dr$row nmos $XR $dy 10 20
    # Metal2 tracks across the row: each net's stripes and its risers
    foreach net {MIR TAIL OUT} off {2 5 8} {
        set y [expr {$dy + $off}]
        set xs {}
        for {set k 0} {$k < 5} {incr k} {
            if {[lindex $drains $k] eq $net} { lappend xs [stripe $XP 20 $k] }
        }
        switch $net { MIR {lappend xs $rx(MIR)} OUT {lappend xs $rx(OUT)} TAIL {lappend xs $rx(TAILL) $rx(TAILR)} }
        hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        foreach x $xs { via $x $y }
    }
    # Gates: INP on the outer side of each row, INN on the inner side
    set outer [expr {$row == 1 ? "top" : "bottom"}]
    set inner [expr {$row == 1 ? "bottom" : "top"}]
    for {set k 0} {$k < 4} {incr k} {
        set side [expr {[lindex $gates $k] eq "INP" ? $outer : $inner}]
        set yg [gatepad $XP $dy 10 20 $k $side]
        via [finger $XP 20 $k] $yg
        if {$side eq $outer} { set ginp($row) $yg }
    }
    hwire m2 $ginp($row) $rx(INP) [finger $XP 20 [expr {$row == 1 ? 3 : 2}]] 0.3
    via $rx(INP) $ginp($row)
    # Dummies to the ring (VSS) on Metal2
    set y [expr {$dy + 6.5}]
    hwire m2 $y 0.3 [expr {$X0+1}];  via 0.3 $y; via [expr {$X0+1}] $y
    hwire m2 $y [expr {$XR+[width 20 1]-1}] [expr {$W-0.3}]
    via [expr {$XR+[width 20 1]-1}] $y; via [expr {$W-0.3}] $y
}
# INN: one bus between the rows over the inner gate contacts
rect m2 $XP [expr {$Y2+10.25}] [expr {$XP+[width 20 4]}] [expr {$Y1-0.25}]
hwire m2 $YM [expr {$XP+[width 20 4]}] [expr {$W-0.25}]
# p+ tap between the rows, tied to the dummies' Metal1 at its ends
tap hvpsd hvpsc $X0 [expr {$YM-0.25}] [expr {$XR+[width 20 1]}] [expr {$YM+0.25}]
rect m1 $X0 [expr {$Y2+10.37}] [expr {$X0+[width 20 1]}] [expr {$Y1-0.37}]
rect m1 $XR [expr {$Y2+10.37}] [expr {$XR+[width 20 1]}] [expr {$Y1-0.37}]

# Loads M3 (A, diode) and M4 (B)
# Matches M3 to M4: two fingers each in a common centroid A B B A on one
# diffusion, drains MIR at both ends and OUT in the middle, sources (VIN) shared
# between them, and a dummy of the same size at each end.
set XL [expr {$CX - [width 8 4]/2.0}]
mos load pmos $XL $YL 2 8 4
dummy dpl pmos [expr {$XL-$g-[width 8 1]}] $YL 2 8
dummy dpr pmos [expr {$XL+[width 8 4]+$g}] $YL 2 8
set XLd [expr {$XL-$g-[width 8 1]}]
set XLe [expr {$XL+[width 8 4]+$g+[width 8 1]}]
rect nwell [expr {$XLd-0.62}] [expr {$YL-0.62}] [expr {$XLe+0.62}] [expr {$YN+1.02}]
tap hvnsd hvnsc $XLd $YN $XLe [expr {$YN+0.4}]
rect m1 $XLd [expr {$YL+2.37}] [expr {$XLd+[width 8 1]}] $YN
rect m1 [expr {$XLe-[width 8 1]}] [expr {$YL+2.37}] $XLe $YN

# Drains on two narrow Metal2 tracks over the diffusion, MIR (stripes 0 and 4)
# low and OUT (stripe 2) above it, clear of the sources' vias at the top
set ym [expr {$YL+0.35}]
hwire m2 $ym $rx(MIR) [stripe $XL 8 4] 0.3
foreach x [list $rx(MIR) [stripe $XL 8 0] [stripe $XL 8 4]] { via $x $ym }
set yo [expr {$YL+0.95}]
hwire m2 $yo [stripe $XL 8 2] [expr {$W-0.25}] 0.3
foreach x [list [stripe $XL 8 2] $rx(OUT)] { via $x $yo }

# Sources (stripes 1 and 3) up to the n-well tap on Metal2, because the gate
# contacts' Metal1 lies beside the stripes above the diffusion
foreach k {1 3} {
    set x [stripe $XL 8 $k]
    vwire m2 $x [expr {$YL+1.6}] [expr {$YN+0.2}] 0.3
    via $x [expr {$YL+1.6}]
    via $x [expr {$YN+0.2}]
}

# Gates, all MIR, on the bottom side
foreach k {0 1 2 3} {
    set yg [gatepad $XL $YL 2 8 $k bottom]
    via [finger $XL 8 $k] $yg
}
hwire m2 $yg $rx(MIR) [finger $XL 8 3] 0.3
via $rx(MIR) $yg

# Tail M5 and M5B
# Matches M5 to M5B: side by side on one diffusion, sharing the drain (TAIL).
mos tail nmos $XT $YT 4 4 2
set y [expr {$YT+2}]
hwire m2 $y $rx(TAILL) $rx(TAILR)
foreach x [list $rx(TAILL) $rx(TAILR) [stripe $XT 4 1]] { via $x $y }
foreach k {0 1} {                                           ;# gates, NB
    set yg [gatepad $XT $YT 4 4 $k bottom]
    via [finger $XT 4 $k] $yg
}
hwire m2 $yg 0.15 [finger $XT 4 1] 0.3
foreach {k dir} {0 -1 2 1} {                                ;# sources down to the ring
    set xs [stripe $XT 4 $k]
    set xo [expr {$xs + $dir*1.25}]
    rect m1 [expr {min($xs-0.13,$xo-0.25)}] [expr {$YT+0.07}] [expr {max($xs+0.13,$xo+0.25)}] [expr {$YT+3.93}]
    vwire m1 $xo 0.6 [expr {$YT+3.68}]
}

# Risers
vwire m1 $rx(INP) $ginp(2) $ginp(1)
vwire m1 $rx(MIR) [expr {$Y2+2}] [expr {$YL+1}]
vwire m1 $rx(OUT) [expr {$Y2+8}] [expr {$YL+0.95}]
vwire m1 $rx(TAILL) [expr {$YT+2}] [expr {$Y1+5}]
vwire m1 $rx(TAILR) [expr {$YT+2}] [expr {$Y1+5}]

# Substrate ring (VSS) and ports
ring 0 0 $W $H 0.6
hwire m2 $ginp(1) 0.15 $rx(INP) 0.3                            ;# INP out to the left
set y [expr {$YN+0.2}]
hwire m2 $y 0.15 [expr {$XLd+0.3}] 0.3; via [expr {$XLd+0.3}] $y ;# VIN
pin VIN m2 0 [expr {$y-0.15}] 0.5 [expr {$y+0.15}]
pin VSS m1 0 0 $W 0.6
pin NB  m2 0 [expr {$YT-0.55}] 0.5 [expr {$YT-0.25}]
pin INP m2 0 [expr {$ginp(1)-0.15}] 0.5 [expr {$ginp(1)+0.15}]
pin INN m2 [expr {$W-0.5}] [expr {$YM-0.25}] $W [expr {$YM+0.25}]
pin OUT m2 [expr {$W-0.5}] [expr {$YL+0.8}] $W [expr {$YL+1.1}]

# Slew balance capacitors C1A and C1B (INN to VSS) above the cell
# The bottom plates abut into one Metal5 plate on VSS and the top plates join
# on TopMetal1, which drops to the INN bus beside them.
# A via stack from Metal m0 up to Metal m1, centred at x y
proc stack {x y m0 m1} {
    for {set k $m0} {$k <= $m1} {incr k} {
        rect m$k [expr {$x-0.41}] [expr {$y-0.41}] [expr {$x+0.41}] [expr {$y+0.41}]
    }
    for {set k $m0} {$k < $m1} {incr k} {
        rect via$k [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
    }
}
set YC [expr {$H + 0.6}]
foreach name {c1a c1b} x0 {4.0 35.2} {
    box $x0 $YC $x0 $YC
    magic::gencell sg13g2::cap_cmim $name w 30 l 30
}
rect m5 4.0 [expr {$H-0.6}] 66.4 $YC
stack 10.0 [expr {$H-0.3}] 1 5
stack 40.0 [expr {$H-0.3}] 1 5
set yt [expr {$YC + 15.6}]
rect m6 60.0 [expr {$yt-1.0}] 73.0 [expr {$yt+1.0}]
rect m6 34.0 [expr {$YC+0.8}] 36.4 [expr {$YC+30.4}]
rect m5 71.3 [expr {$yt-0.7}] 72.7 [expr {$yt+0.7}]
rect via5 71.5 [expr {$yt-0.5}] 72.5 [expr {$yt+0.5}]
stack 72.0 $yt 4 5
rect m4 71.6 $YM 72.4 $yt
stack 72.0 $YM 2 4

# One flat cell, so that implants and thick oxide merge across the devices
select top cell
flatten $cell
load $cell
select top cell
drc on
drc check
drc catchup
puts "magic drc: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  $why: [lrange $boxes 0 3]" }
puts "size: [box width] x [box height]"
gds write $cell
quit -noprompt
