# Bias cell layout

# Start from an empty cell, not from the last run's views
foreach old [glob -nocomplain bias.mag bias_*.mag] {
    file delete $old
}
load bias -force
snap internal
box values 0 0 0 0

# Drawing helpers, in microns on the 5 nm grid
proc u {x} {
    return [expr {round($x * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc mcon {x y} {
    square mcon $x $y 0.17
    square m1 $x $y 0.29
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.45
    square m3 $x $y 0.45
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.5
    square via3 $x $y 0.32
}

# Draw a tap strip: diffusion, contact, local interconnect and metal 1
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect li [expr {$x1 + 0.085}] [expr {$y1 + 0.165}] [expr {$x2 - 0.085}] [expr {$y2 - 0.165}]
        rect mcon [expr {$x1 + 0.185}] [expr {$y1 + 0.165}] [expr {$x2 - 0.185}] [expr {$y2 - 0.165}]
        rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.1}] [expr {$x2 - 0.05}] [expr {$y2 - 0.1}]
    } else {
        rect li [expr {$x1 + 0.165}] [expr {$y1 + 0.085}] [expr {$x2 - 0.165}] [expr {$y2 - 0.085}]
        rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.185}] [expr {$x2 - 0.165}] [expr {$y2 - 0.185}]
        rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.05}] [expr {$x2 - 0.1}] [expr {$y2 - 0.05}]
    }
}

proc device {name type args} {
    set generated [magic::gencell_makecell sky130::$type {*}$args full_metal 1]
    cellname rename $generated $name
}

# Place a device with its origin at (x, y)
proc place {cell x y} {
    getcell $cell 0 child 0 0 parent [u $x] [u $y]
}

proc pin {name layer x y} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
}

# Generate the devices
# The mirror and core units get tap strips around their rows instead of rings.
# Each small device has its own ring, which its source ties to.
device bias_mirror_unit sky130_fd_pr__pfet_01v8_lvt w 5 l 4 nf 2 guard 0 topc 1 botc 0
device bias_core_unit sky130_fd_pr__nfet_01v8 w 20 l 2 nf 2 guard 0 topc 1 botc 0
device bias_loop_resistor sky130_fd_pr__res_high_po_1p41 l 98 nx 3 guard 1
device bias_sense_resistor sky130_fd_pr__res_high_po_1p41 l 85.75 nx 4 guard 1
device bias_cap sky130_fd_pr__cap_mim_m3_1 w 22 l 22
device bias_headroom_p sky130_fd_pr__pfet_01v8_lvt w 5 l 4 nf 1 guard 1 topc 1 botc 0
device bias_headroom_n sky130_fd_pr__nfet_01v8 w 0.5 l 4 nf 1 guard 1 topc 0 botc 1
device bias_good_p sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 guard 1 topc 1 botc 0
device bias_inverter_n sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 guard 1 topc 0 botc 1
device bias_charge sky130_fd_pr__pfet_01v8_lvt w 0.42 l 4 nf 1 guard 1 topc 1 botc 0
device bias_reset sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 2 guard 1 topc 0 botc 1
device bias_delay_p sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1 nf 1 guard 1 topc 1 botc 0
device bias_ready_p sky130_fd_pr__pfet_01v8_hvt w 1 l 0.15 nf 1 guard 1 topc 1 botc 0
device bias_ready_n sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 nf 1 guard 1 topc 0 botc 1
device bias_pull_up sky130_fd_pr__pfet_01v8 w 0.42 l 8 nf 3 guard 1 topc 1 botc 0
device bias_kick_sink sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 1 topc 0 botc 1
device bias_kick_switch sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 guard 1 topc 1 botc 0
device bias_ramp_diode sky130_fd_pr__nfet_01v8 w 0.5 l 2 nf 1 guard 1 topc 0 botc 1
device bias_ramp_mirror sky130_fd_pr__nfet_01v8 w 5 l 2 nf 2 guard 1 topc 0 botc 1
select top cell

# Left bus and VDD spine
set bus_x(PGATE) 5.5
set bus_x(SENSE) 4.5
set bus_x(NGATE) 3.5
set vdd_spine 6.6

# Place the mirror in four rows of W=10 units with a dummy at each end
# Each row holds the units of the row opposite it across the centre in
# reverse order, so the three outputs, MP1, MP2 and MD1 share one centroid.
set p_x0 12.0
set p_pitch 9.4
set p_rows [list \
    100.0 {IB_DET IB_UPPER PGATE NGATE IB_LOWER IB_DET} \
    92.0 {IB_DET IB_LOWER SENSE IB_DET IB_UPPER IB_DET} \
    84.0 {IB_DET IB_UPPER IB_DET SENSE IB_LOWER IB_DET} \
    76.0 {IB_DET IB_LOWER NGATE PGATE IB_UPPER IB_DET}]
