# ============================================================================
# sw1.tcl  stage 1 sampling and DAC switches layout
# ============================================================================

# The second stage's script sets its own cell, floorplan, devices,
# connectors and ports, then runs this one.
if {![info exists cell]} {
    set cell sw1
    set axis 50.6

    # Floorplan
    # From the bottom: logic inputs, the clock buffers and DAC gating, their
    # outputs and the clocks, the switches, and the switch nets. Every clock
    # stays below the switch row, and a vss track lies between the clocks and
    # the switches. The summing nodes and top plates run along the top, above
    # a vss track of their own, so they meet a clock only inside a switch.

    set lower_levels {
        p1 p1d p2 p2d d vss vdd p1b p1db p2b p2db db dt p2dt
    }
    set middle_levels {
        vdd vss {gas gbs gcs gds} dt db p2dt p2db {gpp gpn} {gnp gnn}
        p1dt p1db p2t p2b p1t p1b vss_shield
    }
    set upper_levels {
        vrefn vrefp {vinp vinn} vcm {cbp cbn} vss_shield {ctp ctn} {sump sumn}
    }

    # Clock buffers and DAC gating
    # Each inverter has its PMOS left of the axis and its NMOS at the mirror
    # place, so that its output reaches both sides of a clock track alike. The
    # gates of the p plates sit left and those of the n plates right.

    set buffers {}
    foreach {stage input output pw nw} {
        B4B p2db p2dt 2 1
        B4A p2d  p2db 2 1
        B3B p2b  p2t  4 2
        B3A p2   p2b  4 2
        B2B p1db p1dt 4 2
        B2A p1d  p1db 4 2
        B1B p1b  p1t  4 2
        B1A p1   p1b  4 2
        D2  db   dt   2 1
        D1  d    db   1 0.5
    } {
        lappend buffers [list dev 0.15 \
            [list pfet_01v8 $pw XM${stage}P vdd $input $output] \
            [list nfet_01v8 $nw XM${stage}N vss $input $output]]
    }

    set gating {
        {tie vdd vdd}
        {dev 0.15 {pfet_01v8 2 XMGA1P vdd dt gpp}    {pfet_01v8 2 XMGB1P vdd db gpn}}
        {dev 0.15 {pfet_01v8 2 XMGA2P gpp p2dt vdd}  {pfet_01v8 2 XMGB2P gpn p2dt vdd}}
        {dev 0.15 {pfet_01v8 2 XMGC1P vdd dt gcs}    {pfet_01v8 2 XMGD1P vdd db gds}}
        {dev 0.15 {pfet_01v8 2 XMGC2P gcs p2db gnp}  {pfet_01v8 2 XMGD2P gds p2db gnn}}
        {gap 1.5}
        {tie vss vss}
        {dev 0.15 {nfet_01v8 2 XMGA1N gpp dt gas}    {nfet_01v8 2 XMGB1N gpn db gbs}}
        {dev 0.15 {nfet_01v8 2 XMGA2N gas p2dt vss}  {nfet_01v8 2 XMGB2N gbs p2dt vss}}
        {dev 0.15 {nfet_01v8 1 XMGC1N vss dt gnp}    {nfet_01v8 1 XMGD1N vss db gnn}}
        {dev 0.15 {nfet_01v8 1 XMGC2N gnp p2db vss}  {nfet_01v8 1 XMGD2N gnn p2db vss}}
        {gap 1.5}
        {tie vdd vss}
    }

    set logic [concat $gating $buffers]

    # Switches
    # One finger a device, because Magic extracts every finger as a device of
    # its own. The two strips of a 24 um PMOS, contacted at their tops, add
    # about 9 ohm to its path, and its gate, contacted at its foot, a time
    # constant near 0.1 ns, the same on both sides.
    #
    # No input strip stands beside a top-plate or summing-node strip, because
    # the input still moves in p2, when the top plates are on the summing nodes,
    # and that coupling lands in the integrator. The top-plate switch to vcm
    # turns its vcm strip toward the input switch, and the NMOS input switch
    # leads its group, so the input track crosses no top-plate or summing-node
    # riser.

    set switches {
        {tie vdd vdd}
        {dev 0.35 {pfet_01v8_lvt 24 XMTSPP sump p2b ctp}   {pfet_01v8_lvt 24 XMTSNP sumn p2b ctn}}
        {dev 0.35 {pfet_01v8_lvt 24 XMTCPP ctp p1b vcm}    {pfet_01v8_lvt 24 XMTCNP ctn p1b vcm}}
        {dev 0.35 {pfet_01v8_lvt 24 XMIPP vinp p1db cbp}   {pfet_01v8_lvt 24 XMINP vinn p1db cbn}}
        {dev 0.15 {pfet_01v8 14 XMRPP vrefp gpp cbp}       {pfet_01v8 14 XMRNP vrefp gpn cbn}}
        {gap 1.5}
        {tie vss vss}
        {dev 0.42 {nfet_01v8_lvt 8 XMIPN vinp p1dt cbp}    {nfet_01v8_lvt 8 XMINN vinn p1dt cbn}}
        {dev 0.42 {nfet_01v8_lvt 8 XMTCPN vcm p1t ctp}     {nfet_01v8_lvt 8 XMTCNN vcm p1t ctn}}
        {dev 0.42 {nfet_01v8_lvt 8 XMTSPN ctp p2t sump}    {nfet_01v8_lvt 8 XMTSNN ctn p2t sumn}}
        {dev 0.15 {nfet_01v8 5 XMRPN vrefn gnp cbp}        {nfet_01v8 5 XMRNN vrefn gnn cbn}}
    }

    # Clock nets that rise from the lower band to the middle one
    set connected {vdd vss p1b p1db p2b p2db db dt p2dt}

    # Ports in the schematic's order
    set ports {
        upper vinp upper vinn upper vcm upper vrefp upper vrefn
        lower d lower p1 lower p1d lower p2 lower p2d
        upper cbp upper cbn upper ctp upper ctn upper sump upper sumn
        lower vdd lower vss
    }
}

