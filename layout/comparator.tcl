# ============================================================================
# comparator.tcl  StrongARM comparator with SR output latch
# ============================================================================

load comparator
cellname delete (UNNAMED)

# Coordinates are in um from the StrongARM axis at x = 0 and shifted right by
# axis, so that the cell's lower-left corner is the origin.
set axis 14.7

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc grid {value} { return [expr {round($value * 200) / 200.0}]um }

proc rect {layer x1 y1 x2 y2} {
    global axis
    box [grid [expr {min($x1, $x2) + $axis}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2) + $axis}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer size x y} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Straight wire between two points on one axis, squared off at both ends
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc via1 {x y} {
    square m1   0.32 $x $y
    square m2   0.32 $x $y
    square via1 0.26 $x $y
}

proc via2 {x y} {
    square m2   0.40 $x $y
    square m3   0.34 $x $y
    square via2 0.28 $x $y
}

proc stack {x y} { via1 $x $y; via2 $x $y }

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Every device is one finger in its own guard ring with one gate contact.
# The ring side away from the gate carries metal1 and is centred on the
# row's supply rail, so devices of different widths share the rail. With a
# single contact the generator puts the diffusion 0.475 um inside that side.

proc device {type name cx rail w l {gate bottom}} {
    global dev axis
    set pmos   [string match p* $type]
    set width  [expr {1.14 + $l + 0.29}]
    set height [expr {$w + ($pmos ? 1.31 : 1.26)}]
    if {$gate eq "top"} {
        set y0      $rail
        set bottom  [expr {$y0 + 0.475}]
        set options {topc 1 botc 0 viagt 0 viagb 100}
    } else {
        set y0      [expr {$rail - $height}]
        set bottom  [expr {$y0 + ($pmos ? 0.835 : 0.785)}]
        set options {topc 0 botc 1 viagt 100 viagb 0}
    }
    set x0 [grid [expr {$cx - $width / 2.0 + $axis}]]
    box $x0 [grid $y0] $x0 [grid $y0]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 1 {*}$options
    set dev($name) [list $cx $bottom [expr {$bottom + $w}] $l $pmos $gate $rail \
        $width $y0 $height]
}

proc field {name index} { return [lindex $::dev($name) $index] }

proc column {name side} {
    set pitch [expr {[field $name 3] + 0.29}]
    return [expr {[field $name 0] + ($side eq "left" ? -0.5 : 0.5) * $pitch}]
}

# Middle of the diffusion, or a quarter of its width from either end
proc level {name where} {
    set bottom [field $name 1]
    set top    [field $name 2]
    switch $where {
        middle { return [expr {($bottom + $top) / 2.0}] }
        low    { return [expr {$bottom + 0.25 * ($top - $bottom)}] }
        high   { return [expr {$top - 0.25 * ($top - $bottom)}] }
    }
}

# Source column to the rail on metal1
proc tie {name side} {
    set x [column $name $side]
    if {[field $name 5] eq "top"} {
        rect m1 [expr {$x - 0.115}] [field $name 6] [expr {$x + 0.115}] [field $name 1]
    } else {
        rect m1 [expr {$x - 0.115}] [field $name 2] [expr {$x + 0.115}] [field $name 6]
    }
}

# Column to metal2
proc tap {name side where} {
    set x [column $name $side]
    set y [level $name $where]
    via1 $x $y
    return [list $x $y]
}

# Outer edge of the gate contact
proc gate_end {name} {
    if {[field $name 5] eq "top"} {
        return [expr {[field $name 2] + 0.39}]
    }
    return [expr {[field $name 1] - ([field $name 4] ? 0.435 : 0.39)}]
}

# Dummies short gate, source and drain to their ring on metal1.
proc dummy {name} {
    set half [expr {[field $name 7] / 2.0}]
    set cx [field $name 0]
    set y0 [field $name 8]
    rect m1 [expr {$cx - $half}] $y0 [expr {$cx + $half}] [expr {$y0 + [field $name 9]}]
}

# Gates of a column joined through the channel on metal1
proc gate_line {lower upper} {
    set x [field $upper 0]
    set y0 [expr {$lower eq "" ? $::y_eval : [gate_end $lower]}]
    wire m1 0.23 $x $y0 $x [gate_end $upper]
}