array set p_track {PGATE 1.9 SENSE 1.2 NGATE 0.5 IB_DET -0.2 IB_UPPER -0.9 IB_LOWER -1.6 VDD -2.3}
array set out_x {IB_DET 85.0 IB_UPPER 86.0 IB_LOWER 87.0}
set p_left [expr {$p_x0 - 4.4}]
set p_right [expr {$p_x0 + 7 * $p_pitch + 4.4}]
set vdd_right 83.4

foreach {y units} $p_rows {
    set used [lsort -unique [concat PGATE VDD $units]]

    # Tie the dummies to VDD
    foreach k {0 7} {
        set x [expr {$p_x0 + $k * $p_pitch}]
        place bias_mirror_unit $x $y
        rect m1 [expr {$x - 4.405}] [expr {$y + 2.3}] [expr {$x + 4.405}] [expr {$y + 2.755}]
        foreach dx {-4.29 0 4.29} {
            via1 [expr {$x + $dx}] [expr {$y + $p_track(VDD)}]
        }
    }

    # Wire the active units
    for {set k 1} {$k <= 6} {incr k} {
        set x [expr {$p_x0 + $k * $p_pitch}]
        set drain [lindex $units [expr {$k - 1}]]
        place bias_mirror_unit $x $y
        via1 [expr {$x - 4.29}] [expr {$y + $p_track(VDD)}]
        via1 [expr {$x + 4.29}] [expr {$y + $p_track(VDD)}]
        via1 $x [expr {$y + $p_track($drain)}]
        via1 [expr {$x - 2.145}] [expr {$y + 2.685}]
        vwire m2 [expr {$x - 2.145}] [expr {$y + $p_track(PGATE) - 0.15}] [expr {$y + 2.845}]
    }
    rect m1 [expr {$p_x0 + $p_pitch - 4.125}] [expr {$y + 2.525}] \
        [expr {$p_x0 + 6 * $p_pitch + 4.125}] [expr {$y + 2.755}]

    # Run the row's tracks
    foreach net $used {
        set track [expr {$y + $p_track($net)}]
        if {[info exists bus_x($net)]} {
            hwire m2 [expr {$bus_x($net) - 0.2}] $p_right $track
            via2 $bus_x($net) $track
        } elseif {$net eq "VDD"} {
            hwire m2 $vdd_spine $vdd_right $track
            via1 $vdd_spine $track
            via1 $vdd_right $track
        } else {
            hwire m2 $p_left [expr {$out_x($net) + 0.2}] $track
            via2 $out_x($net) $track
        }
    }

    # Tap the well above the row
    tap n $p_left [expr {$y + 3.8}] $p_right [expr {$y + 4.3}]
    hwire m1 [expr {$vdd_spine - 0.3}] [expr {$p_left + 0.2}] [expr {$y + 4.05}]
    hwire m1 [expr {$p_right - 0.2}] [expr {$vdd_right + 0.3}] [expr {$y + 4.05}]
}
tap n $p_left 71.8 $p_right 72.3
hwire m1 [expr {$vdd_spine - 0.3}] [expr {$p_left + 0.2}] 72.05
hwire m1 [expr {$p_right - 0.2}] [expr {$vdd_right + 0.3}] 72.05
rect nwell [expr {$p_left - 0.4}] 71.5 [expr {$p_right + 0.4}] 104.6
vwire m1 $vdd_right 71.8 104.3 0.6

# Join the rows at the output risers
foreach net {IB_DET IB_UPPER IB_LOWER} {
    vwire m3 $out_x($net) [expr {76.0 + $p_track($net) - 0.2}] [expr {100.0 + $p_track($net) + 0.2}]
}

# Place the core row as D C C B B A B B C C D (A = MN1, B = MN2, C = MD2)
# MN1 and its 1:4 partner MN2 share the centre of the row, and MD2, the
# current-good copy of MN2, wraps both.
set n_x0 14.0
set n_pitch 5.6
set n_y 58.0
set n_units {dummy SENSE SENSE PGATE PGATE NGATE PGATE PGATE SENSE SENSE dummy}
array set n_source {NGATE VSS PGATE RTOP SENSE SENSE_RTOP}
array set n_track {NGATE 9.0 PGATE 8.0 SENSE 7.0 RTOP 6.0 SENSE_RTOP 5.0 VSS 4.0}
set n_left 10.15
set n_right 73.85

