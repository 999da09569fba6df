* ============================================================================
* ota_fc.spice  folded-cascode OTA with NMOS input pair
* ============================================================================

* inp rising raises outp, so inn is the inverting input for outp.
.subckt ota_fc inp inn outp outn cmc vbn vbp vcn vcp vdd vss

* Input pair and tail
* Low-threshold pair, 200 um2 a side for offset, leaves the tail about
* 0.3 V at 0.9 V common mode in the slow and cold corner.
XMINP   foldn  inp    tail   vss   sky130_fd_pr__nfet_01v8_lvt  w=200 l=1 nf=4
+ as=29 ad=29 ps=201.16 pd=201.16
XMINN   foldp  inn    tail   vss   sky130_fd_pr__nfet_01v8_lvt  w=200 l=1 nf=4
+ as=29 ad=29 ps=201.16 pd=201.16
* 200 uA, ten times the bias diode at the same density
XMTAIL  tail   vbn    vss    vss   sky130_fd_pr__nfet_01v8  w=200 l=2 nf=4
+ as=29 ad=29 ps=201.16 pd=201.16

* Folding sources
* 200 uA each at an overdrive of 0.12 V, ten times the bias mirror
XMSRCP  foldp  vbp    vdd    vdd   sky130_fd_pr__pfet_01v8  w=480 l=2 nf=8
+ as=69.6 ad=69.6 ps=482.32 pd=482.32
XMSRCN  foldn  vbp    vdd    vdd   sky130_fd_pr__pfet_01v8  w=480 l=2 nf=8
+ as=69.6 ad=69.6 ps=482.32 pd=482.32

* PMOS cascodes
* 360 um holds the cascode about 50 mV into saturation with the output at
* 1.25 V in the slow, hot, low-resistance crossing, where the bias current
* is 1.5 times typical. Wider costs phase margin at the folding node.
XMCPP   outp   vcp    foldp  vdd   sky130_fd_pr__pfet_01v8  w=360 l=1 nf=6
+ as=52.2 ad=52.2 ps=361.74 pd=361.74
XMCPN   outn   vcp    foldn  vdd   sky130_fd_pr__pfet_01v8  w=360 l=1 nf=6
+ as=52.2 ad=52.2 ps=361.74 pd=361.74

* NMOS cascodes
* 80 um keeps the cascode in saturation with the output at 0.55 V in the
* hot, high-current crossings
XMCNP   outp   vcn    sinkp  vss   sky130_fd_pr__nfet_01v8  w=80 l=1 nf=2
+ as=11.6 ad=11.6 ps=80.58 pd=80.58
XMCNN   outn   vcn    sinkn  vss   sky130_fd_pr__nfet_01v8  w=80 l=1 nf=2
+ as=11.6 ad=11.6 ps=80.58 pd=80.58

* Sinks under common-mode control
* Half the tail, in fingers of the tail's size, so the two match in
* density. At their lower drain voltage they carry slightly less than half
* the tail's current with cmc at vbn, which keeps the output common mode
* within 2 mV of vcm at every corner.
* Raising cmc pulls both outputs down.
XMSINKP sinkp  cmc    vss    vss   sky130_fd_pr__nfet_01v8  w=100 l=2 nf=2
+ as=14.5 ad=14.5 ps=100.58 pd=100.58
XMSINKN sinkn  cmc    vss    vss   sky130_fd_pr__nfet_01v8  w=100 l=2 nf=2
+ as=14.5 ad=14.5 ps=100.58 pd=100.58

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
