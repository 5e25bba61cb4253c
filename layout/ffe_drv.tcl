# FFE driver with its unit array, terminations and bias, run from the project's root by make layout
set folder [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout/ffe"}]
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

drc off
# read as they are, so that Magic writes the kit's layers back unchanged
gds readonly true
foreach file [list $kit build/layout/ffe_pcells.gds] {
    if {![file readable $file]} { error "layout: can't read $file" }
    gds read $file
}
foreach cell {npn13G2 unit_switches unit_bias unit_inverter_p unit_inverter_n unit_thick_oxide main_switch
              swing_inverter_p swing_inverter_n swing_pass_n swing_pass_p swing_hold termination
              switch_gate_high switch_gate_low cascode_base_high cascode_base_low decouple input_pad} {
    if {[cellname list exists $cell] eq 0} { error "layout: no cell $cell after reading the kit's cells and PCells" }
}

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

# MOS PCells: strips 0.16 wide from x+0.07 at the finger pitch, fingers from x+0.34
proc strip {x pitch index} {
    return [expr {$x + 0.15 + $index * $pitch}]
}

proc strip_via {x pitch index level} {
    set centre [strip $x $pitch $index]
    rect via1 [expr {$centre - 0.15}] [expr {$level - 0.15}] [expr {$centre + 0.15}] [expr {$level + 0.15}]
}

# poly strap over fingers first to last at y0..y0+0.62; the contacts keep 0.08 of poly around them (Cnt.d)
proc strap {x pitch length first last y0} {
    set left [expr {$x + 0.34 + $first * $pitch}]
    set right [expr {$x + 0.34 + $last * $pitch + $length}]
    rect poly $left $y0 $right [expr {$y0 + 0.62}]
    rect pc [expr {$left + 0.08}] [expr {$y0 + 0.08}] [expr {$right - 0.08}] [expr {$y0 + 0.54}]
}

# unit: 14.4 um wide at an 18 um row pitch, vss rails along both edges, which rows and neighbours share
set unit_width 14.4
set unit_pitch 18.0

proc rails {} {
    global unit_width unit_pitch
    foreach y [list 0.0 $unit_pitch] {
        rect ptap 0 $y $unit_width [expr {$y + 1.4}]
        rect ptapc 0.2 [expr {$y + 0.2}] [expr {$unit_width - 0.2}] [expr {$y + 1.2}]
        rect metal1 0 [expr {$y + 0.1}] $unit_width [expr {$y + 1.3}]
    }
    rect metal1 13.8 1.3 14.2 [expr {$unit_pitch + 0.1}]
}

# bias devices of one unit on fingers 0-7 (nb), 8-9 (nb_swing0) and 10-13 (nb_swing1), drains on u at 3.7..4.5
proc bias {u_left u_right} {
    global unit_width
    place unit_bias 0.5 2.1
    for {set index 0} {$index <= 14} {incr index 2} {
        set centre [strip 0.5 0.88 $index]
        rect metal1 [expr {$centre - 0.08}] 0.7 [expr {$centre + 0.08}] 2.1
    }
    for {set index 1} {$index < 14} {incr index 2} { strip_via 0.5 0.88 $index 4.1 }
    rect metal2 $u_left 3.7 $u_right 4.5
    strap 0.5 0.88 0.5 0 7 6.28
    strap 0.5 0.88 0.5 8 9 6.28
    strap 0.5 0.88 0.5 10 13 6.28
    foreach {x0 top} {3.0 7.6 8.3 8.3 11.0 9.0} {
        rect metal1 $x0 6.36 [expr {$x0 + 0.4}] $top
        rect via1 [expr {$x0 + 0.05}] [expr {$top - 0.35}] [expr {$x0 + 0.35}] [expr {$top - 0.05}]
    }
    foreach {net y0} {nb 7.2 nb_swing0 7.9 nb_swing1 8.6 vg 9.4} {
        rect metal2 0 $y0 $unit_width [expr {$y0 + 0.4}]
    }
    # u up to the switches' sources
    rect metal3 0.6 3.7 1.2 11.2
    rect via2 0.6 3.8 1.2 4.4
    rect via2 0.6 10.65 1.2 11.15
}

proc port_labels {names} {
    foreach {text type x y} $names { name $text $type $x $y }
}

# ffe_unit: MS2 (tap, gt) on fingers 0-3 and MS1 (main, gm) on 4-7, two inverters from code
cellname create ffe_unit
load ffe_unit
rails
bias 0.5 13.12
place unit_switches 0.5 10.2
for {set index 0} {$index <= 8} {incr index 2} { strip_via 0.5 0.83 $index 10.9 }
foreach index {1 3 5 7} { strip_via 0.5 0.83 $index 14.5 }
rect metal2 0.5 10.6 7.44 11.2
rect metal2 1.33 14.2 3.29 14.8
rect metal2 4.65 14.2 6.61 14.8
strap 0.5 0.83 0.45 0 3 15.38
strap 0.5 0.83 0.45 4 7 15.38
# tap and main up to the tail buses that ffe_drv draws over the row
rect metal3 2.0 14.2 2.6 17.9
rect via2 2.0 14.25 2.6 14.75
rect metal3 5.3 14.2 5.9 17.9
rect via2 5.3 14.25 5.9 14.75

# inverters: pmos row on the vg well, nmos row under the top rail, gates joined between the rows
place unit_thick_oxide 8.68 9.53
foreach x {9.3 11.6} {
    place unit_inverter_p $x 11.0
    place unit_inverter_n $x 14.0
    rect poly [expr {$x + 0.34}] 12.18 [expr {$x + 0.79}] 13.82
    # sources: pmos down to the well tie, nmos up to the rail
    rect metal1 [expr {$x + 0.07}] 10.0 [expr {$x + 0.23}] 11.0
    rect metal1 [expr {$x + 0.07}] 15.0 [expr {$x + 0.23}] [expr {$unit_pitch + 0.1}]
    # drains joined between the rows
    rect metal1 [expr {$x + 0.9}] 12.0 [expr {$x + 1.06}] 14.0
}
rect nwell 8.68 9.18 13.35 12.62
rect hvntap 9.3 9.8 12.73 10.25
rect hvntapc 9.4 9.85 12.63 10.2
rect metal1 12.0 9.4 12.7 10.2
rect via1 12.2 9.45 12.5 9.75
# code in, gm on to the second inverter
rect pc 9.71 12.55 10.02 12.95
rect metal1 10.2 13.15 12.32 13.5
rect pc 12.01 13.15 12.32 13.5
# gm over metal2 to MS1's strap, gt to MS2's
rect via1 10.13 13.2 10.43 13.5
rect metal2 10.13 13.2 10.43 16.6
rect metal2 5.5 16.2 10.43 16.6
rect metal2 5.5 15.54 5.8 16.6
rect via1 5.5 15.54 5.8 15.84
rect via1 12.43 12.05 12.73 12.35
rect metal2 12.43 12.05 12.73 17.3
rect metal2 2.0 16.9 12.73 17.3
rect metal2 2.0 15.54 2.3 17.3
rect via1 2.0 15.54 2.3 15.84
port_labels {code metal1 9.86 12.75 main metal3 5.6 17.0 tap metal3 2.3 17.0 nb metal2 0.3 7.4
             nb_swing0 metal2 0.3 8.1 nb_swing1 metal2 0.3 8.8 vg metal2 0.3 9.6 vss metal1 0.3 0.7}

# ffe_main: one of the ten always-main units, MS1 with its gate on vg and its source on the shared uf
cellname create ffe_main
load ffe_main
rails
bias 0 $unit_width
place main_switch 0.5 10.2
foreach index {0 2 4} { strip_via 0.5 0.83 $index 10.9 }
foreach index {1 3} { strip_via 0.5 0.83 $index 14.5 }
rect metal2 0.5 10.6 4.12 11.2
rect metal2 1.33 14.2 3.29 14.8
strap 0.5 0.83 0.45 0 3 9.4
rect metal1 3.6 9.48 4.4 9.94
rect via1 4.05 9.5 4.35 9.8
rect metal3 2.0 14.2 2.6 17.9
rect via2 2.0 14.25 2.6 14.75

# swing bit: inverter, pass gate from nb to nb_swing and hold-down, nmos row at y, pmos row at y+7
proc swing_bit {x y} {
    place swing_inverter_n $x $y
    place swing_pass_n [expr {$x + 3}] $y
    place swing_hold [expr {$x + 6}] $y
    place swing_inverter_p $x [expr {$y + 7}]
    place swing_pass_p [expr {$x + 3}] [expr {$y + 7}]
    rect nwell [expr {$x - 0.5}] [expr {$y + 6.5}] [expr {$x + 4.2}] [expr {$y + 17.5}]
    rect ntap [expr {$x - 0.2}] [expr {$y + 16.5}] [expr {$x + 3.9}] [expr {$y + 17.1}]
    rect ntapc [expr {$x - 0.1}] [expr {$y + 16.6}] [expr {$x + 3.8}] [expr {$y + 17.0}]
    # sources: nmos down to the rail, pmos up to vdd
    rect metal1 [expr {$x + 0.07}] 1.2 [expr {$x + 0.23}] $y
    rect metal1 [expr {$x + 6.07}] 1.2 [expr {$x + 6.23}] $y
    rect metal1 [expr {$x + 0.07}] [expr {$y + 8}] [expr {$x + 0.23}] [expr {$y + 16.6}]
    # swing in: inverter gates joined, a pad on each gate line, metal2 between the pads
    rect poly [expr {$x + 0.34}] [expr {$y + 0.68}] [expr {$x + 0.47}] [expr {$y + 6.82}]
    rect poly [expr {$x + 0.1}] [expr {$y + 2.5}] [expr {$x + 0.71}] [expr {$y + 3.12}]
    rect pc [expr {$x + 0.18}] [expr {$y + 2.58}] [expr {$x + 0.63}] [expr {$y + 3.04}]
    rect poly [expr {$x + 3.34}] [expr {$y + 4.18}] [expr {$x + 3.47}] [expr {$y + 4.4}]
    rect poly [expr {$x + 3.1}] [expr {$y + 4.4}] [expr {$x + 3.71}] [expr {$y + 5.02}]
    rect pc [expr {$x + 3.18}] [expr {$y + 4.48}] [expr {$x + 3.63}] [expr {$y + 4.94}]
    rect via1 [expr {$x + 0.25}] [expr {$y + 2.66}] [expr {$x + 0.55}] [expr {$y + 2.96}]
    rect via1 [expr {$x + 3.25}] [expr {$y + 4.56}] [expr {$x + 3.55}] [expr {$y + 4.86}]
    rect metal2 [expr {$x + 0.2}] [expr {$y + 2.6}] [expr {$x + 0.6}] [expr {$y + 4.9}]
    rect metal2 [expr {$x + 0.2}] [expr {$y + 4.5}] [expr {$x + 3.6}] [expr {$y + 4.9}]
    # swing_n: inverter drains, up to the pmos pass gate and over metal2 to the hold-down
    rect metal1 [expr {$x + 0.58}] [expr {$y + 0.2}] [expr {$x + 1.2}] [expr {$y + 0.5}]
    rect metal1 [expr {$x + 0.9}] [expr {$y + 0.2}] [expr {$x + 1.2}] [expr {$y + 7.3}]
    rect metal1 [expr {$x + 0.58}] [expr {$y + 7.0}] [expr {$x + 1.2}] [expr {$y + 7.3}]
    rect poly [expr {$x + 3.34}] [expr {$y + 6.52}] [expr {$x + 3.47}] [expr {$y + 6.82}]
    rect poly [expr {$x + 3.1}] [expr {$y + 5.9}] [expr {$x + 3.71}] [expr {$y + 6.52}]
    rect pc [expr {$x + 3.18}] [expr {$y + 5.98}] [expr {$x + 3.63}] [expr {$y + 6.44}]
    rect metal1 [expr {$x + 0.9}] [expr {$y + 5.98}] [expr {$x + 3.63}] [expr {$y + 6.44}]
    rect poly [expr {$x + 6.34}] [expr {$y + 1.18}] [expr {$x + 6.47}] [expr {$y + 1.4}]
    rect poly [expr {$x + 6.1}] [expr {$y + 1.4}] [expr {$x + 6.71}] [expr {$y + 2.02}]
    rect pc [expr {$x + 6.18}] [expr {$y + 1.48}] [expr {$x + 6.63}] [expr {$y + 1.94}]
    rect via1 [expr {$x + 0.9}] [expr {$y + 1.5}] [expr {$x + 1.2}] [expr {$y + 1.8}]
    rect via1 [expr {$x + 6.25}] [expr {$y + 1.55}] [expr {$x + 6.55}] [expr {$y + 1.85}]
    rect metal2 [expr {$x + 0.85}] [expr {$y + 1.45}] [expr {$x + 6.6}] [expr {$y + 1.85}]
    # nb and nb_swing from the pass gates' strips up on metal3
    foreach {strip level jog} {0.15 0.9 2.2 0.15 14.0 2.2 0.66 2.5 4.2 0.66 12.5 4.2} {
        set centre [expr {$x + 3 + $strip}]
        rect via1 [expr {$centre - 0.15}] [expr {$y + $level - 0.15}] [expr {$centre + 0.15}] [expr {$y + $level + 0.15}]
        set left [expr {min($centre - 0.2, $x + $jog)}]
        set right [expr {max($centre + 0.2, $x + $jog + 0.4)}]
        rect metal2 $left [expr {$y + $level - 0.25}] $right [expr {$y + $level + 0.25}]
        rect via2 [expr {$x + $jog}] [expr {$y + $level - 0.2}] [expr {$x + $jog + 0.4}] [expr {$y + $level + 0.2}]
    }
    rect via1 [expr {$x + 6.5}] [expr {$y + 0.35}] [expr {$x + 6.8}] [expr {$y + 0.65}]
    rect metal2 [expr {$x + 4.2}] [expr {$y + 0.3}] [expr {$x + 6.8}] [expr {$y + 0.7}]
    rect via2 [expr {$x + 4.2}] [expr {$y + 0.3}] [expr {$x + 4.6}] [expr {$y + 0.7}]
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

# the two sides mirror about x = 160: cell k of a row counts outward from the centre
proc cell_x {side index} {
    return [expr {$side eq "p" ? 153.3 - 7.4 * $index : 166.7 + 7.4 * $index}]
}

# one row of a side: cells first..last, collectors up to the bus at y+4.3..4.9, bases down to y-4.7..-4.1,
# emitters joined in segments {first last}
proc hbt_row {side y count segments} {
    for {set index 0} {$index < $count} {incr index} {
        set x [cell_x $side $index]
        place npn13G2 $x $y
        collector_up $x $y [expr {$y + 4.9}]
        base_down $x $y [expr {$y - 4.7}]
    }
    set ends [lsort -real [list [cell_x $side 0] [cell_x $side [expr {$count - 1}]]]]
    rect metal2 [expr {[lindex $ends 0] - 0.3}] [expr {$y + 4.3}] [expr {[lindex $ends 1] + 0.3}] [expr {$y + 4.9}]
    rect metal2 [expr {[lindex $ends 0] - 0.3}] [expr {$y - 4.7}] [expr {[lindex $ends 1] + 0.3}] [expr {$y - 4.1}]
    foreach {first last} $segments {
        set ends [lsort -real [list [cell_x $side $first] [cell_x $side $last]]]
        rect metal2 [expr {[lindex $ends 0] - 0.9}] [expr {$y - 0.6}] [expr {[lindex $ends 1] + 0.9}] [expr {$y + 0.6}]
    }
}

# metal3 from y0 to y1 over cell k, with via2 at the listed levels (centres of 0.6 um bars)
proc riser {side index y0 y1 levels} {
    set x [cell_x $side $index]
    rect metal3 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y1
    foreach level $levels {
        rect via2 [expr {$x - 0.4}] [expr {$level - 0.25}] [expr {$x + 0.4}] [expr {$level + 0.25}]
    }
}

# ffe_drv
cellname create ffe_drv
load ffe_drv

# unit array: row B at y 0 (post 9-14, then the ten always-main units), row A at y 18 (pre 0-6, post 0-8);
# tail buses em, ep and eo on metal4 over each row
set array_x 44.8
set row_b {post9 post10 post11 post12 post13 post14 main main main main main main main main main main}
set row_a {pre0 pre1 pre2 pre3 pre4 pre5 pre6 post0 post1 post2 post3 post4 post5 post6 post7 post8}
foreach row [list $row_b $row_a] uy {0.0 18.0} {
    foreach code $row index {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set ux [expr {$array_x + $index * $unit_width}]
        if {$code eq "main"} {
            place ffe_main $ux $uy
            rect via3 [expr {$ux + 2.0}] [expr {$uy + 14.55}] [expr {$ux + 2.6}] [expr {$uy + 15.15}]
            continue
        }
        place ffe_unit $ux $uy
        # the code's label needs a shape of the top cell under it
        rect metal1 [expr {$ux + 9.71}] [expr {$uy + 12.55}] [expr {$ux + 10.02}] [expr {$uy + 12.95}]
        name $code metal1 [expr {$ux + 9.86}] [expr {$uy + 12.75}]
        rect via3 [expr {$ux + 5.3}] [expr {$uy + 14.55}] [expr {$ux + 5.9}] [expr {$uy + 15.15}]
        set tap [expr {[string match pre* $code] ? 15.75 : 16.95}]
        rect via3 [expr {$ux + 2.0}] [expr {$uy + $tap}] [expr {$ux + 2.6}] [expr {$uy + $tap + 0.6}]
    }
    foreach y0 {14.4 15.6 16.8} {
        rect metal4 31.0 [expr {$uy + $y0}] 289.0 [expr {$uy + $y0 + 0.9}]
    }
    # bias buses out to the joins at the left end, vg to the right end
    foreach y0 {7.2 7.9 8.6} { rect metal2 41.8 [expr {$uy + $y0}] $array_x [expr {$uy + $y0 + 0.4}] }
    rect metal2 275.2 [expr {$uy + 9.4}] 319.5 [expr {$uy + 9.8}]
}
foreach x0 {42.0 42.8 43.6} y0 {7.2 7.9 8.6} {
    rect metal3 $x0 $y0 [expr {$x0 + 0.4}] [expr {$y0 + 18.4}]
    rect via2 $x0 $y0 [expr {$x0 + 0.4}] [expr {$y0 + 0.4}]
    rect via2 $x0 [expr {$y0 + 18.0}] [expr {$x0 + 0.4}] [expr {$y0 + 18.4}]
}

# vss rails out to the resistors' feet
rect metal1 4.0 0.1 $array_x 1.3
rect ptap 7.0 0.0 $array_x 1.4
rect ptapc 7.2 0.2 [expr {$array_x - 0.2}] 1.2
rect metal1 275.2 0.1 316.0 1.3
rect metal1 275.2 18.1 312.0 19.3
name vss metal1 30.0 0.7

# tails from the pairs: metal4 under the pre row, metal5 at both ends of the array down to the row buses
set tails {em 38.0 ep 39.3 eo 40.6}
foreach {net y0} $tails {
    rect metal4 31.0 $y0 289.0 [expr {$y0 + 1.0}]
}
foreach {x0 y0} {31.0 14.4 33.0 15.6 35.0 16.8 283.5 14.4 285.5 15.6 287.5 16.8} {
    set top [expr {$y0 == 14.4 ? 39.0 : $y0 == 15.6 ? 40.3 : 41.6}]
    rect metal5 $x0 $y0 [expr {$x0 + 1.5}] $top
    foreach level [list $y0 [expr {$y0 + 18.0}] [expr {$top - 1.0}]] {
        rect via4 [expr {$x0 + 0.2}] [expr {$level + 0.2}] [expr {$x0 + 1.3}] [expr {$level + 0.8}]
    }
}

# output stage: cascodes at 79, main pair at 68, post pair and its dummies at 57, pre pair and its dummies at 46
foreach side {p n} {
    hbt_row $side 79.0 16 {0 15}
    hbt_row $side 68.0 16 {0 15}
    hbt_row $side 57.0 16 {0 7 8 15}
    hbt_row $side 46.0 20 {0 3 4 19}
    # ct: cascode emitters, pair collectors and dummies
    foreach index {1 5 9 13} {
        set levels {79.0 72.6 61.6 50.6}
        if {$index >= 8} { lappend levels 57.0 }
        if {$index >= 4} { lappend levels 46.0 }
        riser $side $index [expr {$index >= 4 ? 45.4 : 50.3}] 79.6 $levels
    }
    # tails down to their metal4
    foreach index {3 7 11 15} { riser $side $index 38.0 68.6 68.0 }
    foreach index {2 6} { riser $side $index 40.6 57.6 57.0 }
    riser $side 0 39.3 46.6 46.0
    foreach index {0 2 3 6 7 11 15} level {39.8 41.1 38.5 41.1 38.5 38.5 38.5} {
        set x [cell_x $side $index]
        rect via3 [expr {$x - 0.4}] [expr {$level - 0.3}] [expr {$x + 0.4}] [expr {$level + 0.3}]
    }
}
rect metal2 4.8 74.3 278.0 74.9
port_labels {mainn metal2 100.0 63.6 mainp metal2 220.0 63.6 postp metal2 100.0 52.6 postn metal2 220.0 52.6
             prep metal2 100.0 41.6 pren metal2 220.0 41.6}

# terminations R1 and R2 over the cascodes, lines out on metal5 to the pad points at the top edge
foreach side {p n} x {89.8 214.2} {
    place termination $x 86.5
    rect metal1 [expr {$x + 0.2}] 83.3 [expr {$x + 15.8}] 86.37
    stack metal5 [expr {$x + 6.2}] 83.3 [expr {$x + 9.8}] 85.8
    rect metal5 [expr {$x + 6.2}] 83.3 [expr {$x + 9.8}] 100.0
    name tx$side metal5 [expr {$x + 8.0}] 99.5
    foreach x0 [list [expr {$x + 0.1}] [expr {$x + 11.8}]] {
        rect metal1 $x0 89.44 [expr {$x0 + 4.0}] 91.6
        stack metal5 [expr {$x0 + 0.2}] 89.6 [expr {$x0 + 3.8}] 91.4
        rect metal5 $x0 89.44 [expr {$x0 + 4.0}] 95.0
        rect via5 [expr {$x0 + 0.2}] 93.6 [expr {$x0 + 3.8}] 94.8
    }
}

# vcc on TopMetal1 along the top, down both edges, and the caps' top plates
rect metal6 0.0 93.0 320.0 98.0
name vcc metal6 160.0 95.5
rect metal6 0.0 76.0 5.0 98.0

# vcb: R6 from vss and R5 from vcc at the left edge, C2 from vcc, the bus along the cascode bases
place cascode_base_low 3.0 -2.0
place cascode_base_high 3.0 71.05
rect metal1 3.02 -2.43 4.5 -2.13
rect metal1 4.0 -2.43 4.5 1.3
rect metal1 3.02 70.13 5.5 70.97
rect metal1 5.0 70.13 5.5 74.9
rect via1 5.0 74.4 5.5 74.8
rect metal1 1.0 76.68 5.0 78.4
stack metal5 1.2 76.85 4.8 78.2
rect metal5 1.0 76.68 5.0 78.4
rect via5 1.2 76.85 4.8 78.2
place decouple 12.0 62.0
foreach x0 {13.0 20.0 27.0} {
    rect via2 $x0 74.35 [expr {$x0 + 3.0}] 74.85
    rect metal3 $x0 74.3 [expr {$x0 + 3.0}] 74.9
    rect via3 $x0 74.35 [expr {$x0 + 3.0}] 74.85
    rect metal4 $x0 74.3 [expr {$x0 + 3.0}] 74.9
    rect via4 $x0 74.35 [expr {$x0 + 3.0}] 74.85
}
rect metal6 20.0 81.0 24.0 93.0

# C3 to C6 from vcc onto the pre and post bases
foreach {x y net} {12.0 52.0 postp 14.0 30.0 prep 302.0 52.0 postn 300.0 30.0 pren} {
    place input_pad $x $y
}
rect metal2 12.0 52.3 42.0 52.9
rect metal2 278.0 52.3 308.0 52.9
foreach x0 {13.0 303.0} {
    rect via2 $x0 52.35 [expr {$x0 + 4.0}] 52.85
    rect metal3 $x0 52.3 [expr {$x0 + 4.0}] 52.9
    rect via3 $x0 52.35 [expr {$x0 + 4.0}] 52.85
    rect metal4 $x0 52.3 [expr {$x0 + 4.0}] 52.9
    rect via4 $x0 52.35 [expr {$x0 + 4.0}] 52.85
}
foreach x0 {16.0 302.0} {
    rect metal3 $x0 34.0 [expr {$x0 + 2.0}] 41.9
    rect via2 $x0 41.35 [expr {$x0 + 2.0}] 41.85
    rect via3 $x0 34.2 [expr {$x0 + 2.0}] 35.2
    rect metal4 $x0 34.0 [expr {$x0 + 2.0}] 35.4
    rect via4 $x0 34.2 [expr {$x0 + 2.0}] 35.2
}
rect metal6 13.0 57.0 17.0 63.5
rect metal6 15.0 35.0 19.0 53.0
rect metal6 303.0 57.0 307.0 93.0
rect metal6 301.0 35.0 305.0 53.0

# vg: R4 from vss and R3 from vcc at the right edge, C1 to vss, down the edge to the units' vg buses
place switch_gate_low 317.0 -2.0
place switch_gate_high 317.0 63.0
rect metal1 315.5 -2.43 317.48 -2.13
rect metal1 315.5 -2.43 316.0 1.3
rect metal1 317.02 62.08 319.5 62.87
rect via1 318.6 62.2 319.4 62.75
rect metal2 318.5 9.4 319.5 62.87
rect metal1 315.0 95.94 318.6 96.9
stack metal5 315.2 96.0 318.4 96.8
rect metal5 315.0 95.94 318.6 96.9
rect via5 315.2 96.0 318.4 96.8
place decouple 292.0 8.0
foreach x0 {294.0 302.0} {
    stack metal5 $x0 18.2 [expr {$x0 + 4.0}] 19.2
}
rect metal6 311.0 20.0 316.0 25.0
rect metal5 313.5 20.0 316.0 28.0
rect via5 313.7 20.3 315.8 24.7
foreach via {via2 via3 via4} metal {metal3 metal4 metal5} {
    rect $via 313.7 27.4 315.8 27.8
    rect $metal 313.5 27.4 316.0 27.8
}

# swing bits: swing0 at x 8, swing1 at x 17, on the bottom rail; nb and both outputs on metal4 to the joins
swing_bit 8.0 2.2
swing_bit 17.0 2.2
rect metal1 7.5 18.7 21.5 19.4
foreach {x net level} {10.2 nb 20.0 12.2 nb_swing0 20.8 19.2 nb 20.0 21.2 nb_swing1 21.6} {
    rect metal3 $x 2.2 [expr {$x + 0.4}] [expr {$level + 0.4}]
    rect via3 $x $level [expr {$x + 0.4}] [expr {$level + 0.4}]
}
foreach {net level x0} {nb 20.0 42.0 nb_swing0 20.8 42.8 nb_swing1 21.6 43.6} {
    rect metal4 10.2 $level 44.0 [expr {$level + 0.4}]
    rect via3 $x0 $level [expr {$x0 + 0.4}] [expr {$level + 0.4}]
}
port_labels {nb metal4 30.0 20.2 swing0 metal2 10.0 7.0 swing1 metal2 19.0 7.0 vdd metal1 10.0 19.05}

file mkdir $folder
foreach cell {ffe_unit ffe_drv} {
    load $cell
    gds write $folder/$cell.gds
    puts "wrote $folder/$cell.gds"
}
quit -noprompt
