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
 bias1 ──► int1, bias ──► int2 (vbn vbp vcn vcp)    p1 p1d p2 p2d ──► sw1 sw2 comparators logic
```

The blocks are listed below, one subcircuit a file under `ip/`. The leaf
cells are judged by `signoff`, and the parents are included by the benches.

| Cell | Contents |
|---|---|
| `ota_fc` | folded cascode, nfet_01v8_lvt input pair, PMOS folding sources, NMOS sinks under CMFB control, 1.06 pF output compensation a side, drawn in 40 to 60 um fingers |
| `cmfb_sc` | switched-capacitor CMFB, Cc = 0.1 pF and Cr = 26 fF, transmission gates, its own clock inverters |
| `comparator` | StrongARM latch, buffer inverters, NAND SR latch, strobe inverter on p2d |
| `bias` | beta multiplier with res_high_po and start-up, cascode bias legs, for the second integrator |
| `bias1` | the same with three times the vcp leg, for the first integrator |
| `sw1`, `sw2` | bottom-plate sampling and 1-bit DAC switches, clock inverters and DAC gating |
| `int1`, `int2` | OTA, CMFB and the 0.5 pF cap_mim_m3_1 units (Cs 2 and Cf 4 a side, and Cd1 and Cd2 1 a side in int2) |
| `modulator` | the whole analog circuit |
| `rtl/mash_cancel.sv` | cancellation logic, y = 4096 (s1[n-1] + s2[n]) - (4096 - k) s2[n-1] |

## 2 Results

The figures below come from a whole `signoff run` of each configuration on
2026-12-23, the run that `make test` makes in CI. Every analog leaf cell is
drawn (section 5), and every bench of the modulator simulates the
extractions by Magic, capacitance only, so the source column says extracted
wherever a bench holds transistors, and model where the figure comes from
the model fitted on the extractions. The benches run on ngspice's KLU
solver, which gives the same figures as its default solver in a quarter
less time (section 8).

The table gives each row of the specification, its limit, and the worst
figure over the four corners (tt_1v8_27c, ss_1v7_105c, ss_1v7_m40c,
ff_1v9_m40c) with the corner where signoff found it. The last column gives
the figure of the clean-clone run before each stage had its own bias cell,
where the row's figure moved. `int1_settling` then came from a step of the
first integrator alone, on a bias cell of its own, and the present bench,
which runs the whole modulator, read 39.94 ns on the shared bias at
ss_1v7_m40c (single `signoff sim` run, design failures 8.1).

| Row | Limit | Worst figure | Where | Source | One shared bias cell |
|---|---|---|---|---|---|
| ota_dc_gain, lowest incremental gain over +-0.7 V | >= 60 dB | 64.1 dB | ss_1v7_105c | extracted | |
| int1_settling, 0.8 V steps both ways in the running modulator, into 0.1% | <= 40 ns | 39.3 ns | ss_1v7_m40c | extracted | 38.3 ns, first integrator alone |
| int_phase_margin, p2 | >= 60 deg | 66.0 deg | ff_1v9_m40c | extracted | |
| cmfb_phase_margin, lower of p1 and p2 | >= 45 deg | 88.6 deg | ss_1v7_m40c | extracted | |
| bias_startup, bias of the second stage, 1 us and 100 us ramps | <= 5 us | 0.61 us | ss_1v7_m40c, 1 us | extracted | 1.24 us, loaded by both OTAs |
| dc_error_typical | <= 1 %FS | 0.063 %FS | tt_1v8_27c | extracted | |
| dc_error | <= 1 %FS | 0.063 %FS | tt_1v8_27c | extracted | |
| dc_error_mismatch, 5 samples | <= 1 %FS | 0.125 %FS | tt_1v8_27c | extracted | 0.094 %FS |
| power | <= 3 mW | 1.84 mW | tt_1v8_27c | extracted | 1.62 mW |
| sndr_trimmed | >= 68 dB | 72.70 dB | ff_1v9_m40c | model | 72.64 dB at ss_1v7_m40c |
| sndr_trimmed_stretch (printed) | >= 74 dB | 72.70 dB, missed | ff_1v9_m40c | model | |
| sndr_untrimmed (printed) | | 72.70 dB | ff_1v9_m40c | model | 72.64 dB at ss_1v7_m40c |
| model_agreement | <= 1 %FS | 0.15 %FS | ss_1v7_m40c | model against extracted | 0.17 %FS |
| logic_bench | 0 failures | 0 | | RTL | |
| logic_reset | 0 unknown | 0 | | RTL | |
| logic_routing | 0 | 0 | | routed logic | |
| logic_setup | >= 0 ns | 46.9 ns | | routed logic | |
| logic_hold | >= 0 ns | 0.107 ns | | routed logic | |

The second bias cell and bias1's two added legs take the power from 1.62 to
1.84 mW at tt_1v8_27c. The model rows moved with the fits of the first
stage, which now run on bias1. The datasheet, `doc/datasheet.md`, gives
every row with signoff's own text and the plots of the model and of the
transistor sine records.

Every DC error is a whole number of steps of 1/3200 of full scale
(0.031 %FS), the resolution of the sinc2 average of the bitstreams over its
window of 2 x 80 cycles, so 0.063 %FS is two steps and 0.125 %FS four. The
model's trim chose code 0 at every corner, because the first integrator's
leak (section 3) stays below half a step of the code, so the trimmed and
untrimmed figures are equal. The stretch goal of 74 dB lies above the ideal
cascade's quantization floor of 72 to 73 dB and stays unmet.

The project adds the rows below. They hold the second stage, the loops
outside p2, the start from rest, the first stage's bias, the offsets and
the switches to the plan's budgets, and come from the same run.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| stage1_decisions, d1 against sign(v1) beyond 30 mV | 0 | 0 | every corner | extracted |
| stage2_decisions, d2 against sign(v2) beyond 30 mV | 0 | 0 | every corner | extracted |
| stage2_function, one-step replay of v2, rms | <= 1 %FS | 0.095 %FS | ff_1v9_m40c | extracted |
| stage2_model_agreement, replay of v2 | <= 1 %FS | 0.32 %FS | ff_1v9_m40c | model against extracted |
| replay_common_mode, cycle 40 of the replay | <= 5 mV | 2.50 mV | ss_1v7_m40c | extracted |
| bias1_startup, bias of the first stage, 1 us and 100 us ramps | <= 5 us | 0.63 us | ss_1v7_m40c, 1 us | extracted |
| hold_phase_margin, p1 | >= 45 deg | 50.7 deg | ff_1v9_m40c | extracted |
| gap_phase_margin, every switch open | >= 45 deg | 50.7 deg | ff_1v9_m40c | extracted |
| powerup_common_mode, window mean, cycles 60 to 139 | <= 5 mV | 1.85 mV | ff_1v9_m40c | extracted |
| powerup_common_mode_ripple, worst cycle | <= 5 mV | 2.92 mV | ss_1v7_m40c | extracted |
| powerup_dc_error, sinc2 over cycles 60 to 139 | <= 1 %FS | 0.125 %FS | ss_1v7_m40c | extracted |
| comparator_decision at 1 mV | <= 3 ns | 1.53 ns | ss_1v7_m40c | extracted |
| comparator_sign | 0 | 0 | every corner | extracted |
| comparator_offset, mean -+ 3 sigma, 5 samples | within +-30 mV | -11.8 to +11.8 mV | tt_1v8_27c | extracted |
| int1_offset_mismatch, sigma, 5 samples | <= 2 mV | 0.72 mV | tt_1v8_27c | extracted |
| int1_offset, without mismatch | within +-2 mV | -0.019 mV | ff_1v9_m40c | extracted |
| switch_ron | <= 1 kohm | 690 ohm | ss_1v7_m40c | extracted |

On the shared bias `replay_common_mode` read 3.39 mV and
`powerup_common_mode_ripple` 4.12 mV. The first OTA's step pulls its
cascode bias vcp down as it starts and up as it ends, which moves the
output common mode late in p2, and bias1's stronger vcp leg holds it there
(design failures 8.1).

Each drawn cell is signed by its own configuration, with the rows below on
its extraction, from the same run. The limits are the plan's budgets, and
bias1's current is held to the plan's 110 uA for the bias plus 27.5 uA for
each of its two added legs. In `signoff/int1.toml` int2 is extracted and
the bias cells, switches and comparators are schematics, so `int1_settling`
reads 38.2 ns there against 39.3 ns in the modulator's run, where every
cell is extracted.

| Configuration | Row | Limit | Worst figure | Where |
|---|---|---|---|---|
| `signoff/int1.toml` | ota_dc_gain | >= 60 dB | 64.1 dB | ss_1v7_105c |
| `signoff/int1.toml` | int1_settling, 0.1% | <= 40 ns | 38.2 ns | ss_1v7_m40c |
| `signoff/int2.toml` | int2_settling, 0.8 V step into 1% | <= 40 ns | 39.85 ns | ss_1v7_m40c |
| `signoff/comparator.toml` | comparator_decision_drawn, 1 mV | <= 3 ns | 1.53 ns | ss_1v7_m40c |
| `signoff/sw1.toml` | sw1_ron, largest path | <= 1 kohm | 690 ohm | ss_1v7_m40c |
| `signoff/sw2.toml` | sw2_ron, largest path | <= 1 kohm | 690 ohm | ss_1v7_m40c |
| `signoff/bias.toml` | bias_startup, 1 us and 100 us ramps | <= 5 us | 0.61 us | ss_1v7_m40c, 1 us |
| `signoff/bias.toml` | bias_current | <= 110 uA | 81.9 uA | ss_1v7_105c |
| `signoff/bias.toml` | bias1_startup, 1 us and 100 us ramps | <= 5 us | 0.63 us | ss_1v7_m40c, 1 us |
| `signoff/bias.toml` | bias1_current | <= 165 uA | 122.4 uA | ss_1v7_105c |

The second integrator's settling is held at 1% because a settling error of
the second stage scales every step of v2 alike, which its comparator does
not see. Its 0.1% time, printed beside it, is 52.4 ns at ss_1v7_m40c,
where the step slews for most of 20 ns (design failures 6.22).

int2 runs on the same ota_fc cell as int1, so `ota_dc` holds its gain too,
and its loops are held by `int_loop` and `cmfb_loop`. These two benches open
the loops of a copy of each stage's capacitor array (`bench/fixtures/`)
around the extracted OTA, CMFB, switches and comparator, because a loop
must be broken inside the integrator's cell. Their summing nodes and
outputs carry the schematic's wire estimate of 80 fF, while the extraction
of int1 and int2 adds more, which lowers the crossover, so the margins read
there err low.

`make corners`, `make benches` and `make drawn` run the same benches outside
CI and keep their records in `runs/corners.txt`, `runs/benches.txt` and
`runs/drawn.txt`.

### 2.1 Crossings

Each block's shortest bench was also run once at the crossings of the
specification's ranges (`make crossings`, recorded in `runs/crossings.txt`,
on the extractions of every drawn cell, 2026-12-23), outside CI. The
crossings are slow at both temperature ends with low resistance and
capacitance (ss_1v7_m40c_rclo, ss_1v7_105c_rclo), fast and hot at the low
supply (ff_1v7_105c), and fast with high resistance and capacitance at both
temperature ends (ff_1v9_m40c_rchi, ff_1v9_105c_rchi).

Every row of those benches was met at every crossing but one case. The
lowest gain over +-0.7 V was 61.2 dB, at ss_1v7_105c_rclo, where the bias
runs 1.5 times its typical current. The longest settling of the first
integrator in the running modulator was 38.9 ns, at ff_1v9_m40c_rchi, where
the high-resistance bias runs low. The lowest hold and gap margins were
50.7 degrees, the largest DC error 0.063% of full scale, the largest power
2.55 mW, at ss_1v7_105c_rclo, and the largest switch resistance 690 ohm.

The case that misses is the one seen before the leaves were drawn: at
ff_1v7_105c the output common mode of the first integrator stood 5.15 mV
above vcm at the end of p2 of cycle 40 (5.24 mV before), against the 5 mV
check of `modulator_dc`, so the run gave no figures to its rows (its post
step still printed a DC error of 0.000% of full scale and no decision
against the sign of its integrator). The difference between the phases
grows with temperature and is the CMFB's. On the shared bias, moving the
whole common mode down by the sinks' width would have pushed the power-up
ripple at ss_1v7_m40c past its 5 mV row. With bias1 that ripple reads
2.92 mV, so such a move may now fit both checks, and it has not been tried.
The case is listed here and in design failures 6.9, and no CI row reads it.

### 2.2 Sine input

The whole modulator ran on transistors under a -6 dBFS sine (0.4 V
differential peak, 7.32 kHz, three periods in the record) for 4,096 cycles
after 40 of warm-up (`make sine`, recorded in `runs/sine.txt`, every drawn
cell extracted, 2026-12-23, outside CI), at tt_1v8_27c and ss_1v7_105c. The
cancelled output, through the product logic, was read with the trim's own
measurement. Transient devices are silent in ngspice, so these records hold
quantization and distortion but no thermal noise.

| Figure | tt_1v8_27c | ss_1v7_105c |
|---|---|---|
| SNDR at code 0 | 74.26 dB | 73.82 dB |
| Best code of the record | 2, 74.59 dB | 0 |
| HD2, HD3 | below -77.6 dBc | below -77.2 dBc |
| v1 and v2 peaks | 0.600 and 0.390 V | 0.594 and 0.397 V |
| Decisions against the sign of the integrator | 0 | 0 |
| Model SNDR at the same corner (262,144 cycles, noise added), and its code | 72.73 dB, code 0 | 72.81 dB, code 0 |
| CPU time, KLU, with up to five runs sharing the machine | 4,114 s | 3,877 s |

Neither harmonic stands 10 dB above the noise that a fit at its frequency
picks up, so both are given as bounds. The record at ss_1v7_105c prefers
code 0, as the model does, and the one at tt_1v8_27c code 2, 0.33 dB above
code 0. A record of 4,096 cycles resolves the codes coarsely, and a trim on
a part runs on the part's own 262,144-cycle capture. With one bias cell for
both stages the same records read 73.31 and 75.67 dB at code 0, and with
the plain bias cell for each stage 70.41 and 73.27 dB. The band of a
4,096-cycle record holds 32 bins, and its quantization noise depends on the
exact sequence of decisions: the ideal cascade of the model under the same
tone, with offsets of 0.2 and 2 mV rms and a first-stage leak of up to 2e-4
drawn anew 40 times, reads 71.80 dB on average with a standard deviation of
1.67 dB, from 68.44 to 75.62 dB (`bench/sine_spread.py`, model). Every
record lies in that range. With 30 mV of comparator offset and 10 mV of
common-mode error the first OTA needs +-0.64 V at these peaks, inside the
+-0.7 V over which `ota_dc` reads its gain.

## 3 Model and trim

The model (`model/hokanmash/modulator.py`) runs both loops a cycle at a time:

    v1[n] = p1 v1[n-1] + g1 (x[n] + o1) - b1 vref s1[n-1] + e1[n]
    v2[n] = p2 v2[n-1] + a2 (v1[n-1] + o2) - b2 vref (s1[n-1] + s2[n-1]) + e2[n]

with s = sign(v) from ideal comparators, and the cancellation of
`model/hokanmash/cancel.py`, which is bit-exact with `rtl/mash_cancel.sv`.
The parameters come from transistor runs at the corner that is judged, on
the extracted cells, and are never typed in.

- The fit run (`bench/int_fit.spice`, 108 cycles, the first 24 left out)
  drives the first integrator open loop from an ideal first-order loop run
  in the model on a seeded input held in levels of up to 0.2 of full scale
  for 10 cycles each, so v1 stays within about 0.46 V and the leak shows in
  the mean of each segment. The second integrator takes that loop's v1 from
  a source through 100 ohm and closes its own loop through its comparator.
  Both outputs are read where they are held, just before the next p1
  opens. g1, b1, p1 and o1, and a2, b2, p2 and o2, are fitted by least
  squares. By then the bottom plates hold the next sample, and their wiring
  to the floating summing nodes has moved each output by about 5e-4 of it,
  which p2 takes back. The fits carry that sample as a term of the reading,
  which stays out of the model (design failures 7.18). Each integrator is g z^-1/(1 - p z^-1) on its input with an input
  offset, and its DAC enters with a gain of its own, because the DAC
  switches inject charge by the decision (design failures 7.14).
  The run stops if v1 or v2 leaves +-0.5 V, if either common mode is more
  than 5 mV from vcm as the window opens, or if a first-stage parameter's
  standard error exceeds its share of the replay's budget (offset 50 uV,
  gain 1%, pole 1e-4).
- The noise (`bench/int_noise.spice`) is an estimate, because ngspice has
  no periodic noise analysis. Each phase is held static, and `.noise`
  integrates from 100 Hz to 10 GHz the charge that the phase leaves on the
  sampling and DAC capacitors, which is the charge each cycle moves into
  the integrator: kT/C of the switches at the end of p1, and the switches'
  and OTA's noise at the end of p2. The kit's switches read about 17% below
  kT/C in power (design failures 7.17), so the p1 charge is taken at no
  less than kT C at the corner's temperature. The phases add in power into
  e1 and e2, white and Gaussian from a fixed seed, and the in-band part of
  p2's noise (the OTA's flicker noise) is added at its own power, which
  counts its white share twice and errs high. noise1 is 63 to 81 uV rms a
  cycle over the corners.
- `model_replay` then runs the whole modulator on transistors for 240
  cycles under a -6 dBFS sine (39 kHz), checks the common mode at cycle 40,
  and replays cycles 41 to 240 open loop from the held outputs of cycle 40:
  v1 from the transistors' own d1 and the input as the sampling
  capacitors' bottom plates hold it before p1 opens, and v2 from the
  measured v1, d1 and d2. It prints the rms errors in % of full scale.
- `model_sndr` runs the model for 262,144 cycles at -6 dBFS with its tone
  off the bin grid (bin 523.37, 19.96 kHz), as on a tester, writes d1 and
  d2 to a capture file, trims from that file, and prints the SNDR over
  78.125 kHz at every code, at code 0 and at the chosen code, and at the
  chosen code for inputs from -60 to -1 dBFS.

The first integrator leaks because its OTA's gain is finite, and the trim
exists for that leak. The fit reads it at 27 ppm at tt_1v8_27c, 83 ppm at
ss_1v7_105c, 66 ppm at ss_1v7_m40c and -63 ppm at ff_1v9_m40c, with
standard errors of 2.5 to 5.4 ppm, all far below the 244 ppm of one trim step,
so the trim chooses code 0 at every corner. This is far below Cs/(Cf A0)
from the DC gain that `ota_dc` reads (175 ppm at tt_1v8_27c). `int1_leak`
(`make leak`, `runs/leak.txt`, on the extractions of every drawn cell)
shows why: it holds the first integrator at +-0.2, 0.4 and 0.6 V with the
DAC taking back what the input brings, and reads the integrator's own decay
and its summing node. The decay reads 28 to 37 ppm at tt_1v8_27c, 87 to
96 ppm at ss_1v7_105c, 99 to 102 ppm at ss_1v7_m40c and -19 to +1 ppm at
ff_1v9_m40c. It agrees with the fit within 13 ppm at the first two corners,
and lies 33 to 36 ppm above it at ss_1v7_m40c and 44 to 64 ppm above it at
ff_1v9_m40c, a quarter of a trim step or less. At the end of p2 the OTA's input error is still rising
toward its DC value, so its gain in place is about 75 dB at tt_1v8_27c,
7 dB above the DC gain, and the error that leaves with the sampling
capacitors gives 81 to 110 ppm over the corners. The integrator loses about
a third of that at tt_1v8_27c, all of it at ss_1v7_m40c and none at
ff_1v9_m40c. Tighter tolerances, Gear integration and the schematic in
place of the extraction left this within a few ppm on the earlier drawing,
and the element that returns the rest of the charge was not found (design
failures 7.16). The leak is not a function of the swing alone, so a trim on
a part runs on the part's own capture. The distortion at -6 dBFS is outside
the model, and the long sine runs on transistors (section 2.2) stand beside
it.

The trim procedure is product code (`model/hokanmash/trim.py`). From a
capture of at least 262,144 cycles of d1 and d2 with a -6 dBFS tone in the
band, it takes the tone out of the cancelled output for each code 0 to 15 by
a least-squares sine fit that also finds the tone's frequency, weighted by a
Hann window, sums the residual's power over the band with DC left out, and
returns the code of least noise, the lower code where two are equal. The
tone is never locked to the capture on a tester, and the fit makes the noise
independent of where it falls against the bins (design failures 7.15). The
SNDR of `model_sndr`, `make sine` and the datasheet comes from the same fit,
with the harmonics fitted as distortion. A shorter capture, one whose two
bitstreams differ in length, one whose tone lies below -20 dBFS or stands
less than 20 dB above its noise, and a garbled file are refused.

    python3 -m hokanmash.trim CAPTURE     (PYTHONPATH=model; header 'd1 d2', one row of bits a cycle)
    make trim CORNER=ss_1v7_105c          (fits, noise and model at that corner, about 3 minutes)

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

Every analog leaf cell is drawn in Magic from the kit's device generators,
one Tcl script a cell under `layout/`, and `make layout` writes the GDS of
each under `build/layout/`, each drawn in a folder of its own. `ota_fc` and
`cmfb_sc` are cells of their own, placed as subcells of `int1` and `int2`.
`layout/int2.tcl` sets the second integrator's array and plate nets and runs
the script of `int1`, so the two differ only in their arrays. A drawn cell's
schematic holds devices only, and its ports are loaded at the level above.
Only `modulator`, the top level, stays a schematic of wires with estimated
loads, so every bench of the whole modulator runs on the extractions.

![int1 layout](doc/int1_layout.png)

The cells are listed below with their sizes and device counts. Magic
extracts every finger as a device, so the OTA, the bias mirrors and the big
switches are drawn in long single fingers to keep the extracted device count
near the schematic's (design failures 6.7). The comparator's extra devices
are the second fingers of its common-centroid input pair and two dummies.

| Cell | Size | MOS devices, schematic and extracted | Drawn as |
|---|---|---|---|
| `ota_fc` | 117.7 x 254.7 um | 11 and 54 | four rows in guard rings, mirrored about the centre but for the bias and supply trunks, in fingers of 40 to 60 um: input pair as an ABBA common-centroid quad with dummies, flanked by the tail halves; folding sources interdigitated ABBAABBA with dummies; PMOS cascodes; sinks interdigitated ABBA in the tail's 50 um fingers, with dummies, between the NMOS cascodes, and the compensation capacitors beside them |
| `cmfb_sc` | 22.75 x 28.8 um | 16 and 16 | switch rows mirrored about the centre, sense and refresh capacitors above them, a vss shield between p1b and the refresh plates |
| `int1` | 169.0 x 397.5 um | 70 extracted | capacitor array above the OTA, CMFB to the OTA's right, port strip along the bottom |
| `int2` | 175.0 x 439.2 um | 70 extracted | as int1, with a 4 x 4 array and six buses a side |
| `comparator` | 43.4 x 26.3 um | 33 and 37 | StrongARM input pair as D A B B A D in 4 um fingers, drains of A and B facing; latch, reset devices and buffers mirrored about the axis; SR latch, output drivers and strobe inverter continuing the two rows to the right |
| `sw1` | 101.2 x 71.6 um | 52 and 52 | p side left of the axis and n side its mirror image; clock buffers and DAC gating in one row at the bottom, each inverter's PMOS and NMOS at mirror places; a vss track between the clock band and the switch row, and another under the summing-node and top-plate tracks at the top |
| `sw2` | 150.2 x 85.6 um | 88 and 88 | as sw1, with the second DAC's gating and switches |
| `bias` | 49.6 x 78.8 um | 17 and 17 | NMOS row with the resistor block, XMNCP and the common-centroid quad XMN2A, XMN2B, XMN1, XMN2C, XMN2D, then the cascode legs and the start-up; PMOS row with XMP1, XMP2 (the diode, in the middle) and XMPCN side by side, then XMCP1, XMCP2 and the start-up pair |
| `bias1` | 61.4 x 78.8 um | 17 and 23 | as bias, with XMNCP, XMCP1 and XMCP2 in three fingers of their widths and the rest of the NMOS row moved right with the longer PMOS row |

The first integrator's array holds the 12 active 0.5 pF units in a 4 x 3
grid inside a ring of 18 dummies, which are shorted and tied to vss, and the
second's holds 16 in a 4 x 4 grid inside 20. Every group's centroid lies at
the centre of its array (rows from the top):

```
 int1               int2
 SN  FP  FN  SP     SN  FN  FP  SP
 FN  FP  FN  FP     FP  D2N D2P FN
 SP  FP  FN  SN     FN  D1P D1N FP
                    SP  FP  FN  SN
