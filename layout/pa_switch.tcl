# ten separate 100 um devices, so that the extracted switch keeps the schematic's instances,
# each with its own gate strap; neighbours share a guard ring segment, so the body ties form
# one vss net, and the rings sit 0.6 um from the gates for the hv implant spacing

units microns
drc off
file mkdir build/layout
cd build/layout
load pa_switch -silent

# the generated device is centred on its origin, its ring centrelines 9.32 um apart in x
set devices 10
set pitch 9.32
set lift 5.575
set strips 11
set strip_pitch 0.83
set strip_left -4.28
set strip_width 0.26
set length [expr {$devices * $pitch}]

box 0 0 0 0
magic::gencell sg13g2::sg13_hv_nmos m1 w 10 l 0.45 nf 10 guard 1 topc 1 botc 0 \
    conn_gates 1 viasrc 0 viadrn 0 viagate 100 doports 0 set_y_to_guard 0.6
set device [instance list celldef m1]
select cell m1
delete

for {set index 0} {$index < $devices} {incr index} {
    set centre [expr {$pitch / 2 + $index * $pitch}]
    box $centre $lift $centre $lift
    getcell $device child 0 0
    identify m[expr {$index + 1}]

    # drains up to their strap, sources down to theirs
    for {set strip 0} {$strip < $strips} {incr strip} {
        set left [expr {$centre + $strip_left + $strip * $strip_pitch}]
        set right [expr {$left + $strip_width}]
        if {$strip % 2} {
            box $left 6.0 $right 9.9
        } else {
            box $left 0.6 $right 4.0
        }
        paint via1
    }

    # gate strap up to the gate bus
    box [expr {$centre - 4.15}] 10.555 [expr {$centre + 4.15}] 10.845
    paint via2
}

# straps along the row
box 0 6.0 $length 9.9
paint metal2
box 0 0.6 $length 4.0
paint metal2
box 0 10.555 $length 12.3
paint metal3

# ports
box 0.2 7.7 0.6 8.1
label drain FreeSans 0.3 0 0 0 c metal2
port make 1
box 0.2 11.2 0.6 11.6
label gate FreeSans 0.3 0 0 0 c metal3
port make 2
box 0.2 2.1 0.6 2.5
label source FreeSans 0.3 0 0 0 c metal2
port make 3
box 1.0 -0.36 1.3 -0.24
label vss FreeSans 0.3 0 0 0 c metal1
port make 4

select top cell
gds write pa_switch.gds
quit -noprompt
