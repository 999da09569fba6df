* ============================================================================
* comparator.spice  StrongARM latch with NAND SR output latch
* ============================================================================

.subckt comparator inp inn clk q qb vdd vss

* ----------------------------------------------------------------------------
* Strobe inverter
* ----------------------------------------------------------------------------
* clk is p2d, so the latch evaluates while clk is low and strobes on its
* falling edge, after every integration switch has opened. eval drives
* 8 um of gate (the tail and four reset devices), and the PMOS is twice the
* NMOS for roughly equal edges.
XMCKP   eval  clk   vdd   vdd   sky130_fd_pr__pfet_01v8      w=4    l=0.15  nf=1
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
XMCKN   eval  clk   vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15  nf=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* Tail
* Minimum length for a fast strobe, half as wide as either input device
XMT     tail  eval  vss   vss   sky130_fd_pr__nfet_01v8      w=4    l=0.15  nf=1
+ as=1.16 ad=1.16 ps=8.58 pd=8.58

* Input pair
* Sized by Pelgrom for offset. The kit gives the lvt NMOS 5.46 mV um a
* device, so W*L = 4 um2 sets the pair at 3.9 mV sigma, 11.6 mV at 3 sigma,
* and leaves most of the 30 mV budget to the latch devices. Each device is
* two 4 um fingers in a common-centroid row, each finger on a diffusion of
* its own, which doubles its junction area and perimeter.
XMINP   xp    inp   tail  vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.5   nf=2
+ as=2.32 ad=2.32 ps=17.16 pd=17.16
XMINN   xn    inn   tail  vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.5   nf=2
+ as=2.32 ad=2.32 ps=17.16 pd=17.16

* Cross-coupled pair
* lp falls first when inp > inn. Minimum length and a quarter of an input
* device's width, so the latch adds little load to lp and ln.
XMLNP   lp    ln    xp    vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15  nf=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMLNN   ln    lp    xn    vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15  nf=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMLPP   lp    ln    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15  nf=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMLPN   ln    lp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15  nf=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* Reset
* The inner nodes are precharged too, so no charge from the last decision
* is left to bias the next one. Small devices suffice, since the reset phase
* lasts 47.5 ns.
XMRLP   lp    eval  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRLN   ln    eval  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRXP   xp    eval  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRXN   xn    eval  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* Latch buffers
* ----------------------------------------------------------------------------
* The NAND gates load lp and ln by an amount that depends on the held
* decision, which showed as a few mV of hysteresis. Inverters, which sit in
* the same state on both sides during reset, isolate the latch nodes. The
* first inverter is small to keep lp and ln light, and the second is twice
* as wide to drive the SR latch.
XMBLP1  lpb   lp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMBLN1  lpb   lp    vss   vss   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  nf=1
+ as=0.145 ad=0.145 ps=1.58 pd=1.58
XMBLP2  sp    lpb   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15  nf=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMBLN2  sp    lpb   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMBRP1  lnb   ln    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMBRN1  lnb   ln    vss   vss   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  nf=1
+ as=0.145 ad=0.145 ps=1.58 pd=1.58
XMBRP2  sn    lnb   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15  nf=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMBRN2  sn    lnb   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* Both set inputs are high in reset, which is the NAND latch's hold state.
* Small devices, since each gate drives only the other gate and a driver.

* qi = nand(sp, qbi)
XMSP1   qi    sp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSP2   qi    qbi   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSN1   qi    sp    smid  vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSN2   smid  qbi   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* qbi = nand(sn, qi)
XMRP1   qbi   sn    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRP2   qbi   qi    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRN1   qbi   sn    rmid  vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRN2   rmid  qi    vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15  nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* Output drivers
* The inverters keep the 50 fF of wiring and the gating inputs off the
* latch nodes, and equal loads keep the latch balanced.
XMQP    q     qbi   vdd   vdd   sky130_fd_pr__pfet_01v8      w=3    l=0.15  nf=1
+ as=0.87 ad=0.87 ps=6.58 pd=6.58
XMQN    q     qbi   vss   vss   sky130_fd_pr__nfet_01v8      w=1.5  l=0.15  nf=1
+ as=0.435 ad=0.435 ps=3.58 pd=3.58
XMQBP   qb    qi    vdd   vdd   sky130_fd_pr__pfet_01v8      w=3    l=0.15  nf=1
+ as=0.87 ad=0.87 ps=6.58 pd=6.58
XMQBN   qb    qi    vss   vss   sky130_fd_pr__nfet_01v8      w=1.5  l=0.15  nf=1
+ as=0.435 ad=0.435 ps=3.58 pd=3.58

* Devices only: the extraction of layout/comparator.tcl stands in for the
* wire loads of the inner nets, and the modulator loads the ports.

.ends comparator
