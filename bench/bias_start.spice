bias start-up on a supply ramp, both bias cells, each loaded by its OTA

* ============================================================================
* bias_start.spice  bias start-up time after a supply ramp
* ============================================================================

* Run length, and the cell that is read: 0 for bias, 1 for bias1
.param dut = 0
.csparam tstop = {ramp_us*1u + 30u}
.csparam dut = {dut}

* Supply ramp
* Each cell takes its supply through a source of its own, which reads its
* current.
VSUP    vdds   0      PWL(0 0 0.1u 0 {0.1u + ramp_us*1u} {vdd})
RSUP    vdds   vdd    1
VIBIAS  vdd    vddb   0
VIBIAS1 vdd    vddb1  0
VCM     vcms   0      {vcm}
RCM     vcms   vcmi   1k

* Devices under test, the bias of each stage
XBIAS   vbn  vbp  vcn  vcp  vddb  0 bias
XBIAS1  vbn1 vbp1 vcn1 vcp1 vddb1 0 bias1

* Next stage
* The OTA loads every bias line with its gates. Its cmc is tied to vbn
* through a kit resistor in place of the clocked CMFB, which would only add
* its 26 fF refresh capacitors to vbn and would cost clock edges for 130 us.
XOTA    vcmi vcmi outp  outn  cmc  vbn  vbp  vcn  vcp  vdd 0 ota_fc
XRC     vbn    cmc    0      sky130_fd_pr__res_high_po  w=1 l=10
CWBN    vbn    0      50f
CWBP    vbp    0      50f
CWCN    vcn    0      50f
CWCP    vcp    0      50f
XOTA1   vcmi vcmi out1p out1n cmc1 vbn1 vbp1 vcn1 vcp1 vdd 0 ota_fc
XRC1    vbn1   cmc1   0      sky130_fd_pr__res_high_po  w=1 l=10
CWBN1   vbn1   0      50f
CWBP1   vbp1   0      50f
CWCN1   vcn1   0      50f
CWCP1   vcp1   0      50f

.save v(vdd) i(VIBIAS) i(VIBIAS1)

.control
tran 10n $&tstop
let vsupply = v(vdd)
if dut eq 1
  let ibias = i(VIBIAS1)
else
  let ibias = i(VIBIAS)
end
let last = length(ibias) - 1
let ifinal = ibias[last]
let tlate = tstop - 5u

let v95 = 0.95 * vsupply[last]
meas tran t95 when vsupply=$&v95 rise=1

* Not started, or still moving at the end
* The figure is then the time left in the run, a lower bound that fails.
meas tran ilate find ibias at=$&tlate
let drift = abs(ilate - ifinal) / abs(ifinal)
if abs(ifinal) lt 20u or drift gt 0.005
  echo "bias_start: current did not reach a steady value"
  let settle_us = (tstop - t95) / 1u
else
  let error = abs(ibias - ifinal) / abs(ifinal)
  meas tran tsettle when error=0.02 cross=last

  * On slow ramps the current is within 2% before the supply reaches 95%,
  * which counts as settled at once.
  let settle_us = (tsettle - t95) / 1u
  if settle_us lt 0
    let settle_us = 0
  end
end
let ibias_ua = abs(ifinal) / 1u
echo "settle_us = $&settle_us"
echo "ibias_ua = $&ibias_ua"
.endc
.end
