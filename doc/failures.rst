.. ===========================================================================
.. failures.rst  design failures met, with cause and fix
.. ===========================================================================

==========================
hokan-mash design failures
==========================

Each entry gives what failed, its cause and the fix. Those of sections 1 to
5 were met on the schematic, while the first cut was built or while the
corners were closed. Those of section 6 were met while the first integrator
was drawn, extracted and redrawn, those of section 7 on the model, the
trim and the logic flow, and those of section 8 in the running modulator.

1 Bias
======

1.1 Bias never started
   The second branch of the beta multiplier had its drain on an unused net.
   Its drain was moved to vbp.

1.2 Capacitor-coupled start-up gave out early
   vbn discharged the start-up node while the loop was still below
   threshold, and the loop crawled and oscillated against about 24 pF of
   gate load on vbp. The start-up was replaced by a long PMOS pair gated by
   vcn, which lifts the start node until the cascode bias exists.

1.3 Negative start-up time on slow ramps
   On a 100 us ramp the bias current is within 2% of its final value before
   the supply reaches 95%, and ``bias_start`` printed a negative time, which
   meets a maximum only by its sign. Such a start now counts as settled at
   once and prints 0.

2 OTA and CMFB
==============

2.1 Phase margin of 45 degrees at a feedback factor of 0.62
   The folding-node pole sat at 130 to 160 MHz. A 1.8 pF MIM capacitor on
   each output moved the crossover down.

2.2 DC gain of 62 dB with the real CMFB
   A 50 fF refresh capacitor switched at 10 MHz loads each output like
   2 Mohm. Cc was cut to 0.1 pF and Cr to 26 fF, the input pair was raised
   to W/L = 200/1 and the PMOS cascodes were widened to W = 180 um.

2.3 Gain read low on a ramp
   The output lagged a ramped input by a few percent, which read as about
   3 dB of gain loss at -0.6 V. ``ota_dc`` now runs a triangle and averages
   the rising and falling readings at each level.

2.4 Ramp span too short at the fast corner
   The input span did not reach the +-0.6 V output ends at ff_1v9_m40c and
   the first gain estimate was 25% high. The span factor was raised from 1.25
   to 1.6 of the expected span.

2.5 Static output common-mode offset
   With a switched-capacitor CMFB the output common mode settles where cmc
   balances the sinks, offset from vcm by the difference between that level
   and vbn. The sinks run at a lower drain voltage than the bias diode and
   needed cmc above vbn, which put the output common mode 6.7 mV above vcm,
   and one mismatch sample of ``modulator_dc`` failed the 5 mV check at cycle
   40. The sinks were widened in steps to 5% over half the tail, which
   centres the offset across the corners.

2.6 Step settling of 47 ns at ss_1v7_m40c
   With 1.8 pF of compensation on each output, the slowest corner, where the
   bias current falls to 56 uA, took 46.8 ns to settle into 0.1%. The
   feedback factor in p2 is near 0.5 rather than 0.62, because the input pair
   adds about 0.9 pF to each summing node, so the loop had margin to spare.
   The compensation was cut to 1 pF, which gives 36 ns there and still 70
   degrees of margin at ff_1v9_m40c.

2.7 OTA gain lost at the hot crossings
   In single ``signoff sim`` runs of the first cut on the schematic,
   ``ota_dc`` read 59.9 dB over +-0.6 V at ss_1v7_105c with low
   resistance, and over +-0.7 V the output no longer reached -0.7 V. The
   constant-gm bias runs the OTA at 1.5 times its typical current there, and
   with 0.55 V or 1.25 V on an output both cascodes fell out of saturation,
   while the NMOS sink kept 0.18 V over its saturation voltage. The NMOS
   cascodes were doubled to 80 um with their bias diode, and the triode
   device under vcn was widened from 2.2 to 3 um so the sinks run closer to
   saturation. The PMOS cascodes were doubled to 360 um, and the triode
   device over vcp was widened from 10 to 17 um, which gives the PMOS
   cascode the room that the folding source can spare. The worst crossing
   now reads 61.1 dB over +-0.7 V (``make crossings``, schematic).

