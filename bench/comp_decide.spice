comp_decide comparator decision time at 1 mV

* ============================================================================
* comp_decide.spice  comparator decision time and sign
* ============================================================================

.include ../ip/comparator.spice
.include ../ip/sw1.spice
.include ../ip/sw2.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The comparator has a supply of its own so its current can be read alone.
VDDC    vddc   0      {vdd}
VDDS    vdds   0      {vdd}
VCM     vcms   0      {vcm}
RCM     vcms   vcm    10
VREFP   vrefps 0      {vrefp}
RREFP   vrefps vrefp  10
VREFN   vrefns 0      {vrefn}
RREFN   vrefns vrefn  10

* ----------------------------------------------------------------------------
* Search and test settings
* ----------------------------------------------------------------------------
* The control block first finds the trip point on a 20 ns strobe, with a
* coarse ramp of 2 mV a strobe and a fine one of 0.1 mV. It then tests 1 mV
* around that point on the 100 ns cycle, so a mismatch sample is timed at
* 1 mV of real overdrive and offset_mv is its own offset.
.param period = 100n
.param center = 0
.param span   = 0
.param tramp  = 1u
.param dv     = 0.5m

* ----------------------------------------------------------------------------
* Strobe
* ----------------------------------------------------------------------------
* p2d starts high, so the first cycle opens in reset, and falls through 50%
* 2.5 ns before the end of every cycle.
VCLK    clks   0      PULSE({vdd} 0 {period-2.6n} 0.2n 0.2n {period/2+2.3n} {period})
RCLK    clks   clk    100
CWCLK   clk    0      50f

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Each side is vcm plus half of the differential input, built from a level,
* a ramp and a step pattern in series. The step pattern gives +, -, +, - at
* the four strobes of the timing run, changing in the reset half of each
* cycle. The 1 kohm sources stand for the integrator outputs.
VINPC   inps   inpr   {vcm+center/2}
VINPR   inpr   inpt   PWL(0 {-span/4} {tramp} {span/4})
VINPT   inpt   0      PWL(0 {dv/2} 160n {dv/2} 160.2n {-dv/2} 260n {-dv/2}
+                         260.2n {dv/2} 360n {dv/2} 360.2n {-dv/2})
RINP    inps   inp    1k
CWINP   inp    0      50f
VINNC   inns   innr   {vcm-center/2}
VINNR   innr   innt   PWL(0 {span/4} {tramp} {-span/4})
VINNT   innt   0      PWL(0 {-dv/2} 160n {-dv/2} 160.2n {dv/2} 260n {dv/2}
+                         260.2n {-dv/2} 360n {-dv/2} 360.2n {dv/2})
RINN    inns   inn    1k
CWINN   inn    0      50f

* ----------------------------------------------------------------------------
* Comparator and its loads
* ----------------------------------------------------------------------------
* q gates the DAC of sw1 and the d1 DAC of sw2, with p2d clocking both.
XCOMP   inp inn clk q qb vddc 0 comparator
CWQ     q      0      50f
CWQB    qb     0      50f
RP1     p1     0      1k
RP2     p2     0      1k
XSW1    vcm vcm vcm vrefp vrefn q p1 p1 p2 clk bp1 bn1 tp1 tn1 vcm vcm vdds 0
+       sw1
XSW2    vcm vcm vcm vrefp vrefn q vcm p1 p1 p2 clk bs2 bsn2 b1p b1n b2p b2n tp2
+       tn2 vcm vcm vdds 0 sw2
CBP1    bp1    0      1p
CBN1    bn1    0      1p
CTP1    tp1    0      1p
CTN1    tn1    0      1p
CBS2    bs2    0      1p
CBSN2   bsn2   0      1p
CB1P    b1p    0      0.5p
CB1N    b1n    0      0.5p
CB2P    b2p    0      0.5p
CB2N    b2n    0      0.5p
CTP2    tp2    0      1p
CTN2    tn2    0      1p

* The output latch starts with q low, so every strobe below flips it.
.ic v(xcomp.qi)=0 v(xcomp.qbi)={vdd}

.save v(clk) v(q) v(qb) v(inps) v(inns) v(vddc) i(VDDC)

.control
* Scalars that outlive one analysis are made before the first, so every
* later let updates them rather than a copy in the newest plot.
let invalid = 0
let half = 0
let t_sample = 0
let trip_coarse = 0
let trip = 0
let offset_mv = 0
let wrong = 0
let decide_pos = 0
let decide_neg = 0
let k = 1