```

S is a unit of Cs, F one of Cf and D1 and D2 the units of Cd1 and Cd2, and
P and N their side. Each pattern maps onto itself when mirrored about its
vertical axis with P and N exchanged, so the p nets leave on the left and
the n nets on the right. Cd1 and Cd2 are one unit a side each, so they take
the middle four places, where each side's pair has its centroid at the
centre. Top plates are reached by metal4 stubs and metal5 tracks, bottom
plates by metal3 stubs and metal2 tracks, in the channels between the rows,
and each net has one vertical bus beside the array. In int2 one S unit of
each side stands in the other side's half, so its outer rows cross four
tracks in a channel and its channels are 3.3 um taller.

The resistor of the bias is two res_high_po_1p41 segments of 5.68 um in
series between two shorted dummy segments (design failures 6.14).
`layout/bias1.tcl` runs the script of `bias` with three fingers in each
device of the vcp leg, so the two cells differ only there. The
switch cells need no dummies: their p and n halves extract exactly alike,
the clocks reach the switch gates on metal4 from below and meet the
summing-node and top-plate nets only inside the switches, and the input
switches stand so that the input track crosses no top-plate or
summing-node wire (design failures 6.21).

The wiring capacitance of the sensitive nets is listed below (`make
extract`, `build/extracted/`). Magic also counts the metal3 to metal4
overlap inside every MIM capacitor, which the capacitor's own top plate
shields in silicon: 22 fF across each 0.5 pF unit and 51 fF across each
compensation capacitor. The figures carry it, so they err on the slow side
by that much. The p and n nets of the switch cells and the comparator agree
within 0.1 fF.

| Cell | Net | Extracted | Of which |
|---|---|---|---|
| `int1` | sump, sumn | 172.5, 174.9 fF | 92 fF to the outputs, 88 fF of it the overlap inside the four Cf units; 36 fF to vss; 22 fF to the OTA's folding node and tail |
| `int1` | outp, outn | 350.3, 342.5 fF | 154 and 152 fF to vss, 51 fF of it the overlap inside the compensation capacitor; 92 fF to the summing node; 23 fF to the folding node; 20 fF to vcp |
| `int1` | ctp, ctn | 75.1, 78.7 fF | 45 fF to the bottom plate, the overlap inside the two Cs units |
| `int1`, `int2` | cmc | 69.9 fF | 37 fF to vss, 16 fF to the sink drains (sinkp, sinkn) |
| `int2` | sump, sumn | 188.6, 190.6 fF | 92 fF to the outputs; 41 and 48 fF to vss; 1.8 and 2.0 fF to the sampling plates bsp and bsn (design failures 7.18) |
| `int2` | outp, outn | 363.2, 352.7 fF | 159 and 160 fF to vss; 92 fF to the summing node; 8.7 and 8.5 fF to bsp and bsn |
| `int2` | ctp, ctn | 150.5, 153.3 fF | 45 fF to bsp and 22 fF each to b1p and b2p, the overlap inside the four units on each top plate |
| `comparator` | xp, xn | 7.4, 7.5 fF | 1.5 fF each to tail, 0.35 fF each to eval |
| `comparator` | lp, ln | 7.3, 7.3 fF | 1.65 fF between them, 0.42 fF each to eval |
| `sw1` | ctp, sump, cbp | 23.6, 14.6, 24.9 fF | 0.02 fF from ctp to the input |
| `sw2` | ctp, sump, bsp | 26.6, 16.8, 26.3 fF | 0.02 fF from ctp to the input |
| `bias` | vbn, vbp, vcn, vcp | 52.2, 60.1, 30.8, 32.9 fF | 23 fF from vbp to vdd, 14 fF from vbn to vss |
| `bias1` | vbn, vbp, vcn, vcp | 62.8, 62.2, 32.2, 58.5 fF | 23 fF from vbp to vdd, 20 fF from vbn to vss, 17 fF from vcp to vdd |

The times of the layout steps are given below: `make layout` from
`/usr/bin/time`, the others as wall times of single-threaded checks in
signoff's reports of each cell's own configuration in the last CI run.

| Step | Time |
|---|---|
| `make layout`, eight scripts | 12 s CPU |
| DRC, KLayout deck and Magic's full rules, each configuration | 4 s (sw1) to 19 s (int2) |
| LVS, Magic and netgen, each configuration | 1 s (comparator, sw1) to 6 s (int2) |
| Extraction, capacitance only, each configuration | 1 s (comparator, sw1) to 5 s (int1, int2, bias) |

The other cells are pictured below.

![int2 layout](doc/int2_layout.png)
![comparator layout](doc/comparator_layout.png)
![sw1 layout](doc/sw1_layout.png)
![sw2 layout](doc/sw2_layout.png)
![bias layout](doc/bias_layout.png)
![bias1 layout](doc/bias1_layout.png)

## 6 Use

The make targets are listed below.

| Target | What it does |
|---|---|
| `make typ` | `modulator_dc` on transistors at tt_1v8_27c, and its figures |
| `make corners` | `ota_dc` and `modulator_dc` at every corner with the 5-sample mismatch run, recorded in `runs/corners.txt` with any misses |
| `make benches` | every other bench at every corner with the mismatch samples of its rows, recorded in `runs/benches.txt` with any misses |
| `make crossings` | each block's shortest bench at the five crossings, recorded in `runs/crossings.txt` with any misses |
| `make sine` | the whole modulator under a -6 dBFS sine for 4,096 cycles at tt_1v8_27c and ss_1v7_105c side by side, about an hour, recorded in `runs/sine.txt` with its spectrum in `doc/sine_spectrum.png` |
| `make sine-record` | the record and the spectrum plot again from the runs of the last `make sine` |
| `make leak` | `int1_leak`, the first integrator's own leak at held levels, at every corner, recorded in `runs/leak.txt` |
| `make trim CORNER=NAME` | the block fits, noise and model at one corner of the locked file, and the chosen code with the SNDR with and without it |
| `make datasheet` | `doc/datasheet.md` and its model plots, from the last whole `signoff run` of each configuration (`make test` makes them), `runs/sine.txt` and `signoff/pending`; `SIGNOFF_RUNS=DIR` reads another tree's runs |
| `make logic-flow` | the stock OpenROAD flow of the cancellation logic, and its violations and slack |
| `make layout` | draws every cell into `build/layout/`, `make draw CELL=NAME` one of them |
| `make extract` | draws them, then extracts every drawn cell into `build/extracted/` (`signoff extract`) |
| `make drawn` | the rows of every drawn cell in its own configuration at every corner, recorded in `runs/drawn.txt` |
| `make layout-plot` | the picture of each drawn cell but the OTA and CMFB in `doc/` |
| `make test` | pytest, the layout, then `signoff run` whole on each configuration in `signoff/` |
| `make logic-bench`, `make logic-reset` | the logic benches alone |

The test command is `make test`, which `.ci/run` calls after installing the
Python packages. The simulation targets draw the layout first when a script
under `layout/` is newer than its GDS. `make corners`, `make benches`,
`make drawn` and `make crossings` run `JOBS` simulations at once (4 unless
set), one thread each. Every target runs NumPy on one thread.

## 7 Tools

The project needs ngspice, Icarus Verilog, GNU make, Python 3 with NumPy,
pytest and matplotlib, Magic, netgen, KLayout with its Python module
(`$PYTHON_EXE`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` and
Yosys with its slang reader, the SKY130 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off command installed on the machine. `signoff run signoff/hokan_mash.toml` runs every bench at
every corner on the extracted cells and holds each figure to the
specification, and each drawn cell's own configuration (`signoff/int1.toml`,
`int2`, `comparator`, `sw1`, `sw2` and `bias`, which signs both bias cells)
signs it: DRC, LVS, extraction and its rows on the extraction. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