2.8 Hold and gap margins after the wider PMOS cascodes
   The 360 um cascodes add gate capacitance to the folding nodes, and the
   hold and non-overlap margins at ff_1v9_m40c fell from 54.8 to 47.6
   degrees (single ``int_loop`` and ``int1_step`` runs on the schematic,
   as are the figures below). The output compensation was raised from 1 to 1.15 pF a side,
   which gives 50.3 degrees there and 37.1 ns of settling at ss_1v7_m40c.
   1.2 pF gave 51.0 degrees and 37.7 ns, and the smaller value was kept for
   the settling margin that the drawn integrator will need.

2.9 Common-mode ripple at the slow, cold corner
   In ``make benches`` (schematic), after power-up from rest the common
   mode of both integrators settles within 2.6 mV of vcm on average at
   every corner, but at ss_1v7_m40c it dips to -5.1 mV in the cycles where
   v1 reaches about 0.42 V. The error
   grows with the square of the differential swing and repeats with the
   input pattern, so it is steady behaviour and not a start-up residue. The
   power-up rows held the window mean to 5 mV and the worst cycle to 10 mV.
   With the extracted CMFB the worst cycle reads 4.2 mV there (``make
   benches``), so the worst-cycle row holds the plan's 5 mV again.

3 Comparator and switches
=========================

3.1 Comparator hysteresis
   With the StrongARM outputs driving the NAND latch directly, a 1 mV input
   was decided the same way every cycle, because the latch input load
   depended on the held state. Inverters now sit between the StrongARM and
   the latch, and both are in the same state during reset.

3.2 Input switch at 0.9 V, ss_1v7_m40c
   A transmission gate with a regular NMOS half measured 1025 ohm. The NMOS
   half is now nfet_01v8_lvt, which gives 718 ohm.

3.3 ``sw_ron`` printed a maximum of zero
   ``all`` is reserved in the ngspice control language, so the maximum was
   never updated. The vector was renamed, starts at -1, and the figure is
   forced to 1e12 unless every path gave a positive drop.

3.4 ``comp_decide`` under mismatch
   A fixed 0.5 mV input fell inside a sample's offset, so the output never
   flipped. The bench now finds each sample's trip point first and applies
   +-0.5 mV about it.

4 Benches
=========

4.1 Integrator loop gain rising in phase
   In ``int_loop`` the stage-1 copies shared their reference sources. The
   voltage injection of one copy reached the other through the 20 ohm
   reference resistance, because the stage-1 DAC puts each side on a
   different reference, and Tian's formula gave a phase that rose with
   frequency. Each copy now has its own supplies, references and bias.

4.2 Settling read after p2 fell
   ``int1_step`` took the last band crossing over the whole run, which found
   the disturbance when the extended p2 opened. The run now ends before that
   edge.

4.3 Slow operating-point search
   The cmc sweep that centres the output common mode in the loop benches
   needed gmin stepping at each of 600 points. It is now a 20 mV sweep
   followed by a 1 mV sweep around the crossing.

4.4 Gain bench around the first integrator
   Once ``ota_dc`` drove the summing nodes of int1, Cf turned a 1 Mohm drive
   into a Miller integrator, and a resistive servo in parallel with Cf would
   have settled with a time constant near R Cf, 200 us at 100 Mohm. The
   balance point is now found with a 100 kohm unity-gain servo, the summing
   nodes are driven through 100 ohm for the open-loop runs, and the rising
   and falling readings at each output level are interpolated to zero
   slope, which agrees within 0.03% from 3.5 to 40 time constants a pass.

4.5 First gain estimate 5% high
   In ``ota_dc`` the step started 55 ns after the first of the three
   samples that estimate the gain and time constant, so they were not evenly
   spaced from it. The step now starts on that sample.

4.6 Values lost between transients
   ngspice keeps a ``let`` vector in the plot of the analysis that made it,
   so a later ``tran`` lost the estimates. Values that cross a transient are
   carried with ``set`` or ``.csparam``.

4.7 Offset reading biased by the leak
   With the step bench's start state the output swings around -0.2 V at
   zero input, and the leak pulls it back by about 0.1 mV a cycle, up to 20%
   of the drift of a 1 mV offset. ``int1_offset`` starts at -0.2 V so its
   swing is centred on zero.

