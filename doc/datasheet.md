# hokan-mash datasheet

This datasheet is written by `make datasheet` from the whole `signoff run` of each configuration on 2026-12-22, from `runs/sine.txt` and from `signoff/pending`. Every verdict and worst figure below is signoff's own.

## 1 Description

hokan-mash is a SKY130 hard macro: a fully differential switched-capacitor 1-1 cascade (MASH) delta-sigma modulator clocked at 10 MHz with an oversampling ratio of 64, for a band of 78.125 kHz. Each stage is a first-order loop of one integrator and one comparator, and the cancellation logic `mash_cancel` combines the two bitstreams through 1 - p_d z^-1, whose pole p_d = 1 - k/4096 is set by the 4-bit trim code k to match the leak of the first integrator.

## 2 Ports

The analog macro `modulator` has the ports below.

| Port | Kind | Function |
|---|---|---|
| `vinp` | analog in | Input, positive side |
| `vinn` | analog in | Input, negative side |
| `vcm` | analog in | Input common mode, top plates in p1, CMFB target |
| `vrefp` | analog in | Upper DAC reference |
| `vrefn` | analog in | Lower DAC reference |
| `p1` | clock in | Sampling phase, samples as it falls |
| `p1d` | clock in | Delayed p1, bottom plates to the input |
| `p2` | clock in | Integrating phase |
| `p2d` | clock in | Delayed p2, DAC switches, comparators strobe as it falls |
| `d1` | logic out | First-stage decision, held until the next strobe |
| `d2` | logic out | Second-stage decision, held until the next strobe |
| `vdd` | supply | Analog and clock supply |
| `vss` | supply | Ground |

The cancellation logic `mash_cancel` has the ports below.

| Port | Function |
|---|---|
| `clk` | Clock (p2), registers d1 and d2 on its rising edge |
| `rst_n` | Asynchronous reset, active low, holds y at 0 |
| `k` | Trim code of the pole, p_d = 1 - k/4096 |
| `d1` | First-stage decision |
| `d2` | Second-stage decision |
| `y` | Cancelled output, 4096 counts for full scale |

## 3 Operating conditions

Every row is held at the corners below, with vcm = 0.9 V, vrefp = 1.3 V and vrefn = 0.5 V from the bench. Full scale is 0.8 V differential peak.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt_1v8_27c | tt | 1.8 | 27 | typical |
| ss_1v7_105c | ss | 1.7 | 105 | high |
| ss_1v7_m40c | ss | 1.7 | -40 | high |
| ff_1v9_m40c | ff | 1.9 | -40 | low |

## 4 Results

The modulator's rows are listed below, with signoff's worst figure and the corner where it falls. Rows with mismatch samples hold the five fixed-seed samples at the typical corner. The source says whether the figure comes from the model, from schematics or from the extraction of the drawn cells that the bench holds.

