* ============================================================================
* sw2.spice  stage 2 sampling and two-bit DAC switches
* ============================================================================

.subckt sw2 v1p v1n vcm vrefp vrefn d1 d2 p1 p1d p2 p2d bsp bsn b1p b1n b2p
+ b2n ctp ctn sump sumn vdd vss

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

* p1d to input and DAC reset switches, six large PMOS gates. The first
* PMOS is one 8 um finger, as drawn.
XMB2AP  p1db  p1d   vdd   vdd   sky130_fd_pr__pfet_01v8      w=8    l=0.15
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMB2AN  p1db  p1d   vss   vss   sky130_fd_pr__nfet_01v8      w=4    l=0.15
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB2BP  p1dt  p1db  vdd   vdd   sky130_fd_pr__pfet_01v8      w=6    l=0.15
+ as=1.74 ad=1.74 ps=12.58 pd=12.58
XMB2BN  p1dt  p1db  vss   vss   sky130_fd_pr__nfet_01v8      w=3    l=0.15
+ as=0.87 ad=0.87 ps=6.58 pd=6.58

* p2 to summing-node switches
XMB3AP  p2b   p2    vdd   vdd   sky130_fd_pr__pfet_01v8      w=4    l=0.15
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB3AN  p2b   p2    vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB3BP  p2t   p2b   vdd   vdd   sky130_fd_pr__pfet_01v8      w=4    l=0.15
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB3BN  p2t   p2b   vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* p2d to sampling-capacitor reset and DAC gating
XMB4AP  p2db  p2d   vdd   vdd   sky130_fd_pr__pfet_01v8      w=6    l=0.15
+ as=1.74 ad=1.74 ps=12.58 pd=12.58
XMB4AN  p2db  p2d   vss   vss   sky130_fd_pr__nfet_01v8      w=3    l=0.15
+ as=0.87 ad=0.87 ps=6.58 pd=6.58
XMB4BP  p2dt  p2db  vdd   vdd   sky130_fd_pr__pfet_01v8      w=4    l=0.15
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB4BN  p2dt  p2db  vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* ----------------------------------------------------------------------------
* DAC gating
* ----------------------------------------------------------------------------
* d1 and d2 change only while p2d is low, when every gate below holds its
* switch open, so the two reference switches of a plate never close together.

* d1 buffer
XMD11P  d1b   d1    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMD11N  d1b   d1    vss   vss   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15
+ as=0.145 ad=0.145 ps=1.58 pd=1.58
XMD12P  d1t   d1b   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMD12N  d1t   d1b   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* d2 buffer
XMD21P  d2b   d2    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMD21N  d2b   d2    vss   vss   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15
+ as=0.145 ad=0.145 ps=1.58 pd=1.58
XMD22P  d2t   d2b   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMD22N  d2t   d2b   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* g1pp = nand(d1, p2d), b1p to vrefp
XMGA1P  g1pp  d1t   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGA2P  g1pp  p2dt  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGA1N  g1pp  d1t   gas   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGA2N  gas   p2dt  vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* g1pn = nand(not d1, p2d), b1n to vrefp
XMGB1P  g1pn  d1b   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGB2P  g1pn  p2dt  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGB1N  g1pn  d1b   gbs   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGB2N  gbs   p2dt  vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* g1np = nor(d1, not p2d), b1p to vrefn
XMGC1P  gcs   d1t   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGC2P  g1np  p2db  gcs   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGC1N  g1np  d1t   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMGC2N  g1np  p2db  vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* g1nn = nor(not d1, not p2d), b1n to vrefn
XMGD1P  gds   d1b   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGD2P  g1nn  p2db  gds   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGD1N  g1nn  d1b   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMGD2N  g1nn  p2db  vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* g2pp = nand(d2, p2d), b2p to vrefp
XMGE1P  g2pp  d2t   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGE2P  g2pp  p2dt  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGE1N  g2pp  d2t   ges   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGE2N  ges   p2dt  vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* g2pn = nand(not d2, p2d), b2n to vrefp
XMGF1P  g2pn  d2b   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGF2P  g2pn  p2dt  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGF1N  g2pn  d2b   gfs   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGF2N  gfs   p2dt  vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* g2np = nor(d2, not p2d), b2p to vrefn
XMGG1P  ggs   d2t   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGG2P  g2np  p2db  ggs   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGG1N  g2np  d2t   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMGG2N  g2np  p2db  vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* g2nn = nor(not d2, not p2d), b2n to vrefn
XMGH1P  ghs   d2b   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGH2P  g2nn  p2db  ghs   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGH1N  g2nn  d2b   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMGH2N  g2nn  p2db  vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* Input switches, p1d
* ----------------------------------------------------------------------------
* The worst point is near 0.9 V at ss_1v7_m40c, where both halves are weak,
* so both are lvt and the PMOS is sized for that corner. Every switch below
* is one long finger, as drawn, because the extraction keeps each finger as
* a device and each one slows the whole-modulator transients.
XMIPN   bsp   p1dt  v1p   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.42
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMIPP   bsp   p1db  v1p   vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35
+ as=6.96 ad=6.96 ps=48.58 pd=48.58
XMINN   bsn   p1dt  v1n   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.42
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMINP   bsn   p1db  v1n   vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35
+ as=6.96 ad=6.96 ps=48.58 pd=48.58

