# Two-stage preamp layout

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

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc jumper {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.16}]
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

# Drop a contact onto a guard ring of li
proc ring_contact {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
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
device preamp_second_unit sky130_fd_pr__nfet_01v8_lvt w 4 l 2 nf 1 guard 0 full_metal 1 botc 0
device preamp_divider sky130_fd_pr__res_high_po_0p69 l 48 nx 18 guard 1 full_metal 1
device preamp_output_cap sky130_fd_pr__cap_mim_m3_1 w 7 l 7
device preamp_tail_cap sky130_fd_pr__cap_mim_m3_1 w 10 l 10

# Place the pair row: D A1 A2 A2 A1 D B1 B2 B2 B1 D
set pitch 5.0
set center 25.0
set channel_middle -0.155
set stripe 1.89
set gate_top 12.505
set gate_bottom 12.735
set tail_up [expr {$channel_middle + 6}]
set tail_down [expr {$channel_middle - 6}]
set first_p_y [expr {$channel_middle + 2}]
set first_n_y [expr {$channel_middle - 2}]
set inner_gate 13.6
set outer_gate 14.4
set top_tap 15.6
set middle_tap -14.0

set roles {dummy a1 a2 a2 a1 dummy b1 b2 b2 b1 dummy}
array set gate_track [list a1 $outer_gate b1 $outer_gate a2 $inner_gate b2 $inner_gate]
array set drain_track [list a1 $first_n_y b2 $first_n_y a2 $first_p_y b1 $first_p_y]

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

# Run the first-stage output tracks across both pairs to the two riser places
horizontal m2 [expr {$center - 23.65}] [expr {$center + 23.65}] $first_p_y
horizontal m2 [expr {$center - 23.65}] [expr {$center + 23.65}] $first_n_y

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

# Place MT2 beyond the right dummy, a tail unit like MTA and MTB
set mt2_x [expr {$center + 3 * $mirror_pitch}]
set mt2_y $tail_y
place preamp_tail_unit $mt2_x $mt2_y
vertical m1 [expr {$mt2_x + $stripe_tail}] $bottom_tap [expr {$mt2_y - 8.0}] 0.23

# Bridge the IBIAS bar to MT2 on metal2, over the dummy's tie
# The bridge is mirrored on the left, so both pairs' drains see the same IBIAS metal.
set bar_y [expr {($pad_low + $pad_high) / 2}]
set bridge [expr {$mt2_x - $center}]
foreach x [list $mta_x $mtb_x $mt2_x] {
    via1 $x $bar_y
}
horizontal m2 [expr {$center - $bridge - 0.16}] [expr {$center + $bridge + 0.16}] $bar_y 0.32

# Place CT2 on the left of the mirror row, turned so its bottom-plate via faces out
set ct2_x 4.5
place preamp_tail_cap $ct2_x $tail_y 180
vertical m3 $ct2_x [expr {$bottom_tap - 0.2}] [expr {$tail_y - 5.0}] 0.8
via1 $ct2_x $bottom_tap
via2 $ct2_x $bottom_tap

# Join MT2's drain, CT2's top plate and the foot of the TAIL_2 riser under the mirror row
set tail2_jog -28.0
set mt2_drain [expr {$mt2_x - $stripe_tail}]
via1 $mt2_drain [expr {$mt2_y - 0.155}]
via2 $mt2_drain [expr {$mt2_y - 0.155}]
vertical m3 $mt2_drain [expr {$tail2_jog - 0.2}] [expr {$mt2_y + 0.045}]
horizontal m3 12.1 [expr {$mt2_drain + 0.2}] $tail2_jog
via3 12.3 $tail2_jog
horizontal m4 9.5 12.55 $tail2_jog

# Place the loads: D P N N P N P P N D from the bottom, strips lying across the cell
# Strips j and 9 - j hold opposite loads, so turning the array half a circle
# swaps P and N. P runs VDD, 1, 7, 6, 4 and N, turned, VDD, 8, 2, 3, 5, so
# that FIRST_P leaves on the left and FIRST_N on the right at mirrored places.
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

# Chain the units, P through the right slots and N through the left
foreach {side slot from to} [list -1 $slot_middle 8 2  -1 $slot_inner 3 5 \
        1 $slot_middle 1 7  1 $slot_inner 6 4] {
    jumper [expr {$center + $side * $slot}] [load_y $from] [load_y $to]
}

# Strap the neighbouring heads, P 7 to 6 on the left and N 2 to 3 on the right
foreach {side j} {-1 6 1 2} {
    set x1 [expr {$center + $side * $head_inner}]
    set x2 [expr {$center + $side * $head_outer}]
    rect m1 [expr {min($x1, $x2)}] [expr {[load_y $j] - 0.655}] [expr {max($x1, $x2)}] [expr {[load_y [expr {$j + 1}]] + 0.655}]
}

# Feed the first unit of each load across the ring from the outer VDD lines
set vdd_line 27.6
foreach {side j} {-1 1 1 8} {
    set line [expr {$center + $side * $vdd_line}]
    set head [expr {$center + $side * $head_outer}]
    horizontal m1 $head [expr {$line - $side * 0.16}] [load_y $j] 0.5
    via1 $line [load_y $j]
}
horizontal m2 [expr {$center - $vdd_line - 0.2}] [expr {$center + $vdd_line + 0.2}] $vdd_y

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

# Place the second stage: D M2P M2N M2P M2N D, each unit one finger of 4 um
# M2N units are M2P units turned half a circle about their own origin, so the
# row maps onto itself with the two devices swapped, and OUTP, OUTN, FIRST_P
# and FIRST_N each have a twin of the same shape and neighbours.
set second_y 41.5
set second_pitch 3.4
set second_stripe 1.145
set gate_reach 2.8
set out_reach 1.2
set second_tap 3.8
set riser_reach 3.0
set out_riser 11.0
set second_roles {dummy p n p n dummy}

for {set k 0} {$k < 6} {incr k} {
    set x [expr {$center + ($k - 2.5) * $second_pitch}]
    set role [lindex $second_roles $k]
    set turn [expr {$role eq "n" || $k == 5 ? 1 : -1}]
    place preamp_second_unit $x $second_y [expr {$turn > 0 ? 180 : 0}]
    set gate_y [expr {$second_y - $turn * 2.005}]

    # Tie dummies on every terminal to the nearer tap
    if {$role eq "dummy"} {
        rect m1 [expr {$x - 1.26}] [expr {$second_y - $turn * 1.6}] [expr {$x + 1.26}] [expr {$second_y - $turn * 2.235}]
        vertical m1 $x [expr {min($gate_y, $second_y - $turn * $second_tap)}] \
            [expr {max($gate_y, $second_y - $turn * $second_tap)}] 0.3
        continue
    }

    # Take the gate to its track and drop the drain and the source
    set track [expr {$second_y - $turn * $gate_reach}]
    set reach [expr {$track - $turn * 0.16}]
    vertical m1 $x [expr {min($gate_y, $reach)}] [expr {max($gate_y, $reach)}] 0.3
    via1 $x $track
    via1 [expr {$x + $turn * $second_stripe}] [expr {$second_y + $turn * $out_reach}]
    via1 [expr {$x - $turn * $second_stripe}] $second_y
}

# Run OUTN, TAIL_2 and OUTP across the row to the two output risers
set left_unit [expr {$center - 1.5 * $second_pitch}]
set right_unit [expr {$center + 1.5 * $second_pitch}]
set outn_x [expr {$center - $out_riser}]
set outp_x [expr {$center + $out_riser}]
set outn_y [expr {$second_y - $out_reach}]
set outp_y [expr {$second_y + $out_reach}]
horizontal m2 [expr {$outn_x - 0.2}] [expr {$center + 0.5 * $second_pitch - $second_stripe + 0.16}] $outn_y
horizontal m2 [expr {$center - 0.5 * $second_pitch + $second_stripe - 0.16}] [expr {$outp_x + 0.2}] $outp_y
horizontal m2 [expr {$left_unit + $second_stripe - 0.16}] [expr {$right_unit - $second_stripe + 0.16}] $second_y

# Run the gate tracks out to the first-stage risers
set first_p_x [expr {$center - $slot_out}]
set first_n_x [expr {$center + $slot_out}]
set gate_p_y [expr {$second_y + $gate_reach}]
set gate_n_y [expr {$second_y - $gate_reach}]
horizontal m2 [expr {$first_p_x - 0.2}] [expr {$center + 0.5 * $second_pitch + 0.16}] $gate_p_y
horizontal m2 [expr {$center - 0.5 * $second_pitch - 0.16}] [expr {$first_n_x + 0.2}] $gate_n_y

# Take the first-stage outputs from the loads down to their tracks and up to the gates
# Both risers run the same length past every head on their side, so each
# passes the same metal and crosses the other's track once.
foreach side {-1 1} j {4 5} y [list $first_p_y $first_n_y] gate_y [list $gate_p_y $gate_n_y] {
    set x [expr {$center + $side * $slot_out}]
    via1 $x [load_y $j]
    via2 $x [load_y $j]
    vertical m3 $x [expr {$first_n_y - 0.2}] [expr {$second_y + $riser_reach + 0.2}]
    via2 $x $y
    via2 $x $gate_y
}

# Bring TAIL_2 up the middle and end it past the upper tap, as it passes the lower one
via2 $center $second_y
vertical m3 $center [expr {$tail2_jog - 0.2}] [expr {$second_y + $second_tap + 0.7}]

# Tap the second stage above and below, and tie the taps to both guard rings
# The taps run the full length of the gate tracks, so each track has the same
# VSS line beside it whatever lies beyond.
set tap_left [expr {$center - 24.0}]
set tap_right [expr {$center + 24.0}]
tap $tap_left [expr {$second_y + $second_tap}] $tap_right [expr {$second_y + $second_tap}]
tap $tap_left [expr {$second_y - $second_tap}] $tap_right [expr {$second_y - $second_tap}]
set load_ring_top [expr {$load_y + $ring}]
ring_contact $center $load_ring_top
vertical m1 $center [expr {$load_ring_top - 0.12}] [expr {$second_y - $second_tap}] 0.3

# Leave a wider gap above the second stage than below it
# The divider's ring and dummy heads couple more to FIRST_P's gate track than
# the loads' ring does to FIRST_N's. The gap was trimmed on the extracted
# netlist, where 0.7 um left FIRST_P 0.012 fF heavier.
set divider_gap 1.35

# Place the divider above the second stage, strips lying across the cell
# Units 1 to 16 repeat P N N P N P P N, so units u and 17 - u hold opposite
# sides and turning the array half a circle swaps P and N. P runs VDD, 12, 9,
# then OUTP, 7, 6, 4, 1, 14, 15, VSS, and N is its turned image, so OUTP
# leaves unit 9 on the right and OUTN unit 8 on the left.
set divider_pitch 1.17
set divider_half 11.12
set divider_y [expr {$second_y + $second_tap + $divider_gap + $divider_half}]
place preamp_divider $center $divider_y 90
proc strip_y {u} {
    return [expr {$::divider_y + ($u - 8.5) * $::divider_pitch}]
}
set divider_inner 23.945
set divider_outer 26.05
set divider_ring 26.645
set divider_ring_y 10.855
set lane_a 24.2
set lane_b 24.9
set lane_c 25.6

# Chain the units, each jumper beside its turned twin
# Lane a holds P's two-strip jumpers, lane b P's three-strip ones and lane c
# the long return, all on metal2 over the heads. N's are the turned images.
set jumpers [list a 9 7  a 6 4  b 12 9  b 4 1  c 1 14]
foreach {lane from to} $jumpers {
    set x [expr {$center + ($lane eq "b" ? -1 : 1) * [set lane_$lane]}]
    jumper $x [strip_y $from] [strip_y $to]
    jumper [expr {2 * $center - $x}] [strip_y [expr {17 - $from}]] [strip_y [expr {17 - $to}]]
}

# Strap neighbouring heads, P's on the left and N's on the right
foreach low {6 14} {
    foreach side {-1 1} {
        set j [expr {$side < 0 ? $low : 16 - $low}]
        set x1 [expr {$center + $side * $divider_inner}]
        set x2 [expr {$center + $side * $divider_outer}]
        rect m1 [expr {min($x1, $x2)}] [expr {[strip_y $j] - 0.295}] [expr {max($x1, $x2)}] [expr {[strip_y [expr {$j + 1}]] + 0.295}]
    }
}

# Tie the string ends and both heads of the dummy strips to the guard ring
foreach {j side} {15 1 2 -1} {
    set x [expr {$center + $side * $divider_ring}]
    rect m1 [expr {min($x, $center + $side * 25.8)}] [expr {[strip_y $j] - 0.295}] \
        [expr {max($x, $center + $side * 25.8)}] [expr {[strip_y $j] + 0.295}]
    rect m1 [expr {$x - 0.12}] [expr {[strip_y $j] - 0.295}] [expr {$x + 0.12}] [expr {[strip_y $j] + 0.295}]
    ring_contact $x [strip_y $j]
}
foreach {j edge} {0 -1 17 1} {
    set ring_y [expr {$divider_y + $edge * $divider_ring_y}]
    set head_y [expr {[strip_y $j] - $edge * 0.295}]
    foreach side {-1 1} {
        set x1 [expr {$center + $side * $divider_inner}]
        set x2 [expr {$center + $side * $divider_outer}]
        rect mcon [expr {min($x1, $x2) + 0.2}] [expr {$ring_y - 0.085}] [expr {max($x1, $x2) - 0.2}] [expr {$ring_y + 0.085}]
        rect m1 [expr {min($x1, $x2)}] [expr {min($ring_y, $head_y) - 0.12}] [expr {max($x1, $x2)}] [expr {max($ring_y, $head_y) + 0.12}]
    }
}
set divider_ring_bottom [expr {$divider_y - $divider_ring_y}]
ring_contact $center $divider_ring_bottom
vertical m1 $center [expr {$second_y + $second_tap}] [expr {$divider_ring_bottom + 0.12}] 0.3

# Run VDD up both outer sides to P's first unit on the right and N's on the left
# Both lines pass the first-stage risers over the same length.
foreach side {1 -1} j {12 5} {
    set line [expr {$center + $side * $vdd_line}]
    set x [expr {$center + $side * $lane_a}]
    vertical m2 $line [expr {$vdd_y - 0.2}] [expr {[strip_y 12] + 0.2}]
    via2 $line [strip_y $j]
    horizontal m3 [expr {min($line, $x) - 0.2}] [expr {max($line, $x) + 0.2}] [strip_y $j]
    via1 $x [strip_y $j]
    via2 $x [strip_y $j]
}

# Place the output caps over the divider, level with its middle
# OUTN's cap is the kit's cell and OUTP's is turned half a circle, so both
# bottom-plate vias face the middle and the two caps are mirror images.
place preamp_output_cap $outn_x $divider_y
place preamp_output_cap $outp_x $divider_y 180

# Take each output up to its cap on metal4 and on to its divider tap
# The risers start below the gate tracks, so each crosses the other side's
# gate track once.
foreach x [list $outn_x $outp_x] y [list $outn_y $outp_y] j {8 9} side {-1 1} {
    via2 $x $y
    via3 $x $y
    vertical m4 $x [expr {$second_y - $riser_reach - 0.5}] $divider_y
    set tap_x [expr {$center + $side * $lane_a}]
    set edge [expr {$x + $side * 3.8}]
    via1 $tap_x [strip_y $j]
    via2 $tap_x [strip_y $j]
    via3 $tap_x [strip_y $j]
    horizontal m4 [expr {min($edge, $tap_x) - 0.25}] [expr {max($edge, $tap_x) + 0.25}] [strip_y $j]
}

# Shield each riser with a VSS strip under it, which also ties the bottom plate
# Both taps get the same via stacks under both risers, so that the gate
# tracks see the same metal on either side.
foreach x [list $outn_x $outp_x] {
    foreach side {1 -1} {
        set y [expr {$second_y + $side * $second_tap}]
        via1 $x $y
        via2 $x $y
        vertical m3 $x [expr {$y - $side * 0.3}] [expr {$y + $side * 0.2}] 0.6
    }
    vertical m3 $x [expr {$second_y + $second_tap - 0.2}] [expr {$divider_y - 3.5}] 0.6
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
port OUTP m2 [expr {$outp_x - 4.0}] [expr {$outp_y - 0.2}] $outp_x [expr {$outp_y + 0.2}]
port OUTN m2 $outn_x [expr {$outn_y - 0.2}] [expr {$outn_x + 4.0}] [expr {$outn_y + 0.2}]

select top cell
gds write ../gds/preamp.gds
