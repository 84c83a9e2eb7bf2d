.. ============================================================================
.. datasheet.rst  Guarel bandpass delta-sigma modulator, datasheet
.. ============================================================================

Guarel datasheet
================

1. Description
--------------

Guarel is a second-order bandpass delta-sigma modulator hard macro for IHP
SG13G2. It digitises the 156.25 kHz band from 4.921875 to 5.078125 MHz into a
1-bit stream at 20 MHz (OSR 64). The loop filter is a fully differential
RAM-type pseudo-2-path switched-capacitor resonator built around one folded
cascode OTA with switched-capacitor common-mode feedback. Even samples belong
to path A and odd samples to path B, and each path keeps its state as charge
on its own pair of storage capacitors. The noise transfer function is
1 + z^-2, with its notch at exactly fs/4 because the path sequence comes from
the clock.

A StrongARM comparator decides as phi1 ends, and a 1-bit capacitive DAC feeds
the decision back two samples later on the same path. A PRBS31 dither from
the sequencer shifts the comparator's trip point by about 4% of the peak loop
state either way, which breaks up the patterns that each path would otherwise
settle into. A four-phase non-overlapping generator makes the switch phases
from CLK, the bias takes a 10 uA reference current and has a power-down
input, and a SystemVerilog sequencer holds the loop in reset after enable and
flags valid output.

The OTA is drawn and extracted. The other blocks are simulated from their
schematics with estimated wire loads.

2. Pins
-------

The macro has the pins below. Both supplies take the same value.

=============  =========  ==============================================================
Pin            Direction  Function
=============  =========  ==============================================================
VDDA           supply     OTA, bias, references and comparator
VDDD           supply     phase generator, switch drivers, DAC register and sequencer
VSS            ground     common ground
INP, INN       input      signal, common mode VDDA/2, full scale 0.6 V peak differential
VREFP, VREFN   input      DAC reference, VREFP - VREFN = 0.6 V centred on VDDA/2
IREF           input      10 uA reference current sunk by the bias
CLK            input      20 MHz clock, 50% duty
EN             input      enable, asynchronous; low powers the macro down without a clock
M4             input      high selects the fourth-order mode, latched while the macro is powered down
DOUT           output     bitstream, registered on CLK
VALID          output     high once DOUT is valid after enable
=============  =========  ==============================================================

3. Operating conditions
-----------------------

The figures of this datasheet are given over the conditions below.

=====================  ============  ============  ============  ======
Parameter              Minimum       Typical       Maximum       Unit
=====================  ============  ============  ============  ======
VDDA = VDDD            1.08          1.20          1.32          V
Temperature            -40           27            85            C
Clock frequency                      20                          MHz
Reference current                    10                          uA
Input common mode                    VDDA/2                      V
=====================  ============  ============  ============  ======

The corners are tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V,
-40 C), ff_hot (1.32 V, 85 C) and ff_cold (1.32 V, -40 C), with the kit's
worst-case passives at the slow corners and best-case passives at the fast
ones.

4. Electrical characteristics
-----------------------------

The table below gives each figure over the five corners, and over the 60
mismatch samples (30 each at ss_cold and ss_hot) where it says so, in the
second-order mode with resonator 2 in the macro and resonator 1 at k1 = 1/3.
The source column says how the figure was made. "Model" is the behavioural
model with parameters from block simulations at the same corner,
"transistors" is a simulation of the circuit with the extracted OTA and the
other blocks from their schematics with estimated wire loads, and
"schematic" is a block bench without the OTA. "CI" in the run column is the
run of ``.ci/run`` in a fresh clone on the commit "Co-simulated valid leaves
22 ns after the edge, as rst and the dither do" (its ``signoff run
signoff/guarel.toml``). "PD" is ``signoff sim signoff/guarel.toml
powerdown`` at the five corners on the commit "Power-down bench at abstol
0.1 nA, past comparator 1's zero-input decision at ss_cold", whose circuits
are those of the CI run; that CI run gave no figure at ss_cold (Design
failures, section 32). "Mismatch" is ``make mismatch-settling`` (30 samples
at ss_cold) on the circuits of the commit "CF output switches in their own
well on the output", before resonator 2 and k1 = 1/3, and was not run again.
"Sweeps" is ``make sweeps`` on the commit of "PD" (``doc/sweeps.rst``). The
typical value is the one at tt. The carried share is signed: the share of a
packet that the other path reads back.

