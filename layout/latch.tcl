# StrongARM latch layout

# Remove stale copies of this block's cells, so that load starts empty
foreach stale [glob -nocomplain latch.mag latch_*.mag] {
    file delete $stale
}
load latch -force
snap internal
box values 0 0 0 0

# Make one device cell from the kit's generator
proc device {name type args} {
    magic::gencell sky130::$type ${name}_tmp {*}$args guard 0 full_metal 1
    set generated [instance list celldef ${name}_tmp]
    select cell ${name}_tmp
    delete
    cellname rename $generated $name
}

device latch_pair sky130_fd_pr__nfet_01v8_lvt w 5 l 0.75 nf 4 topc 1 botc 0
device latch_dummy sky130_fd_pr__nfet_01v8_lvt w 5 l 0.75 nf 1 topc 1 botc 0
device latch_ntail sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 topc 1 botc 0
device latch_ncross sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 topc 1 botc 0
device latch_pcross sky130_fd_pr__pfet_01v8 w 1 l 0.5 nf 1 topc 0 botc 1
device latch_n042 sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0
device latch_p042 sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 topc 0 botc 1
device latch_p084 sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 topc 0 botc 1
select top cell

# Drawing helpers, in microns
proc grid_value {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid_value $x1] [grid_value $y1] [grid_value $x2] [grid_value $y2]
    paint $layer
}

# Paint a shape and its mirror about the axis x = 0
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    rect m3 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Stack from metal 3 down to metal 1
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc pvia1 {x y} { via1 $x $y; via1 [expr {-$x}] $y }
proc pvia2 {x y} { via2 $x $y; via2 [expr {-$x}] $y }
proc pstack {x y} { stack $x $y; stack [expr {-$x}] $y }
proc phwire {layer y x1 x2 {width 0.3}} {
    hwire $layer $y $x1 $x2 $width
    hwire $layer $y [expr {-$x1}] [expr {-$x2}] $width
}
proc pvwire {layer x y1 y2 {width 0.3}} {
    vwire $layer $x $y1 $y2 $width
    vwire $layer [expr {-$x}] $y1 $y2 $width
}

# Place a device with its origin at (x, y), and its mirror at (-x, y)
proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [grid_value $x] [grid_value $y]
}
proc pplace {cell x y {orient 0}} {
    place $cell $x $y $orient
    if {$x != 0} { place $cell [expr {-$x}] $y $orient }
}

# Draw a tap strip: diffusion, contact, local interconnect and metal 1
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect $cont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
        rect li [expr {$x1 + 0.085}] [expr {$y1 + 0.165}] [expr {$x2 - 0.085}] [expr {$y2 - 0.165}]
        rect mcon [expr {$x1 + 0.185}] [expr {$y1 + 0.165}] [expr {$x2 - 0.185}] [expr {$y2 - 0.165}]
        rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.1}] [expr {$x2 - 0.05}] [expr {$y2 - 0.1}]
    } else {
        rect $cont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
        rect li [expr {$x1 + 0.165}] [expr {$y1 + 0.085}] [expr {$x2 - 0.165}] [expr {$y2 - 0.085}]
        rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.185}] [expr {$x2 - 0.165}] [expr {$y2 - 0.185}]
        rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.05}] [expr {$x2 - 0.1}] [expr {$y2 - 0.05}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values [grid_value $x1] [grid_value $y1] [grid_value $x2] [grid_value $y2]
    label $name c $layer
}

# Input pair: two rows of A A B B and B B A A, a common centroid about the axis
# The bottom row is the same cell turned over, so its gate contacts face down.
place latch_pair 0 0 180
place latch_pair 0 7.31 0
pplace latch_dummy 3.2 0.31 0
pplace latch_dummy 3.2 7.0 180

# Tie the dummies to VSS through the gate contacts that face the gap
pair m1 2.565 2.5 3.835 3.045
pair m1 3.835 2.6 4.6 2.9
pair m1 2.565 4.265 3.835 4.81
pair m1 3.835 4.36 4.6 4.66

# Guard ring of substrate taps around the pair
tap p -4.75 -4.95 -4.25 10.9
tap p 4.25 -4.95 4.75 10.9
tap p -4.75 -4.95 4.75 -4.45
tap p -4.75 10.4 4.75 10.9
hwire m1 10.65 -8.75 8.75