4.8 Capture refused at the fast, hot crossing
   ``modulator_dc`` at ff_1v7_105c wrote two time points 0.02 ps apart with
   the same printed value, and the capture reader refused the file because
   time did not increase. The decks that write captures now print 15
   digits.

4.9 Undecided bits during the supply ramp
   The decisions sit mid-rail while the supply rises, so a reader over the
   whole power-up capture found undecided bits. The power-up post step
   reads decisions only inside its window, and the sinc2 gives the first
   cycle of the window zero weight, since the logic replay lacks its
   history.

5 Logic
=======

5.1 ``unique case`` ignored
   Icarus does not honour ``unique`` on a case statement and warned. The
   qualifier was dropped.

6 Layout
========

6.1 Device cells changed when read back
   The OTA drawn by its own script passed both DRC decks, but the same OTA
   inside int1 failed li.1, met1.2 and licon spacing hundreds of times. The
   int1 script had loaded ota_fc from its .mag files, and the generated
   device cells, saved and read back, lost geometry finer than Magic's
   default grid. int1 now reads its subcells from their GDS.

6.2 Merged via cuts at the OTA pins
   KLayout reported via2.1a (via2 longer than 0.2 um) at the OTA's output
   pins. The via stack of the parent landed on the pin over the cell's own
   via, and the two cuts merged. The stacks now stand outside the subcells,
   and metal2 runs into each pin.

6.3 Dummy ring tied under a capacitor
   The via2 that tied the dummy ring to vss sat under a dummy's capm and
   broke capm.8. It moved to a metal3 tab beside the plate.


6.4 Output common mode pulled down by the CMFB's clock wiring
   On the first drawn CMFB the output common mode of both integrators sat
   about 4 mV lower than on the schematic: -6.1 mV against -1.9 mV in
   ``int1_offset`` at tt_1v8_27c, and down to -6.3 mV in ``modulator_dc``
   (``signoff sim`` runs on the extraction). Deleting parasitic groups from
   the extracted netlist traced it to the couplings of the refresh
   capacitors' bottom plates (crip, crin) to the clocks. Clock charge left on
   crip is delivered to cmc when p2 joins them, while what arrives after p2
   isolates crip is cleared by p1, so a wiring coupling of 0.08 fF to p2
   against 0.05 fF to p1, and 0.03 fF to p1b, left about 0.09 fC on cmc each
   cycle. With Cr at 26 fF that is 3 to 4 mV of common mode. The crip wiring
   was made symmetric between the p1 and p2 switches, the p1 bus extended
   under it, and a vss shield put between p1b and the refresh plates. The
   net charge fell to about 0.006 fC a side, and ``int1_offset`` reads
   -2.4 mV at tt_1v8_27c (``make benches``).

6.5 Offset bench read during the common-mode start
   On the extraction ``int1_offset`` printed no offset at ss_1v7_m40c
   (``signoff sim``), because the two halves of its window drifted
   differently. cmc starts at its typical level, and at that corner the
   output common mode starts 160 mV high and needs about 24 cycles to
   settle, as the same deck read at every cycle showed on the extraction
   and on the schematic. That start overlapped the window of cycles 8 to
   33, and the schematic had passed only by a narrow margin. The window now
   spans cycles 28 to 53.

6.6 Step settling at 39.7 ns on the extraction
   With 1.15 pF of compensation, ``int1_step`` on the extracted first
   integrator settled in 39.7 ns at ss_1v7_m40c (``signoff sim`` on
   ``signoff/int1.toml``), against 37.1 ns on the schematic and the 40 ns
   limit. The extracted output wiring adds about 0.1 pF to each output, and
   Magic's count of the overlap inside each MIM capacitor another 51 fF.
   The compensation was cut to 1.06 pF (24 x 22 um), which gives 38.4 ns
   there (``signoff run signoff/int1.toml``) and moves the hold and gap
   margins at ff_1v9_m40c from 51.1 to 49.8 degrees.

