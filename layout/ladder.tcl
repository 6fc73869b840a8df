# Reference ladder layout

# Start from an empty cell, not from the last run's views
foreach old [glob -nocomplain ladder.mag ladder_*.mag] {
    file delete $old
}
load ladder -force
units microns
box values 0 0 0 0

# Round to the 5 nm grid
proc u {x} {
    return [format %.3f [expr {round($x * 200) / 200.0}]]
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

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc mcon {x y} {
    square metal1 $x $y 0.32
    square viali $x $y 0.17
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc label_pin {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# Centre a device on x y
proc place {inst x y} {
    select cell $inst
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [u [expr {$x - $width / 2.0}]] [u [expr {$y - $height / 2.0}]]
    select clear
}

# Generate each device once
proc device {inst name x y args} {
    box values 0 0 0 0
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        getcell $name
        identify $inst
    } else {
        magic::gencell {*}$args
        cellname rename [instance list celldef $inst] $name
    }
    place $inst $x $y
}

# Place the string and the devices
# Units 1 to 4 sit in slots 44 to 47 of 92, around the row's centre, and the
# string runs right from there to slot 90, returns over the top and runs left
# from slot 43 to slot 1, so units 1 to 4 and the whole string share a centroid.
# Slots 0 and 91 are dummies on VSS.
set pitch 1.89
set ydev -22.5
set xswitch {-9.5 -5.5 -1.5 2.5}
set xinv_p 6.5
set xinv_n 10.0
set xcap 19.5

# The generator's w is the width of one finger
device string ladder_string 0 0 \
    sky130::sky130_fd_pr__res_high_po_1p41 string w 1.41 l 22 nx 92 guard 1 full_metal 1
device mn2 ladder_switch_n [lindex $xswitch 0] $ydev \
    sky130::sky130_fd_pr__nfet_01v8_lvt mn2 w 2 l 0.15 nf 2 guard 1 full_metal 1
device mp2 ladder_switch_p [lindex $xswitch 1] $ydev \
    sky130::sky130_fd_pr__pfet_01v8_lvt mp2 w 4 l 0.35 nf 2 guard 1 full_metal 1
device mn3 ladder_switch_n [lindex $xswitch 2] $ydev \
    sky130::sky130_fd_pr__nfet_01v8_lvt mn3 w 2 l 0.15 nf 2 guard 1 full_metal 1
device mp3 ladder_switch_p [lindex $xswitch 3] $ydev \
    sky130::sky130_fd_pr__pfet_01v8_lvt mp3 w 4 l 0.35 nf 2 guard 1 full_metal 1
device mp1 ladder_inv_p $xinv_p $ydev \
    sky130::sky130_fd_pr__pfet_01v8 mp1 w 1 l 0.15 nf 1 guard 1 full_metal 1 botc 0
device mn1 ladder_inv_n $xinv_n $ydev \
    sky130::sky130_fd_pr__nfet_01v8 mn1 w 0.5 l 0.15 nf 1 guard 1 full_metal 1 botc 0
device c1 ladder_decap $xcap $ydev \
    sky130::sky130_fd_pr__cap_mim_m3_1 c1 w 10 l 10

proc slot {i} {
    global pitch
    return [expr {($i - 45.5) * $pitch}]
}

# Strap neighbouring heads
set head_in 10.945
set head_out 13.05
proc strap {side first} {
    global head_in head_out
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect metal1 [expr {[slot $first] - 0.655}] [expr {$sign * $head_in}] \
        [expr {[slot [expr {$first + 1}]] + 0.655}] [expr {$sign * $head_out}]
}
for {set i 1} {$i <= 41} {incr i 2} {
    strap top $i
}
for {set i 44} {$i <= 88} {incr i 2} {
    strap top $i
}
for {set i 2} {$i <= 42} {incr i 2} {
    strap bottom $i
}
for {set i 45} {$i <= 89} {incr i 2} {
    strap bottom $i
}
strap bottom 0

# Return the string over the top
foreach i {43 90} {
    rect metal1 [expr {[slot $i] - 0.655}] $head_out [expr {[slot $i] + 0.655}] 14.6
    via1 [slot $i] 14.35
}
hwire metal2 [expr {[slot 43] - 0.16}] [expr {[slot 90] + 0.16}] 14.35 0.32

# Tie dummies and string end
foreach {i side} {0 1 91 1 91 -1} {
    set x [slot $i]
    rect metal1 [expr {$x - 0.655}] [expr {$side * $head_out}] [expr {$x + 0.655}] [expr {$side * 13.9}]
    mcon $x [expr {$side * 13.645}]
}
rect metal1 [expr {[slot 0] - 0.655}] -15.2 [expr {[slot 1] + 0.655}] [expr {-$head_out}]
foreach i {0 1} {
    mcon [slot $i] -13.645
}
set xvss [expr {([slot 0] + [slot 1]) / 2.0}]
stack $xvss -14.8
vwire metal3 $xvss -14.5 [expr {$ydev - 6.4}] 0.8

# Take VREF to the MIM
set xvref [slot 44]
rect metal1 [expr {$xvref - 0.655}] -15.4 [expr {$xvref + 0.655}] [expr {-$head_out}]
stack $xvref -15.0
hwire metal3 [expr {$xvref - 0.25}] [expr {$xcap + 0.5}] -15.0 0.6
vwire metal3 $xcap -15.3 [expr {$ydev + 5.0}] 1.0

# Take a Kelvin tap after unit k, whose strap is at the top for odd k
# Each tap leaves its strap through its own via, so no string current flows
# in the wire that the switch sees.
proc kelvin {k} {
    set first [expr {43 + $k}]
    set x [expr {([slot $first] + [slot [expr {$first + 1}]]) / 2.0}]
    set y [expr {$k % 2 ? 12.0 : -12.0}]
    via1 $x $y
    vwire metal2 $x $y -14.4 0.2
    return $x
}
set ytap [expr {$ydev + 0.6}]
set yband [expr {$ydev - 0.6}]
set xtap1 [kelvin 1]
set xtap4 [kelvin 4]
set xdrop1 -7.6
set xdrop4 0.5
hwire metal2 [expr {$xdrop1 - 0.1}] [expr {$xtap1 + 0.1}] -14.3 0.2
hwire metal2 [expr {$xdrop4 - 0.1}] [expr {$xtap4 + 0.1}] -14.3 0.2
vwire metal2 $xdrop1 -14.2 $ytap 0.2
vwire metal2 $xdrop4 -14.2 $ytap 0.2

# Wire the switches
set ywide [expr {$ydev + 4.0}]
set ywide_b [expr {$ydev - 4.0}]
foreach {kind x gate} [list n [lindex $xswitch 0] low p [lindex $xswitch 1] high \
                             n [lindex $xswitch 2] high p [lindex $xswitch 3] low] {
    if {$kind eq "n"} {
        set outer 0.48
        set ring 1.05
    } else {
        set outer 0.64
        set ring 1.21
    }
    via1 $x $ytap
    via1 [expr {$x - $outer}] $yband
    via1 [expr {$x + $outer}] $yband

    # Tie the well ring
    mcon [expr {$x - $ring}] $ydev
    stack [expr {$x - $ring}] $ydev
    if {$kind eq "n"} {
        vwire metal3 [expr {$x - $ring}] $ydev [expr {$ydev - 6.4}] 0.5
    } else {
        vwire metal3 [expr {$x - $ring}] $ydev [expr {$ydev + 5.9}] 0.5
    }

    # Join the gate pads
    if {$kind eq "n"} {
        # Short the two gates in poly, because the kit alternates their contacts
        rect poly [expr {$x - 0.315}] [expr {$ydev + 1.11}] [expr {$x + 0.405}] [expr {$ydev + 1.44}]
        rect metal1 [expr {$x + 0.095}] [expr {$ydev + 1.16}] [expr {$x + 0.385}] [expr {$ydev + 1.46}]
        rect metal1 [expr {$x - 0.385}] [expr {$ydev - 1.16}] [expr {$x - 0.095}] [expr {$ydev - 1.46}]
        if {$gate eq "high"} {
            rect metal1 [expr {$x + 0.095}] [expr {$ydev + 1.16}] [expr {$x + 0.385}] [expr {$ywide + 0.15}]
        } else {
            rect metal1 [expr {$x - 0.385}] [expr {$ydev - 1.16}] [expr {$x - 0.095}] [expr {$ywide_b - 0.15}]
        }
    } else {
        rect metal1 [expr {$x - 0.475}] [expr {$ydev + 2.205}] [expr {$x + 0.475}] [expr {$ydev + 2.435}]
        rect metal1 [expr {$x - 0.475}] [expr {$ydev - 2.435}] [expr {$x + 0.475}] [expr {$ydev - 2.205}]
        if {$gate eq "high"} {
            rect metal1 [expr {$x - 0.15}] [expr {$ydev + 2.205}] [expr {$x + 0.15}] [expr {$ywide + 0.15}]
        } else {
            rect metal1 [expr {$x - 0.15}] [expr {$ydev - 2.205}] [expr {$x + 0.15}] [expr {$ywide_b - 0.15}]
        }
    }
}
hwire metal2 [expr {[lindex $xswitch 0] - 0.16}] [expr {[lindex $xswitch 1] + 0.16}] $ytap 0.32
hwire metal2 [expr {[lindex $xswitch 2] - 0.16}] [expr {[lindex $xswitch 3] + 0.16}] $ytap 0.32
hwire metal2 [expr {[lindex $xswitch 0] - 0.64}] [expr {[lindex $xswitch 3] + 0.80}] $yband 0.32

# Wire the inverter
foreach {kind x} [list p $xinv_p n $xinv_n] {
    if {$kind eq "p"} {
        set yring [expr {$ydev - 1.155}]
        set yend [expr {$ydev - 0.68}]
    } else {
        set yring [expr {$ydev - 0.88}]
        set yend [expr {$ydev - 0.405}]
    }
    set ystack [expr {$yring - 0.6}]
    rect metal1 [expr {$x - 0.335}] [expr {$ystack - 0.16}] [expr {$x - 0.105}] $yend
    mcon [expr {$x - 0.22}] $yring
    stack [expr {$x - 0.22}] $ystack
    rect metal1 [expr {$x + 0.105}] [expr {$ywide_b - 0.15}] [expr {$x + 0.335}] $yend
    if {$kind eq "p"} {
        vwire metal3 [expr {$x - 0.22}] $ystack [expr {$ydev + 5.9}] 0.5
        rect metal1 [expr {$x - 0.145}] [expr {$ydev + 0.525}] [expr {$x + 0.145}] [expr {$ywide + 0.15}]
    } else {
        vwire metal3 [expr {$x - 0.22}] $ystack [expr {$ydev - 6.4}] 0.5
        rect metal1 [expr {$x - 0.145}] [expr {$ydev + 0.255}] [expr {$x + 0.145}] [expr {$ywide + 0.15}]
    }
}

# Run WIDE and WIDE_B
set xleft -12.0
hwire metal1 $xleft [expr {$xinv_n + 0.145}] $ywide 0.3
hwire metal1 [expr {[lindex $xswitch 0] - 0.385}] [expr {$xinv_n + 0.335}] $ywide_b 0.3

# Run the supplies
hwire metal3 $xleft [expr {$xinv_p + 1.0}] [expr {$ydev + 5.5}] 0.8
hwire metal3 [expr {$xvss - 0.4}] [expr {$xinv_n + 0.5}] [expr {$ydev - 6.0}] 0.8

# Take VBAND to the MIM
set xband_drop -3.33
set xband_cap 12.0
vwire metal2 $xband_drop $yband [expr {$ydev - 5.16}] 0.32
hwire metal2 [expr {$xband_drop - 0.16}] [expr {$xband_cap + 0.16}] [expr {$ydev - 5.0}] 0.32
vwire metal2 $xband_cap [expr {$ydev - 5.16}] $ydev 0.32
via2 $xband_cap $ydev
via3 $xband_cap $ydev
hwire metal4 [expr {$xband_cap - 0.25}] [expr {$xcap - 4.0}] $ydev 0.5

# Label the ports
label_pin VDD metal3 [expr {$xleft + 0.5}] [expr {$ydev + 5.5}]
label_pin VSS metal3 [expr {$xvss}] [expr {$ydev - 6.0}]
label_pin VREF metal1 $xvref -14.0
label_pin WIDE metal1 [expr {$xleft + 0.2}] $ywide
label_pin VBAND metal2 [expr {$xband_cap - 2.0}] [expr {$ydev - 5.0}]

select top cell
writeall force
gds write ../gds/ladder.gds
quit -noprompt
