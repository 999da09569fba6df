ota_dc open-loop DC gain of the OTA inside the first integrator

* ============================================================================
* ota_dc.spice  first-integrator OTA gain over the output range
* ============================================================================

.include ../ip/bias1.spice
.include ../ip/int1.spice

* ----------------------------------------------------------------------------
* Run parameters
* ----------------------------------------------------------------------------
* span is the differential output range read, +-V. Readings are taken every
* pitch volts, and each gain is the secant between two neighbours.
.param span   = 0.7
.param pitch  = 0.05
.param factor = 4
.param passes = 3.5
.csparam span_v   = {span}
.csparam pitch_v  = {pitch}
.csparam factor_v = {factor}
.csparam passes_v = {passes}

* The control block changes these between its three transients.
.param rdrive = 100k
.param rserv  = 100k
.param vbal   = 0
.param dstep  = 0
.param tstep  = 1.945u
.param xamp   = 0
.param tpre   = 5u
.param tpass  = 20u

* ----------------------------------------------------------------------------
* Supplies, common mode and bias
* ----------------------------------------------------------------------------
VSUP    vdds   0      {vdd}
RSUP    vdds   vdd    0.5
VCMS    vcms   0      {vcm}
RCM     vcms   vcm    100
XBIAS   vbn    vbp    vcn    vcp    vdd    0      bias1

* ----------------------------------------------------------------------------
* CMFB clocks
* ----------------------------------------------------------------------------
VP1     p1s    0      PULSE(0 {vdd} 0   0.2n 0.2n 45.8n 100n)
RP1     p1s    p1     50
VP2     p2s    0      PULSE(0 {vdd} 50n 0.2n 0.2n 45.8n 100n)
RP2     p2s    p2     50

* ----------------------------------------------------------------------------
* First integrator
* ----------------------------------------------------------------------------
* The sampling capacitors reach the summing nodes only through sw1, which is
* left out, so both plates are held at vcm.
XINT1   cbp    cbn    ctp    ctn    sump   sumn   outp   outn
+       vbn    vbp    vcn    vcp    p1     p2     vcm    vdd    0      int1
RTP     ctp    vcm    10k
RTN     ctn    vcm    10k
RBP     cbp    vcm    10k
RBN     cbn    vcm    10k

* Next stage and wiring
XLP1    outp   0      sky130_fd_pr__cap_mim_m3_1  w=15.6 l=15.6
XLP2    outp   0      sky130_fd_pr__cap_mim_m3_1  w=15.6 l=15.6
XLN1    outn   0      sky130_fd_pr__cap_mim_m3_1  w=15.6 l=15.6
XLN2    outn   0      sky130_fd_pr__cap_mim_m3_1  w=15.6 l=15.6
CWLP    outp   0      50f
CWLN    outn   0      50f

* ----------------------------------------------------------------------------
* Summing-node drive
* ----------------------------------------------------------------------------
* sumn is the non-inverting input for outp. In the servo run both summing
* nodes see 100k from their source and 100k from their own output, a
* unity-gain inverter. For the open-loop runs the feedback is opened and the
* source resistance drops to 100 ohm, so Cf only loads the output. A high
* source resistance would leave Cf as a Miller integrator.
VSP     vsps   0      {vcm}
RSP     vsps   sump   {rdrive}
VSN     vsn1   0      {vcm + vbal}
VSTEP   vsn2   vsn1   PWL(0 0 {tstep} 0 {tstep + 0.2n} {dstep})
VRAMP   vsns   vsn2   PWL(0 {-xamp} {tpre} {-xamp} {tpre + tpass} {xamp} {tpre + 2 * tpass} {-xamp})
RSN     vsns   sumn   {rdrive}
RFP     outp   sump   {rserv}
RFN     outn   sumn   {rserv}

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------
.param cmc0 = 0.674
.ic v(outp)={vcm} v(outn)={vcm} v(sump)={vcm} v(sumn)={vcm}
.ic v(xint1.cmc)={cmc0}
.ic v(xint1.xcmfb_crip)={cmc0} v(xint1.xcmfb_crin)={cmc0}
.ic v(xint1.xcmfb_crop)={vcm} v(xint1.xcmfb_cron)={vcm}
.save v(outp) v(outn) v(sump) v(sumn)

.control