6.7 Every bench twice as slow on the extraction
   The first drawn OTA had fingers of 10 to 20 um, and Magic extracts each
   finger as a device of its own: 206 in ota_fc and 256 in int1, against 13
   and 45 devices in their schematics. ``modulator_dc`` at tt_1v8_27c took
   377 s on the extraction against 179 s on the schematic, and a whole CI
   run took 217 CPU-minutes. A 21-cycle run of the same deck with the
   parallel fingers merged in the extracted netlist took 12 s against 35 s,
   so the device count, not the extracted capacitance, set the time. The
   OTA is redrawn with fingers of 40 to 60 um, 54 devices in all, with the
   same matching patterns, and ``modulator_dc`` at tt_1v8_27c takes 168 s
   (``signoff sim``). The gates are bias or slow inputs, and a 60 um poly
   finger adds under 1 kohm at its contacted end.

6.8 Output common mode 6 mV low after the redraw
   On the redrawn OTA the output common mode at cycle 40 of
   ``modulator_dc`` sat at -6.1 and -5.9 mV at tt_1v8_27c (``signoff sim``),
   past the bench's 5 mV check. The kit's models give a current density
   that falls by about 2% from 24 to 60 um fingers at the same gate voltage
   (a one-device deck at tt), so the 60 um folding sources no longer
   matched the bias cell's 24 um fingers, and the sinks were left carrying
   the difference. The mirror references of the bias cell became single
   fingers of 16 to 48 um, which brought the common mode to -2.1 and
   -2.9 mV, and the sinks became exactly half the tail in fingers of the
   tail's 50 um, which puts it between -0.2 and +2.0 mV at cycle 40 over
   the corners (``modulator_dc``, ``make corners``). With sinks of 102 um
   ``powerup_common_mode_ripple`` had read 5.34 mV at ss_1v7_m40c; with
   100 um it reads 4.29 mV there (``signoff sim``).

6.9 Common mode over its check at the fast, hot, low-supply crossing
   Open. In ``make crossings`` on the redrawn OTA, ``modulator_dc`` at
   ff_1v7_105c read the first integrator's output common mode 5.24 mV above
   vcm at the end of p2 of cycle 40, against the bench's 5 mV check, and
   gave no figures (``runs/crossings.txt``). The CMFB leaves a step of
   common mode between the phases that grows with temperature, from
   -2.9 mV at ss_1v7_m40c to +6.4 mV at ff_1v7_105c (end of p2 less end of
   p1, mean over cycles 60 to 200). The sinks set where that span sits:
   102 um put the power-up ripple at ss_1v7_m40c at 5.34 mV, over its row,
   and 100 um puts it at 4.29 mV and this crossing at 5.24 mV, so the span
   itself must shrink, in the CMFB. With every leaf drawn the same
   crossing read 5.38 mV, and with bias1 for the first stage it reads
   5.15 mV (``make crossings``, 2026-12-23), while the power-up ripple at
   ss_1v7_m40c fell to 2.92 mV, which may leave room to move the common
   mode by the sinks. That has not been tried.

6.10 Contact spacing on shared guard-ring sides of the bias cell
   Where guard rings of different heights were abutted in the bias cell
   (the resistor against XMNCP, XMCP1 against XMCP2), their contact rows did
   not line up on the shared side, and the KLayout deck reported 93 licon.2
   errors. Such rings now stand 0.5 um apart.

6.11 Bias ports shorted to the substrate
   With the gate contact on one side only, the device generator leaves
   0.475 um between ring and diffusion on the other side, where the script
   had assumed 0.785 and 0.835 um on both. The gate bars of XMS2, XMS3A and
   XMS3B landed on the ring rails and shorted vbn and vcn to vss and vdd in
   LVS. The placement now takes the margin of each side.

6.12 Metal1 spacing at abutted ring tops
   The metal1 of adjacent ring tops in the bias cell stood 0.05 um apart
   (m1.2). The rings now carry metal1 on their bottom side only, which the
   painted rail joins.

6.13 vcp 2 mV low with XMCP2 as one finger
   Drawn as one 17 um finger in place of two of 8.5 um, XMCP2 put vcp 2 mV
   low, because the current density at a given gate voltage falls with
   finger width. The finger is 17.3 um, which holds vcp within 0.8 mV of the
   two-finger device at every corner (an operating-point deck at each
   corner, schematic against extraction).

