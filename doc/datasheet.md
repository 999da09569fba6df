# hokan-mash datasheet

This datasheet is written by `make datasheet` from the whole `signoff run` of each configuration on 2026-12-23, from `runs/sine.txt` and from `signoff/pending`. Every verdict and worst figure below is signoff's own.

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

Every row is held at the corners below, with vcm = 0.9 V, vrefp = 1.3 V and vrefn = 0.5 V from the bench, each driven through at most 20 ohm as in every bench that holds the switch cells. Full scale is 0.8 V differential peak.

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
| ota_dc_gain | OTA open-loop DC gain, extracted | >= 60 dB | 64.0634 dB (at least 60) at ss_1v7_105c; 4 values from 64.063 to 69.923 | pass | extracted bias1, int1, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| int1_settling | First-integrator full-scale step settled to 0.1%, extracted | <= 40 ns | 39.305 ns (at most 40) at ss_1v7_m40c; 4 values from 24.16 to 39.305 | pass | extracted bias, bias1, comparator, int1, int2, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| int_phase_margin | Phase margin of each integrating loop | >= 60 deg | 65.9747 deg (at least 60) at ff_1v9_m40c; 8 values from 65.975 to 81.043 | pass | extracted bias, bias1, cmfb_sc, comparator, ota_fc, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| cmfb_phase_margin | Phase margin of each common-mode feedback loop | >= 45 deg | 88.5807 deg (at least 45) at ss_1v7_m40c; 8 values from 88.581 to 91.548 | pass | extracted bias, bias1, cmfb_sc, comparator, ota_fc, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| bias_startup | Bias current within 2% of final, after the supply reaches 95% | <= 5 us | 0.612694 us (at most 5) at ss_1v7_m40c ramp_us=1; 8 values from 0 to 0.61269 | pass | extracted bias, bias1, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| dc_error_typical | Cancelled output error, 0.3 FS DC input, sinc2 over the last 160 of 200 cycles | <= 1 %FS | 0.0625 %FS (at most 1) at tt_1v8_27c | pass | extracted bias, bias1, comparator, int1, int2, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| dc_error | Cancelled output error, 0.3 FS DC input, at every corner | <= 1 %FS | 0.0625 %FS (at most 1) at tt_1v8_27c; 4 values from 0 to 0.0625 | pass | extracted bias, bias1, comparator, int1, int2, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| dc_error_mismatch | Cancelled output error, 0.3 FS DC input, over mismatch | <= 1 %FS | 0.125 %FS (at most 1) at tt_1v8_27c sample 4; 5 values from 0.0625 to 0.125 | pass | extracted bias, bias1, comparator, int1, int2, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| power | Supply power of the running modulator | <= 3 mW | 1.83762 mW (at most 3) at tt_1v8_27c | pass | extracted bias, bias1, comparator, int1, int2, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| sndr_trimmed | Model SNDR at -6 dBFS over 78.125 kHz, after trim | >= 68 dB | 72.698 dB (at least 68) at ff_1v9_m40c; 4 values from 72.698 to 72.818 | pass | model fitted on the extracted integrators, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| sndr_trimmed_stretch | Model SNDR after trim, stretch goal | >= 74 dB | 72.698 dB at ff_1v9_m40c | missed (stretch) | model fitted on the extracted integrators, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| sndr_untrimmed | Model SNDR at -6 dBFS with trim code 0, printed | printed | 72.725 dB at tt_1v8_27c | measured (stretch) | model fitted on the extracted integrators, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| model_agreement | Model replaying the transistor bitstream, rms error of the first-integrator output over 200 cycles | <= 1 %FS | 0.1503 %FS (at most 1) at ss_1v7_m40c; 4 values from 0.084 to 0.1503 | pass | model fitted on the extracted integrators, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| logic_bench | Self-checking RTL bench failures | <= 0 | 0 (at most 0) at tt_1v8_27c | pass | RTL and routed logic, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| logic_reset | Outputs unknown after reset | <= 0 | 0 (at most 0) at tt_1v8_27c | pass | RTL and routed logic, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| logic_routing | Routing violations of the logic | <= 0 | 0 (at most 0) at tt_1v8_27c | pass | RTL and routed logic, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| logic_setup | Worst setup slack of the logic | >= 0 ns | 46.8666 ns (at least 0) at tt_1v8_27c | pass | RTL and routed logic, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| logic_hold | Worst hold slack of the logic | >= 0 ns | 0.1071 ns (at least 0) at tt_1v8_27c | pass | RTL and routed logic, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| stage1_decisions | Cycles where d1 disagrees with the sign of v1 beyond 30 mV | <= 0 | 0 (at most 0) at tt_1v8_27c; 4 values from 0 to 0 | pass | extracted bias, bias1, comparator, int1, int2, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| stage2_decisions | Cycles where d2 disagrees with the sign of v2 beyond 30 mV | <= 0 | 0 (at most 0) at tt_1v8_27c; 4 values from 0 to 0 | pass | extracted bias, bias1, comparator, int1, int2, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| stage2_function | One-step replay of the second integrator from measured v1, v2, d1, d2, rms error | <= 1 %FS | 0.0951 %FS (at most 1) at ff_1v9_m40c; 4 values from 0.0617 to 0.0951 | pass | extracted bias, bias1, comparator, int1, int2, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| stage2_model_agreement | Model replaying v2 from the measured v1, d1 and d2, rms error over 200 cycles | <= 1 %FS | 0.3194 %FS (at most 1) at ff_1v9_m40c; 4 values from 0.1837 to 0.3194 | pass | model fitted on the extracted integrators, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| replay_common_mode | Common mode of either integrator at the end of the replay's 40 warm-up cycles | <= 5 mV | 2.496 mV (at most 5) at ss_1v7_m40c; 4 values from 0.664 to 2.496 | pass | extracted bias, bias1, cmfb_sc, comparator, int1, int2, ota_fc, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| bias1_startup | First-stage bias current within 2% of final, after the supply reaches 95% | <= 5 us | 0.633062 us (at most 5) at ss_1v7_m40c dut=1 ramp_us=1; 8 values from 0 to 0.63306 | pass | extracted bias, bias1, ota_fc, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| powerup_common_mode | Mean common-mode error of either integrator, cycles 60 to 139 after a 1 us supply ramp from rest | <= 5 mV | 1.848 mV (at most 5) at ff_1v9_m40c; 4 values from 0.407 to 1.848 | pass | extracted bias, bias1, comparator, int1, int2, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| powerup_common_mode_ripple | Largest common-mode error of either integrator in any cycle from 60 to 139 after power-up | <= 5 mV | 2.917 mV (at most 5) at ss_1v7_m40c; 4 values from 1.584 to 2.917 | pass | extracted bias, bias1, comparator, int1, int2, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| powerup_dc_error | Cancelled output error after power-up from rest, 0.3 FS DC input, sinc2 over cycles 60 to 139 | <= 1 %FS | 0.125 %FS (at most 1) at ss_1v7_m40c; 4 values from 0 to 0.125 | pass | extracted bias, bias1, comparator, int1, int2, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| hold_phase_margin | Phase margin of each integrator's loop in p1, with its own and the next stage's p1 loads | >= 45 deg | 50.6999 deg (at least 45) at ff_1v9_m40c; 8 values from 50.7 to 69.704 | pass | extracted bias, bias1, cmfb_sc, comparator, ota_fc, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| gap_phase_margin | Phase margin of each integrator's loop in the non-overlap gap, every switch open | >= 45 deg | 50.6949 deg (at least 45) at ff_1v9_m40c; 8 values from 50.695 to 54.384 | pass | extracted bias, bias1, cmfb_sc, comparator, ota_fc, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| comparator_decision | Comparator decision time at 1 mV from its trip point | <= 3 ns | 1.52872 ns (at most 3) at ss_1v7_m40c; 4 values from 0.85498 to 1.5287 | pass | extracted comparator, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| comparator_sign | Comparator decisions of the wrong sign at 1 mV | <= 0 | 0 (at most 0) at tt_1v8_27c; 4 values from 0 to 0 | pass | extracted comparator, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| comparator_offset | Comparator trip point over mismatch, mean minus and plus 3 sigma | -30 to 30 mV | 11.79296 mV (at least -30, at most 30) at tt_1v8_27c, 3sigma of 5 samples; 2 values from -11.772 to 11.793 | pass | extracted comparator, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| int1_offset_mismatch | First-integrator input-referred offset over mismatch, sigma | <= 2 mV | 0.7173228 mV (at most 2) at tt_1v8_27c, sigma of 5 samples | pass | extracted bias1, comparator, int1, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| int1_offset | First-integrator input-referred offset without mismatch | -2 to 2 mV | -0.0192112 mV (at least -2, at most 2) at ff_1v9_m40c; 4 values from -0.019211 to -0.013193 | pass | extracted bias1, comparator, int1, sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |
| switch_ron | Largest on-resistance of any switch path of sw1 and sw2 | <= 1000 ohm | 689.625 ohm (at most 1000) at ss_1v7_m40c; 4 values from 468.96 to 689.62 | pass | extracted sw1, sw2, signoff run signoff/hokan_mash.toml, 2026-12-23 |

