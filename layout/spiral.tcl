# stacked spiral of minpex.spiral's DESIGN, run from the project's root by make layout
set folder [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set cut [expr {[info exists env(LAYOUT_CUT)] && $env(LAYOUT_CUT) ne ""}]
source build/layout/spiral_segments.tcl

drc off
cellname create spiral
load spiral

proc rect {type x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $type
}

# the cut view keeps the two ends only, for extracting the block's wiring apart from the spirals
if {!$cut} {
    foreach row $spiral_metal { rect {*}$row }
    foreach row $spiral_vias { rect {*}$row }
}

set number 0
foreach row $spiral_ports {
    lassign $row name type x0 y0 x1 y1
    rect $type $x0 $y0 $x1 $y1
    label $name FreeSans 0.5um 0 0 0 c $type
    port make [incr number]
}

file mkdir $folder
gds write $folder/spiral.gds
puts "wrote $folder/spiral.gds"
quit -noprompt
