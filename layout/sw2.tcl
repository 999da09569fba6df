# ============================================================================
# sw2.tcl  stage 2 sampling and two-bit DAC switches layout
# ============================================================================

set cell sw2
set axis 75.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set lower_levels {
    p1 p1d p2 p2d d1 d2 vss vdd p1b p1db p2b p2db d1b d1t d2b d2t p2dt
}
set middle_levels {
    vdd vss {gas gbs gcs gds} {ges gfs ggs ghs} d1t d1b d2t d2b
    {g1pp g1pn} {g1np g1nn} {g2pp g2pn} {g2np g2nn}
    p2dt p2db p1dt p1db p2t p2b p1t p1b vss_shield
}
set upper_levels {
    vrefn vrefp {v1p v1n} vcm {bsp bsn} {b1p b1n} {b2p b2n} vss_shield
    {ctp ctn} {sump sumn}
}

# ----------------------------------------------------------------------------
# Clock buffers and DAC gating
# ----------------------------------------------------------------------------

set buffers {}
foreach {stage input output pw nw} {
    B4B p2db p2dt 4 2
    B4A p2d  p2db 6 3
    B3B p2b  p2t  4 2
    B3A p2   p2b  4 2
    B2B p1db p1dt 6 3
    B2A p1d  p1db 8 4
    B1B p1b  p1t  4 2
    B1A p1   p1b  4 2
    D12 d1b  d1t  2 1
    D11 d1   d1b  1 0.5
    D22 d2b  d2t  2 1
    D21 d2   d2b  1 0.5
} {
    lappend buffers [list dev 0.15 \
        [list pfet_01v8 $pw XM${stage}P vdd $input $output] \
        [list nfet_01v8 $nw XM${stage}N vss $input $output]]
}

set gating {
    {tie vdd vdd}
    {dev 0.15 {pfet_01v8 2 XMGA1P vdd d1t g1pp}   {pfet_01v8 2 XMGB1P vdd d1b g1pn}}
    {dev 0.15 {pfet_01v8 2 XMGA2P g1pp p2dt vdd}  {pfet_01v8 2 XMGB2P g1pn p2dt vdd}}
    {dev 0.15 {pfet_01v8 2 XMGC1P vdd d1t gcs}    {pfet_01v8 2 XMGD1P vdd d1b gds}}
    {dev 0.15 {pfet_01v8 2 XMGC2P gcs p2db g1np}  {pfet_01v8 2 XMGD2P gds p2db g1nn}}
    {dev 0.15 {pfet_01v8 2 XMGE1P vdd d2t g2pp}   {pfet_01v8 2 XMGF1P vdd d2b g2pn}}
    {dev 0.15 {pfet_01v8 2 XMGE2P g2pp p2dt vdd}  {pfet_01v8 2 XMGF2P g2pn p2dt vdd}}
    {dev 0.15 {pfet_01v8 2 XMGG1P vdd d2t ggs}    {pfet_01v8 2 XMGH1P vdd d2b ghs}}
    {dev 0.15 {pfet_01v8 2 XMGG2P ggs p2db g2np}  {pfet_01v8 2 XMGH2P ghs p2db g2nn}}
    {gap 1.5}
    {tie vss vss}
    {dev 0.15 {nfet_01v8 2 XMGA1N g1pp d1t gas}   {nfet_01v8 2 XMGB1N g1pn d1b gbs}}
    {dev 0.15 {nfet_01v8 2 XMGA2N gas p2dt vss}   {nfet_01v8 2 XMGB2N gbs p2dt vss}}
    {dev 0.15 {nfet_01v8 1 XMGC1N vss d1t g1np}   {nfet_01v8 1 XMGD1N vss d1b g1nn}}
    {dev 0.15 {nfet_01v8 1 XMGC2N g1np p2db vss}  {nfet_01v8 1 XMGD2N g1nn p2db vss}}
    {dev 0.15 {nfet_01v8 2 XMGE1N g2pp d2t ges}   {nfet_01v8 2 XMGF1N g2pn d2b gfs}}
    {dev 0.15 {nfet_01v8 2 XMGE2N ges p2dt vss}   {nfet_01v8 2 XMGF2N gfs p2dt vss}}
    {dev 0.15 {nfet_01v8 1 XMGG1N vss d2t g2np}   {nfet_01v8 1 XMGH1N vss d2b g2nn}}
    {dev 0.15 {nfet_01v8 1 XMGG2N g2np p2db vss}  {nfet_01v8 1 XMGH2N g2nn p2db vss}}
    {gap 1.5}
    {tie vdd vss}
}