## 8 Run times

The CPU times below come from `/usr/bin/time` on whole `signoff sim` runs
of one bench at one corner, one thread each, with several such runs sharing
the machine's 8 cores, on the extractions of every drawn cell
(2026-12-23). The count is how many runs of the bench `make test` makes:
corners, mismatch samples, the cells' own configurations and the planted
faults. Where both are given, the first time is on ngspice's default sparse
solver and the second on KLU, which every configuration now selects
(`[spice] options = "klu"`). The noise bench keeps the sparse solver,
because KLU breaks `.noise`.

| Bench | Corner | CPU time, sparse and KLU | Runs in CI |
|---|---|---|---|
| `modulator_dc`, 201 cycles | tt_1v8_27c | 180 s, 130 s (ngspice alone, same figures) | 9 |
| `model_replay`, fit of 108 cycles and 240 cycles of the modulator | tt_1v8_27c | 357 s, 269 s | 4 |
| `model_sndr`, fit, noise and 262,144 model cycles | tt_1v8_27c | 208 s, 135 s | 8 |
| `powerup`, 140 cycles | tt_1v8_27c | 131 s | 4 |
| `int_loop`, three phases of both stages | tt_1v8_27c | 72 s | 4 |
| `int1_offset`, 54 cycles | tt_1v8_27c | 42 s | 9 |
| `comp_decide`, trip search and four decisions | tt_1v8_27c | 33 s, 27 s | 13 |
| `int2_step` | ss_1v7_m40c | 22 s | 4 |
| `int1_step`, 43 cycles of the modulator with two held p2 phases, tmax 0.2 ns | tt_1v8_27c | 149 s (KLU) | 8 |
| `logic_flow`, stock OpenROAD flow | | about 110 s | 1 |

