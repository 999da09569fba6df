ktc_noise kT/C of 1 kohm and 1 pF, with the noise deck's span and density

* ============================================================================
* ktc_noise.spice  known answer of the noise integration
* ============================================================================

.temp 27
VIN     in    0     0     AC 1
R1      in    top   1k
C1      top   0     1p

.control
noise v(top) VIN dec 20 100 10G
print onoise_total
.endc
.end