==============================================  =======  =======  =======  =====  ==========================  ==========
Parameter                                       Minimum  Typical  Maximum  Unit   Source                      Run
==============================================  =======  =======  =======  =====  ==========================  ==========
SNDR at -6 dBFS, least over the band            44.59    44.68    45.57    dB     model                       CI
SNDR at -6 dBFS, median over the band           48.19    48.87    48.91    dB     model                       CI
SNDR at -6 dBFS, tone at exactly 5 MHz          47.99    48.75    49.72    dB     model                       CI
SNDR at -6 dBFS over 60 mismatch samples        44.26             46.90    dB     model                       CI
Peak SNDR (at -2 dBFS)                          52.3     53.8     53.8     dB     model                       sweeps
Dynamic range (0 dB SNDR level to 0 dBFS)                34                dB     model                       sweeps
Path image at -6 dBFS, loudest over the band    -54.5    -52.5    -52.5    dBFS   model                       CI
Path image at -6 dBFS, median over the band     -74.8    -74.5    -72.9    dBFS   model                       CI
Path image over 60 mismatch samples, loudest    -57.7             -51.6    dBFS   model                       CI
Path gain difference over 60 mismatch samples   0.0009            0.032    %      transistors                 CI
Round-trip loss of the worse path               0.261    0.443    0.574    %      transistors                 CI
Round-trip loss over 60 mismatch samples        0.356             0.605    %      transistors                 CI
Carried share into the other path               -0.098   0.024    0.152    %      transistors                 CI
Swing margin over 60 mismatch samples           216.9                      mV     model, transistors          CI
State noise a sample (estimate)                 449      502      559      uV     transistors, ``.noise``     CI
Comparator dither, each way                     13.0     14.5     20.0     mV     schematic                   CI
Comparator offset over 60 mismatch samples      -8.5              5.0      mV     schematic                   CI
Tone error at 5.078125 MHz, -6 dBFS             -0.069   -0.046   -0.046   dB     transistors                 CI
Model less transistor tone at tt                         0.050             dB     model, transistors          CI
Power at tt                                              0.553             mW     transistors                 CI
Power-down current, VDDA, worst phase           0.011    0.127    0.834    uA     transistors                 PD
EN to VALID                                     1.497    1.497    1.497    us     transistors                 CI
Settling error when VALID rises                 0.16     0.45     1.51     mV     transistors                 CI
Integrator settling to 0.1%                     11.06    12.14    13.37    ns     transistors                 CI
Integrator settling over 30 samples, ss_cold    14.26             17.15    ns     transistors                 mismatch
Phase margin, integrating phase                 70.0     79.4     79.8     deg    transistors                 CI
Common-mode phase margin                        95.2     95.2     99.3     deg    transistors                 CI
Cascode loop phase margin                       66.2     69.1     72.9     deg    transistors                 CI
Cascode loop unity-gain frequency               134      160      193      MHz    transistors                 CI
Cascode amplifier headroom over 30 samples      83.2                       mV     schematic                   mismatch
OTA DC gain                                     61.7     65.3     68.5     dB     transistors                 CI
OTA linear swing, peak differential             545      711      876      mV     transistors                 CI
Comparator decision, 1 mV at VDDA/2             0.40     0.68     2.69     ns     schematic                   CI
==============================================  =======  =======  =======  =====  ==========================  ==========

The SNDR of a corner is the least over 768 seeded runs of 2^16 samples at
-6 dBFS, every odd bin of the band from 16129 to 16639 with 3 seeds each,
Hann-windowed, with the tone's whole lobe as signal and the path image and
harmonics counted as distortion. A mismatch sample takes one seed a tone. The
specification's 46 dB is not met over the whole band at any corner; the
worst tones lie near 4.924 and 5.076 MHz, where the loop's own pattern puts
a spur of -51 to -55 dBFS on the image bin even with matched paths. A tone at
exactly 5 MHz (bin 16384) makes each path see a constant input and is given
on its own line. Offsets are untrimmed. The state noise is an estimate from
``.noise`` (section 8). The settling over mismatch is at most 17.15 ns
(sample 21), after the largest step, where the cascode of the steered side
has cut off and its amplifier recovers in about 4 ns. The headroom is the least
Vds - Vdsat of the cascode amplifiers' devices, read on the schematic OTA.