6.14 Bias resistor width
   The generator draws res_high_po only in widths of 0.35, 0.69, 1.41, 2.85
   and 5.73 um, so the 1 um resistor could not be drawn. It is two
   res_high_po_1p41 segments of 5.68 um in series between two shorted dummy
   segments, each segment with its own head resistance, which holds the
   bias current within 0.05% of the single resistor's (80.47 against
   80.51 uA at tt_1v8_27c, schematic against extraction).

6.15 Switch cells with no via cuts
   The first switch cells painted via2 and via3 at the 0.2 um cut size, and
   Magic wrote no cuts to the GDS, so LVS of sw1 saw 180 nets against 36.
   Magic draws these vias at 0.28 and 0.32 um and makes the cut from that
   size. They are painted at those sizes now.

6.16 N-well notches between PMOS rings
   The wells that joined neighbouring PMOS rings in the switch cells
   stopped 0.075 um below the tops of the device wells, which broke
   nwell.2a (21 in KLayout, 25 in Magic) and Magic's hvi.5 (45). The joints
   now stand only in the gaps between rings and reach the lower well's top
   exactly.

6.17 vdd and vss shorted through the substrate in sw1
   A sign error put the ring ties of the right half of sw1 on the rails of
   the left half. LVS reported vdd and vss shorted through the substrate
   net, while their metal stayed apart, so a metal-only trace showed
   nothing. The routing was cut band by band until the short went, and the
   sign was corrected.

6.18 Separate wells under the comparator's wide PMOS
   The generator's own wells under the 3 um output drivers and the 4 um
   strobe PMOS reached below the comparator's row-wide nwell and stood
   0.29 um apart from it (nwell.2a, hvi.5). A second nwell rectangle now
   covers them.

6.19 Comparator offset of -1.2 mV on the first extraction
   On the first drawn comparator xp carried 6.7 fF against 7.1 fF on xn,
   and the tail coupled 1.28 fF to xp against 1.77 fF to xn. The tail drain
   of each A finger sat next to the xn drain of the B finger, the tail
   riser crossed the xn strap only, and the xn riser was 2 um longer. At
   tt_1v8_27c the first strobe of ``comp_decide`` then fell on the other
   side of the trip point, so the bench printed no decision time. The drains
   were turned so that those of A and B face each other, the tail runs
   across both straps, the risers are equal, and vss straps lie over the
   dummies on both sides of the drain straps. xp and xn now read 7.45 fF
   each and the offset -0.25 mV (``signoff run signoff/comparator.toml``).

6.20 xp shorted to xn by a shield strap
   The first upper vss strap of the comparator crossed the metal2 risers of
   xp and xn, and the extraction failed. The straps were shortened, and end
   clear of the risers by the metal2 spacing.

6.21 Input coupled onto the top plates of the switch cells
   The first drawn switch cells coupled the input onto the top plates by
   1.47 fF a side (ctp to vinp in sw1, ctp to v1p in sw2, from
   ``signoff extract``). The p1 top-plate switch stood beside the input
   switch with its ctp strip facing the input strip, and its riser ran
   beside the input's. In p2 the top plates join the summing nodes while
   the input moves, so the integrators took in a part of the input's change
   that the model has no term for. The top-plate switches are turned so
   that their vcm strips face the input switches, and the input switches
   come first in their rows, so the input track crosses no top-plate or
   summing-node wire. Both couplings are now 0.02 fF.

6.22 Second-integrator settling at 0.1%
   On the extraction, ``int2_step`` settled a 0.8 V step to 0.1% in
   52.6 ns at ss_1v7_m40c, against 37.2 ns for the first integrator's
   step of the same size. The second stage has four units on its summing
   node where the first has two, so its feedback factor is 0.5 against
   0.67, and the step slews for most of 20 ns at the cold corner's bias
   current. A settling error of the second stage scales every step of v2
   alike, which its comparator does not see, so the row is held at 1%,
   which takes 39.85 ns there against the 40 ns of the plan's budget
   (``signoff run signoff/int2.toml``). The 0.1% time is printed beside it.

7 Model, trim and logic flow
============================