* ----------------------------------------------------------------------------
* Bottom-plate switches to vcm
* ----------------------------------------------------------------------------

* p1d, DAC capacitors to vcm
XMC1PN  b1p   p1dt  vcm   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.42
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMC1PP  b1p   p1db  vcm   vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35
+ as=6.96 ad=6.96 ps=48.58 pd=48.58
XMC1NN  b1n   p1dt  vcm   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.42
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMC1NP  b1n   p1db  vcm   vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35
+ as=6.96 ad=6.96 ps=48.58 pd=48.58
XMC2PN  b2p   p1dt  vcm   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.42
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMC2PP  b2p   p1db  vcm   vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35
+ as=6.96 ad=6.96 ps=48.58 pd=48.58
XMC2NN  b2n   p1dt  vcm   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.42
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMC2NP  b2n   p1db  vcm   vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35
+ as=6.96 ad=6.96 ps=48.58 pd=48.58

* p2d, sampling capacitors to vcm
XMCSPN  bsp   p2dt  vcm   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.42
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMCSPP  bsp   p2db  vcm   vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35
+ as=6.96 ad=6.96 ps=48.58 pd=48.58
XMCSNN  bsn   p2dt  vcm   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.42
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
XMCSNP  bsn   p2db  vcm   vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35
+ as=6.96 ad=6.96 ps=48.58 pd=48.58

* ----------------------------------------------------------------------------
* Reference switches, p2d
* ----------------------------------------------------------------------------
* Single devices, not transmission gates: an NMOS has 0.4 V of gate drive at
* vrefp and a PMOS adds little at vrefn, so the other half would only add
* gate charge.

* Cd1 by d1
XMR1PP  b1p   g1pp  vrefp vdd   sky130_fd_pr__pfet_01v8      w=14   l=0.15
+ as=4.06 ad=4.06 ps=28.58 pd=28.58
XMR1PN  b1p   g1np  vrefn vss   sky130_fd_pr__nfet_01v8      w=5    l=0.15
+ as=1.45 ad=1.45 ps=10.58 pd=10.58
XMR1NP  b1n   g1pn  vrefp vdd   sky130_fd_pr__pfet_01v8      w=14   l=0.15
+ as=4.06 ad=4.06 ps=28.58 pd=28.58
XMR1NN  b1n   g1nn  vrefn vss   sky130_fd_pr__nfet_01v8      w=5    l=0.15
+ as=1.45 ad=1.45 ps=10.58 pd=10.58

* Cd2 by d2
XMR2PP  b2p   g2pp  vrefp vdd   sky130_fd_pr__pfet_01v8      w=14   l=0.15
+ as=4.06 ad=4.06 ps=28.58 pd=28.58
XMR2PN  b2p   g2np  vrefn vss   sky130_fd_pr__nfet_01v8      w=5    l=0.15
+ as=1.45 ad=1.45 ps=10.58 pd=10.58
XMR2NP  b2n   g2pn  vrefp vdd   sky130_fd_pr__pfet_01v8      w=14   l=0.15
+ as=4.06 ad=4.06 ps=28.58 pd=28.58
XMR2NN  b2n   g2nn  vrefn vss   sky130_fd_pr__nfet_01v8      w=5    l=0.15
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

.ends sw2
