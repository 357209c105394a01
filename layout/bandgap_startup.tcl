# Bandgap start-up layout

set cell bandgap_startup
units microns
drc off
load ${cell}_h -force

proc rect {layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; paint $layer }
# A Via1 with Metal1 and Metal2 pads, centred at x y
proc via {x y} {
    rect m1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# A thick-oxide MOS from the kit's generator, lower-left corner of its cell at x y
proc mos {name type x y args} {
    box $x $y $x $y
    magic::gencell sg13g2::sg13_hv_$type $name nf 1 {*}$args \
        viasrc 0 viadrn 0 viagate 0 doports 0
}
# A tap ring of diffusion, contact strip and Metal1, outer corners x1 y1 x2 y2
proc ring {diff cont x1 y1 x2 y2 wd} {
    set c [expr {($wd-0.2)/2}]
    foreach {a b c2 d} [list $x1 $y1 $x2 [expr {$y1+$wd}]  $x1 [expr {$y2-$wd}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+$wd}] $y2  [expr {$x2-$wd}] $y1 $x2 $y2] {
        rect $diff $a $b $c2 $d
        rect m1 $a $b $c2 $d
    }
    foreach {a b c2 d} [list [expr {$x1+$c}] [expr {$y1+$c}] [expr {$x2-$c}] [expr {$y1+$c+0.2}] \
                            [expr {$x1+$c}] [expr {$y2-$c-0.2}] [expr {$x2-$c}] [expr {$y2-$c}] \
                            [expr {$x1+$c}] [expr {$y1+$c}] [expr {$x1+$c+0.2}] [expr {$y2-$c}] \
                            [expr {$x2-$c-0.2}] [expr {$y1+$c}] [expr {$x2-$c}] [expr {$y2-$c}]] {
        rect $cont $a $b $c2 $d
    }
}
# A port label on a rectangle of a layer
proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

set W 26.6  ;# cell width
set H 37.4  ;# cell height
set HK 9.0  ;# top of the kick row's tap strip

# Devices (diffusion edges: M4 1.6..22.28 x 1.67..2.17; M7 2.82..4.0 x 3.87..4.87;
# M6 4.3..6.98 x 3.37..5.37; M5 4.0..24.68 x 6.67..6.97)
mos m4 nmos 1.6  1.49 w 0.5 l 20 topc 1 botc 0
mos m7 nmos 2.82 3.5  w 1   l 0.5
mos m6 nmos 4.3  3.0  w 2   l 2
mos m5 pmos 3.38 6.05 w 0.3 l 20 topc 1 botc 0

# Node X: one trunk from M5's drain past M7's and M6's drains to M4's gate
rect m1 3.98 2.31 4.32 6.90

# Substrate ties all round (VSS), and a strip over the kick row
ring hvpsd hvpsc 0 0 $W $H 0.6
rect hvpsd 0.6 [expr {$HK-0.6}] [expr {$W-0.6}] $HK
rect m1 0.6 [expr {$HK-0.6}] [expr {$W-0.6}] $HK
rect hvpsc 0.8 [expr {$HK-0.4}] [expr {$W-0.8}] [expr {$HK-0.2}]

# N-well of M5 grown down to hold its tap (VIN)
# (the tap sits under M5's middle: no p+ is over 20 um from it, LU.a)
rect nwell 11.38 4.98 16.62 6.05
rect hvnsd 12 5.6 16 5.9
rect hvnsc 12.07 5.67 15.93 5.83
rect m1 12 5.6 16 5.9

# VSS: M5's gate up to the ring, sources of M4, M6 and M7 across to it
rect m1 10 7.11 11 8.4
rect m1 20 7.11 21 8.4
rect m1 22.0 1.74 26.0 2.10
rect m1 6.70 3.6 26.0 5.2
rect m1 0.6 3.94 3.10 4.80

# Gates and drains out to the sides on Metal2
rect m1 1.2 1.74 1.88 2.10     ;# VG, M4's drain
via 1.45 1.92
rect m2 0 1.77 1.6 2.07
rect m1 1.2 5.04 3.64 5.34     ;# ENB, M7's top gate contact
rect m1 3.18 3.45 3.64 3.73    ;# (M7's bottom gate contact, to Metal1's minimum area)
via 1.45 5.19
rect m2 0 5.04 1.6 5.34
via 12.2 5.75                  ;# VIN, the n-well tap
rect m2 0 5.6 12.35 5.9
rect m1 4.66 3.0 9.0 3.23      ;# VBG, M6's bottom gate contact
via 8.7 3.1
rect m2 8.55 2.95 $W 3.25
rect m1 24.40 6.74 24.8 6.90   ;# ENI, M5's source
rect m1 24.7 6.5 25.3 6.90
via 25.0 6.7
rect m2 24.85 6.55 $W 6.85