7.1 Fit run a full DAC step off its loop
   The first fit run stopped with v1 at 1.22 V (``signoff sim`` of the fit
   at tt_1v8_27c). The ideal loop starts from the history d = 0, but the
   PWL sources of the decisions started on the first decision, so the
   first DAC step had the wrong sign and v1 ran 0.8 V below the loop's
   trajectory for the rest of the record. The sources now hold the history
   through the first cycle.

7.2 Noise probe read zero
   A behavioural source that formed the kept charge from four node voltages
   gave an integrated noise of exactly 0, because ngspice gives no noise
   through a B source. The probes are chains of linear E sources, which
   give kT/C on a test RC.

7.3 Operating point at the rail in p2
   1 Tohm across each Cf set the static operating point of the noise deck in
   p1, but in p2 the outputs sat at 1.7 V, because the leakage of the
   switches on the summing nodes through 1 Tohm is larger than the output
   range. 10 Gohm with noisy=0 is used instead. It has no noise, and its
   corner at 8 Hz lies below the lowest frequency integrated (100 Hz).

7.4 SNDR low by 0.4 dB on a known record
   A tone with flat noise of known power read 0.43 dB below its SNDR. The
   noise was scaled up over the excluded bins and the power in the
   harmonics' lobes was added as distortion as well, so the noise in those
   lobes counted twice. Distortion is now the lobes' power less the noise
   that they hold at the mean level.

7.5 Second stage out of range under a gain slip
   With the second stage driven open loop by an ideal loop's decisions, a
   slip in its gain ratio (Cs2 against Cd) integrates the mean of v1. In
   the model, replaying the fit stimulus with Cs2 at one unit a side, v2
   left +-0.5 V in the fourth cycle and reached 1.7 V, so the fit run would
   stop rather than report the slip. The second integrator now closes its own loop
   through its comparator in the fit run, and the fit reads d2 from the
   comparator.

7.6 Synthesised netlist rejected by OpenROAD
   The flow stopped at synthesis with STA-0171 at the declaration of y,
   because Yosys's own Verilog reader keeps ``signed`` on that port in the
   netlist. The flow reads the RTL with the slang front end, whose netlist
   leaves it out. The RTL is unchanged.

7.7 Stale flow results
   A failed flow run into a folder that held an earlier run could have
   reported the old ``6_final.odb``. ``flow/run.sh`` removes the results,
   logs and reports before each run, and a run with a missing Verilog file
   printed no figure and failed.

7.8 Leak read two to seven times too high
   The fit first read the outputs 1 ns after p2 opened, when they still
   carried about 0.07% of the cycle's step. The fit took that settling
   error for leak: at ss_1v7_m40c it read 784 ppm with a residual of
   136 uV, where the same record read at the held value, before the next
   p1 opens, gives 118 ppm and 20 uV (refit of the recorded ``signoff
   sim`` capture). The fit and the replay now read both outputs held, which
   is also what the second stage samples, and the fit stops when a
   parameter's standard error exceeds its budget.

7.9 Second-stage replay off by a constant step
   ``model_replay`` at tt_1v8_27c first printed a v2 error of 1.53% of full
   scale, growing steadily over the 200 cycles. The second stage's input had
   been read 1 ns after p1 opened, when the first output had stepped by
   about 0.2 mV, so the replay saw an offset of 170 uV that the fit run,
   driven from a source, did not have. Read before p1 opens, the same record
   gives 0.39% (refit of the recorded capture).

7.10 First-stage replay with the source's input
   At ss_1v7_m40c the replay of v1 first printed 0.92% of full scale,
   against the 1% row. The model was fed the source's sine, while the
   sampling capacitors' bottom plates follow it through the source and
   switch resistance. The replay now takes the input from the bottom plates
   before p1 opens, and the same corner printed 0.56% (``signoff sim``).

7.11 Long sine run stopped at its time-out
   The first 4,096-cycle ``make sine`` stopped at both corners after the
   bench's 30 minutes, recorded as such in ``runs/sine.txt``. The run takes
   about two hours on the extraction, and the bench now allows four.

7.12 Trim of a capture without a tone
   A capture with d1 and d2 stuck gave a code of 0 and exit status 0,
   because every code's in-band noise was 0 and the tie went to code 0.
   The trim now refuses a capture whose tone stands less than 20 dB above
   its in-band noise.

