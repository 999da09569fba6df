* ============================================================================
* int2.spice  second integrator with its own DAC capacitors
* ============================================================================

.subckt int2 bsp bsn b1p b1n b2p b2n ctp ctn sump sumn outp outn vbn vbp vcn
+ vcp p1 p2 vcm vdd vss

* Amplifier and common-mode loop
XOTA    sumn  sump  outp  outn  cmc  vbn  vbp  vcn  vcp  vdd  vss  ota_fc
XCMFB   outp  outn  cmc   vcm   vbn  p1   p2   vdd  vss  cmfb_sc

* Sampling capacitors Cs2, two units a side
XCSP1   ctp   bsp   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCSP2   ctp   bsp   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCSN1   ctn   bsn   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCSN2   ctn   bsn   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6

* DAC capacitors Cd1 and Cd2, one unit each a side
XCD1P   ctp   b1p   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCD1N   ctn   b1n   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCD2P   ctp   b2p   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCD2N   ctn   b2n   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6

* Integrating capacitors Cf2, four units a side
XCFP1   sump  outp  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCFP2   sump  outp  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCFP3   sump  outp  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCFP4   sump  outp  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCFN1   sumn  outn  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCFN2   sumn  outn  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCFN3   sumn  outn  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCFN4   sumn  outn  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6

* Devices only: the extraction of layout/int2.tcl stands in for the wiring
* inside the cell, and the level above loads the ports.

.ends int2