# Join the tail columns of both rows across the gap
foreach x {-2.08 0 2.08} {
    rect m1 [expr {$x - 0.115}] 2.6 [expr {$x + 0.115}] 4.7
    via1 $x 2.9
    via1 $x 4.55
}
hwire m2 2.9 -2.08 2.08
hwire m2 4.55 -2.08 2.08

# Cross the drains in the gap
# Each drain net crosses the other once, so both see the same overlap.
vwire m1 -1.04 2.6 4.01
vwire m1 1.04 2.6 4.01
via1 -1.04 3.45
via1 1.04 4.0
hwire m2 3.45 -1.04 0.52
hwire m2 4.0 -0.52 1.04
via2 0.52 3.45
via2 -0.52 4.0
pvwire m3 0.52 3.45 10.2
hwire m3 10.2 -1.04 -0.52 0.45
hwire m3 10.2 1.04 0.52 0.45
pvia2 1.04 10.2

# Bring the drains and the tail up out of the top row
pvia1 1.04 9.4
via1 0 9.4
pvwire m2 1.04 9.4 11.3
vwire m2 0 9.4 11.75

# Join the gates of each half row
rect m1 -1.915 9.815 -0.165 10.045
rect m1 0.165 9.815 1.915 10.045
rect m1 -1.915 -2.735 -0.165 -2.505
rect m1 0.165 -2.735 1.915 -2.505

# Take the top row's gates out to the input lines at the edges
pair m1 -4.11 9.815 -0.165 10.045
pair m1 -4.11 9.815 -3.79 10.21
pvia1 3.95 10.05
phwire m2 10.05 -4.5 -3.95
pvwire m2 4.5 -5.2 10.05

# Cross the inputs under the bottom row
# As with the drains, each input passes over the other once.
pvwire m1 1.04 -4.06 -2.655
hwire m2 -3.3 -4.5 1.04
hwire m2 -3.9 4.5 -1.04
via1 1.04 -3.3
via1 -1.04 -3.9

# Shield both input tracks with VSS, so each sees the same neighbours
hwire m2 -2.7 -3.9 3.9
hwire m2 -4.5 -3.9 3.9
pvia1 3.9 -2.7
phwire m1 -2.7 3.9 4.5
pvia1 3.9 -4.6

# Core devices: tail halves, cross-coupled pairs and reset switches
pplace latch_ntail 0.55 12.555
pplace latch_ncross 2.8 13.055
pplace latch_pcross 2.8 17.32
pplace latch_p042 1.15 17.03
pplace latch_p042 4.3 17.03

# Join the tail halves and connect them to the pair
rect m1 -0.445 11.6 0.445 11.95
via1 0 11.75
pvwire m1 0.77 10.65 12.0 0.23

# Run the drains to the cross-coupled NMOS sources and the reset switches
pvwire m1 3.195 11.14 12.0 0.23
phwire m2 11.3 1.04 4.52
pvia1 3.195 11.3
pvwire m2 4.52 11.3 17.21
pvia1 4.52 17.21

# Latch nodes: NMOS drain, PMOS drain and reset switch
phwire m1 12.9 2.405 2.2 0.32
pvia1 2.2 12.9
phwire m1 17.21 2.405 1.37 0.32
pvia1 2.2 17.21
pvwire m2 2.2 12.9 21.85

# Join the cross-coupled gates of each side
pair m1 2.57 14.06 3.03 16.795

# Cross the latch nodes to the opposite gates
hwire m3 16.25 -2.2 2.8
hwire m3 14.75 2.2 -2.8
via2 -2.2 16.25
via2 2.2 14.75
stack 2.8 16.25
stack -2.8 14.75

# Clock line down the axis to the tail and the reset switches
vwire m2 0 13.3 19.15
rect m1 -0.695 13.06 0.695 13.46
via1 0 13.3
rect m1 -1.295 16.565 1.295 16.795
via1 0 16.68
hwire m3 15.5 -3.7 3.7
via2 0 15.5
pstack 3.7 15.5
pair m1 3.55 15.34 3.85 16.795
pair m1 3.55 16.565 4.445 16.795

# Supply sources of the core PMOS
pvwire m1 3.195 17.9 18.6 0.23
pvwire m1 0.93 17.3 18.6 0.23
pvwire m1 4.08 17.3 18.6 0.23

