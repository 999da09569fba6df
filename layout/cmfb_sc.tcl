# ============================================================================
# cmfb_sc.tcl  switched-capacitor CMFB layout
# ============================================================================
#
# Coordinates below are drawn about the mirror axis x = 0 and shifted right
# by offset, so that the cell's lower-left corner is the origin. The p side
# sits left of the axis; pair paints a shape and its mirror image.

load cmfb_sc

# Drop the empty start-up cell so that writeall does not complain about it.
cellname delete (UNNAMED)

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

set offset 11.405

proc microns {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    global offset
    box [microns [expr {$x1 + $offset}]] [microns $y1] \
        [microns [expr {$x2 + $offset}]] [microns $y2]
    paint $layer
}

proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc square {layer size x y} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]
}

proc square_pair {layer size x y} {
    square $layer $size $x $y
    square $layer $size [expr {-$x}] $y
}

proc via1_at {x y} {
    square m1   0.32 $x $y
    square m2   0.32 $x $y
    square via1 0.26 $x $y
}

proc via2_at {x y} {
    square m2   0.40 $x $y
    square m3   0.34 $x $y
    square via2 0.28 $x $y
}

proc stack_at {x y} {
    square m2   0.40 $x $y
    square m3   0.50 $x $y
    square m4   0.50 $x $y
    square via2 0.28 $x $y
    square via3 0.32 $x $y
}

proc via1_pair {x y} { via1_at $x $y; via1_at [expr {-$x}] $y }
proc via2_pair {x y} { via2_at $x $y; via2_at [expr {-$x}] $y }

