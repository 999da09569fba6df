# ============================================================================
# bias.tcl  constant-gm bias layout
# ============================================================================

# The first stage's bias1 is drawn by this script with three fingers in
# each device of the vcp leg.
if {![info exists cell]} {set cell bias}
if {![info exists vcp_nf]} {set vcp_nf 1}

load $cell
cellname delete (UNNAMED)
units internal
snap internal
drc off

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc at {x y} {
    return [list [format %.3fum $x] [format %.3fum $y]]
}

proc rect {layer x0 y0 x1 y1} {
    box {*}[at $x0 $y0] {*}[at $x1 $y1]
    paint $layer
}

proc via {kind x0 y0 x1 y1} {
    box {*}[at $x0 $y0] {*}[at $x1 $y1]
    sky130::${kind}_draw
}

# m1 to m2, or on to m3
proc stack {x y {top m2}} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$top eq "m3"} {
        via via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Devices are placed by the lower-left corner of their guard ring centre
# line. The generator keeps a gate contact on one side only here, and the
# diffusion sits 0.475 um from the ring on the side without one. Only the
# bottom side of a ring gets metal1, which the rail below joins, because
# the metal1 of abutted ring tops would stand 0.05 um apart.
proc device {name type x y w l nf args} {
    global dev
    set options [dict merge {botc 1 topc 1} $args]
    set pitch [expr {$l + 0.29}]
    set width [expr {1.14 + $nf * $pitch}]
    set pmos [string match *pfet* $type]
    set contacted [expr {$pmos ? 0.835 : 0.785}]
    set below [expr {[dict get $options botc] ? $contacted : 0.475}]
    set above [expr {[dict get $options topc] ? $contacted : 0.475}]
    box {*}[at $x $y] {*}[at $x $y]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
        guard 1 viagt 0 viagb 100 {*}$args
    set dev($name) [list [expr {$x + $width / 2.0}] [expr {$y + $below + $w / 2.0}] \
        $w $l $nf $pitch $pmos $y [expr {$y + $below + $w + $above}]]
    return [expr {$x + $width}]
}

proc column {name j} {
    lassign $::dev($name) cx cy w l nf pitch
    return [expr {$cx + ($j - $nf / 2.0) * $pitch}]
}

proc columns {name parity} {
    set nf [lindex $::dev($name) 4]
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j % 2 == ($parity eq "odd")} {
            lappend xs [column $name $j]
        }
    }
    return $xs
}

# Source and drain columns reach a metal2 strap through via1.
proc taps {name parity y0 y1} {
    foreach x [columns $name $parity] {
        via via1 [expr {$x - 0.13}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.05}]
    }
}

# Metal2 strap over a row, tapped on the given columns, reaching any trunk x
proc strap {y0 y1 taplist {reach {}}} {
    set xs $reach
    foreach {name parity} $taplist {
        lappend xs {*}[columns $name $parity]
        taps $name $parity $y0 $y1
    }
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect m2 $lo $y0 $hi $y1
}

# Gate contact row above or below the finger
proc gate {name side} {
    lassign $::dev($name) cx cy w l nf pitch pmos
    set reach [expr {($nf / 2.0 - 0.5) * $pitch + $l / 2.0 - 0.02}]
    set near [expr {$w / 2.0 + ($pmos ? 0.205 : 0.16)}]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y0 [expr {$cy + $sign * $near}]
    set y1 [expr {$cy + $sign * ($near + 0.23)}]
    return [list [expr {$cx - $reach}] [expr {min($y0, $y1)}] [expr {$cx + $reach}] [expr {max($y0, $y1)}]]
}

proc gatebar {first last side} {
    lassign [gate $first $side] x0 y0
    lassign [gate $last $side] - - x1 y1
    rect m1 $x0 $y0 $x1 $y1
    return [expr {($y0 + $y1) / 2.0}]
}

proc gatemid {name side} {
    lassign [gate $name $side] x0 y0 x1 y1
    return [expr {($y0 + $y1) / 2.0}]
}

# Diode connection: a column joined on m1 to the bottom gate contact
proc diode {name j} {
    lassign $::dev($name) cx cy w
    lassign [gate $name bottom] x0 y0 x1 y1
    set x [column $name $j]
    set inner [expr {$x < $cx ? $x0 + 0.2 : $x1 - 0.2}]
    rect m1 [expr {min($inner, $x - 0.115)}] $y0 [expr {max($inner, $x + 0.115)}] \
        [expr {$cy - $w / 2.0 + 0.2}]
}

# A column run down on m1 to the rail on its guard ring
proc to_rail {name j} {
    lassign $::dev($name) cx cy w l nf pitch pmos y
    set x [column $name $j]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$cy - $w / 2.0 + 0.2}]
}