Every drawn cell is also signed by a configuration of its own, on its extraction at the same corners.

The rows of `signoff/int1.toml` are listed below.

| Row | Description | Limit | Worst figure (signoff) | Status | Source |
|---|---|---|---|---|---|
| ota_dc_gain | OTA open-loop DC gain inside the extracted first integrator | >= 60 dB | 64.0692 dB (at least 60) at ss_1v7_105c; 4 values from 64.069 to 69.919 | pass | extracted int1, signoff run signoff/int1.toml, 2026-12-23 |
| int1_settling | Extracted first-integrator full-scale step settled to 0.1% | <= 40 ns | 38.1962 ns (at most 40) at ss_1v7_m40c; 4 values from 23.731 to 38.196 | pass | extracted int1, int2, signoff run signoff/int1.toml, 2026-12-23 |

The rows of `signoff/int2.toml` are listed below.

| Row | Description | Limit | Worst figure (signoff) | Status | Source |
|---|---|---|---|---|---|
| int2_settling | Extracted second-integrator step of 0.8 V settled to 1% | <= 40 ns | 39.849 ns (at most 40) at ss_1v7_m40c; 4 values from 19.727 to 39.849 | pass | extracted int2, signoff run signoff/int2.toml, 2026-12-23 |

The rows of `signoff/comparator.toml` are listed below.

