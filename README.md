# Guarel

Guarel is a power-gated, second-order bandpass delta-sigma modulator hard
macro for IHP SG13G2. It digitises a 156.25 kHz channel centred at 5 MHz,
sampled at 20 MHz (OSR 64), into a 1-bit stream for the IF receive path of a
low-rate radio. Its loop filter is a fully differential RAM-type pseudo-2-path
switched-capacitor resonator built around one shared OTA, so that the noise
transfer function is 1 + z^-2 and its notch sits at exactly fs/4. With pin
M4 high, a second resonator of the same cell follows the first, so that the
noise transfer function becomes (1 + z^-2)^2 (the fourth-order mode).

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

In the fourth-order mode resonator 2 samples resonator 1's output while
resonator 1 integrates and integrates in phi2; a second comparator decides
on it as phi2 ends, and both DAC registers capture that decision on the next
phi2 edge. Resonator 2 has its own phase generator and its OTA its own bias
switches, and PD2 from the sequencer holds them off in the second-order mode.
The sequencer takes M4 only while the macro is powered down, and a change of
M4 while it runs restarts the wake-up.

## 2. Results

Every figure below comes from one run of `.ci/run` in a fresh clone with an
empty HOME, on the commit "Co-simulated valid leaves 22 ns after the edge, as
rst and the dither do" (section 2.1). Its `signoff run signoff/guarel.toml`
simulates the drawn OTA from its extraction (capacitance only, fingers
merged) and every other block from its schematic with estimated wire loads.
The model rows use the behavioural model (`model/`) with parameters from
block benches that the same run makes at the same corner, or in the same
mismatch sample, through the extracted OTA. The worst value is the one over
the five corners, or over the 60 mismatch samples (30 each at ss_cold and
ss_hot). The model's SNDR is the least over every odd bin of the band (bins
16129 to 16639, 256 coherent tones at -6 dBFS), with 3 seeds at a corner and
one in a mismatch sample. That run ended SIGNOFF FAIL on two faults of the
project, both fixed since. The power-down run at ss_cold stopped with a time
step too small and gave no value (Design failures, section 32); the bench now
runs at abstol 0.1 nA, and the power-down rows below come from `signoff sim
signoff/guarel.toml powerdown` at the five corners, and at ff_hot with M4
high, on the commit "Power-down bench at abstol 0.1 nA, past comparator 1's
zero-input decision at ss_cold", whose circuits are those of the CI run. And
the planted fault `cf_reset_switch_size` was not caught, because the model
bench stopped on the cascade's dynamic range of the broken loop and left the
leak row without a value. The model bench now prints the second-order
figures whatever the cascade does: `signoff sim signoff/guarel.toml model
--corner ss_cold` on a copy with the fault's patch applied read a leak of
42.7% against the row's 0.7%. Every other failed row is a row of
`signoff/pending`. `signoff/ota.toml` ended SIGNOFF PASS with its
layout fault caught. Only SIGNOFF PASS is signed off. The next CI run, on "Documents on
the present circuits: datasheet section 4 from the last CI run and the
power-down runs, ...", with both fixes, gave the same figures, read
0.011 uA of power-down current at ss_cold, caught all four planted faults,
and ended SIGNOFF OPEN for `signoff/guarel.toml` (every failed row pending)
and SIGNOFF PASS for `signoff/ota.toml`; its `.ci/run` exited 0.

