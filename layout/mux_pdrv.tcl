# final mux, emitter followers and predriver with their four spirals, run from the project's root by make layout
set folder [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

drc off
# read as they are, so that Magic writes the kit's layers back unchanged
gds readonly true
foreach file [list $kit build/layout/pcells.gds $folder/spiral.gds] {
    if {![file readable $file]} { error "layout: can't read $file" }
    gds read $file
}
foreach cell {npn13G2 tail_mux tail_follower tail_predriver cascode load_mux common_high load_predriver common_low follower_collector
              cascode_high cascode_low decouple_cascode decouple_common spiral} {
    if {[cellname list exists $cell] eq 0} { error "layout: no cell $cell after reading the kit's cells and PCells" }
}
cellname create mux_pdrv
load mux_pdrv

proc rect {type x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $type
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc name {text type x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $text FreeSans 0.3um 0 0 0 c $type
}

# vias from metal1 up to the named metal over one rectangle
proc stack {top x0 y0 x1 y1} {
    foreach {via metal} {via1 metal2 via2 metal3 via3 metal4 via4 metal5} {
        rect $via $x0 $y0 $x1 $y1
        if {$metal eq $top} { return }
    }
}

# npn13G2 leads: collector strip at y+1.01..1.25, base strip at y-1.26..-1.02, emitter on metal2 at the centre
proc collector_up {x y top} {
    rect metal1 [expr {$x - 0.3}] [expr {$y + 1.01}] [expr {$x + 0.3}] $top
    rect via1 [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$x + 0.3}] $top
}

proc base_down {x y bottom} {
    rect metal1 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$y - 1.02}]
    rect via1 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 0.6}]
}

# base to a bus above, past the emitter's metal1 on the right
proc base_up {x y top} {
    rect metal1 [expr {$x + 0.9}] [expr {$y - 1.26}] [expr {$x + 2.0}] [expr {$y - 1.02}]
    rect metal1 [expr {$x + 1.6}] [expr {$y - 1.26}] [expr {$x + 2.0}] $top
    rect via1 [expr {$x + 1.5}] [expr {$top - 0.6}] [expr {$x + 2.1}] $top
}

# diode: collector and base strips joined by metal1 in the gap at side
proc diode {x y side} {
    set inner [expr {$side < $x ? $x - 0.9 : $x + 0.9}]
    set lo [expr {min($side - 0.2, $inner)}]
    set hi [expr {max($side + 0.2, $inner)}]
    rect metal1 $lo [expr {$y + 1.01}] $hi [expr {$y + 1.25}]
    rect metal1 $lo [expr {$y - 1.26}] $hi [expr {$y - 1.02}]
    rect metal1 [expr {$side - 0.2}] [expr {$y - 1.26}] [expr {$side + 0.2}] [expr {$y + 1.25}]
}

proc emitter_bar {x0 x1 y} {
    rect metal2 $x0 [expr {$y - 0.6}] $x1 [expr {$y + 0.6}]
}

# MOS PCells: source and drain strips 0.16 wide from x+0.07 at the finger pitch, fingers from x+0.34,
# strips from y to y+height; even strips are sources
proc mos {cell x y fingers pitch length height} {
    place $cell $x $y
    set first [expr {$x + 0.34}]
    set last [expr {$x + 0.34 + ($fingers - 1) * $pitch + $length}]
    # the contacts keep 0.07 of poly around them (Cnt.d)
    rect poly $first [expr {$y + $height + 0.18}] $last [expr {$y + $height + 0.80}]
    rect pc [expr {$first + 0.08}] [expr {$y + $height + 0.26}] [expr {$last - 0.08}] [expr {$y + $height + 0.72}]
}

proc strip {x pitch index} {
    return [expr {$x + 0.15 + $index * $pitch}]
}

# a strip's via to a metal2 bus centred at level
proc strip_via {x pitch index level} {
    set centre [strip $x $pitch $index]
    rect via1 [expr {$centre - 0.15}] [expr {$level - 0.15}] [expr {$centre + 0.15}] [expr {$level + 0.15}]
}

# sources down to the vss rail at rail
proc sources_down {x y pitch fingers rail} {
    for {set index 0} {$index <= $fingers} {incr index 2} {
        set centre [strip $x $pitch $index]
        rect metal1 [expr {$centre - 0.08}] $rail [expr {$centre + 0.08}] $y
    }
}

