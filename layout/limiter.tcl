# ==============================================================================
# limiter.tcl : layout of the shunt limiter
# ==============================================================================

drc off
cellname create limiter
load limiter

# ------------------------------------------------------------------------------
# Device sizes, in um
# ------------------------------------------------------------------------------
# Widths are per finger. The pull-down is drawn as straight segments in series.

set md_w      0.42  ; set md_l     12.0
set mp1_w     0.42  ; set mp1_l     6.0
set mn1_w     3.0   ; set mn1_l     1.0
set mp2_w     4.0   ; set mp2_l     0.5  ; set mp2_nf   4
set mn2_w     1.0   ; set mn2_l     0.5
set mg_w      3.5   ; set mg_l      0.15
set msh_w     5.0   ; set msh_l     0.15 ; set msh_nf  10
set ca_w     40.0   ; set ca_l     40.0
set cv_w     20.0   ; set cv_l     20.0
set rz_w      0.35  ; set rz_l    120.0  ; set rz_segments  2
set rs_w      0.35  ; set rs_l   2000.0  ; set rs_segments 40

# ------------------------------------------------------------------------------
# Floorplan, in um
# ------------------------------------------------------------------------------
# Device row at y = 0 with the sense column at its left and the shunt at its
# right. Nets a and vraw run above the row, s and g below it, then the vss
# strap, and the pull-down and the capacitor sit below the strap. The zero
# resistor sits under the capacitor, and the sense capacitor above the vraw
# strap, whose metal3 is its bottom plate.

set sense_x     8.0
set mn1_x      18.0
set mp2_x      24.0
set mn2_x      30.0
set mg_x       34.0
set msh_x      42.0
set a_y         5.4
set vraw_y      7.3
set s_y        -4.2
set g_y        -5.0
set a_drop_x   28.0
set ca_x       62.0
set ca_y      -42.0
set cv_x       58.0
set cv_y       27.2
set rz_x       49.0
set rz_y     -100.0
set s_up_x     15.5
set rs_x       19.0
set rs_y      -49.0
set right_edge 84.0

# The shunt carries up to 20 mA when the tester forces 1.95 V. At about 1 mA
# per um, 20 mA needs 20 um of metal, so each strap is two layers of 12 um
# (24 um, 20% margin): metal1 and metal2 for vss, metal2 and metal3 for vraw.
set strap_width 12.0
set vss_strap   [list [expr {-7.0 - $strap_width}] -7.0]
set vraw_strap  [list 4.0 [expr {4.0 + $strap_width}]]
set vraw_strap_x 37.0

proc rect {layer x1 y1 x2 y2} {
    set left  [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set low   [expr {min($y1, $y2)}]
    set high  [expr {max($y1, $y2)}]
    box values ${left}um ${low}um ${right}um ${high}um
    paint $layer
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# one via, centred, with its metals around it
proc via {type x y {half 0.13} {pad 0.16}} {
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type]
    foreach layer $layers {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vertical and horizontal wires of a given width
proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------
# Every transistor has its own ring, with metal1 on the sides that viagl and
# viagr ask for. The shunt's ring has metal1 on its right only, so that its
# gate wire can pass over the left side.

set md  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $md_w l $md_l nf 1 guard 1 viagl 100 viagr 100]
set mp1 [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $mp1_w l $mp1_l nf 1 guard 1 viagl 100 viagr 100]
set mn1 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $mn1_w l $mn1_l nf 1 guard 1 viagl 100 viagr 100]
set mp2 [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $mp2_w l $mp2_l nf $mp2_nf guard 1 viagl 100 viagr 100]
set mn2 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $mn2_w l $mn2_l nf 1 guard 1 viagl 100 viagr 100]
set mg  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $mg_w l $mg_l nf 1 guard 1 viagl 100 viagr 100]
set msh [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $msh_w l $msh_l nf $msh_nf guard 1 viagr 100]
set ca  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $ca_w l $ca_l]
set cv  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cv_w l $cv_l]
set rz_segment [expr {$rz_l / $rz_segments}]
set rz  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w $rz_w l $rz_segment nx $rz_segments viagt 100]
set rs_segment [expr {$rs_l / $rs_segments}]
set rs  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w $rs_w l $rs_segment nx $rs_segments viagt 100]
load limiter