* Balance in the servo
* Samples fall 45 ns into the cycle, at the end of p1.
tran 100n 3u 0 5n
let vod = v(outp) - v(outn)
let vid = v(sumn) - v(sump)
meas tran vid_servo find vid at=2.945u
meas tran vod_servo find vod at=2.945u

* Open-loop step
* The output settles with one pole of several microseconds, so the gain and
* time constant come from three samples 3 us apart (Aitken's extrapolation)
* and not from waiting for the end. The step starts on the first sample.
alterparam rdrive = 100
alterparam rserv  = 1e15
alterparam vbal   = $&vid_servo
alterparam dstep  = 50u
reset
tran 100n 8u 0 5n
let vod = v(outp) - v(outn)
let vid = v(sumn) - v(sump)
meas tran vid_0 find vid at=1.945u
meas tran vod_0 find vod at=1.945u
meas tran vid_2 find vid at=7.945u
meas tran vod_1 find vod at=4.945u
meas tran vod_2 find vod at=7.945u
let rise_1 = vod_1 - vod_0
let rise_2 = vod_2 - vod_0
let ratio  = rise_2 / rise_1 - 1
let single = rise_1 gt 0 and ratio gt 0 and ratio lt 1

if single
  let gain_step = rise_1 / (1 - ratio) / (vid_2 - vid_0)
  let tau_us    = -3 / ln(ratio)
  print gain_step tau_us

  * Triangle sizes
  * The input holds one time constant at its low end and then runs factor
  * times the span, at the step's gain, past balance in each direction.
  * Each pass lasts passes time constants, so the lagging output still
  * crosses the end readings before the input turns.
  let vbalance = vid_0 - vod_0 / gain_step
  let amp      = factor_v * (span_v + pitch_v / 2) / gain_step
  let pre      = tau_us * 1e-6
  let pass     = passes_v * pre
  let turn     = pre + pass
  let stop     = pre + 2 * pass
  set start = $&pre
  set turn = $&turn

  * Open-loop triangle
  alterparam dstep = 0
  alterparam vbal  = $&vbalance
  alterparam xamp  = $&amp
  alterparam tpre  = $&pre
  alterparam tpass = $&pass
  reset
  tran 100n $&stop 45n 5n
  linearize v(outp) v(outn) v(sump) v(sumn)
  let vod   = v(outp) - v(outn)
  let vid   = v(sumn) - v(sump)
  let slope = deriv(vod)

  * Static transfer
  * At one output level the input differs from its static value by a term
  * in proportion to the output slope, with the same factor rising and
  * falling. Interpolating the two passes to zero slope gives the static
  * input and removes the lag without a slow ramp.
  let top    = span_v + pitch_v / 2
  let count  = floor(2 * top / pitch_v + 1.5)
  let static = vector(count)
  let missed = 0
  let index  = 0
  while index lt count
    let level    = -top + index * pitch_v
    let vid_up   = 0
    let vid_dn   = 0
    let slope_up = -1
    let slope_dn = 1
    meas tran vid_up find vid when vod=$&level rise=1 td=$start
    meas tran slope_up find slope when vod=$&level rise=1 td=$start
    meas tran vid_dn find vid when vod=$&level fall=1 td=$turn
    meas tran slope_dn find slope when vod=$&level fall=1 td=$turn
    if slope_up le 0 or slope_dn ge 0
      let missed = missed + 1
    else
      let static[index] = (vid_up * slope_dn - vid_dn * slope_up) / (slope_dn - slope_up)
    end
    let index = index + 1
  end

  * Lowest gain over the span
  if missed eq 0
    let gain_min = 1e12
    let index = 0
    while index lt count - 1
      let gain = pitch_v / (static[index + 1] - static[index])
      if gain lt gain_min
        let gain_min = gain
      end
      if abs(-top + (index + 0.5) * pitch_v) lt pitch_v / 4
        let gain_bal_db = 20 * log10(gain)
      end
      let index = index + 1
    end
    let gain_db = 20 * log10(gain_min)
    echo "gain_db = $&gain_db"
    echo "gain_bal_db = $&gain_bal_db"
  else
    echo "ota_dc: the output missed $&missed of $&count levels from -$&top to $&top V rising or falling, no gain"
  end
else
  echo "ota_dc: the open-loop step did not settle as one pole, no gain"
end

.endc
.end
