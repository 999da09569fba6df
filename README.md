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
| `ota_fc` | folded cascode, nfet_01v8_lvt input pair, PMOS folding sources, NMOS sinks under CMFB control, 1.15 pF output compensation a side |
| `cmfb_sc` | switched-capacitor CMFB, Cc = 0.1 pF and Cr = 26 fF, transmission gates, its own clock inverters |
| `comparator` | StrongARM latch, buffer inverters, NAND SR latch, strobe inverter on p2d |
| `bias` | beta multiplier with res_high_po and start-up, cascode bias legs |
| `sw1`, `sw2` | bottom-plate sampling and 1-bit DAC switches, clock inverters and DAC gating |
| `int1`, `int2` | OTA, CMFB and the 0.5 pF cap_mim_m3_1 units (Cs 2, Cf 4, Cd 1 a side) |
| `modulator` | the whole analog circuit |
| `rtl/mash_cancel.sv` | cancellation logic, y = 4096 (s1[n-1] + s2[n]) - (4096 - k) s2[n-1] |

## 2 Results

The figures below come from the schematic with junction areas and estimated
wire loads, from `signoff sim` runs of each bench on 2026-12-22 at the four
corners of the locked limits file. Nothing is drawn or extracted yet, so no
figure is marked extracted, although the specification asks for the gain and
settling rows on the extracted first integrator.

The table gives each row of the specification that has a bench, its limit,
and the worst figure over the four corners (tt_1v8_27c, ss_1v7_105c,
ss_1v7_m40c, ff_1v9_m40c) with the corner where it falls. The run that made
each figure is named in the last column: `make corners` is recorded in
`runs/corners.txt`, and `make benches` in
`runs/benches.txt`.

| Row | Limit | Worst figure | Where | Source and run |
|---|---|---|---|---|
| ota_dc_gain, lowest incremental gain over +-0.7 V | >= 60 dB | 64.1 dB | ss_1v7_105c | schematic, `ota_dc`, `make corners` |
| int1_settling, -0.4 to +0.4 V into 0.1% | <= 40 ns | 37.1 ns | ss_1v7_m40c | schematic, `int1_step`, `make benches` |
| int_phase_margin, p2 | >= 60 deg | 66.2 deg | ff_1v9_m40c | schematic, `int_loop`, `make benches` |
| cmfb_phase_margin, lower of p1 and p2 | >= 45 deg | 88.6 deg | ss_1v7_m40c | schematic, `cmfb_loop`, `make benches` |
| bias_startup, 1 us and 100 us ramps | <= 5 us | 1.23 us | ss_1v7_m40c, 1 us | schematic, `bias_start`, `make benches` |
| dc_error_typical | <= 1 %FS | 0.000 %FS | tt_1v8_27c | schematic, `modulator_dc`, `make corners` |
| dc_error | <= 1 %FS | 0.094 %FS | ff_1v9_m40c | schematic, `modulator_dc`, `make corners` |
| dc_error_mismatch, 5 samples | <= 1 %FS | 0.25 %FS | tt_1v8_27c | schematic, `modulator_dc`, `make corners` |
| power | <= 3 mW | 1.60 mW | tt_1v8_27c | schematic, `modulator_dc`, `make corners` |
| logic_bench | 0 failures | 0 of 10,721 cycles | | RTL, `logic_bench`, `make benches` |
| logic_reset | 0 unknown | 0 | | RTL, `logic_reset`, `make benches` |
| sndr_trimmed, sndr_untrimmed, model_agreement | | not built | | |
| logic_routing, logic_setup, logic_hold | | not built | | |

A DC error of 0.000% of full scale at tt_1v8_27c is not rounding. There d1
repeats every 20 cycles at 0.3 FS, a whole number of times in the window,
and with trim code 0 the second bitstream enters the output only through its
first difference.

The project adds the rows below. They hold the second stage, the loops
outside p2, the start from rest, the offsets and the switches to the plan's
budgets, and come from the same records.

| Row | Limit | Worst figure | Where | Source and run |
|---|---|---|---|---|
| stage1_decisions, d1 against sign(v1) beyond 30 mV | 0 | 0 | every corner | schematic, `modulator_dc`, `make corners` |
| stage2_decisions, d2 against sign(v2) beyond 30 mV | 0 | 0 | every corner | schematic, `modulator_dc`, `make corners` |
| stage2_function, one-step replay of v2, rms | <= 1 %FS | 0.038 %FS | ff_1v9_m40c | schematic, `modulator_dc`, `make corners` |
| hold_phase_margin, p1 | >= 45 deg | 50.3 deg | ff_1v9_m40c | schematic, `int_loop`, `make benches` |
| gap_phase_margin, every switch open | >= 45 deg | 50.3 deg | ff_1v9_m40c | schematic, `int_loop`, `make benches` |
| powerup_common_mode, window mean, cycles 60 to 139 | <= 5 mV | 2.53 mV | ss_1v7_105c | schematic, `powerup`, `make benches` |
| powerup_common_mode_ripple, worst cycle | <= 10 mV | 5.15 mV | ss_1v7_m40c | schematic, `powerup`, `make benches` |
| powerup_dc_error, sinc2 over cycles 60 to 139 | <= 1 %FS | 0.125 %FS | tt_1v8_27c | schematic, `powerup`, `make benches` |
| comparator_decision at 1 mV | <= 3 ns | 1.23 ns | ss_1v7_m40c | schematic, `comp_decide`, `make benches` |
| comparator_sign | 0 | 0 | every corner | schematic, `comp_decide`, `make benches` |
| comparator_offset, mean -+ 3 sigma, 5 samples | within +-30 mV | -9.4 to +12.4 mV | tt_1v8_27c | schematic, `comp_decide`, `make benches` |
| int1_offset_mismatch, sigma, 5 samples | <= 2 mV | 0.94 mV | tt_1v8_27c | schematic, `int1_offset`, `make benches` |
| int1_offset, without mismatch | within +-2 mV | -0.003 mV | ss_1v7_m40c | schematic, `int1_offset`, `make benches` |
| switch_ron | <= 1 kohm | 718 ohm | ss_1v7_m40c | schematic, `sw_ron`, `make benches` |

