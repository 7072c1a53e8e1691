# ten separate 100 um devices, so that the extracted switch keeps the schematic's instances;
# neighbours share a guard ring segment, so the body ties form one vss net, and the rings sit
# 0.6 um from the gates for the hv implant spacing. Every device is centred on y = 0 with its
# sources in the upper half and its drains in the lower half.

units microns
drc off
file mkdir build/layout
cd build/layout
load pa_switch -silent

proc rect {left bottom right top layers} {
    foreach layer $layers {
        box $left $bottom $right $top
        paint $layer
    }
}

# the generated device is centred on its origin, its ring centrelines 9.32 um apart in x
set devices 10
set pitch 9.32
set strips 11
set strip_pitch 0.83
set strip_left -4.28
set strip_width 0.26
set length [expr {$devices * $pitch}]
set middle [expr {$length / 2}]

# both ends of every finger contacted, since the hv card assumes two gate contacts
box 0 0 0 0
magic::gencell sg13g2::sg13_hv_nmos m1 w 10 l 0.45 nf 10 guard 1 topc 1 botc 1 \
    conn_gates 1 viasrc 0 viadrn 0 viagate 100 doports 0 set_y_to_guard 0.6
set device [instance list celldef m1]
select cell m1
delete

# band heights: sources above, drains below, gate buses outside the rings
set band_inner 0.2
set band_outer 4.72
set bar_inner 5.075
set bar_outer 5.365
set bus_outer 8.0
set stack_half 4.1

for {set index 0} {$index < $devices} {incr index} {
    set centre [expr {$pitch / 2 + $index * $pitch}]
    box $centre 0 $centre 0
    getcell $device child 0 0
    identify m[expr {$index + 1}]

    # sources up to their band, drains down to theirs
    for {set strip 0} {$strip < $strips} {incr strip} {
        set left [expr {$centre + $strip_left + $strip * $strip_pitch}]
        set right [expr {$left + $strip_width}]
        if {$strip % 2} {
            rect $left -$band_outer $right -$band_inner via1
        } else {
            rect $left $band_inner $right $band_outer via1
        }
    }

    # via stacks up to metal5 over both bands
    set left [expr {$centre - $stack_half}]
    set right [expr {$centre + $stack_half}]
    rect $left $band_inner $right $band_outer {via2 via3 via4}
    rect $left -$band_outer $right -$band_inner {via2 via3 via4}

    # both gate contact bars up to the buses
    rect [expr {$centre - 4.15}] $bar_inner [expr {$centre + 4.15}] $bar_outer via2
    rect [expr {$centre - 4.15}] -$bar_outer [expr {$centre + 4.15}] -$bar_inner via2
}

# metal2 bands along the row
rect 0 [expr {$band_inner - 0.08}] $length [expr {$band_outer + 0.08}] metal2
rect 0 [expr {-$band_outer - 0.08}] $length [expr {-$band_inner + 0.08}] metal2

# gate buses on metal3 and metal4, joined over every ring between the stacks
rect -0.25 $bar_inner [expr {$length + 0.25}] $bus_outer {metal3 metal4}
rect -0.25 -$bus_outer [expr {$length + 0.25}] -$bar_inner {metal3 metal4}
rect 0 [expr {$bar_outer + 0.1}] $length [expr {$bus_outer - 0.1}] via3
rect 0 [expr {0.1 - $bus_outer}] $length [expr {-$bar_outer - 0.1}] via3
for {set ring 0} {$ring <= $devices} {incr ring} {
    set x [expr {$ring * $pitch}]
    rect [expr {$x - 0.25}] -$bar_inner [expr {$x + 0.25}] $bar_inner metal3
}

# straps on metal5 and topmetal1, the source over the upper band and the drain over the lower
# one, each widened past its gate bus; the topmetal1 edges keep 1.64 um apart
set strap_gap 0.82
set source_outer 7.36
set drain_outer 10.0
rect 0 [expr {$band_inner - 0.08}] $length 8.5 metal5
rect 0 $strap_gap $length $source_outer metal6
rect 0.5 [expr {$strap_gap + 0.5}] [expr {$length - 0.5}] [expr {$source_outer - 0.5}] via5
rect 0 -$drain_outer $length [expr {-$band_inner + 0.08}] metal5
rect 0 -$drain_outer $length -$strap_gap metal6
rect 0.5 [expr {0.5 - $drain_outer}] [expr {$length - 0.5}] [expr {-$strap_gap - 0.5}] via5

# gate feed at the middle of the upper bus: a metal4 tab up to a pad on metal5 and topmetal1
set pad 3.0
set pad_bottom 9.0
set pad_top [expr {$pad_bottom + 2 * $pad}]
rect [expr {$middle - $pad}] $bar_inner [expr {$middle + $pad}] $pad_top metal4
rect [expr {$middle - $pad}] $pad_bottom [expr {$middle + $pad}] $pad_top {metal5 metal6}
rect [expr {$middle - $pad + 0.2}] [expr {$pad_bottom + 0.2}] [expr {$middle + $pad - 0.2}] \
    [expr {$pad_top - 0.2}] via4
rect [expr {$middle - $pad + 0.5}] [expr {$pad_bottom + 0.5}] [expr {$middle + $pad - 0.5}] \
    [expr {$pad_top - 0.5}] via5

# ports at the middle of the row
box [expr {$middle - 0.4}] [expr {-$drain_outer + 1.0}] [expr {$middle + 0.4}] \
    [expr {-$drain_outer + 1.8}]
label drain FreeSans 0.3 0 0 0 c metal6
port make 1
box [expr {$middle - 0.4}] [expr {$pad_top - 1.8}] [expr {$middle + 0.4}] [expr {$pad_top - 1.0}]
label gate FreeSans 0.3 0 0 0 c metal6
port make 2
box [expr {$middle - 0.4}] 2.05 [expr {$middle + 0.4}] 2.85
label source FreeSans 0.3 0 0 0 c metal6
port make 3
box 1.0 -6.02 1.3 -5.92
label vss FreeSans 0.3 0 0 0 c metal1
port make 4

select top cell
gds write pa_switch.gds
quit -noprompt
