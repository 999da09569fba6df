# hokan-mash

hokan-mash is a SKY130 hard macro: a fully differential switched-capacitor
1-1 cascade (MASH) delta-sigma modulator clocked at 10 MHz with an
oversampling ratio of 64, for a 78.125 kHz band. It is the measurement ADC of
an industrial data-acquisition chip. Each stage is a first-order loop of one
integrator and one 1-bit comparator. The second stage integrates the
quantization error of the first, and the cancellation logic combines the two
bitstreams through the differentiator 1 - p_d z^-1, with p_d = 1 - k/4096, so
that the leak of the first integrator can be matched by the 4-bit trim code k.
The target is 68 dB SNDR at -6 dBFS after trim.

The circuits are hand-written SPICE for ngspice on the SKY130 PDK, the logic
is SystemVerilog, and the model and measurement code are Python.

## 1 Block diagram

```
 vinp,vinn ──► sw1 ──► int1 ──v1──┬──► comp1 ──d1──┬──────────────► mash_cancel ──► y[14:0]
 vrefp,vrefn ─► (DAC1 ◄── d1)     │                │                 ▲      ▲
                                  └──► sw2 ──► int2 ──v2──► comp2 ──d2──┘  k[3:0]
                                      (DAC2 ◄── d1, d2)
 bias ──► vbn vbp vcn vcp ──► int1, int2        p1 p1d p2 p2d ──► sw1 sw2 comparators logic
```

The blocks are listed below, one subcircuit a file under `ip/`. The leaf
cells are judged by `signoff`, and the parents are included by the benches.

| Cell | Contents |
|---|---|
| `ota_fc` | folded cascode, nfet_01v8_lvt input pair, PMOS folding sources, NMOS sinks under CMFB control, 1.06 pF output compensation a side |
| `cmfb_sc` | switched-capacitor CMFB, Cc = 0.1 pF and Cr = 26 fF, transmission gates, its own clock inverters |
| `comparator` | StrongARM latch, buffer inverters, NAND SR latch, strobe inverter on p2d |
| `bias` | beta multiplier with res_high_po and start-up, cascode bias legs |
| `sw1`, `sw2` | bottom-plate sampling and 1-bit DAC switches, clock inverters and DAC gating |
| `int1`, `int2` | OTA, CMFB and the 0.5 pF cap_mim_m3_1 units (Cs 2, Cf 4, Cd 1 a side); int1 is drawn (section 5) |
| `modulator` | the whole analog circuit |
| `rtl/mash_cancel.sv` | cancellation logic, y = 4096 (s1[n-1] + s2[n]) - (4096 - k) s2[n-1] |

## 2 Results

The figures below come from `signoff sim` runs of each bench on 2026-12-22
at the four corners of the locked limits file. The first integrator and its
OTA and CMFB are drawn (section 5), and every bench that holds them
simulates their extraction by Magic, capacitance only, int2 included. The
bias, the switches and the comparators are still schematics with junction
areas and estimated wire loads. The source column says extracted where the
bench holds the drawn cells, and schematic where it holds none of them.

The table gives each row of the specification that has a bench, its limit,
and the worst figure over the four corners (tt_1v8_27c, ss_1v7_105c,
ss_1v7_m40c, ff_1v9_m40c) with the corner where it falls. The run that made
each figure is named in the last column: `make drawn` is recorded in
`runs/drawn.txt`, `make corners` in `runs/corners.txt`, and `make benches`
in `runs/benches.txt`. The two rows of the drawn first integrator are also
held by its own configuration, `signoff/int1.toml`, where the same
extraction gives the same figures.

