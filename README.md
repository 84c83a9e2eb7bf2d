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
             +-------------------^-----------------+ OUTN +-----^------+
                                 | P1 P2 P1E P2E A1 A2 B1 B2     | P1B
  CLK --------------------> phases (non-overlapping four-phase) -+
  EN  ---> sequencer (SystemVerilog) ---> PD, RST, VALID        DOUT = register
```

Samples alternate between path A (even n) and path B (odd n). During phi1 of
a path, CF takes the charge of Ci (the input), of the DAC capacitor and of
that path's storage pair read crosswise; during phi2 all of CF's charge moves
into the same storage pair, read straight. The comparator decides as phi1
ends, and the DAC register captures the decision on the next phi1 edge and
drives DOUT.

## 2. Results

The table below gives every figure of the specification, its limit, the value
at the typical corner and the run that made it. Rows marked pending are listed
with their reasons in `signoff/pending`. Every value here is from the
schematic (no block is drawn yet).

Every value in the table is from the schematic with estimated wire loads, at
tt (1.20 V, 27 C), made by `signoff sim signoff/guarel.toml BENCH --corner tt`
on the committed netlists. The status column says whether the row holds at
every corner of the limits as well; where it does not, `signoff/pending`
gives the worst figure and the reason.

| Row | Figure | Limit | Value at tt | Bench | Status |
|---|---|---|---|---|---|
| tone_typical | modulator.tone_error_db | -1 to 1 dB | -0.10 dB | modulator | met |
| tone | modulator.tone_error_db | -1.5 to 1.5 dB, every corner | -0.10 dB | modulator | met |
| wakeup_time | modulator.valid_us | at most 2 us | 1.475 us | modulator | met |
| wakeup_settling | modulator.settle_error_mv | at most 10 mV | 0.48 mV | modulator | met |
| power | modulator.power_mw | at most 1.3 mW | 0.296 mW | modulator | met |
| settling | integrator.settle_ns | at most 20 ns | 15.9 ns | integrator | met |
| phase_margin | loop.pm_deg | at least 60 deg | 84.7 deg | loop | met |
| cm_phase_margin | loop.cm_pm_deg | at least 45 deg | 81.9 deg | loop | met |
| powerdown_current | powerdown.idda_ua | at most 1 uA | 0.006 uA | powerdown | met |
| path_gain | mismatch.path_gain_pct | at most 0.3%, 30 samples, ss_cold and ss_hot | 0.04% to 0.43% at ss_cold, 0.01% to 0.30% at ss_hot | mismatch | pending: sample 26 misses at both corners |
| sndr | model.sndr_db | at least 46 dB | not built | model | pending |
| sndr_stretch | model.sndr_db | 48 dB (stretch) | not built | model | pending |
| agreement | agreement.tone_delta_db | -1 to 1 dB | not built | agreement | pending |
| mismatch_sndr | mismatch.sndr_db | at least 46 dB | not built | mismatch | pending |
| mismatch_swing | mismatch.swing_margin_mv | at least 0 mV | not built | mismatch | pending |
| image_stretch | mismatch.image_dbfs | -66 dBFS (stretch) | not built | mismatch | pending |
| logic_bench | logic.failures | 0 | not built | logic | pending |
| logic_reset | logic.unknown_outputs | 0 | not built | logic | pending |
| flow_setup, flow_hold | flow.setup_slack_ns, flow.hold_slack_ns | at least 0 ns | not built | flow | pending |
| flow_routing | flow.route_violations | 0 | not built | flow | pending |

The project adds rows of its own for the budgets that the plan sets for the
blocks. They are listed in the same way.

| Row | Figure | Limit | Value at tt | Status |
|---|---|---|---|---|
| loop_bias | loop.cm_error_mv | at most 10 mV | 0.96 mV | met |
| ota_gain | ota_dc.gain_db | at least 60 dB | 61.9 dB | pending: 57.3 dB at ss_hot, 57.9 dB at ff_hot |
| ota_swing | ota_dc.swing_mv | at least 500 mV | 519 mV | pending: 424 mV at ss_cold, 366 mV at ss_hot |
| decision | comparator.decision_ns | at most 3 ns | 0.62 ns | met |
| phase_gap | phases.gap_min_ns | at least 0.4 ns | 0.71 ns | met |
| phase_gap_max | phases.gap_max_ns | at most 1.5 ns | 0.88 ns | met |

The path_gain row is judged only on 30 mismatch samples at ss_cold and
ss_hot, so its value above is from those 60 runs
(`signoff sim signoff/guarel.toml mismatch`), not from tt.

The benches print further figures without a row: the transfer-phase
settling `integrator.settle2_ns` (11.1 ns at tt) and margin `loop.pm2_deg`
(81.4 deg), the share of state that CF carries into the other path
`mismatch.cross_pct` (0.35% to 0.67% over the 60 mismatch runs), and the comparator's and phase generator's supply
currents.

### 2.1 Simulation cost

The whole-circuit deck holds 280 MOS devices: bias 18, OTA 32, resonator
switches 56, DAC and its register 58, comparator 24, phase generator 78, the
sequencer's three output cells 8, and the bench's clock buffer and IREF mirror
6. The typical run of `benches/modulator.sp` (14.6 us, 292 clock periods)
took 95,189 time points, 326 a clock period, and 819 s of transient CPU time
while six other simulations shared the 8-core machine. That is above the plan's
10 minutes a corner, which was set for a 2-core machine. The four other
corners took 830 s to 913 s each in the same conditions (an earlier netlist
with narrower output switches).

## 3. Use

Two commands do all of the set-up (Python packages, the compiled sequencer).

| Command | What it does |
|---|---|
| `make modulator` | runs the whole macro on transistors at the typical corner and prints its figures |
| `make check` | runs the tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make check` is what continuous integration runs (`.ci/run`).

## 4. Sign-off

The project needs the machine's `signoff` command (read `signoff help`),
`ngspice`, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff
run signoff/guarel.toml` runs every bench at the corners of the locked
limits and holds each figure to the specification. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is a row of
`signoff/pending`.

## 5. Files

| Path | Contents |
|---|---|
| `circuits/` | one block a file: `tgate`, `ota`, `bias`, `comparator`, `dac`, `phases`, `resonator`, `guarel` |
| `rtl/` | wake-up sequencer and its co-simulation wrapper |
| `benches/` | ngspice decks, one for each bench of `signoff/guarel.toml` |
| `scripts/` | measurements on bench waveforms (tone, wake-up, settling, path gains) |
| `tests/` | tests of the scripts |
| `doc/` | design review and design failures |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