load $cell
cellname delete (UNNAMED)
drc off
# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates are in um about the mirror axis x = 0 and shifted right by
# axis, which puts the cell's left edge at the origin, and are snapped to
# the 5 nm grid. The p side lies left of the axis.

proc grid {v} { return [expr {round($v * 200) / 200.0}]um }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2) + $::axis}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2) + $::axis}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# via1 on a drain or source strip, tall; on a gate or rail, wide
proc via1_tall {x y} {
    centred m1 $x $y 0.37 0.43
    centred m2 $x $y 0.37 0.43
    centred via1 $x $y 0.26 0.26
}

proc via1_wide {x y} {
    centred m1 $x $y 0.46 0.38
    centred m2 $x $y 0.46 0.38
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred m2 $x $y 0.4 0.4
    centred m3 $x $y 0.5 0.5
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred m3 $x $y 0.5 0.5
    centred m4 $x $y 0.4 0.4
    centred via3 $x $y 0.32 0.32
}

# Vertical wires are kept in a list and checked against each other before
# they are painted, so that a crossing of two nets stops the script.
set verticals {}

proc vertical {layer net x y1 y2} {
    lappend ::verticals [list $layer $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc check_verticals {} {
    set count [llength $::verticals]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::verticals $i] layer net x y1 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::verticals $j] layer2 net2 x2 y3 y4
            if {$layer ne $layer2 || $net eq $net2} { continue }
            set clear [expr {$layer eq "m2" ? 0.6 : 0.7}]
            if {abs($x - $x2) < $clear && $y1 < $y4 + 0.5 && $y3 < $y2 + 0.5} {
                error "$layer: $net at $x and $net2 at $x2 cross between $y1 and $y2"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Every device is one finger in its own guard ring, gate contacted at the
# bottom, ring tied at the bottom on metal1. Its outer strip (away from
# the axis) takes a via low and its inner strip a via above the
# diffusion, so that the two risers of a short device clear each other.

set pins {}

proc pin {band net x y kind} {
    lappend ::pins [list $band $net $x $y $kind]
}

# Ring width between the outer edges of its local interconnect
proc ring_width {l} { return [expr {$l + 1.6}] }

# Height from a row's centre line to the top of its highest via
proc row_height {elements} {
    set height 0.0
    foreach element $elements {
        if {[lindex $element 0] ne "dev"} { continue }
        foreach spec [lrange $element 2 3] {
            set height [expr {max($height, [lindex $spec 1] + 1.765)}]
        }
    }
    return $height
}

# x is the ring's outer left edge, y its bottom centre line; side is -1
# left of the axis and 1 right of it.
proc device {row name model w l outer gate inner x y side} {
    global band_of
    box [grid [expr {$x + 0.085 + $::axis}]] [grid $y] \
        [grid [expr {$x + 0.085 + $::axis}]] [grid $y]
    magic::gencell sky130::sky130_fd_pr__$model $name \
        w $w l $l nf 1 guard 1 topc 0 viagb 100
    set x0 [expr {$x + 0.085}]
    set xg [expr {$x0 + $l / 2.0 + 0.715}]
    set strips [list [expr {$x0 + 0.57}] [expr {$x0 + $l + 0.86}]]
    if {$side > 0} { set strips [lreverse $strips] }
    lassign $strips x_outer x_inner
    set pmos [string match pfet* $model]
    set top [expr {$y + $w + ($pmos ? 0.835 : 0.785)}]

    # gate
    via1_wide $xg [expr {$y + 0.45}]
    if {$row eq "logic"} {
        pin lower $gate $xg [expr {$y + 0.45}] m2
    } else {
        vertical m2 $gate $xg [expr {$y + 0.45}] [expr {$y - 0.7}]
        rect m2 [expr {$xg - 0.15}] [expr {$y - 0.7}] [expr {$xg + 0.15}] [expr {$y + 0.45}]
        pin middle $gate $xg [expr {$y - 0.7}] stack
    }

    # outer strip, via at the diffusion's top
    set x_pad [expr {$x_outer + ($x_outer < $xg ? -0.1 : 0.1)}]
    via1_tall $x_pad [expr {$top - 0.215}]
    pin $band_of($row) $outer $x_pad [expr {$top - 0.215}] m2

    # inner strip, via above the diffusion
    centred m1 $x_inner [expr {$top + 0.415}] 0.23 1.03
    set x_pad [expr {$x_inner + ($x_inner < $xg ? -0.1 : 0.1)}]
    via1_tall $x_pad [expr {$top + 0.715}]
    pin $band_of($row) $inner $x_pad [expr {$top + 0.715}] m2
}

array set band_of {logic middle switch upper}

# Tie of a ring rail to its supply track
proc tie {row net x y} {
    via1_wide $x $y
    if {$row eq "logic"} {
        pin lower $net $x $y m2
    } else {
        vertical m2 $net $x $y [expr {$y - 0.7}]
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.7}] [expr {$x + 0.15}] $y
        pin middle $net $x [expr {$y - 0.7}] stack
    }
}

