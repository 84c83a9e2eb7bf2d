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

RESULTS_TABLE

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
