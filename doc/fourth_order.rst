.. ============================================================================
.. fourth_order.rst  fourth-order cascade, figures of the model
.. ============================================================================

Fourth-order mode
=================

1. Design
---------

The fourth-order mode places a second resonator after the first, so that each
path becomes a second-order modulator with NTF(z) = (1 + z^-2)^2 and the
notch stays at exactly fs/4. Resonator 2 integrates in phi2 on the state that
resonator 1 holds at the end of phi1 of the same sample, and comparator 2
reads resonator 2. The loop is written in the cell's own signs: V = OUTP -
OUTN of a resonator, d = +1 when the deciding comparator sees its INP above
INN, and each cell adds its input and its DAC with the same sign.

::

    V1_p[n] = -(1 - e1) V1_p[n-2] + k1 (x[n-1]  + VFS d[n-2])
    V2_p[n] = -(1 - e2) V2_p[n-2] + k2 (V1_p[n] + k1 VFS d[n-2])
    d[n]    = sign(V2_p[n] + offset + dither)

OUTP1 drives resonator 2's INP straight, and both DACs keep the polarity of
the second-order mode. The loop gains and the capacitors of both resonators
are given in the following table. One unit of cap_cmim holds
1.5 w^2 + 0.16 w fF (w in um), so resonator 2's units are sized with the edge
term included.

==========================  ===========  =================================================
Quantity                    Value        Capacitors
==========================  ===========  =================================================
k1 (Ci1/CF1)                1/3          Ci1 2 units, CF1 and each storage 6 units, of 51.4 fF
k2 (Ci2/CF2)                0.5          Ci2 2 units of 51.4 fF, CF2 and each storage 6 of 34.2 fF
Resonator 1's DAC weight    VFS          DAC capacitor equal to Ci1
Resonator 2's DAC weight    k1 VFS       DAC capacitor 2 units of 17.1 fF, Ci2/3
==========================  ===========  =================================================

Inverting resonator 1's DAC, or crossing the link alone, puts poles at
``|z| = 1.41`` and the loop runs away. The model reports such a loop as unstable
(section 2), and the sign must still be checked on transistors, because a
model written from the same equations as the circuit cannot catch a wiring
error in the circuit.

2. Model
--------

``model/loop.py`` computes one or two resonators from these equations, the
second-order mode being the case without resonator 2. It gives exactly the
bits of the former second-order model for the same parameters, inputs and
seeds. Each resonator carries its own leak (path gains and the gain curve of
its OTA against the state), carried share, state noise and clip at its OTA
swing, and the deciding comparator adds its offset and dither. Resonator 2's
terms are a nested object ``resonator2`` in the parameter file, holding the
keys of resonator 1 without ``vfs`` and with ``dac_v``, its DAC level referred
to its input.

The model bench (``python3 scripts/model_bench.py model``) runs the block
benches of both resonators at the corner: for resonator 1 the round trip of
both paths, the OTA transfer, the comparator trip points and the noise, and
for resonator 2 its own round trip and noise (``stage = 2`` in the path and
noise decks). OTA2 and comparator 2 are the same cells as OTA1 and
comparator 1, so their gain curve, swing, offset and dither are taken from
resonator 1's runs. It prints the cascade's figures with the prefix
``cascade_`` beside the second-order ones, and the command bench ``model4``
prints the same figures alone.

The bench prints the least SNDR at -6 dBFS over every odd bin of the band
(bins 16129 to 16639, 256 tones, 3 seeds, 2^16 samples after 512, Hann
window, whole lobes, image and harmonics counted as distortion, the method of
``model/spectrum.py``). The dynamic range is measured on every odd bin with
one seed on a grid from -84 to -48 dBFS in 4 dB steps. Each tone's 0 dB level
is interpolated linearly in dB between the highest grid level that reads at
most 0 dB and the level above it, and the least range over the tones is
printed. The peak states of both resonators are taken over those runs, and
the swing margin is the smaller of the two OTA swings less their peaks. A run
whose states sit at the clip for more than 10% of its samples counts as
railed, and any railed run at -6 dBFS makes the bench print ``unstable = 1``
and fail.