| Row | Description | Limit | Worst figure (signoff) | Status | Source |
|---|---|---|---|---|---|
| comparator_decision_drawn | Extracted comparator decision time at 1 mV from its trip point | <= 3 ns | 1.52892 ns (at most 3) at ss_1v7_m40c; 4 values from 0.84134 to 1.5289 | pass | extracted comparator, signoff run signoff/comparator.toml, 2026-12-23 |

The rows of `signoff/sw1.toml` are listed below.

| Row | Description | Limit | Worst figure (signoff) | Status | Source |
|---|---|---|---|---|---|
| sw1_ron | Largest on-resistance of any switch path of the extracted sw1 | <= 1000 ohm | 689.542 ohm (at most 1000) at ss_1v7_m40c; 4 values from 468.96 to 689.54 | pass | extracted sw1, signoff run signoff/sw1.toml, 2026-12-23 |

The rows of `signoff/sw2.toml` are listed below.

| Row | Description | Limit | Worst figure (signoff) | Status | Source |
|---|---|---|---|---|---|
| sw2_ron | Largest on-resistance of any switch path of the extracted sw2 | <= 1000 ohm | 689.625 ohm (at most 1000) at ss_1v7_m40c; 4 values from 468.96 to 689.62 | pass | extracted sw2, signoff run signoff/sw2.toml, 2026-12-23 |

