* ============================================================================
* cmfb_sc.spice  switched-capacitor common-mode feedback
* ============================================================================

.subckt cmfb_sc outp outn cmc vcm vbn p1 p2 vdd vss

* Clock inverters
XMI1N   p1b    p1     vss    vss   sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMI1P   p1b    p1     vdd    vdd   sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
XMI2N   p2b    p2     vss    vss   sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XMI2P   p2b    p2     vdd    vdd   sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* Sense capacitors
* Cc = 0.10 pF (7.1 x 7.1 um). Cr loads each output like a resistor of
* 1/(f Cr), about 3.9 Mohm at 10 MHz, so both are kept small to hold the
* OTA's DC gain.
XCCP    outp   cmc    sky130_fd_pr__cap_mim_m3_1  w=7.1 l=7.1
XCCN    outn   cmc    sky130_fd_pr__cap_mim_m3_1  w=7.1 l=7.1

* Refresh capacitors
* Cr = 0.026 pF (3.6 x 3.6 um), just over Cc/4
XCRP    crop   crip   sky130_fd_pr__cap_mim_m3_1  w=3.6 l=3.6
XCRN    cron   crin   sky130_fd_pr__cap_mim_m3_1  w=3.6 l=3.6

* Refresh in p1
* Minimum switches, since they only move the charge of Cr. The PMOS halves
* are low-threshold so the gates still conduct at 0.9 V in the slow and
* cold corner. The vbn and cmc side is NMOS only, with at least 0.9 V of
* gate drive at every corner.
XMRVPN  crop   p1     vcm    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
XMRVPP  crop   p1b    vcm    vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 nf=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
XMRVNN  cron   p1     vcm    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
XMRVNP  cron   p1b    vcm    vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 nf=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
XMRBP   crip   p1     vbn    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
XMRBN   crin   p1     vbn    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42

* Share in p2
XMSOPN  crop   p2     outp   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
XMSOPP  crop   p2b    outp   vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 nf=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
XMSONN  cron   p2     outn   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
XMSONP  cron   p2b    outn   vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 nf=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
XMSCP   crip   p2     cmc    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
XMSCN   crin   p2     cmc    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42

* Devices only: the extraction of layout/cmfb_sc.tcl stands in for the wire
* loads of the inner nets, and the integrator loads the ports.

.ends cmfb_sc
