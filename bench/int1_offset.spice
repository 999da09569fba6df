int1_offset first integrator input-referred offset, zero differential input

* ============================================================================
* int1_offset.spice  first integrator offset from its drift
* ============================================================================

.include ../ip/int1.spice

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
XBIAS   vbn   vbp   vcn   vcp   vdd   0     bias1

* ----------------------------------------------------------------------------
* Input and decision
* ----------------------------------------------------------------------------
* Both inputs sit at vcm. d is low in even cycles and high in odd ones,
* changing 1 ns after p2d falls as the comparator would, so the DAC charge
* cancels over every pair of cycles.
VINP    vips  0     {vcm}
RINP    vips  vinp  100
VINN    vins  0     {vcm}
RINN    vins  vinn  100
VD      ds    0     PULSE(0 {vdd} 98.4n 0.2n 0.2n 99.8n 200n)
RD      ds    d     1k
CWD     d     0     50f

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
* Start state, output at -0.2 V
* ----------------------------------------------------------------------------
* The first DAC step takes the output to +0.2 V, and it then alternates
* about zero.
.param cmc0 = 0.674
.include int1_offset_ic.spice

.control
save v(v1p) v(v1n) v(vcms) v(vrps) v(vrns)
tran 0.1n 5.4u 0 2n
let v1 = v(v1p) - v(v1n)
let vcm_out = (v(v1p) + v(v1n)) / 2 - v(vcms)
let vref = v(vrps)[0] - v(vrns)[0]

* ----------------------------------------------------------------------------
* Output at the end of p2, cycles 28 to 53
* ----------------------------------------------------------------------------
* Each sample is taken 1 ns before p2 falls, so a glitch that repeats every
* cycle is in every sample and drops out of the differences. Cycle k
* starts at k * 100 ns, and d is low in even cycles. The window opens at
* cycle 28 because cmc starts at its typical level, and at ss_1v7_m40c the
* output common mode needs about 24 cycles to come within 0.1 mV of vcm.
foreach cycle 28 29 30 40 41 51 52 53
  let t_sample = $cycle * 100n + 95n
  meas tran s_$cycle find v1 at=$&t_sample
end
meas tran cm_end find vcm_out at=5.395u

* ----------------------------------------------------------------------------
* Gain and drift
* ----------------------------------------------------------------------------
* A pair of cycles takes one DAC step of each sign, so the pair average
* moves only by the charge that every cycle leaves on Cf whatever d is,
* which is the OTA offset and the mismatch of the switch charge. The output
* swings evenly about that average, which starts near zero, so the leak
* takes only (1 - p) of the average each cycle and lowers the drift by 1%
* at most over this window.
let gain_first = (s_28 - 2 * s_29 + s_30) / (2 * vref)
let gain_last = (2 * s_52 - s_51 - s_53) / (2 * vref)
let int1_gain = (gain_first + gain_last) / 2
let center_first = (s_28 + s_29) / 2
let center_mid = (s_40 + s_41) / 2
let center_last = (s_52 + s_53) / 2
let drift_first = (center_mid - center_first) / 12
let drift_last = (center_last - center_mid) / 12
let drift = (center_last - center_first) / 24
let drift_uv = drift * 1e6
let offset_mv = drift / int1_gain * 1e3
let cm_mv = cm_end * 1e3

* ----------------------------------------------------------------------------
* Validity
* ----------------------------------------------------------------------------
* A clipped or stalled output drifts slowly and would read as a small
* offset, so the run prints no offset unless both DAC steps have their
* size at each end of the window, the output stays within +-0.5 V and the
* two halves of the window drift alike.
let invalid = 0
if abs(gain_first - 0.5) > 0.1
  let invalid = invalid + 1
end
if abs(gain_last - 0.5) > 0.1
  let invalid = invalid + 1
end
if abs(center_last) > 0.3
  let invalid = invalid + 1
end
if abs(drift_first - drift_last) > 0.05 * abs(drift) + 5u
  let invalid = invalid + 1
end

echo "int1_gain = $&int1_gain"
echo "drift_uv = $&drift_uv"
echo "cm_mv = $&cm_mv"
echo "offset_checks_failed = $&invalid"
if invalid > 0
  echo "offset_mv = nan"
else
  echo "offset_mv = $&offset_mv"
end
.endc
.end