| Row | Limit | Worst figure | Where | Source and run |
|---|---|---|---|---|
| ota_dc_gain, lowest incremental gain over +-0.7 V | >= 60 dB | 63.9 dB | ss_1v7_105c | extracted int1, `ota_dc`, `make drawn` and `make corners` |
| int1_settling, -0.4 to +0.4 V into 0.1% | <= 40 ns | 38.4 ns | ss_1v7_m40c | extracted int1, `int1_step`, `make drawn` and `make benches` |
| int_phase_margin, p2 | >= 60 deg | 65.1 deg | ff_1v9_m40c | extracted OTA and CMFB, `int_loop`, `make benches` |
| cmfb_phase_margin, lower of p1 and p2 | >= 45 deg | 88.9 deg | ss_1v7_m40c | extracted OTA and CMFB, `cmfb_loop`, `make benches` |
| bias_startup, 1 us and 100 us ramps | <= 5 us | 1.28 us | ss_1v7_m40c, 1 us | extracted OTA as load, `bias_start`, `make benches` |
| dc_error_typical | <= 1 %FS | 0.063 %FS | tt_1v8_27c | extracted int1 and int2's OTA and CMFB, `modulator_dc`, `make corners` |
| dc_error | <= 1 %FS | 0.063 %FS | tt_1v8_27c, ff_1v9_m40c | extracted, `modulator_dc`, `make corners` |
| dc_error_mismatch, 5 samples | <= 1 %FS | 0.28 %FS | tt_1v8_27c | extracted, `modulator_dc`, `make corners` |
| power | <= 3 mW | 1.60 mW | tt_1v8_27c | extracted, `modulator_dc`, `make corners` |
| logic_bench | 0 failures | 0 of 10,721 cycles | | RTL, `logic_bench`, `make benches` |
| logic_reset | 0 unknown | 0 | | RTL, `logic_reset`, `make benches` |
| sndr_trimmed, sndr_untrimmed, model_agreement | | not built | | |
| logic_routing, logic_setup, logic_hold | | not built | | |

Every DC error is a whole number of steps of 1/3200 of full scale
(0.031 %FS), the resolution of the sinc2 average of the bitstreams over its
window of 2 x 80 cycles, so 0.063 %FS is two steps.

The project adds the rows below. They hold the second stage, the loops
outside p2, the start from rest, the offsets and the switches to the plan's
budgets, and come from the same records.

| Row | Limit | Worst figure | Where | Source and run |
|---|---|---|---|---|
| stage1_decisions, d1 against sign(v1) beyond 30 mV | 0 | 0 | every corner | extracted, `modulator_dc`, `make corners` |
| stage2_decisions, d2 against sign(v2) beyond 30 mV | 0 | 0 | every corner | extracted, `modulator_dc`, `make corners` |
| stage2_function, one-step replay of v2, rms | <= 1 %FS | 0.041 %FS | ff_1v9_m40c | extracted, `modulator_dc`, `make corners` |
| hold_phase_margin, p1 | >= 45 deg | 49.8 deg | ff_1v9_m40c | extracted OTA and CMFB, `int_loop`, `make benches` |
| gap_phase_margin, every switch open | >= 45 deg | 49.8 deg | ff_1v9_m40c | extracted OTA and CMFB, `int_loop`, `make benches` |
| powerup_common_mode, window mean, cycles 60 to 139 | <= 5 mV | 1.62 mV | ss_1v7_105c | extracted, `powerup`, `make benches` |
| powerup_common_mode_ripple, worst cycle | <= 5 mV | 4.23 mV | ss_1v7_m40c | extracted, `powerup`, `make benches` |
| powerup_dc_error, sinc2 over cycles 60 to 139 | <= 1 %FS | 0.125 %FS | ss_1v7_105c, ff_1v9_m40c | extracted, `powerup`, `make benches` |
| comparator_decision at 1 mV | <= 3 ns | 1.23 ns | ss_1v7_m40c | schematic, `comp_decide`, `make benches` |
| comparator_sign | 0 | 0 | every corner | schematic, `comp_decide`, `make benches` |
| comparator_offset, mean -+ 3 sigma, 5 samples | within +-30 mV | -9.4 to +12.4 mV | tt_1v8_27c | schematic, `comp_decide`, `make benches` |
| int1_offset_mismatch, sigma, 5 samples | <= 2 mV | 1.03 mV | tt_1v8_27c | extracted int1, `int1_offset`, `make benches` |
| int1_offset, without mismatch | within +-2 mV | -0.028 mV | ff_1v9_m40c | extracted int1, `int1_offset`, `make benches` |
| switch_ron | <= 1 kohm | 718 ohm | ss_1v7_m40c | schematic, `sw_ron`, `make benches` |