proc tail {cell x y fingers} {
    global rail
    mos $cell $x $y $fingers 0.88 0.5 4.0
    sources_down $x $y 0.88 $fingers $rail
    for {set index 1} {$index < $fingers} {incr index 2} { strip_via $x 0.88 $index [expr {$y + 2.0}] }
    rect metal2 $x [expr {$y + 1.6}] [expr {$x + 0.3 + $fingers * 0.88}] [expr {$y + 2.4}]
}

# rows of npn13G2 cells, 7.4 um apart
set pitch 7.4
proc slot {index} { global pitch; return [expr {4.0 + $index * $pitch}] }
set row_a 40.0
set row_b 29.0

# substrate ties under the vss rail
set rail 8.6
rect ptap 4.0 7.9 160.0 9.3
rect ptapc 4.2 8.1 159.8 9.1
rect metal1 4.0 8.0 160.0 9.2
name vss metal1 4.1 8.6

# tails: M1 of the mux, M4 and M5 of the followers, M6 of the predriver, and nb on their gates
set mos_y 10.0
tail tail_mux 6.0 $mos_y 20
tail tail_follower 64.0 $mos_y 14
tail tail_follower 80.0 $mos_y 14
tail tail_predriver 98.0 $mos_y 42
rect metal1 6.0 14.26 24.0 14.72
rect metal1 64.0 14.26 135.3 14.72
rect via1 6.5 14.26 7.1 14.72
rect via1 64.5 14.26 65.1 14.72
rect metal2 6.5 14.0 65.1 14.86
name nb metal2 30.0 14.43

# cascodes M2 and M3: sources to sp and sn below, drains to fp and fn above, gates on vcas
set cascode_y 17.0
foreach x {66.0 82.0} {
    mos cascode $x $cascode_y 8 0.83 0.45 5.0
    for {set index 0} {$index <= 8} {incr index} {
        strip_via $x 0.83 $index [expr {$cascode_y + ($index % 2 ? 3.9 : 1.1)}]
    }
    rect metal2 $x [expr {$cascode_y + 0.8}] [expr {$x + 7.0}] [expr {$cascode_y + 1.4}]
    rect metal2 $x [expr {$cascode_y + 3.6}] [expr {$x + 7.0}] [expr {$cascode_y + 4.2}]
    # follower tail drain up to the cascode source
    rect metal3 [expr {$x + 3.0}] 11.6 [expr {$x + 3.8}] [expr {$cascode_y + 1.4}]
    rect via2 [expr {$x + 3.0}] 11.6 [expr {$x + 3.8}] 12.4
    rect via2 [expr {$x + 3.0}] [expr {$cascode_y + 0.8}] [expr {$x + 3.8}] [expr {$cascode_y + 1.4}]
}
rect metal2 74.0 20.6 82.0 21.2

# data pairs: Q1 Q1 Q2 Q2 Q3 Q3 Q4 Q4, collectors to mxn (Q1, Q3) and mxp (Q2, Q4), bases down to the ports
set mxn {44.3 44.9}
set mxp {45.5 46.1}
foreach index {0 1 2 3 4 5 6 7} base {ap ap an an bp bp bn bn} {
    set x [slot $index]
    place npn13G2 $x $row_a
    collector_up $x $row_a [expr {$index % 4 < 2 ? 44.9 : 46.1}]
    base_down $x $row_a 35.3
}
emitter_bar [expr {[slot 0] - 0.9}] [expr {[slot 3] + 0.9}] $row_a
emitter_bar [expr {[slot 4] - 0.9}] [expr {[slot 7] + 0.9}] $row_a
foreach {first name} {0 ap 2 an 4 bp 6 bn} {
    rect metal2 [expr {[slot $first] - 0.3}] 35.3 [expr {[slot [expr {$first + 1}]] + 0.3}] 35.9
    name $name metal2 [expr {([slot $first] + [slot [expr {$first + 1}]]) / 2}] 35.6
}
rect metal2 [expr {[slot 0] - 0.3}] 44.3 76.6 44.9
rect metal2 [expr {[slot 2] - 0.3}] 45.5 69.1 46.1