The rows of `signoff/bias.toml` are listed below.

| Row | Description | Limit | Worst figure (signoff) | Status | Source |
|---|---|---|---|---|---|
| bias_startup | Extracted bias current within 2% of final, after the supply reaches 95% | <= 5 us | 0.612694 us (at most 5) at ss_1v7_m40c ramp_us=1; 8 values from 0 to 0.61269 | pass | extracted bias, bias1, ota_fc, signoff run signoff/bias.toml, 2026-12-23 |
| bias_current | Supply current of the extracted bias cell, settled | <= 110 uA | 81.9114 uA (at most 110) at ss_1v7_105c ramp_us=1; 8 values from 55.423 to 81.911 | pass | extracted bias, bias1, ota_fc, signoff run signoff/bias.toml, 2026-12-23 |
| bias1_startup | Extracted first-stage bias current within 2% of final, after the supply reaches 95% | <= 5 us | 0.633062 us (at most 5) at ss_1v7_m40c dut=1 ramp_us=1; 8 values from 0 to 0.63306 | pass | extracted bias, bias1, ota_fc, signoff run signoff/bias.toml, 2026-12-23 |
| bias1_current | Supply current of the extracted first-stage bias cell, settled | <= 165 uA | 122.43 uA (at most 165) at ss_1v7_105c dut=1 ramp_us=1; 8 values from 82.283 to 122.43 | pass | extracted bias, bias1, ota_fc, signoff run signoff/bias.toml, 2026-12-23 |

## 5 Trim

The first integrator leaks because its OTA's gain is finite, and the trim sets the cancellation pole p_d = 1 - k/4096 to match, one code for each 244 ppm of leak. The trim procedure (`python3 -m hokanmash.trim CAPTURE`) takes a capture of at least 262,144 cycles of d1 and d2 with a -6 dBFS tone in the band, fits the tone out of the cancelled output for each code 0 to 15, and returns the code of least in-band noise, the lower of equal codes. The model runs it at each corner on its own capture of a tone off the bin grid. The table gives the leak that the fit of the extracted first integrator finds, and the leak that `int1_leak` reads from the integrator's own decay at +-0.4 V beside the leak that its summing-node error alone would cause (`make leak`, `runs/leak.txt`). The leak is far below Cs/(Cf A0) from the DC gain of `ota_dc`, because the OTA's input error is still rising toward its DC value when each integrating phase ends, and because part of that error is returned to the integrator, by an element not traced, most at the fast corner.

| Corner | Fitted leak (ppm) | Probe: decay and summing-node error (ppm) | Chosen code | SNDR, code 0 (dB) | SNDR, chosen code (dB) |
|---|---|---|---|---|---|
| tt_1v8_27c | 27 | 32 and 85 | 0 | 72.72 | 72.72 |
| ss_1v7_105c | 83 | 87 and 102 | 0 | 72.81 | 72.81 |
| ss_1v7_m40c | 66 | 102 and 98 | 0 | 72.82 | 72.82 |
| ff_1v9_m40c | -63 | -19 and 82 | 0 | 72.70 | 72.70 |

The worst corner is ff_1v9_m40c. The plots below give the SNDR against code at every corner, and the output spectrum and the SNDR against input level at ff_1v9_m40c, all from the model. The model clips nothing, so its SNDR near full scale holds only while the integrators stay within their range (v1 reaches 0.6 V at -6 dBFS on transistors, section 6).

![SNDR against code](sndr_code.png)

![Model spectrum](model_spectrum.png)

![SNDR against level](sndr_level.png)

## 6 Transistor sine records

The whole modulator ran on transistors, with its drawn cells extracted, under a -6 dBFS sine for 4,096 cycles after 40 of warm-up (`make sine`, recorded in `runs/sine.txt`, outside CI). Transient devices are silent in ngspice, so these records hold quantization and distortion but no thermal noise, while the model adds the noise estimated from .noise. Over 4,096 cycles the band holds 32 bins, so adjacent codes differ by less than the record resolves, and a trim on a part uses its own 262,144-cycle capture.

