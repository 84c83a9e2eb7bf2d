# Guarel

Guarel is a power-gated, second-order bandpass delta-sigma modulator hard
macro for IHP SG13G2. It digitises a 156.25 kHz channel centred at 5 MHz,
sampled at 20 MHz (OSR 64), into a 1-bit stream for the IF receive path of a
low-rate radio. Its loop filter is a fully differential RAM-type pseudo-2-path
switched-capacitor resonator built around one shared OTA, so that the noise
transfer function is 1 + z^-2 and its notch sits at exactly fs/4.

## 1. Block diagram

```
              VREFP VREFN                 IREF   PD
                  |   |                     |     |
                +-v---v-----+            +--v-----v--+
                |  dac      |<-- DIN ----|  bias     |-- VBP VBPC VBNC VBNS VBN
                | register, |            | VCMO VCMI |
                | 1-bit CDAC|            +-----------+
                +-----+-----+
  INP ---+            |  SUMP/SUMN
         |   +--------v----------------------------+      +------------+
  INN ---+-->| Ci -> ota (folded cascode, SC CMFB) |----->| comparator |-- DIN
             | CF, storage pairs A and B           | OUTP | StrongARM  |
             +-------------------^-----------------+ OUTN +---^--^-----+
                                 | P1 P2 P1E P2E A1 A2 B1 B2  |  | P1B
  CLK --------------------> phases (non-overlapping four-phase) -+
  EN  ---> sequencer (SystemVerilog) ---> PD, RST, VALID      |
                                     ---> DITH (PRBS31) ------+  DOUT = register
```

Samples alternate between path A (even n) and path B (odd n). During phi1 of
a path, CF takes the charge of Ci (the input), of the DAC capacitor and of
that path's storage pair read crosswise; during phi2 all of CF's charge moves
into the same storage pair, read straight. The comparator decides as phi1
ends, and the DAC register captures the decision on the next phi1 edge and
drives DOUT. A PRBS31 bit from the sequencer shifts the comparator's trip
point by about 4% of the peak loop state either way, which breaks up the
patterns that each path, a first-order loop of its own, would settle into.

## 2. Results