| Row | Figure | Limit | Worst value | Source | Status |
|---|---|---|---|---|---|
| tone_typical | modulator.tone_error_db | -1 to 1 dB at tt | -0.046 dB | transistors, extracted OTA | met |
| tone | modulator.tone_error_db | -1.5 to 1.5 dB | -0.069 dB (ss_hot) | transistors, extracted OTA | met |
| wakeup_time | modulator.valid_us | at most 2 us | 1.497 us (VALID read 22 ns after its edge) | transistors, extracted OTA | met |
| wakeup_settling | modulator.settle_error_mv | at most 10 mV | 1.51 mV (ss_cold) | transistors, extracted OTA | met |
| power | modulator.power_mw | at most 1.3 mW at tt | 0.553 mW | transistors, extracted OTA | met |
| settling | integrator.settle_ns | at most 20 ns | 13.37 ns (ss_hot) | transistors, extracted OTA | met |
| phase_margin | loop.pm_deg | at least 60 deg | 70.0 deg (ss_cold) | transistors, extracted OTA | met |
| cm_phase_margin | loop.cm_pm_deg | at least 45 deg | 95.2 deg (tt) | transistors, extracted OTA | met |
| powerdown_current | powerdown.idda_ua | at most 1 uA | 0.834 uA (ff_hot; 0.011 uA at ss_cold, `signoff sim`) | transistors, extracted OTA | met |
| sndr | model.sndr_db | at least 46 dB | 44.59 dB (ff_cold) | model | missed, pending |
| agreement | agreement.tone_delta_db | -1 to 1 dB at tt | 0.051 dB | model and transistors | met |
| path_gain | mismatch.path_gain_pct | at most 0.3% | 0.032% (ss_cold, sample 12) | transistors, extracted OTA | met |
| mismatch_sndr | mismatch.sndr_db | at least 46 dB | 44.26 dB (ss_cold, sample 19) | model | missed, pending |
| mismatch_swing | mismatch.swing_margin_mv | at least 0 mV | 216.9 mV (ss_hot, sample 4) | model | met |
| logic_bench | logic.failures | 0 | 0 | Icarus | met |
| logic_reset | logic.unknown_outputs | 0 | 0 | Icarus | met |
| flow_setup | flow.setup_slack_ns | at least 0 ns | 13.74 ns | OpenROAD, slow and fast | met |
| flow_hold | flow.hold_slack_ns | at least 0 ns | 0.109 ns | OpenROAD, slow and fast | met |
| flow_routing | flow.route_violations | 0 | 0 | OpenROAD | met |

The rows `sndr` and `mismatch_sndr` were met on 20 chosen tones (46.94 and
46.54 dB); over every odd bin of the band they are not. The ideal equations
of this loop give 43.23 dB over the band and the 1-bit error taken as white
44.75 dB, and three recorded attempts on the comparator dither reached
45.48 dB at best (Design failures, section 20), so both rows stay pending with
their best figures. 40 of the 60 mismatch samples read under 46 dB (44.26 to
46.90 dB). The least over the band is the extreme of 768 runs and moves with
the seeds: the model on this run's parameters with the bench's seeds (1 to
3) and three other sets of three (4 to 12) gave 44.68 to 45.38 dB at tt, 44.74
to 45.61 at ss_hot, 45.38 to 45.84 at ss_cold, 44.88 to 45.92 at ff_hot and
44.59 to 45.66 at ff_cold, while the median over the band stayed within
0.05 dB. The fourth-order mode is the remedy, on transistors in the
fourth-order rows below; its own SNDR rows are missed too.

The stretch rows gate nothing. `sndr_stretch` (48 dB) is missed at every
corner, with 44.59 dB (ff_cold) at worst, and `image_stretch` (-66 dBFS) is
missed in every mismatch sample, with -51.55 dBFS (ss_hot, sample 4) at worst.
The path image is now the loudest over the band's runs, and the worst tones
carry a spur of the loop's own pattern on their image bin even with matched
paths. The model's noise is an estimate from `.noise` (section 8 of the
datasheet), and offsets are untrimmed.

The project's own rows for the block budgets came from the same run.

| Row | Figure | Limit | Worst value | Status |
|---|---|---|---|---|
| loop_bias | loop.cm_error_mv | at most 10 mV | 3.17 mV (ff_hot) | met |
| ota_gain | ota_dc.gain_db | at least 60 dB | 61.7 dB (ff_hot) | met |
| ota_swing | ota_dc.swing_mv | at least 500 mV | 545 mV (ss_hot) | met |
| round_trip_leak | model.leak_pct | at most 0.7% at ss_hot and ss_cold | 0.574% (ss_hot) | met |
| cascode_margin | cascode.pm_deg | at least 60 deg | 66.2 deg (ss_cold) | met |
| decision | comparator.decision_ns | at most 3 ns | 2.69 ns (ss_cold) | met |
| phase_gap | phases.gap_min_ns | at least 0.4 ns | 0.469 ns (ff_cold) | met |
| phase_gap_max | phases.gap_max_ns | at most 1.5 ns | 1.40 ns (ss_cold) | met |

The fourth-order mode's rows, the project's own, came from the same run,
but for the fast corners of its whole-circuit rows, which CI leaves out for
its CPU budget (pending `modulator4_fast`): those are the two runs of `make
modulator4-fast` on the same commit, made side by side with the CI run.

