* ============================================================================
* modulator_ic.spice  start state of the whole modulator
* ============================================================================

* Outputs at vcm, v1 at v1start differential, summing nodes at vcm
.ic v(xmod.v1p)={vcm + v1start / 2} v(xmod.v1n)={vcm - v1start / 2} v(xmod.v2p)={vcm} v(xmod.v2n)={vcm}
.ic v(xmod.s1p)={vcm} v(xmod.s1n)={vcm} v(xmod.s2p)={vcm} v(xmod.s2n)={vcm}

* cmc and the CMFB plates at their running levels
.ic v(xmod.xint1.cmc)={cmc0} v(xmod.xint2.cmc)={cmc0}
.ic v(xmod.xint1.xcmfb_crip)={cmc0} v(xmod.xint1.xcmfb_crin)={cmc0}
.ic v(xmod.xint2.xcmfb_crip)={cmc0} v(xmod.xint2.xcmfb_crin)={cmc0}
.ic v(xmod.xint1.xcmfb_crop)={vcm} v(xmod.xint1.xcmfb_cron)={vcm}
.ic v(xmod.xint2.xcmfb_crop)={vcm} v(xmod.xint2.xcmfb_cron)={vcm}

* Latches holding a decision of d = 1
.ic v(xmod.xcmp1.lp)=0 v(xmod.xcmp1.ln)={vdd} v(xmod.xcmp1.qi)={vdd} v(xmod.xcmp1.qbi)=0
.ic v(xmod.xcmp2.lp)=0 v(xmod.xcmp2.ln)={vdd} v(xmod.xcmp2.qi)={vdd} v(xmod.xcmp2.qbi)=0