Every figure below comes from one run of `.ci/run` in a fresh clone with an
empty HOME, on the commit "Model runner takes the dither scale from the
model's own peak state" (the last run of section 2.1), which gave the same
figures as the run on "Co-simulated dither leaves the wrapper 22 ns after the
edge". Its `signoff run
signoff/guarel.toml` simulates the drawn OTA from its extraction
(capacitance only, fingers merged) and every other block from its schematic
with estimated wire loads. The model rows use the behavioural model
(`model/`) with parameters from block benches that the same run makes at the
same corner, or in the same mismatch sample, through the extracted OTA. The
worst value is the one over the five corners, or over the 60 mismatch
samples (30 each at ss_cold and ss_hot). Both configurations ended SIGNOFF PASS, with the three planted faults of
`signoff/guarel.toml` and the layout fault of `signoff/ota.toml` caught.

| Row | Figure | Limit | Worst value | Source | Status |
|---|---|---|---|---|---|
| tone_typical | modulator.tone_error_db | -1 to 1 dB at tt | -0.052 dB | transistors, extracted OTA | met |
| tone | modulator.tone_error_db | -1.5 to 1.5 dB | -0.126 dB (ss_cold) | transistors, extracted OTA | met |
| wakeup_time | modulator.valid_us | at most 2 us | 1.475 us | transistors, extracted OTA | met |
| wakeup_settling | modulator.settle_error_mv | at most 10 mV | 2.48 mV (ss_cold) | transistors, extracted OTA | met |
| power | modulator.power_mw | at most 1.3 mW at tt | 0.495 mW | transistors, extracted OTA | met |
| settling | integrator.settle_ns | at most 20 ns | 18.77 ns (ss_cold) | transistors, extracted OTA | met |
| phase_margin | loop.pm_deg | at least 60 deg | 73.4 deg (ss_cold) | transistors, extracted OTA | met |
| cm_phase_margin | loop.cm_pm_deg | at least 45 deg | 90.6 deg (tt) | transistors, extracted OTA | met |
| powerdown_current | powerdown.idda_ua | at most 1 uA | 0.447 uA (ff_hot) | transistors, extracted OTA | met |
| sndr | model.sndr_db | at least 46 dB | 46.94 dB (ss_hot) | model | met |
| agreement | agreement.tone_delta_db | -1 to 1 dB at tt | 0.047 dB | model and transistors | met |
| path_gain | mismatch.path_gain_pct | at most 0.3% | 0.027% (ss_cold, sample 28) | transistors, extracted OTA | met |
| mismatch_sndr | mismatch.sndr_db | at least 46 dB | 46.54 dB (ss_cold, sample 23) | model | met |
| mismatch_swing | mismatch.swing_margin_mv | at least 0 mV | 157.6 mV (ss_hot, sample 28) | model | met |
| logic_bench | logic.failures | 0 | 0 | Icarus | met |
| logic_reset | logic.unknown_outputs | 0 | 0 | Icarus | met |
| flow_setup | flow.setup_slack_ns | at least 0 ns | 38.34 ns | OpenROAD, slow and fast | met |
| flow_hold | flow.hold_slack_ns | at least 0 ns | 0.105 ns | OpenROAD, slow and fast | met |
| flow_routing | flow.route_violations | 0 | 0 | OpenROAD | met |

The stretch rows gate nothing. `sndr_stretch` (48 dB) is missed at every
corner, with 46.94 dB (ss_hot) at worst, and `image_stretch` (-66 dBFS) is met with
-73.4 dBFS (ss_cold, sample 16) at worst. The model's noise is an estimate from `.noise`
(section 8 of the datasheet), and offsets are untrimmed.

The project's own rows for the block budgets came from the same run.

| Row | Figure | Limit | Worst value | Status |
|---|---|---|---|---|
| loop_bias | loop.cm_error_mv | at most 10 mV | 2.72 mV | met |
| ota_gain | ota_dc.gain_db | at least 60 dB | 61.9 dB | met |
| ota_swing | ota_dc.swing_mv | at least 500 mV | 546 mV | met |
| decision | comparator.decision_ns | at most 3 ns | 2.69 ns | met |
| phase_gap | phases.gap_min_ns | at least 0.4 ns | 0.506 ns | met |
| phase_gap_max | phases.gap_max_ns | at most 1.5 ns | 1.35 ns | met |

The benches print further figures without a row, among them the transfer
phase (`integrator.settle2_ns`, `loop.pm2_deg`), the model's inputs
(`model.gain_a`, `gain_b`, `cross_pct`, `k`, `offset_mv`, `dither_mv`,
`noise_uv`, `ota_swing_mv`), its median SNDR and its SNDR for a tone at
exactly 5 MHz (`sndr_5mhz_db`), the early-phase lead
(`phases.early_lead_min_ns`, `early_lead_max_ns`, pending) and the
saturation margins of the OTA (`ota_op`). Benches without a row (`cmfb`,
`ota_op`, `noise`, `offset`) run only under `signoff sim`; `noise` and
`offset` also run inside the model's benches. The datasheet
(`doc/datasheet.rst`) gathers the figures by parameter, and `doc/sweeps.rst`
records the model's sweeps (`make sweeps`).

### 2.1 Simulation cost

The benches simulate the drawn OTA from its capacitance-only extraction, with
the fingers of each device merged into one (`make pex`, which runs
`scripts/merge_fingers.py` on Magic's netlist). Magic writes one device a
finger, 253 for the OTA against 40 in its schematic, and every bench that
holds the OTA would run about half again as long. The whole-circuit and
power-down runs use reltol 1e-3, which halved the time points of the typical
whole-circuit run (95,189 to 46,775, 552 s to 269 s of transient CPU time on
the netlist of the former OTA) and moved its tone error by 0.003 dB.

`.ci/run` prints its CPU total (user and sys of everything it ran) and its
wall time at the end. The table below gives the runs in a fresh clone with an
empty HOME on this machine (8 cores).

| Commit | CPU total | Wall |
|---|---|---|
| "Early-phase lead trial recorded" (mismatch at a 1 ns step limit) | 8,649 s | 1,265 s |
| "Mismatch run at trtol 14 beside its 1 ns step limit" | 7,019 s | 955 s |
| "Phase generator: early lead from a poly resistor" (failed, reverted) | 7,844 s | 1,026 s |
| "Trial phase generator taken out" (circuits before the model and dither) | 7,954 s | 1,037 s |
| "Pending list after the model, dither and leak work" (failed, see below) | 8,837 s | 1,343 s |
| "Co-simulated dither leaves the wrapper 22 ns after the edge" | 9,268 s | 1,409 s |
| "Model runner takes the dither scale from the model's own peak state" (present) | 8,017 s | 1,232 s |

In the second run the 60 mismatch runs took about 4,400 s and the five
whole-circuit runs about 2,000 s, from the times of their run folders. The
third run failed at tt in the whole-circuit and power-down runs with a trial
phase generator, which was then taken out again (Design failures, section 15).
The second and fourth runs simulated the same netlists and benches and gave
the same figures, yet their totals differ by 13%.

The model brought the mismatch bench to about 81 to 87 s a sample (the
round trip of both paths about 60 s, the comparator trip points at both
dither levels 11 s, the noise 4 s, the OTA 3 s and the model 2 s), the
model bench at five corners, the agreement bench with its own whole-circuit
run at tt, the planted fault of the model (the model bench at five corners
again), the logic bench and the stock flow of the sequencer (about 70 s).
The fifth run stopped at ss_cold in the whole-circuit run and at ss_hot in
the power-down run with a time reversal in the co-simulated sequencer
(Design failures, section 19). The last two runs simulated the same netlists
and gave the same figures; their totals, 9,268 s and 8,017 s, are under the
10,000 s that keeps a 2-core machine inside the 120 minutes of CI, about 77
minutes of simulation on two cores at the larger.

## 3. Use

Two commands do all of the set-up (Python packages, the compiled sequencer).

| Command | What it does |
|---|---|
| `make modulator` | runs the whole macro on transistors at the typical corner and prints its figures |
| `make check` | runs the tests, draws and extracts the OTA, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make check` is what continuous integration runs (`.ci/run`). `make layout`
draws the OTA (`build/gds/ota.gds`), `make pex` extracts it, and
`make crossings` runs the block benches at the crossings of the supply,
temperature and passive ranges (`doc/crossings.rst`). `make
mismatch-settling` runs the integrator's settling and the cascode
amplifiers' headroom over the 30 mismatch samples at ss_cold
(`records/mismatch.toml`). The fourth-order cascade exists in the model
only; `signoff sim signoff/guarel.toml model4 --corner C` prints its
figures at a corner (`doc/fourth_order.rst`). Two records are too
long for CI and have their own targets. `make sweeps` runs the model bench at
each corner and then the model's sweeps of input level, tone frequency and
path mismatch with those parameters, and writes `doc/sweeps.rst`. `make
plots` draws the datasheet's curves into `doc/plots/` from the sweeps and
from the `spec/values.csv` of the last `signoff run signoff/guarel.toml`.

