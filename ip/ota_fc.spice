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
* Wide for a low saturation voltage at the top of the output range
XMCPP   outp   vcp    foldp  vdd   sky130_fd_pr__pfet_01v8  w=180 l=1 nf=18
+ as=26.1 ad=26.1 ps=185.22 pd=185.22
XMCPN   outn   vcp    foldn  vdd   sky130_fd_pr__pfet_01v8  w=180 l=1 nf=18
+ as=26.1 ad=26.1 ps=185.22 pd=185.22

* NMOS cascodes
XMCNP   outp   vcn    sinkp  vss   sky130_fd_pr__nfet_01v8  w=40 l=1 nf=4
+ as=5.8 ad=5.8 ps=41.16 pd=41.16
XMCNN   outn   vcn    sinkn  vss   sky130_fd_pr__nfet_01v8  w=40 l=1 nf=4
+ as=5.8 ad=5.8 ps=41.16 pd=41.16

* Sinks under common-mode control
* Half the tail at the same length, 5% wider because the sinks run at a
* lower drain voltage, so 100 uA each flows when cmc equals vbn.
* Raising cmc pulls both outputs down.
XMSINKP sinkp  cmc    vss    vss   sky130_fd_pr__nfet_01v8  w=105 l=2 nf=10
+ as=15.23 ad=15.23 ps=107.9 pd=107.9
XMSINKN sinkn  cmc    vss    vss   sky130_fd_pr__nfet_01v8  w=105 l=2 nf=10
+ as=15.23 ad=15.23 ps=107.9 pd=107.9

* Output compensation
* 1 pF a side (22 x 22 um) holds the crossover of the integrating loop,
* at a feedback factor near 0.5, well below the folding-node pole of 150 to
* 200 MHz. More slows the step at ss_1v7_m40c past 40 ns.
XCCP    outp   vss    sky130_fd_pr__cap_mim_m3_1  w=22 l=22
XCCN    outn   vss    sky130_fd_pr__cap_mim_m3_1  w=22 l=22

* Wire loads
CWTAIL  tail   vss    5f
CWFP    foldp  vss    5f
CWFN    foldn  vss    5f
CWSP    sinkp  vss    5f
CWSN    sinkn  vss    5f
CWOP    outp   vss    30f
CWON    outn   vss    30f

.ends ota_fc