# clock pair Q5 Q5 and Q6 Q6 under their data pairs, collectors up to ea and eb
foreach index {1 2 5 6} base {ckp ckp ckn ckn} {
    set x [slot $index]
    place npn13G2 $x $row_b
    collector_up $x $row_b 33.6
    rect metal2 [expr {$x - 0.4}] 33.0 [expr {$x + 0.4}] 34.6
    rect via2 [expr {$x - 0.3}] 34.0 [expr {$x + 0.3}] 34.6
    rect metal3 [expr {$x - 0.4}] 34.0 [expr {$x + 0.4}] [expr {$row_a + 0.5}]
    rect via2 [expr {$x - 0.4}] [expr {$row_a - 0.5}] [expr {$x + 0.4}] [expr {$row_a + 0.5}]
    base_down $x $row_b 24.3
}
foreach {first name} {1 ckp 5 ckn} {
    rect metal2 [expr {[slot $first] - 0.3}] 24.3 [expr {[slot [expr {$first + 1}]] + 0.3}] 24.9
    name $name metal2 [expr {([slot $first] + [slot [expr {$first + 1}]]) / 2}] 24.6
}

# tm: both clock pairs' emitters, the clamp Q11 and the tail's drain
set gap_q11 [expr {[slot 3] - 3.7}]
set gap_q12 [expr {[slot 4] - 3.7}]
emitter_bar [expr {[slot 1] - 0.9}] [expr {$gap_q11 + 0.2}] $row_b
emitter_bar [expr {[slot 5] - 0.9}] [expr {[slot 6] + 0.9}] $row_b
rect metal3 20.6 11.6 21.4 [expr {$row_b + 0.6}]
rect via2 20.6 11.6 21.4 12.4
rect via2 20.6 [expr {$row_b - 0.6}] 21.4 [expr {$row_b + 0.6}]
rect metal3 20.6 [expr {$row_b - 0.6}] [expr {[slot 5] - 0.1}] [expr {$row_b + 0.6}]
rect via2 [expr {[slot 5] - 0.9}] [expr {$row_b - 0.6}] [expr {[slot 5] - 0.1}] [expr {$row_b + 0.6}]

# clamp of tm: Q11 (tm to tmd) and Q12 (tmd to vss), each a diode
place npn13G2 [slot 3] $row_b
place npn13G2 [slot 4] $row_b
diode [slot 3] $row_b $gap_q11
rect via1 [expr {$gap_q11 - 0.2}] [expr {$row_b - 0.3}] [expr {$gap_q11 + 0.2}] [expr {$row_b + 0.3}]
diode [slot 4] $row_b $gap_q12
emitter_bar [slot 3] [expr {$gap_q12 + 0.2}] $row_b
rect via1 [expr {$gap_q12 - 0.2}] [expr {$row_b - 0.3}] [expr {$gap_q12 + 0.2}] [expr {$row_b + 0.3}]
set gap_vss [expr {[slot 4] + 3.7}]
emitter_bar [slot 4] [expr {$gap_vss + 0.3}] $row_b
rect via1 [expr {$gap_vss - 0.3}] [expr {$row_b - 0.3}] [expr {$gap_vss + 0.3}] [expr {$row_b + 0.3}]
rect metal1 [expr {$gap_vss - 0.3}] $rail [expr {$gap_vss + 0.3}] [expr {$row_b + 0.3}]

# emitter followers Q7 (mxp to fp) and Q8 (mxn to fn), collectors on vf
set q7 67.0
set q8 74.4
foreach x [list $q7 $q8] top {46.1 44.9} {
    place npn13G2 $x $row_a
    base_up $x $row_a $top
    rect metal1 [expr {$x - 0.3}] [expr {$row_a + 1.01}] [expr {$x + 0.3}] 48.0
    rect via1 [expr {$x - 0.3}] 47.4 [expr {$x + 0.3}] 48.0
    rect via2 [expr {$x - 0.5}] [expr {$row_a - 0.5}] [expr {$x + 0.5}] [expr {$row_a + 0.5}]
}
rect metal2 [expr {$q7 - 0.5}] 47.2 [expr {$q8 + 0.5}] 48.2
# fp down to the M2 drain, and across to the predriver's fp bases
rect metal3 [expr {$q7 - 0.4}] 20.6 [expr {$q7 + 0.4}] [expr {$row_a + 0.5}]
rect via2 [expr {$q7 - 0.4}] 20.6 [expr {$q7 + 0.4}] 21.2
rect via2 [expr {$q7 - 0.4}] 35.3 [expr {$q7 + 0.4}] 35.9
# fn down to the M3 drain, and over metal4 to the predriver's fn bases
rect metal3 [expr {$q8 - 0.4}] 20.6 [expr {$q8 + 0.4}] [expr {$row_a + 0.5}]
rect via2 [expr {$q8 - 0.4}] 20.6 [expr {$q8 + 0.4}] 21.2
rect via3 [expr {$q8 - 0.4}] 36.2 [expr {$q8 + 0.4}] 37.0

