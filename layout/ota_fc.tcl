# ============================================================================
# ota_fc.tcl  folded-cascode OTA layout
# ============================================================================

load ota_fc
cellname delete (UNNAMED)
units internal
snap internal
drc off

# Coordinates are in um from the symmetry axis at x = 0; the cell's lower-left
# corner is the origin of the drawn cell, so every x is shifted by the axis.
set axis 59.605

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc at {x y} {
    return [list [format %.3fum [expr {$x + $::axis}]] [format %.3fum $y]]
}

proc rect {layer x0 y0 x1 y1} {
    box {*}[at $x0 $y0] {*}[at $x1 $y1]
    paint $layer
}

proc via {kind x0 y0 x1 y1} {
    box {*}[at $x0 $y0] {*}[at $x1 $y1]
    sky130::${kind}_draw
}

# m1 to m2, or m1 to m3 when the stack reaches a trunk
proc stack {x y {top m2}} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$top eq "m3"} {
        via via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Devices are placed by the lower-left corner of their guard ring centre line.
proc device {name type x y w l nf args} {
    global dev
    set pitch [expr {$l + 0.29}]
    set width [expr {1.14 + $nf * $pitch}]
    set margin [expr {[string match *pfet* $type] ? 0.83 : 0.785}]
    box {*}[at $x $y] {*}[at $x $y]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
        guard 1 viagt 100 viagb 100 {*}$args
    set dev($name) [list [expr {$x + $width / 2.0}] [expr {$y + $w / 2.0 + $margin}] \
        $w $l $nf $pitch [string match *pfet* $type]]
    return [expr {$x + $width}]
}

proc ringtop {name} {
    lassign $::dev($name) cx cy w l nf pitch pmos
    return [expr {$cy + $w / 2.0 + ($pmos ? 0.83 : 0.785)}]
}

proc columns {name parity} {
    lassign $::dev($name) cx cy w l nf pitch
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} {
        if {$parity eq "all" || $j % 2 == ($parity eq "odd")} {
            lappend xs [expr {$cx + ($j - $nf / 2.0) * $pitch}]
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

# Gate contact row above or below the fingers, joined on m1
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

# Gates of two devices joined by a metal2 bus between y0 and y1
proc gatebus {first second side y0 y1} {
    foreach name [list $first $second] {
        set y [gatebar $name $name $side]
        set cx [lindex $::dev($name) 0]
        stack $cx $y
        rect m2 [expr {$cx - 0.25}] [expr {min($y, $y0)}] [expr {$cx + 0.25}] [expr {max($y, $y1)}]
    }
    rect m2 [expr {[lindex $::dev($first) 0] - 0.25}] $y0 [expr {[lindex $::dev($second) 0] + 0.25}] $y1
}

# Dummies short gate, source and drain to their guard ring.
proc dummy {name} {
    lassign $::dev($name) cx cy w l nf pitch pmos
    set half [expr {(1.14 + $nf * $pitch) / 2.0}]
    rect m1 [expr {$cx - $half}] [expr {2 * $cy - [ringtop $name]}] [expr {$cx + $half}] [ringtop $name]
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

proc trunk {x width y0 y1} {
    rect m3 [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# Trunk to strap
proc drop {x y0 y1} {
    via via2 [expr {$x - 0.3}] [expr {$y0 + 0.1}] [expr {$x + 0.3}] [expr {$y1 - 0.1}]
}

proc pin {name number x0 y0 x1 y1} {
    rect m2 $x0 $y0 $x1 $y1
    label $name FreeSans 0.5um 0 0 0 c m2
    port make $number
}

# Net names sit on a source or drain column clear of its via1
proc netlabel {name x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.15}] [expr {$x + 0.115}] [expr {$y + 0.15}]
    label $name FreeSans 0.3um 0 0 0 c m1
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Fingers are 40 to 60 um long, so that the extraction, which keeps every
# finger as a device of its own, holds about a quarter of the devices that
# 10 to 20 um fingers would give. Every gate is a bias or a slow input, and
# a 60 um poly finger contacted at one end adds under 1 kohm, which no
# figure of the OTA feels at 10 MHz.

# Row bottoms (guard ring centre lines), top of cell
set row_sink  5.0
set row_casp  64.5
set row_src   134.2
set row_in    199.2
set top       254.7

# Trunk centres on metal3
set x_out     30.0
set x_fold    19.0
set x_vbn    -17.0
set x_vbp    -13.5
set x_vcn    -10.0
set x_vcp     -6.5
set x_vdd     -2.0
set x_vss      3.0
set x_cmc      5.0
set x_inn     -4.0
set x_inp      0.3

# ----------------------------------------------------------------------------
# Sinks and NMOS cascodes
# ----------------------------------------------------------------------------

set x [device xmcnp nfet_01v8 -15.01 $row_sink 40 1 2]
set x [device xdsl  nfet_01v8 [expr {$x + 1.0}] $row_sink 50 2 1]
# Abutted sink units would put their ring mcon rows under 0.19 um apart, so
# they are drawn without ring vias and take vss through the dummies' rings.
set x [device xsk1  nfet_01v8 $x $row_sink 50 2 1 viagt 0 viagb 0]
set x [device xsk2  nfet_01v8 $x $row_sink 50 2 1 viagt 0 viagb 0]
set x [device xsk3  nfet_01v8 $x $row_sink 50 2 1 viagt 0 viagb 0]
set x [device xsk4  nfet_01v8 $x $row_sink 50 2 1 viagt 0 viagb 0]
set x [device xdsr  nfet_01v8 $x $row_sink 50 2 1]
set x [device xmcnn nfet_01v8 [expr {$x + 1.0}] $row_sink 40 1 2]

# ----------------------------------------------------------------------------
# PMOS cascodes
# ----------------------------------------------------------------------------

set x [device xmcpp pfet_01v8 -8.88 $row_casp 60 1 6]
set x [device xmcpn pfet_01v8 $x $row_casp 60 1 6]

# ----------------------------------------------------------------------------
# Folding sources, ABBA ABBA
# ----------------------------------------------------------------------------

set x [device xdpl pfet_01v8 -26.31 $row_src 60 2 1]
foreach name {xsa1 xsb1 xsb2 xsa2 xsa3 xsb3 xsb4 xsa4} {
    set x [device $name pfet_01v8 $x $row_src 60 2 2]
}
set x [device xdpr pfet_01v8 $x $row_src 60 2 1]

# ----------------------------------------------------------------------------
# Tail halves and input quad, ABBA
# ----------------------------------------------------------------------------

set x [device xtl  nfet_01v8     -15.59 $row_in 50 2 2]
set x [device xdil nfet_01v8_lvt $x $row_in 50 1 1]
set x [device xqa1 nfet_01v8_lvt $x $row_in 50 1 2]
set x [device xqb1 nfet_01v8_lvt $x $row_in 50 1 2]
set x [device xqb2 nfet_01v8_lvt $x $row_in 50 1 2]
set x [device xqa2 nfet_01v8_lvt $x $row_in 50 1 2]
set x [device xdir nfet_01v8_lvt $x $row_in 50 1 1]
set x [device xtr  nfet_01v8     $x $row_in 50 2 2]

# ----------------------------------------------------------------------------
# Compensation capacitors
# ----------------------------------------------------------------------------

# The outp capacitor is flipped so that both bottom-plate strips face outwards.
box {*}[at -58.06 19.0] {*}[at -58.06 19.0]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xccp w 24 l 22
select cell xccp
sideways
select clear
box {*}[at 32.2 19.0] {*}[at 32.2 19.0]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xccn w 24 l 22

# Top plates to the output trunks, bottom plates down to the sink row's rail
foreach side {-1 1} {
    set xo [expr {$side * $x_out}]
    rect m4 [expr {$side * 29.4}] 26.0 [expr {$side * 32.9}] 28.0
    via via3 [expr {$xo - 0.3}] 26.3 [expr {$xo + 0.3}] 27.7

    rect m3 [expr {$side * 43.1}] 4.385 [expr {$side * 45.1}] 19.3
    stack [expr {$side * 44.1}] 4.75 m3
}

# ----------------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------------

foreach name {xdsl xdsr xdpl xdpr xdil xdir} {
    dummy $name
}

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

# Guard ring m1 is 0.23 um; each rail widens it outwards to carry via stacks.
proc rail {x y side} {
    if {$side eq "bottom"} {
        rect m1 -$x [expr {$y - 0.615}] $x [expr {$y + 0.115}]
        return [expr {$y - 0.25}]
    }
    rect m1 -$x [expr {$y - 0.115}] $x [expr {$y + 0.5}]
    return [expr {$y + 0.19}]
}

set r4b [rail 45.1 $row_sink bottom]
set r3b [rail 8.88 $row_casp bottom]
set r3t [rail 8.88 [ringtop xmcpp] top]
set r2b [rail 26.31 $row_src bottom]
set r2t [rail 26.31 [ringtop xsa1] top]
set r1b [rail 15.59 $row_in bottom]
set r1t [rail 15.59 [ringtop xqa1] top]

foreach y [list $r4b $r1b $r1t] {
    stack $x_vss $y m3
}
foreach y [list $r3b $r3t $r2b $r2t] {
    stack $x_vdd $y m3
}

# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------
# Each row's straps cross the middle of its shortest fingers.

# Sink row: vss, sinkp, sinkn
strap 20.0 22.0 {xsk1 even xsk2 even xsk3 odd xsk4 odd}
strap 24.0 26.0 {xmcnp even xsk1 odd xsk4 even}
strap 24.0 26.0 {xmcnn odd} $x_out
strap 28.0 30.0 {xmcnn even xsk2 odd xsk3 even}
strap 28.0 30.0 {xmcnp odd} -$x_out
drop $x_vss 20.0 22.0
drop $x_out 24.0 26.0
drop -$x_out 28.0 30.0

# Cascode row: folds, outputs
strap 90.0 92.0 {xmcpp odd} -$x_fold
strap 90.0 92.0 {xmcpn odd} $x_fold
strap 97.0 99.0 {xmcpp even} [expr {-$x_out - 0.5}]
strap 97.0 99.0 {xmcpn even} [expr {$x_out + 0.5}]
foreach side {-1 1} {
    drop [expr {$side * $x_fold}] 90.0 92.0
    drop [expr {$side * $x_out}] 97.0 99.0
}

# Source row: vdd, foldp, foldn
strap 158.0 160.0 {xsa1 even xsb1 even xsb2 even xsa2 even xsa3 even xsb3 even xsb4 even xsa4 even}
strap 163.0 165.0 {xsa1 odd xsa2 odd xsa3 odd xsa4 odd}
strap 168.0 170.0 {xsb1 odd xsb2 odd xsb3 odd xsb4 odd} \
    [list [lindex [columns xsa1 odd] 0] [lindex [columns xsa4 odd] end]]
drop $x_vdd 158.0 160.0
drop -$x_fold 163.0 165.0
drop $x_fold 168.0 170.0

# Input row: vss, tail, folds
strap 218.4 220.0 {xtl even xtr even}
strap 221.0 222.6 {xtl odd xqa1 even xqb1 even xqb2 even xqa2 even xtr odd}
strap 223.6 225.2 {xqa1 odd xqa2 odd} -$x_fold
strap 226.2 227.8 {xqb1 odd xqb2 odd} [list [lindex [columns xqa1 odd] 0] $x_fold]
drop $x_vss 218.4 220.0
drop -$x_fold 223.6 225.2
drop $x_fold 226.2 227.8

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

# vcn over the NMOS cascodes
gatebus xmcnp xmcnn top 60.5 61.3
drop $x_vcn 60.5 61.3

# cmc under the sinks, out to the right edge
set y [gatebar xsk1 xsk4 bottom]
stack $x_cmc $y
rect m2 [expr {$x_cmc - 0.25}] 2.5 [expr {$x_cmc + 0.25}] [expr {$y + 0.18}]
rect m2 [expr {$x_cmc - 0.25}] 2.5 $axis 3.3

# vcp and vbp from their trunks
set y_vcp [gatebar xmcpp xmcpn bottom]
stack $x_vcp $y_vcp m3
set y_vbp [gatebar xsa1 xsa4 bottom]
stack $x_vbp $y_vbp m3

# vbn under the input row
gatebus xtl xtr bottom 196.8 197.6
rect m2 [expr {$x_vbn - 0.4}] 196.8 [lindex $dev(xtl) 0] 197.6
drop $x_vbn 196.8 197.6

# Inputs over the quad
gatebus xqa1 xqa2 top 251.8 252.6
rect m2 [expr {$x_inn - 0.5}] 251.8 [expr {$x_inn + 0.5}] 253.2
set y_inp [gatebar xqb1 xqb2 top]
stack $x_inp $y_inp m3

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------

trunk -$x_out  1.2 20.0  $top
trunk $x_out   1.2 20.0  $top
trunk -$x_fold 1.2 90.0  225.2
trunk $x_fold  1.2 90.0  227.8
trunk $x_vbn   0.8 0     197.6
trunk $x_vbp   0.8 0     [expr {$y_vbp + 0.2}]
trunk $x_vcn   0.8 0     61.3
trunk $x_vcp   0.8 0     [expr {$y_vcp + 0.2}]
trunk $x_vdd   3.0 0     [expr {$r2t + 0.2}]
trunk $x_vss   3.0 0     [expr {$r1t + 0.2}]
trunk $x_inp   0.8 [expr {$y_inp - 0.2}] $top

# ----------------------------------------------------------------------------
# Inner net names
# ----------------------------------------------------------------------------

netlabel tail  [lindex [columns xqb1 even] 0] 220.55
netlabel foldp [lindex [columns xqa1 odd] 0]  223.15
netlabel foldn [lindex [columns xqb1 odd] 0]  225.75
netlabel sinkp [lindex [columns xsk1 odd] 0]  23.5
netlabel sinkn [lindex [columns xsk2 odd] 0]  27.5

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set pin_top [expr {$top - 1.5}]
foreach {x_pin name number} [list -$x_out outp 3 $x_inn inn 2 $x_inp inp 1 $x_out outn 4] {
    if {$name ne "inn"} {
        via via2 [expr {$x_pin - 0.2}] [expr {$pin_top + 0.3}] [expr {$x_pin + 0.2}] [expr {$top - 0.3}]
    }
    pin $name $number [expr {$x_pin - 0.75}] $pin_top [expr {$x_pin + 0.75}] $top
}

pin cmc 5 [expr {$axis - 1.5}] 2.15 $axis 3.65

foreach {x_pin width name number} [list \
        $x_vbn 1.5 vbn 6   $x_vbp 1.5 vbp 7   $x_vcn 1.5 vcn 8 \
        $x_vcp 1.5 vcp 9   $x_vdd 3.0 vdd 10  $x_vss 3.0 vss 11] {
    set half [expr {$width / 2.0}]
    via via2 [expr {$x_pin - $half + 0.55}] 0.3 [expr {$x_pin + $half - 0.55}] 1.2
    pin $name $number [expr {$x_pin - $half}] 0 [expr {$x_pin + $half}] 1.5
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

save ota_fc
writeall force
gds write ota_fc.gds
quit -noprompt