int2 runs on the same ota_fc cell as int1, so `ota_dc` holds its gain too and
no separate row is kept, and its loops are held by `int_loop` and
`cmfb_loop`. `int_loop` and `cmfb_loop` open the loops of an undrawn copy of
each stage (`bench/fixtures/`), whose summing nodes and outputs carry the
schematic's wire estimate. The extraction of int1 adds more, which lowers
the crossover, so the margins read there err low.

The output common mode of both integrators at cycle 40 of `modulator_dc`
lies within -1.3 to +0.1 mV of vcm over the corners and within -3.5 to
+1.9 mV over the five mismatch samples, against the 5 mV check of the bench.

### 2.1 Crossings

Each block's shortest bench was also run once at the crossings of the
specification's ranges (`make crossings`, recorded in `runs/crossings.txt`,
extracted int1, OTA and CMFB as in the table above), outside CI. The
crossings are slow at both temperature ends with low resistance and
capacitance (ss_1v7_m40c_rclo, ss_1v7_105c_rclo), fast and hot at the low
supply (ff_1v7_105c), and fast with high resistance and capacitance at both
temperature ends (ff_1v9_m40c_rchi, ff_1v9_105c_rchi). Every row of those
benches was met at every crossing. The lowest gain over +-0.7 V was
61.0 dB, at ss_1v7_105c_rclo, where the bias runs 1.5 times its typical
current (62.1 dB at ff_1v7_105c). The longest settling was 37.9 ns, at
ff_1v9_m40c_rchi, where the high-resistance bias runs low. The lowest hold
and gap margins were 50.0 degrees, the largest DC error 0.063% of full
scale and the largest power 2.24 mW.

### 2.2 Sine input

A -6 dBFS sine (0.4 V differential peak, 33.3 kHz) through the whole
modulator for 300 cycles after 40 of warm-up (`make sine`, recorded in
`runs/sine.txt`, schematic, run before the first integrator was drawn)
gave a first-integrator peak of 0.578 V at ss_1v7_105c (0.573 V at
tt_1v8_27c) and a second-integrator peak of 0.396 V, with no decision
against the sign of its integrator. With 30 mV of comparator offset and
10 mV of common-mode error the first OTA then needs +-0.62 V, inside the
+-0.7 V over which `ota_dc` reads its gain.

## 3 Model and trim

The model (`model/hokanmash/modulator.py`) runs both loops a cycle at a time:

    v1[n] = p1 v1[n-1] + g1 (x[n] + o1) - b1 vref s1[n-1] + e1[n]
    v2[n] = p2 v2[n-1] + a2 (v1[n-1] + o2) - b2 vref (s1[n-1] + s2[n-1]) + e2[n]

with s = sign(v) from ideal comparators, and the cancellation of
`model/hokanmash/cancel.py`, which is bit-exact with `rtl/mash_cancel.sv`.
The parameters come from transistor runs at the corner that is judged, on
the extracted first integrator, and are never typed in.

- The fit run (`bench/int_fit.spice`, 108 cycles, the first 24 left out)
  drives the first integrator open loop from an ideal first-order loop run
  in the model on a seeded input held in levels of up to 0.2 of full scale
  for 10 cycles each, so v1 stays within about 0.46 V and the leak shows in
  the mean of each segment. The second integrator takes that loop's v1 from
  a source through 100 ohm and closes its own loop through its comparator.
  Both outputs are read where they are held, just before the next p1
  opens. g1, b1, p1 and o1, and a2, b2, p2 and o2, are fitted by least
  squares. Each integrator is g z^-1/(1 - p z^-1) on its input with an input
  offset, and its DAC enters with a gain of its own, because the DAC
  switches inject charge by the decision (design failures 7.14).
  The run stops if v1 or v2 leaves +-0.5 V, if either common mode is more
  than 5 mV from vcm as the window opens, or if a first-stage parameter's
  standard error exceeds its share of the replay's budget (offset 50 uV,
  gain 1%, pole 1e-4).
