* ============================================================================
* int1_step_ic.spice  start state of the step bench
* ============================================================================

* Output at -0.4 V differential, summing nodes at vcm
.ic v(v1p)={vcm - 0.2} v(v1n)={vcm + 0.2} v(sump)={vcm} v(sumn)={vcm}

* cmc and the CMFB plates at their running levels
.ic v(xint1.cmc)={cmc0}
.ic v(xint1.xcmfb_crip)={cmc0} v(xint1.xcmfb_crin)={cmc0}
.ic v(xint1.xcmfb_crop)={vcm} v(xint1.xcmfb_cron)={vcm}

* Comparator latch
.ic v(xcmp.lp)=0 v(xcmp.ln)={vdd} v(xcmp.qi)={vdd} v(xcmp.qbi)=0