| Corner | SNDR, code 0 (dB) | Best code | HD2 (dBc) | HD3 (dBc) | Model SNDR, code 0 (dB) | Model code |
|---|---|---|---|---|---|---|
| tt_1v8_27c | 74.26 | 2 | -77.6 (bound) | -77.6 (bound) | 72.72 | 0 |
| ss_1v7_105c | 73.82 | 0 | -77.2 (bound) | -77.2 (bound) | 72.81 | 0 |

A harmonic marked as a bound does not stand 10 dB above the noise that a fit at its frequency picks up, and its level is that bound.

At tt_1v8_27c the transistor record is best at code 2, 0.33 dB above code 0, where the model chose code 0. The held-level leak of `int1_leak` changes by only a few ppm from 0.2 to 0.6 V, so it does not explain the difference, and a record of 4,096 cycles resolves the codes coarsely. A trim on a part, from the part's own 262,144-cycle capture, finds the code that the part's own record prefers, here about code 2.

At ss_1v7_105c the transistor record and the model both prefer code 0.

![Transistor sine spectrum](sine_spectrum.png)

## 7 Layout

Every analog leaf cell is drawn in Magic from the kit's device generators, and only the top level `modulator` is a schematic of wires with estimated loads. The cells' areas and extracted wiring are listed below, from the configuration that signs each.

| Cell | Area (um2) | Extracted wiring (fF) | Signed by |
|---|---|---|---|
| ota_fc | 29969 | 1522 | `signoff/int1.toml` |
| cmfb_sc | 655 | 79 | `signoff/int1.toml` |
| int1 | 67156 | 2296 | `signoff/int1.toml` |
| int2 | 76836 | 2540 | `signoff/int2.toml` |
| comparator | 1140 | 111 | `signoff/comparator.toml` |
| sw1 | 7246 | 568 | `signoff/sw1.toml` |
| sw2 | 12857 | 1109 | `signoff/sw2.toml` |
| bias | 3911 | 302 | `signoff/bias.toml` |
| bias1 | 4836 | 367 | `signoff/bias.toml` |

![int1 layout](int1_layout.png)
![int2 layout](int2_layout.png)
![comparator layout](comparator_layout.png)
![sw1 layout](sw1_layout.png)
![sw2 layout](sw2_layout.png)
![bias layout](bias_layout.png)
![bias1 layout](bias1_layout.png)

## 8 Run times

The wall times of the checks of each signoff run are listed below.

| Configuration | Check | Seconds |
|---|---|---|
| hokan_mash | lock | 0 |
| hokan_mash | spec | 788 |
| hokan_mash | faults | 245 |
| int1 | lock | 0 |
| int1 | drc | 24 |
| int1 | lvs | 6 |
| int1 | pex | 6 |
| int1 | spec | 101 |
| int1 | faults | 19 |
| int2 | lock | 1 |
| int2 | drc | 16 |
| int2 | lvs | 5 |
| int2 | pex | 5 |
| int2 | spec | 47 |
| comparator | lock | 0 |
| comparator | drc | 4 |
| comparator | lvs | 1 |
| comparator | pex | 1 |
| comparator | spec | 24 |
| comparator | faults | 16 |
| sw1 | lock | 0 |
| sw1 | drc | 5 |
| sw1 | lvs | 1 |
| sw1 | pex | 1 |
| sw1 | spec | 3 |
| sw2 | lock | 0 |
| sw2 | drc | 5 |
| sw2 | lvs | 2 |
| sw2 | pex | 2 |
| sw2 | spec | 3 |
| bias | lock | 0 |
| bias | drc | 9 |
| bias | lvs | 4 |
| bias | pex | 4 |
| bias | spec | 21 |
| bias | faults | 29 |

## 9 Open items

`signoff/pending` lists no item: every row is met.
