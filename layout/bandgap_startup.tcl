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
    magic::gencell sg13g2::sg13_hv_$type $name {*}$args nf 1 \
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

set W 26.6 ;# cell width
set H 9.0  ;# cell height

# Devices (diffusion edges: M4 1.6..22.28 x 1.67..2.17; M7 2.82..4.0 x 3.87..4.87;
# M6 4.3..6.98 x 3.37..5.37; M5 4.0..24.68 x 6.67..6.97)
mos m4 nmos 1.6  1.49 w 0.5 l 20 topc 1 botc 0
mos m7 nmos 2.82 3.5  w 1   l 0.5
mos m6 nmos 4.3  3.0  w 2   l 2
mos m5 pmos 3.38 6.05 w 0.3 l 20 topc 1 botc 0

# Node X: one trunk from M5's drain past M7's and M6's drains to M4's gate
rect m1 3.98 2.31 4.32 6.90

# Substrate ties all round (VSS); n-well of M5 grown down to hold its tap (VIN)
ring hvpsd hvpsc 0 0 $W $H 0.6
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

# Ports, in the schematic's order
pin VIN m2 0 5.6 0.5 5.9
pin VSS m1 0 0 $W 0.6
pin ENI m2 26.1 6.55 $W 6.85
pin ENB m2 0 5.04 0.5 5.34
pin VBG m2 26.1 2.95 $W 3.25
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
