int_fit first integrator open loop, second in its own loop

* ============================================================================
* int_fit.spice  integrator fit runs, stage 1 and stage 2
* ============================================================================

* The command bench puts the corner header, the cells and the parents ahead
* of this text, and writes stimulus.spice with the PWL sources of x, v1 and
* d1 and the parameter tstop. Those come from an ideal loop, so the first
* integrator runs open loop within its range. The second integrator closes
* its own loop through its comparator, so it stays in range whatever its
* gains are.

.include stimulus.spice

* ----------------------------------------------------------------------------
* Supplies, references and bias, one set a stage
* ----------------------------------------------------------------------------
VDD     vdds  0     {vdd}
RDD     vdds  vdd   1
VCMS    vcms  0     {vcm}
RCM     vcms  vcm   20
VRPS    vrps  0     {vrefp}
RRP     vrps  vrefp 20
VRNS    vrns  0     {vrefn}
RRN     vrns  vrefn 20
XBIAS1  vbn1  vbp1  vcn1  vcp1  vdd   0     bias1
XBIAS2  vbn2  vbp2  vcn2  vcp2  vdd   0     bias
CWBN1   vbn1  0     50f
CWBP1   vbp1  0     50f
CWCN1   vcn1  0     50f
CWCP1   vcp1  0     50f
CWBN2   vbn2  0     50f
CWBP2   vbp2  0     50f
CWCN2   vcn2  0     50f
CWCP2   vcp2  0     50f

* ----------------------------------------------------------------------------
* Clock phases, 100 ns period, 0.2 ns edges
* ----------------------------------------------------------------------------
VP1     p1s   0     PULSE({vdd} 0 45.9n 0.2n 0.2n 53.8n 100n)
RP1     p1s   p1    50
VP1D    p1ds  0     PULSE({vdd} 0 47.4n 0.2n 0.2n 52.3n 100n)
RP1D    p1ds  p1d   50
VP2     p2s   0     PULSE(0 {vdd} 49.9n 0.2n 0.2n 45.8n 100n)
RP2     p2s   p2    50
VP2D    p2ds  0     PULSE(0 {vdd} 49.9n 0.2n 0.2n 47.3n 100n)
RP2D    p2ds  p2d   50

* ----------------------------------------------------------------------------
* First-stage decisions, as the comparator's latch would drive them
* ----------------------------------------------------------------------------
RD1     d1s   d1    1k
CWD1    d1    0     50f

* ----------------------------------------------------------------------------
* Stage 1: input switches and the drawn first integrator
* ----------------------------------------------------------------------------
RINP    xps   vinp  100
RINN    xns   vinn  100
XSW1    vinp  vinn  vcm   vrefp vrefn d1    p1    p1d   p2    p2d
+       cb1p  cb1n  ct1p  ct1n  s1p   s1n   vdd   0     sw1
XINT1   cb1p  cb1n  ct1p  ct1n  s1p   s1n   v1p   v1n   vbn1  vbp1  vcn1  vcp1
+       p1    p2    vcm   vdd   0     int1
CWB1P   cb1p  0     50f
CWB1N   cb1n  0     50f
CWT1P   ct1p  0     50f
CWT1N   ct1n  0     50f
CWS1P   s1p   0     50f
CWS1N   s1n   0     50f
CWV1P   v1p   0     50f
CWV1N   v1n   0     50f

* Its load: comparator and the second stage's switches and capacitors
XCMPL   v1p   v1n   p2d   ql    qlb   vdd   0     comparator
CWQL    ql    0     50f
CWQLB   qlb   0     50f
XSWL    v1p   v1n   vcm   vrefp vrefn d1    d1    p1    p1d   p2    p2d
+       blsp  blsn  bl1p  bl1n  bl2p  bl2n  ctlp  ctln  slp   sln   vdd   0
+       sw2
XCLSP1  ctlp  blsp  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCLSP2  ctlp  blsp  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCLSN1  ctln  blsn  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCLSN2  ctln  blsn  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCL1P   ctlp  bl1p  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCL1N   ctln  bl1n  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCL2P   ctlp  bl2p  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCL2N   ctln  bl2n  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
CWLSP   blsp  0     50f
CWLSN   blsn  0     50f
CWL1P   bl1p  0     50f
CWL1N   bl1n  0     50f
CWL2P   bl2p  0     50f
CWL2N   bl2n  0     50f
CWTLP   ctlp  0     50f
CWTLN   ctln  0     50f
CWSLP   slp   0     80f
CWSLN   sln   0     80f