for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$n_x0 + $k * $n_pitch}]
    set drain [lindex $n_units $k]
    place bias_core_unit $x $n_y

    # Tie the dummies on every terminal to VSS
    if {$drain eq "dummy"} {
        rect m1 [expr {$x - 2.405}] [expr {$n_y + 9.8}] [expr {$x + 2.405}] [expr {$n_y + 10.235}]
        foreach dx {-2.29 0 2.29} {
            via1 [expr {$x + $dx}] [expr {$n_y + $n_track(VSS)}]
        }
        continue
    }

    set source $n_source($drain)
    via1 [expr {$x - 2.29}] [expr {$n_y + $n_track($source)}]
    via1 [expr {$x + 2.29}] [expr {$n_y + $n_track($source)}]
    via1 $x [expr {$n_y + $n_track($drain)}]
    via1 [expr {$x - 1.145}] [expr {$n_y + 10.165}]
    vwire m2 [expr {$x - 1.145}] [expr {$n_y + $n_track(NGATE) - 0.2}] [expr {$n_y + 10.325}]
}
rect m1 [expr {$n_x0 + $n_pitch - 2.125}] [expr {$n_y + 10.005}] \
    [expr {$n_x0 + 9 * $n_pitch + 2.125}] [expr {$n_y + 10.235}]

# Tap the substrate around the core row
tap p $n_left [expr {$n_y + 11.15}] $n_right [expr {$n_y + 11.65}]
tap p $n_left [expr {$n_y - 11.85}] $n_right [expr {$n_y - 11.35}]
tap p $n_left [expr {$n_y - 11.85}] [expr {$n_left + 0.5}] [expr {$n_y + 11.65}]
tap p [expr {$n_right - 0.5}] [expr {$n_y - 11.85}] $n_right [expr {$n_y + 11.65}]

# Place R1 and R2 along the right edge, each between dummies
# Keep R1 in one strip, as in the schematic. Each extra unit adds its end
# resistance, and four units took 3 % off the current, more than bias_loop's
# schematic copy of the cell accepts.
set r_y 50.0
set r1_x 94.5
set r2_x 103.2
place bias_loop_resistor $r1_x $r_y
place bias_sense_resistor $r2_x $r_y

# Tie a strip's head to its ring, side 1 at the top and -1 at the bottom
proc ring_tie {x length side} {
    set head [expr {$::r_y + $side * ($length / 2.0 - 0.055)}]
    set ring [expr {$::r_y + $side * ($length / 2.0 + 2.645)}]
    rect m1 [expr {$x - 0.655}] $head [expr {$x + 0.655}] [expr {$ring + $side * 0.145}]
    mcon $x $ring
}
foreach side {1 -1} {
    ring_tie [expr {$r1_x - 1.89}] 98 $side
    ring_tie [expr {$r1_x + 1.89}] 98 $side
    ring_tie [expr {$r2_x - 2.835}] 85.75 $side
    ring_tie [expr {$r2_x + 2.835}] 85.75 $side
}
ring_tie $r1_x 98 -1
ring_tie [expr {$r2_x + 0.945}] 85.75 1

# Join the R2 units at the bottom
rect m1 [expr {$r2_x - 1.6}] [expr {$r_y - 44.925}] [expr {$r2_x + 1.6}] [expr {$r_y - 42.82}]

# Join the two rings
foreach y {10.0 50.0 90.0} {
    mcon [expr {$r1_x + 3.16}] $y
    mcon [expr {$r2_x - 4.105}] $y
    hwire m1 [expr {$r1_x + 3.16}] [expr {$r2_x - 4.105}] $y
}

# Run the core tracks, RTOP and SENSE_RTOP up to their resistor heads
foreach net {NGATE PGATE SENSE} {
    set track [expr {$n_y + $n_track($net)}]
    hwire m2 [expr {$bus_x($net) - 0.2}] [expr {$n_x0 + 9 * $n_pitch + 2.5}] $track 0.4
    via2 $bus_x($net) $track
}
set rtop_y [expr {$n_y + $n_track(RTOP)}]
set sense_rtop_y [expr {$n_y + $n_track(SENSE_RTOP)}]
set vss_y [expr {$n_y + $n_track(VSS)}]
set r1_head [expr {$r_y + 50.0}]
set r2_head [expr {$r_y + 43.87}]
set r2_top [expr {$r2_x - 0.945}]
hwire m2 [expr {$n_x0 + 3 * $n_pitch - 2.5}] [expr {$r1_x + 0.2}] $rtop_y 0.4
vwire m2 $r1_x [expr {$rtop_y - 0.2}] $r1_head 0.4
via1 $r1_x $r1_head
hwire m2 [expr {$n_x0 + $n_pitch - 2.5}] [expr {$r2_top + 0.2}] $sense_rtop_y 0.4
vwire m2 $r2_top [expr {$sense_rtop_y - 0.2}] $r2_head 0.4
via1 $r2_top $r2_head
hwire m2 [expr {$n_left + 0.1}] [expr {$n_right - 0.1}] $vss_y 0.4
via1 [expr {$n_left + 0.25}] $vss_y
via1 [expr {$n_right - 0.25}] $vss_y

