int1_step first integrator settling in the running modulator, both directions

* ============================================================================
* int1_step.spice  first integrator 0.8 V steps in the modulator
* ============================================================================

.include ../ip/bias.spice
.include ../ip/bias1.spice
.include ../ip/sw1.spice
.include ../ip/sw2.spice
.include ../ip/comparator.spice
.include ../ip/int1.spice
.include ../ip/int2.spice
.include ../ip/modulator.spice

* Run length and time step
* The output common mode leaves the start state 240 mV high at ss_1v7_m40c
* and needs 30 cycles to come within 0.3 mV, and each mV left shows as
* about 0.03 ns of settling. Halving tmax from 0.2 ns moves the figure by
* under 0.01 ns at every corner.
.param warm = 30
.param hold = 5
.param tmax = 0.2n
.param vfs = {vrefp - vrefn}

* First measured cycle, p2 held for 400 ns, then the second
.param tdown = {warm * 100n + 50n}
.param tseg = {warm * 100n + 500n}
.param tup = {tseg + hold * 100n + 50n}
.param tend = {tup + 390n}
.csparam tend = {tend}
.csparam tmax = {tmax}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VDD     vdds  0     {vdd}
RDD     vdds  vdd   1
VCMS    vcms  0     {vcm}
RCM     vcms  vcm   20
VRPS    vrps  0     {vrefp}
RRP     vrps  vrefp 20
VRNS    vrns  0     {vrefn}
RRN     vrns  vrefn 20

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* At +FS with d1 high the sampled input equals the DAC level, so v1 holds
* +0.4 V while the loops settle. In p2 of the cycle before each measured one
* the input turns to the other end of full scale, which moves v1 by 0.8 V
* against the last decision: down to -0.4 V, then after the hold cycles
* back up to +0.4 V.
VINP    vips  0     PWL(0 {vcm + vfs / 2} {tdown - 80n} {vcm + vfs / 2} {tdown - 79.8n} {vcm - vfs / 2}
+                       {tup - 80n} {vcm - vfs / 2} {tup - 79.8n} {vcm + vfs / 2})
RINP    vips  vinp  100
VINN    vins  0     PWL(0 {vcm - vfs / 2} {tdown - 80n} {vcm - vfs / 2} {tdown - 79.8n} {vcm + vfs / 2}
+                       {tup - 80n} {vcm + vfs / 2} {tup - 79.8n} {vcm - vfs / 2})
RINN    vins  vinn  100

* ----------------------------------------------------------------------------
* Clock phases
* ----------------------------------------------------------------------------
* Two segments of cycles, each ending in a cycle whose p2 is held for
* 400 ns. Each phase is a chain of pulse trains that are low outside their
* own pulses.
VP1A    p1a   0     PULSE(0 {vdd} 0 0.2n 0.2n 45.7n 100n {warm + 1})
VP1B    p1s   p1a   PULSE(0 {vdd} {tseg} 0.2n 0.2n 45.7n 100n {hold + 1})
RP1     p1s   p1    50
VP1DA   p1da  0     PULSE(0 {vdd} 0 0.2n 0.2n 47.2n 100n {warm + 1})
VP1DB   p1ds  p1da  PULSE(0 {vdd} {tseg} 0.2n 0.2n 47.2n 100n {hold + 1})
RP1D    p1ds  p1d   50
VP2A    p2a   0     PULSE(0 {vdd} 49.9n 0.2n 0.2n 45.8n 100n {warm})
VP2B    p2b   p2a   PULSE(0 {vdd} {tdown - 0.1n} 0.2n 0.2n 400n 1u 1)
VP2C    p2c   p2b   PULSE(0 {vdd} {tseg + 49.9n} 0.2n 0.2n 45.8n 100n {hold})
VP2D    p2s   p2c   PULSE(0 {vdd} {tup - 0.1n} 0.2n 0.2n 400n 1u 1)
RP2     p2s   p2    50
VP2DA   p2da  0     PULSE(0 {vdd} 49.9n 0.2n 0.2n 47.3n 100n {warm})
VP2DB   p2db  p2da  PULSE(0 {vdd} {tdown - 0.1n} 0.2n 0.2n 401.5n 1u 1)
VP2DC   p2dc  p2db  PULSE(0 {vdd} {tseg + 49.9n} 0.2n 0.2n 47.3n 100n {hold})
VP2DD   p2ds  p2dc  PULSE(0 {vdd} {tup - 0.1n} 0.2n 0.2n 401.5n 1u 1)
RP2D    p2ds  p2d   50

* ----------------------------------------------------------------------------
* Modulator and the logic inputs it drives
* ----------------------------------------------------------------------------
XMOD    vinp  vinn  vcm  vrefp vrefn p1 p1d p2 p2d d1 d2 vdd 0  modulator
CLD1    d1    0     20f
CLD2    d2    0     20f

* ----------------------------------------------------------------------------
* Start state, v1 at +0.4 V with d1 high
* ----------------------------------------------------------------------------
.param cmc0 = 0.674
.param v1start = 0.4
.include modulator_ic.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(xmod.v1p) v(xmod.v1n) v(p2) v(p2d) v(vdds)
tran 0.05n $&tend 0 $&tmax
let v1p = v(xmod.v1p)
let v1n = v(xmod.v1n)
let p2 = v(p2)
let p2d = v(p2d)
let vdd = v(vdds)
wrdata capture.txt v1p v1n p2 p2d vdd
.endc
.end