| Row | Figure | Limit | Worst value | Source | Status |
|---|---|---|---|---|---|
| sndr4 | model.cascade_sndr_db | at least 62 dB | 58.67 dB (ss_cold) | model | missed, pending |
| dynamic_range4 | model.cascade_dynamic_range_db | at least 66 dB | 64.51 dB (ss_cold) | model | missed, pending |
| swing4 | model.cascade_swing_margin_mv | at least 0 mV | 71.8 mV (ss_hot) | model | met |
| overload4 | model.cascade_overload_recovery_samples | at most 500 | 17 (ff_hot) | model | met |
| stable4 | model.cascade_unstable | 0 | 0 | model | met |
| tone4_typical | agreement.transistor_tone_error_db at M4 high | -1 to 1 dB at tt | -0.011 dB | transistors, extracted OTA | met |
| tone4 | modulator.tone_error_db at M4 high | -1.5 to 1.5 dB | -0.029 dB (ss_hot) | transistors, extracted OTA | met |
| (make modulator4-fast) | modulator.tone_error_db at M4 high | -1.5 to 1.5 dB | -0.027 dB (ff_hot), -0.009 dB (ff_cold) | transistors, extracted OTA | met, outside CI |
| agreement4 | agreement.tone_delta_db at M4 high | -1 to 1 dB at tt | -0.017 dB | model and transistors | met |
| power4 | agreement.power_mw at M4 high | at most 1.3 mW at tt | 1.058 mW | transistors, extracted OTA | met |
| power2_mode | modulator.power_mw | at most 0.580 mW at tt | 0.553 mW | transistors, extracted OTA | met |
| wakeup4_time, wakeup4_time_slow | valid_us at M4 high | at most 2 us | 1.497 us (also 1.497 at ff_hot and ff_cold) | transistors, extracted OTA | met |
| wakeup4_settling, wakeup4_settling_slow | settle_error_mv at M4 high | at most 10 mV | 2.22 mV (ss_cold) (3.32 mV at ff_cold) | transistors, extracted OTA | met |
| settling4 | integrator.settle_ns at M4 high | at most 20 ns | 16.22 ns (ss_hot) | transistors, extracted OTA | met |
| phase_margin4 | loop.pm_deg at M4 high | at least 60 deg | 72.9 deg (ss_cold) | transistors, extracted OTA | met |
| ota2_phase_margin | loop.pm_deg at stage 2 | at least 60 deg | 70.2 deg (ss_cold) | transistors, extracted OTA | met |
| powerdown4 | powerdown.idda_ua at M4 high | at most 1 uA at ff_hot | 0.870 uA (CI and `signoff sim`) | transistors, extracted OTA | met |
| link_gain | cascade_step.link_gain | 0.45 to 0.55 | 0.496 to 0.505 | transistors, extracted OTA | met |
| dac2_gain | cascade_step.dac2_gain | 0.9 to 1.1 | 0.998 to 1.000 | transistors, extracted OTA | met |

The power limit of the second-order mode is the 5% that the mode may add to
the 0.552 mW of the macro without resonator 2, measured with ``signoff sim``
at tt on the commit "CF output switches as tgates with their well port on the
output, the same devices". The DC-step bench printed a cascade sign of +1 at
every corner, and the planted fault with resonator 2's input link crossed
read a link gain of -0.501 at tt in its own run, and the fault run of CI caught it. ``make overload4-burst`` on the same commit, after
64 samples at 0 dBFS in the fourth-order mode at tt, found both states back
within 10% of their later -6 dBFS peaks after 31 samples. With the mode,
resonator 1 runs at k1 = 1/3 in both modes, and the second-order model's
least SNDR over the band moved to 44.59 to 45.57 dB (row `sndr`, pending as
before).

The cascode loops are broken at each cascode gate in the integrating phase
(`benches/cascode.sp`); their unity-gain frequency is 135 to 194 MHz against
the main loop's closed-loop bandwidth of 116 to 187 MHz. The leak row holds
the loss that the OTA's 60 dB was budgeted for at the slow corners; over the
mismatch samples the loss reaches 0.605% (ss_hot, sample 7), which no row
holds. The planted fault with undersized CF reset switches is caught by that
row, since `sndr` already misses without it.