7.13 In-band flicker noise dropped
   The noise estimate first kept only the part of the continuous-time noise
   in the band that exceeded the share of white noise that sampling folds
   into it. Both are present in the sampled noise, so the in-band part is
   now added whole, which errs high by its white share.

7.14 Replay of v1 over 1% at ff_1v9_m40c
   With one gain for the input and the DAC, ``model_replay`` printed
   1.18% of full scale at ff_1v9_m40c (``signoff sim``), against the 1%
   row, and the one-step residual of the transistors' own sine record was
   138 uV, correlated with the input. Fitted with a gain of its own, the
   DAC's came out 0.11% above the input's on both the fit run and the sine
   record, because the DAC switches inject charge by the decision, and the
   residual fell to 13 uV. The first stage now has a DAC gain as the second
   already had, and a refit of the same recorded captures gave 0.30% at
   ff_1v9_m40c and 0.13% at ss_1v7_m40c.

7.15 Trim fooled by a tone off the bin grid
   The trim left out three Hann bins on each side of the tone. A tone off
   the bin grid, as on a tester, leaks about -47 dBc into the band through
   the window's sidelobes, 25 dB above the noise, and the leakage moves
   with the code: with a leak of 4.6/4096 and a -6 dBFS tone at bin
   1440.56 of 262,144 cycles the model returned code 2, against code 4 at
   bin 1440. The trim now takes the tone out by a four-parameter sine fit,
   weighted by the same Hann window through which the residual is read, so
   the noise no longer depends on where the tone falls. Known leaks of 3, 7
   and 12/4096 under eight tones off the grid at several frequencies and
   phases return their code (``tests/test_model.py``), and ``model_sndr``
   runs a tone at bin 523.37.

7.16 Leak a quarter of Cs/(Cf A0)
   The fitted leak was about a quarter of Cs/(Cf A0) from the balance gain
   that ``ota_dc`` reads (45 against 175 ppm at tt_1v8_27c). The README had
   put this down to the gain falling with swing, which can only raise the
   leak. ``int1_leak`` (``make leak``, ``runs/leak.txt``) holds the first
   integrator at +-0.2, 0.4 and 0.6 V with the DAC taking back what the
   input brings, and reads its own decay and its summing node. At
   tt_1v8_27c on the redrawn OTA the integrator decays by 39 to 46 ppm a
   cycle, as the fit reads, while the summing-node error at the end of p2
   (84 to 89 ppm of Cs/Cf times the output) puts the OTA's gain in place at
   75 dB, 7 dB above its DC gain, because that error is still rising when p2
   ends. The decay is about half of what that error alone would carry away
   at tt_1v8_27c, equal to it at ss_1v7_m40c and near zero at ff_1v9_m40c.
   Tighter tolerances (reltol 1e-5), Gear integration and the schematic in
   place of the extraction leave this within a few ppm, so it is neither a
   numerical nor an extraction artefact, but the element that returns the
   rest of the charge was not found. The trim meets the leak as the part
   shows it, from the part's own capture.

7.17 Noise probes counting the wrong charge
   The in-band probe of ``int_noise`` read the charge on Cf, which holds
   (Cs + Cp)/Cf times the OTA's noise, while the integrator keeps Cs/Cf of
   it each cycle, so the OTA's flicker noise counted about four times high
   in power. Both phases are now probed on the charge of the sampling and
   DAC capacitors, which is what moves into the integrator. The p1 probe
   read 39.2 uV at tt_1v8_27c against 45.5 uV for 0.5 sqrt(2kT/1 pF): a
   deck of 1 pF through a kit NMOS switch reads 58.8 uV against 64.4 uV for
   kT/C, so the kit's channel noise in triode is about 17% low in power,
   while the same deck with a resistor reads kT/C exactly
   (``tests/cases/ktc_noise.spice``). The p1 charge is now taken at no less
   than kT C at the corner's temperature, and the p2 charge, whose switch
   share reads low by the same amount, is kept as the probe reads it.
   ``noise1`` at tt_1v8_27c fell from 124 to 74 uV.

