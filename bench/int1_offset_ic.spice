* ============================================================================
* int1_offset_ic.spice  start state of the offset bench
* ============================================================================

* Output at -0.2 V differential, summing nodes at vcm
.ic v(v1p)={vcm - 0.1} v(v1n)={vcm + 0.1} v(sump)={vcm} v(sumn)={vcm}

* cmc and the CMFB plates at their running levels
.ic v(xint1.cmc)={cmc0}
.ic v(xint1.xcmfb_crip)={cmc0} v(xint1.xcmfb_crin)={cmc0}
.ic v(xint1.xcmfb_crop)={vcm} v(xint1.xcmfb_cron)={vcm}

* Comparator latch holding the negative decision
.ic v(xcmp.lp)={vdd} v(xcmp.ln)=0 v(xcmp.qi)=0 v(xcmp.qbi)={vdd}
