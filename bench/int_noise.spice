int_noise charge noise each integrator keeps from its p1 and p2 phases

* ============================================================================
* int_noise.spice  sampled noise of both integrators, static phases
* ============================================================================

* The command bench puts the corner header, the cells and the parents ahead
* of this text. ngspice has no periodic noise analysis, so each phase is
* held static and the noise of the charge that the phase leaves behind is
* integrated over frequency. That is an estimate of the sampled noise.

.param phase = 2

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
XBIAS1  vbn1  vbp1  vcn1  vcp1  vdd   0     bias1
XBIAS2  vbn2  vbp2  vcn2  vcp2  vdd   0     bias
CWBN1   vbn1  0     50f
CWBN2   vbn2  0     50f

* ----------------------------------------------------------------------------
* Phases held static, decisions fixed
* ----------------------------------------------------------------------------
VP1     p1s   0     {phase == 1 ? vdd : 0}
RP1     p1s   p1    50
VP1D    p1ds  0     {phase == 1 ? vdd : 0}
RP1D    p1ds  p1d   50
VP2     p2s   0     {phase == 2 ? vdd : 0}
RP2     p2s   p2    50
VP2D    p2ds  0     {phase == 2 ? vdd : 0}
RP2D    p2ds  p2d   50
VDHI    dhi   0     {vdd}
RD1     dhi   d1    1k
RD2     0     d2    1k

* ----------------------------------------------------------------------------
* Stage 1: input at vcm through its source resistance
* ----------------------------------------------------------------------------
VIN1    vin1  0     {vcm} AC 1
RINP    vin1  vinp  100
RINN    vcm   vinn  100
XSW1    vinp  vinn  vcm   vrefp vrefn d1    p1    p1d   p2    p2d
+       cb1p  cb1n  ct1p  ct1n  s1p   s1n   vdd   0     sw1
XINT1   cb1p  cb1n  ct1p  ct1n  s1p   s1n   v1p   v1n   vbn1  vbp1  vcn1  vcp1
+       p1    p2    vcm   vdd   0     int1
XCMP1   v1p   v1n   p2d   q1d   q1b   vdd   0     comparator
CWB1P   cb1p  0     50f
CWB1N   cb1n  0     50f
CWT1P   ct1p  0     50f
CWT1N   ct1n  0     50f
CWS1P   s1p   0     50f
CWS1N   s1n   0     50f
CWV1P   v1p   0     50f
CWV1N   v1n   0     50f

* ----------------------------------------------------------------------------
* Stage 2, sampling the first output
* ----------------------------------------------------------------------------
XSW2    v1p   v1n   vcm   vrefp vrefn d1    d2    p1    p1d   p2    p2d
+       bs2p  bs2n  bd1p  bd1n  bd2p  bd2n  ct2p  ct2n  s2p   s2n   vdd   0
+       sw2
XINT2   bs2p  bs2n  bd1p  bd1n  bd2p  bd2n  ct2p  ct2n  s2p   s2n   v2p   v2n
+       vbn2  vbp2  vcn2  vcp2  p1    p2    vcm   vdd   0     int2
XCMP2   v2p   v2n   p2d   q2d   q2b   vdd   0     comparator
CWBS2P  bs2p  0     50f
CWBS2N  bs2n  0     50f
CWBD1P  bd1p  0     50f
CWBD1N  bd1n  0     50f
CWBD2P  bd2p  0     50f
CWBD2N  bd2n  0     50f
CWT2P   ct2p  0     50f
CWT2N   ct2n  0     50f
CWS2P   s2p   0     50f
CWS2N   s2n   0     50f
CWV2P   v2p   0     50f
CWV2N   v2n   0     50f

* ----------------------------------------------------------------------------
* DC paths that the clocked circuit has no need of
* ----------------------------------------------------------------------------
* The summing nodes and cmc have no DC path with the phases held. 10 Gohm
* across each Cf sets the operating point; 1 Tohm let switch leakage push
* the outputs to the rail. Another 10 Gohm from each summing node to vcm
* holds their common mode, which on the drawn cells otherwise sat at
* 1.22 V in p2 at ss_1v7_105c. cmc is set through 1 Gohm to the
* level that puts the output common mode at vcm. None of these resistors
* makes noise (noisy=0), because the clocked circuit has none of them.
RF1P    s1p   v1p   10G   noisy=0
RF1N    s1n   v1n   10G   noisy=0
RF2P    s2p   v2p   10G   noisy=0
RF2N    s2n   v2n   10G   noisy=0
RS1P    s1p   vcm   10G   noisy=0
RS1N    s1n   vcm   10G   noisy=0
RS2P    s2p   vcm   10G   noisy=0
RS2N    s2n   vcm   10G   noisy=0
VSET1   set1  0     0.6
RC1     xint1.cmc set1 1G noisy=0
VSET2   set2  0     0.6
RC2     xint2.cmc set2 1G noisy=0

* ----------------------------------------------------------------------------
* Probes of the charge each cycle moves, in volts of the integrator's output
* ----------------------------------------------------------------------------
* The sampling and DAC capacitors bring the charge that p1 leaves on them and
* take away the charge that p2 leaves on them, with the gains Cs/Cf and
* Cd/Cf, so one probe a stage reads both phases. Cf's own charge also holds
* the summing node's parasitic times the OTA's noise, which the next p2
* gives back, so it is not probed. The probes are chained linear sources
* that drive nothing, because ngspice gives a behavioural source no noise.
EQ1A    q1a   0     ct1p  cb1p  0.5
EQ1     q1    q1a   ct1n  cb1n  -0.5
EQ2A    q2a   0     ct2p  bs2p  0.5
EQ2B    q2b   q2a   ct2n  bs2n  -0.5
EQ2C    q2c   q2b   ct2p  bd1p  0.25
EQ2D    q2d   q2c   ct2n  bd1n  -0.25
EQ2E    q2e   q2d   ct2p  bd2p  0.25
EQ2     q2    q2e   ct2n  bd2n  -0.25

.options sparse

.control
* onoise_total is the rms voltage over the analysis' span
foreach phase 1 2
  alterparam phase = $phase
  reset

  * Output common mode at vcm, by the cmc level
  op
  let set1_lo = v(vbn1) - 0.015
  let set1_hi = v(vbn1) + 0.015
  dc VSET1 $&set1_lo $&set1_hi 0.003
  let cm1 = (v(v1p) + v(v1n)) / 2 - v(vcm)
  meas dc set1_v when cm1=0
  alter VSET1 dc = $&set1_v
  let set2_lo = v(vbn2)[0] - 0.015
  let set2_hi = v(vbn2)[0] + 0.015
  dc VSET2 $&set2_lo $&set2_hi 0.003
  let cm2 = (v(v2p) + v(v2n)) / 2 - v(vcm)
  meas dc set2_v when cm2=0
  alter VSET2 dc = $&set2_v

  * Whole spectrum, then the band alone
  foreach stage 1 2
    noise v(q$stage) VIN1 dec 20 100 10G
    let total = onoise_total
    echo "noise_p$phase stage$stage total = $&total"
    noise v(q$stage) VIN1 dec 40 100 78.125k
    let band = onoise_total
    echo "noise_p$phase stage$stage band = $&band"
  end
end
.endc
.end