7.18 Second-stage fit biased by the bottom plates
   With int2 and sw2 drawn, the second stage's fit left 220 uV rms and
   read a leak of 893 ppm at tt_1v8_27c, against 1.7 uV and 146 ppm on
   their schematics, and ``stage2_model_agreement`` read 1.3 to 1.7 %FS.
   The outputs are read in the next p1, while the bottom plates take the
   next sample and the summing nodes float, and the plates' wiring to the
   summing nodes (1.8 fF in int2) moves the output by about 5e-4 of that
   sample until p2 takes the charge back. A regression with that sample as
   one more term left 1.5 uV. Reading v2 at its strobe instead left 84 uV
   on the earlier schematic record, from the step still settling. Both
   fits now carry the next sample as a term of the reading, which stays out
   of the model, and correct the gain for the same term in the previous
   reading. The second-stage residual is 14 uV and the replay 0.26 to
   0.32 %FS at tt_1v8_27c and ff_1v9_m40c (``signoff sim``).

7.19 Noise bench off its operating point at ss_1v7_105c
   On the drawn cells ``int_noise`` found no cmc level for the output
   common mode within 15 mV of vbn at ss_1v7_105c, and ``model_sndr`` gave
   no figure there. In the static p2 the summing nodes had no DC path but
   10 Gohm to the outputs, and sat at 1.22 V, so the OTA's inputs were far
   from where the clocked circuit holds them. 10 Gohm from each summing
   node to vcm, noiseless like the others, holds them there, and the
   search finds its level again. ``noise1`` at tt_1v8_27c moved from 73.6
   to 73.3 uV.


7.20 Drawn second-stage fault stopped its bench
   Once int2 was drawn, the planted slip of one Cs2 unit a side had to be
   drawn as well as entered, or the extraction no longer matched. Drawn
   first on the Cd1 plates, it doubled Cd1, v2 reached 0.603 V in the fit
   window, and ``model_sndr`` stopped on its range check at every corner,
   which signoff counts as no catch. The unit is now drawn and entered as a
   fifth Cf2 unit, which lowers both of the stage's gains and keeps v2 in
   range.


8 Running modulator
===================

8.1 First-integrator settling slowed by the second OTA
   ``int1_step`` ran the first integrator on a bias cell of its own, with
   the second stage as bare capacitors, and read 38.3 ns at ss_1v7_m40c.
   In the modulator both OTAs step in the same p2 and shared one bias
   cell, and with the phases driven by clkbuf_4 cells the first
   integrator's 0.8 V step took 40.07 ns there, against 40 ns. The bench
   now runs the whole modulator, steps v1 both ways in two held p2 phases
   and times each step from the later of the p2 and p2d edges. On the
   shared bias it read 39.94 ns (39.95 ns with tmax halved twice). Each
   step pulled vcp, the PMOS cascode bias, down by 33 mV within 5 ns and
   up past its level as the slewing ended, and the second OTA's gates made
   vcp stiffer. Single ``signoff sim`` runs at ss_1v7_m40c, extracted,
   compared the remedies by the step and by the first output's common
   mode 46 ns after the edge, at the end of a normal p2: shared, 39.94 ns
   and -7.5 mV; 10 pF from vcp to vdd, 40.42 ns; a bias cell for each
   stage, 38.94 ns and -13.4 mV; the same with 2, 4 or 8 pF on the first
   vcp, 39.97, 40.18 and 40.33 ns; with two, three or four times its vcp
   leg, 39.03, 39.31 and 39.53 ns and -9.1, -6.3 and -4.8 mV. A bias cell
   for each stage alone met the step, but in the clean-clone CI run the
   common mode at cycle 40 of ``model_replay`` at ss_1v7_m40c read
   5.13 mV against ``replay_common_mode``'s 5 mV (3.39 mV shared). The
   second integrator keeps bias as it was, because its step to 1% in
   ``int2_step`` took 40.49 ns with the vcp leg doubled. The first stage
   now has bias1, with three times the vcp leg: 39.31 ns, and 2.50 mV at
   cycle 40 of the replay. The figure moves by under 0.01 ns from tmax 0.2
   to 0.1 ns at every corner.