# Offsets from a device's origin, as the generators draw them. Drain and
# source strips are 0.23 um wide and lie at l/2 + 0.145 for one finger. The
# finger pitch is l + 0.29, but 0.48 at l = 0.15, where the staggered gate
# contacts set it. Gate contact rows lie 0.16 um
# (nfet) or 0.205 um (pfet) beyond the strips, and ring columns 0.57 um
# outside the outer strip. Every via1 landing widens a strip to 0.32 um.
proc strip {l} { expr {$l / 2.0 + 0.145} }
proc pitch {l} { expr {max($l + 0.29, 0.48)} }
proc ring  {outer} { expr {$outer + 0.57} }
set strip_half 0.115
set ring_half  0.115

# ------------------------------------------------------------------------------
# Sense column
# ------------------------------------------------------------------------------
# The diode MD and its mirror MP1 are stacked in one column under one n-well
# rectangle, so both share a well and a temperature. MD's left strip and gates are
# s, its right strip vraw. MP1's left strip is a, its right strip vraw.

set mp1_y [expr {($md_w + $mp1_w) / 2.0 + 2 * 1.095}]
place $md  $sense_x 0
place $mp1 $sense_x $mp1_y

set md_strip  [strip $md_l]
set mp1_strip [strip $mp1_l]
set md_ring   [ring $md_strip]
set mp1_ring  [ring $mp1_strip]
set md_gate   [expr {$md_w / 2.0 + 0.205}]
set mp1_gate  [expr {$mp1_w / 2.0 + 0.205}]

rect nwell [expr {$sense_x - $md_ring - 0.265}] [expr {-$md_w / 2.0 - 1.095}] \
           [expr {$sense_x + $md_ring + 0.265}] [expr {$mp1_y + $mp1_w / 2.0 + 1.095}]

# MD, diode and source to ring
set left [expr {$sense_x - $md_strip}]
rect metal1 [expr {$left - $strip_half}] [expr {-$md_gate - 0.23}] [expr {$sense_x - $md_l / 2.0 + 0.02}] [expr {$md_gate + 0.23}]
via via1 $left 0
vwire metal2 $left 0 $s_y
rect metal1 [expr {$sense_x + $md_strip - $strip_half}] [expr {-$md_w / 2.0}] [expr {$sense_x + $md_ring + $ring_half}] [expr {$md_w / 2.0}]

# MP1 gates onto MD's gates
vwire metal1 $sense_x [expr {$md_gate}] [expr {$mp1_y - $mp1_gate}]

# MP1 drain up to a, source to ring
set left [expr {$sense_x - $mp1_strip}]
via via1 $left $mp1_y
vwire metal2 $left $mp1_y [expr {$a_y + 0.2}]
rect metal1 [expr {$sense_x + $mp1_strip - $strip_half}] [expr {$mp1_y - $mp1_w / 2.0}] [expr {$sense_x + $mp1_ring + $ring_half}] [expr {$mp1_y + $mp1_w / 2.0}]

# both rings joined, then up to the vraw line
rect metal1 [expr {$sense_x + $mp1_ring - $ring_half}] 0.9 [expr {$sense_x + $md_ring + $ring_half}] 1.7

proc vraw_drop {x top} {
    global vraw_y
    vwire metal1 $x $top 4.0 0.23
    via via1 $x 3.75
    rect metal2 [expr {$x - 0.4}] 3.35 [expr {$x + 0.4}] 4.7
    via via2 $x 4.3 0.2 0.4
    vwire metal3 $x 3.9 [expr {$vraw_y + 0.5}] 0.8
}
vraw_drop [expr {$sense_x + $mp1_ring}] [expr {$mp1_y + $mp1_w / 2.0 + 0.805}]