# Stub from a gate line to a via stack, direction -1 or 1
proc gate_stub {name y direction} {
    set x [field $name 0]
    set x_via [expr {$x + 0.6 * $direction}]
    wire m1 0.23 $x $y $x_via $y
    stack $x_via $y
    return $x_via
}

# Drains of a column joined through the channel on metal2. A PMOS alone
# drops to y_a.
proc drain_line {lower upper side {lower_where high} {upper_where middle}} {
    lassign [tap $upper $side $upper_where] x y1
    if {$lower ne ""} {
        lassign [tap $lower $side $lower_where] x y0
    } else {
        set y0 $::y_a
    }
    wire m2 0.26 $x $y0 $x $y1
    return $x
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# From the bottom: eval bus, tail device, input row, NMOS row, the channel
# where the gates of the NMOS and PMOS rows meet, PMOS row and the sp track.
# The StrongARM stage and its buffers are mirrored about x = 0. The SR latch,
# output drivers and strobe inverter continue both rows to the right.
#
# In the channel, wires along the rows run on metal3 (y_a, y_b, y_c) and
# drain lines across them on metal2. eval stays 2 um below the lp and ln
# tracks: it reaches the reset gates on metal1 at y_eval and rises on metal3
# at x = -4.8 and 4.8, between the latch and the buffers.

set y_bus   1.5
set y_tail  7.2
set y_inn   8.0
set y_inp   8.8
set y_pair  14.3
set y_nmos  14.9
set y_eval  17.4
set y_drop  18.8
set y_a     19.6
set y_b     20.4
set y_c     21.2
set y_pmos  25.1
set y_sp    26.1

# Core columns from the axis out: latch, lp reset, xp reset, first and
# second buffer. Logic columns from the core out: sn, qi, qbi and sp gates,
# q and qb drivers, strobe inverter.
set pitch     2.4
set x_latch   1.2
set x_resetl  3.6
set x_resetx  6.0
set x_buf1    8.4
set x_buf2   10.8
set x_logic  13.2
set x_rise    6.8
set x_vdd   -14.2
set x_vss   -12.8

# ----------------------------------------------------------------------------
# Tail and input pair
# ----------------------------------------------------------------------------
# The pair is one row of six 4 um fingers, D A B B A D, rings abutted. A is
# XMINP and B is XMINN. Each device has one finger with its drain on the
# left and one with its drain on the right, and the drains of A and B face
# each other across both inner ring edges, so xp and xn have the same
# neighbours.

device nfet_01v8 XMT 0 $y_tail 4 0.15

foreach {name position} {XDUML -5 XMINP_1 -3 XMINN_1 -1 XMINN_2 1 XMINP_2 3 XDUMR 5} {
    device nfet_01v8_lvt $name [expr {$position * 0.965}] $y_pair 4 0.5
}
dummy XDUML
dummy XDUMR

# ----------------------------------------------------------------------------
# Latch, reset and buffer columns
# ----------------------------------------------------------------------------

foreach {side suffix letter} {-1 P L 1 N R} {
    device nfet_01v8 XMLN$suffix       [expr {$side * $x_latch}]  $y_nmos 2   0.15 top
    device pfet_01v8 XMLP$suffix       [expr {$side * $x_latch}]  $y_pmos 2   0.15
    device pfet_01v8 XMRL$suffix       [expr {$side * $x_resetl}] $y_pmos 1   0.15
    device pfet_01v8 XMRX$suffix       [expr {$side * $x_resetx}] $y_pmos 1   0.15
    device nfet_01v8 XMB${letter}N1    [expr {$side * $x_buf1}]   $y_nmos 0.5 0.15 top
    device pfet_01v8 XMB${letter}P1    [expr {$side * $x_buf1}]   $y_pmos 1   0.15
    device nfet_01v8 XMB${letter}N2    [expr {$side * $x_buf2}]   $y_nmos 1   0.15 top
    device pfet_01v8 XMB${letter}P2    [expr {$side * $x_buf2}]   $y_pmos 2   0.15
}

# ----------------------------------------------------------------------------
# SR latch, output drivers and strobe inverter
# ----------------------------------------------------------------------------

set logic {
    XMRN1 XMRP1 1   1
    XMRN2 XMRP2 1   1
    XMSN2 XMSP2 1   1
    XMSN1 XMSP1 1   1
    XMQN  XMQP  1.5 3
    XMQBN XMQBP 1.5 3
    XMCKN XMCKP 2   4
}
set x $x_logic
foreach {nname pname nw pw} $logic {
    device nfet_01v8 $nname $x $y_nmos $nw 0.15 top
    device pfet_01v8 $pname $x $y_pmos $pw 0.15
    set x [expr {$x + $pitch}]
}
set x_right [expr {$x - $pitch + 1.0}]

# ----------------------------------------------------------------------------
# Wells and supply rails
# ----------------------------------------------------------------------------

# One well over the PMOS row, deeper under the drivers and the strobe PMOS
rect nwell -11.855 [expr {$y_pmos - 3.575}] [expr {$x_right - 0.21}] [expr {$y_pmos + 0.265}]
rect nwell [expr {[field XMQP 0] - 1.055}] [expr {$y_pmos - 5.575}] \
    [expr {$x_right - 0.21}] [expr {$y_pmos - 3.5}]

# vss under the tail device and between the input and NMOS rows, vdd over
# the PMOS row, with trunks down the left side to the pins
rect m1 -13.3 [expr {$y_tail - 0.115}] 0.79 [expr {$y_tail + 0.3}]
rect m1 -13.3 [expr {$y_pair - 0.115}] $x_right [expr {$y_nmos + 0.115}]
rect m1 [expr {$x_vdd - 0.5}] [expr {$y_pmos - 0.115}] $x_right [expr {$y_pmos + 0.4}]

rect  m3 [expr {$x_vss - 0.5}] 0 [expr {$x_vss + 0.5}] [expr {$y_nmos - 0.3}]
stack $x_vss [expr {$y_tail + 0.1}]
stack $x_vss [expr {$y_nmos - 0.3}]
rect  m3 [expr {$x_vdd - 0.5}] 0 [expr {$x_vdd + 0.5}] [expr {$y_pmos + 0.15}]
stack $x_vdd [expr {$y_pmos + 0.15}]

# Sources
tie XMT left
foreach {suffix letter outer inner} {P L left right N R right left} {
    tie XMLP$suffix $outer
    tie XMRL$suffix $outer
    tie XMRX$suffix $inner
    foreach name [list XMB${letter}N1 XMB${letter}P1 XMB${letter}N2 XMB${letter}P2] {
        tie $name $inner
    }
}
foreach name {XMRP1 XMRN2 XMRP2 XMSN2 XMSP2 XMSP1 XMQN XMQP XMQBN XMQBP XMCKN XMCKP} {
    tie $name left
}

# ----------------------------------------------------------------------------
# Input row
# ----------------------------------------------------------------------------
# xp runs above the tail strap and xn below it, each over the same length
# and mirrored about the axis.

set y_xp  [level XMINP_1 high]
set y_mid [level XMINP_1 middle]
set y_xn  [level XMINP_1 low]

wire m2 0.32 -$x_rise $y_xp 3.6 $y_xp
wire m2 0.32 -3.6 $y_xn $x_rise $y_xn
wire m2 0.32 -3.45 $y_mid 3.45 $y_mid
tap XMINP_1 right high
tap XMINP_2 left  high
tap XMINN_1 left  low
tap XMINN_2 right low
foreach {name side} {XMINP_1 left XMINN_1 right XMINN_2 left XMINP_2 right} {
    tap $name $side middle
}

# vss straps over the dummies close the drain straps in, so that xp beside
# the rail and xn beside the gate straps have the same surroundings.
foreach y [list [expr {$y_xn - 0.9}] [expr {$y_xp + 0.9}]] {
    wire m2 0.32 -5.7 $y 5.7 $y
    via1 [field XDUML 0] $y
    via1 [field XDUMR 0] $y
}

# Tail up the axis on metal3. It crosses both drain straps, not xn alone.
lassign [tap XMT right middle] x_drain y_drain
wire m2 0.32 0 $y_drain $x_drain $y_drain
via2 0 $y_drain
wire m3 0.34 0 $y_drain 0 [expr {$y_xp + 0.6}]
via2 0 $y_mid

# Gates to the input straps and down to the pins
foreach {name y} [list XMINP_1 $y_inp XMINP_2 $y_inp XMINN_1 $y_inn XMINN_2 $y_inn] {
    set x [field $name 0]
    wire m1 0.23 $x $y $x [gate_end $name]
    via1 $x $y
}
wire m2 0.32 -3.6 $y_inp 3.3 $y_inp
wire m2 0.32 -3.3 $y_inn 3.6 $y_inn
via2 -3.6 $y_inp
via2  3.6 $y_inn
wire m3 0.34 -3.6 0.17 -3.6 $y_inp
wire m3 0.34  3.6 0.17  3.6 $y_inn

# ----------------------------------------------------------------------------
# xp and xn
# ----------------------------------------------------------------------------
# Each rises on metal2 outside the reset gate, picks up the latch NMOS
# source and steps in to the reset drain under the PMOS row.

foreach {suffix side sign} {P left -1 N right 1} {
    set x [expr {$sign * $x_rise}]
    set y_step [expr {[gate_end XMRX$suffix] - 0.3}]
    lassign [tap XMRX$suffix $side middle] x_top y_top
    wire m2 0.26 $x $y_xn $x $y_step
    wire m2 0.26 $x $y_step $x_top $y_step
    wire m2 0.26 $x_top $y_step $x_top $y_top
    lassign [tap XMLN$suffix $side low] x_source y_source
    wire m2 0.32 $x_source $y_source $x $y_source
}

# ----------------------------------------------------------------------------
# Latch and buffer columns
# ----------------------------------------------------------------------------

foreach {suffix letter outer inner} {P L left right N R right left} {
    gate_line XMLN$suffix XMLP$suffix
    gate_line "" XMRL$suffix
    gate_line "" XMRX$suffix
    drain_line XMLN$suffix XMLP$suffix $inner
    gate_line XMB${letter}N1 XMB${letter}P1
    gate_line XMB${letter}N2 XMB${letter}P2
    drain_line XMB${letter}N1 XMB${letter}P1 $outer middle middle
    drain_line XMB${letter}N2 XMB${letter}P2 $outer middle middle
}

# lp and ln
# Each node's run out to its reset drain and first buffer is the mirror image
# of the other's, on y_a. Only the two short crossings to the opposite latch
# gates differ in height, on y_b and y_c.
set x_lp [column XMLNP right]
set x_ln [column XMLNN left]
via2 $x_lp $y_a
via2 $x_ln $y_a
wire m3 0.34 [expr {0.6 - $x_buf1}] $y_a $x_lp $y_a
wire m3 0.34 $x_ln $y_a [expr {$x_buf1 - 0.6}] $y_a
gate_stub XMBLP1 $y_a 1
gate_stub XMBRP1 $y_a -1

set x_stub [gate_stub XMLPN $y_b 1]
via2 $x_lp $y_b
wire m3 0.34 $x_lp $y_b $x_stub $y_b
set x_stub [gate_stub XMLPP $y_c -1]
via2 $x_ln $y_c
wire m3 0.34 $x_stub $y_c $x_ln $y_c

# The lp and ln reset drains step towards the axis under the PMOS row, away
# from their eval gate lines.
foreach {suffix side sign} {P right -1 N left 1} {
    lassign [tap XMRL$suffix $side middle] x_top y_top
    set x [expr {$x_top - 0.58 * $sign}]
    set y_step [expr {[gate_end XMRL$suffix] - 0.3}]
    wire m2 0.26 $x_top $y_step $x_top $y_top
    wire m2 0.26 $x $y_step $x_top $y_step
    wire m2 0.26 $x $y_a $x $y_step
    via2 $x $y_a
}

# lpb and lnb
foreach {letter side direction} {L left 1 R right -1} {
    set x_drain [column XMB${letter}N1 $side]
    via2 $x_drain $y_a
    set x_stub [gate_stub XMB${letter}P2 $y_a $direction]
    wire m3 0.34 $x_drain $y_a $x_stub $y_a
}

# eval to the reset gates
foreach sign {-1 1} {
    set x [expr {$sign * 4.8}]
    wire  m1 0.23 [expr {$sign * $x_resetx}] $y_eval [expr {$sign * $x_resetl}] $y_eval
    stack $x $y_eval
    wire  m3 0.34 $x $y_bus $x $y_eval
    via2  $x $y_bus
}

# eval bus under the tail device, from the strobe inverter
set x_eval [column XMCKN right]
wire m2 0.32 -4.8 $y_bus $x_eval $y_bus
wire m1 0.23 0 $y_bus 0 [gate_end XMT]
via1 0 $y_bus

# ----------------------------------------------------------------------------
# SR latch and drivers
# ----------------------------------------------------------------------------

foreach {nname pname nw pw} $logic {
    gate_line $nname $pname
}

# sn from the right buffer
set x_sn [column XMBRN2 right]
via2 $x_sn $y_b
set x_stub [gate_stub XMRP1 $y_b -1]
wire m3 0.34 $x_sn $y_b $x_stub $y_b

# sp from the left buffer, over the PMOS row
set x_sp [column XMBLN2 left]
wire m2 0.26 $x_sp [level XMBLP2 middle] $x_sp $y_sp
via2 $x_sp $y_sp
set x_stub [gate_stub XMSP1 $y_c -1]
wire m3 0.34 $x_sp $y_sp $x_stub $y_sp
wire m3 0.34 $x_stub $y_sp $x_stub $y_c

# rmid and smid
lassign [tap XMRN1 left low] x0 y0
lassign [tap XMRN2 right low] x1 y1
wire m2 0.32 $x0 $y0 $x1 $y0
lassign [tap XMSN2 right low] x0 y0
lassign [tap XMSN1 left low] x1 y1
wire m2 0.32 $x0 $y0 $x1 $y0

# qbi
set x0 [drain_line XMRN1 XMRP1 right]
via2 $x0 $y_a
set x1 [drain_line "" XMRP2 right]
via2 $x1 $y_a
gate_stub XMSP2 $y_a -1
set x2 [gate_stub XMQP $y_a -1]
wire m3 0.34 $x0 $y_a $x2 $y_a

# qi
set x0 [drain_line XMSN1 XMSP1 right]
via2 $x0 $y_b
lassign [tap XMSP2 right middle] x1 y1
wire m2 0.26 $x1 $y_b $x1 $y1
via2 $x1 $y_b
set x2 [gate_stub XMRP2 $y_b -1]
set x3 [gate_stub XMQBP $y_b -1]
wire m3 0.34 $x2 $y_b $x3 $y_b

# q, qb and eval down to the bottom edge
foreach {nname pname} {XMQN XMQP XMQBN XMQBP XMCKN XMCKP} {
    set x [drain_line $nname $pname right middle middle]
    via2 $x $y_drop
}
foreach name {XMQN XMQBN} {
    set x [column $name right]
    wire m3 0.34 $x 0.17 $x $y_drop
}
wire m3 0.34 $x_eval $y_bus $x_eval $y_drop
via2 $x_eval $y_bus

# clk
set x_clk [gate_stub XMCKP $y_drop -1]
wire m3 0.34 $x_clk 0.17 $x_clk $y_drop

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

proc pin {name number x width} {
    set half [expr {$width / 2.0}]
    rect m3 [expr {$x - $half}] 0 [expr {$x + $half}] 1.0
    label $name FreeSans 0.4um 0 0 0 c m3
    port make $number
}

pin inp 1 -3.6 0.6
pin inn 2  3.6 0.6
pin clk 3 $x_clk 0.6
pin q   4 [column XMQN right] 0.6
pin qb  5 [column XMQBN right] 0.6
pin vdd 6 $x_vdd 1.0
pin vss 7 $x_vss 1.0

# ----------------------------------------------------------------------------
# Inner net labels
# ----------------------------------------------------------------------------

proc net_label {name layer x y} {
    global axis
    box [grid [expr {$x + $axis}]] [grid $y] [grid [expr {$x + $axis}]] [grid $y]
    label $name FreeSans 0.3um 0 0 0 c $layer
}

net_label tail m3   0.0  10.0
net_label xp   m2  -6.8  17.0
net_label xn   m2   6.8  17.0
net_label lp   m3  -5.0  $y_a
net_label ln   m3   5.0  $y_a
net_label lpb  m3  -9.4  $y_a
net_label lnb  m3   9.4  $y_a
net_label eval m2  10.0  $y_bus
net_label sp   m3   5.0  $y_sp
net_label sn   m3  11.8  $y_b
net_label qi   m3  19.0  $y_b
net_label qbi  m3  16.6  $y_a
net_label rmid m2  14.4  [level XMRN1 low]
net_label smid m2  19.2  [level XMSN1 low]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
save comparator
writeall force
gds write comparator.gds
quit -noprompt