# The generator puts the lower-left corner of its cell on the box; dx and
# dy lead from there to the device center.
proc device {generator name x y dx dy args} {
    global offset
    set left   [microns [expr {$x + $offset - $dx}]]
    set bottom [microns [expr {$y - $dy}]]
    box $left $bottom $left $bottom
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$args
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
#
# Columns from the cell side inwards: SC, RB, RV, SO, clock inverter. The
# NMOS row sits under the PMOS row, then the refresh capacitors, then the
# sense capacitors. Inverter rows are offset so that all guard-ring rails
# line up.
#
# crip and crin float between phases, so clock charge coupled onto them
# reaches cmc and shifts the output common mode by about q / Cr. Their
# wiring sees p1 and p2 alike, whose kicks cancel over a cycle, and is kept
# clear of p1b and p2b, whose kicks do not. For the same reason the
# refresh capacitors stand about 4 um above the p1b bus.

set xSC     10.35
set xRB      8.05
set xRV      5.75
set xSO      3.45
set xINV     1.15

set y_nmos   4.10
set y_ninv   3.965
set y_pmos   6.70
set y_pinv   7.315

set nswitch   {w 0.42 l 0.15 nf 1 guard 1 viagt 100}
set pswitch   {w 0.42 l 0.35 nf 1 guard 1 viagb 100}
set ninverter {w 1    l 0.15 nf 1 guard 1 viagt 100 botc 0}
set pinverter {w 2    l 0.15 nf 1 guard 1 viagb 100 topc 0}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

foreach {side suffix} {-1 P 1 N} {
    set x_sc [expr {$side * $xSC}]
    set x_rb [expr {$side * $xRB}]
    set x_rv [expr {$side * $xRV}]
    set x_so [expr {$side * $xSO}]
    device nfet_01v8     XMSC$suffix    $x_sc $y_nmos 0.79 0.995 {*}$nswitch
    device nfet_01v8     XMRB$suffix    $x_rb $y_nmos 0.79 0.995 {*}$nswitch
    device nfet_01v8     XMRV${suffix}N $x_rv $y_nmos 0.79 0.995 {*}$nswitch
    device nfet_01v8     XMSO${suffix}N $x_so $y_nmos 0.79 0.995 {*}$nswitch
    device pfet_01v8_lvt XMRV${suffix}P $x_rv $y_pmos 0.89 1.04  {*}$pswitch
    device pfet_01v8_lvt XMSO${suffix}P $x_so $y_pmos 0.89 1.04  {*}$pswitch
}

device nfet_01v8 XMI1N [expr {-$xINV}] $y_ninv 0.79 1.13  {*}$ninverter
device nfet_01v8 XMI2N $xINV           $y_ninv 0.79 1.13  {*}$ninverter
device pfet_01v8 XMI1P [expr {-$xINV}] $y_pinv 0.79 1.655 {*}$pinverter
device pfet_01v8 XMI2P $xINV           $y_pinv 0.79 1.655 {*}$pinverter

# The n-side capacitors are flipped so that the bottom-plate strips of the
# sense pair meet at the axis.
device cap_mim_m3_1 XCRP -7.0  16.4  2.73 2.0  w 3.6 l 3.6
device cap_mim_m3_1 XCRN  7.0  16.4  2.73 2.0  w 3.6 l 3.6
select cell XCRN
sideways
device cap_mim_m3_1 XCCP -4.68 23.35 4.48 3.75 w 7.1 l 7.1
device cap_mim_m3_1 XCCN  4.68 23.35 4.48 3.75 w 7.1 l 7.1
select cell XCCN
sideways
select clear

# ----------------------------------------------------------------------------
# Wells and supply rails
# ----------------------------------------------------------------------------

rect nwell  -6.905 5.395  6.905 9.235
rect m1    -11.115 4.98  11.115 5.21
rect m1     -6.615 5.545  6.615 5.775

# vss drop on the axis
rect     m2 -0.2 1.7 0.2 5.255
via2_at  0 1.875
via1_at  0 5.095

# vdd drops between the RV and SO columns
pair      m2 4.4 2.35 4.8 5.82
rect      m2 4.4 0.0  4.8 2.35
via2_pair 4.6 2.525
via1_pair 4.6 5.66

# Inverter sources tie to their guard rings on local interconnect.
pair li 0.275 3.66  1.015 3.96
pair li 0.275 7.345 1.015 7.645

# ----------------------------------------------------------------------------
# Bottom lines and clock buses
# ----------------------------------------------------------------------------

# vss, vdd, vcm, vbn
rect m3  -0.2    1.7   9.0    2.05
rect m3  -4.8    2.35  4.8    2.7
rect m3 -10.05   3.0   6.245  3.35
rect m3  -7.915  3.65  7.915  4.0

# p2, p1
# p1 runs on past the RB gates so that the SC pads of crip and crin have
# p1 under them, as the RB pads have p2.
rect m1 -10.495  2.18 10.495  2.5
rect m1  -9.2    2.78  9.2    3.1

# ----------------------------------------------------------------------------
# NMOS gates
# ----------------------------------------------------------------------------

pair m1 [expr {$xSC - 0.145}] 2.18 [expr {$xSC + 0.145}] 3.73
pair m1 [expr {$xRB - 0.145}] 2.78 [expr {$xRB + 0.145}] 3.73
pair m1 [expr {$xRV - 0.145}] 2.78 [expr {$xRV + 0.145}] 3.73

# SO gates hop over the p1 bus to p2 on metal2.
pair      m1 [expr {$xSO - 0.16}] 3.36 [expr {$xSO + 0.16}] 3.73
pair      m2 [expr {$xSO - 0.16}] 2.18 [expr {$xSO + 0.16}] 3.71
via1_pair $xSO 3.55
via1_pair $xSO 2.34

# Each inverter input rises on metal2 from its bus to both gates.
pair      m1 [expr {$xINV - 0.16}] 4.47  [expr {$xINV + 0.16}] 4.80
pair      m1 [expr {$xINV - 0.16}] 5.945 [expr {$xINV + 0.16}] 6.29
rect      m2 [expr {-$xINV - 0.16}] 2.78 [expr {-$xINV + 0.16}] 6.32
rect      m2 [expr {$xINV - 0.16}]  2.18 [expr {$xINV + 0.16}]  6.32
via1_at   [expr {-$xINV}] 2.94
via1_at   $xINV 2.34
via1_pair $xINV 4.635
via1_pair $xINV 6.115

# Unused gate contacts are widened to the metal1 minimum area.
foreach x [list $xSC $xRB $xRV $xSO] {
    pair m1 [expr {$x - 0.18}] [expr {$y_nmos + 0.37}] \
            [expr {$x + 0.18}] [expr {$y_nmos + 0.63}]
}
foreach x [list $xRV $xSO] {
    pair m1 [expr {$x - 0.18}] [expr {$y_pmos - 0.675}] \
            [expr {$x + 0.18}] [expr {$y_pmos - 0.415}]
}

# ----------------------------------------------------------------------------
# Switch sources and drains
# ----------------------------------------------------------------------------

# Pads widen away from the gate to take a via1; direction is 1 on the pad
# nearer the cell side and -1 on the pad nearer the axis. The SC outer pad
# reaches further out to keep the cmc column off the SC gate.
proc pad {x y direction inner outer via} {
    set near [expr {$x + $direction * $inner}]
    set far  [expr {$x + $direction * $outer}]
    rect m1 [expr {min($near, $far)}] [expr {$y - 0.21}] \
            [expr {max($near, $far)}] [expr {$y + 0.21}]
    via1_at [expr {$x + $direction * $via}] $y
}

foreach side {-1 1} {
    pad [expr {$side * $xSC}] $y_nmos $side 0.105 0.6 0.44
    foreach {column direction} [list $xSC -1 $xRB 1 $xRB -1 $xRV 1 $xSO 1 $xSO -1] {
        pad [expr {$side * $column}] $y_nmos [expr {$side * $direction}] 0.105 0.425 0.265
    }
    foreach {column direction} [list $xRV 1 $xSO 1 $xSO -1] {
        pad [expr {$side * $column}] $y_pmos [expr {$side * $direction}] 0.205 0.525 0.365
    }
}

# crop in the NMOS row, crop in the PMOS row
pair m1 3.555 4.0  5.645 4.2
pair m1 3.655 6.6  5.545 6.8

# vcm from the RV outer pads
pair      m2 5.885 2.975 6.245 6.91
via2_pair 6.065 3.175

# vbn from the RB inner pads
pair      m2 7.555 3.625 7.915 4.23
via2_pair 7.735 3.825

# ----------------------------------------------------------------------------
# PMOS gates and inverted clocks
# ----------------------------------------------------------------------------

# p2b, p1b
rect m1 -3.605 8.7 3.605 9.0
rect m1 -5.905 9.3 5.905 9.6

pair m1 [expr {$xSO - 0.155}] 7.115 [expr {$xSO + 0.155}] 9.0
pair m1 [expr {$xRV - 0.155}] 7.115 [expr {$xRV + 0.155}] 9.6

# Inverter drains reach their output column over the guard ring, which is
# as far from the outp and outn columns as the rings allow.
pair      m1 1.255 3.71  2.26 3.91
pair      m1 1.255 7.395 2.26 7.595
via1_pair 2.1 3.81
via1_pair 2.1 7.495
rect      m2 -2.26 3.65 -1.94 9.61
rect      m2  1.94 3.65  2.26 9.01
via1_at   -2.1 9.45
via1_at    2.1 8.85

# ----------------------------------------------------------------------------
# Capacitor connections
# ----------------------------------------------------------------------------

# Metal3 pads near a MIM capacitor keep 1.35 um from its edge, the larger of
# Magic's capm.11 and KLayout's capm.2b.

# outp, outn: SO inner pads up to the sense top plates
pair     m2 2.955 3.94 3.315 10.2
stack_at   -3.135 10.0
stack_at    3.135 10.0
pair     m4 2.87  9.75 3.4   20.4

# crop, cron: SO outer pads, jog under the refresh top plates
pair     m2 3.585 3.94 3.945 10.2
pair     m2 3.585 9.8  7.2   10.2
stack_at   -7.0   10.0
stack_at    7.0   10.0
pair     m4 6.75  9.75 7.25  16.4

# crip, crin: SC inner and RB outer pads, mirror images about the middle
# of the pair, join over the vss rail and rise to a tab under the bottom
# plates.
pair      m2 8.155 3.94  8.475 5.75
pair      m2 9.925 3.94 10.245 5.75
pair      m2 8.155 5.43 10.245 5.75
pair      m2 8.185 5.43  8.545 14.25
via2_pair 8.365 14.05
pair      m3 8.13  13.82 8.6   14.6

# cmc: SC outer pads up the cell sides to the sense bottom plates
pair      m2 10.63 3.94 10.95 23.2
via2_pair 10.79 23.0
pair      m3  9.16  22.0 10.96 24.0
rect      m3 -0.2   19.6  0.2  27.1

# Shield
# A vss plate covers p1b where it runs under the refresh capacitors, and a
# vss column stands between it and the crip and crin risers. The bottom
# plates otherwise couple to p1b across several microns.
pair      m2 7.59 4.935 7.91 9.66
pair      m2 4.09 7.05  7.91 9.66
via1_pair 7.75 5.095

# outp, outn pin stacks
pair        m4   4.6  26.3  5.4 28.75
pair        m3   4.6  28.25 5.4 28.75
square_pair via3 0.32 5.0 28.5
square_pair via2 0.28 5.0 28.5

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# vcm column, vbn on the p-side RB drain
rect    m2 -10.05 0.0 -9.65  3.4
via2_at -9.85 3.175
rect    m2 -7.915 0.0 -7.555 3.625

# p1, p2 columns
rect    m2 -0.8 0.0 -0.4 3.1
via1_at -0.6 2.94
rect    m2  0.4 0.0  0.8 2.5
via1_at  0.6 2.34

# vss column
rect    m2 8.6 0.0 9.0 2.05
via2_at 8.8 1.875

proc pin {name index x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    label $name FreeSans 0.4um 0 0 0 c m2
    port make $index
}

pin outp 1  -5.75   27.3  -4.25   28.8
pin outn 2   4.25   27.3   5.75   28.8
pin cmc  3 -11.405  22.25 -9.905  23.75
pin vcm  4 -10.6     0.0  -9.1     1.5
pin vbn  5  -8.6     0.0  -7.1     1.5
pin p1   6  -1.85    0.0  -0.35    1.5
pin p2   7   0.35    0.0   1.85    1.5
pin vdd  8   3.1     0.0   6.1     1.5
pin vss  9   7.3     0.0  10.3     1.5

# ----------------------------------------------------------------------------
# Inner net labels
# ----------------------------------------------------------------------------

proc net_label {name layer x y} {
    global offset
    set left [microns [expr {$x + $offset}]]
    box $left [microns $y] $left [microns $y]
    label $name FreeSans 0.3um 0 0 0 c $layer
}

net_label crop m1 -4.2 4.1
net_label cron m1  4.2 4.1
net_label crip m2 -9.2 5.59
net_label crin m2  9.2 5.59
net_label p1b  m1 -4.5 9.45
net_label p2b  m1  3.0 8.85

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "cmfb_sc bbox [lmap value [box values] {expr {$value * 0.005}}] um"
save cmfb_sc
writeall force
gds write cmfb_sc.gds
quit -noprompt