# predriver pair Q9 x4 (fp to outn) and Q10 x4 (fn to outp), emitters on tp
set predriver {83.0 90.4 97.8 105.2 112.6 120.0 127.4 134.8}
foreach x $predriver index {0 1 2 3 4 5 6 7} {
    place npn13G2 $x $row_a
    collector_up $x $row_a [expr {$index < 4 ? 44.9 : 46.1}]
    base_down $x $row_a 35.3
}
emitter_bar [expr {83.0 - 0.9}] [expr {134.8 + 0.9}] $row_a
rect metal2 [expr {$q7 - 0.4}] 35.3 [expr {105.2 + 0.3}] 35.9
rect metal2 [expr {112.6 - 0.3}] 35.3 [expr {134.8 + 0.3}] 35.9
rect metal4 [expr {$q8 - 0.4}] 36.2 116.8 37.0
rect via3 116.0 36.2 116.8 37.0
rect metal3 116.0 35.3 116.8 37.0
rect via2 116.0 35.3 116.8 35.9
rect metal2 [expr {83.0 - 0.3}] 44.3 [expr {105.2 + 0.3}] 44.9
rect metal2 [expr {83.0 - 0.3}] 45.5 [expr {134.8 + 0.3}] 46.1
name outn metal2 90.0 44.6
name outp metal2 125.0 45.8

# clamp of tp: Q13 x4 (tp to tpd) and Q14 x4 (tpd to vss), their diodes joined above the row
set q13 {83.0 90.4 97.8 105.2}
set q14 {112.6 120.0 127.4 134.8}
foreach x [concat $q13 $q14] {
    place npn13G2 $x $row_b
    set side [expr {$x - 3.7}]
    diode $x $row_b $side
    rect metal1 [expr {$side - 0.2}] $row_b [expr {$side + 0.2}] 34.2
    rect via1 [expr {$side - 0.3}] 33.6 [expr {$side + 0.3}] 34.2
}
rect metal2 [expr {83.0 - 4.0}] 33.6 [expr {105.2 - 3.4}] 34.2
rect metal2 [expr {112.6 - 4.0}] 33.6 [expr {134.8 - 3.4}] 34.2
emitter_bar [expr {83.0 - 0.9}] [expr {112.6 - 3.5}] $row_b
rect via1 [expr {112.6 - 3.9}] [expr {$row_b - 0.3}] [expr {112.6 - 3.5}] [expr {$row_b + 0.3}]
emitter_bar [expr {112.6 - 0.9}] [expr {134.8 + 3.7 + 0.3}] $row_b
set gap_q14 [expr {134.8 + 3.7}]
rect via1 [expr {$gap_q14 - 0.3}] [expr {$row_b - 0.3}] [expr {$gap_q14 + 0.3}] [expr {$row_b + 0.3}]
rect metal1 [expr {$gap_q14 - 0.3}] $rail [expr {$gap_q14 + 0.3}] [expr {$row_b + 0.3}]
# tp: the clamp bus up to the predriver's emitters and down to the M6 drain
rect metal3 100.0 11.6 100.8 [expr {$row_a + 0.6}]
rect via2 100.0 11.6 100.8 12.4
rect via2 100.0 33.6 100.8 34.2
rect via2 100.0 [expr {$row_a - 0.6}] 100.8 [expr {$row_a + 0.6}]