5. Typical performance curves
-----------------------------

The curves below are drawn by ``scripts/datasheet_plots.py`` (``make
plots``) from the "Sweeps" run and from the ``spec/values.csv`` of the CI run
of section 4.
Each SNDR point of the sweeps is the least over 3 seeds.
The spectrum is the model's output at -6 dBFS and 5.0778 MHz at tt.

.. image:: plots/spectrum.png

Below -34 dBFS the bitstream carries no tone at any corner. Each path idles
in a fixed pattern that a small input cannot move against the round-trip leak
(Design failures, section 17), so the dynamic range is 34 dB.

.. image:: plots/sndr_level.png

Over the band at -6 dBFS the least SNDR of a tone falls under 46 dB at 11
tones of the five corners (Model sweeps, section 3), the worst 44.6 dB at
5.0766 MHz at ff_cold.

.. image:: plots/sndr_band.png

The path gains of the 60 mismatch samples differ by far less than the
specification's 0.3%.

.. image:: plots/path_gain.png

The wake-up time of the transistor runs is shown beside the sequencer's
cycle timing.

.. image:: plots/wakeup.png

6. Wake-up and power-down
-------------------------

EN is asynchronous. While it is low the bias, OTA and comparator are powered
down, the phases are held, the DAC register and DOUT are cleared and no clock
is needed. After EN rises the sequencer counts rising CLK edges as in the
table below, and VALID marks the first valid DOUT.

=======================  =============  =================================================
Event                    CLK edge       Action
=======================  =============  =================================================
EN rises                 0              synchroniser armed, PD still high
PD falls                 2              bias, OTA and comparator start, dither starts
RST falls                16             loop released from reset
VALID rises              30             DOUT valid
EN falls                 any            PD and RST high at once, VALID low, no clock needed
M4 changes, PD low       2 to 3 later   PD and RST high, VALID low, wake-up again from PD
=======================  =============  =================================================

M4 passes a two-stage synchroniser, and the mode is loaded from it only on
the edges at which PD is high. A change of M4 while the macro runs therefore
restarts the whole wake-up in the new mode, so that no bit flagged valid
comes from a loop that changed its mode. PD1 powers comparator 1 down in the
fourth-order mode, and PD2 powers down resonator 2's OTA, its phase
generator and comparator 2 in the second-order mode.

At 20 MHz VALID rose 1.497 us after EN at every corner in the whole-circuit
runs of the second-order mode (read 22 ns after its edge, where the
co-simulated sequencer sets it), and the bias voltages and the output common
mode were then within 1.51 mV of their final values (section 4).
The logic is checked by a self-checking testbench against a reference model
and by a reset test from unknown registers, both in Icarus Verilog, and goes
through the stock OpenROAD flow for IHP SG13G2 at the slow and fast corners.

7. Layout
---------

The OTA and its common-mode feedback are drawn (``layout/ota.py``), the input
pair common-centroid over two rows with dummies, the sinks, top sources and
cascodes interdigitated, the four CMFB capacitors equal and mirrored, and
the two halves mirror-symmetric inside well and substrate tie rings. The cell
measures 20,455 um2. It passes the kit's DRC and matches its schematic in
LVS (46 devices, 17 ports), and every bench simulates its capacitance-only
extraction. The other blocks are not drawn yet. The figure below shows the
drawn OTA.

.. image:: ota_layout.png
   :width: 60%

8. Notes
--------

The noise figure is an estimate from ``.noise``. ngspice has no periodic
noise analysis and its devices are silent in transient, so the sampled kT/C
of Ci and of the DAC capacitor and the OTA's noise at the integrating-phase
feedback factor are folded into one state noise a sample, which the model
injects as a seeded sequence. The comparator and OTA offsets are untrimmed.

9. Fourth-order mode
--------------------

With M4 high, a second resonator follows the first, so that each path
becomes a second-order modulator with NTF(z) = (1 + z^-2)^2 and the notch
stays at fs/4. Resonator 2 is the same cell with its phi1 and phi2 swapped.
It samples resonator 1's output while resonator 1 integrates, integrates in
phi2 with k2 = 0.5, and feeds back a DAC of k1 times its input capacitor.
Resonator 1 runs at k1 = 1/3 in both modes. Comparator 2 decides on
resonator 2 as phi2 ends, the decision is chosen in logic, and both DAC
registers then capture on the phi2 edge. Resonator 2 has its own phase
generator, and its OTA takes the shared bias through switches, so that PD2
holds all of it still and unbiased in the second-order mode. The loop
equations and the sizes are given in the design note of the mode (Fourth-order
mode, sections 1 and 2).