Overload is run on every odd bin of the band, one seed each. The
input is held at 0 dBFS for 1,000 samples from reset and then at -6 dBFS. The
recovery is the number of samples after the input's return until both states
stay within 10% above the peaks of the same tone and seed run at -6 dBFS
throughout, judged over 2,000 samples. Both runs are then read over the same
2^16 samples, 500 samples after the return. Without the 10%, a single
excursion 1.5% over the undisturbed peak, 1,860 samples after the return at
ff_hot, was read as the recovery.

3. Results
----------

The model bench ran at each corner in the CI run on the commit "Co-simulated
valid leaves 22 ns after the edge, as rst and the dither do", with both
resonators' own blocks, which gave the figures below. The margin is the least
of the two resonators, noise is resonator 1's input-referred noise a sample,
and the CPU time is that of the cascade's part of the bench as it prints it.

=======  =====  ======  =====  ======  ======  ======  ========  ======  ====
Corner   SNDR   Median  DR     V1      V2      Margin  Recovery  Noise   CPU
         dB     dB      dB     mV      mV      mV      samples   uV      s
=======  =====  ======  =====  ======  ======  ======  ========  ======  ====
tt       59.70  60.49   65.69  478.9   469.2   232.3   11        1509    277
ss_cold  58.67  59.36   64.51  478.5   471.4   145.6   9         1722    256
ss_hot   58.90  59.72   64.89  472.9   458.5   71.8    7         1675    255
ff_hot   58.78  59.62   64.75  501.0   485.1   302.9   17        1675    243
ff_cold  60.43  61.26   66.66  492.7   488.4   383.4   13        1349    237
=======  =====  ======  =====  ======  ======  ======  ========  ======  ====

The mode's own limits are 62 dB of least SNDR, 66 dB of dynamic range, a swing
margin of at least 0 and a recovery within 500 samples. The cascade misses
the SNDR limit at every corner (58.67 dB at ss_cold) and the dynamic range at
every corner but ff_cold (64.51 dB at ss_cold), because resonator 1's noise
is 1.35 to 1.72 mV a sample where 1.07 mV is needed. Swing and overload are
met at every corner. The earlier figures of this section, with resonator 2 a
copy of resonator 1's blocks at k1 = 0.3, were 0.4 to 0.7 dB higher.

4. Noise of resonator 1
-----------------------

The mode is limited by the thermal noise of resonator 1. Quantisation noise
alone gives about 69 dB, and resonator 2's noise is shaped by resonator 1's
gain. The model was run at tt with resonator 1's input-referred noise set to
each value below, everything else as in section 3, by ``python3 -m
model.cascade tests/cases/model_bench_tt.json --noise-uv 850 1000 1070 1200
1460``. The input file holds the parameters of ``signoff sim
signoff/guarel.toml model --corner tt`` on the OTA before its tail was
raised to 200 uA, whose noise differs from today's by 1%. The least SNDR uses 3 seeds, the
dynamic range one seed, as in the bench.

=============  ===========  ======  ============
Noise, uV      Least SNDR   Median  Dyn. range
=============  ===========  ======  ============
850            63.30 dB     64.31   69.77 dB
1000           62.41 dB     63.33   68.61 dB
1070           62.04 dB     62.91   68.35 dB
1200           61.30 dB     62.11   67.32 dB
1460           59.96 dB     60.69   65.98 dB
=============  ===========  ======  ============

A least SNDR of 62 dB therefore needs at most 1.08 mV a sample at the input
of resonator 1 at tt. The same study on the ff_hot parameters (``python3 -m
model.cascade tests/cases/model_bench_ff_hot.json --noise-uv 1000 1070
1100``, the parameters of a ``model4`` run at ff_hot on the same former OTA)
gave 62.30, 61.86 and 61.66 dB, so ff_hot needs at most 1.05 mV, with 68.1
to 68.7 dB of dynamic range. Resonator 1 is therefore sized for 1.05 mV at
ff_hot. Today ss_cold is 1% noisier than ff_hot and was not studied apart. The goal of 0.85 mV leaves about 1.3 dB of margin.

The estimates of this section and the next were made on the circuits before
the CF output switches were given their own well (Design failures, section
24), whose input-referred noise at ff_hot was 1.8% higher; they were not
redone. The noise bench splits the state noise into the OTA and switch noise of
phi1, frozen on the state, and the kT/C noise sampled onto Ci and onto the
DAC capacitor in phi2. Referred to the input, the parts are as follows.

