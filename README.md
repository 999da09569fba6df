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
| `ota_fc` | folded cascode, nfet_01v8_lvt input pair, PMOS folding sources, NMOS sinks under CMFB control, 1 pF output compensation a side |
| `cmfb_sc` | switched-capacitor CMFB, Cc = 0.1 pF and Cr = 26 fF, transmission gates, its own clock inverters |
| `comparator` | StrongARM latch, buffer inverters, NAND SR latch, strobe inverter on p2d |
| `bias` | beta multiplier with res_high_po and start-up, cascode bias legs |
| `sw1`, `sw2` | bottom-plate sampling and 1-bit DAC switches, clock inverters and DAC gating |
| `int1`, `int2` | OTA, CMFB and the 0.5 pF cap_mim_m3_1 units (Cs 2, Cf 4, Cd 1 a side) |
| `modulator` | the whole analog circuit |
| `rtl/mash_cancel.sv` | cancellation logic, y = 4096 (s1[n-1] + s2[n]) - (4096 - k) s2[n-1] |

## 2 Results

The figures below come from the schematic with junction areas and estimated
wire loads, from `signoff sim` runs of each bench on 2026-12-21 at the four
corners of the locked limits file. Nothing is drawn or extracted yet, so no
figure is marked extracted, although the specification asks for the gain and
settling rows on the extracted first integrator.

The table gives each row of the specification that has a bench, its limit,
and the worst figure over the four corners (tt_1v8_27c, ss_1v7_105c,
ss_1v7_m40c, ff_1v9_m40c) with the corner where it falls. The runs are
recorded in `runs/corners.txt` (`make corners`) and `runs/benches.txt`. Every
figure is from the schematic.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| ota_dc_gain, lowest incremental gain over +-0.6 V | >= 60 dB | 64.7 dB | ss_1v7_105c | schematic, `ota_dc` |
| int1_settling, -0.4 to +0.4 V into 0.1% | <= 40 ns | 36.3 ns | ss_1v7_m40c | schematic, `int1_step` |
| int_phase_margin, p2 | >= 60 deg | 69.9 deg | ff_1v9_m40c | schematic, `int_loop` |
| Hold-phase margin, p1 (printed) | | 54.5 deg | ff_1v9_m40c | schematic, `int_loop` |
| cmfb_phase_margin, lower of p1 and p2 | >= 45 deg | 88.9 deg | ss_1v7_m40c | schematic, `cmfb_loop` |
| bias_startup, 1 us and 100 us ramps | <= 5 us | 1.30 us | ss_1v7_m40c, 1 us | schematic, `bias_start` |
| dc_error_typical | <= 1 %FS | 0.031 %FS | tt_1v8_27c | schematic, `modulator_dc` |
| dc_error | <= 1 %FS | 0.094 %FS | ff_1v9_m40c | schematic, `modulator_dc` |
| dc_error_mismatch, 5 samples | <= 1 %FS | 0.25 %FS | tt_1v8_27c | schematic, `modulator_dc` |
| power | <= 3 mW | 1.61 mW | tt_1v8_27c | schematic, `modulator_dc` |
| logic_bench | 0 failures | 0 of 10,721 cycles | | RTL, `logic_bench` |
| logic_reset | 0 unknown | 0 | | RTL, `logic_reset` |
| sndr_trimmed, sndr_untrimmed, model_agreement | | not built | | |
| logic_routing, logic_setup, logic_hold | | not built | | |

The project adds the rows below. They hold the second stage, the comparator
and the switches to the plan's budgets, and come from the same runs.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| stage1_decisions, d1 against sign(v1) beyond 30 mV | 0 | 0 | every corner | schematic, `modulator_dc` |
| stage2_decisions, d2 against sign(v2) beyond 30 mV | 0 | 0 | every corner | schematic, `modulator_dc` |
| stage2_function, one-step replay of v2, rms | <= 1 %FS | 0.042 %FS | ff_1v9_m40c | schematic, `modulator_dc` |
| comparator_decision at 1 mV | <= 3 ns | 1.23 ns | ss_1v7_m40c | schematic, `comp_decide` |
| comparator_sign | 0 | 0 | every corner | schematic, `comp_decide` |
| switch_ron | <= 1 kohm | 718 ohm | ss_1v7_m40c | schematic, `sw_ron` |

The output common mode of both integrators at cycle 40 of `modulator_dc` lies
within -1.2 to +1.0 mV of vcm over the corners and within -2.7 to +3.6 mV
over the five mismatch samples, against the 5 mV check of the bench.

## 3 Use

The make targets are listed below.

| Target | What it does |
|---|---|
| `make typ` | `modulator_dc` on transistors at tt_1v8_27c, and its figures |
| `make corners` | `ota_dc` and `modulator_dc` at every corner with the 5-sample mismatch run, recorded in `runs/corners.txt` with any misses |
| `make test` | pytest, then `signoff run` whole on each configuration in `signoff/` |
| `make logic-bench`, `make logic-reset` | the logic benches alone |

The test command is `make test`, which `.ci/run` calls after installing the
Python packages.

## 4 Tools

The project needs ngspice, Icarus Verilog, GNU make, Python 3 with NumPy and
pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command
installed on the machine. `signoff run signoff/hokan_mash.toml` runs every
bench at every corner and holds each figure to the specification. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

## 5 Run times

The CPU times below were taken with `/usr/bin/time` on single-thread ngspice
runs of the `modulator_dc` deck as signoff writes it.

| Run | CPU time |
|---|---|
| 10 cycles at ss_1v7_m40c | 9.5 s |
| 200 cycles at tt_1v8_27c | 179 s |

## 6 Departures from the plan

The architecture's ports and budgets are followed except as listed here.

| Item | Plan | Design | Reason |
|---|---|---|---|
| `cmfb_sc` ports | p1b, p2b inputs | made inside from p1, p2 | each transmission gate gets its complementary phase locally |
| `comparator` clock | inverted p2d | p2d, inverted inside the cell | the strobe inverter sits beside the latch it drives |
| Integrator feedback factor | 0.62 in p2, 0.9 in hold | about 0.5 and 0.69 | the 200 um2 input pair, sized for offset, adds about 0.9 pF to each summing node |
| OTA load | about 1 pF a side | 1 pF compensation added | phase margin of the hold loop and of the p2 loop at the fast corner |

## 7 Status

What is not built or not met yet is listed, with its best figure, in
`signoff/pending`, which CI prints.