# loads: a spiral from vcc (L1, L2) or cm (L3, L4) to a resistor R1, R2, R4, R5 on the collector bus
set spiral_y 63.5
set rail_vcc {72.5 74.0}
foreach sx {18.0 42.0 95.0 119.0} cell {load_mux load_mux load_predriver load_predriver} \
        bus {44.3 45.5 44.3 45.5} node {mxla mxlb pla plb} {
    place spiral $sx $spiral_y
    set left [expr {$sx - 10.0}]
    # b: metal5 out to the left, down the side and through a via stack onto the resistor's top head
    rect metal5 $left [expr {$spiral_y + 5.19}] [expr {$sx - 5.19}] [expr {$spiral_y + 7.75}]
    rect metal5 $left [expr {$spiral_y - 9.5}] [expr {$sx - 8.75}] [expr {$spiral_y + 7.75}]
    stack metal5 $left [expr {$spiral_y - 9.5}] [expr {$sx - 8.75}] [expr {$spiral_y - 8.25}]
    set width [expr {$cell eq "load_mux" ? 1.5 : 4.0}]
    set length [expr {$cell eq "load_mux" ? 1.405 : 1.535}]
    set ry 50.5
    place $cell $left $ry
    set head_top [expr {$ry + $length + 0.43}]
    rect metal1 $left [expr {$ry + $length + 0.13}] [expr {$sx - 8.75}] [expr {$spiral_y - 8.25}]
    name $node metal1 [expr {$left + 0.6}] [expr {$ry + $length + 0.9}]
    # bottom head down to the collector bus
    rect metal1 [expr {$left + 0.1}] [expr {$bus}] [expr {$left + 0.7}] [expr {$ry - 0.13}]
    rect via1 [expr {$left + 0.1}] $bus [expr {$left + 0.7}] [expr {$bus + 0.6}]
    # a: metal2 up into the rail above
    rect metal2 [expr {$sx - 7.75}] [expr {$spiral_y + 7.0}] [expr {$sx - 5.19}] 74.0
}
rect metal2 8.0 72.5 56.0 74.0
rect metal2 85.0 72.5 148.0 74.0
name cm metal2 110.0 73.2

# vcc: the rail over L1 and L2, a rail along the top, the followers' collectors
rect metal2 8.0 72.5 9.5 77.5
rect metal2 8.0 76.0 158.0 77.5
name vcc metal2 30.0 76.7
rect metal3 60.5 55.9 61.5 77.5
rect via2 60.5 76.0 61.5 77.5

# R10 from vcc down to vf, the followers' collectors
place follower_collector 59.5 55.0
rect metal1 59.5 55.73 61.5 56.6
stack metal3 60.5 55.9 61.5 56.6
rect via1 59.6 54.57 61.4 54.87
rect metal2 59.5 47.2 61.5 54.87
rect metal2 59.5 47.2 [expr {$q7}] 48.2
name vf metal2 60.5 50.0

# R3 from cm up to vcc, C2 from vcc to cm
place common_high 144.0 73.0
rect via1 144.1 72.57 146.9 72.87
rect metal1 144.0 75.42 147.0 77.3
rect via1 144.1 76.1 146.9 77.3
place decouple_common 131.0 52.0
rect metal5 131.0 70.0 133.0 74.0
stack metal5 131.0 72.5 133.0 74.0
rect metal6 139.0 69.0 142.0 77.5
rect via5 139.2 75.6 141.8 77.3
rect metal5 139.0 75.6 142.0 77.5
stack metal5 139.0 76.0 142.0 77.5

# R6 from cm down to vss
place common_low 141.0 10.0
rect metal1 141.0 $rail 142.5 9.9
rect metal1 141.0 20.2 142.5 21.0
rect metal3 141.2 20.2 142.2 74.0
stack metal3 141.2 20.2 142.2 21.0
rect metal2 141.2 72.5 148.0 74.0
rect via2 141.2 72.5 142.2 74.0

# vcas: R8 from vcc, R9 to vss, C1 to vss, over metal4 to the cascodes' gates
place cascode_low 152.0 10.0
rect metal1 152.0 $rail 152.5 9.9
place cascode_high 154.0 38.2
rect metal1 154.0 76.9 154.5 77.5
rect via1 154.0 76.9 154.5 77.5
rect metal1 152.0 64.3 153.5 64.7
rect metal1 153.0 37.7 154.5 38.1
rect metal1 153.0 23.2 153.5 64.7
name vcas metal1 153.25 50.0
rect metal4 71.0 23.2 153.5 23.8
stack metal4 153.0 23.2 153.5 23.8
foreach x {71.0 87.0} {
    stack metal4 $x 22.26 [expr {$x + 1.0}] 22.72
    rect metal4 $x 22.26 [expr {$x + 1.0}] 23.8
}
place decouple_cascode 110.0 15.0
rect metal5 110.0 8.0 112.0 15.0
stack metal5 110.0 8.0 112.0 9.2
rect metal6 119.0 20.0 124.5 25.0
rect metal5 121.8 20.0 124.5 25.0
rect via5 122.0 20.3 124.2 22.5
rect via4 122.0 23.2 124.2 23.8

file mkdir $folder
gds write $folder/mux_pdrv.gds
puts "wrote $folder/mux_pdrv.gds"
quit -noprompt