# Small devices: PMOS above with gates up, NMOS below with gates down
# The rings sit 2 um apart, where sources tie to their rings and drains join.
set p_bottom 36.0
set n_top 34.0
set vdd_rail 44.0
set vss_rail 26.8
array set channel {PGATE 25.6 SENSE 24.8 NGATE 24.0 LOW_HEADROOM 23.2 NOT_GOOD 22.4 DELAY 21.6 RAMP 20.8}

proc p_source {x stripe_bottom} {
    vwire m1 $x [expr {$::p_bottom - 0.06}] $stripe_bottom 0.23
    mcon $x [expr {$::p_bottom + 0.085}]
}

proc n_source {x stripe_top} {
    vwire m1 $x $stripe_top [expr {$::n_top + 0.06}] 0.23
    mcon $x [expr {$::n_top - 0.085}]
}

proc drain_link {x} {
    vwire m1 $x [expr {$::n_top - 0.6}] [expr {$::p_bottom + 0.6}] 0.23
}

# Tie a PMOS ring to VDD from its top, an NMOS ring to VSS from its bottom
proc vdd_tie {x ring_top} {
    mcon $x [expr {$ring_top - 0.085}]
    vwire m1 $x [expr {$ring_top - 0.23}] $::vdd_rail
}

proc vss_tie {x ring_bottom} {
    mcon $x [expr {$ring_bottom + 0.085}]
    vwire m1 $x $::vss_rail [expr {$ring_bottom + 0.23}]
}

# Drop a wire from a pad to its channel track
proc drop {net x y} {
    vwire m2 $x [expr {$::channel($net) - 0.15}] [expr {$y + 0.16}]
    via2 $x $::channel($net)
}

# Headroom check, MH1 over MH2
place bias_headroom_p 14.0 39.24
place bias_headroom_n 14.0 33.035
p_source 11.855 36.56
n_source 11.855 33.44
drain_link 16.145
vdd_tie 11.55 42.48
vss_tie 11.55 32.07
via1 14.0 41.925
via1 14.0 32.62
drop PGATE 14.0 41.925
via1 16.145 35.0
drop LOW_HEADROOM 16.145 35.0

# Current-good inverter, MI1 over MI2
place bias_good_p 20.5 36.95
place bias_inverter_n 20.5 33.075
p_source 19.855 36.56
n_source 19.855 33.44
drain_link 21.145
vdd_tie 19.55 37.9
vss_tie 19.55 32.15
via1 20.5 37.345
via1 20.5 32.7
drop SENSE 20.5 37.345
via1 21.145 35.0
drop NOT_GOOD 21.145 35.0

# Delay node, MC1 over MC2 and MC3
# MC2 and MC3 are the two fingers of one device, each with its own gate.
place bias_charge 26.5 36.95
place bias_reset 28.9 33.075
p_source 24.355 36.56
n_source 28.11 33.44
n_source 29.69 33.44
rect m1 28.53 33.3 29.015 36.7
vdd_tie 24.05 37.9
vss_tie 27.805 32.15
via1 26.5 37.345
drop PGATE 26.5 37.345
via1 28.505 32.7
drop NOT_GOOD 28.505 32.7
via1 29.295 32.7
drop LOW_HEADROOM 29.295 32.7
via1 28.9 35.2
hwire m2 28.9 34.0 35.2

# First ready inverter, MI3 over MI4
place bias_delay_p 34.0 36.95
place bias_inverter_n 34.0 33.075
p_source 33.355 36.56
n_source 33.355 33.44
drain_link 34.645
vdd_tie 33.05 37.9
vss_tie 33.05 32.15
via1 34.0 37.345
via1 34.0 32.7
drop DELAY 34.0 37.345
via1 34.645 34.8
hwire m2 34.645 38.0 34.8

