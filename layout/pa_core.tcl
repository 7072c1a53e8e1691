# drv_last at the bottom, the switch above it upside down with its gate pad facing the
# driver's gate plate, and the bank above the switch, also upside down, with its drain bus
# facing the switch's drain strap. Sizes and ports of the leaves are read from their built
# cells, so a redrawn leaf moves the routes with it.

units microns
drc off
cd build/layout

# the leaves keep their own gds, marker layers included
gds readonly true
foreach cell {drv_last pa_switch pa_bank} {
    gds read $cell.gds
}
gds readonly false

proc rect {left bottom right top layers} {
    foreach layer $layers {
        box $left $bottom $right $top
        paint $layer
    }
}

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

# bounding box and label boxes of a leaf, in its own coordinates
proc leaf {cell names} {
    global bbox labels layers
    load $cell
    select top cell
    set bbox($cell) [box values]
    foreach name $names {
        findlabel $name
        set labels($cell,$name) [box values]
        select clear
        select area
        set layers($cell,$name) [lindex [setlabel layer] 0]
    }
}

leaf drv_last {vrail vss in drv_off vgb gate}
leaf pa_switch {drain gate source vss}
leaf pa_bank {vdd_aux vss drain b0 b1 b2 b3}
load pa_core -silent

# a leaf's box moved by its placement, flipped upside down when asked
proc placed {box x y flipped} {
    lassign $box left bottom right top
    if {$flipped} {
        return [list [expr {$left + $x}] [expr {$y - $top}] [expr {$right + $x}] \
            [expr {$y - $bottom}]]
    }
    return [list [expr {$left + $x}] [expr {$bottom + $y}] [expr {$right + $x}] \
        [expr {$top + $y}]]
}

proc place {cell name x y flipped} {
    box $x $y $x $y
    if {$flipped} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
    identify $name
}

proc centre {box} {
    lassign $box left bottom right top
    return [list [expr {($left + $right) / 2}] [expr {($bottom + $top) / 2}]]
}

# metal2 up to the layer of a leaf's label, so that a ground tab reaches it
proc stack {left bottom right top layer} {
    set level [string index $layer end]
    rect $left $bottom $right $top metal2
    for {set step 3} {$step <= $level} {incr step} {
        rect $left $bottom $right $top [list via[expr {$step - 1}] metal$step]
    }
}

