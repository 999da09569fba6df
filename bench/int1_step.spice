int1_step first integrator settling, -0.4 V to +0.4 V differential

* ============================================================================
* int1_step.spice  first integrator step settling into 0.1%
* ============================================================================

.include ../ip/bias.spice
.include ../ip/sw1.spice
.include ../ip/sw2.spice
.include ../ip/comparator.spice
.include ../ip/int1.spice

.param warm = 30
.param tstep = {warm * 100n + 50n}
.param vfs = {vrefp - vrefn}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
VDD     vdds  0     {vdd}
RDD     vdds  vdd   1
VCMS    vcms  0     {vcm}
RCM     vcms  vcm   20
VRPS    vrps  0     {vrefp}
RRP     vrps  vrefp 20
VRNS    vrns  0     {vrefn}
RRN     vrns  vrefn 20
XBIAS   vbn   vbp   vcn   vcp   vdd   0     bias

* ----------------------------------------------------------------------------
* Input and decision
* ----------------------------------------------------------------------------
* With x at -FS and d low the sampled input equals the DAC level, so the
* output holds its start value while the CMFB settles. The input then steps
* to +FS for the measured cycle, which moves the output by 0.8 V.
VINP    vips  0     PWL(0 {vcm - vfs / 2} {tstep - 80n} {vcm - vfs / 2} {tstep - 79.8n} {vcm + vfs / 2})
RINP    vips  vinp  100
VINN    vins  0     PWL(0 {vcm + vfs / 2} {tstep - 80n} {vcm + vfs / 2} {tstep - 79.8n} {vcm - vfs / 2})
RINN    vins  vinn  100
RD      0     d     1k

* ----------------------------------------------------------------------------
* Clock phases: warm-up cycles, then one cycle with p2 held for 400 ns
* ----------------------------------------------------------------------------
VP1     p1s   0     PULSE(0 {vdd} 0 0.2n 0.2n 45.7n 100n {warm + 1})
RP1     p1s   p1    50
VP1D    p1ds  0     PULSE(0 {vdd} 0 0.2n 0.2n 47.2n 100n {warm + 1})
RP1D    p1ds  p1d   50
VP2A    p2a   0     PULSE(0 {vdd} 49.9n 0.2n 0.2n 45.8n 100n {warm})
VP2B    p2s   p2a   PULSE(0 {vdd} {tstep - 0.1n} 0.2n 0.2n 400n 1u 1)
RP2     p2s   p2    50
VP2DA   p2da  0     PULSE(0 {vdd} 49.9n 0.2n 0.2n 47.3n 100n {warm})
VP2DB   p2ds  p2da  PULSE(0 {vdd} {tstep - 0.1n} 0.2n 0.2n 401.5n 1u 1)
RP2D    p2ds  p2d   50

* ----------------------------------------------------------------------------
* First integrator with its switches
* ----------------------------------------------------------------------------
XSW1    vinp  vinn  vcm   vrefp vrefn d     p1    p1d   p2    p2d
+       cbp   cbn   ctp   ctn   sump  sumn  vdd   0     sw1
XINT1   cbp   cbn   ctp   ctn   sump  sumn  v1p   v1n   vbn   vbp   vcn   vcp
+       p1    p2    vcm   vdd   0     int1
CWBP    cbp   0     50f
CWBN    cbn   0     50f
CWTP    ctp   0     50f
CWTN    ctn   0     50f
CWSP    sump  0     50f
CWSN    sumn  0     50f

* ----------------------------------------------------------------------------
* Next stage: comparator, stage-2 switches and capacitors, wiring
* ----------------------------------------------------------------------------
CWV1P   v1p   0     50f
CWV1N   v1n   0     50f
XCMP    v1p   v1n   p2d   dq    dqb   vdd   0     comparator
CWDQ    dq    0     50f
CWDQB   dqb   0     50f
XSW2    v1p   v1n   vcm   vrefp vrefn d     d     p1    p1d   p2    p2d
+       bsp   bsn   b1p   b1n   b2p   b2n   ct2p  ct2n  s2p   s2n   vdd   0
+       sw2
XC2P1   ct2p  bsp   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XC2P2   ct2p  bsp   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XC2N1   ct2n  bsn   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XC2N2   ct2n  bsn   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XC21P   ct2p  b1p   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XC21N   ct2n  b1n   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XC22P   ct2p  b2p   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XC22N   ct2n  b2n   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
CWBS2P  bsp   0     50f
CWBS2N  bsn   0     50f
CWB1P   b1p   0     50f
CWB1N   b1n   0     50f
CWB2P   b2p   0     50f
CWB2N   b2n   0     50f
CWT2P   ct2p  0     50f
CWT2N   ct2n  0     50f
CWS2P   s2p   0     80f
CWS2N   s2n   0     80f

* ----------------------------------------------------------------------------
* Start state, output at -0.4 V
* ----------------------------------------------------------------------------
.param cmc0 = 0.674
.include int1_step_ic.spice

.control
save v(v1p) v(v1n) v(p2) v(vdds)
tran 0.1n 3.44u 0 0.5n
let v1 = v(v1p) - v(v1n)
let p2_half = v(p2) - v(vdds) / 2

* Step from the last p2 rising edge
meas tran t_rise when p2_half=0 rise=LAST
meas tran v_start find v1 at=3.049u
meas tran v_final find v1 at=3.43u
let step_v = v_final - v_start
let band = abs(step_v) * 1e-3
let err = abs(v1 - v_final) - band
meas tran t_settle when err=0 cross=LAST
let settle_ns = (t_settle - t_rise) * 1e9
echo "step_v = $&step_v"
echo "settle_ns = $&settle_ns"
.endc
.end
