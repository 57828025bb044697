# ==============================================================================
# multiplier.tcl : layout of the two-stage Dickson multiplier
# ==============================================================================

drc off
cellname create multiplier
load multiplier

# ------------------------------------------------------------------------------
# Floorplan, in um
# ------------------------------------------------------------------------------
# Device row at y = 0, pump capacitors above it, the vss rail and the storage
# capacitors below it. Stage k occupies x0 = (k - 1) * pitch.

set pitch      26.0
set lower_x     4.5
set upper_x    12.0
set in_y       -1.5
set pump_y      1.5
set pump_cap_y 20.2
set store_cap_y -21.2
set rail       {-10.0 -8.5}
set right_edge [expr {2 * $pitch + 4.0}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# one via, centred, with its metals around it
proc via {type x y {half 0.15} {pad 0.3}} {
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type]
    foreach layer $layers {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------
# Each native device gets its own p+ ring (guard 1) with metal1 on its sides
# for vss. The bottom gate contact is left off so that metal1 can join the
# sources below the fingers.

set lower [magic::gencell_makecell sky130::sky130_fd_pr__nfet_03v3_nvt \
    w 7 l 0.9 nf 1 guard 1 botc 0 viagl 100 viagr 100]
set upper [magic::gencell_makecell sky130::sky130_fd_pr__nfet_03v3_nvt \
    w 8 l 0.9 nf 2 guard 1 botc 0 viagl 100 viagr 100]
set mim   [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 22 l 22]
load multiplier

# Strip centres, gate contact rows and ring columns of the generated devices,
# from each device's origin. With botc 0 the fingers sit 0.31 um low.
set lower_strip  0.595
set upper_strip  1.19
set strip_half   0.115
set lower_gate   {3.505 3.735}
set upper_gate   {4.005 4.235}
set lower_ring   1.265
set upper_ring   1.86

# ------------------------------------------------------------------------------
# One stage
# ------------------------------------------------------------------------------
# Lower diode: left strip and gate on the stage input, right strip on the pump
# node. Upper diode: gates and middle strip on the pump node, outer strips on
# the stage output. Every stage draws the same wires, including its output
# line to the next stage's input.

proc stage {x0} {
    global lower upper mim pitch lower_x upper_x in_y pump_y pump_cap_y store_cap_y rail
    global lower_strip upper_strip strip_half lower_gate upper_gate lower_ring upper_ring
    lassign $lower_gate lower_gate_low lower_gate_high
    lassign $upper_gate upper_gate_low upper_gate_high

    set xl [expr {$x0 + $lower_x}]
    set xu [expr {$x0 + $upper_x}]
    place $lower $xl 0
    place $upper $xu 0
    place $mim   $xu $pump_cap_y
    place $mim   $xu $store_cap_y

    # lower diode, gate onto the left strip
    set left  [expr {$xl - $lower_strip}]
    set right [expr {$xl + $lower_strip}]
    rect metal1 [expr {$left - $strip_half}] 3.30 [expr {$left + $strip_half}] $lower_gate_high
    rect metal1 [expr {$left - $strip_half}] $lower_gate_low [expr {$xl + 0.43}] $lower_gate_high
    rect metal1 [expr {$left - 0.16}] [expr {$in_y - 0.3}] [expr {$left + 0.16}] [expr {$in_y + 0.3}]
    via via1 $left $in_y 0.13 0.16
    rect metal1 [expr {$right - 0.16}] [expr {$pump_y - 0.3}] [expr {$right + 0.16}] [expr {$pump_y + 0.3}]
    via via1 $right $pump_y 0.13 0.16

    # upper diode, gates onto the middle strip, outer strips joined below
    set outer [expr {$xu + $upper_strip}]
    rect metal1 [expr {$xu - $strip_half}] 3.80 [expr {$xu + $strip_half}] $upper_gate_high
    rect metal1 [expr {$xu - 1.025}] $upper_gate_low [expr {$xu + 1.025}] $upper_gate_high
    rect metal1 [expr {$xu - 0.16}] [expr {$pump_y - 0.3}] [expr {$xu + 0.16}] [expr {$pump_y + 0.3}]
    via via1 $xu $pump_y 0.13 0.16
    foreach side {-1 1} {
        set xs [expr {$xu + $side * $upper_strip}]
        rect metal1 [expr {$xs - $strip_half}] -4.70 [expr {$xs + $strip_half}] -4.10
    }
    rect metal1 [expr {$xu - $upper_strip - $strip_half}] -4.70 [expr {$outer + $strip_half}] -4.35
    rect metal1 [expr {$outer - 0.16}] [expr {$in_y - 0.3}] [expr {$outer + 0.16}] [expr {$in_y + 0.3}]
    via via1 $outer $in_y 0.13 0.16

    # pump node, lower diode to upper diode and up to the pump capacitor
    rect metal2 [expr {$right - 0.2}] [expr {$pump_y - 0.25}] [expr {$xu + 0.25}] [expr {$pump_y + 0.25}]
    rect metal2 [expr {$xu - 0.25}] [expr {$pump_y - 0.25}] [expr {$xu + 0.25}] 6.8
    via via2 $xu 6.4 0.2 0.4
    via via3 $xu 7.4 0.25 0.4
    rect metal3 [expr {$xu - 0.4}] 6.0 [expr {$xu + 0.4}] 7.8
    rect metal4 [expr {$xu - 1.0}] 7.0 [expr {$xu + 1.0}] 9.9

    # stage output, down to the storage capacitor
    via via1 $xu -4.525 0.13 0.16
    rect metal2 [expr {$xu - 0.25}] -6.8 [expr {$xu + 0.25}] -4.3
    via via2 $xu -6.4 0.2 0.4
    via via3 $xu -7.4 0.25 0.4
    rect metal3 [expr {$xu - 0.4}] -7.8 [expr {$xu + 0.4}] -6.0
    rect metal4 [expr {$xu - 1.0}] -10.9 [expr {$xu + 1.0}] -7.0

    # stage output along to the next stage's input
    set next [expr {$x0 + $pitch + $lower_x - $lower_strip}]
    rect metal2 [expr {$outer - 0.2}] [expr {$in_y - 0.25}] [expr {$next + 0.2}] [expr {$in_y + 0.25}]

    # rings down to the vss rail
    foreach xc [list [expr {$xl - $lower_ring}] [expr {$xl + $lower_ring}] [expr {$xu - $upper_ring}] [expr {$xu + $upper_ring}]] {
        rect metal1 [expr {$xc - 0.115}] [lindex $rail 1] [expr {$xc + 0.115}] -4.0
    }
}

stage 0
stage $pitch

# ------------------------------------------------------------------------------
# Rails and ports
# ------------------------------------------------------------------------------

# first stage input on vss
rect metal2 0.75 [expr {$in_y - 0.25}] [expr {$lower_x - $lower_strip + 0.2}] [expr {$in_y + 0.25}]
rect metal2 0.75 [lindex $rail 0] 1.25 [expr {$in_y + 0.25}]

# vss rail, metal1 to metal3, joining the storage capacitors' bottom plates
set rail_low  [lindex $rail 0]
set rail_high [lindex $rail 1]
foreach layer {metal1 metal2 metal3} {
    rect $layer -4.0 $rail_low $right_edge $rail_high
}
rect via1 -3.8 [expr {$rail_low + 0.15}] [expr {$right_edge - 0.2}] [expr {$rail_low + 0.6}]
rect via2 -3.8 [expr {$rail_high - 0.6}] [expr {$right_edge - 0.2}] [expr {$rail_high - 0.15}]

# rf, short and wide onto both pump capacitors' bottom plates
rect metal3 -4.0 [expr {$pump_cap_y - 4.0}] 1.0 [expr {$pump_cap_y + 4.0}]
rect metal3 [expr {$upper_x + 11.5}] [expr {$pump_cap_y - 8.0}] [expr {$pitch + $upper_x - 11.5}] [expr {$pump_cap_y + 8.0}]

box values -4.0um [expr {$pump_cap_y - 4.0}]um -3.0um [expr {$pump_cap_y + 4.0}]um
label rf c metal3
box values [expr {$right_edge - 1.0}]um [expr {$in_y - 0.25}]um ${right_edge}um [expr {$in_y + 0.25}]um
label vraw c metal2
box values -4.0um ${rail_low}um -3.0um ${rail_high}um
label vss c metal1

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/multiplier.gds
quit -noprompt
