# cc is 18 identical 29.3 um units, since the generator draws no mim larger than 30 um, on
# one continuous bottom plate (out) and one top plate (gate); the row of devices sits below
# it, so both plates reach the inverter and the clamp with short stacks

units microns
drc off
file mkdir build/layout
cd build/layout
load drv_last -silent

# generated cells are centred on their origins
proc generate {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$args doports 0
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}

proc place {cell name x y} {
    box $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

proc rect {left bottom right top layers} {
    foreach layer $layers {
        box $left $bottom $right $top
        paint $layer
    }
}

# via1 on every other strip of a device, from strip first on
proc strips {centre fingers pitch first bottom top} {
    set left [expr {$centre - $fingers * $pitch / 2 - 0.13}]
    for {set strip $first} {$strip <= $fingers} {incr strip 2} {
        set x [expr {$left + $strip * $pitch}]
        rect $x $bottom [expr {$x + 0.26}] $top via1
    }
}

# ring of a 10 um device tied down to the plate below it
proc tie {centre half} {
    rect [expr {$centre - $half}] -6.7 [expr {$centre + $half}] -5.795 metal1
    rect [expr {$centre - $half + 0.12}] -6.7 [expr {$centre + $half - 0.12}] -6.15 via1
}

# magic writes an rppd without its extblock (111/0), so the marker is written here as a
# one-shape gds cell and read back read-only, which keeps its layer in the output
proc record {type data} {
    return [binary format Sc2 [expr {4 + [string length $data]}] $type]$data
}

proc marker_cell {name layer left bottom right top} {
    set stamp [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set points [binary format I10 [list $left $bottom $right $bottom $right $top $left $top \
        $left $bottom]]
    set stream [record {0 2} [binary format S 600]]
    append stream [record {1 2} $stamp] [record {2 6} marker]
    append stream [record {3 5} [binary decode hex 3E4189374BC6A7EF3944B82FA09B5A51]]
    set padded [expr {[string length $name] % 2 ? "$name\0" : $name}]
    append stream [record {5 2} $stamp] [record {6 6} $padded]
    append stream [record {8 0} ""] [record {13 2} [binary format S $layer]]
    append stream [record {14 2} [binary format S 0]] [record {16 3} $points]
    append stream [record {17 0} ""] [record {7 0} ""] [record {4 0} ""]
    set file [open $name.gds wb]
    puts -nonewline $file $stream
    close $file
    gds readonly true
    gds read $name.gds
    gds readonly false
    load drv_last
    return $name
}

# device row
set pmos 16.27
set nmos 41.36
set park 50.625
set park_y -3.0
set clamp 55.755
set rb 61.68
set rb_y 1.0

# the rings sit 0.6 um from the gates for the implant spacing (pSD.i, pSD.j)
set common {guard 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 100 set_y_to_guard 0.6}
place [generate sg13_lv_pmos w 10 l 0.13 nf 60 conn_gates 1 {*}$common] M1 $pmos 0
place [generate sg13_lv_nmos w 10 l 0.13 nf 26 conn_gates 1 {*}$common] M2 $nmos 0
place [generate sg13_lv_nmos w 2 l 0.13 nf 1 {*}$common] M3 $park $park_y
place [generate sg13_hv_nmos w 10 l 0.45 nf 3 conn_gates 1 {*}$common] M4 $clamp 0
place [generate rppd w 2 l 2.05 bar 0] R1 $rb $rb_y

# extblock 0.18 um around the resistor body and its poly heads, in nm
place [marker_cell rppd_extblock 111 -1180 -1635 1180 1635] extblock $rb $rb_y

# sources down, drains up
strips $pmos 60 0.51 0 -4.975 -1.575
strips $pmos 60 0.51 1 0.425 4.325
strips $nmos 26 0.51 0 -4.975 -1.575
strips $nmos 26 0.51 1 0.425 4.325
strips $clamp 3 0.83 0 -4.975 -1.575
strips $clamp 3 0.83 1 0.425 4.325

# rings
tie $pmos 15.89
tie $nmos 7.22
tie $clamp 1.835
rect 57.43 -1.2 60.2 -0.7 metal1

# vrail plate under the pmos
rect 0 -12 32.54 -1.575 metal2
rect 0 -12 32.54 -7.2 via2

# vss bus under the rest of the row
rect 34.04 -12 48.68 -1.575 metal2
rect 53.92 -12 57.59 -1.575 metal2
rect 34.04 -12 64.0 -6.6 metal2
rect 34.04 -12 64.0 -7.2 via2

# park drain up to out, source and ring down to vss
set strip [expr {$park - 0.385}]
rect [expr {$strip - 0.19}] -4.0 [expr {$strip + 0.45}] -2.4 metal2
rect $strip -3.9 [expr {$strip + 0.26}] -2.45 via1
rect [expr {$strip - 0.19}] -4.0 [expr {$strip + 0.45}] -2.4 {via2 via3 via4}
rect [expr {$park + 0.125}] -4.8 [expr {$park + 0.385}] -3.9 metal1
rect [expr {$park - 0.845}] -5.5 [expr {$park + 0.845}] -4.795 metal1
rect [expr {$park - 0.845}] -5.5 [expr {$park + 0.845}] -5.0 via1
rect [expr {$park - 0.845}] -6.6 [expr {$park + 0.845}] -5.0 metal2

# drain bands stacked up to the bottom plate
rect 0.84 0.425 31.7 4.325 {metal2 via2 via3 via4}
rect 34.6 0.425 48.12 4.325 {metal2 via2 via3 via4}
rect 0.84 0.425 51.5 8.0 metal5
rect 49.5 -4.0 51.5 0.425 metal5

# clamp drain and rb stacked up to the top plate
rect 54.155 0.425 62.61 4.325 metal2
rect 54.155 0.425 57.355 4.325 {via2 via3 via4 via5}
rect 53.4 0.0 63.5 8.8 metal6

# vgb stub
rect [expr {$rb - 0.93}] -3.0 [expr {$rb + 0.93}] -0.08 metal2

# in bus over the inverter gates
rect 0 4.98 48.12 6.8 metal3
rect 0.97 4.98 31.57 5.27 via2
rect 34.73 4.98 47.99 5.27 via2

# drv_off from the park gate over to the clamp gate
rect [expr {$park - 0.255}] -2.02 [expr {$park + 0.255}] -1.73 via2
rect [expr {$park - 0.325}] -2.09 [expr {$park + 0.325}] 6.8 metal3
rect [expr {$park - 0.325}] 4.98 [expr {$clamp + 1.245}] 6.8 metal3
rect [expr {$clamp - 1.245}] 4.98 [expr {$clamp + 1.245}] 5.27 via2

# cc array
set pitch 30.5
set base 8.0
set unit [generate cap_cmim w 29.3 l 29.3]
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set x [expr {$pitch / 2 + $column * $pitch}]
        set y [expr {$base + $pitch / 2 + $row * $pitch}]
        place $unit C[expr {$row * 6 + $column + 1}] $x $y
    }
}
rect 0 $base [expr {6 * $pitch}] [expr {$base + 3 * $pitch}] metal5
rect 0.8 [expr {$base + 0.8}] [expr {6 * $pitch - 0.8}] [expr {$base + 3 * $pitch - 0.8}] metal6

# ports
box 0.1 -5.0 0.5 -4.6
label vrail FreeSans 0.3 0 0 0 c metal2
port make 1
box 63.4 -7.1 63.8 -6.7
label vss FreeSans 0.3 0 0 0 c metal2
port make 2
box 0.2 5.7 0.6 6.1
label in FreeSans 0.3 0 0 0 c metal3
port make 3
box [expr {$park - 0.2}] 6.2 [expr {$park + 0.2}] 6.6
label drv_off FreeSans 0.3 0 0 0 c metal3
port make 4
box [expr {$rb - 0.2}] -2.8 [expr {$rb + 0.2}] -2.4
label vgb FreeSans 0.3 0 0 0 c metal2
port make 5
box 62.5 1.0 63.3 1.8
label gate FreeSans 0.3 0 0 0 c metal6
port make 6

select top cell
gds write drv_last.gds
quit -noprompt
