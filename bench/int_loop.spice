int_loop loop gain of both integrators by Tian's method, p2, p1 and non-overlap

* ============================================================================
* int_loop.spice  integrating loop margins by Tian's method
* ============================================================================

.include fixtures/stage1_open.spice
.include fixtures/stage2_open.spice

* ----------------------------------------------------------------------------
* Supplies, references and bias, a separate set for each copy
* ----------------------------------------------------------------------------
* A shared reference would carry one copy's injection into the other through
* its source resistance, and Tian's method needs the two copies apart.
.subckt supplies vdd vcm vrefp vrefn vinp vinn
VDD     vdds  0     {vdd}
RDD     vdds  vdd   1
VCMS    vcms  0     {vcm}
RCM     vcms  vcm   20
VRPS    vrps  0     {vrefp}
RRP     vrps  vrefp 20
VRNS    vrns  0     {vrefn}
RRN     vrns  vrefn 20
RINP    vcm   vinp  100
RINN    vcm   vinn  100
.ends supplies

XSUP1A  vdd1a vcm1a vrp1a vrn1a vip1a vin1a supplies
XSUP1B  vdd1b vcm1b vrp1b vrn1b vip1b vin1b supplies
XSUP2A  vdd2a vcm2a vrp2a vrn2a vip2a vin2a supplies
XSUP2B  vdd2b vcm2b vrp2b vrn2b vip2b vin2b supplies

* Each stage's own bias cell
XB1A    vbn1a vbp1a vcn1a vcp1a vdd1a 0     bias1
XB1B    vbn1b vbp1b vcn1b vcp1b vdd1b 0     bias1
XB2A    vbn2a vbp2a vcn2a vcp2a vdd2a 0     bias
XB2B    vbn2b vbp2b vcn2b vcp2b vdd2b 0     bias

* ----------------------------------------------------------------------------
* Phases held at DC, set for each run
* ----------------------------------------------------------------------------
* phase 0 is the non-overlap gap, with every switch open.
.param phase = 2
VP1     p1s   0     {phase == 1 ? vdd : 0}
RP1     p1s   p1    50
VP1D    p1ds  0     {phase == 1 ? vdd : 0}
RP1D    p1ds  p1d   50
VP2     p2s   0     {phase == 2 ? vdd : 0}
RP2     p2s   p2    50
VP2D    p2ds  0     {phase == 2 ? vdd : 0}
RP2D    p2ds  p2d   50

* Comparators held in reset in both phases
* A latch evaluating equal inputs has no defined operating point, which
* stalls the DC solution. In reset its input reads about 9 fF in place of the
* 32 fF it shows once decided, against about 3 pF on each output.
VPC     pcs   0     {vdd}
RPC     pcs   pc    50

* Decisions held, d1 high and d2 low
VDS     dhi   0     {vdd}
RD1     dhi   d1    1k
RD2     0     d2    1k

* ----------------------------------------------------------------------------
* Copy A takes the voltage injection, copy B the current injection
* ----------------------------------------------------------------------------
* Each copy is a whole stage. The 1 Gohm paths set only the operating point
* of the summing nodes and cmc, since the switched-capacitor loops have no DC
* path, and sit below 100 Hz.
XS1A    a1p   a1n   o1pa  o1na  c1a   c1a   s1pa  s1na  vip1a vin1a vcm1a vrp1a
+       vrn1a d1    p1    p1d   p2    p2d   pc    vbn1a vbp1a vcn1a vcp1a vdd1a 0
+       stage1_open
XS1B    b1p   b1n   o1pb  o1nb  c1b   c1b   s1pb  s1nb  vip1b vin1b vcm1b vrp1b
+       vrn1b d1    p1    p1d   p2    p2d   pc    vbn1b vbp1b vcn1b vcp1b vdd1b 0
+       stage1_open
XS2A    a2p   a2n   o2pa  o2na  c2a   c2a   s2pa  s2na  vcm2a vcm2a vcm2a vrp2a
+       vrn2a d1    d2    p1    p1d   p2    p2d   pc    vbn2a vbp2a vcn2a vcp2a vdd2a
+       0     stage2_open
XS2B    b2p   b2n   o2pb  o2nb  c2b   c2b   s2pb  s2nb  vcm2b vcm2b vcm2b vrp2b
+       vrn2b d1    d2    p1    p1d   p2    p2d   pc    vbn2b vbp2b vcn2b vcp2b vdd2b
+       0     stage2_open