The mode is selected while the macro is powered down (section 6). Its
figures are given below over the five corners, with the sources and runs of
section 4. "Fast" is ``make modulator4-fast``, which runs the whole circuit in
the mode at ff_hot and ff_cold outside CI.

==============================================  =======  =======  =======  =====  ==========================  ==========
Parameter                                       Minimum  Typical  Maximum  Unit   Source                      Run
==============================================  =======  =======  =======  =====  ==========================  ==========
SNDR at -6 dBFS, least over the band            58.67    59.70    60.43    dB     model                       CI
SNDR at -6 dBFS, median over the band           59.36    60.49    61.26    dB     model                       CI
Dynamic range (0 dB SNDR level to 0 dBFS)       64.51    65.69    66.66    dB     model                       CI
Peak states V1 / V2 at -6 dBFS                           479/469  501/488  mV     model                       CI
Swing margin, the smaller of both resonators    71.8     232               mV     model, transistors          CI
Samples to recover after 1,000 at 0 dBFS        7        11       17              model                       CI
Resonator 1's input-referred noise a sample     1349     1509     1722     uV     transistors, ``.noise``     CI
Tone error at 5.078125 MHz, -6 dBFS             -0.029   -0.011   -0.009   dB     transistors                 CI, fast
Model less transistor tone at tt                         -0.017            dB     model, transistors          CI
Tone phase, transistors and model at tt                  177/-91           deg    model, transistors          CI
Power at tt                                              1.058             mW     transistors                 CI
EN to VALID                                     1.497    1.497    1.497    us     transistors                 CI, fast
Settling error when VALID rises                          2.20     3.32     mV     transistors                 CI, fast
Resonator 1's settling with resonator 2's load  11.85    13.36    16.22    ns     transistors                 CI
Resonator 1's phase margin with that load       72.9     82.5     82.9     deg    transistors                 CI
OTA2 phase margin, integrating phase            70.2     79.2     80.0     deg    transistors                 CI
Power-down current, VDDA, at ff_hot                               0.870    uA     transistors                 CI
Link gain (k2 = 0.5)                            0.496    0.496    0.505           transistors                 CI
Resonator 2's DAC against k1 k2 VFS             0.998    0.999    1.000           transistors                 CI
==============================================  =======  =======  =======  =====  ==========================  ==========

The power of each mode at tt is given in the following table.

==========================  ===========  ========================================
Mode                        Power at tt  Run
==========================  ===========  ========================================
Second order (M4 low)       0.553 mW     CI, ``modulator`` at tt
Fourth order (M4 high)      1.058 mW     CI, ``agreement`` at tt with M4 high
Second order, before M4     0.552 mW     ``signoff sim`` on the commit "CF output switches as tgates with their well port on the output, the same devices"
==========================  ===========  ========================================

The least SNDR and the dynamic range miss the mode's 62 and 66 dB at every
corner. Both are set by the thermal noise of resonator 1, whose input-referred
noise a sample is 1.35 to 1.72 mV (ff_cold to ss_cold) where about 1.07 mV is needed (Design failures,
section 29). Quantisation noise alone would give about 69 dB. The spectrum
and the SNDR against input level below are the model's at tt, drawn by
``scripts/mode_plots.py`` (``make mode-plots``) from the cascade parameters
of a ``model4`` run at tt on the circuits of the commit "Fourth-order mode on transistors: pin M4 in the sequencer, resonator 2 with its own phases and OTA bias gates, comparator 2, mode rows and the DC-step bench".

.. image:: plots/spectrum4.png

.. image:: plots/sndr_level4.png

The loop is stable up to about -3 dBFS, where the SNDR peaks at 63 dB in the
figure above. After 1,000 samples at 0 dBFS, the model's states return within
7 to 17 samples at every corner. On transistors at tt, 64 samples
at 0 dBFS with 128 of recovery (``make overload4-burst``) left both states
within 10% of their later -6 dBFS peaks after 31 samples.