# Bound and release devices
# Diffusion edges: M12 1.5..6.56 x 9.98..17.98; M10 8.0..9.68 x 9.98..10.98;
# M9 2.22..3.40 x 21.62..25.62; M11 2.22..3.90 x 28.62..29.62;
# M8 6.62..23.68 x 21.62..33.62
mos m12 nmos 1.5 9.8  w 8 l 2 nf 2 topc 1 botc 0
mos m10 nmos 8.0 9.8  w 1 l 1 topc 1 botc 0
mos m9  pmos 1.6 21.0 w 4 l 0.5 topc 1 botc 0
mos m11 pmos 1.6 28.0 w 1 l 1 topc 0 botc 1
mos m8  pmos 6.0 21.0 w 12 l 8 nf 2 topc 0 botc 1
rect nwell 1.6 21.0 24.5 35.6

# Sources of M12 and M10 down to the strip (VSS)
rect m1 1.52 8.9 1.78 10.3
rect m1 6.28 8.9 6.54 10.3
rect m1 8.02 8.9 8.28 10.3

# NB: M12's gates joined above its drain
rect m1 1.86 18.12 3.82 18.58
rect m1 4.24 18.12 6.20 18.58
via 2.84 18.38
via 5.22 18.38
rect m2 2.69 18.23 5.37 18.53

# X: up from the trunk to M12's drain, M10's gate and M11's gate
via 4.03 6.6
rect m1 3.88 6.45 4.32 6.75
rect m2 3.88 6.45 4.18 11.53
via 4.03 11.38
rect m1 8.36 11.12 9.32 11.58
via 8.84 11.38
rect m2 3.88 11.23 8.99 11.53
rect m1 2.63 27.7 3.49 28.48
rect m2 8.69 11.23 8.99 20.15
rect m2 3.17 19.85 8.99 20.15
rect m2 3.17 19.85 3.47 28.0
via 3.32 27.85

# XB: M10's and M11's drains to M9's gate
via 9.53 10.5
rect m2 9.38 10.35 9.68 30.05
rect m2 1.75 29.75 9.68 30.05
via 3.75 29.12
rect m2 3.6 28.97 3.9 30.05
rect m2 1.75 26.05 2.05 30.05
rect m1 2.66 25.76 2.96 26.4
via 2.81 26.2
rect m2 1.75 26.05 2.96 26.35

# BOUND: M9 to M8's gates and drain, under M8
rect m1 3.12 20.4 3.38 21.8
rect m1 3.12 20.4 23.22 20.7
rect m1 7.08 20.4 23.22 21.53
rect m1 15.02 20.4 15.28 21.8

# VG: M9 down to M4's drain on Metal3
via 2.37 22.3
rect m2 2.22 22.15 2.52 23.35
rect via2 2.27 23.1 2.47 23.3
rect m3 2.22 1.77 2.52 23.35
rect m3 0.75 1.77 2.52 2.07
rect via2 0.8 1.82 1.0 2.02

# VIN: n-well tap over M8, its sources and M11's source, down to the port
rect hvnsd 6.5 34.6 23.8 34.9
rect hvnsc 6.57 34.67 23.73 34.83
rect m1 1.05 34.6 23.8 34.9
rect m1 6.64 33.5 6.90 34.7
rect m1 23.40 33.5 23.66 34.7
rect m1 2.24 29.5 2.50 34.8
via 1.2 34.75
rect m2 1.05 5.6 1.35 34.9

# Ports, in the schematic's order
pin VIN m2 0 5.6 0.5 5.9
pin VSS m1 0 0 $W 0.6
pin ENI m2 26.1 6.55 $W 6.85
pin ENB m2 0 5.04 0.5 5.34
pin VBG m2 26.1 2.95 $W 3.25
pin NB  m2 4.9 18.23 5.37 18.53
pin VG  m2 0 1.77 0.5 2.07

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
