# ============================================================================
# int1.tcl  first integrator: OTA, CMFB and capacitor array
# ============================================================================

# The second integrator's script sets its own cell, array pattern and plate
# nets, then runs this one.
if {![info exists cell]} {
    set cell int1

    # Cs (S) and Cf (F) units of the p and n sides in a 4 x 3 common
    # centroid, rows from the bottom
    set pattern {
        {SP FP FN SN}
        {FN FP FN FP}
        {SN FP FN SP}
    }
    array set top_net    {SP ctp  SN ctn  FP sump FN sumn}
    array set bottom_net {SP cbp  SN cbn  FP outp FN outn}

    # Plate ports in the schematic's order
    set plate_ports {cbp cbn ctp ctn}

    # Crossing tracks in a channel, which sets its height
    set levels 3
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates are in um from the cell's lower-left corner, snapped to the
# 5 nm grid.

proc grid {v} { return [expr {round($v * 200) / 200.0}]um }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Straight wire between two points on one axis, squared off at both ends
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc via2 {x y} {
    rect m2   [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect m3   [expr {$x - 0.4}]  [expr {$y - 0.4}]  [expr {$x + 0.4}]  [expr {$y + 0.4}]
    rect via2 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect m3   [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect m4   [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Metal5 pad is as tall as a track, and long enough for the 4 um2 area rule
proc via4 {x y} {
    rect m4   [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5   [expr {$x - 1.25}] [expr {$y - 0.8}]  [expr {$x + 1.25}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc port_label {name number layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make $number
}

# Lower-left and upper-right corners of a placed instance, in um
proc instance_box {name} {
    select cell $name
    set b [box values]
    select clear
    return [list [expr {[lindex $b 0] / 200.0}] [expr {[lindex $b 1] / 200.0}] \
                 [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
}

# Centre of a port of a cell, relative to the cell's lower-left corner
proc pin_centre {cell name} {
    load $cell
    select top cell
    set c [box values]
    findlabel $name
    set b [box values]
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 400.0 - [lindex $c 0] / 200.0}] \
                 [expr {([lindex $b 1] + [lindex $b 3]) / 400.0 - [lindex $c 1] / 200.0}]]
}

# ----------------------------------------------------------------------------
# Subcell ports
# ----------------------------------------------------------------------------
# The subcells are read from their GDS. Their generated devices, saved as
# .mag and read back, lose geometry finer than Magic's default grid.

gds read ../ota_fc.gds
gds read ../cmfb_sc.gds

foreach name {inp inn outp outn cmc vbn vbp vcn vcp vdd vss} {
    set subcell_pin(ota_fc,$name) [pin_centre ota_fc $name]
}
foreach name {outp outn cmc vcm vbn p1 p2 vdd vss} {
    set subcell_pin(cmfb_sc,$name) [pin_centre cmfb_sc $name]
}

load $cell

# ----------------------------------------------------------------------------
# OTA and CMFB
# ----------------------------------------------------------------------------
# The CMFB sits right of the OTA, bottoms level, and cmc turns once in the
# gap between them.

proc place {cell name x y} {
    global origin
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell
    identify $name
    set corners [instance_box $name]
    set origin($cell) [lrange $corners 0 1]
    return $corners
}

# Port centre of a placed subcell
proc at {cell name} {
    global subcell_pin origin
    return [list [expr {[lindex $origin($cell) 0] + [lindex $subcell_pin($cell,$name) 0]}] \
                 [expr {[lindex $origin($cell) 1] + [lindex $subcell_pin($cell,$name) 1]}]]
}

set strip 14.0
lassign [place ota_fc xota 0 $strip] ota_x0 ota_y0 ota_x1 ota_y1
lassign [place cmfb_sc xcmfb [expr {$ota_x1 + 6.0}] $ota_y0] cmfb_x0 cmfb_y0 cmfb_x1 cmfb_y1

if {$cmfb_y0 < $strip || $cmfb_y1 > $ota_y1} {
    error "cmfb_sc does not fit beside ota_fc between the port strip and the OTA's top"
}

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Every group's centroid is the array's centre, and the pattern mirrors into
# itself with p and n exchanged, so the p nets leave on the left and the n
# nets on the right. A ring of dummies, shorted and tied to vss, surrounds it.

set rows    [llength $pattern]
set columns [llength [lindex $pattern 0]]
foreach net [concat [array get top_net] [array get bottom_net]] {
    if {[string match {[A-Z]*} $net]} { continue }
    set side($net) [expr {[string index $net end] eq "p" ? "left" : "right"}]
}

set unit_w   17.46
set unit_h   16.0
set pitch_x  19.0
set channel  [expr {9.2 + 3.3 * ($levels - 3)}]
set pitch_y  [expr {$unit_h + $channel}]
set array_w  [expr {($columns + 1) * $pitch_x + $unit_w}]
set array_h  [expr {($rows + 1) * $pitch_y + $unit_h}]

# Top plates are reached by metal4 stubs and metal5 tracks in the channel
# above a row; bottom plates by metal3 stubs and metal2 tracks in the channel
# below. Stubs and tracks are on different metals, so tracks cross stubs.
set top_stub    6.0
set bottom_stub 10.0

set centre [expr {([lindex [at ota_fc inn] 0] + [lindex [at ota_fc inp] 0]) / 2.0}]
set ax [expr {$centre - $array_w / 2.0}]
set ay [expr {$ota_y1 + 12.0}]
set ax1 [expr {$ax + $array_w}]

proc unit_origin {column row} {
    global ax ay pitch_x pitch_y
    return [list [expr {$ax + ($column + 1) * $pitch_x}] [expr {$ay + ($row + 1) * $pitch_y}]]
}

proc place_unit {name column row} {
    lassign [unit_origin $column $row] x y
    box [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 15.6 l 15.6
}

# Active units
foreach kind [array names top_net] { set count($kind) 0 }
set top_tracks {}
set bottom_tracks {}
for {set row 0} {$row < $rows} {incr row} {
    set units [lindex $pattern $row]
    for {set column 0} {$column < $columns} {incr column} {
        set kind [lindex $units $column]
        incr count($kind)
        place_unit [string tolower "xc$kind$count($kind)"] $column $row
        lassign [unit_origin $column $row] x y
        lappend top_tracks    [list $row $top_net($kind)    [expr {$x + $top_stub}]]
        lappend bottom_tracks [list $row $bottom_net($kind) [expr {$x + $bottom_stub}]]
    }
}

# Dummy ring
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} { continue }
        set name "xdummy_[expr {$column + 1}]_[expr {$row + 1}]"
        place_unit $name $column $row
        lassign [unit_origin $column $row] x y
        rect m4 [expr {$x + 15.0}] [expr {$y + 4.0}] [expr {$x + 17.44}] [expr {$y + 12.0}]
        if {($row == -1 || $row == $rows) && $column < $columns} {
            rect m3 [expr {$x + 17.0}] [expr {$y + 5.0}] [expr {$x + $pitch_x + 0.5}] [expr {$y + 11.0}]
        }
        if {($column == -1 || $column == $columns) && $row < $rows} {
            rect m3 [expr {$x + 5.0}] [expr {$y + $unit_h - 0.5}] [expr {$x + 12.0}] [expr {$y + $pitch_y + 0.5}]
        }
    }
}

# ----------------------------------------------------------------------------
# Array buses
# ----------------------------------------------------------------------------
# One vertical bus a net on each side: bottom-plate nets on metal3, top-plate
# nets on metal4, mirrored about the array's centre. The plate buses stand
# outside the output and summing-node buses, in the order of the ports.

set outer_p {outp sump}
set outer_n {outn sumn}
foreach {pnet nnet} $plate_ports {
    lappend outer_p $pnet
    lappend outer_n $nnet
}
foreach pnet $outer_p nnet $outer_n step {2.5 5.5 8.5 11.5 14.5 17.5} {
    if {$pnet eq ""} { break }
    set bus_x($pnet) [expr {$ax - $step}]
    set bus_x($nnet) [expr {$ax1 + $step}]
}
set left_bus  [lindex $outer_p end]
set right_bus [lindex $outer_n end]

# Tracks of one row and one net run from the farthest stub to the bus.
# Levels are dealt out so that tracks on one level never overlap.
proc deal_levels {tracks} {
    global side bus_x
    set spans {}
    foreach row [lsort -unique [lmap t $tracks {lindex $t 0}]] {
        array unset far
        foreach t $tracks {
            lassign $t r net x
            if {$r != $row} { continue }
            lappend far($net) $x
        }
        set row_spans {}
        foreach net [array names far] {
            if {$side($net) eq "left"} {
                set lo $bus_x($net)
                set hi [tcl::mathfunc::max {*}$far($net)]
            } else {
                set lo [tcl::mathfunc::min {*}$far($net)]
                set hi $bus_x($net)
            }
            lappend row_spans [list $net $lo $hi $far($net)]
        }
        set levels {}
        foreach s [lsort -real -index 1 $row_spans] {
            lassign $s net lo hi
            set level 0
            while {1} {
                set clash 0
                foreach used $levels {
                    lassign $used ulevel ulo uhi
                    if {$ulevel == $level && $lo < $uhi + 3.0 && $ulo < $hi + 3.0} { set clash 1 }
                }
                if {!$clash} { break }
                incr level
            }
            lappend levels [list $level $lo $hi]
            lappend spans [concat $row $level $s]
        }
    }
    return $spans
}

array set top_y {}
array set bottom_y {}
foreach span [deal_levels $top_tracks] {
    lassign $span row level net lo hi stubs
    set y [expr {$ay + ($row + 1) * $pitch_y + $unit_h + 1.3 + 3.3 * $level}]
    if {$level >= $levels} { error "row $row needs more than $levels top-plate tracks" }
    wire m5 1.6 $lo $y $hi $y
    foreach x $stubs {
        set plate [expr {$ay + ($row + 1) * $pitch_y + $unit_h - 1.0}]
        wire m4 0.8 $x $plate $x $y
        via4 $x $y
    }
    via4 $bus_x($net) $y
    lappend top_y($net) $y
}

foreach span [deal_levels $bottom_tracks] {
    lassign $span row level net lo hi stubs
    set y [expr {$ay + ($row + 1) * $pitch_y - 1.0 - 1.3 * $level}]
    if {$level >= $levels} { error "row $row needs more than $levels bottom-plate tracks" }
    wire m2 0.6 $lo $y $hi $y
    foreach x $stubs {
        set plate [expr {$ay + ($row + 1) * $pitch_y + 1.0}]
        wire m3 0.8 $x $plate $x $y
        via2 $x $y
    }
    via2 $bus_x($net) $y
    lappend bottom_y($net) $y
}

# ----------------------------------------------------------------------------
# Summing nodes and outputs to the OTA
# ----------------------------------------------------------------------------

set sum_y  [expr {$ota_y1 + 9.0}]
set out_y  [expr {$ota_y1 + 6.0}]
set link_y [expr {$ota_y1 + 3.0}]

foreach {net pin} {sump inn sumn inp} {
    set top [tcl::mathfunc::max {*}$top_y($net)]
    wire m4 1.2 $bus_x($net) $sum_y $bus_x($net) $top
    lassign [at ota_fc $pin] px py
    wire m4 0.8 $bus_x($net) $sum_y $px $sum_y
    set stack [expr {$ota_y1 + 1.0}]
    wire m4 0.8 $px $sum_y $px $stack
    via3 $px $stack
    via2 $px $stack
    wire m2 0.6 $px $stack $px $py
}

foreach net {outp outn} {
    set top [tcl::mathfunc::max {*}$bottom_y($net)]
    wire m3 1.2 $bus_x($net) $out_y $bus_x($net) $top
    lassign [at ota_fc $net] px py
    lassign [at cmfb_sc $net] cx cy
    if {$net eq "outp"} {
        wire m3 0.8 $bus_x($net) $out_y $px $out_y
    } else {
        wire m3 0.8 [expr {min($px, $cx)}] $out_y [expr {max($bus_x($net), $cx)}] $out_y
    }
    set stack [expr {$ota_y1 + 1.0}]
    wire m3 0.8 $px $out_y $px $stack
    via2 $px $stack
    wire m2 0.6 $px $stack $px $py
}

# outp reaches the CMFB on metal2 under the right-hand drops; outn on metal3
lassign [at ota_fc outp] px py
lassign [at cmfb_sc outp] cx cy
wire m2 0.6 $px $py $px $link_y
wire m2 0.6 $px $link_y $cx $link_y
wire m2 0.6 $cx $link_y $cx $cy
lassign [at cmfb_sc outn] cx cy
set stack [expr {$cmfb_y1 + 1.0}]
wire m3 0.8 $cx $out_y $cx $stack
via2 $cx $stack
wire m2 0.6 $cx $stack $cx $cy

# Plate buses, as far as their tracks reach
foreach net $plate_ports {
    if {[info exists bottom_y($net)]} {
        set ys $bottom_y($net)
        set layer m3
    } else {
        set ys $top_y($net)
        set layer m4
    }
    wire $layer 1.2 $bus_x($net) [expr {[tcl::mathfunc::min {*}$ys] - 2.0}] $bus_x($net) [tcl::mathfunc::max {*}$ys]
}

# cmc
lassign [at ota_fc cmc] ox oy
lassign [at cmfb_sc cmc] cx cy
set gap [expr {($ota_x1 + $cmfb_x0) / 2.0}]
wire m2 0.8 $ox $oy $gap $oy
wire m2 0.8 $gap $oy $gap $cy
wire m2 0.8 $gap $cy $cx $cy
box [grid [expr {$gap - 0.2}]] [grid [expr {($oy + $cy) / 2.0 - 0.2}]] [grid [expr {$gap + 0.2}]] [grid [expr {($oy + $cy) / 2.0 + 0.2}]]
label cmc FreeSans 0.5um 0 0 0 c m2

# ----------------------------------------------------------------------------
# Port strip
# ----------------------------------------------------------------------------
# Shared nets run along the bottom on metal3; each pin drops on metal2.

set left  [expr {min($bus_x($left_bus), $ota_x0) - 6.0}]
set right [expr {max($bus_x($right_bus), $cmfb_x1) + 2.0}]
array set rail_y {vss 2.5 vdd 7.0 vbn 10.5}
array set rail_w {vss 3.0 vdd 3.0 vbn 1.0}
foreach net {vss vdd vbn} {
    wire m3 $rail_w($net) $left $rail_y($net) $right $rail_y($net)
}

proc drop {x y net width} {
    global rail_y rail_w
    if {[info exists rail_y($net)]} {
        set h [expr {$width / 2.0}]
        rect m2 [expr {$x - $h}] $rail_y($net) [expr {$x + $h}] $y
        set v [expr {$rail_w($net) / 2.0 - 0.25}]
        rect m2   [expr {$x - $h}] [expr {$rail_y($net) - $v - 0.1}] [expr {$x + $h}] [expr {$rail_y($net) + $v + 0.1}]
        rect m3   [expr {$x - $h}] [expr {$rail_y($net) - $v - 0.1}] [expr {$x + $h}] [expr {$rail_y($net) + $v + 0.1}]
        rect via2 [expr {$x - $h + 0.15}] [expr {$rail_y($net) - $v}] [expr {$x + $h - 0.15}] [expr {$rail_y($net) + $v}]
    } else {
        set h [expr {$width / 2.0}]
        rect m2 [expr {$x - $h}] 0 [expr {$x + $h}] $y
    }
}

foreach net {vbn vbp vcn vcp vdd vss} {
    lassign [at ota_fc $net] x y
    drop $x $y $net [expr {$net eq "vdd" || $net eq "vss" ? 3.0 : 1.0}]
}
foreach net {vcm vbn p1 p2 vdd vss} {
    lassign [at cmfb_sc $net] x y
    drop $x $y $net [expr {$net eq "vdd" || $net eq "vss" ? 3.0 : 1.0}]
}

# Dummy ring to vss, on metal2 round the left-hand buses
set vx [expr {$left + 1.5}]
set vy [expr {$ay + 8.0}]
wire m2 0.8 $vx $rail_y(vss) $vx $vy
wire m2 0.8 $vx $vy [expr {$ax - 0.6}] $vy
via2 [expr {$ax - 0.6}] $vy
rect m3 [expr {$ax - 1.0}] [expr {$vy - 0.4}] [expr {$ax + 1.0}] [expr {$vy + 0.4}]
via2 $vx $rail_y(vss)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set number 1
foreach net $plate_ports {
    if {[info exists bottom_y($net)]} {
        set y [expr {[tcl::mathfunc::min {*}$bottom_y($net)] - 1.5}]
        set layer m3
    } else {
        set y [expr {[tcl::mathfunc::min {*}$top_y($net)] - 1.5}]
        set layer m4
    }
    port_label $net $number $layer [expr {$bus_x($net) - 0.6}] [expr {$y - 0.5}] [expr {$bus_x($net) + 0.6}] [expr {$y + 0.5}]
    incr number
}
foreach {net layer} {sump m4 sumn m4 outp m3 outn m3} {
    set y [expr {$ay + 4.0}]
    port_label $net $number $layer [expr {$bus_x($net) - 0.6}] [expr {$y - 0.5}] [expr {$bus_x($net) + 0.6}] [expr {$y + 0.5}]
    incr number
}
foreach net {vbn vbp vcn vcp p1 p2 vcm vdd vss} {
    if {[info exists rail_y($net)]} {
        set y $rail_y($net)
        set h [expr {$rail_w($net) / 2.0}]
        port_label $net $number m3 [expr {$left}] [expr {$y - $h}] [expr {$left + 1.0}] [expr {$y + $h}]
    } else {
        if {[info exists subcell_pin(ota_fc,$net)]} { lassign [at ota_fc $net] x y } else { lassign [at cmfb_sc $net] x y }
        port_label $net $number m2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
    }
    incr number
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

select top cell
save $cell
gds write $cell.gds
quit -noprompt