# ------------------------------------------------------------------------------
# Inverter pair and gate diode
# ------------------------------------------------------------------------------

place $mn1 $mn1_x 0
place $mp2 $mp2_x 0
place $mn2 $mn2_x 0
place $mg  $mg_x  0

# nfet rings down to the vss strap
proc rings_to_vss {x ring top} {
    global vss_strap ring_half
    foreach side {-1 1} {
        set xc [expr {$x + $side * $ring}]
        rect metal1 [expr {$xc - $ring_half}] [lindex $vss_strap 1] [expr {$xc + $ring_half}] [expr {-$top}]
    }
}

# MN1, drain to a, gate to s, source to ring
set strip [strip $mn1_l]
set ring  [ring $strip]
set gate  [expr {$mn1_w / 2.0 + 0.16}]
via via1 [expr {$mn1_x - $strip}] 0
vwire metal2 [expr {$mn1_x - $strip}] 0 [expr {$a_y + 0.2}]
rect metal1 [expr {$mn1_x + $strip - $strip_half}] [expr {-$mn1_w / 2.0}] [expr {$mn1_x + $ring + $ring_half}] [expr {$mn1_w / 2.0}]
vwire metal1 $mn1_x [expr {-$gate}] [expr {-$mn1_w / 2.0 - 1.65}]
via via1 $mn1_x [expr {-$mn1_w / 2.0 - 1.45}]
vwire metal2 $mn1_x [expr {-$mn1_w / 2.0 - 1.45}] [expr {$s_y - 0.2}]
rings_to_vss $mn1_x $ring [expr {$mn1_w / 2.0 + 0.76}]

# MP2, gates to a, drains to g, sources to vraw
set pitch [pitch $mp2_l]
set outer [expr {($mp2_nf / 2.0) * $pitch}]
set ring  [ring $outer]
set gate  [expr {$mp2_w / 2.0 + 0.205}]
set top   [expr {$mp2_w / 2.0 + 0.805}]
rect metal1 [expr {$mp2_x - $outer + 0.165}] $gate [expr {$mp2_x + $outer - 0.165}] [expr {$gate + 0.23}]
vwire metal1 $mp2_x $gate [expr {$top + 0.95}]
via via1 $mp2_x [expr {$top + 0.8}]
vwire metal2 $mp2_x [expr {$top + 0.8}] [expr {$a_y + 0.2}]
foreach side {-1 1} {
    rect metal1 [expr {$mp2_x + $side * ($outer - $strip_half)}] [expr {-$mp2_w / 2.0}] \
                [expr {$mp2_x + $side * ($ring + $ring_half)}] [expr {$mp2_w / 2.0}]
}
for {set k 1} {$k < $mp2_nf} {incr k 2} {
    via via1 [expr {$mp2_x - $outer + $k * $pitch}] -1.0
}
hwire metal2 -1.0 [expr {$mp2_x - $outer + $pitch - 0.16}] [expr {$mp2_x + $outer - $pitch + 0.16}] 0.3
vwire metal2 $mp2_x -1.0 [expr {$g_y - 0.2}]
for {set k 2} {$k < $mp2_nf} {incr k 2} {
    via via1 [expr {$mp2_x - $outer + $k * $pitch}] 1.0
}
via via1 [expr {$mp2_x + $outer}] 1.0
hwire metal2 1.0 [expr {$mp2_x - $outer + 2 * $pitch - 0.16}] [expr {$mp2_x + $outer + 0.16}] 0.3
vraw_drop [expr {$mp2_x + $ring}] $top

