* ============================================================================
* int1.spice  first integrator: OTA, CMFB and capacitors
* ============================================================================

.subckt int1 cbp cbn ctp ctn sump sumn outp outn vbn vbp vcn vcp p1 p2 vcm
+ vdd vss

* Amplifier and common-mode loop
* The summing node of the positive path drives the inverting input, so the
* output of the same name rises with vinp.
XOTA    sumn  sump  outp  outn  cmc  vbn  vbp  vcn  vcp  vdd  vss  ota_fc
XCMFB   outp  outn  cmc   vcm   vbn  p1   p2   vdd  vss  cmfb_sc

* Sampling capacitors Cs1, two 0.5 pF units a side
XCSP1   ctp   cbp   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCSP2   ctp   cbp   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCSN1   ctn   cbn   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCSN2   ctn   cbn   sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6

* Integrating capacitors Cf1, four units a side
XCFP1   sump  outp  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCFP2   sump  outp  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCFP3   sump  outp  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCFP4   sump  outp  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCFN1   sumn  outn  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCFN2   sumn  outn  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCFN3   sumn  outn  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6
XCFN4   sumn  outn  sky130_fd_pr__cap_mim_m3_1  w=15.6  l=15.6

* Devices only: the extraction of layout/int1.tcl stands in for the wiring
* inside the cell, and the level above loads the ports.

.ends int1
