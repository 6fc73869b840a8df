# Envelope detector layout

# Start from an empty cell, not from the last run's views
foreach stale [glob -nocomplain detector.mag detector_*.mag] {
    file delete $stale
}
load detector -force

# Round to the 5 nm grid
proc u {x} {
    return [format %.3f [expr {round($x * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]]um [u [expr {min($y1, $y2)}]]um \
        [u [expr {max($x1, $x2)}]]um [u [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Contact a guard ring from metal 1
proc ring {x y} {
    square li $x $y 0.33
    square mcon $x $y 0.17
    square m1 $x $y 0.32
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.4
    square m3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.5
    square via3 $x $y 0.32
}

proc via4 {x y} {
    square m4 $x $y 1.3
    square m5 $x $y 1.7
    square via4 $x $y 1.18
}

# Stack vias from metal 1 up to metal n
proc stack {x y top} {
    for {set level 1} {$level < $top} {incr level} {
        via$level $x $y
    }
}

proc device {name type args} {
    set generated [magic::gencell_makecell sky130::$type {*}$args]
    cellname rename $generated $name
}

proc place {name x y {orientation 0}} {
    box [u $x]um [u $y]um [u $x]um [u $y]um
    getcell $name $orientation child 0 0
}

proc port {name layer x1 y1 x2 y2} {
    box [u $x1]um [u $y1]um [u $x2]um [u $y2]um
    label $name c $layer
}

# Generate the devices
# Gates are contacted at the top only where a source must reach the ring below.
device detector_sink sky130_fd_pr__nfet_01v8 w 2 l 16 nf 4 guard 1 full_metal 1 botc 0
device detector_sink_unit sky130_fd_pr__nfet_01v8 w 2 l 16 nf 1 guard 1 full_metal 1 botc 0
device detector_source sky130_fd_pr__pfet_01v8_lvt w 4 l 4 nf 20 guard 1 full_metal 1 botc 0
device detector_follower sky130_fd_pr__nfet_01v8_lvt w 12 l 0.35 nf 8 guard 1 full_metal 1
device detector_replica sky130_fd_pr__nfet_01v8_lvt w 12 l 0.35 nf 1 guard 1 full_metal 1 botc 0
device detector_ctat sky130_fd_pr__nfet_01v8 w 10 l 2 nf 1 guard 1 full_metal 1 botc 0
device detector_ptat sky130_fd_pr__res_high_po_1p41 w 1.41 l 59 nx 2 guard 1 full_metal 1
device detector_gate_bias sky130_fd_pr__res_high_po_0p35 w 0.35 l 100 nx 6 guard 1 full_metal 1
device detector_filter_first sky130_fd_pr__res_high_po_1p41 w 1.41 l 5.5 nx 1 guard 1 full_metal 1
device detector_filter_second sky130_fd_pr__res_high_po_1p41 w 1.41 l 11 nx 1 guard 1 full_metal 1
device detector_coupling sky130_fd_pr__cap_mim_m3_1 w 50 l 50
device detector_hold sky130_fd_pr__cap_mim_m3_1 w 32 l 32
device detector_filter_cap sky130_fd_pr__cap_mim_m3_1 w 25 l 25

# Place the capacitors along the bottom edge
# C1 is turned so that its bottom plate, IF_IN, is reached at the left edge.
place detector_coupling 26.0 25.5 180
place detector_hold 72.0 17.0
place detector_filter_cap 105.5 13.5

# Place the sink mirror: D D I D D from the bottom, and the PGATE unit on top
# I is the IBIAS diode and D the hold sink. Sources drop onto the shared
# ring under each row, drains leave on metal 2 at mid-row.
set sink_x 38.5
set sink_y 62.0
set sink_pitch 3.26
set ibias_x 3.5
set hold_x 73.0
set roles {hold hold diode hold hold}
for {set k 0} {$k < [llength $roles]} {incr k} {
    set y [expr {$sink_y + $k * $sink_pitch}]
    place detector_sink $sink_x $y
    foreach dx {-32.58 0 32.58} {
        set x [expr {$sink_x + $dx}]
        rect m1 [expr {$x - 0.115}] [expr {$y - 1.775}] [expr {$x + 0.115}] [expr {$y - 1.155}]
    }
    foreach dx {-16.29 16.29} {
        via1 [expr {$sink_x + $dx}] [expr {$y - 0.155}]
    }
    rect m1 [expr {$ibias_x - 0.15}] [expr {$y + 1.005}] [expr {$sink_x + 32.415}] [expr {$y + 1.235}]
    if {[lindex $roles $k] eq "diode"} {
        hwire m2 [expr {$ibias_x - 0.16}] [expr {$sink_x + 16.45}] [expr {$y - 0.155}]
        via1 $ibias_x [expr {$y - 0.155}]
    } else {
        hwire m2 [expr {$sink_x - 16.45}] [expr {$hold_x + 0.2}] [expr {$y - 0.155}]
    }
}
set top_y [expr {$sink_y + 5 * $sink_pitch}]
place detector_sink_unit $sink_x $top_y
set pgate_drain [expr {$sink_x - 8.145}]
set unit_source [expr {$sink_x + 8.145}]
rect m1 [expr {$unit_source - 0.115}] [expr {$top_y - 1.775}] [expr {$unit_source + 0.115}] [expr {$top_y - 1.155}]
rect m1 [expr {$ibias_x - 0.15}] [expr {$top_y + 1.005}] [expr {$sink_x + 7.98}] [expr {$top_y + 1.235}]
via1 $pgate_drain [expr {$top_y - 0.155}]
vwire m1 $ibias_x [expr {$sink_y - 0.5}] [expr {$top_y + 1.235}] 0.3
vwire m2 $hold_x 39.34 [expr {$sink_y + 4 * $sink_pitch}] 0.4

# Strap every ring line of the mirror to VSS on metal 3
for {set k 0} {$k <= 5} {incr k} {
    set y [expr {$sink_y + $k * $sink_pitch - 1.63}]
    set sources [list -32.58 0 32.58]
    if {$k == 5} {
        set sources [list 8.145]
    }
    foreach dx $sources {
        ring [expr {$sink_x + $dx}] $y
        stack [expr {$sink_x + $dx}] $y 3
    }
    hwire m3 4.4 72.6 $y 0.5
}
vwire m3 4.65 59.2 [expr {$top_y - 1.38}] 0.5
vwire m3 72.35 59.2 [expr {$top_y - 1.38}] 0.5
rect m3 2.8 59.2 89.4 60.62

# Take VSS down to the bottom plates of C2 and C3
rect m3 88.4 33.0 89.4 60.62
rect m3 88.9 2.0 92.1 8.0

# Place the follower and contact its gate at both ends
set follower_x 61.0
set follower_y 42.5
set gate_x 56.8
place detector_follower $follower_x $follower_y
foreach side {1 -1} {
    set y1 [expr {$follower_y + $side * 6.16}]
    set y2 [expr {$follower_y + $side * 6.39}]
    rect m1 [expr {$gate_x - 0.15}] $y1 [expr {$follower_x + 2.395}] $y2
}
vwire m1 $gate_x [expr {$follower_y - 6.39}] [expr {$follower_y + 6.39}] 0.3

# Put the sources on the HOLD track below the middle, the drains on the VDD track above
set hold_y [expr {$follower_y - 3.0}]
set follower_vdd_y [expr {$follower_y + 3.0}]
for {set i 0} {$i <= 8} {incr i} {
    set x [expr {$follower_x - 2.56 + 0.64 * $i}]
    via1 $x [expr {$i % 2 ? $follower_vdd_y : $hold_y}]
}
hwire m2 [expr {$follower_x - 2.72}] 95.16 $hold_y
hwire m2 [expr {$follower_x - 2.08}] 66.66 $follower_vdd_y

# Take GATE from the top plate of C1 to the follower
rect m4 51.4 44.0 54.55 45.0
stack 54.3 44.5 4
hwire m1 54.3 [expr {$gate_x + 0.15}] 44.5 0.3

# Drop HOLD onto the top plate of C2
via2 70.0 $hold_y
via3 70.0 $hold_y
vwire m4 70.0 32.0 [expr {$hold_y + 0.25}] 1.0

# Place the filter resistors above C3 and join their tops for MID
place detector_filter_first 95.0 41.0
place detector_filter_second 98.5 38.25
via1 95.0 37.25
vwire m2 95.0 37.09 [expr {$hold_y + 0.16}]
rect m1 94.345 44.2 99.155 45.3
stack 96.75 44.75 4
vwire m4 96.75 25.0 45.0 1.0

# Run VDET on its own metal 5 track over C3 to the right edge
# It is kept off C2, whose top plate droops each cycle and would couple past the filter.
stack 98.5 31.75 5
rect m5 97.7 11.2 99.3 32.6
rect m5 97.7 11.2 119.0 12.8

# Place the gate bias string over the capacitors, both ends on the left
# Units run 0 at the top to 5 at the bottom. Unit 5 is GATE, unit 0 BIAS.
place detector_gate_bias 56.5 55.4 90
proc gate_unit {k} {
    return [expr {55.4 + 2.075 - 0.83 * $k}]
}
foreach {first x1 x2} {1 4.45 6.555  3 4.45 6.555  0 106.445 108.55  2 106.445 108.55  4 106.445 108.55} {
    rect m1 $x1 [expr {[gate_unit $first] - 0.125}] $x2 [expr {[gate_unit [expr {$first + 1}]] + 0.125}]
}
rect m1 2.34 [expr {[gate_unit 5] - 0.125}] 6.555 [expr {[gate_unit 5] + 0.125}]
stack 2.5 [gate_unit 5] 4
vwire m4 2.5 50.0 [expr {[gate_unit 5] + 0.25}] 1.0
set bias_x 2.0
rect m1 [expr {$bias_x - 0.16}] [expr {[gate_unit 0] - 0.125}] 6.555 [expr {[gate_unit 0] + 0.125}]
via1 $bias_x [gate_unit 0]

# Place the PMOS mirror: MP2 MP1 MP2 from the bottom, rings shared
set source_x 58.0
set source_y 85.0
set source_pitch 5.31
set bias_trunk 13.5
set pgate_x 103.0
set rows {bias pgate bias}
for {set k 0} {$k < 3} {incr k} {
    set y [expr {$source_y + $k * $source_pitch}]
    place detector_source $source_x $y
    for {set i 0} {$i <= 20} {incr i} {
        set x [expr {$source_x - 42.9 + 4.29 * $i}]
        if {$i % 2 == 0} {
            rect m1 [expr {$x - 0.115}] [expr {$y - 2.8}] [expr {$x + 0.115}] [expr {$y - 2.18}]
        } else {
            via1 $x [expr {$y - 0.18}]
        }
    }
    rect m1 [expr {$source_x - 42.735}] [expr {$y + 2.025}] [expr {$pgate_x + 0.15}] [expr {$y + 2.255}]
    if {[lindex $rows $k] eq "bias"} {
        hwire m2 [expr {$bias_trunk - 0.16}] [expr {$source_x + 38.71}] [expr {$y - 0.18}]
    } else {
        hwire m2 [expr {$source_x - 38.77}] [expr {$pgate_x + 0.16}] [expr {$y - 0.18}]
        via1 $pgate_x [expr {$y - 0.18}]
    }
}
set source_top [expr {$source_y + 2 * $source_pitch + 2.255}]
vwire m1 $pgate_x 81.34 $source_top 0.3
vwire m2 $bias_trunk 80.84 [expr {$source_y + 2 * $source_pitch - 0.02}]

# Bring PGATE up from the mirror unit
vwire m2 $pgate_drain [expr {$top_y - 0.315}] 81.66
hwire m2 [expr {$pgate_drain - 0.16}] [expr {$pgate_x + 0.16}] 81.5
via1 $pgate_x 81.5

# Strap every ring line of the PMOS to VDD on metal 3
# Its sources feed the rings, so a ring left to the local interconnect alone
# would drop millivolts between the rows.
set vdd_x 66.5
for {set k 0} {$k <= 3} {incr k} {
    set y [expr {$source_y + $k * $source_pitch - 2.655}]
    for {set i 0} {$i <= 20} {incr i 2} {
        set x [expr {$source_x - 42.9 + 4.29 * $i}]
        ring $x $y
        stack $x $y 3
    }
    hwire m3 14.5 101.5 $y 0.5
    via3 $vdd_x $y
}
foreach x {14.7 101.3} {
    vwire m3 $x [expr {$source_y - 2.905}] [expr {$source_y + 2 * $source_pitch + 2.905}] 0.5
}

# Take VDD down to the follower drains
via2 $vdd_x $follower_vdd_y
via3 $vdd_x $follower_vdd_y
vwire m4 $vdd_x [expr {$follower_vdd_y - 0.25}] [expr {$source_y + 2 * $source_pitch + 2.905}] 1.0

# Run BIAS from the gate bias string up the left edge to the PMOS drains
vwire m2 $bias_x [gate_unit 0] 95.78
hwire m2 [expr {$bias_x - 0.16}] [expr {$bias_trunk + 0.16}] 81.0

# Place the replica with gate and drain on BIAS, source to the PTAT resistor
place detector_replica 6.5 89.5
rect m1 [expr {$bias_x - 0.16}] 95.505 6.655 95.735
via1 $bias_x 95.62
via1 6.18 88.0
hwire m2 [expr {$bias_x - 0.16}] 6.34 88.0
via1 6.82 93.0
vwire m2 6.82 92.84 100.71

# Place the CTAT diode and tie its source straight to the VSS rail
place detector_ctat 10.5 89.0
rect m1 11.53 83.225 11.76 83.845
ring 11.645 83.37
stack 11.645 83.37 3
vwire m3 11.645 59.2 83.62 0.5
rect m1 9.52 94.005 11.48 94.6
via1 10.5 94.38
via1 9.355 92.0
vwire m2 9.355 91.84 94.54
hwire m2 9.195 10.66 94.38
vwire m2 10.5 94.22 102.61
hwire m2 7.44 10.66 102.45

# Place the PTAT resistor along the top, both ends on the left
place detector_ptat 37.5 101.5 90
rect m1 66.945 99.9 69.05 103.1
via1 6.82 100.55
via1 7.6 102.45

# Label the ports
port VDD m3 14.5 98.025 101.5 98.525
port VSS m3 2.8 59.2 89.4 60.62
port IF_IN m4 0.09 1.0 0.57 50.0
port IBIAS m1 3.35 [expr {$sink_y - 0.5}] 3.65 [expr {$top_y + 1.235}]
port VDET m5 110.0 11.2 119.0 12.8

select top cell
cellname delete (UNNAMED)
writeall force
gds write ../gds/detector.gds
quit -noprompt