* Operating point paths
RF1PA   s1pa  o1pa  1G
RF1NA   s1na  o1na  1G
RF1PB   s1pb  o1pb  1G
RF1NB   s1nb  o1nb  1G
RF2PA   s2pa  o2pa  1G
RF2NA   s2na  o2na  1G
RF2PB   s2pb  o2pb  1G
RF2NB   s2nb  o2nb  1G
VSET1   set1  0     0.6
RC1A    c1a   set1  1G
RC1B    c1b   set1  1G
VSET2   set2  0     0.6
RC2A    c2a   set2  1G
RC2B    c2b   set2  1G

* Probes between the OTA outputs and the feedback network, antiphase
VT1PA   o1pa  a1p   DC 0 AC 1
VT1NA   o1na  a1n   DC 0 AC 1 180
VT1PB   o1pb  b1p   DC 0
VT1NB   o1nb  b1n   DC 0
IT1PB   0     o1pb  DC 0 AC 1
IT1NB   0     o1nb  DC 0 AC 1 180
VT2PA   o2pa  a2p   DC 0 AC 1
VT2NA   o2na  a2n   DC 0 AC 1 180
VT2PB   o2pb  b2p   DC 0
VT2NB   o2nb  b2n   DC 0
IT2PB   0     o2pb  DC 0 AC 1
IT2NB   0     o2nb  DC 0 AC 1 180

.control
foreach phase 2 1 0
  alterparam phase = $phase
  reset

  * Output common mode at vcm, by the cmc level
  * The level sits within a few mV of vbn, so a sweep of 30 mV about vbn
  * finds it. A miss fails the measure and so the run. Each point of the
  * sweep needs gmin stepping, so the step is 3 mV, which moves the margins
  * by about 0.3 degrees from a 1.5 mV step.
  op
  let set1_lo = v(vbn1a) - 0.015
  let set1_hi = v(vbn1a) + 0.015
  dc VSET1 $&set1_lo $&set1_hi 0.003
  let cm1 = (v(o1pa) + v(o1na)) / 2 - v(vcm1a)
  meas dc set1_v when cm1=0
  alter VSET1 dc = $&set1_v
  let set2_lo = v(vbn2a)[0] - 0.015
  let set2_hi = v(vbn2a)[0] + 0.015
  dc VSET2 $&set2_lo $&set2_hi 0.003
  let cm2 = (v(o2pa) + v(o2na)) / 2 - v(vcm2a)
  meas dc set2_v when cm2=0
  alter VSET2 dc = $&set2_v

  * Loop gain, Tian's two injections
  ac dec 40 10k 10G
  let t1 = -1 / (1 - 1 / (-2 * (i(VT1PB) * v(o1pa) - v(o1pb) * i(VT1PA)) + v(o1pa) + i(VT1PB)))
  let t2 = -1 / (1 - 1 / (-2 * (i(VT2PB) * v(o2pa) - v(o2pb) * i(VT2PA)) + v(o2pa) + i(VT2PB)))
  let t1_mag = mag(t1)
  let t2_mag = mag(t2)
  let t1_ph = cph(t1) * 180 / pi
  let t2_ph = cph(t2) * 180 / pi
  meas ac f1_unity when t1_mag=1 fall=1
  meas ac f2_unity when t2_mag=1 fall=1
  meas ac ph1 find t1_ph at=f1_unity
  meas ac ph2 find t2_ph at=f2_unity
  let pm1 = 180 + ph1
  let pm2 = 180 + ph2
  let f1_mhz = f1_unity / 1e6
  let f2_mhz = f2_unity / 1e6
  if $phase = 2
    echo "pm_deg = $&pm1"
    echo "pm_deg = $&pm2"
    echo "f_unity_mhz = $&f1_mhz"
    echo "f_unity_mhz = $&f2_mhz"
  end
  if $phase = 1
    echo "pm_hold_deg = $&pm1"
    echo "pm_hold_deg = $&pm2"
    echo "f_hold_unity_mhz = $&f1_mhz"
    echo "f_hold_unity_mhz = $&f2_mhz"
  end
  if $phase = 0
    echo "pm_gap_deg = $&pm1"
    echo "pm_gap_deg = $&pm2"
    echo "f_gap_unity_mhz = $&f1_mhz"
    echo "f_gap_unity_mhz = $&f2_mhz"
  end
end
.endc
.end
