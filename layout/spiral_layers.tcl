# capacitance of the drawn spiral for minpex.spiral, run from the project's root by make spiral-layers
set folder [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout/layers"}]
source build/layout/spiral_segments.tcl

drc off
crashbackups stop

proc rect {type x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $type
}

# the same metal as layout/spiral.tcl with the vias left out, so that every layer is a net of its own
# named after its Magic type
cellname create spiral_layers
load spiral_layers
foreach row $spiral_metal { rect {*}$row }
set named {}
foreach row $spiral_metal {
    lassign $row type x0 y0 x1 y1
    if {[lsearch $named $type] < 0} {
        box values ${x0}um ${y0}um ${x0}um ${y0}um
        label $type FreeSans 0.5um 0 0 0 c $type
        lappend named $type
    }
}

# the spiral as drawn, one net, for the total that the pex check sees
cellname create spiral_joined
load spiral_joined
foreach row $spiral_metal { rect {*}$row }
foreach row $spiral_vias { rect {*}$row }
foreach row $spiral_ports {
    lassign $row name type x0 y0 x1 y1
    rect $type $x0 $y0 $x1 $y1
    label $name FreeSans 0.5um 0 0 0 c $type
}

file mkdir $folder
cd $folder
foreach cell {spiral_layers spiral_joined} {
    load $cell
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice -o $cell.spice
    puts "wrote $folder/$cell.spice"
}
quit -noprompt
