* ============================================================================
* ota_fc.spice  folded-cascode OTA with NMOS input pair
* ============================================================================

* inp rising raises outp, so inn is the inverting input for outp.
.subckt ota_fc inp inn outp outn cmc vbn vbp vcn vcp vdd vss

* Input pair and tail
* Low-threshold pair, 200 um2 a side for offset, leaves the tail about
* 0.3 V at 0.9 V common mode in the slow and cold corner.
XMINP   foldn  inp    tail   vss   sky130_fd_pr__nfet_01v8_lvt  w=200 l=1 nf=20
+ as=29 ad=29 ps=205.8 pd=205.8
XMINN   foldp  inn    tail   vss   sky130_fd_pr__nfet_01v8_lvt  w=200 l=1 nf=20
+ as=29 ad=29 ps=205.8 pd=205.8
* 200 uA, ten times the bias diode at the same density
XMTAIL  tail   vbn    vss    vss   sky130_fd_pr__nfet_01v8  w=200 l=2 nf=20
+ as=29 ad=29 ps=205.8 pd=205.8

* Folding sources
* 200 uA each at an overdrive of 0.12 V, ten times the bias mirror
XMSRCP  foldp  vbp    vdd    vdd   sky130_fd_pr__pfet_01v8  w=480 l=2 nf=24
+ as=69.6 ad=69.6 ps=486.96 pd=486.96
XMSRCN  foldn  vbp    vdd    vdd   sky130_fd_pr__pfet_01v8  w=480 l=2 nf=24
+ as=69.6 ad=69.6 ps=486.96 pd=486.96

* PMOS cascodes
* 360 um holds the cascode about 50 mV into saturation with the output at
* 1.25 V in the slow, hot, low-resistance crossing, where the bias current
* is 1.5 times typical. Wider costs phase margin at the folding node.
XMCPP   outp   vcp    foldp  vdd   sky130_fd_pr__pfet_01v8  w=360 l=1 nf=24
+ as=52.2 ad=52.2 ps=366.96 pd=366.96
XMCPN   outn   vcp    foldn  vdd   sky130_fd_pr__pfet_01v8  w=360 l=1 nf=24
+ as=52.2 ad=52.2 ps=366.96 pd=366.96

* NMOS cascodes
* 80 um keeps the cascode in saturation with the output at 0.55 V in the
* hot, high-current crossings
XMCNP   outp   vcn    sinkp  vss   sky130_fd_pr__nfet_01v8  w=80 l=1 nf=8
+ as=11.6 ad=11.6 ps=82.32 pd=82.32
XMCNN   outn   vcn    sinkn  vss   sky130_fd_pr__nfet_01v8  w=80 l=1 nf=8
+ as=11.6 ad=11.6 ps=82.32 pd=82.32

* Sinks under common-mode control
* Half the tail at the same length, 5% wider because the sinks run at a
* lower drain voltage, so 100 uA each flows when cmc equals vbn.
* Raising cmc pulls both outputs down.
XMSINKP sinkp  cmc    vss    vss   sky130_fd_pr__nfet_01v8  w=105 l=2 nf=10
+ as=15.23 ad=15.23 ps=107.9 pd=107.9
XMSINKN sinkn  cmc    vss    vss   sky130_fd_pr__nfet_01v8  w=105 l=2 nf=10
+ as=15.23 ad=15.23 ps=107.9 pd=107.9

* Output compensation
* 1.06 pF a side (24 x 22 um) holds the crossover of the hold and gap
* loops, at a feedback factor near 0.7, below the folding-node pole. The
* extracted output wiring adds about 0.1 pF, and more slows the step at
* ss_1v7_m40c towards 40 ns.
XCCP    outp   vss    sky130_fd_pr__cap_mim_m3_1  w=24 l=22
XCCN    outn   vss    sky130_fd_pr__cap_mim_m3_1  w=24 l=22

* Devices only: the extraction of layout/ota_fc.tcl stands in for the wire
* loads of the inner nets, and the integrator loads the ports.

.ends ota_fc