set logic [concat $gating $buffers]

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------

set switches {
    {tie vdd vdd}
    {dev 0.35 {pfet_01v8_lvt 24 XMTSPP sump p2b ctp}   {pfet_01v8_lvt 24 XMTSNP sumn p2b ctn}}
    {dev 0.35 {pfet_01v8_lvt 24 XMTCPP ctp p1b vcm}    {pfet_01v8_lvt 24 XMTCNP ctn p1b vcm}}
    {dev 0.35 {pfet_01v8_lvt 24 XMIPP v1p p1db bsp}    {pfet_01v8_lvt 24 XMINP v1n p1db bsn}}
    {dev 0.35 {pfet_01v8_lvt 24 XMCSPP vcm p2db bsp}   {pfet_01v8_lvt 24 XMCSNP vcm p2db bsn}}
    {dev 0.35 {pfet_01v8_lvt 24 XMC1PP vcm p1db b1p}   {pfet_01v8_lvt 24 XMC1NP vcm p1db b1n}}
    {dev 0.15 {pfet_01v8 14 XMR1PP vrefp g1pp b1p}     {pfet_01v8 14 XMR1NP vrefp g1pn b1n}}
    {dev 0.35 {pfet_01v8_lvt 24 XMC2PP vcm p1db b2p}   {pfet_01v8_lvt 24 XMC2NP vcm p1db b2n}}
    {dev 0.15 {pfet_01v8 14 XMR2PP vrefp g2pp b2p}     {pfet_01v8 14 XMR2NP vrefp g2pn b2n}}
    {gap 1.5}
    {tie vss vss}
    {dev 0.42 {nfet_01v8_lvt 8 XMIPN v1p p1dt bsp}     {nfet_01v8_lvt 8 XMINN v1n p1dt bsn}}
    {dev 0.42 {nfet_01v8_lvt 8 XMCSPN vcm p2dt bsp}    {nfet_01v8_lvt 8 XMCSNN vcm p2dt bsn}}
    {dev 0.42 {nfet_01v8_lvt 8 XMTCPN vcm p1t ctp}     {nfet_01v8_lvt 8 XMTCNN vcm p1t ctn}}
    {dev 0.42 {nfet_01v8_lvt 8 XMTSPN ctp p2t sump}    {nfet_01v8_lvt 8 XMTSNN ctn p2t sumn}}
    {dev 0.42 {nfet_01v8_lvt 8 XMC1PN vcm p1dt b1p}    {nfet_01v8_lvt 8 XMC1NN vcm p1dt b1n}}
    {dev 0.15 {nfet_01v8 5 XMR1PN vrefn g1np b1p}      {nfet_01v8 5 XMR1NN vrefn g1nn b1n}}
    {dev 0.42 {nfet_01v8_lvt 8 XMC2PN vcm p1dt b2p}    {nfet_01v8_lvt 8 XMC2NN vcm p1dt b2n}}
    {dev 0.15 {nfet_01v8 5 XMR2PN vrefn g2np b2p}      {nfet_01v8 5 XMR2NN vrefn g2nn b2n}}
}

# Clock nets that rise from the lower band to the middle one
set connected {vdd vss p1b p1db p2b p2db d1b d1t d2b d2t p2dt}

# Ports in the schematic's order
set ports {
    upper v1p upper v1n upper vcm upper vrefp upper vrefn
    lower d1 lower d2 lower p1 lower p1d lower p2 lower p2d
    upper bsp upper bsn upper b1p upper b1n upper b2p upper b2n
    upper ctp upper ctn upper sump upper sumn
    lower vdd lower vss
}

source [file join [file dirname [info script]] sw1.tcl]