int2 runs on the same ota_fc cell as int1, so `ota_dc` holds its gain too and
no separate row is kept, and its loops are held by `int_loop` and
`cmfb_loop`.

The output common mode of both integrators at cycle 40 of `modulator_dc`
lies within -2.2 to +0.5 mV of vcm over the corners and within -3.4 to
+2.8 mV over the five mismatch samples, against the 5 mV check of the bench.

### 2.1 Crossings

Each block's shortest bench was also run once at the crossings of the
specification's ranges (`make crossings`, recorded in `runs/crossings.txt`,
schematic), outside CI. The crossings are slow at both temperature ends
with low resistance and capacitance (ss_1v7_m40c_rclo, ss_1v7_105c_rclo),
fast and hot at the low supply (ff_1v7_105c), and fast with high resistance
and capacitance at both temperature ends (ff_1v9_m40c_rchi,
ff_1v9_105c_rchi). Every row of those benches was met at every crossing. The
lowest gain over +-0.7 V was 61.1 dB, at ss_1v7_105c_rclo, where the bias
runs 1.5 times its typical current (62.1 dB at ff_1v7_105c). The longest
settling was 35.9 ns, the lowest hold and gap margins 50.2 degrees and the
largest DC error 0.063% of full scale.

### 2.2 Sine input

A -6 dBFS sine (0.4 V differential peak, 33.3 kHz) through the whole
modulator for 300 cycles after 40 of warm-up (`make sine`, recorded in
`runs/sine.txt`, schematic) gave a first-integrator peak of 0.578 V at
ss_1v7_105c (0.573 V at tt_1v8_27c) and a second-integrator peak of
0.396 V, with no decision against the sign of its integrator. With 30 mV of comparator offset and 10 mV of common-mode error
the first OTA then needs +-0.62 V, inside the +-0.7 V over which `ota_dc`
reads its gain.

## 3 Use

The make targets are listed below.

| Target | What it does |
|---|---|
| `make typ` | `modulator_dc` on transistors at tt_1v8_27c, and its figures |
| `make corners` | `ota_dc` and `modulator_dc` at every corner with the 5-sample mismatch run, recorded in `runs/corners.txt` with any misses |
| `make benches` | every other bench at every corner with the mismatch samples of its rows, recorded in `runs/benches.txt` with any misses |
| `make crossings` | each block's shortest bench at the five crossings, recorded in `runs/crossings.txt` with any misses |
| `make sine` | the whole modulator under a -6 dBFS sine at tt_1v8_27c and ss_1v7_105c, recorded in `runs/sine.txt` |
| `make test` | pytest, then `signoff run` whole on each configuration in `signoff/` |
| `make logic-bench`, `make logic-reset` | the logic benches alone |

The test command is `make test`, which `.ci/run` calls after installing the
Python packages. `make corners`, `make benches` and `make crossings` run
`JOBS` simulations at once (4 unless set), one thread each.

## 4 Tools

The project needs ngspice, Icarus Verilog, GNU make, Python 3 with NumPy and
pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command
installed on the machine. `signoff run signoff/hokan_mash.toml` runs every
bench at every corner and holds each figure to the specification. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

## 5 Run times

The CPU times below were taken with `/usr/bin/time` on single-thread ngspice
runs of the decks as signoff writes them, or on a whole `signoff sim` of one
bench at one corner.

| Run | CPU time |
|---|---|
| `modulator_dc`, 10 cycles at ss_1v7_m40c, first cut | 9.5 s |
| `modulator_dc`, 200 cycles at tt_1v8_27c, first cut | 179 s |
| `powerup`, 139 cycles at tt_1v8_27c (whole `signoff sim`) | 82 s |
| `ota_dc` at one corner (whole `signoff sim`) | 17 to 21 s |
| `int1_offset` at tt_1v8_27c | 22 s |
| `comp_decide`, one mismatch sample | 55 s |
| `modulator_sine`, 340 cycles at one corner (whole `signoff sim`, `runs/sine.txt`) | 185 to 217 s |

## 6 Departures from the plan

The architecture's ports and budgets are followed except as listed here.

| Item | Plan | Design | Reason |
|---|---|---|---|
| `cmfb_sc` ports | p1b, p2b inputs | made inside from p1, p2 | each transmission gate gets its complementary phase locally |
| `comparator` clock | inverted p2d | p2d, inverted inside the cell | the strobe inverter sits beside the latch it drives |
| Integrator feedback factor | 0.62 in p2, 0.9 in hold | about 0.5 and 0.69 | the 200 um2 input pair, sized for offset, adds about 0.9 pF to each summing node |
| OTA load | about 1 pF a side | 1.15 pF compensation added | phase margin of the hold and gap loops and of the p2 loop at the fast corner |
| Power-up common mode | within 5 mV of vcm by cycle 60 | window mean within 5 mV, worst cycle within 10 mV | a steady ripple of up to 5.1 mV with the swing at ss_1v7_m40c |

## 7 Status

What is not built or not met yet is listed, with its best figure, in
`signoff/pending`, which CI prints.