| Row | Description | Limit | Worst figure (signoff) | Status | Source |
|---|---|---|---|---|---|
| ota_dc_gain | OTA open-loop DC gain, extracted | >= 60 dB | 64.0785 dB (at least 60) at ss_1v7_105c; 4 values from 64.079 to 69.905 | pass | extracted int1, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| int1_settling | First-integrator full-scale step settled to 0.1%, extracted | <= 40 ns | 37.205 ns (at most 40) at ss_1v7_m40c; 4 values from 23.593 to 37.205 | pass | extracted int1, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| int_phase_margin | Phase margin of each integrating loop | >= 60 deg | 65.5207 deg (at least 60) at ff_1v9_m40c; 8 values from 65.521 to 81.226 | pass | extracted cmfb_sc, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| cmfb_phase_margin | Phase margin of each common-mode feedback loop | >= 45 deg | 88.6565 deg (at least 45) at ss_1v7_m40c; 8 values from 88.656 to 91.922 | pass | extracted cmfb_sc, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| bias_startup | Bias current within 2% of final, after the supply reaches 95% | <= 5 us | 1.2308 us (at most 5) at ss_1v7_m40c ramp_us=1; 8 values from 0 to 1.2308 | pass | extracted ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| dc_error_typical | Cancelled output error, 0.3 FS DC input, sinc2 over the last 160 of 200 cycles | <= 1 %FS | 0.0625 %FS (at most 1) at tt_1v8_27c | pass | extracted cmfb_sc, int1, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| dc_error | Cancelled output error, 0.3 FS DC input, at every corner | <= 1 %FS | 0.0625 %FS (at most 1) at tt_1v8_27c; 4 values from 0.0312 to 0.0625 | pass | extracted cmfb_sc, int1, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| dc_error_mismatch | Cancelled output error, 0.3 FS DC input, over mismatch | <= 1 %FS | 0.1563 %FS (at most 1) at tt_1v8_27c sample 4; 5 values from 0.0312 to 0.1563 | pass | extracted cmfb_sc, int1, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| power | Supply power of the running modulator | <= 3 mW | 1.5903 mW (at most 3) at tt_1v8_27c | pass | extracted cmfb_sc, int1, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| sndr_trimmed | Model SNDR at -6 dBFS over 78.125 kHz, after trim | >= 68 dB | 72.573 dB (at least 68) at tt_1v8_27c; 4 values from 72.573 to 72.811 | pass | model fitted on extracted int1, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| sndr_trimmed_stretch | Model SNDR after trim, stretch goal | >= 74 dB | 72.573 dB at tt_1v8_27c | missed on the schematic (stretch) | model fitted on extracted int1, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| sndr_untrimmed | Model SNDR at -6 dBFS with trim code 0, printed | printed | 72.573 dB at tt_1v8_27c | measured on the schematic (stretch) | model fitted on extracted int1, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| model_agreement | Model replaying the transistor bitstream, rms error of the first-integrator output over 200 cycles | <= 1 %FS | 0.3302 %FS (at most 1) at ff_1v9_m40c; 4 values from 0.0993 to 0.3302 | pass | model fitted on extracted int1, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| logic_bench | Self-checking RTL bench failures | <= 0 | 0 (at most 0) at tt_1v8_27c | pass | RTL and routed logic, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| logic_reset | Outputs unknown after reset | <= 0 | 0 (at most 0) at tt_1v8_27c | pass | RTL and routed logic, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| logic_routing | Routing violations of the logic | <= 0 | 0 (at most 0) at tt_1v8_27c | pass | RTL and routed logic, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| logic_setup | Worst setup slack of the logic | >= 0 ns | 46.8666 ns (at least 0) at tt_1v8_27c | pass | RTL and routed logic, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| logic_hold | Worst hold slack of the logic | >= 0 ns | 0.1071 ns (at least 0) at tt_1v8_27c | pass | RTL and routed logic, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| stage1_decisions | Cycles where d1 disagrees with the sign of v1 beyond 30 mV | <= 0 | 0 (at most 0) at tt_1v8_27c; 4 values from 0 to 0 | pass | extracted cmfb_sc, int1, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| stage2_decisions | Cycles where d2 disagrees with the sign of v2 beyond 30 mV | <= 0 | 0 (at most 0) at tt_1v8_27c; 4 values from 0 to 0 | pass | extracted cmfb_sc, int1, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| stage2_function | One-step replay of the second integrator from measured v1, v2, d1, d2, rms error | <= 1 %FS | 0.0381 %FS (at most 1) at ff_1v9_m40c; 4 values from 0.0103 to 0.0381 | pass | extracted cmfb_sc, int1, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| stage2_model_agreement | Model replaying v2 from the measured v1, d1 and d2, rms error over 200 cycles | <= 1 %FS | 0.0581 %FS (at most 1) at ff_1v9_m40c; 4 values from 0.0147 to 0.0581 | pass | model fitted on extracted int1, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| replay_common_mode | Common mode of either integrator at the end of the replay's 40 warm-up cycles | <= 5 mV | 3.628 mV (at most 5) at ss_1v7_m40c; 4 values from 0.101 to 3.628 | pass | extracted cmfb_sc, int1, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| powerup_common_mode | Mean common-mode error of either integrator, cycles 60 to 139 after a 1 us supply ramp from rest | <= 5 mV | 1.388 mV (at most 5) at ff_1v9_m40c; 4 values from 0.509 to 1.388 | pass | extracted cmfb_sc, int1, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| powerup_common_mode_ripple | Largest common-mode error of either integrator in any cycle from 60 to 139 after power-up | <= 5 mV | 4.287 mV (at most 5) at ss_1v7_m40c; 4 values from 1.875 to 4.287 | pass | extracted cmfb_sc, int1, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| powerup_dc_error | Cancelled output error after power-up from rest, 0.3 FS DC input, sinc2 over cycles 60 to 139 | <= 1 %FS | 0.125 %FS (at most 1) at tt_1v8_27c; 4 values from 0 to 0.125 | pass | extracted cmfb_sc, int1, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| hold_phase_margin | Phase margin of each integrator's loop in p1, with its own and the next stage's p1 loads | >= 45 deg | 50.2971 deg (at least 45) at ff_1v9_m40c; 8 values from 50.297 to 69.29 | pass | extracted cmfb_sc, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| gap_phase_margin | Phase margin of each integrator's loop in the non-overlap gap, every switch open | >= 45 deg | 50.2945 deg (at least 45) at ff_1v9_m40c; 8 values from 50.294 to 53.729 | pass | extracted cmfb_sc, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| comparator_decision | Comparator decision time at 1 mV from its trip point | <= 3 ns | 1.22102 ns (at most 3) at ss_1v7_m40c; 4 values from 0.72129 to 1.221 | pass | schematic, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| comparator_sign | Comparator decisions of the wrong sign at 1 mV | <= 0 | 0 (at most 0) at tt_1v8_27c; 4 values from 0 to 0 | pass | schematic, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| comparator_offset | Comparator trip point over mismatch, mean minus and plus 3 sigma | -30 to 30 mV | 12.42967 mV (at least -30, at most 30) at tt_1v8_27c, 3sigma of 5 samples; 2 values from -9.3198 to 12.43 | pass | schematic, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| int1_offset_mismatch | First-integrator input-referred offset over mismatch, sigma | <= 2 mV | 0.8773027 mV (at most 2) at tt_1v8_27c, sigma of 5 samples | pass | extracted int1, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| int1_offset | First-integrator input-referred offset without mismatch | -2 to 2 mV | -0.013499 mV (at least -2, at most 2) at ff_1v9_m40c; 4 values from -0.013499 to -0.0019932 | pass | extracted int1, signoff run signoff/hokan_mash.toml, 2026-12-22 |
| switch_ron | Largest on-resistance of any switch path of sw1 and sw2 | <= 1000 ohm | 718.235 ohm (at most 1000) at ss_1v7_m40c; 4 values from 463.39 to 718.24 | pass | schematic, signoff run signoff/hokan_mash.toml, 2026-12-22 |