The benches print further figures without a row, among them the transfer
phase (`integrator.settle2_ns`, `loop.pm2_deg`), the model's inputs
(`model.gain_a`, `gain_b`, `leak_pct`, `cross_pct`, `k`, `offset_mv`,
`dither_mv`, `noise_uv`, `ota_swing_mv`), its median SNDR, the tone at
exactly 5 MHz (`sndr_5mhz_db`), the image's median, the current of each
power-down phase (`powerdown.idda_a1_ua` and so on), the early-phase lead
(`phases.early_lead_min_ns`, `early_lead_max_ns`, pending) and the
saturation margins of the OTA (`ota_op`). Benches without a row (`cmfb`,
`ota_op`, `noise`, `offset`, `model4`) run only under `signoff sim`; `noise`
and `offset` also run inside the model's benches. The datasheet
(`doc/datasheet.rst`) gathers the figures by parameter, `doc/sweeps.rst`
records the model's sweeps (`make sweeps`), and `doc/fourth_order.rst` the
cascade's model.

`make mismatch-settling` (outside CI) ran the integrator and `ota_op` over the
30 mismatch samples at ss_cold on the circuits of the commit "CF output
switches in their own well on the output". Settling took 14.26 to 17.15 ns
(worst sample 21), and the cascode amplifiers kept at least 83.2 mV of
Vds - Vdsat (sample 27) with 22.5 to 22.9 dB of gain.

### 2.1 Simulation cost