## 4. Sign-off

The project needs the machine's `signoff` command (read `signoff help`),
`ngspice`, Icarus Verilog, Magic, netgen, KLayout's Python module and the IHP
SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/guarel.toml` runs every
bench at the corners of the locked limits and holds each figure to the
specification. `signoff run signoff/ota.toml` checks the drawn OTA (zero DRC
errors, an LVS match, its capacitance extraction) and holds the integrating
phase margin of the extracted OTA to 60 degrees at every corner. Only a last
line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is
a row of `signoff/pending`.

### 4.1 Drawn OTA

The OTA and its CMFB are drawn by `layout/ota.py` (picture in
`doc/ota_layout.png`, made by `layout/plot_ota.py`): the input pair
common-centroid over two rows with dummies, the sinks, top sources and
cascodes interdigitated, the four CMFB capacitors equal and mirrored, and the
two halves mirror-symmetric inside well and substrate tie rings. The run
`signoff run signoff/ota.toml` on the committed tree gave SIGNOFF PASS: no DRC
error, 44 devices and 17 ports matched, 18,769 um2, 947 fF of wiring, a least
phase margin of 73.6 degrees on the extracted OTA, and the planted layout
fault (drains of MICN on the wrong fold node) caught by LVS.

## 5. Files

| Path | Contents |
|---|---|
| `circuits/` | one block a file: `tgate`, `ota`, `bias`, `comparator`, `dac`, `phases`, `resonator`, `guarel` |
| `layout/` | the OTA's klayout.db layout script, its picture generator and its extraction configuration |
| `crossings/` | the configuration of the crossing corners, outside CI |
| `records/` | the configuration of the settling and headroom run over mismatch, outside CI |
| `rtl/` | wake-up sequencer with its PRBS31 dither, its co-simulation wrapper, and its testbench and reset test |
| `benches/` | ngspice decks, one for each bench of `signoff/guarel.toml` |
| `model/` | the loop's difference equations with one or two resonators and their non-idealities, the SNDR and image method, the cascade's figures, and the sweeps |
| `scripts/` | measurements on bench waveforms (tone, wake-up, settling, path gains, common-mode kick), the model's block runs (`model_bench.py`), the cascode loops' break (`cascode_loop.py`), the sequencer's logic bench and flow runners, the sweep record and datasheet plots, and the finger merge of the extraction |
| `flow/` | the stock OpenROAD flow's configuration of the sequencer |
| `tests/` | tests of the scripts |
| `doc/` | datasheet with its plots, design review, design failures, crossings, the sweep record, the design note of the fourth-order mode and the OTA layout picture |
| `signoff/` | sign-off configurations of the macro and of the drawn OTA, the locked limits and the pending list |
| `tests/faults/` | planted faults, each a patch that the sign-off run applies to a copy |
