modulator_sine whole modulator, -6 dBFS differential sine

* ============================================================================
* modulator_sine.spice  whole modulator under a -6 dBFS sine
* ============================================================================

.include ../ip/int1.spice
.include ../ip/int2.spice
.include ../ip/modulator.spice

* ----------------------------------------------------------------------------
* Record
* ----------------------------------------------------------------------------
* The tone runs exactly bins periods over the record of cycles that follows
* the warm-up, so a long record can go straight into an FFT. Three periods
* in 4096 cycles put the tone at 7.3 kHz, with its second and third
* harmonics in the band and 22 bins of the band left for noise. The post step
* takes 40 warm-up cycles and reads the record length from the end of the
* capture, 50 ns into the cycle after the last. The expressions that hold
* cycles have no spaces, because signoff looks for a swept parameter by the
* first word after an equals sign.
.param warm   = 40
.param cycles = 4096
.param bins   = 3
.param period = 100n
.param fin    = {bins/(cycles*period)}
.param apeak  = {(vrefp - vrefn) / 4}
.csparam tstop = {(warm+cycles)*period+50n}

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
* Input, 0.4 V differential peak
* ----------------------------------------------------------------------------
VINP    vips  0     SIN({vcm}  {apeak} {fin} 0 0 0)
RINP    vips  vinp  100
VINN    vins  0     SIN({vcm} {-apeak} {fin} 0 0 0)
RINN    vins  vinn  100

* ----------------------------------------------------------------------------
* Clock phases, 100 ns period, 0.2 ns edges
* ----------------------------------------------------------------------------
VP1     p1s   0     PULSE({vdd} 0 45.9n 0.2n 0.2n 53.8n 100n)
RP1     p1s   p1    50
VP1D    p1ds  0     PULSE({vdd} 0 47.4n 0.2n 0.2n 52.3n 100n)
RP1D    p1ds  p1d   50
VP2     p2s   0     PULSE(0 {vdd} 49.9n 0.2n 0.2n 45.8n 100n)
RP2     p2s   p2    50
VP2D    p2ds  0     PULSE(0 {vdd} 49.9n 0.2n 0.2n 47.3n 100n)
RP2D    p2ds  p2d   50

* ----------------------------------------------------------------------------
* Modulator and the logic inputs it drives
* ----------------------------------------------------------------------------
XMOD    vinp  vinn  vcm  vrefp vrefn p1 p1d p2 p2d d1 d2 vdd 0  modulator
CLD1    d1    0     20f
CLD2    d2    0     20f

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------
.param cmc0 = 0.674
.param v1start = 0
.include modulator_ic.spice

.control
set wr_singlescale
set wr_vecnames
save v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(d1) v(d2)
tran 1n $&tstop 0 1n

* Capture for the post step
* The capture is put on the 1 ns grid of the output step to keep long
* records small. Every sample that the post step takes falls on that grid.
linearize v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(d1) v(d2)
let v1p = v(xmod.v1p)
let v1n = v(xmod.v1n)
let v2p = v(xmod.v2p)
let v2n = v(xmod.v2n)
let d1 = v(d1)
let d2 = v(d2)
wrdata capture.txt v1p v1n v2p v2n d1 d2
.endc
.end