# A row is given from the cell side to the axis for its left half; each
# element carries the left device and its mirror image. Elements are
# {dev l {model w name outer gate inner} {same for the right}},
# {tie net_left net_right} and {gap width}. A tie starts a metal1 rail
# that runs under the devices after it, up to the next gap. Rings stand
# 0.7 um apart, which keeps their contact rows and implants apart.
proc element_width {element} {
    switch [lindex $element 0] {
        dev { return [expr {[ring_width [lindex $element 1]] + 0.7}] }
        tie { return 1.0 }
        gap { return [lindex $element 1] }
    }
}

# Paints a shape left of the axis and its mirror image
proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc row {row y elements centre} {
    set width 0.0
    foreach element $elements { set width [expr {$width + [element_width $element]}] }
    set x [expr {-$centre / 2.0 - $width}]
    set edge $x
    set rail {}
    array set wells {-1 {} 1 {}}
    foreach element [concat $elements {{gap 0}}] {
        switch [lindex $element 0] {
            dev {
                set l [lindex $element 1]
                set right [expr {$x + [ring_width $l]}]
                foreach side {-1 1} spec [lrange $element 2 3] {
                    lassign $spec model w name outer gate inner
                    set left_edge [expr {$side < 0 ? $x : -$right}]
                    device $row $name $model $w $l $outer $gate $inner $left_edge $y $side
                    if {[string match pfet* $model]} { lappend wells($side) [list $x $right $w] }
                }
                set x [expr {$right + 0.7}]
            }
            tie {
                set rail [expr {$x + 0.5}]
                foreach side {-1 1} net [lrange $element 1 2] {
                    tie $row $net [expr {-$side * ($x + 0.5)}] $y
                }
                set x [expr {$x + 1.0}]
            }
            gap {
                if {$rail ne ""} {
                    mirrored m1 [expr {$rail - 0.23}] [expr {$y - 0.115}] [expr {$x - 0.785}] [expr {$y + 0.115}]
                    set rail {}
                }
                # Neighbouring n-wells are joined over the gap between
                # rings. The joint stays clear of the device cells, since a
                # well painted over a device cell joins that cell's
                # substrate node in Magic's hierarchical extraction.
                foreach side {-1 1} {
                    set list $wells($side)
                    for {set i 1} {$i < [llength $list]} {incr i} {
                        lassign [lindex $list [expr {$i - 1}]] - from w1
                        lassign [lindex $list $i] to - w2
                        set x1 [expr {$from + 0.18}]
                        set x2 [expr {$to - 0.18}]
                        if {$side > 0} { lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2 }
                        rect nwell $x1 [expr {$y - 0.265}] $x2 [expr {$y + min($w1, $w2) + 1.575}]
                    }
                    set wells($side) {}
                }
                set x [expr {$x + [lindex $element 1]}]
            }
        }
    }
    return [expr {-$edge}]
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# Each band holds metal3 tracks, a level each, listed from the bottom. A
# level may hold nets that do not overlap, such as a p net and its n twin.
# Pins reach their track on metal2 from below or above, or on metal4 from
# a via stack under a switch gate.

set pitch 1.0

proc band_levels {band y0 levels} {
    global level_y
    set y $y0
    foreach level $levels {
        foreach net $level { set level_y($band,$net) $y }
        set y [expr {$y + $::pitch}]
    }
    return [expr {$y - $::pitch}]
}

# Connectors join two tracks on metal4 at x and at -x.
proc connect {band1 net1 band2 net2 x} {
    global level_y
    foreach xs [list [expr {-$x}] $x] {
        pin $band1 $net1 $xs 0 via
        pin $band2 $net2 $xs 0 via
        vertical m4 $net1 $xs $level_y($band1,$net1) $level_y($band2,$net2)
        rect m4 [expr {$xs - 0.2}] $level_y($band1,$net1) [expr {$xs + 0.2}] $level_y($band2,$net2)
    }
}

proc route {} {
    global level_y pins track
    foreach p $pins {
        lassign $p band net x y kind
        if {![info exists level_y($band,$net)]} { error "no track for $net in the $band band" }
        lappend span($band,$net) $x
        set ty $level_y($band,$net)
        switch $kind {
            m2 {
                vertical m2 $net $x $y $ty
                rect m2 [expr {$x - 0.15}] [expr {min($y, $ty)}] [expr {$x + 0.15}] [expr {max($y, $ty)}]
                via2 $x $ty
            }
            stack {
                via2 $x $y
                via3 $x $y
                vertical m4 $net $x $y $ty
                rect m4 [expr {$x - 0.2}] [expr {min($y, $ty)}] [expr {$x + 0.2}] [expr {max($y, $ty)}]
                via3 $x $ty
            }
            via { via3 $x $ty }
        }
    }
    check_verticals
    foreach key [array names span] {
        lassign [split $key ,] band net
        set lo [expr {[tcl::mathfunc::min {*}$span($key)] - 0.25}]
        set hi [expr {[tcl::mathfunc::max {*}$span($key)] + 0.25}]
        set track($key) [list $lo $hi $level_y($key)]
        rect m3 $lo [expr {$level_y($key) - 0.25}] $hi [expr {$level_y($key) + 0.25}]
    }
    foreach key [array names track] {
        lassign $track($key) lo hi y
        foreach other [array names track] {
            if {$other eq $key} { continue }
            lassign $track($other) lo2 hi2 y2
            if {$y == $y2 && $lo < $hi2 + 0.3 && $lo2 < $hi + 0.3} {
                error "tracks $key and $other overlap"
            }
        }
    }
}

# Port label over the outer end of a track
proc port_label {band net number} {
    lassign $::track($band,$net) lo hi y
    set x [expr {$lo + $hi < 0 ? $lo + 0.25 : $hi - 0.25}]
    box [grid [expr {$x - 0.25 + $::axis}]] [grid [expr {$y - 0.25}]] \
        [grid [expr {$x + 0.25 + $::axis}]] [grid [expr {$y + 0.25}]]
    label $net FreeSans 0.3um 0 0 0 c m3
    port make $number
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

set lower_top   [band_levels lower 0.25 $lower_levels]
set y_logic     [expr {$lower_top + 1.2}]
set middle_top  [band_levels middle [expr {$y_logic + [row_height $logic] + 0.835}] $middle_levels]
set y_switch    [expr {$middle_top + 1.7}]
band_levels upper [expr {$y_switch + [row_height $switches] + 0.835}] $upper_levels

set logic_half  [row logic $y_logic $logic 1.5]
set switch_half [row switch $y_switch $switches 2.0]

# ----------------------------------------------------------------------------
# Connectors
# ----------------------------------------------------------------------------
# Metal4 columns outside the switch row, so they cross no switch gate drop.

set x [expr {$switch_half + 1.5}]
foreach net $connected {
    connect lower $net middle $net $x
    set x [expr {$x + 0.8}]
}
connect middle vss middle vss_shield $x
connect middle vss_shield upper vss_shield [expr {$x + 0.8}]

route

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set number 1
foreach {band net} $ports {
    port_label $band $net $number
    incr number
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "$cell bbox [lmap value [box values] {expr {$value * 0.005}}] um"
save $cell
writeall force
gds write $cell.gds
quit -noprompt
