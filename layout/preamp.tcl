# Double-pair preamp layout

load preamp -force

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc device {name type args} {
    set generated [magic::gencell_makecell sky130::$type {*}$args]
    cellname rename $generated $name
}

proc place {name x y {orientation 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $name $orientation child 0 0
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc horizontal {layer x1 x2 y {w 0.4}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vertical {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# Paint a substrate tap from (x1, y1) to (x2, y2), one of them a line
proc tap {x1 y1 x2 y2} {
    rect psc [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect psd [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect li [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
}

proc port {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Generate the devices
# Gates are contacted at the top only, which leaves the bottom of each
# stripe free to run straight down to the substrate taps.
device preamp_pair_unit sky130_fd_pr__nfet_01v8_lvt w 25 l 1.6 nf 2 guard 0 full_metal 1 botc 0
device preamp_tail_unit sky130_fd_pr__nfet_01v8 w 16 l 4 nf 1 guard 0 full_metal 1 botc 0
device preamp_bias_unit sky130_fd_pr__nfet_01v8 w 4 l 4 nf 1 guard 0 full_metal 1 botc 0
device preamp_loads sky130_fd_pr__res_high_po_1p41 l 43.5 nx 10 guard 1 full_metal 1

# Place the pair row: D A1 A2 A2 A1 D B1 B2 B2 B1 D
set pitch 5.0
set center 25.0
set channel_middle -0.155
set stripe 1.89
set gate_top 12.505
set gate_bottom 12.735
set tail_up [expr {$channel_middle + 6}]
set tail_down [expr {$channel_middle - 6}]
set outp_y [expr {$channel_middle + 2}]
set outn_y [expr {$channel_middle - 2}]
set inner_gate 13.6
set outer_gate 14.4
set top_tap 15.6
set middle_tap -14.0

set roles {dummy a1 a2 a2 a1 dummy b1 b2 b2 b1 dummy}
array set gate_track [list a1 $outer_gate b1 $outer_gate a2 $inner_gate b2 $inner_gate]
array set drain_track [list a1 $outn_y b2 $outn_y a2 $outp_y b1 $outp_y]

for {set k 0} {$k < 11} {incr k} {
    set x [expr {$k * $pitch}]
    set role [lindex $roles $k]
    place preamp_pair_unit $x 0

    # Tie dummies on every terminal to the middle tap
    if {$role eq "dummy"} {
        rect m1 [expr {$x - 2.005}] 12.2 [expr {$x + 2.005}] $gate_bottom
        foreach dx [list -$stripe 0 $stripe] {
            vertical m1 [expr {$x + $dx}] $middle_tap -12.5 0.23
        }
        continue
    }

    # Join both gate fingers and take them up to the input track
    rect m1 [expr {$x - 1.725}] $gate_top [expr {$x + 1.725}] $gate_bottom
    vertical m1 $x $gate_top [expr {$gate_track($role) + 0.16}] 0.3
    via1 $x $gate_track($role)

    # Drop the sources on both tail tracks and the drain on its output track
    foreach dx [list -$stripe $stripe] {
        via1 [expr {$x + $dx}] $tail_up
        via1 [expr {$x + $dx}] $tail_down
    }
    via1 $x $drain_track($role)
}

# Run the tail tracks above and below the outputs, one length for each pair
set a_left [expr {1 * $pitch - $stripe - 0.2}]
set a_right [expr {4 * $pitch + $stripe + 0.2}]
set b_left [expr {6 * $pitch - $stripe - 0.2}]
set b_right [expr {9 * $pitch + $stripe + 0.2}]
foreach y [list $tail_up $tail_down] {
    horizontal m2 $a_left $a_right $y
    horizontal m2 $b_left $b_right $y
}

# Run the output tracks across both pairs to the two riser places
horizontal m2 [expr {$center - 23.65}] [expr {$center + 23.65}] $outp_y
horizontal m2 [expr {$center - 23.65}] [expr {$center + 23.65}] $outn_y

# Run the input tracks, pair B's the mirror image of pair A's
horizontal m2 [expr {1 * $pitch - 0.16}] [expr {4 * $pitch + 0.16}] $outer_gate
horizontal m2 [expr {2 * $pitch - 0.16}] [expr {3 * $pitch + 0.16}] $inner_gate
horizontal m2 [expr {6 * $pitch - 0.16}] [expr {9 * $pitch + 0.16}] $outer_gate
horizontal m2 [expr {7 * $pitch - 0.16}] [expr {8 * $pitch + 0.16}] $inner_gate

# Place the mirror row: D MTA MBIAS MTB D, tops aligned for the IBIAS bar
set tail_y -23.5
set bias_y [expr {$tail_y + 6.0}]
set mirror_pitch 5.5
set bottom_tap -32.9
set tail_jog -14.8
set mta_x [expr {$center - $mirror_pitch}]
set mtb_x [expr {$center + $mirror_pitch}]
set stripe_tail 2.145
set pad_low [expr {$tail_y + 8.005}]
set pad_high [expr {$tail_y + 8.235}]

foreach x [list [expr {$center - 2 * $mirror_pitch}] [expr {$center + 2 * $mirror_pitch}]] {
    place preamp_tail_unit $x $tail_y
    rect m1 [expr {$x - 2.26}] [expr {$tail_y + 7.7}] [expr {$x + 2.26}] $pad_high
    foreach dx [list -$stripe_tail $stripe_tail] {
        vertical m1 [expr {$x + $dx}] $bottom_tap [expr {$tail_y - 8.0}] 0.23
    }
}
foreach x [list $mta_x $mtb_x] {
    place preamp_tail_unit $x $tail_y
    vertical m1 [expr {$x - $stripe_tail}] $bottom_tap [expr {$tail_y - 8.0}] 0.23
}
place preamp_bias_unit $center $bias_y
vertical m1 [expr {$center - $stripe_tail}] $bottom_tap [expr {$bias_y - 2.0}] 0.23

# Join the mirror gates in one bar and tie the diode drain to it
rect m1 [expr {$mta_x - 1.98}] $pad_low [expr {$mtb_x + 1.98}] $pad_high
vertical m1 [expr {$center + $stripe_tail}] [expr {$bias_y + 1.7}] $pad_high 0.23

# Take each tail down from the middle of its pair to its mirror drain
set drain_y [expr {$tail_y - 0.155}]
foreach riser [list [expr {2.5 * $pitch}] [expr {7.5 * $pitch}]] drain [list [expr {$mta_x + $stripe_tail}] [expr {$mtb_x + $stripe_tail}]] {
    via2 $riser $tail_up
    via2 $riser $tail_down
    vertical m3 $riser [expr {$tail_jog - 0.2}] [expr {$tail_up + 0.2}]
    horizontal m3 [expr {min($riser, $drain) - 0.2}] [expr {max($riser, $drain) + 0.2}] $tail_jog
    vertical m3 $drain [expr {$drain_y - 0.2}] [expr {$tail_jog + 0.2}]
    via1 $drain $drain_y
    via2 $drain $drain_y
}

# Place the loads: D P N P N P N P N D from the bottom, strips lying across the cell
# P runs VDD, 1, 3, 7, 5 and N, turned half a circle, VDD, 8, 6, 2, 4, so
# that OUTP leaves on the left and OUTN on the right at mirrored places.
set load_y 27.0
set load_pitch 1.89
place preamp_loads $center $load_y 90
proc load_y {j} {
    return [expr {$::load_y + ($j - 4.5) * $::load_pitch}]
}
set head_inner 21.695
set head_outer 23.8
set slot_out 23.45
set slot_middle 22.75
set slot_inner 22.05
set ring 9.775
set vdd_y 16.5

# Chain the units, P on the left middle and right inner slots, N the other way
foreach {side slot from to} [list -1 $slot_middle 3 7  -1 $slot_inner 8 6  -1 $slot_inner 2 4 \
        1 $slot_middle 6 2  1 $slot_inner 1 3  1 $slot_inner 7 5] {
    set x [expr {$center + $side * $slot}]
    via1 $x [load_y $from]
    via1 $x [load_y $to]
    vertical m2 $x [expr {min([load_y $from], [load_y $to]) - 0.16}] \
        [expr {max([load_y $from], [load_y $to]) + 0.16}] 0.3
}

# Feed the first unit of each load across the ring from one bar below the loads
foreach {side j} {-1 1 1 8} {
    set head [expr {$center + $side * $head_outer}]
    set strap [expr {$center + $side * 25.3}]
    horizontal m1 $head [expr {$strap - $side * 0.16}] [load_y $j] 0.5
    via1 $strap [load_y $j]
    vertical m2 $strap [expr {$vdd_y - 0.2}] [load_y $j]
}
horizontal m2 [expr {$center - 25.5}] [expr {$center + 25.5}] $vdd_y

# Tie the dummy loads to the guard ring and strap the ring down to the pair taps
foreach {j edge} [list 0 -1 9 1] {
    set ring_y [expr {$load_y + $edge * $ring}]
    set head_y [expr {[load_y $j] - $edge * 0.655}]
    foreach side {-1 1} {
        set x1 [expr {$center + $side * $head_inner}]
        set x2 [expr {$center + $side * $head_outer}]
        rect mcon [expr {min($x1, $x2) + 0.2}] [expr {$ring_y - 0.085}] [expr {max($x1, $x2) - 0.2}] [expr {$ring_y + 0.085}]
        rect m1 [expr {min($x1, $x2)}] [expr {min($ring_y, $head_y) - 0.12}] [expr {max($x1, $x2)}] [expr {max($ring_y, $head_y) + 0.12}]
    }
}
foreach x [list [expr {$center - $slot_middle}] $center [expr {$center + $slot_middle}]] {
    set ring_y [expr {$load_y - $ring}]
    rect mcon [expr {$x - 0.2}] [expr {$ring_y - 0.085}] [expr {$x + 0.2}] [expr {$ring_y + 0.085}]
    vertical m1 $x $top_tap [expr {$ring_y + 0.12}] 0.6
}

# Take the outputs down the two sides to the output tracks
# Both risers run from unit 5 to the lower track, so each passes the same heads
# and crosses the other's track once.
foreach side {-1 1} j {5 4} y [list $outp_y $outn_y] {
    set x [expr {$center + $side * $slot_out}]
    via1 $x [load_y $j]
    via2 $x [load_y $j]
    vertical m3 $x [expr {$outn_y - 0.2}] [expr {[load_y 5] + 0.2}]
    via2 $x $y
}

# Tap the substrate around both rows and between them
set left -3.2
set right [expr {10 * $pitch + 3.2}]
tap $left $top_tap $right $top_tap
tap $left $middle_tap $right $middle_tap
tap $left $bottom_tap $right $bottom_tap
tap $left $bottom_tap $left $top_tap
tap $right $bottom_tap $right $top_tap

# Label the ports
port VDD m2 [expr {$center - 25.5}] [expr {$vdd_y - 0.2}] [expr {$center + 25.5}] [expr {$vdd_y + 0.2}]
port VSS m1 $left [expr {$top_tap - 0.1}] $right [expr {$top_tap + 0.1}]
port INA_P m2 [expr {1 * $pitch}] [expr {$outer_gate - 0.2}] [expr {4 * $pitch}] [expr {$outer_gate + 0.2}]
port INA_N m2 [expr {2 * $pitch}] [expr {$inner_gate - 0.2}] [expr {3 * $pitch}] [expr {$inner_gate + 0.2}]
port INB_P m2 [expr {6 * $pitch}] [expr {$outer_gate - 0.2}] [expr {9 * $pitch}] [expr {$outer_gate + 0.2}]
port INB_N m2 [expr {7 * $pitch}] [expr {$inner_gate - 0.2}] [expr {8 * $pitch}] [expr {$inner_gate + 0.2}]
port IBIAS m1 [expr {$mta_x - 1.9}] $pad_low [expr {$mtb_x + 1.9}] $pad_high
port OUTP m2 [expr {1 * $pitch}] [expr {$outp_y - 0.2}] [expr {9 * $pitch}] [expr {$outp_y + 0.2}]
port OUTN m2 [expr {1 * $pitch}] [expr {$outn_y - 0.2}] [expr {9 * $pitch}] [expr {$outn_y + 0.2}]

select top cell
gds write ../gds/preamp.gds