# label of a port of the core on a leaf's own label, painted over in the top cell
proc port_on {box layer name index} {
    lassign [centre $box] x y
    box [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint $layer
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}

set gap 2.0
set feed 6.0                           ;# the switch's gate pad width
set drain_width 40.0                   ;# drain route, fed at the switch's centre
set spine 6.0                          ;# ground spine, metal2

# placements
place drv_last driver 0 0 0
lassign $bbox(drv_last) driver_left driver_bottom driver_right driver_top
lassign [centre $labels(drv_last,gate)] gate_x gate_y
lassign [centre $labels(pa_switch,gate)] pad_x pad_y
lassign $bbox(pa_switch) - switch_bottom - switch_top
set switch_x [snap [expr {$gate_x - $pad_x}]]
set switch_y [snap [expr {$driver_top + $gap + $switch_top}]]
place pa_switch switch $switch_x $switch_y 1
set switch_box [placed $bbox(pa_switch) $switch_x $switch_y 1]

lassign [centre [placed $labels(pa_switch,drain) $switch_x $switch_y 1]] drain_x drain_y
lassign [centre $bbox(pa_bank)] bank_middle
lassign $bbox(pa_bank) - bank_bottom - bank_top
set bank_x [snap [expr {$drain_x - $bank_middle}]]
set bank_y [snap [expr {[lindex $switch_box 3] + $gap + $bank_top}]]
place pa_bank bank $bank_x $bank_y 1
set bank_box [placed $bbox(pa_bank) $bank_x $bank_y 1]

# gate: the driver's gate plate straight up to the switch's gate pad
set pad [placed $labels(pa_switch,gate) $switch_x $switch_y 1]
rect [expr {$gate_x - $feed / 2}] $gate_y [expr {$gate_x + $feed / 2}] [lindex $pad 3] metal6

# drain: the switch's drain strap up to the bank's drain bus, at the switch's centre
set bank_drain [placed $labels(pa_bank,drain) $bank_x $bank_y 1]
rect [expr {$drain_x - $drain_width / 2}] [expr {$drain_y - 0.4}] \
    [expr {$drain_x + $drain_width / 2}] [lindex $bank_drain 3] metal6

# grounds: a spine left of the row, a strip under the driver, tabs to each leaf's vss
set spine_right [expr {min($driver_left, [lindex $switch_box 0], [lindex $bank_box 0]) - 3.0}]
set spine_left [expr {$spine_right - $spine}]
set strip_top [expr {$driver_bottom - $gap}]
set strip_bottom [expr {$strip_top - $spine}]
set bank_vss [placed $labels(pa_bank,vss) $bank_x $bank_y 1]
lassign [centre $bank_vss] bank_vss_x bank_vss_y
rect $spine_left $strip_bottom $spine_right [expr {$bank_vss_y + 1.0}] metal2

lassign $labels(drv_last,vss) vss_left - vss_right vss_top
rect $spine_left $strip_bottom [expr {$vss_right + 0.4}] $strip_top metal2
rect [expr {$vss_left - 1.0}] $strip_bottom $vss_right $vss_top metal2

# the switch's guard ring at the row's left end, on metal1 and down from metal2
set ring_x [expr {[lindex $switch_box 0] + 0.2}]
rect [expr {$ring_x - 3.0}] [expr {$switch_y - 0.4}] [expr {$ring_x + 0.08}] \
    [expr {$switch_y + 0.4}] metal1
rect [expr {$ring_x - 2.8}] [expr {$switch_y - 0.3}] [expr {$ring_x - 1.6}] \
    [expr {$switch_y + 0.3}] via1
rect $spine_right [expr {$switch_y - 1.0}] [expr {$ring_x - 1.4}] [expr {$switch_y + 1.0}] metal2

# the bank's return from the spine on its own layer, since a stack inside the bank would
# cross the bank's lower metals
stack [expr {$spine_left + 0.5}] [expr {$bank_vss_y - 1.5}] [expr {$spine_right - 0.5}] \
    [expr {$bank_vss_y + 1.5}] $layers(pa_bank,vss)
rect [expr {$spine_left + 0.5}] [expr {$bank_vss_y - 1.5}] [expr {$bank_vss_x + 0.4}] \
    [expr {$bank_vss_y + 1.5}] $layers(pa_bank,vss)
# the top layer reaches past the stack's outer edge, so that its top vias keep the
# kit's enclosure there (TV1.d, 0.42 um)
rect [expr {$spine_left - 0.1}] [expr {$bank_vss_y - 1.5}] [expr {$spine_left + 0.5}] \
    [expr {$bank_vss_y + 1.5}] $layers(pa_bank,vss)

# ports, in the order of spice/pa_core.sp
port_on [placed $labels(drv_last,vrail) 0 0 0] $layers(drv_last,vrail) vrail 1
port_on [list $vss_left [expr {$strip_bottom + 1.0}] $vss_right [expr {$strip_bottom + 1.4}]] \
    metal2 vss 2
port_on [placed $labels(pa_bank,vdd_aux) $bank_x $bank_y 1] $layers(pa_bank,vdd_aux) vdd_aux 3
port_on [placed $labels(drv_last,in) 0 0 0] $layers(drv_last,in) in 4
port_on [placed $labels(drv_last,drv_off) 0 0 0] $layers(drv_last,drv_off) drv_off 5
port_on [placed $labels(drv_last,vgb) 0 0 0] $layers(drv_last,vgb) vgb 6
set index 7
foreach bit {b0 b1 b2 b3} {
    port_on [placed $labels(pa_bank,$bit) $bank_x $bank_y 1] $layers(pa_bank,$bit) $bit $index
    incr index
}
port_on $pad metal6 gate 11
port_on [placed $labels(pa_switch,drain) $switch_x $switch_y 1] metal6 drain 12
port_on [placed $labels(pa_switch,source) $switch_x $switch_y 1] $layers(pa_switch,source) \
    switch_source 13

select top cell
gds write pa_core.gds
quit -noprompt