The `int1_step` time was taken on the modulator with its two bias cells,
and the others before, with one bias cell for both stages, which has 23
devices fewer.

Drawing the comparators, switches, bias and second integrator left the
device count of every bench nearly as it was, because those cells are drawn
in single long fingers, and added their wiring capacitance. On the default
solver that made `int1_offset` and `comp_decide` about a third slower and
the model benches a few percent. On that solver `signoff run
signoff/hokan_mash.toml` alone took 104 CPU-minutes (`/usr/bin/time`, -j 8),
with one corner of `model_sndr` and the runs of its model fault stopped
early, against about 106 for the whole of CI before.

`.ci/run` on a clean clone, with an empty HOME, took 22 min 21 s on 8
cores and 123.1 CPU-minutes (`/usr/bin/time`, 2026-12-23). Of the elapsed
time, the spec check of `signoff/hokan_mash.toml` took 788 s and its two
planted faults 245 s, and the six configurations of the drawn cells about
6 minutes together. The whole modulator in `int1_step` and the two bias
cells in every modulator bench and in `bias_start` added about 18
CPU-minutes to the 104.6 of the last run on one shared bias cell. A second
clean-clone run, on the final commit, gave the same figures in every row
and took 24 min 45 s and 133.3 CPU-minutes, the checks running slower on
the shared machine. The run is 3 to 13 CPU-minutes over the aim of 120. On
a machine of 2 cores it needs about 65 to 70 minutes.