* ----------------------------------------------------------------------------
* Trip point
* ----------------------------------------------------------------------------
* q starts low and the input rises, so the first strobe that sets q marks
* the trip point, half a step below the input there. A trip at the edge of
* either range means a comparator that is inverted or stuck, and voids the
* timing figures. Steps of up to 0.4 ns read the trip within a few uV of
* 0.1 ns steps.
alterparam period = 20n
alterparam dv = 0
alterparam center = 0
alterparam span = 80m
alterparam tramp = 0.8u
reset
tran 0.1n 0.8u 0 0.4n
let half = 0.5 * v(vddc)[length(v(vddc)) - 1]
meas tran t_flip when v(q)=$&half rise=1
let t_sample = t_flip - 1n
meas tran in_p find v(inps) at=$&t_sample
meas tran in_n find v(inns) at=$&t_sample
let trip_coarse = in_p - in_n - 1m
if abs(trip_coarse) > 38m
  let invalid = invalid + 1
end
unlet t_flip in_p in_n

alterparam center = $&trip_coarse
alterparam span = 4m
alterparam tramp = 0.8u
reset
tran 0.1n 0.8u 0 0.4n
let half = 0.5 * v(vddc)[length(v(vddc)) - 1]
meas tran t_flip when v(q)=$&half rise=1
let t_sample = t_flip - 1n
meas tran in_p find v(inps) at=$&t_sample
meas tran in_n find v(inns) at=$&t_sample
let trip = in_p - in_n - 50u
if abs(trip - trip_coarse) > 1.9m
  let invalid = invalid + 1
end
let offset_mv = trip * 1e3
echo "offset_mv = $&offset_mv"
unlet t_flip in_p in_n

* ----------------------------------------------------------------------------
* Timing run, 1 mV around the trip point
* ----------------------------------------------------------------------------
alterparam period = 100n
alterparam dv = 0.5m
alterparam center = $&trip
alterparam span = 0
reset
* A 30 ps step limit reads the decision time within 0.5% of a 10 ps limit,
* in 60% of the time.
tran 10p 420n 0 0.03n
let half = 0.5 * v(vddc)[length(v(vddc)) - 1]

* ----------------------------------------------------------------------------
* Four strobes, signs + - + -
* ----------------------------------------------------------------------------
* Each decision time is the later of the q and qb crossings. A crossing
* that is missing leaves its measure unset, and the run fails on it.
foreach sign 1 -1 1 -1
  meas tran t_strobe when v(clk)=$&half fall=$&k
  let t_end = t_strobe + 20n
  if $sign > 0
    meas tran t_q when v(q)=$&half rise=1 from=$&t_strobe to=$&t_end
    meas tran t_qb when v(qb)=$&half fall=1 from=$&t_strobe to=$&t_end
  else
    meas tran t_q when v(q)=$&half fall=1 from=$&t_strobe to=$&t_end
    meas tran t_qb when v(qb)=$&half rise=1 from=$&t_strobe to=$&t_end
  end
  let t_decide = (t_q - t_strobe) * 1e9
  if t_qb - t_strobe > t_q - t_strobe
    let t_decide = (t_qb - t_strobe) * 1e9
  end
  echo "decide_ns_strobe$&k = $&t_decide"
  if $sign > 0
    if t_decide > decide_pos
      let decide_pos = t_decide
    end
  else
    if t_decide > decide_neg
      let decide_neg = t_decide
    end
  end

  * Sign check 10 ns after the strobe, with both outputs near their rails
  let t_check = t_strobe + 10n
  meas tran q_level find v(q) at=$&t_check
  meas tran qb_level find v(qb) at=$&t_check
  if $sign > 0
    if q_level < 1.6 * half
      let wrong = wrong + 1
    else
      if qb_level > 0.4 * half
        let wrong = wrong + 1
      end
    end
  else
    if q_level > 0.4 * half
      let wrong = wrong + 1
    else
      if qb_level < 1.6 * half
        let wrong = wrong + 1
      end
    end
  end

  unlet t_strobe t_q t_qb q_level qb_level
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let decide_ns = decide_pos
if decide_neg > decide_pos
  let decide_ns = decide_neg
end
if invalid > 0
  let decide_ns = 1e3
  let wrong = wrong + 1
end
echo "decide_pos_ns = $&decide_pos"
echo "decide_neg_ns = $&decide_neg"
echo "decide_ns = $&decide_ns"
echo "wrong_decisions = $&wrong"

* Mean comparator supply current over the three full cycles after the first
meas tran comp_charge integ i(VDDC) from=100n to=400n
let comp_idd_ua = -comp_charge / 300n * 1e6
echo "comp_idd_ua = $&comp_idd_ua"
.endc

.end
