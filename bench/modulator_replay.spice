modulator_replay whole modulator under a -6 dBFS sine, 240 cycles

* ============================================================================
* modulator_replay.spice  transistor record for the model's replay
* ============================================================================

* The command bench puts the corner header, the cells and the parents ahead
* of this text. The tone makes one period in 256 cycles, so the 200 replayed
* cycles cover most of the first integrator's range.

.param fin   = {10e6 / 256}
.param apeak = {(vrefp - vrefn) / 4}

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
* Input, -6 dBFS differential sine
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
* The switched-capacitor CMFB has no DC path and the latches start
* metastable, so outputs, summing nodes, cmc, CMFB plates and latches are set.
.param cmc0 = 0.674
.param v1start = 0
.include modulator_ic.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(d1) v(d2) v(xmod.cb1p) v(xmod.cb1n)
tran 0.2n 24.05u 0 2n
let v1p = v(xmod.v1p)
let v1n = v(xmod.v1n)
let v2p = v(xmod.v2p)
let v2n = v(xmod.v2n)
let d1 = v(d1)
let d2 = v(d2)
let cb1p = v(xmod.cb1p)
let cb1n = v(xmod.cb1n)
wrdata capture.txt v1p v1n v2p v2n d1 d2 cb1p cb1n
.endc
.end