The drawn first integrator is signed by its own configuration, whose rows are listed below.

| Row | Description | Limit | Worst figure (signoff) | Status | Source |
|---|---|---|---|---|---|
| ota_dc_gain | OTA open-loop DC gain inside the extracted first integrator | >= 60 dB | 64.0785 dB (at least 60) at ss_1v7_105c; 4 values from 64.079 to 69.905 | pass | extracted int1, signoff run signoff/int1.toml, 2026-12-22 |
| int1_settling | Extracted first-integrator full-scale step settled to 0.1% | <= 40 ns | 37.205 ns (at most 40) at ss_1v7_m40c; 4 values from 23.593 to 37.205 | pass | extracted int1, signoff run signoff/int1.toml, 2026-12-22 |

## 5 Trim

The first integrator leaks because its OTA's gain is finite, and the trim sets the cancellation pole p_d = 1 - k/4096 to match, one code for each 244 ppm of leak. The trim procedure (`python3 -m hokanmash.trim CAPTURE`) takes a capture of at least 262,144 cycles of d1 and d2 with a -6 dBFS tone in the band, fits the tone out of the cancelled output for each code 0 to 15, and returns the code of least in-band noise, the lower of equal codes. The model runs it at each corner on its own capture of a tone off the bin grid. The table gives the leak that the fit of the extracted first integrator finds, and the leak that `int1_leak` reads from the integrator's own decay at +-0.4 V beside the leak that its summing-node error alone would cause (`make leak`, `runs/leak.txt`). The leak is far below Cs/(Cf A0) from the DC gain of `ota_dc`, because the OTA's input error is still rising toward its DC value when each integrating phase ends, and because part of that error is returned to the integrator, by an element not traced, most at the fast corner.

