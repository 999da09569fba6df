powerup whole modulator from rest on a 1 us supply ramp, 0.3 FS DC, 139 cycles

* ============================================================================
* powerup.spice  whole modulator starting from rest
* ============================================================================

.include ../ip/int1.spice
.include ../ip/int2.spice
.include ../ip/modulator.spice

.param xin    = 0.3
.param vdiff  = {xin * (vrefp - vrefn)}
.param tramp  = 1u
.param tclock = 1u

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* Power-up order: the off-chip reference and input driver share the supply,
* so vcm, both references and the input rise with it over the same ramp and
* no pin sits above the rail. The clocks stay low until the supply is up.
VDD     vdds  0     PWL(0 0 {tramp} {vdd})
RDD     vdds  vdd   1
VCMS    vcms  0     PWL(0 0 {tramp} {vcm})
RCM     vcms  vcm   20
VRPS    vrps  0     PWL(0 0 {tramp} {vrefp})
RRP     vrps  vrefp 20
VRNS    vrns  0     PWL(0 0 {tramp} {vrefn})
RRN     vrns  vrefn 20

* ----------------------------------------------------------------------------
* Input, 0.3 FS differential DC
* ----------------------------------------------------------------------------
VINP    vips  0     PWL(0 0 {tramp} {vcm + vdiff / 2})
RINP    vips  vinp  100
VINN    vins  0     PWL(0 0 {tramp} {vcm - vdiff / 2})
RINN    vins  vinn  100

* ----------------------------------------------------------------------------
* Clock phases, 100 ns period, 0.2 ns edges
* ----------------------------------------------------------------------------
* The clocks start at tclock, a whole number of cycles, so cycle n still
* begins at (n - 1) x 100 ns. p1 and p1d rise 0.1 ns early, as in
* modulator_dc.
VP1     p1s   0     PULSE(0 {vdd} {tclock - 0.1n} 0.2n 0.2n 45.8n 100n)
RP1     p1s   p1    50
VP1D    p1ds  0     PULSE(0 {vdd} {tclock - 0.1n} 0.2n 0.2n 47.3n 100n)
RP1D    p1ds  p1d   50
VP2     p2s   0     PULSE(0 {vdd} {tclock + 49.9n} 0.2n 0.2n 45.8n 100n)
RP2     p2s   p2    50
VP2D    p2ds  0     PULSE(0 {vdd} {tclock + 49.9n} 0.2n 0.2n 47.3n 100n)
RP2D    p2ds  p2d   50

* ----------------------------------------------------------------------------
* Modulator and the logic inputs it drives
* ----------------------------------------------------------------------------
* No node is set with .ic, so the run starts from the operating point with
* every source at 0 V.
XMOD    vinp  vinn  vcm  vrefp vrefn p1 p1d p2 p2d d1 d2 vdd 0  modulator
CLD1    d1    0     20f
CLD2    d2    0     20f

.control
set wr_singlescale
set wr_vecnames
* Time points closer than 0.1 ps print alike at the default precision, and
* the capture reader refuses a time that does not increase.
set numdgt=15
save v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(d1) v(d2)
tran 0.2n 14u 0 2n

* Capture for the post step
let v1p = v(xmod.v1p)
let v1n = v(xmod.v1n)
let v2p = v(xmod.v2p)
let v2n = v(xmod.v2n)
let d1 = v(d1)
let d2 = v(d2)
wrdata capture.txt v1p v1n v2p v2n d1 d2
.endc
.end
