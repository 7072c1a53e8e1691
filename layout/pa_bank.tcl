# fifteen identical units in one row, each a mim over its own switch, with a dummy unit at
# each end. The order puts the centroid of every binary group at the middle of the row. The
# gates and the switch nodes of each group meet on metal4 tracks between the switches and the
# caps, the four pull-ups lie below the row, and a TopMetal1 return over the pull-ups takes
# every source strap through a via stack of its own.

# sizes, as in xschem/pa_bank.sch; switch / fingers must land on the 5 nm grid
set side 8.31                          ;# unit of 105 fF, one step of drain peak
set switch 128                         ;# unit switch width in um, sets the off unit share
set fingers 16                         ;# 8 um fingers; the strips are drawn for an even count
set pullup 192                         ;# about 100 kohm, holds an off unit at vdd_aux
set order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}

units microns
drc off
file mkdir build/layout
cd build/layout
load pa_bank -silent

# generated cells are centred on their origins
proc generate {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$args doports 0
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}

proc place {cell name x y args} {
    box $x $y $x $y
    getcell $cell {*}$args child 0 0
    identify $name
}

proc rect {left bottom right top layers} {
    foreach layer $layers {
        box $left $bottom $right $top
        paint $layer
    }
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
    load pa_bank
    return $name
}

# hv strips sit 0.83 um apart, and neighbouring rings share a segment
set finger [expr {double($switch) / $fingers}]
set half [expr {$finger / 2}]
set strip 0.83
set span [expr {$fingers * $strip}]
set pitch [expr {$span + 1.02}]
set units [llength $order]
set length [expr {$units * $pitch}]
set first $pitch
set row [expr {($units + 2) * $pitch}]
set quarter [expr {$span / 4}]
set riser [expr {min($quarter, $side / 2)}]
if {$fingers % 2} {
    error "the strips are drawn for an even finger count, not $fingers"
}
if {$side + 1.8 > $pitch} {
    error "a $side um unit cap does not fit over a switch of $pitch um pitch"
}

# tracks: gates b0 to b3, then switch nodes x0 to x3
set track_base [expr {$half + 1.5}]
set track_pitch 1.4
set track_width 0.7
proc track {index} {
    global track_base track_pitch
    return [expr {$track_base + $index * $track_pitch}]
}
set cap_y [expr {[track 8] + 0.8 + ($side + 1.2) / 2}]
set plate [expr {$side / 2 - 0.2}]
set strap_top -1.575
set strap_bottom [expr {-$half - 1.7}]

# the rings sit 0.6 um from the gates for the hv implant spacing
set device [generate sg13_hv_nmos w $finger l 0.45 nf $fingers guard 1 topc 1 botc 0 \
    conn_gates 1 viasrc 0 viadrn 0 viagate 100 set_y_to_guard 0.6]
set unit [generate cap_cmim w $side l $side]

# one unit: sources down to the vss strap, drains up to the unit's own band, the gate bar
# and the drain band's stack up to metal5
proc unit_cell {index centre} {
    global device unit span half strip fingers cap_y riser
    place $device M$index $centre 0
    place $unit C$index $centre $cap_y
    set left [expr {$centre - $span / 2 - 0.13}]
    for {set number 0} {$number <= $fingers} {incr number} {
        set x [expr {$left + $number * $strip}]
        if {$number % 2} {
            rect $x 0.425 [expr {$x + 0.26}] [expr {$half - 0.675}] via1
        } else {
            rect $x [expr {0.025 - $half}] [expr {$x + 0.26}] -1.575 via1
        }
    }
    rect [expr {$left + $strip - 0.1}] 0.325 [expr {$left + $span - $strip + 0.36}] \
        [expr {$half - 0.575}] metal2
    rect [expr {$centre - $span / 2}] [expr {$half - 0.02}] [expr {$centre + $span / 2}] \
        [expr {$half + 0.27}] via2
    set x [expr {$centre + $riser}]
    rect [expr {$x - 0.5}] 0.425 [expr {$x + 0.5}] [expr {$half - 0.675}] {via2 via3 via4}
    rect [expr {$x - 1.0}] 0.425 [expr {$x + 1.0}] $cap_y metal5
}

set centres {}
for {set index 0} {$index < $units} {incr index} {
    set group [lindex $order $index]
    set centre [expr {$first + $pitch / 2 + $index * $pitch}]
    lappend centres $centre
    unit_cell [expr {$index + 1}] $centre

    # gate bar up to the group's gate track
    set x [expr {$centre - $quarter}]
    rect [expr {$x - 0.3}] [expr {$half - 0.02}] [expr {$x + 0.3}] \
        [expr {[track $group] + $track_width}] metal3
    rect [expr {$x - 0.3}] [track $group] [expr {$x + 0.3}] [expr {[track $group] + $track_width}] \
        via3

    # drain riser onto the group's node track
    set x [expr {$centre + $riser}]
    set node [expr {$group + 4}]
    rect [expr {$x - 0.5}] [track $node] [expr {$x + 0.5}] [expr {[track $node] + $track_width}] \
        via4
}