| Corner | Fitted leak (ppm) | Probe: decay and summing-node error (ppm) | Chosen code | SNDR, code 0 (dB) | SNDR, chosen code (dB) |
|---|---|---|---|---|---|
| tt_1v8_27c | 45 | 41 and 86 | 0 | 72.57 | 72.57 |
| ss_1v7_105c | 95 | 88 and 102 | 0 | 72.60 | 72.60 |
| ss_1v7_m40c | 86 | 104 and 99 | 0 | 72.68 | 72.68 |
| ff_1v9_m40c | 1 | -2 and 83 | 0 | 72.81 | 72.81 |

The worst corner is tt_1v8_27c. The plots below give the SNDR against code at every corner, and the output spectrum and the SNDR against input level at tt_1v8_27c, all from the model. The model clips nothing, so its SNDR near full scale holds only while the integrators stay within their range (v1 reaches 0.6 V at -6 dBFS on transistors, section 6).

![SNDR against code](sndr_code.png)

![Model spectrum](model_spectrum.png)

![SNDR against level](sndr_level.png)

## 6 Transistor sine records

The whole modulator ran on transistors, with the first integrator extracted, under a -6 dBFS sine for 4,096 cycles after 40 of warm-up (`make sine`, recorded in `runs/sine.txt`, outside CI). Transient devices are silent in ngspice, so these records hold quantization and distortion but no thermal noise, while the model adds the noise estimated from .noise. Over 4,096 cycles the band holds 32 bins, so adjacent codes differ by less than the record resolves, and a trim on a part uses its own 262,144-cycle capture.

| Corner | SNDR, code 0 (dB) | Best code | HD2 (dBc) | HD3 (dBc) | Model SNDR, code 0 (dB) | Model code |
|---|---|---|---|---|---|---|
| tt_1v8_27c | 71.86 | 1 | -75.2 (bound) | -75.2 (bound) | 72.57 | 0 |
| ss_1v7_105c | 74.53 | 2 | -78.0 (bound) | -78.0 (bound) | 72.60 | 0 |

A harmonic marked as a bound does not stand 10 dB above the noise that a fit at its frequency picks up, and its level is that bound.

At tt_1v8_27c the transistor record is best at code 1, 0.08 dB above code 0, where the model chose code 0. The held-level leak of `int1_leak` changes by only a few ppm from 0.2 to 0.6 V, so it does not explain the difference, and a record of 4,096 cycles resolves the codes coarsely. A trim on a part, from the part's own 262,144-cycle capture, finds the code that the part's own record prefers, here about code 1.

At ss_1v7_105c the transistor record is best at code 2, 0.66 dB above code 0, where the model chose code 0. The held-level leak of `int1_leak` changes by only a few ppm from 0.2 to 0.6 V, so it does not explain the difference, and a record of 4,096 cycles resolves the codes coarsely. A trim on a part, from the part's own 262,144-cycle capture, finds the code that the part's own record prefers, here about code 2.

![Transistor sine spectrum](sine_spectrum.png)

## 7 Layout

The first integrator (OTA, CMFB and capacitor array) is drawn in Magic from the kit's device generators.

| Cell | Area (um2) | Extracted wiring (fF) |
|---|---|---|
| ota_fc | 29969 | 1522 |
| cmfb_sc | 655 | 79 |
| int1 | 67156 | 2296 |

![int1 layout](int1_layout.png)

## 8 Run times

The wall times of the checks of each signoff run are listed below.

| Configuration | Check | Seconds |
|---|---|---|
| hokan_mash | lock | 0 |
| hokan_mash | spec | 714 |
| hokan_mash | faults | 432 |
| int1 | lock | 0 |
| int1 | drc | 20 |
| int1 | lvs | 7 |
| int1 | pex | 6 |
| int1 | spec | 59 |
| int1 | faults | 13 |

## 9 Open items

`signoff/pending` lists no item: every row is met.