# MN2, drain to g, gate to a, source to ring
set strip [strip $mn2_l]
set ring  [ring $strip]
set gate  [expr {$mn2_w / 2.0 + 0.16}]
rect metal1 [expr {$mn2_x - 0.15}] $gate [expr {$mn2_x + 0.15}] [expr {$mn2_w / 2.0 + 1.5}]
via via1 $mn2_x [expr {$mn2_w / 2.0 + 1.3}]
vwire metal2 $mn2_x [expr {$mn2_w / 2.0 + 1.3}] [expr {$a_y + 0.2}]
via via1 [expr {$mn2_x - $strip}] 0
vwire metal2 [expr {$mn2_x - $strip}] 0 [expr {$g_y - 0.2}]
rect metal1 [expr {$mn2_x + $strip - $strip_half}] [expr {-$mn2_w / 2.0}] [expr {$mn2_x + $ring + $ring_half}] [expr {$mn2_w / 2.0}]
rings_to_vss $mn2_x $ring [expr {$mn2_w / 2.0 + 0.76}]

# MG, gate onto its drain at g, source to ring
set strip [strip $mg_l]
set ring  [ring $strip]
set gate  [expr {$mg_w / 2.0 + 0.16}]
set left  [expr {$mg_x - $strip}]
foreach side {-1 1} {
    rect metal1 [expr {$left - $strip_half}] [expr {$side * ($gate + 0.23)}] [expr {$left + $strip_half}] [expr {$side * $mg_w / 2.0}]
    rect metal1 [expr {$left - $strip_half}] [expr {$side * ($gate + 0.23)}] [expr {$mg_x + 0.145}] [expr {$side * $gate}]
}
via via1 $left -0.8
vwire metal2 $left -0.8 [expr {$g_y - 0.2}]
rect metal1 [expr {$mg_x + $strip - $strip_half}] [expr {-$mg_w / 2.0}] [expr {$mg_x + $ring + $ring_half}] [expr {$mg_w / 2.0}]
rings_to_vss $mg_x $ring [expr {$mg_w / 2.0 + 0.76}]

# ------------------------------------------------------------------------------
# Shunt
# ------------------------------------------------------------------------------
# Ten fingers in one ring. Every strip is widened to 0.32 um and carries a
# via1 column over its length: even strips are vss, on metal2 fingers down
# into the vss strap, and odd strips are vraw, on metal2 fingers up into the
# vraw strap. The gate contacts alternate top and bottom, so a metal1 bar
# joins each row and a wire on the left joins the bars.

place $msh $msh_x 0
set pitch [pitch $msh_l]
set outer [expr {($msh_nf / 2.0) * $pitch}]
set ring  [ring $outer]
set half  [expr {$msh_w / 2.0}]
set gate  [expr {$half + 0.16}]
set gate_x [expr {$msh_x - $ring - 0.6}]
for {set k 0} {$k <= $msh_nf} {incr k} {
    set xs [expr {$msh_x - $outer + $k * $pitch}]
    rect metal1 [expr {$xs - 0.16}] [expr {-$half}] [expr {$xs + 0.16}] $half
    rect via1   [expr {$xs - 0.13}] [expr {-$half + 0.2}] [expr {$xs + 0.13}] [expr {$half - 0.2}]
    if {$k % 2 == 0} {
        rect metal2 [expr {$xs - 0.16}] [lindex $vss_strap 1] [expr {$xs + 0.16}] $half
    } else {
        rect metal2 [expr {$xs - 0.16}] [expr {-$half}] [expr {$xs + 0.16}] [lindex $vraw_strap 0]
    }
}
rect metal1 [expr {$gate_x - 0.15}] $gate [expr {$msh_x + $outer - 0.095}] [expr {$gate + 0.23}]
rect metal1 [expr {$gate_x - 0.15}] [expr {-$gate - 0.23}] [expr {$msh_x + $outer - 0.575}] [expr {-$gate}]
vwire metal1 $gate_x [expr {$gate + 0.23}] [expr {$g_y - 0.16}]
via via1 $gate_x $g_y
set right [expr {$msh_x + $ring}]
rect metal1 [expr {$right - $ring_half}] [lindex $vss_strap 1] [expr {$right + $ring_half}] [expr {-$half - 0.76}]

