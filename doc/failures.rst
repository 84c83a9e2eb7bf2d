.. ============================================================================
.. failures.rst  design failures met, with cause and fix
.. ============================================================================

Design failures
===============

Each failure met while the macro was designed is kept here with its cause and
its fix, newest last.

1. Tone 6 dB high in the first resonator run
--------------------------------------------

The first run of the resonator, with behavioural stand-ins for the OTA,
comparator and phases, put the bitstream tone 6.0 dB above the input. The
bench had set VREFP and VREFN 0.15 V either side of mid-rail, a 0.3 V span,
so the DAC fed back half of the 0.6 V full scale. The references were moved
to 0.3 V either side of mid-rail in every bench.

2. Bench scripts read from the wrong folder
-------------------------------------------

A post script looked for its waveform in the current folder and failed,
because the sign-off tool starts scripts in the project's root. The scripts
now resolve their input against ``$SIGNOFF_DIR``.

3. Round-trip gain above one and 0.6% between the paths
-------------------------------------------------------

The first integrator run read each packet back with a gain of 1.0034 in path
A and 1.0092 in path B, 0.58% apart, against 0.3% allowed. Both switches of
a storage capacitor opened on the same edge. The output-side tgate, at the
OTA output, then injected charge that depends on the state into a capacitor
whose summing-node side was still closed, and the same happened to CF
through the read switch at the end of phi1. The summing-node switches of
the storage pairs now open first, through a series switch on the early
phase, and the next run gave 0.9950 and 0.9929 (0.21%) at tt.