=======  =========  ======  ======  ======
Corner   OTA, phi1  Ci      DAC     Total
=======  =========  ======  ======  ======
tt       1379 uV    312 uV  311 uV  1448 uV
ff_hot   1523 uV    345 uV  354 uV  1601 uV
=======  =========  ======  ======  ======

The OTA dominates, so the levers are taken in this order:

1. The DAC charge through Ci1 itself. Ci1 samples the input and the
   reference in one capacitor, which drops the DAC capacitor's kT/C term and
   its load on the summing node. At ff_hot this alone gives 1561 uV.
2. A quieter OTA1, with less sink gm against the input pair's. With 30% less
   OTA noise power, the figure of the design review (finding F5), ff_hot
   gives 1320 uV.
3. A larger resonator 1. Scaling Ci1, CF1, the storage pairs and the OTA's
   load by m divides every noise power by m and, at a fixed gm, multiplies
   the settling time constant by m, so gm must grow by m as well.

With both first levers, 1.05 mV needs m = 1.58 at ff_hot, and the 0.85 mV
goal needs m = 2.41. The gain of
feedback factor from dropping the DAC capacitor is not counted, which leaves
some margin in these figures. They are hand estimates from the noise bench's
parts, not a simulation of a resized resonator, and they assume that the
input-referred noise of the cell at k1 = 0.3 equals that of today's cell at
k = 0.4.

The third lever was then run in the noise bench on the cell at k1 = 1/3,
with Ci1, CF1, the storage pairs and DAC1 scaled by 1.2, 1.5 and 3: the
input-referred noise at tt fell only from 1509 to 1437, 1357 and 1136 uV,
because the fixed load on each output sets the OTA's noise bandwidth beside
CF (Design failures, section 29). The first two levers change the drawn OTA
or the DAC's timing and were not built.

5. Cost in OTA1 current
-----------------------

The input pair of today's OTA runs near weak inversion, so gm follows the
current, and scaling every branch of the OTA by m keeps its current
densities, its swing and its slew rate against the larger load. Today's OTA
draws 442 uA at tt with its bias (``ota_dc`` inside the bench, 0.53 mW at
1.2 V). For 1.05 mV, m = 1.58 gives about 700 uA and 0.84 mW at tt, over the
0.60 mW that the mode's power budget gives OTA1. Within the 1.3 mW row, with
bias 0.10, VDDD 0.10 and comparators 0.05 mW, OTA2 would then have about
0.21 mW instead of 0.45 mW. Resonator 2 can be smaller than resonator 1 because its noise is
shaped, so that split is possible, but it must still settle in phi2. The
0.85 mV goal (m = 2.41, about 1.3 mW for OTA1) does not fit the row.

6. Overload
-----------

With both states clipped at the OTA swing, 1,000 samples at 0 dBFS drove V2
to the clip at every corner and V1 to about 0.54 V. After the input returned
to -6 dBFS both states were back within 10% of their undisturbed peaks within
7 to 16 samples at every corner, against the limit of 500. The SNDR read 500
samples after the return was at most 0.72 dB below the undisturbed one. That
is within the spread of two seeds of the same tone at tt (-0.66 to +0.76 dB
over 20 tones). The model therefore needs no reset after overload. Should
the transistor burst show otherwise, the reset must be detected on the state
magnitude (about 0.5 V), since runs of equal decisions are longer at -6 dBFS
than in overload. The OTA's own recovery from saturation, and its CMFB's, are
outside this model.

7. Limits of these figures
--------------------------

The figures of sections 3 to 6 come from the behavioural model, with both
resonators' leak, carried share and noise measured on their own cells and
comparator 2 taken as comparator 1's cell. The mode itself runs on
transistors in the whole-circuit benches (datasheet, section 9), where its
tone, power, wake-up and the sign of the cascade are checked. The noise is an
estimate from ``.noise``, because ngspice has no periodic noise analysis, and
offsets are untrimmed. The model starts every run with the decision d = +1,
as the former model did, while RST leaves the DAC register low. The
difference lasts two samples.