## 9 Departures from the plan

The architecture's ports and budgets are followed except as listed here.

| Item | Plan | Design | Reason |
|---|---|---|---|
| `cmfb_sc` ports | p1b, p2b inputs | made inside from p1, p2 | each transmission gate gets its complementary phase locally |
| `comparator` clock | inverted p2d | p2d, inverted inside the cell | the strobe inverter sits beside the latch it drives |
| Integrator feedback factor | 0.62 in p2, 0.9 in hold | about 0.5 and 0.69 | the 200 um2 input pair, sized for offset, adds about 0.9 pF to each summing node |
| OTA load | about 1 pF a side | 1.06 pF compensation added | phase margin of the hold and gap loops and of the p2 loop at the fast corner, with about 0.1 pF of extracted wiring on each output |
| Fit of the second integrator | d from an ideal loop, as for the first | closes its own loop through its comparator | a slip in its gain ratio would take v2 out of range within a few cycles (design failures 7.5) |
| Fit record | not given | 108 cycles, 24 of them warm-up | about 2 minutes of CPU a fit, and CI fits every corner twice and three times under the model's fault |
| First-stage DAC gain | one gain for input and DAC | a gain of its own, as the second stage has | the DAC's gain runs 0.11% above the input's at ff_1v9_m40c (design failures 7.14) |
| Replay input | the input | the input on the sampling capacitors' bottom plates | the plates lag the source through its resistance (design failures 7.10) |
| Bias | one cell for both integrators | bias1 for the first, with three times the vcp leg, and bias for the second | the step of each OTA moved the shared cascode bias and slowed the first integrator's settling to the 40 ns limit, and a vcp of its own needs the stronger leg to hold the first output's common mode at the end of p2 (design failures 8.1) |
| Replay budget | offset 50 uV, gain 1% and pole 1e-4 spend 2.8, 2.7 and 1.5 mV | on the replay record at ss_1v7_m40c they move it by 2.9, 4.9 and 0.9 mV rms | the shares add to 8.7 mV against 8 mV, so the fit is held to them as standard errors, which run far below them |

## 10 Status

What is not built or not met yet is listed, with its best figure, in
`signoff/pending`, which CI prints. It lists nothing: every configuration
ends SIGNOFF PASS, and every analog leaf cell is drawn, extracted and signed
by its own configuration, bias1 by that of bias. Not run in CI: the crossings, the sine records and
the leak probe, which are make targets with their records under `runs/`.
Not run at all: the crossings under mismatch, and the sine records at the
other two corners. The noise in the model is an estimate from static-phase
`.noise` runs, and the transistor records hold no thermal noise, because
ngspice's transient devices are silent. The first integrator's settling
in the running modulator is met with 0.7 ns to spare at ss_1v7_m40c. The
second integrator's settling row is met with 0.15 ns to spare there, where
its step is limited by the OTA's slew current at the cold corner's bias.
`int2_step` runs that integrator on a bias cell of its own, as in the
modulator, but not inside the running modulator.
