* ============================================================================
* modulator.spice  1-1 cascade modulator, analog core
* ============================================================================

.subckt modulator vinp vinn vcm vrefp vrefn p1 p1d p2 p2d d1 d2 vdd vss

* Bias, one cell a stage
* Each OTA has bias lines of its own, so that the step of one never moves
* the cascode bias of the other while it settles. bias1 has three times the
* vcp leg of bias, for the first stage's common mode at the end of p2.
XBIAS1  vbn1  vbp1  vcn1  vcp1  vdd   vss   bias1
XBIAS2  vbn2  vbp2  vcn2  vcp2  vdd   vss   bias

* First stage
XSW1    vinp  vinn  vcm   vrefp vrefn d1    p1    p1d   p2    p2d
+       cb1p  cb1n  ct1p  ct1n  s1p   s1n   vdd   vss   sw1
XINT1   cb1p  cb1n  ct1p  ct1n  s1p   s1n   v1p   v1n   vbn1  vbp1  vcn1  vcp1
+       p1    p2    vcm   vdd   vss   int1
XCMP1   v1p   v1n   p2d   d1    d1b   vdd   vss   comparator

* Second stage
XSW2    v1p   v1n   vcm   vrefp vrefn d1    d2    p1    p1d   p2    p2d
+       bs2p  bs2n  bd1p  bd1n  bd2p  bd2n  ct2p  ct2n  s2p   s2n   vdd   vss
+       sw2
XINT2   bs2p  bs2n  bd1p  bd1n  bd2p  bd2n  ct2p  ct2n  s2p   s2n   v2p   v2n
+       vbn2  vbp2  vcn2  vcp2  p1    p2    vcm   vdd   vss   int2
XCMP2   v2p   v2n   p2d   d2    d2b   vdd   vss   comparator

* Wire loads between blocks
CWV1P   v1p   vss   50f
CWV1N   v1n   vss   50f
CWV2P   v2p   vss   50f
CWV2N   v2n   vss   50f
CWD1    d1    vss   50f
CWD2    d2    vss   50f
CWB1P   cb1p  vss   50f
CWB1N   cb1n  vss   50f
CWT1P   ct1p  vss   50f
CWT1N   ct1n  vss   50f
CWS1P   s1p   vss   50f
CWS1N   s1n   vss   50f
CWBS2P  bs2p  vss   50f
CWBS2N  bs2n  vss   50f
CWBD1P  bd1p  vss   50f
CWBD1N  bd1n  vss   50f
CWBD2P  bd2p  vss   50f
CWBD2N  bd2n  vss   50f
CWT2P   ct2p  vss   50f
CWT2N   ct2n  vss   50f
CWS2P   s2p   vss   50f
CWS2N   s2n   vss   50f

* The unused qb outputs carry the same load as q to keep each latch balanced
CWD1B   d1b   vss   50f
CWD2B   d2b   vss   50f
CWBN1   vbn1  vss   50f
CWBP1   vbp1  vss   50f
CWCN1   vcn1  vss   50f
CWCP1   vcp1  vss   50f
CWBN2   vbn2  vss   50f
CWBP2   vbp2  vss   50f
CWCN2   vcn2  vss   50f
CWCP2   vcp2  vss   50f

.ends modulator
