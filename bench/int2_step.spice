int2_step second integrator settling, -0.8 V to +0.8 V on v1

* ============================================================================
* int2_step.spice  second integrator step settling into 1%
* ============================================================================

.include ../ip/bias.spice
.include ../ip/sw2.spice
.include ../ip/comparator.spice
.include ../ip/int2.spice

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
* First-stage output and decisions
* ----------------------------------------------------------------------------
* With v1 at -FS and both decisions low, Cs2 takes exactly what Cd1 and Cd2
* give back, so the output holds its start value while the CMFB settles. v1
* then steps to +FS for the measured cycle, which moves v2 by Cs2/Cf2 times
* 1.6 V, the same 0.8 V step as the first integrator's bench. The 100 ohm
* stands in for the first integrator's closed-loop output.
VV1P    v1ps  0     PWL(0 {vcm - vfs / 2} {tstep - 80n} {vcm - vfs / 2} {tstep - 79.8n} {vcm + vfs / 2})
RV1P    v1ps  v1p   100
VV1N    v1ns  0     PWL(0 {vcm + vfs / 2} {tstep - 80n} {vcm + vfs / 2} {tstep - 79.8n} {vcm - vfs / 2})
RV1N    v1ns  v1n   100
RD1     0     d1    1k
RD2     0     d2    1k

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
* Second integrator with its switches
* ----------------------------------------------------------------------------
XSW2    v1p   v1n   vcm   vrefp vrefn d1    d2    p1    p1d   p2    p2d
+       bsp   bsn   b1p   b1n   b2p   b2n   ctp   ctn   sump  sumn  vdd   0
+       sw2
XINT2   bsp   bsn   b1p   b1n   b2p   b2n   ctp   ctn   sump  sumn  v2p   v2n
+       vbn   vbp   vcn   vcp   p1    p2    vcm   vdd   0     int2
CWBSP   bsp   0     50f
CWBSN   bsn   0     50f
CWB1P   b1p   0     50f
CWB1N   b1n   0     50f
CWB2P   b2p   0     50f
CWB2N   b2n   0     50f
CWTP    ctp   0     50f
CWTN    ctn   0     50f
CWSP    sump  0     50f
CWSN    sumn  0     50f

* ----------------------------------------------------------------------------
* Output load: comparator and wiring
* ----------------------------------------------------------------------------
CWV2P   v2p   0     50f
CWV2N   v2n   0     50f
XCMP    v2p   v2n   p2d   dq    dqb   vdd   0     comparator
CWDQ    dq    0     50f
CWDQB   dqb   0     50f

* ----------------------------------------------------------------------------
* Start state, output at -0.4 V
* ----------------------------------------------------------------------------
.param cmc0 = 0.674
.ic v(v2p)={vcm - 0.2} v(v2n)={vcm + 0.2} v(sump)={vcm} v(sumn)={vcm}
.ic v(xint2.cmc)={cmc0}
.ic v(xint2.xcmfb_crip)={cmc0} v(xint2.xcmfb_crin)={cmc0}
.ic v(xint2.xcmfb_crop)={vcm} v(xint2.xcmfb_cron)={vcm}
.ic v(xcmp.lp)=0 v(xcmp.ln)={vdd} v(xcmp.qi)={vdd} v(xcmp.qbi)=0

.control
save v(v2p) v(v2n) v(p2) v(vdds)
tran 0.1n 3.44u 0 0.5n
let v2 = v(v2p) - v(v2n)
let p2_half = v(p2) - v(vdds) / 2

* Step from the last p2 rising edge
* A settling error of stage 2 scales every step of v2 alike, which its
* comparator does not see, so the row takes 1%. The 0.1% time is printed
* beside it for comparison with the first stage.
meas tran t_rise when p2_half=0 rise=LAST
meas tran v_start find v2 at=3.049u
meas tran v_final find v2 at=3.43u
let step_v = v_final - v_start
let band = abs(step_v) * 1e-2
let err = abs(v2 - v_final) - band
meas tran t_settle when err=0 cross=LAST
let band_fine = abs(step_v) * 1e-3
let err_fine = abs(v2 - v_final) - band_fine
meas tran t_fine when err_fine=0 cross=LAST
let settle_ns = (t_settle - t_rise) * 1e9
let settle_fine_ns = (t_fine - t_rise) * 1e9
echo "step_v = $&step_v"
echo "settle_ns = $&settle_ns"
echo "settle_fine_ns = $&settle_fine_ns"
.endc
.end