* The second OTA holds these summing nodes near vcm. Without it they would
* float in p1, so 1 Gohm stands in for its DC level only.
RSLP    slp   vcm   1G
RSLN    sln   vcm   1G

* ----------------------------------------------------------------------------
* Stage 2: driven from a source in place of the first integrator
* ----------------------------------------------------------------------------
* The source changes early in p2 and settles before p1, as the first
* integrator's output does, and 100 ohm stands for that output's impedance.
RV1P    ups   u1p   100
RV1N    uns   u1n   100
CWU1P   u1p   0     50f
CWU1N   u1n   0     50f
XSW2    u1p   u1n   vcm   vrefp vrefn d1    d2    p1    p1d   p2    p2d
+       bs2p  bs2n  bd1p  bd1n  bd2p  bd2n  ct2p  ct2n  s2p   s2n   vdd   0
+       sw2
XINT2   bs2p  bs2n  bd1p  bd1n  bd2p  bd2n  ct2p  ct2n  s2p   s2n   v2p   v2n
+       vbn2  vbp2  vcn2  vcp2  p1    p2    vcm   vdd   0     int2
CWBS2P  bs2p  0     50f
CWBS2N  bs2n  0     50f
CWBD1P  bd1p  0     50f
CWBD1N  bd1n  0     50f
CWBD2P  bd2p  0     50f
CWBD2N  bd2n  0     50f
CWT2P   ct2p  0     50f
CWT2N   ct2n  0     50f
CWS2P   s2p   0     50f
CWS2N   s2n   0     50f
CWV2P   v2p   0     50f
CWV2N   v2n   0     50f
XCMP2   v2p   v2n   p2d   d2    d2b   vdd   0     comparator
CWD2    d2    0     50f
CWD2B   d2b   0     50f

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------
* The switched-capacitor CMFB has no DC path and the latches start
* metastable, so outputs, summing nodes, cmc, CMFB plates and latches are
* set. The second comparator starts on d2 = 0, the loop's history.
.param cmc0 = 0.674
.ic v(v1p)={vcm} v(v1n)={vcm} v(v2p)={vcm} v(v2n)={vcm}
.ic v(s1p)={vcm} v(s1n)={vcm} v(s2p)={vcm} v(s2n)={vcm}
.ic v(xint1.cmc)={cmc0} v(xint2.cmc)={cmc0}
.ic v(xint1.xcmfb_crip)={cmc0} v(xint1.xcmfb_crin)={cmc0}
.ic v(xint2.xcmfb_crip)={cmc0} v(xint2.xcmfb_crin)={cmc0}
.ic v(xint1.xcmfb_crop)={vcm} v(xint1.xcmfb_cron)={vcm}
.ic v(xint2.xcmfb_crop)={vcm} v(xint2.xcmfb_cron)={vcm}
.ic v(xcmpl.lp)=0 v(xcmpl.ln)={vdd} v(xcmpl.qi)={vdd} v(xcmpl.qbi)=0
.ic v(xcmp2.lp)={vdd} v(xcmp2.ln)=0 v(xcmp2.qi)=0 v(xcmp2.qbi)={vdd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(v1p) v(v1n) v(v2p) v(v2n) v(d2)
tran 0.2n $&tstop 0 2n
let v1p = v(v1p)
let v1n = v(v1n)
let v2p = v(v2p)
let v2n = v(v2n)
let d2 = v(d2)
wrdata capture.txt v1p v1n v2p v2n d2
.endc
.end