# VDD rail with its well taps, shared by the core and logic PMOS
rect nwell -8.9 16.3 8.9 21.0
tap n -8.6 18.45 8.6 18.95
hwire m1 18.7 -8.9 8.9 0.4

# Logic devices: PMOS row turned over so that gate contacts face the NMOS
# Columns from the axis out: clock, first buffer, second buffer, two NAND inputs.
place latch_p084 0 20.05 180
place latch_n042 0 24.855 180
pplace latch_p084 1.6 20.05 180
pplace latch_n042 1.6 24.855 180
foreach x {3.0 4.6 6.2 7.8} {
    pplace latch_p042 $x 19.84 180
    pplace latch_n042 $x 24.855 180
}

# VSS rail with its substrate taps
tap p -8.75 25.7 8.75 26.2
hwire m1 25.95 -8.9 8.9 0.4

# Join the gates of each column
foreach x {0 1.6 3.0 4.6 6.2 7.8} {
    set pad_bottom [expr {$x == 0 || $x == 1.6 ? 20.495 : 20.075}]
    pair m1 [expr {$x - 0.145}] $pad_bottom [expr {$x + 0.145}] 24.64
}

# Supply sources of the logic devices
vwire m1 -0.22 18.7 19.5 0.23
vwire m1 -0.22 25.1 25.95 0.23
foreach x {1.82 2.78 4.38 6.42 8.02} {
    pvwire m1 $x 18.7 19.5 0.23
}
foreach x {1.82 2.78 4.38 8.02} {
    pvwire m1 $x 25.1 25.95 0.23
}

# Outputs of the buffers and of the NAND halves
foreach x {1.38 3.22 4.82 5.98} {
    pvia1 $x 19.66
    pvia1 $x 25.01
    pvwire m2 $x 19.66 25.01
}
pvia1 7.58 19.66
phwire m2 19.66 7.58 5.98
pair m1 6.305 24.86 7.695 25.16

# First buffer input from the latch node
phwire m1 21.85 3.0 2.2
pvia1 2.2 21.85

# Second buffer input
pvia2 3.22 21.1
phwire m3 21.1 3.22 3.9 0.45
phwire m2 21.1 3.22 3.9 0.45
phwire m1 21.1 4.6 3.9
pstack 3.9 21.1

# NAND input from the second buffer
pvia2 4.82 21.85
phwire m3 21.85 4.82 5.4 0.45
phwire m2 21.85 4.82 5.4 0.45
phwire m1 21.85 6.2 5.4
pstack 5.4 21.85

# Cross the SR latch outputs to the opposite NAND inputs
via2 -5.98 23.35
via2 5.98 24.1
hwire m3 23.35 -5.98 7.0
hwire m3 24.1 5.98 -7.0
hwire m1 23.35 7.8 7.0
hwire m1 24.1 -7.8 -7.0
stack 7.0 23.35
stack -7.0 24.1

# Clock buffer: first inverter on the axis, second split in two halves
via1 0.22 19.87
via1 0.22 25.01
vwire m2 0.22 19.87 25.01
via2 0.22 22.6
hwire m3 22.6 -0.8 0.8 0.45
hwire m2 22.6 0.22 0.8 0.45
phwire m1 22.6 1.6 0.8
pstack 0.8 22.6
hwire m2 19.15 -1.38 1.38
pvwire m2 1.38 19.15 19.66

# Clock input from the top edge on the axis
hwire m1 21.1 0 -0.8
stack -0.8 21.1
via3 -0.8 21.1
vwire m4 -0.8 21.1 26.4
hwire m4 26.4 -0.8 0
vwire m4 0 26.4 26.6

# Join the two VSS rails at the sides
pvia1 8.6 10.65
pvia1 8.6 25.95
pvwire m2 8.6 10.65 25.95

# Ports
pin VDD m1 -8.9 18.5 -8.5 18.9
pin VSS m1 -8.9 25.75 -8.5 26.15
pin CLK m4 -0.15 26.45 0.15 26.75
pin INP m2 -4.65 -5.35 -4.35 -5.05
pin INN m2 4.35 -5.35 4.65 -5.05
pin Q m2 -7.0 19.51 -6.6 19.81

select top cell
cellname delete (UNNAMED)
writeall force
gds write ../gds/latch.gds
quit -noprompt