The run on "Co-simulated valid leaves 22 ns after the edge, as rst and the
dither do", the first with the fourth-order mode, took 23,265 s of CPU and
4,085 s of wall time on 8 cores, about twice the 12,000 s and the 30 minutes
that keep a 2-core machine inside CI's 120 minutes (pending `ci_cpu`). The next run, with the power-down
bench's fix, took 20,940 s and 3,332 s.
Resonator 2, its phase generator and comparator 2 are in the macro in both
modes, so each whole-circuit run carries twice the devices. The run folders'
"Transient analysis time" of 1,730 to 1,840 s in the second-order mode is
elapsed time under CI's load, not CPU: eight 2 us runs side by side printed
137 s against 123 s of user CPU and 139 s of wall. Run by hand beside up to
four others, the whole-circuit run took 936 s of CPU at tt in the
second-order mode and 1,059 s at ss_cold in the fourth (`/usr/bin/time` on
the CI run's folders), so CI's nine whole-circuit runs take about 9,000 s
alone. The settings tried to cut it are in Design failures, section 31. Two
runs of `make modulator4-fast` and one of `make overload4-burst` ran beside
that CI run.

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
| "Model runner takes the dither scale from the model's own peak state" | 8,017 s | 1,232 s |
| "Mismatch record runs both benches before failing" (whole-band model, cascode loops, power-down phases) | 12,441 s | 2,035 s |
| "Results of the whole-band model, the cascode loops and the power-down phases in README and datasheet" | 10,255 s | 1,383 s |
| "Spectrum checks of the band records and of the short tone record share their bin and row checks" | 9,912 s | 1,338 s |
| "README and pending list record the CPU of the last two CI runs; the early lead's cost says which generator it was measured on" | 8,908 s | 1,213 s |
| "CF output switches in their own well on the output" (another machine from here on) | 12,721 s | 1,709 s |
| "Mismatch path deck at reltol 3e-4 and offset deck at a 1 ns step, for CI's CPU budget" (failed, see below) | 9,516 s | 1,273 s |
| "Offset deck back to its 0.2 ns step limit" | 10,780 s | 1,434 s |
| "README, datasheet and pending list name the last CI run; settling, leak and cascode figures of the new CF output switches" | 9,780 s | 1,317 s |
| "Co-simulated valid leaves 22 ns after the edge, as rst and the dither do" (fourth-order mode; failed, see section 2) | 23,265 s | 4,085 s |
| "Documents on the present circuits: datasheet section 4 from the last CI run and the power-down runs, ..." | 20,940 s | 3,332 s |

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

The run on "Mismatch record runs both benches before failing" took 12,441 s
and 34 minutes, over both the 10,000 s of the plan and the 30 minutes of
wall time. From the times of its run folders, the 60 mismatch runs took
about 6,800 s (113 s a sample, of which the round trip of both paths 77 s and
the model over the whole band 4 s), the five whole-circuit runs 2,230 s, the
power-down runs from four phases 725 s, the model bench 550 s, the agreement
bench 545 s and the integrator 500 s. The same mismatch sample took 90 s of
CPU on the circuits of "README, datasheet and pending list name the last CI
run" and 92 s on the present ones when four runs shared the machine, so most
of the growth against the earlier runs comes from the machine under a full
load, not from the circuits. Two cuts followed: the power-down bench averages
0.6 to 1.0 us after enable falls instead of 1.0 to 1.4 us, and the leak row
that catches the planted CF fault runs at the two slow corners, where the
plan budgets the leak. The tests now run beside the sign-off runs. A later
reset release in the mismatch deck (775 ns instead of 1025 ns) saved 5% of
its time and moved the path difference of four ss_cold samples by up to
0.036%, and a 2 ns step limit saved nothing, so neither was taken.

The run on "Results of the whole-band model, the cascode loops and the
power-down phases in README and datasheet" took 10,255 s and 23 minutes. Its
mismatch runs took about 5,600 s, the whole-circuit runs 2,030 s and the
power-down runs 670 s, from the times of their run folders, and its planted
faults 96 s of wall time instead of 363 s. It gave the figures of the run
before it, but for the power-down current and the leak row, which now runs
at two corners. The total is within the 12,000 s and 30 minutes that keep a
2-core machine inside CI's 120 minutes, but 2.5% over the 10,000 s that the
plan gives the second-order macro (pending `ci_cpu`). The next run, on the
same netlists and benches with a change to the spectrum code's input checks
only, gave the same figures in 9,912 s and 22 minutes, so the 10,000 s is met
in one of two runs and holds no margin. The run after it, on the same
circuits, took 8,908 s.

The last three runs were made on another machine of the same kind, after a
restart. The run on "CF output switches in their own well on the output"
took 12,721 s, over the 12,000 s, although its circuits cost the same as the
former ones: the integrator at ss_cold took 82.3 s of CPU alone on the former
circuits and 83.4 s on the new, and 117 s inside CI, and every bench grew by
a third to a half under the full load (Design failures, section 25). The
mismatch path deck now runs at reltol 3e-4, which moved the path difference
by up to 0.011% in the four samples compared and took 10 to 19% off its CPU.
A 1 ns step limit in the offset deck ran clean in four samples but stopped
with "timestep too small" in ss_cold sample 18 of the next CI run, which
failed, and was taken back. The last run, with the offset deck at its
0.2 ns limit, took 10,780 s and 24 minutes: within the 12,000 s and 30
minutes that keep a 2-core machine inside CI's 120 minutes, 8% over the
10,000 s of the plan (pending `ci_cpu`). Its figures are those of section 2.
The next run, on a commit that changed documents only, gave the same figures
in 9,780 s and 22 minutes, so the 10,000 s is met in one of the two runs on
this machine, without margin.

## 3. Use

Two commands do all of the set-up (Python packages, the compiled sequencer).

| Command | What it does |
|---|---|
| `make modulator` | runs the whole macro on transistors at the typical corner and prints its figures |
| `make check` | draws and extracts the OTA, runs the tests beside `signoff run` on every configuration in `signoff/`, then prints the tests' report and `signoff/pending` |

`make check` is what continuous integration runs (`.ci/run`). `make layout`
draws the OTA (`build/gds/ota.gds`), `make pex` extracts it, and
`make crossings` runs the block benches at the crossings of the supply,
temperature and passive ranges (`doc/crossings.rst`). `make
mismatch-settling` runs the integrator's settling and the cascode
amplifiers' headroom over the 30 mismatch samples at ss_cold
(`records/mismatch.toml`). `make modulator4-fast` runs the whole circuit in
the fourth-order mode at ff_hot and ff_cold, which CI leaves out, `make
overload4-burst` runs the mode's overload burst on transistors at tt, and
`make mode-plots` draws the mode's spectrum and SNDR against level from a
`model4` run at tt; `signoff sim signoff/guarel.toml model4 --corner C`
prints the cascade's model figures alone (`doc/fourth_order.rst`). Two
records are too long for CI and have their own targets. `make sweeps` runs the model bench at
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
two halves mirror-symmetric inside well and substrate tie rings. The tail
of 200 uA (80 fingers), the 15 sink units and the two power-down clamps of
the cascode gates are drawn. In the run of section 2, `signoff run
signoff/ota.toml` gave SIGNOFF PASS: no DRC error, 46 devices and 17 ports
matched, 20,455 um2, 1,020 fF of wiring, a least phase margin of 69.8
degrees on the extracted OTA (ss_cold), and the planted layout fault (drains
of MICN on the wrong fold node) caught by LVS.

## 5. Files

| Path | Contents |
|---|---|
| `circuits/` | one block a file: `tgate`, `ota`, `bias`, `comparator`, `dac`, `phases`, `resonator`, `guarel` (with the `cascade` of both resonators) |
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
