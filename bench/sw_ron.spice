sw_ron switch path on-resistance of sw1 and sw2

* ============================================================================
* sw_ron.spice  on-resistance of every switch path
* ============================================================================

.include ../ip/sw1.spice
.include ../ip/sw2.spice

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* phase1 and phase2 select the clock levels, level is the input voltage and
* bit the DAC decision.
.param phase1 = 1
.param phase2 = 0
.param level  = 0.9
.param bit    = 1
.param itest  = 10u

VDD     vdd    0      {vdd}
VCM     vcms   0      {vcm}
RCM     vcms   vcm    10
VREFP   vrefps 0      {vrefp}
RREFP   vrefps vrefp  10
VREFN   vrefns 0      {vrefn}
RREFN   vrefns vrefn  10

* Inputs and summing nodes
VINP    vinps  0      {level}
RINP    vinps  vinp   100
VINN    vinns  0      {level}
RINN    vinns  vinn   100
VSUMP   sumps  0      {vcm}
RSUMP   sumps  sump   100
VSUMN   sumns  0      {vcm}
RSUMN   sumns  sumn   100

* Clocks held at one phase
VP1     p1s    0      {vdd*phase1}
RP1     p1s    p1     1k
VP1D    p1ds   0      {vdd*phase1}
RP1D    p1ds   p1d    1k
VP2     p2s    0      {vdd*phase2}
RP2     p2s    p2     1k
VP2D    p2ds   0      {vdd*phase2}
RP2D    p2ds   p2d    1k
VD      ds     0      {vdd*bit}
RD      ds     d      1k

* ----------------------------------------------------------------------------
* Cells under test
* ----------------------------------------------------------------------------
* Each plate takes the test current, so its drop from the port is the path.
XSW1    vinp vinn vcm vrefp vrefn d p1 p1d p2 p2d cbp cbn ctp1 ctn1 sump sumn
+       vdd 0 sw1
XSW2    vinp vinn vcm vrefp vrefn d d p1 p1d p2 p2d bsp bsn b1p b1n b2p b2n
+       ctp2 ctn2 sump sumn vdd 0 sw2

ICBP    0  cbp   {itest}
ICBN    0  cbn   {itest}
ICTP1   0  ctp1  {itest}
ICTN1   0  ctn1  {itest}
IBSP    0  bsp   {itest}
IBSN    0  bsn   {itest}
IB1P    0  b1p   {itest}
IB1N    0  b1n   {itest}
IB2P    0  b2p   {itest}
IB2N    0  b2n   {itest}
ICTP2   0  ctp2  {itest}
ICTN2   0  ctn2  {itest}

.control
let ron_sw1 = -1
let ron_sw2 = -1
let negative_sw1 = 0
let negative_sw2 = 0
let measured_sw1 = 0
let measured_sw2 = 0
* i_test must equal the itest parameter above
let i_test = 10u

* ----------------------------------------------------------------------------
* p1 and p1d, inputs at three levels
* ----------------------------------------------------------------------------
compose levels values 0.5 0.9 1.3
let k = 0
foreach tag 0v5 0v9 1v3
  let lv = levels[k]
  alterparam phase1 = 1
  alterparam phase2 = 0
  alterparam level = $&lv
  reset
  op
  let r1 = (v(cbp) - v(vinp)) / i_test
  let r2 = (v(cbn) - v(vinn)) / i_test
  let r3 = (v(bsp) - v(vinp)) / i_test
  let r4 = (v(bsn) - v(vinn)) / i_test
  echo "ron_sw1_in_p_$tag = $&r1"
  echo "ron_sw1_in_n_$tag = $&r2"
  echo "ron_sw2_in_p_$tag = $&r3"
  echo "ron_sw2_in_n_$tag = $&r4"
  compose paths1 values $&r1 $&r2
  compose paths2 values $&r3 $&r4
  if vecmax(paths1) > ron_sw1
    let ron_sw1 = vecmax(paths1)
  end
  if vecmax(paths2) > ron_sw2
    let ron_sw2 = vecmax(paths2)
  end
  if vecmin(paths1) <= 0
    let negative_sw1 = negative_sw1 + 1
  end
  if vecmin(paths2) <= 0
    let negative_sw2 = negative_sw2 + 1
  end
  let measured_sw1 = measured_sw1 + length(paths1)
  let measured_sw2 = measured_sw2 + length(paths2)
  let k = k + 1
end

* Top plates and DAC capacitors to vcm, from the last operating point
let r1 = (v(ctp1) - v(vcm)) / i_test
let r2 = (v(ctn1) - v(vcm)) / i_test
let r3 = (v(ctp2) - v(vcm)) / i_test
let r4 = (v(ctn2) - v(vcm)) / i_test
let r5 = (v(b1p) - v(vcm)) / i_test
let r6 = (v(b1n) - v(vcm)) / i_test
let r7 = (v(b2p) - v(vcm)) / i_test
let r8 = (v(b2n) - v(vcm)) / i_test
echo "ron_sw1_top_vcm_p = $&r1"
echo "ron_sw1_top_vcm_n = $&r2"
echo "ron_sw2_top_vcm_p = $&r3"
echo "ron_sw2_top_vcm_n = $&r4"
echo "ron_sw2_cd1_vcm_p = $&r5"
echo "ron_sw2_cd1_vcm_n = $&r6"
echo "ron_sw2_cd2_vcm_p = $&r7"
echo "ron_sw2_cd2_vcm_n = $&r8"
compose paths1 values $&r1 $&r2
compose paths2 values $&r3 $&r4 $&r5 $&r6 $&r7 $&r8
if vecmax(paths1) > ron_sw1
  let ron_sw1 = vecmax(paths1)