# dummy units at both ends, every terminal on vss: gate and drain band down to the return's
# metal3, top plate over to the TopMetal1 return
set dummies [list [expr {$pitch / 2}] [expr {$row - $pitch / 2}]]
foreach centre $dummies number {16 17} {
    unit_cell $number $centre
    set x [expr {$centre - $quarter}]
    rect [expr {$x - 0.3}] $strap_bottom [expr {$x + 0.3}] [expr {$half + 0.27}] metal3
    set x [expr {$centre + $riser}]
    rect [expr {$x - 0.5}] $strap_bottom [expr {$x + 0.5}] [expr {$half - 0.675}] metal3
    rect [expr {$centre - $plate}] [expr {$cap_y - $plate}] [expr {$centre + $plate}] \
        [expr {$cap_y + $plate}] metal6
    rect [expr {$centre - 1.5}] $strap_bottom [expr {$centre + 1.5}] [expr {$cap_y - $plate}] metal6
}

# vss strap over the sources and the ring ties, dummies included
rect 0 $strap_bottom $row $strap_top metal2
rect [expr {0.16 - ($pitch - $span) / 2}] $strap_bottom \
    [expr {$row - 0.16 + ($pitch - $span) / 2}] [expr {-$half - 0.795}] metal1
rect 0.3 $strap_bottom [expr {$row - 0.3}] [expr {-$half - 1.15}] via1

# tracks along the row
for {set group 0} {$group < 4} {incr group} {
    rect -3 [track $group] [expr {$first + $length}] [expr {[track $group] + $track_width}] metal4
    set node [expr {$group + 4}]
    rect $first [track $node] [expr {$row + 7.5}] [expr {[track $node] + $track_width}] metal4
}

# drain bus over the top plates
rect [expr {$first + $pitch / 2 - $plate}] [expr {$cap_y - $plate}] \
    [expr {$first + $length - $pitch / 2 + $plate}] [expr {$cap_y + $plate}] metal6

# pull-ups below the row, with their right heads just inside its end
set reach [expr {$pullup / 2 + 0.24}]
set resistor [generate rppd w 0.5 l $pullup bar 0]
set head [expr {round(($pullup / 2 + 0.61) * 1000)}]
set extblock [marker_cell bank_extblock 111 -$head -430 $head 430]
set right [expr {$row - 1.0}]
set middle [expr {$right - $reach}]
for {set group 0} {$group < 4} {incr group} {
    set y [expr {-$half - 3.7 - $group * 2.5}]
    place $resistor R[expr {$group + 1}] $middle $y 90
    place $extblock extblock[expr {$group + 1}] $middle $y

    # far head over to its node track, near head to vdd_aux
    set x [expr {$row + 1.5 * ($group + 1)}]
    rect [expr {$right - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}] metal2
    rect [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] via2
    set node [expr {$group + 4}]
    rect [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] \
        [expr {[track $node] + $track_width}] metal3
    rect [expr {$x - 0.3}] [track $node] [expr {$x + 0.3}] [expr {[track $node] + $track_width}] \
        via3
    rect [expr {$middle - $reach - 0.2}] [expr {$y - 0.2}] [expr {$middle - $reach + 0.2}] \
        [expr {$y + 0.2}] via2
}
set bottom [expr {-$half - 3.7 - 3 * 2.5}]
set near [expr {$middle - $reach}]
rect [expr {$near - 0.3}] [expr {$bottom - 0.3}] [expr {$near + 0.3}] [expr {-$half - 3.4}] metal3

# resistor rings joined at their near ends and tied up to the switch rings
set ring [expr {$middle - $pullup / 2 - 1.07}]
rect $ring [expr {$bottom - 0.89}] [expr {$ring + 0.16}] [expr {-$half - 2.81}] metal1
rect $ring [expr {-$half - 2.97}] [expr {$ring + 1.0}] [expr {-$half - 1.6}] metal1

# return: metal3 to metal5 along the strap, a via stack under every unit, and TopMetal1
# from the strap down over the pull-ups
rect 0 $strap_bottom $row $strap_top {metal3 metal4 metal5}
foreach centre [concat $dummies $centres] {
    set left [expr {$centre - $span / 2 + 0.3}]
    set right_edge [expr {$centre + $span / 2 - 0.3}]
    rect $left [expr {$strap_bottom + 0.3}] $right_edge [expr {$strap_top - 0.3}] \
        {via2 via3 via4 via5}
}
set return_bottom [expr {$bottom - 2.0}]
rect 0 $return_bottom $row $strap_top metal6

# ports: drain and vss on TopMetal1, the drain along the top edge
box [expr {$first + $pitch / 2 - 0.2}] [expr {$cap_y - 0.2}] \
    [expr {$first + $pitch / 2 + 0.2}] [expr {$cap_y + 0.2}]
label drain FreeSans 0.3 0 0 0 c metal6
port make 3
box [expr {$row / 2 - 0.2}] [expr {$return_bottom + 0.8}] [expr {$row / 2 + 0.2}] \
    [expr {$return_bottom + 1.2}]
label vss FreeSans 0.3 0 0 0 c metal6
port make 2
box [expr {$near - 0.2}] [expr {$bottom - 0.2}] [expr {$near + 0.2}] [expr {$bottom + 0.2}]
label vdd_aux FreeSans 0.3 0 0 0 c metal3
port make 1
for {set group 0} {$group < 4} {incr group} {
    box -2.8 [expr {[track $group] + 0.15}] -2.4 [expr {[track $group] + 0.55}]
    label b$group FreeSans 0.3 0 0 0 c metal4
    port make [expr {$group + 4}]
}

select top cell
gds write pa_bank.gds
quit -noprompt