# Columns of neighbouring devices joined on m1 across their shared ring
proc bridge {first j second k y0 y1} {
    rect m1 [expr {[column $first $j] - 0.115}] $y0 [expr {[column $second $k] + 0.115}] $y1
}

proc trunk {x width y0 y1} {
    rect m3 [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# Trunk to strap
proc drop {x y0 y1} {
    via via2 [expr {$x - 0.15}] [expr {$y0 + 0.1}] [expr {$x + 0.15}] [expr {$y1 - 0.1}]
}

proc netlabel {name layer x y} {
    box {*}[at $x $y] {*}[at $x $y]
    label $name FreeSans 0.3um 0 0 0 c $layer
}

proc pin {name number x width} {
    rect m3 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] 1.5
    label $name FreeSans 0.3um 0 0 0 c m3
    port make $number
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# NMOS row at the bottom: resistor, the vcp mirror and the K = 4 quad with
# the reference in its centre, the vcn leg, the start-up pair. PMOS row
# above: the mirror with the diode XMP2 in the middle, the vcp leg, the
# start-up stack. Trunks on metal3 run up the right side.

set row_n  3.0
set row_p  28.0

# Rings of unequal height stand 0.5 um apart, because their contact rows
# would not line up where they overlapped.
set apart  0.5

# Two segments of 5.68 um with their heads match the single 8.6 um by
# 1 um resistor that the bias current was set with.
set r_length 5.68
set r_half   [expr {$r_length / 2.0 + 2.645}]

# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------
# Four segments in one ring: the outer two are dummies, the inner two are
# XR1A and XR1B in series.

set x_res 0.5
box {*}[at $x_res $row_n] {*}[at $x_res $row_n]
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xr1 l $r_length nx 4 \
    guard 1 viagt 100 viagb 100
set res_cx [expr {$x_res + 4.105}]
set res_cy [expr {$row_n + $r_half}]
set res_top [expr {$row_n + 2 * $r_half}]

proc segment {index} {
    return [expr {$::res_cx + ($index - 1.5) * 1.89}]
}
proc head {index side} {
    set x [segment $index]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y0 [expr {$::res_cy + $sign * ($::r_length / 2.0 - 0.055)}]
    set y1 [expr {$::res_cy + $sign * ($::r_length / 2.0 + 2.05)}]
    return [list [expr {$x - 0.655}] [expr {min($y0, $y1)}] [expr {$x + 0.655}] [expr {max($y0, $y1)}]]
}

# Dummy heads and the vss end of XR1B tie to the ring rails.
foreach {index side} {0 top 0 bottom 3 top 3 bottom 2 bottom} {
    lassign [head $index $side] x0 y0 x1 y1
    set x [segment $index]
    if {$side eq "top"} {
        rect m1 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $res_top
    } else {
        rect m1 [expr {$x - 0.4}] $row_n [expr {$x + 0.4}] $y0
    }
}

# XR1A and XR1B joined at the top
lassign [head 1 top] x0 y0
lassign [head 2 top] - - x1 y1
rect m1 $x0 [expr {$y0 + 0.5}] $x1 [expr {$y1 - 0.5}]
netlabel rmid m1 [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]

# ----------------------------------------------------------------------------
# NMOS row
# ----------------------------------------------------------------------------
# The mirror devices take their gate from below, so their tops stay clear.
# The small devices take it from above and run their sources down to the
# vss rail.

set mirror {botc 1 topc 0}
set small  {botc 0 topc 1}

set x [expr {$x_res + 8.21 + $apart}]
set x [device xmncp nfet_01v8 $x $row_n 20 2 $vcp_nf {*}$mirror]
foreach name {xmn2a xmn2b xmn1 xmn2c xmn2d} {
    set x [device $name nfet_01v8 $x $row_n 20 2 1 {*}$mirror]
}
# More fingers in the vcp leg lengthen XMCP1 and XMCP2 in the PMOS row, so
# the rest of the NMOS row moves by as much and the start-up stack keeps
# its place under the st riser.
set shift [expr {($vcp_nf - 1) * ((1 + 0.29) + (2 + 0.29))}]
set x [device xmcn1 nfet_01v8 [expr {$x + 1.0 + $shift}] $row_n 16 1 1 {*}$mirror]
set x [device xmcn2 nfet_01v8 [expr {$x + $apart}] $row_n 3 2 1 {*}$small]
set x [device xms1  nfet_01v8 [expr {$x + 1.0}] $row_n 2 1 1 {*}$small]
set x [device xms2  nfet_01v8 [expr {$x + $apart}] $row_n 1 1 1 {*}$small]

# Trunks: vbp, st and vbn rise over the start-up pair, the rest stand to
# its right.
set x_vbp  [column xms1 1]
set x_vbn  [lindex $dev(xms2) 0]
set x_st   [expr {($x_vbp + $x_vbn) / 2.0}]
set x_vcn  [expr {$x + 1.2}]
set x_vcp  [expr {$x + 2.4}]
set x_vdd  [expr {$x + 4.0}]
set x_vss  [expr {$x + 5.8}]

# ----------------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------------

set x [device xmp1  pfet_01v8 [expr {[lindex $dev(xmn1) 0] - 5.145}] $row_p 48 2 1 {*}$mirror]
set x_pmos [expr {$x - 3.43}]
set x [device xmp2  pfet_01v8 $x $row_p 48 2 1 {*}$mirror]
set x [device xmpcn pfet_01v8 $x $row_p 48 2 1 {*}$mirror]
set x [device xmcp1 pfet_01v8 [expr {$x + 1.0}] $row_p 36 1 $vcp_nf {*}$mirror]
set x_cascode $x
set x [device xmcp2 pfet_01v8 [expr {$x + $apart}] $row_p 17.3 2 $vcp_nf {*}$mirror]
# The stack stands where the drain of XMS3B lies under the st riser.
set x [device xms3a pfet_01v8 [expr {$x_st - 1.145 - 5.145}] $row_p 0.42 2 1 {*}$small]
set x [device xms3b pfet_01v8 $x $row_p 0.42 2 1 {*}$small]

# One well over the whole row keeps every PMOS as far from its edge.
rect nwell [expr {$x_pmos - 1.5}] [expr {$row_p - 1.5}] [expr {$x_cascode + 1.5}] \
    [expr {[lindex $dev(xmp1) 8] + 1.5}]
rect nwell [expr {$x_pmos - 1.5}] [expr {$row_p - 1.5}] [expr {$x + 1.5}] \
    [expr {[lindex $dev(xmcp2) 8] + 1.5}]

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

rect m1 $x_res [expr {$row_n - 0.615}] [expr {$x_vss + 0.6}] [expr {$row_n + 0.115}]
stack $x_vss [expr {$row_n - 0.25}] m3

rect m1 $x_pmos [expr {$row_p - 0.615}] [expr {$x_vdd + 0.6}] [expr {$row_p + 0.115}]
stack $x_vdd [expr {$row_p - 0.25}] m3

# ----------------------------------------------------------------------------
# NMOS straps and local wiring
# ----------------------------------------------------------------------------

# rs from the bottom head of XR1A
set y0 [expr {$row_n + 1.2}]
set y1 [expr {$row_n + 2.2}]
strap $y0 $y1 {xmn2a even xmn2b even xmn2c even xmn2d even} [segment 1]
via via1 [expr {[segment 1] - 0.13}] [expr {$y0 + 0.05}] [expr {[segment 1] + 0.13}] [expr {$y1 - 0.05}]
netlabel rs m2 [column xmncp 1] [expr {($y0 + $y1) / 2.0}]

set y [expr {$row_n + 5.0}]
strap $y [expr {$y + 1.0}] {xmn2a odd xmn2b odd xmn2c odd xmn2d odd} $x_vbp
drop $x_vbp $y [expr {$y + 1.0}]

set y [expr {$row_n + 7.5}]
strap $y [expr {$y + 1.0}] {xmncp even xmn1 even} $x_vss
drop $x_vss $y [expr {$y + 1.0}]
set y_vss_top [expr {$y + 1.0}]

set y [expr {$row_n + 10.0}]
strap $y [expr {$y + 1.0}] {xmn1 odd} $x_vbn
drop $x_vbn $y [expr {$y + 1.0}]

set y [expr {$row_n + 12.5}]
strap $y [expr {$y + 1.0}] {xmncp odd} $x_vcp
drop $x_vcp $y [expr {$y + 1.0}]

set y [expr {$row_n + 14.5}]
strap $y [expr {$y + 1.0}] {xmcn1 even} $x_vcn
drop $x_vcn $y [expr {$y + 1.0}]

# vbn gates, XMN1 and XMCN1 as diodes
gatebar xmncp xmn2d bottom
diode xmn1 1
diode xmcn1 0

# ncx
bridge xmcn1 1 xmcn2 0 [expr {$row_n + 1.5}] [expr {$row_n + 2.5}]
netlabel ncx m1 [column xmcn2 0] [expr {$row_n + 2.0}]

# XMCN2 gate to the vcn column of XMCN1 on m2
set y [gatemid xmcn2 top]
stack [lindex $dev(xmcn2) 0] $y
stack [column xmcn1 0] $y
rect m2 [expr {[column xmcn1 0] - 0.2}] [expr {$y - 0.18}] [expr {[lindex $dev(xmcn2) 0] + 0.2}] [expr {$y + 0.18}]

# Sources of the small devices to the vss rail
to_rail xmcn2 1
to_rail xms1 0
to_rail xms2 1

# XMS1 drain onto the vbp trunk, XMS2 gate onto the vbn trunk
stack [column xms1 1] [expr {$row_n + 1.6}] m3
set y [gatemid xms2 top]
stack $x_vbn $y m3

# st from the XMS2 drain to the XMS1 gate and the riser
set y [gatemid xms1 top]
set x_drain [column xms2 0]
stack $x_drain [expr {$row_n + 1.285}]
stack [lindex $dev(xms1) 0] $y
rect m2 [expr {$x_drain - 0.16}] [expr {$row_n + 1.105}] [expr {$x_drain + 0.16}] [expr {$y + 0.18}]
rect m2 [expr {[lindex $dev(xms1) 0] - 0.2}] [expr {$y - 0.18}] [expr {$x_drain + 0.16}] [expr {$y + 0.18}]
via via2 [expr {$x_st - 0.15}] [expr {$y - 0.15}] [expr {$x_st + 0.15}] [expr {$y + 0.15}]
netlabel st m2 $x_drain [expr {$row_n + 2.2}]
set y_st_low [expr {$y - 0.2}]

# ----------------------------------------------------------------------------
# PMOS straps and local wiring
# ----------------------------------------------------------------------------

set y [expr {$row_p + 3.0}]
strap $y [expr {$y + 1.0}] {xmp1 even xmp2 even xmpcn even xmcp2 odd} $x_vdd
drop $x_vdd $y [expr {$y + 1.0}]
set y_vdd_top [expr {$y + 1.0}]

set y [expr {$row_p + 5.5}]
strap $y [expr {$y + 1.0}] {xmp1 odd} $x_vbn
drop $x_vbn $y [expr {$y + 1.0}]
set y_vbn_top [expr {$y + 1.0}]

set y [expr {$row_p + 8.0}]
strap $y [expr {$y + 1.0}] {xmpcn odd} $x_vcn
drop $x_vcn $y [expr {$y + 1.0}]
set y_vcn_top [expr {$y + 1.0}]

set y [expr {$row_p + 10.5}]
strap $y [expr {$y + 1.0}] {xmp2 odd} $x_vbp
drop $x_vbp $y [expr {$y + 1.0}]
set y_vbp_top [expr {$y + 1.0}]

set y [expr {$row_p + 13.0}]
strap $y [expr {$y + 1.0}] {xmcp1 even} $x_vcp
drop $x_vcp $y [expr {$y + 1.0}]
set y_vcp_top [expr {$y + 1.0}]

# vbp and vcp gates, XMP2 and XMCP1 as diodes
gatebar xmp1 xmpcn bottom
diode xmp2 1
gatebar xmcp1 xmcp2 bottom
diode xmcp1 0

# pcx
bridge xmcp1 $vcp_nf xmcp2 0 [expr {$row_p + 15.5}] [expr {$row_p + 16.0}]
netlabel pcx m1 [column xmcp2 0] [expr {$row_p + 15.75}]
if {$vcp_nf > 1} {
    strap [expr {$row_p + 16.5}] [expr {$row_p + 17.5}] {xmcp1 odd xmcp2 even}
}

# Start-up stack: vdd source to the rail, stx across the ring, gates on
# a vcn bar out to its trunk, st drain onto the riser
to_rail xms3a 0
lassign $dev(xms3a) - cy w
bridge xms3a 1 xms3b 0 [expr {$cy - $w / 2.0}] [expr {$cy + $w / 2.0}]
netlabel stx m1 [expr {([column xms3a 1] + [column xms3b 0]) / 2.0}] $cy
lassign [gate xms3a top] x0 y0
lassign [gate xms3b top] - - - y1
rect m1 $x0 $y0 [expr {$x_vcn + 0.3}] $y1
stack $x_vcn [expr {($y0 + $y1) / 2.0}] m3
stack [column xms3b 1] $cy m3
set y_st_high [expr {$cy + 0.2}]

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------

trunk $x_vbp 0.4 0 $y_vbp_top
trunk $x_st  0.4 $y_st_low $y_st_high
trunk $x_vbn 0.4 0 $y_vbn_top
trunk $x_vcn 0.6 0 $y_vcn_top
trunk $x_vcp 0.6 0 $y_vcp_top
trunk $x_vdd 1.2 0 $y_vdd_top
trunk $x_vss 1.2 0 $y_vss_top

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vbn 1 $x_vbn 0.4
pin vbp 2 $x_vbp 0.4
pin vcn 3 $x_vcn 0.6
pin vcp 4 $x_vcp 0.6
pin vdd 5 $x_vdd 1.2
pin vss 6 $x_vss 1.2

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "$cell bbox [lmap value [box values] {expr {$value * 0.005}}] um"
save $cell
writeall force
gds write $cell.gds
quit -noprompt
