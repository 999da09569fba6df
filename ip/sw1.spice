* ============================================================================
* sw1.spice  stage 1 sampling and DAC switches
* ============================================================================

.subckt sw1 vinp vinn vcm vrefp vrefn d p1 p1d p2 p2d cbp cbn ctp ctn sump
+ sumn vdd vss

* ----------------------------------------------------------------------------
* Clock buffers
* ----------------------------------------------------------------------------
* Each phase is inverted once for the PMOS gates and twice for the NMOS
* gates, so the bench clock sees one small inverter.

* p1 to top-plate switches
XMB1AP  p1b   p1    vdd   vdd   sky130_fd_pr__pfet_01v8      w=4    l=0.15
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB1AN  p1b   p1    vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB1BP  p1t   p1b   vdd   vdd   sky130_fd_pr__pfet_01v8      w=4    l=0.15
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB1BN  p1t   p1b   vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* p1d to input switches
XMB2AP  p1db  p1d   vdd   vdd   sky130_fd_pr__pfet_01v8      w=4    l=0.15
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB2AN  p1db  p1d   vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB2BP  p1dt  p1db  vdd   vdd   sky130_fd_pr__pfet_01v8      w=4    l=0.15
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB2BN  p1dt  p1db  vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* p2 to summing-node switches
XMB3AP  p2b   p2    vdd   vdd   sky130_fd_pr__pfet_01v8      w=4    l=0.15
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB3AN  p2b   p2    vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB3BP  p2t   p2b   vdd   vdd   sky130_fd_pr__pfet_01v8      w=4    l=0.15
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB3BN  p2t   p2b   vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* p2d to DAC gating
XMB4AP  p2db  p2d   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB4AN  p2db  p2d   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMB4BP  p2dt  p2db  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB4BN  p2dt  p2db  vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* DAC gating
* ----------------------------------------------------------------------------
* d changes only while p2d is low, when every gate below holds its switch
* open, so the two reference switches of a plate never close together.

* d buffer
XMD1P   db    d     vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMD1N   db    d     vss   vss   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15
+ as=0.145 ad=0.145 ps=1.58 pd=1.58
XMD2P   dt    db    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMD2N   dt    db    vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* gpp = nand(d, p2d), cbp to vrefp
XMGA1P  gpp   dt    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGA2P  gpp   p2dt  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGA1N  gpp   dt    gas   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGA2N  gas   p2dt  vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* gpn = nand(not d, p2d), cbn to vrefp
XMGB1P  gpn   db    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGB2P  gpn   p2dt  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGB1N  gpn   db    gbs   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGB2N  gbs   p2dt  vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* gnp = nor(d, not p2d), cbp to vrefn
XMGC1P  gcs   dt    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGC2P  gnp   p2db  gcs   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGC1N  gnp   dt    vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMGC2N  gnp   p2db  vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* gnn = nor(not d, not p2d), cbn to vrefn
XMGD1P  gds   db    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGD2P  gnn   p2db  gds   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGD1N  gnn   db    vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMGD2N  gnn   p2db  vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* Input switches, p1d
* ----------------------------------------------------------------------------
* The worst point is near 0.9 V at ss_1v7_m40c, where both halves are weak,
* so both are lvt and the PMOS is sized for that corner. Every switch below
* is one long finger, as drawn, because the extraction keeps each finger as
* a device and each one slows the whole-modulator transients.
XMIPN   cbp   p1dt  vinp  vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.42
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMIPP   cbp   p1db  vinp  vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35
+ as=6.96 ad=6.96 ps=48.58 pd=48.58
XMINN   cbn   p1dt  vinn  vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.42
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMINP   cbn   p1db  vinn  vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35
+ as=6.96 ad=6.96 ps=48.58 pd=48.58

* ----------------------------------------------------------------------------
* Reference switches, p2d
* ----------------------------------------------------------------------------
* Single devices, not transmission gates: an NMOS has 0.4 V of gate drive at
* vrefp and a PMOS adds little at vrefn, so the other half would only add
* gate charge.
XMRPP   cbp   gpp   vrefp vdd   sky130_fd_pr__pfet_01v8      w=14   l=0.15
+ as=4.06 ad=4.06 ps=28.58 pd=28.58
XMRPN   cbp   gnp   vrefn vss   sky130_fd_pr__nfet_01v8      w=5    l=0.15
+ as=1.45 ad=1.45 ps=10.58 pd=10.58
XMRNP   cbn   gpn   vrefp vdd   sky130_fd_pr__pfet_01v8      w=14   l=0.15
+ as=4.06 ad=4.06 ps=28.58 pd=28.58
XMRNN   cbn   gnn   vrefn vss   sky130_fd_pr__nfet_01v8      w=5    l=0.15
+ as=1.45 ad=1.45 ps=10.58 pd=10.58

* ----------------------------------------------------------------------------
* Top-plate switches
* ----------------------------------------------------------------------------
* Both ends sit near 0.9 V, so these are lvt transmission gates with the
* PMOS sized for ss_1v7_m40c. The NMOS halves mainly cancel clock charge.

* p1, top plates to vcm
XMTCPN  ctp   p1t   vcm   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.42
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMTCPP  ctp   p1b   vcm   vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35
+ as=6.96 ad=6.96 ps=48.58 pd=48.58
XMTCNN  ctn   p1t   vcm   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.42
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMTCNP  ctn   p1b   vcm   vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35
+ as=6.96 ad=6.96 ps=48.58 pd=48.58

* p2, top plates to summing nodes
XMTSPN  ctp   p2t   sump  vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.42
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMTSPP  ctp   p2b   sump  vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35
+ as=6.96 ad=6.96 ps=48.58 pd=48.58
XMTSNN  ctn   p2t   sumn  vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.42
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMTSNP  ctn   p2b   sumn  vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35
+ as=6.96 ad=6.96 ps=48.58 pd=48.58

.ends sw1