- The noise (`bench/int_noise.spice`) is an estimate, because ngspice has
  no periodic noise analysis. Each phase is held static, and `.noise`
  integrates from 100 Hz to 10 GHz the charge that the phase leaves behind:
  on the sampling and DAC capacitors at the end of p1 (kT/C of the
  switches), and on Cf at the end of p2 (switches and OTA). The two add in
  power into e1 and e2, white and Gaussian from a fixed seed, and p2's noise
  in the band is kept at its own power where it exceeds the white share
  (the OTA's flicker noise).
- `model_replay` then runs the whole modulator on transistors for 240
  cycles under a -6 dBFS sine (39 kHz), checks the common mode at cycle 40,
  and replays cycles 41 to 240 open loop from the held outputs of cycle 40:
  v1 from the transistors' own d1 and the input as the sampling
  capacitors' bottom plates hold it before p1 opens, and v2 from the
  measured v1, d1 and d2. It prints the rms errors in % of full scale.
- `model_sndr` runs the model for 262,144 cycles at -6 dBFS (bin 523,
  20 kHz), writes d1 and d2 to a capture file, trims from that file, and
  prints the SNDR over 78.125 kHz at every code, at code 0 and at the
  chosen code.

The model is linear. The OTA's gain falls toward the ends of the swing, so
the leak that a fit finds depends on the range it covers. At ss_1v7_m40c the
fit run (v1 within 0.46 V) gives 118 ppm, while the same model fitted to the
transistors' own 200-cycle sine record (0.56 V peak) gives 218 ppm (refits
of the captures of `signoff sim` runs of `model_replay`). The trim code that
the model picks is therefore an estimate, and on a part the trim runs on the
part's own capture. The distortion at -6 dBFS is outside the model, and the
long sine run on transistors (section 2.2) stands beside it.

