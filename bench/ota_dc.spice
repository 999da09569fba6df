ota_fc open-loop DC gain with its switched-capacitor CMFB

* ============================================================================
* ota_dc.spice  OTA open-loop gain over the output range
* ============================================================================

* Run parameters
* The control block changes these between its two transients.
.param rserv = 100Meg
.param vbal  = 0
.param dstep = 2m
.param xspan = 0
.param tpre  = 20u
.param tramp = 60u

* Supplies and references
VSUP    vdds   0      {vdd}
RSUP    vdds   vdd    0.5
VCM     vcms   0      {vcm}
RCM     vcms   vcmi   100

* Clocks
VP1     p1s    0      PULSE(0 {vdd} 0   0.2n 0.2n 45.8n 100n)
RP1     p1s    p1     50
VP2     p2s    0      PULSE(0 {vdd} 50n 0.2n 0.2n 45.8n 100n)
RP2     p2s    p2     50

* Device under test
XBIAS   vbn vbp vcn vcp vdd 0 bias
XOTA    inp inn outp outn cmc vbn vbp vcn vcp vdd 0 ota_fc
XCMFB   outp outn cmc vcmi vbn p1 p2 vdd 0 cmfb_sc

* Next-stage load
XLP1    outp   0      sky130_fd_pr__cap_mim_m3_1  w=15.6 l=15.6
XLP2    outp   0      sky130_fd_pr__cap_mim_m3_1  w=15.6 l=15.6
XLN1    outn   0      sky130_fd_pr__cap_mim_m3_1  w=15.6 l=15.6
XLN2    outn   0      sky130_fd_pr__cap_mim_m3_1  w=15.6 l=15.6
CWLP    outp   0      30f
CWLN    outn   0      30f

* Inputs
* VSTEP gives the first gain estimate and VRAMP the open-loop triangle.
VIP     vip1   0      {vcm+vbal}
VSTEP   vip2   vip1   PWL(0 0 6u 0 6.2u {dstep})
VRAMP   vips   vip2   PWL(0 {-xspan} {tpre} {-xspan} {tpre+tramp} {xspan} {tpre+2*tramp} {-xspan})
RIP     vips   inp    1Meg
VIN     vins   0      {vcm}
RIN     vins   inn    1Meg

* Balance servo
* The SC CMFB has no DC path, so the balance point is found in a first
* transient with this 100:1 feedback closed, then the servo is opened.
RFP     outn   inp    {rserv}
RFN     outp   inn    {rserv}

.ic v(cmc)=0.68 v(outp)=0.9 v(outn)=0.9
+ v(xcmfb.crip)=0.68 v(xcmfb.crin)=0.68 v(xcmfb.crop)=0.9 v(xcmfb.cron)=0.9
+ v(vbn)=0.67 v(vbp)=0.62 v(vcn)=1 v(vcp)=0.4 v(xbias.st)=0
.save v(outp) v(outn) v(inp) v(inn)

.control

* Balance point and first estimate
* Samples fall at 45 ns in the cycle, at the end of p1.
tran 100n 12u 0 5n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
meas tran vod1 find vod at=5.945u
meas tran vid1 find vid at=5.945u
meas tran vod2 find vod at=11.945u
meas tran vid2 find vid at=11.945u
let gest = (vod2 - vod1) / (vid2 - vid1)
let vbalance = vid1 - vod1 / gest
let span = 1.6 * 0.7 / gest
let ramp = 2 * span * gest / 30e3
let tturn = 20u + ramp
let tstop = 20u + 2 * ramp
set turn = $&tturn

* Open-loop triangle
* The output trails a ramp, so the gain reads low where it is rising and
* high where it is falling. The rising and falling readings at each level
* are averaged to cancel that error.
alterparam rserv = 1e15
alterparam dstep = 0
alterparam vbal  = $&vbalance
alterparam xspan = $&span
alterparam tramp = $&ramp
reset
tran 100n $&tstop 18.045u 5n
linearize v(outp) v(outn) v(inp) v(inn)
let vod  = v(outp) - v(outn)
let vid  = v(inp) - v(inn)
let gain = deriv(vod) / deriv(vid)

* Lowest gain over the output range
let bad   = 0
let gmin  = 1e12
let level = -0.6
while level le 0.6001
  let gup = -1
  let gdn = -1
  meas tran gup find gain when vod=$&level rise=1
  meas tran gdn find gain when vod=$&level fall=1 td=$turn
  if gup le 0 or gdn le 0
    let bad = 1
  end
  let gavg = (gup + gdn) / 2
  if gavg lt gmin
    let gmin = gavg
  end
  if abs(level) lt 0.01
    let gain_bal_db = 20 * log10(gavg)
  end
  let level = level + 0.05
end

if bad eq 0
  let gain_db = 20 * log10(gmin)
  echo "gain_db = $&gain_db"
  echo "gain_bal_db = $&gain_bal_db"
else
  echo "ota_dc: output did not sweep -0.6 to 0.6 V in both directions"
end

.endc
.end
