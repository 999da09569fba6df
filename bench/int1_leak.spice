int1_leak first integrator's own leak, held input, fixed DAC

* ============================================================================
* int1_leak.spice  leak of the first integrator at held output levels
* ============================================================================

* d1 is held high and the input sits at full scale, so the DAC takes back
* each cycle what the input brings and the integrator keeps its level but
* for its leak and offset. Four cycles of a tenth of full scale more, or 24
* of a tenth less, move the output between levels of +-0.2, +-0.4 and
* +-0.6 V, and each level is held for 40 cycles.

.param xnull = 0.4
.param xup   = 0.45
.param xdown = 0.35

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
VDD     vdds  0     {vdd}
RDD     vdds  vdd   1
VCMS    vcms  0     {vcm}
RCM     vcms  vcm   20
VRPS    vrps  0     {vrefp}
RRP     vrps  vrefp 20
VRNS    vrns  0     {vrefn}
RRN     vrns  vrefn 20
XBIAS   vbn   vbp   vcn   vcp   vdd   0     bias1
CWBN    vbn   0     50f
CWBP    vbp   0     50f
CWCN    vcn   0     50f
CWCP    vcp   0     50f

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
* Input levels, changed 60 ns into the cycle before
* ----------------------------------------------------------------------------
VXP     xps   0     PWL(0n {vcm+xnull}
+ 3960n {vcm+xnull} 3961n {vcm+xup} 4360n {vcm+xup} 4361n {vcm+xnull}
+ 8360n {vcm+xnull} 8361n {vcm+xup} 8760n {vcm+xup} 8761n {vcm+xnull}
+ 12760n {vcm+xnull} 12761n {vcm+xup} 13160n {vcm+xup} 13161n {vcm+xnull}
+ 17160n {vcm+xnull} 17161n {vcm+xdown} 19560n {vcm+xdown} 19561n {vcm+xnull}
+ 23560n {vcm+xnull} 23561n {vcm+xup} 23960n {vcm+xup} 23961n {vcm+xnull}
+ 27960n {vcm+xnull} 27961n {vcm+xup} 28360n {vcm+xup} 28361n {vcm+xnull})
VXN     xns   0     PWL(0n {vcm-xnull}
+ 3960n {vcm-xnull} 3961n {vcm-xup} 4360n {vcm-xup} 4361n {vcm-xnull}
+ 8360n {vcm-xnull} 8361n {vcm-xup} 8760n {vcm-xup} 8761n {vcm-xnull}
+ 12760n {vcm-xnull} 12761n {vcm-xup} 13160n {vcm-xup} 13161n {vcm-xnull}
+ 17160n {vcm-xnull} 17161n {vcm-xdown} 19560n {vcm-xdown} 19561n {vcm-xnull}
+ 23560n {vcm-xnull} 23561n {vcm-xup} 23960n {vcm-xup} 23961n {vcm-xnull}
+ 27960n {vcm-xnull} 27961n {vcm-xup} 28360n {vcm-xup} 28361n {vcm-xnull})
RINP    xps   vinp  100
RINN    xns   vinn  100

* Decision held high, as the latch would drive it
VD1     d1s   0     {vdd}
RD1     d1s   d1    1k
CWD1    d1    0     50f

* ----------------------------------------------------------------------------
* Stage 1: input switches and the drawn first integrator
* ----------------------------------------------------------------------------
XSW1    vinp  vinn  vcm   vrefp vrefn d1    p1    p1d   p2    p2d
+       cb1p  cb1n  ct1p  ct1n  s1p   s1n   vdd   0     sw1
XINT1   cb1p  cb1n  ct1p  ct1n  s1p   s1n   v1p   v1n   vbn   vbp   vcn   vcp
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
* Start state
* ----------------------------------------------------------------------------
.param cmc0 = 0.674
.ic v(v1p)={vcm} v(v1n)={vcm} v(s1p)={vcm} v(s1n)={vcm}
.ic v(xint1.cmc)={cmc0}
.ic v(xint1.xcmfb_crip)={cmc0} v(xint1.xcmfb_crin)={cmc0}
.ic v(xint1.xcmfb_crop)={vcm} v(xint1.xcmfb_cron)={vcm}
.ic v(xcmpl.lp)=0 v(xcmpl.ln)={vdd} v(xcmpl.qi)={vdd} v(xcmpl.qbi)=0

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(v1p) v(v1n) v(s1p) v(s1n)
tran 0.2n 32460n 0 1n
let v1p = v(v1p)
let v1n = v(v1n)
let s1p = v(s1p)
let s1n = v(s1n)
wrdata capture.txt v1p v1n s1p s1n
.endc
.end