The trim procedure is product code (`model/hokanmash/trim.py`). From a
capture of at least 262,144 cycles of d1 and d2 with a -6 dBFS tone in the
band, it computes the in-band noise of the cancelled output for each code 0
to 15 (Hann window, DC and the tone's lobe left out) and returns the code of
least noise, the lower code where two are equal. A shorter capture, or one
whose two bitstreams differ in length, is refused, as is a garbled file.

    python3 -m hokanmash.trim CAPTURE     (PYTHONPATH=model; header 'd1 d2', one row of bits a cycle)
    make trim CORNER=ss_1v7_105c          (fits, noise and model at that corner, about 6 minutes)

## 4 Logic flow

`flow/run.sh` takes `mash_cancel` through the stock OpenROAD flow of the
PDK's sky130hd library (`$FLOW_HOME`), with the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) Liberty as the flow's two corners and a hold margin of
0.1 ns, clocked at 10 MHz with 20% of the period on each port, except d1
and d2, which change up to 51 ns after clk rises, because the comparators
strobe as p2d falls and decide within 3 ns. It then reads
the routed database with the flow's extracted parasitics at both corners
with a 5% derate and prints the detailed router's violations and the worst
setup and hold slack. A failed or unfinished flow prints no figure and
exits non-zero. It runs in about 90 s on one core.

## 5 Layout

The first integrator is drawn in Magic from the kit's device generators, one
Tcl script a cell under `layout/`, and `make layout` writes the GDS of each
under `build/layout/`. `ota_fc` and `cmfb_sc` are cells of their own, placed
as subcells of `int1`, so `int2` runs on their extractions too. A drawn
cell's schematic holds devices only, and the ports of a drawn cell are
loaded at the level above.

![int1 layout](doc/int1_layout.png)

The cells are described below.

| Cell | Size | Drawn as |
|---|---|---|
| `ota_fc` | 131.01 x 85.5 um | four rows in guard rings, mirrored about the centre but for the bias and supply trunks: input pair as an ABBA common-centroid quad with dummies, flanked by the tail halves; folding sources interdigitated ABBAABBA with dummies; PMOS cascodes with the compensation capacitors at the ends; sinks interdigitated ABBA with dummies between the NMOS cascodes |
| `cmfb_sc` | 22.75 x 28.8 um | switch rows mirrored about the centre, sense and refresh capacitors above them, a vss shield between p1b and the refresh plates |
| `int1` | 173.0 x 228.3 um | capacitor array above the OTA, CMFB to the OTA's right, port strip along the bottom |

The capacitor array holds the 12 active 0.5 pF units in a 4 x 3 grid inside
a ring of 18 dummies, which are shorted and tied to vss. Every group's
centroid lies at the centre of the array (rows from the top):

```
 SN  FP  FN  SP
 FN  FP  FN  FP
 SP  FP  FN  SN
```

S is a unit of Cs and F one of Cf, and P and N their side. The pattern maps
onto itself when mirrored about its vertical axis with P and N exchanged, so
the p nets leave on the left and the n nets on the right. The wiring of
sump is the mirror image of that of sumn, except in the middle and top rows,
where a unit's track must cross the whole array and the p and n tracks of
the row lie at different heights. Top plates are reached by
metal4 stubs and metal5 tracks, bottom plates by metal3 stubs and metal2
tracks, in the channels between the rows, and each net has one vertical bus
beside the array.

The wiring capacitance that the extraction adds is listed below (`make
extract`, `build/extracted/int1.spice`). Magic also counts the metal3 to
metal4 overlap inside every MIM capacitor, which the capacitor's own top
plate shields in silicon: 22 fF across each 0.5 pF unit and 51 fF across
each compensation capacitor. The figures carry it, so they err on the slow
side by that much.

| Net | Extracted | Of which |
|---|---|---|
| sump, sumn | 189.5, 188.1 fF | 92 fF to the outputs, 88 fF of it the overlap inside the four Cf units; 47 fF to vss; 25 fF to the OTA's folding node and tail |
| outp, outn | 319.9, 312.7 fF | 118 and 113 fF to vss, 51 fF of it the overlap inside the compensation capacitor; 92 fF to the summing node; 29 fF to the folding node; 23 fF to vcp |
| ctp, ctn | 75.1, 78.7 fF | 45 fF to the bottom plate, the overlap inside the two Cs units |
| cmc | 93.3 fF | 55 fF to vss, 21 fF to the sink drains (sinkp, sinkn) |

The CPU times of the layout steps are given below, from `/usr/bin/time` on
single runs.

| Step | CPU time |
|---|---|
| `make layout`, three scripts | 5.2 s |
| DRC, KLayout deck and Magic's full rules, three cells | 26 s |
| LVS, Magic and netgen, three cells | 8 s |
| Extraction, capacitance only, three cells | 8 s |

## 6 Use

The make targets are listed below.

| Target | What it does |
|---|---|
| `make typ` | `modulator_dc` on transistors at tt_1v8_27c, and its figures |
| `make corners` | `ota_dc` and `modulator_dc` at every corner with the 5-sample mismatch run, recorded in `runs/corners.txt` with any misses |
| `make benches` | every other bench at every corner with the mismatch samples of its rows, recorded in `runs/benches.txt` with any misses |
| `make crossings` | each block's shortest bench at the five crossings, recorded in `runs/crossings.txt` with any misses |
| `make sine` | the whole modulator under a -6 dBFS sine for 4,096 cycles at tt_1v8_27c and ss_1v7_105c side by side, with its spectrum, recorded in `runs/sine.txt` |
| `make trim CORNER=NAME` | the block fits, noise and model at one corner of the locked file, and the chosen code with the SNDR with and without it |
| `make datasheet` | `doc/datasheet.md` and its plots, from the last `signoff run` of each configuration and `runs/sine.txt` (`SIGNOFF_RUNS=DIR` reads another tree's runs) |
| `make logic-flow` | the stock OpenROAD flow of the cancellation logic, and its violations and slack |
| `make layout` | draws ota_fc, cmfb_sc and int1 into `build/layout/` |
| `make extract` | draws them, then extracts them into `build/extracted/` (`signoff extract`) |
| `make drawn` | `ota_dc` and `int1_step` on the extracted first integrator at every corner, in `signoff/int1.toml`, recorded in `runs/drawn.txt` |
| `make layout-plot` | the picture of int1 in `doc/int1_layout.png` |
| `make test` | pytest, the layout, then `signoff run` whole on each configuration in `signoff/` |
| `make logic-bench`, `make logic-reset` | the logic benches alone |

The test command is `make test`, which `.ci/run` calls after installing the
Python packages. The simulation targets draw the layout first when a script
under `layout/` is newer than its GDS. `make corners`, `make benches`,
`make drawn` and `make crossings` run `JOBS` simulations at once (4 unless
set), one thread each.

## 7 Tools

The project needs ngspice, Icarus Verilog, GNU make, Python 3 with NumPy,
pytest and matplotlib, Magic, netgen, KLayout with its Python module
(`$PYTHON_EXE`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` and
Yosys with its slang reader, the SKY130 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off command installed on the machine. `signoff run signoff/hokan_mash.toml` runs every bench at
every corner and holds each figure to the specification, and `signoff run
signoff/int1.toml` signs the drawn first integrator: DRC, LVS, extraction and
its two rows on the extraction. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

## 8 Run times

The CPU times below were taken with `/usr/bin/time` on single-thread ngspice
runs of the decks as signoff writes them, or on a whole `signoff sim` of one
bench at one corner.

| Run | Netlist | CPU time |
|---|---|---|
| `modulator_dc`, 10 cycles at ss_1v7_m40c | schematic, first cut | 9.5 s |
| `modulator_dc`, 200 cycles at tt_1v8_27c | schematic, first cut | 179 s |
| `powerup`, 139 cycles at tt_1v8_27c (whole `signoff sim`) | schematic | 82 s |
| `ota_dc` at one corner (whole `signoff sim`) | schematic | 17 to 21 s |
| `int1_offset` at tt_1v8_27c, cycles 8 to 33 | schematic | 22 s |
| `comp_decide`, one mismatch sample | schematic | 55 s |
| `modulator_sine`, 340 cycles at one corner (whole `signoff sim`, `runs/sine.txt`) | schematic | 185 to 217 s |
| `modulator_dc`, 200 cycles at tt_1v8_27c (whole `signoff sim`) | extracted int1, OTA and CMFB | 382 s |
| `ota_dc` at ss_1v7_105c (whole `signoff sim`) | extracted int1 | 97 s |
| `int1_step` at ss_1v7_m40c (whole `signoff sim`) | extracted int1 | 44 s |
| `make benches`, JOBS=5 | extracted where drawn | 67 min (14 min elapsed) |
| `make corners`, JOBS=4 | extracted where drawn | 63 min (20 min elapsed, beside `make benches`) |

The extraction holds every finger of the OTA, and every dummy, as a device
of its own: 256 devices in int1 against 45 in its schematic. This is why
the runs on it take about twice as long.

## 9 Departures from the plan

The architecture's ports and budgets are followed except as listed here.

| Item | Plan | Design | Reason |
|---|---|---|---|
| `cmfb_sc` ports | p1b, p2b inputs | made inside from p1, p2 | each transmission gate gets its complementary phase locally |
| `comparator` clock | inverted p2d | p2d, inverted inside the cell | the strobe inverter sits beside the latch it drives |
| Integrator feedback factor | 0.62 in p2, 0.9 in hold | about 0.5 and 0.69 | the 200 um2 input pair, sized for offset, adds about 0.9 pF to each summing node |
| OTA load | about 1 pF a side | 1.06 pF compensation added | phase margin of the hold and gap loops and of the p2 loop at the fast corner, with about 0.1 pF of extracted wiring on each output |
| Fit of the second integrator | d from an ideal loop, as for the first | closes its own loop through its comparator | a slip in its gain ratio would take v2 out of range within a few cycles (design failures 7.5) |
| Fit record | not given | 108 cycles, 24 of them warm-up | about 5 minutes of CPU a fit, and CI fits every corner twice |
| First-stage DAC gain | one gain for input and DAC | a gain of its own, as the second stage has | the DAC's gain runs 0.11% above the input's at ff_1v9_m40c (design failures 7.14) |
| Replay input | the input | the input on the sampling capacitors' bottom plates | the plates lag the source through its resistance (design failures 7.10) |
| Replay budget | offset 50 uV, gain 1% and pole 1e-4 spend 2.8, 2.7 and 1.5 mV | on the replay record at ss_1v7_m40c they move it by 2.9, 4.9 and 0.9 mV rms | the shares add to 8.7 mV against 8 mV, so the fit is held to them as standard errors, which run far below them |

## 10 Status

What is not built or not met yet is listed, with its best figure, in
`signoff/pending`, which CI prints.