# ------------------------------------------------------------------------------
# Signal lines
# ------------------------------------------------------------------------------

hwire metal2 $a_y [expr {$sense_x - $mp1_strip - 0.15}] [expr {$mn2_x + 0.15}]
hwire metal2 $s_y [expr {$sense_x - $md_strip - 0.15}] [expr {$mn1_x + 0.15}]
hwire metal2 $g_y [expr {$mp2_x - 0.15}] [expr {$gate_x + 0.16}]
hwire metal3 $vraw_y [expr {$sense_x + $mp1_ring - 0.4}] [expr {$vraw_strap_x + 1.0}] 1.0

# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------

lassign $vss_strap vss_low vss_high
foreach layer {metal1 metal2} {
    rect $layer 0 $vss_low $right_edge $vss_high
}
rect via1 0.5 [expr {$vss_low + 0.5}] [expr {$right_edge - 0.5}] [expr {$vss_high - 0.5}]

lassign $vraw_strap vraw_low vraw_high
foreach layer {metal2 metal3} {
    rect $layer $vraw_strap_x $vraw_low $right_edge $vraw_high
}
rect via2 [expr {$vraw_strap_x + 0.5}] [expr {$vraw_low + 0.5}] [expr {$right_edge - 0.5}] [expr {$vraw_high - 0.5}]

# ------------------------------------------------------------------------------
# Pull-down resistor
# ------------------------------------------------------------------------------
# Straight segments at a 0.83 um pitch, joined in series by metal1 at
# alternate ends. The first segment's top end is s and the last one's top
# end goes to the ring's metal1 row, which is vss. The row reaches the strap
# by 1 um columns, because a wide sheet there broke Magic's spacing rule of
# large metal1 (met1.3a) beside the last pad.

if {$rs_segments % 2} {
    error "the pull-down needs an even number of segments to end at its top"
}
place $rs $rs_x $rs_y
set rs_pitch 0.83
set pad_low  [expr {$rs_segment / 2.0 - 0.055}]
set pad_high [expr {$rs_segment / 2.0 + 2.05}]
set rs_ring  [expr {$rs_segment / 2.0 + 2.645}]
proc segment {k} {
    global rs_x rs_pitch rs_segments
    expr {$rs_x + ($k - ($rs_segments - 1) / 2.0) * $rs_pitch}
}
for {set k 0} {$k < $rs_segments - 1} {incr k} {
    set side [expr {$k % 2 == 0 ? -1 : 1}]
    set y1 [expr {$rs_y + $side * ($pad_low + 0.2)}]
    set y2 [expr {$rs_y + $side * ($pad_high - 0.2)}]
    rect metal1 [expr {[segment $k] - 0.125}] [expr {min($y1, $y2)}] [expr {[segment [expr {$k + 1}]] + 0.125}] [expr {max($y1, $y2)}]
}

set first [segment 0]
set pad_y [expr {$rs_y + ($pad_low + $pad_high) / 2.0}]
via via1 $first $pad_y
vwire metal2 $first $pad_y [expr {$vss_low - 1.1}]
via via2 $first [expr {$vss_low - 1.1}] 0.2 0.4
vwire metal3 $first [expr {$vss_low - 1.1}] $s_y 0.8
via via2 $first $s_y 0.2 0.4

set last [segment [expr {$rs_segments - 1}]]
rect metal1 [expr {$last - 0.125}] [expr {$rs_y + $pad_high - 0.2}] [expr {$last + 0.125}] [expr {$rs_y + $rs_ring}]
for {set k 4} {$k < $rs_segments} {incr k 5} {
    vwire metal1 [segment $k] [expr {$rs_y + $rs_ring}] $vss_low 1.0
}