end
if vecmax(paths2) > ron_sw2
  let ron_sw2 = vecmax(paths2)
end
if vecmin(paths1) <= 0
  let negative_sw1 = negative_sw1 + 1
end
if vecmin(paths2) <= 0
  let negative_sw2 = negative_sw2 + 1
end
let measured_sw1 = measured_sw1 + length(paths1)
let measured_sw2 = measured_sw2 + length(paths2)

* ----------------------------------------------------------------------------
* p2 and p2d, both decisions
* ----------------------------------------------------------------------------
alterparam phase1 = 0
alterparam phase2 = 1
alterparam level = 0.9

* d high: positive plates to vrefp, negative plates to vrefn
alterparam bit = 1
reset
op
let r1 = (v(cbp) - v(vrefp)) / i_test
let r2 = (v(cbn) - v(vrefn)) / i_test
let r3 = (v(b1p) - v(vrefp)) / i_test
let r4 = (v(b1n) - v(vrefn)) / i_test
let r5 = (v(b2p) - v(vrefp)) / i_test
let r6 = (v(b2n) - v(vrefn)) / i_test
let r7 = (v(ctp1) - v(sump)) / i_test
let r8 = (v(ctn1) - v(sumn)) / i_test
let r9 = (v(ctp2) - v(sump)) / i_test
let r10 = (v(ctn2) - v(sumn)) / i_test
let r11 = (v(bsp) - v(vcm)) / i_test
let r12 = (v(bsn) - v(vcm)) / i_test
echo "ron_sw1_refp_p = $&r1"
echo "ron_sw1_refn_n = $&r2"
echo "ron_sw2_cd1_refp_p = $&r3"
echo "ron_sw2_cd1_refn_n = $&r4"
echo "ron_sw2_cd2_refp_p = $&r5"
echo "ron_sw2_cd2_refn_n = $&r6"
echo "ron_sw1_top_sum_p = $&r7"
echo "ron_sw1_top_sum_n = $&r8"
echo "ron_sw2_top_sum_p = $&r9"
echo "ron_sw2_top_sum_n = $&r10"
echo "ron_sw2_cs_vcm_p = $&r11"
echo "ron_sw2_cs_vcm_n = $&r12"
compose paths1 values $&r1 $&r2 $&r7 $&r8
compose paths2 values $&r3 $&r4 $&r5 $&r6 $&r9 $&r10 $&r11 $&r12
if vecmax(paths1) > ron_sw1
  let ron_sw1 = vecmax(paths1)
end
if vecmax(paths2) > ron_sw2
  let ron_sw2 = vecmax(paths2)
end
if vecmin(paths1) <= 0
  let negative_sw1 = negative_sw1 + 1
end
if vecmin(paths2) <= 0
  let negative_sw2 = negative_sw2 + 1
end
let measured_sw1 = measured_sw1 + length(paths1)
let measured_sw2 = measured_sw2 + length(paths2)

* d low: positive plates to vrefn, negative plates to vrefp
alterparam bit = 0
reset
op
let r1 = (v(cbp) - v(vrefn)) / i_test
let r2 = (v(cbn) - v(vrefp)) / i_test
let r3 = (v(b1p) - v(vrefn)) / i_test
let r4 = (v(b1n) - v(vrefp)) / i_test
let r5 = (v(b2p) - v(vrefn)) / i_test
let r6 = (v(b2n) - v(vrefp)) / i_test
echo "ron_sw1_refn_p = $&r1"
echo "ron_sw1_refp_n = $&r2"
echo "ron_sw2_cd1_refn_p = $&r3"
echo "ron_sw2_cd1_refp_n = $&r4"
echo "ron_sw2_cd2_refn_p = $&r5"
echo "ron_sw2_cd2_refp_n = $&r6"
compose paths1 values $&r1 $&r2
compose paths2 values $&r3 $&r4 $&r5 $&r6
if vecmax(paths1) > ron_sw1
  let ron_sw1 = vecmax(paths1)
end
if vecmax(paths2) > ron_sw2
  let ron_sw2 = vecmax(paths2)
end
if vecmin(paths1) <= 0
  let negative_sw1 = negative_sw1 + 1
end
if vecmin(paths2) <= 0
  let negative_sw2 = negative_sw2 + 1
end
let measured_sw1 = measured_sw1 + length(paths1)
let measured_sw2 = measured_sw2 + length(paths2)

* ----------------------------------------------------------------------------
* Worst paths
* ----------------------------------------------------------------------------
* A zero or negative drop means a path is miswired or the test current went
* elsewhere, and a short count means a comparison never ran. Either one
* turns the cell's figure into a failure rather than a pass, and the whole
* figure takes the worse of the two cells.
if negative_sw1 > 0
  let ron_sw1 = 1e12
end
if measured_sw1 <> 14
  let ron_sw1 = 1e12
end
if negative_sw2 > 0
  let ron_sw2 = 1e12
end
if measured_sw2 <> 24
  let ron_sw2 = 1e12
end
let ron_max = ron_sw1
if ron_sw2 > ron_max
  let ron_max = ron_sw2
end
echo "ron_sw1_ohm = $&ron_sw1"
echo "ron_sw2_ohm = $&ron_sw2"
echo "ron_max_ohm = $&ron_max"
.endc

.end
