* ============================================================================
* bias1.spice  first-stage bias, three times the vcp leg
* ============================================================================

.subckt bias1 vbn vbp vcn vcp vdd vss

* Beta multiplier
* 20 uA a branch. XMN1 and XMP2 run at the current density of the OTA tail
* and folding sources, so vbn and vbp drive those gates directly. The
* mirror references are single fingers, near the OTA's 50 and 60 um
* fingers, because the density at a given gate voltage falls by about 2%
* from 24 to 60 um fingers and would pull the output common mode low.
XMN1    vbn    vbn    vss    vss   sky130_fd_pr__nfet_01v8  w=20 l=2 nf=1
+ as=5.8 ad=5.8 ps=40.58 pd=40.58
XMP1    vbn    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8  w=48 l=2 nf=1
+ as=13.92 ad=13.92 ps=96.58 pd=96.58
XMP2    vbp    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8  w=48 l=2 nf=1
+ as=13.92 ad=13.92 ps=96.58 pd=96.58
* K = 4 as four separate copies of XMN1
XMN2A   vbp    vbn    rs     vss   sky130_fd_pr__nfet_01v8  w=20 l=2 nf=1
+ as=5.8 ad=5.8 ps=40.58 pd=40.58
XMN2B   vbp    vbn    rs     vss   sky130_fd_pr__nfet_01v8  w=20 l=2 nf=1
+ as=5.8 ad=5.8 ps=40.58 pd=40.58
XMN2C   vbp    vbn    rs     vss   sky130_fd_pr__nfet_01v8  w=20 l=2 nf=1
+ as=5.8 ad=5.8 ps=40.58 pd=40.58
XMN2D   vbp    vbn    rs     vss   sky130_fd_pr__nfet_01v8  w=20 l=2 nf=1
+ as=5.8 ad=5.8 ps=40.58 pd=40.58
* About 3.2 kohm sets 20 uA at the typical corner. It is drawn as two
* segments in series between dummies, 1.41 um wide (a width that the
* layout generator draws). Each segment carries its own head resistance,
* so each is 5.68 um long for the total of the single 1 um by 8.6 um
* resistor that the current was set with.
XR1A    rs     rmid   vss   sky130_fd_pr__res_high_po_1p41  l=5.68
XR1B    rmid   vss    vss   sky130_fd_pr__res_high_po_1p41  l=5.68

* NMOS cascode bias
* XMCN1 copies the OTA's NMOS cascode density. XMCN2 runs in triode and
* drops about 0.22 V at the typical corner, more where the overdrive is
* larger, and the sinks' drains follow that drop. It is sized so the sink
* keeps about 0.1 V over its saturation voltage at 0.55 V out in every
* corner and crossing, and the cascode gets the rest.
XMPCN   vcn    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8  w=48 l=2 nf=1
+ as=13.92 ad=13.92 ps=96.58 pd=96.58
XMCN1   vcn    vcn    ncx    vss   sky130_fd_pr__nfet_01v8  w=16 l=1 nf=1
+ as=4.64 ad=4.64 ps=32.58 pd=32.58
XMCN2   ncx    vcn    vss    vss   sky130_fd_pr__nfet_01v8  w=3 l=2 nf=1
+ as=0.87 ad=0.87 ps=6.58 pd=6.58

* PMOS cascode bias
* The leg of bias.spice three times over, in fingers of its widths, so vcp
* sits at the same level with a third of the impedance. The first OTA's
* step pulls vcp down as it starts and up as it ends, and the stiffer vcp
* holds the output common mode within a few mV at the end of p2. A vcp held
* by a large capacitor slows the step by about 1.4 ns at ss_1v7_m40c. The
* second OTA, which settles to 1% with less margin, keeps the single leg.
XMNCP   vcp    vbn    vss    vss   sky130_fd_pr__nfet_01v8  w=60 l=2 nf=3
+ as=11.6 ad=11.6 ps=81.16 pd=81.16
XMCP1   vcp    vcp    pcx    vdd   sky130_fd_pr__pfet_01v8  w=108 l=1 nf=3
+ as=20.88 ad=20.88 ps=145.16 pd=145.16
XMCP2   pcx    vcp    vdd    vdd   sky130_fd_pr__pfet_01v8  w=51.9 l=2 nf=3
+ as=10.034 ad=10.034 ps=70.36 pd=70.36

* Start-up
* While vcn is low the long PMOS pair lifts st, and XMS1 pulls vbp down to
* start the loop. Running, vcn turns the pair off and XMS2 holds st low, so
* only a few nA of leakage flow once the bias is up.
XMS3A   stx    vcn    vdd    vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=2 nf=1
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMS3B   st     vcn    stx    vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=2 nf=1
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMS2    st     vbn    vss    vss   sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS1    vbp    st     vss    vss   sky130_fd_pr__nfet_01v8  w=2 l=1 nf=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends bias1