# ------------------------------------------------------------------------------
# Capacitor and zero resistor
# ------------------------------------------------------------------------------
# The bottom plate (metal3) is vraw, reached by a metal3 tongue from its right
# end that crosses the vss strap into the vraw strap. The tongue stays right of
# the shunt so that vraw couples into neither g nor the device row. The top
# plate (metal4) is z. The resistor's two segments are joined at their lower
# ends, so a and z both leave at the top: a on metal3 from the a drop, z on
# metal4 up into the plate.

place $ca $ca_x $ca_y
set plate_x      [expr {$ca_w / 2.0 + 0.93}]
set plate_y      [expr {$ca_l / 2.0 + 0.2}]
set tongue_width 4.0
set plate_right  [expr {$ca_x + $plate_x}]
rect metal3 [expr {$plate_right - $tongue_width}] [expr {$ca_y + $plate_y - 0.1}] $plate_right [expr {$vraw_low + 1.0}]

place $rz $rz_x $rz_y
set rz_pad_low  [expr {$rz_segment / 2.0 - 0.055}]
set rz_pad_high [expr {$rz_segment / 2.0 + 2.05}]
set rz_left  [expr {$rz_x - $rs_pitch / 2.0}]
set rz_right [expr {$rz_x + $rs_pitch / 2.0}]
rect metal1 [expr {$rz_left - 0.125}] [expr {$rz_y - $rz_pad_high + 0.2}] [expr {$rz_right + 0.125}] [expr {$rz_y - $rz_pad_low - 0.2}]
set rz_pad_y [expr {$rz_y + ($rz_pad_low + $rz_pad_high) / 2.0}]
set a_low_y  [expr {$rz_pad_y - 2.5}]
set z_x      [expr {$rz_right + 2.6}]

via via1 $rz_left $rz_pad_y
vwire metal2 $rz_left $rz_pad_y $a_low_y
via via2 $rz_left $a_low_y 0.2 0.4
via via2 $a_drop_x $a_y 0.2 0.4
vwire metal3 $a_drop_x [expr {$a_y + 0.4}] [expr {$a_low_y - 0.4}] 0.8
hwire metal3 $a_low_y [expr {$a_drop_x - 0.4}] [expr {$rz_left + 0.4}] 0.8

via via1 $rz_right $rz_pad_y
hwire metal2 $rz_pad_y [expr {$rz_right - 0.16}] [expr {$z_x + 0.4}]
via via2 $z_x $rz_pad_y 0.2 0.4
via via3 $z_x $rz_pad_y 0.25 0.4
vwire metal4 $z_x [expr {$rz_pad_y - 0.4}] [expr {$ca_y - $ca_l / 2.0 + 1.0}] 0.8

# ------------------------------------------------------------------------------
# Sense capacitor
# ------------------------------------------------------------------------------
# The bottom plate (metal3) is vraw and runs into the vraw strap. The top
# plate (metal4) is s, reached on metal4 from a via stack on the s line.

place $cv $cv_x $cv_y
set cv_plate_x [expr {$cv_w / 2.0 + 0.93}]
set cv_plate_y [expr {$cv_l / 2.0 + 0.2}]
rect metal3 [expr {$cv_x - $cv_plate_x}] [expr {$vraw_high - 0.5}] [expr {$cv_x + $cv_plate_x}] [expr {$cv_y - $cv_plate_y + 0.1}]

via via2 $s_up_x $s_y 0.2 0.4
via via3 $s_up_x $s_y 0.25 0.4
vwire metal4 $s_up_x [expr {$s_y - 0.4}] [expr {$cv_y + 0.4}] 0.8
hwire metal4 $cv_y [expr {$s_up_x - 0.4}] [expr {$cv_x - $cv_w / 2.0 + 1.0}] 0.8

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

box values [expr {$right_edge - 2.0}]um ${vraw_low}um ${right_edge}um ${vraw_high}um
label vraw c metal3
box values [expr {$right_edge - 2.0}]um ${vss_low}um ${right_edge}um ${vss_high}um
label vss c metal1

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/limiter.gds
quit -noprompt
