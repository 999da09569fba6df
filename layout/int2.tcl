# ============================================================================
# int2.tcl  second integrator: OTA, CMFB and capacitor array
# ============================================================================

# The second integrator is drawn by the first one's script with its own
# array. Cs2 (S), Cd1 (D1), Cd2 (D2) and Cf2 (F) units of the p and n sides
# stand in a 4 x 4 common centroid. Cd1 and Cd2 are one unit a side each, so
# they take the middle four places, where the pair of a side has its
# centroid at the array's centre.

set cell int2

# Rows from the bottom
set pattern {
    {SP  FP  FN  SN}
    {FN  D1P D1N FP}
    {FP  D2N D2P FN}
    {SN  FN  FP  SP}
}
array set top_net    {SP ctp  SN ctn  FP sump FN sumn  D1P ctp  D1N ctn  D2P ctp  D2N ctn}
array set bottom_net {SP bsp  SN bsn  FP outp FN outn  D1P b1p  D1N b1n  D2P b2p  D2N b2n}

# Plate ports in the schematic's order
set plate_ports {bsp bsn b1p b1n b2p b2n ctp ctn}

# One S unit of each side stands in the other side's half, so the outer rows
# cross four tracks in a channel.
set levels 4

source [file join [file dirname [info script]] int1.tcl]