# Second ready inverter, MI5 over MI6
place bias_ready_p 38.0 37.24
place bias_ready_n 38.0 32.785
p_source 37.78 36.56
n_source 37.78 33.44
drain_link 38.22
vdd_tie 37.475 38.48
vss_tie 37.475 31.57
via1 38.0 37.925
via1 38.0 32.12
vwire m2 38.0 31.96 38.085
hwire m1 38.22 39.6 35.0

# Start-up, MS2 over MS1, and MS3
# MS2 is one three-finger device with its inner contacts left open, which
# are PULL_A and PULL_B.
place bias_pull_up 54.0 36.95
place bias_kick_sink 65.79 31.285
place bias_kick_switch 69.5 32.785
p_source 41.565 36.56
n_source 65.145 33.44
vwire m1 66.435 33.3 36.7 0.23
rect m1 41.73 37.185 66.27 37.415
vdd_tie 41.26 37.9
vss_tie 64.84 28.57
via1 65.79 37.345
via1 65.79 29.12
drop NGATE 65.79 37.345
hwire m1 66.435 69.65 35.0
vwire m1 69.5 33.29 35.15
vss_tie 68.8 31.57
via1 69.105 32.63
drop NGATE 69.105 32.63
via1 69.895 32.63
drop PGATE 69.895 32.63

# Ramp detector, MR1 and MR2
place bias_ramp_diode 73.5 33.035
place bias_ramp_mirror 79.0 30.785
n_source 72.355 33.44
rect m1 74.3 32.55 74.76 33.0
vss_tie 72.05 32.07
via1 73.5 32.62
drop RAMP 73.5 32.62
n_source 76.71 33.44
n_source 81.29 33.44
rect m1 76.875 28.05 81.125 28.28
vss_tie 76.405 27.57
via1 77.855 28.12
drop RAMP 77.855 28.12
via1 79.0 30.0
drop DELAY 79.0 30.0

# Run the channel tracks and bring down the left bus
hwire m3 $bus_x(PGATE) 69.895 $channel(PGATE)
hwire m3 $bus_x(SENSE) 20.5 $channel(SENSE)
hwire m3 $bus_x(NGATE) 69.105 $channel(NGATE)
hwire m3 16.145 29.295 $channel(LOW_HEADROOM)
hwire m3 21.145 28.505 $channel(NOT_GOOD)
hwire m3 34.0 79.0 $channel(DELAY)
hwire m3 52.0 77.855 $channel(RAMP)
foreach {net row} {PGATE 100.0 SENSE 92.0 NGATE 100.0} {
    vwire m3 $bus_x($net) [expr {$channel($net) - 0.15}] [expr {$row + $p_track($net) + 0.2}]
}

# Run the supply rails and join VSS to the core ring
hwire m1 [expr {$vdd_spine - 0.3}] 67.5 $vdd_rail 0.6
hwire m1 10.0 [expr {$r1_x - 3.0}] $vss_rail 0.6
mcon [expr {$r1_x - 3.16}] $vss_rail
vwire m1 $vdd_spine $vdd_rail 104.3 0.6
via1 71.0 $vss_rail
via2 71.0 $vss_rail
vwire m3 71.0 $vss_rail [expr {$n_y - 11.6}] 0.5
via2 71.0 [expr {$n_y - 11.6}]
via1 71.0 [expr {$n_y - 11.6}]

# Place C2 (VDD to RAMP) and C1 (DELAY to VSS)
# The top plate is metal 4 and comes first in the schematic.
place bias_cap 52.0 6.0
place bias_cap 78.0 6.0
vwire m3 52.0 17.0 [expr {$channel(RAMP) + 0.15}] 0.5
vwire m4 44.0 16.5 $vdd_rail 0.5
via3 44.0 $vdd_rail
via2 44.0 $vdd_rail
via1 44.0 $vdd_rail
vwire m4 76.0 16.5 $channel(DELAY) 0.5
via3 76.0 $channel(DELAY)
vwire m4 89.67 17.0 $vss_rail 0.48
via3 89.67 $vss_rail
via2 89.67 $vss_rail
via1 89.67 $vss_rail

# Label the ports
pin VDD m1 $vdd_spine 60.0
pin VSS m1 50.0 $vss_rail
pin IB_DET m3 $out_x(IB_DET) 88.0
pin IB_UPPER m3 $out_x(IB_UPPER) 88.0
pin IB_LOWER m3 $out_x(IB_LOWER) 88.0
pin READY m1 39.4 35.0

select top cell
cellname delete (UNNAMED)
writeall force
gds write ../gds/bias.gds
quit -noprompt
