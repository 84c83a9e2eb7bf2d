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

4. Power-down current of -10 uA
-------------------------------

The first power-down run read -9.99 uA on VDDA. In power-down the bias
clamps the IREF pin to VDDA, and the bench fed IREF from an ideal 10 uA
source, which then pushed its whole current into the supply. A real
reference collapses once its pin reaches its own rail, so the benches now
feed IREF from a pmos mirror on the bench supply, and the same run gave
0.006 uA.

5. Whole-circuit run over its time budget
-----------------------------------------

The first typical run of the whole macro passed 20 minutes of CPU before it
was stopped, against 10 minutes a corner. XSPICE cuts trtol to 1 for its
bridges and the co-simulated sequencer, and the deck capped the time step at
0.5 ns. The bench now restores trtol to 7 (``set xtrtol=7``) and caps the step
at 1 ns, and the typical run took 94,467 time points (323 a clock period) in
about 10 minutes.

6. Integrating phase slow at ss_cold
------------------------------------

The integrator bench settled in 21.5 ns at ss_cold against 20 ns, with a
single slow exponential of about 2.9 ns while the loop itself crossed over
at 168 MHz. The output-side tgates of CF and the storage pairs (10u/20u) sit
near mid-rail, where at 1.08 V and -40 C neither device has much overdrive,
and their resistance on 250 fF set the tail. They were widened to 14u/28u,
which gave 17.2 ns at ss_cold and 15.9 ns at tt.

7. Charge carried across paths read as a gain mismatch
-------------------------------------------------------

The first mismatch runs at ss_cold put the two round-trip gains 0.45% to
0.91% apart in every sample, always with path B low, although the phase
generator's A and B edges agreed within 10 ps. The bench had put equal
packets into both paths and taken each gain from its own visits alone. CF
keeps a little charge after the transfer phase and hands it to the next
path, so a term of the other path's state entered each readback with
opposite signs for A and B. The bench now gives the two paths their packets
at different visits, and ``scripts/path_gain.py`` fits both gains, the
carried share and the input residue together; at tt with mismatch the
gains then differ by 0.03% to 0.32% and the carried share is 0.2% to 0.6%.

8. OTA out of headroom at 1.08 V
--------------------------------

The OTA with cascoded sinks gave 57.3 dB of gain and 366 mV of swing on
``ota_dc`` at ss_hot, against 60 dB and 500 mV. Sweeps of single devices at
ss_hot showed that sg13_lv_nmos keeps a gm/gds under 15 near 0.15 V of Vds at
any length up to 4 um, so a lone long sink cannot replace the sink cascode
(49 dB in the same bench). The sink cascode was dropped and each nmos cascode
gate is now driven by a small pmos-input amplifier that holds its fold node at
VBNC. This gave 61.9 dB and 550 mV on ``ota_dc`` at ss_hot, but the
differential loop of ``loop`` at ss_cold fell to 58.3 degrees against 60, with
its crossover at 169 MHz.

Once ``loop`` loaded the OTA with the resonator's own network in both phases,
the same netlist gave 73.8 degrees at ss_cold with the crossover at 95 MHz, so
the phase margin needed no change. That bench then put the output common mode
13.5 mV above VCMO at ff_hot, against 10 mV, and printed no margin. The tail of
the input pair runs at 0.3 to 0.6 V of Vsd where its replica has about 0.1 V,
so it carried 9 to 18% more than its 16 units, and the pmos bias branch ran
its sink replica XM3 at a larger Vds than the OTA sinks. The sinks now hold 13
units instead of 12, four fixed and nine on the CMFB node, XM3C was narrowed
from 20u to 13u so that XM3 sees the fold-node Vds, and RP was lengthened from
22u to 25u, which gives the top sources more Vsd and so more output
resistance. VCMO moved from 0.494 to 0.503 VDDA, which cut the ``integrator``
settling at ss_cold from 18.5 to 18.2 ns. The table below gives the figures of
the final sizes, all on the schematic.

==========================  ====  ======  =======  ======  =======
Figure                      tt    ss_hot  ss_cold  ff_hot  ff_cold
==========================  ====  ======  =======  ======  =======
``ota_dc`` gain (dB)        65.6  62.7    67.2     61.9    68.6
``ota_dc`` peak gain (dB)   65.0  61.8    66.4     61.5    68.1
``ota_dc`` swing (mV)       709   546     625      800     870
``loop`` CM error (mV)      0.4   2.7     1.8      2.5     1.8
``loop`` phi1 margin (deg)  79.2  78.7    73.4     78.0    79.4
``loop`` phi2 margin (deg)  74.9  73.7    64.4     73.6    75.3
``loop`` CM margin (deg)    96.2  96.1    99.9     98.5    97.9
``integrator`` phi1 (ns)    12.2  14.6    18.2     13.7    10.1
``integrator`` phi2 (ns)    8.0   9.3     13.1     8.6     6.6
==========================  ====  ======  =======  ======  =======

With the same sizes, ``powerdown`` gave 0.45 uA at ff_hot. At tt, ``modulator``
gave a tone error of -0.10 dB, 0.49 mW, VALID at 1.48 us and a settling error
of 0.49 mV.

9. First OTA layout failed DRC on implants, buried layer and a top via
-----------------------------------------------------------------------

The first drawn OTA gave 49 errors in the kit's KLayout deck (``signoff run
signoff/ota.toml --only drc``). Each pmos PCell brings its own pSD, and two
units 0.6 um apart left 29 pSD notches under 0.31 um (pSD.b), so the script
now draws one pSD over every pmos row. Each ntap1 brings its own nBuLay, and
at the corners of the well tie rings the bands and sides overlapped by only
0.18 um, which the deck read as a broken NWell and nBuLay ring (16 of
nmosi.d); the ring sides now carry nBuLay across the corners. TopVia1 on the
capacitor tabs sat 0.24 um from the end of TopMetal1 against 0.42 um (4 of
TV1.d) and was moved down. The layout then had no errors and matched the
schematic.

10. Extracted OTA short of phase margin on a lighter load
----------------------------------------------------------

The drawn OTA with regulated nmos cascodes, extracted with its wiring
capacitance (926 fF in all), gave 56.6 degrees at ss_cold against 60 on a copy
of the former loop bench, whose network had narrower switches and one
feedback capacitor in place of the resonator's five units. The lighter load
put the crossover near 170 MHz. On ``loop`` with the resonator's own network
(entry 8) the margin at ss_cold is above 73 degrees, so nothing was changed
for it.

11. Path B low in every mismatch sample
---------------------------------------

The mismatch runs put path B below path A in all 60 samples, and the
integrator run without mismatch did the same (0.177% at ss_cold, 0.133% at
ss_hot, 0.038% at tt). Path B was the first path after reset and took its
packet first, while path A took its packet five visits later and was read
only with path B loaded. With the reset released one period later, so that
path A came first, path A read low by the same amount (0.166% at ss_cold,
0.118% at ss_hot, 0.034% at tt). The difference came from the bench, which
read the two paths under different conditions. The bench now has two
segments after two reset releases, one led by each path, and the gains,
the carried share and the residue are fitted over the first five visits of
both, with the other path empty. Without mismatch the paths then differ by
0.002% at tt, 0.017% at ss_cold and 0.010% at ss_hot. The carried share
read with the other path empty is 0.62% at ss_cold, where the former fit
gave 0.52%.

12. Slow regulating amplifiers
------------------------------

To raise the gain at ff_hot, the inputs of the cascode amplifiers were
lengthened to 8u/1u and their mirrors to 8u/4u. ``ota_dc`` gained about 1 dB
at every corner (61.1 to 62.0 dB at ff_hot), but ``integrator`` then settled in
21.3 ns at ss_hot and 20.4 ns at ss_cold against 20 ns, ringing slowly after
each large step, and the phase margins on ``loop`` fell by about 4 degrees.
The amplifiers went back to 4u/0.5u inputs and 4u/2u mirrors, and the longer
RP of entry 8 supplied the gain instead. ``integrator`` then gave 14.6 ns at
ss_hot and 18.2 ns at ss_cold.

13. Common mode still moving at the kick at ss_cold
----------------------------------------------------

``cmfb`` printed no recovery at ss_cold, because the output common mode ended
3.6 mV away from its value just before the kick, outside the 1 mV band. The
common mode comes out of the preset about 0.4 V above VCMO and was still
falling by about 1 mV a cycle when the kick came at 1018 ns, while after
the kick it lost about a third of its error each cycle. The netlist before the
sizes of entry 8 missed in the same way (3.5 mV), and so did 8 fixed and 5
CMFB sink units (2.8 mV) and 7 and 6 (3.1 mV).

A rerun of that corner with more nodes saved points outside the CMFB. The
common mode of the OTA's summing nodes rose from 272 to 316 mV between 600 and
1500 ns and was still climbing, with VCMI at 278 mV, while VBN, VBNC and VBP
stayed within 0.2 mV. A rising input common mode leaves the tail less Vsd and
so less current, which fits the falling output common mode. It is not mended.
The other four corners recovered within one cycle.

14. Slow common-mode wake-up at ss_cold
---------------------------------------

The mismatch and integrator benches release their reset at about 1 us, since
an earlier release moved the path gains (entry 11), and that wait was half of
the CI time. A rerun of the nominal mismatch deck at ss_cold with the common
modes saved showed where the time goes. The power-down preset leaves the CMFB
sense capacitors empty, so the output common mode comes up about 0.2 V above
VCMO at 245 ns, and each cycle then removes only about 22% of the error, where
equal sense and refresh capacitors would remove half. The output-side switches
(CF reset, storage read plates, CMFB refresh) carry that error into VCMO,
whose 12 kOhm divider rises to 37 mV above its final value and then falls
with the output. At 1 us the output common mode was still 5 mV above VCMO.

Three trial edits of the extracted OTA were run on the same deck:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Edit
     - Output common mode less VCMO
   * - none
     - 38 mV at 445 ns, 10.5 mV at 745 ns, 5.1 mV at 995 ns
   * - refresh capacitors twice the sense capacitors
     - 23 mV at 445 ns, 8.0 mV at 745 ns, 5.0 mV at 945 ns
   * - refresh capacitors four times
     - 6.4 mV at 445 ns, 4.2 mV at 745 ns, 3.5 mV at 945 ns
   * - CMFB switches four times wider
     - 46 mV at 445 ns, settling to about 20 mV of injected offset

The fourfold refresh capacitors load the output with about 120 fF more in
phi2, where the integrator has 0.74 ns of settling margin at ss_cold, so none
of the edits was kept. The product meets ``wakeup_settling`` at every corner
(2.51 mV against 10 mV), and the benches keep their long reset. It is not
mended.

A bench-only start was also tried on the nominal mismatch deck at ss_cold:
ideal switches held the OTA outputs at a copy of VCMO and the CMFB node at a
copy of VBN until 300 ns, so that the sense capacitors started charged. The
output common mode then sat within 4 mV of VCMO at 345 ns, but with the reset
released at 425 ns the paths read 0.042% apart, and at 625 ns 0.035%, against
0.0005% with the release at 1025 ns. Path B, read first, stayed low, so the
slower common modes of VCMO, VCMI and the storage plates still matter, and
the start was not kept.

15. Early phases led by gate delay
----------------------------------

The early phases P1E and P2E must fall 0.3 to 0.6 ns ahead of P1 and P2 at
every corner. The generator delayed the falling edge of each main phase
through a long-channel pull-down (XD1N, 0.3u by 1.4u), and ``phases`` read a
lead of 0.284 ns at ff_cold and 0.738 ns at ss_hot. The lead was made of gate
delays, one slow stage and the NOR and output inverter of the main phase
against one inverter of the early phase, so it followed the process.

A poly resistor into a MIM capacitor, sensed by a minimum-length inverter,
removed most of the gate delay but not all of it, and such trials still spread
0.37 to 0.61 ns over the five corners and the six crossings. The resistor and
the MIM move together over the passive corners. The early phase kept fewer
gates than the main phase. The sense inverter switches near its threshold on
the slow edge, where at ss_cold it has so little current that it switched 60
ps later than at ss_hot.

Both falling edges now start at one node, DB1. The main phase goes through
XRD1 (rppd, 0.5u by 33u) into the gate of XD1, a 4u/2u inverter with l=0.4u,
then through its NOR and H1. The early phase goes through copies of these
stages without the RC (Y1, the NOR that drives N1B, and XG1), so that the
lead is the delay of the RC alone. The gate of XD1 serves as the capacitor,
because its oxide varies by 4% over the process corners where the MIM varies
by 10% with the resistor, and at l=0.4u its switching moves by only 14 ps
between ss_hot and ss_cold.

A first version built P1E as a NAND of E1B and a delayed copy. The pmos on
E1B lifted P1E by 12 mV when E1B rose, 1.0 ns before P1 fell, and
``integrator`` at ss_cold on the schematic OTA read 20.86 ns against 18.18 ns
(21.07 ns against 19.26 ns on the extracted OTA), because ``scripts/settle.py``
takes the final value 1 ns before phi1 ends.
With the NOR and an inverter, P1E stays still until its own edge.

The inputs of the early NOR load E1 and cut the on-time of P1 by 8 to 11 ps.
The pull-ups of the latch NORs at CKB and PD were widened from 1u to 1.3u,
and P1 now stays high 7 to 35 ps longer than before at the five corners and
6 to 39 ps longer at the crossings. The table below compares the figures of
``phases`` before and after the change.

==============================  ===========  ===========  ===========  ===========  ===========
Figure (ns), before / after     tt           ss_hot       ss_cold      ff_hot       ff_cold
==============================  ===========  ===========  ===========  ===========  ===========
``early_lead_min_ns``           0.452/0.448  0.737/0.499  0.566/0.478  0.392/0.418  0.284/0.396
``early_lead_max_ns``           0.452/0.449  0.738/0.499  0.566/0.480  0.393/0.419  0.284/0.397
``gap_min_ns``                  0.714/0.705  1.040/1.020  1.091/1.062  0.512/0.506  0.506/0.489
``gap_max_ns``                  0.876/0.857  1.310/1.285  1.352/1.302  0.624/0.617  0.608/0.599
``rise_skew_ns``                0.007/0.009  0.016/0.016  0.017/0.003  0.002/0.012  0.003/0.019
``edge_ns``                     0.247/0.232  0.375/0.359  0.341/0.335  0.189/0.181  0.164/0.156
==============================  ===========  ===========  ===========  ===========  ===========

At the six crossing corners the lead is 0.397 to 0.497 ns, against 0.283 to
0.739 ns before. ``integrator`` on the schematic OTA gave 18.19 ns at ss_cold
(18.18 ns before) and 14.73 ns at ss_hot (14.51 ns before). The earlier
reading at ss_hot took its final value after P1E had begun to fall, 0.013%
away from the value the output was settling to. The generator now holds 98
MOS devices instead of 78.

This generator was not kept. With it, the whole-circuit run of ``.ci/run`` in a
fresh clone stopped at tt in both ``modulator`` and ``powerdown`` with
"Timestep too small" at 201 ns, 100 ns after enable, as power-down was
released, while ``phases``, ``integrator`` and the crossings had passed. There
was no time left to find the node, so the committed generator is still the
former one, and the lead stays in the pending list.

16. Least SNDR under 46 dB at both slow corners without dither
--------------------------------------------------------------

The first model runs with parameters from the block benches
(``signoff sim signoff/guarel.toml model`` at each corner, on the commit
"Noise bench: state noise a sample from .noise with the sparse solver") gave
a least SNDR of 47.19 dB at tt, 44.94 dB at ss_hot, 45.70 dB at ss_cold,
46.81 dB at ff_hot and 46.88 dB at ff_cold, against the specification's
46 dB. The medians were 49.0 to 49.4 dB. The worst run at both slow corners
was the tone at bin 16601 (5.0662 MHz), whose path inputs move so slowly that
each path behaves like a first-order modulator and settles into a pattern
with a spur at the mirror of the tone.

The model's dither study on the same parameters, with the comparator moved
by a PRBS31 sign times a share of the 0.36 V peak state, gave the least SNDR
below. A share of 2% lifted the least figure of the 60 runs at four corners
and left tt within 0.03 dB. Over a wider set of 12 seeds a tone (240 runs a
corner) it raised the 2nd percentile at every corner, by 0.11 to 0.68 dB.

==================  =====  ======  =======  ======  =======
Dither share (%)    tt     ss_hot  ss_cold  ff_hot  ff_cold
==================  =====  ======  =======  ======  =======
0                   47.19  44.94   45.70    46.81   46.88
2                   47.16  46.11   47.62    47.08   47.34
3                   47.31  47.70   47.26    47.15   46.69
4                   46.38  45.68   47.12    46.99   46.62
5                   47.04  47.27   46.39    46.95   46.99
==================  =====  ======  =======  ======  =======

The dither was therefore built on transistors. The sequencer drives a PRBS31
bit that changes just after CLK rises, and two weak devices on the
comparator's first stage shift its trip point by about 7 mV either way (2% of
the peak state). The offset bench reads the trip point at both dither levels,
and the model takes the dither amplitude from it at every corner and in every
mismatch sample.

17. Least SNDR under 46 dB in part of the mismatch samples
-----------------------------------------------------------

With the dither built at 2% of the peak state, the model's own study of
``mismatch_sndr`` at ss_hot (20 parameter sets drawn around the corner's
block figures, with path gains spread by 0.03%, carried share by 0.1%,
comparator offset by 3 mV and dither by 5%) put 14 of the 20 under 46 dB.
The same study gave 17 of 20 without dither, 10 of 20 at 3%, 3 of 20 at 4.5%
and 4 of 20 at 6%, and 6 of 20 at ss_cold at 4.5% against 8 of 20 at 2.5%.
The comparator's dither devices were therefore widened (feed 0.6u, capacitor
3.4u), which gives 14.5 mV at tt and 13 to 20 mV over the corners, 3.6 to
5.5% of the peak state. With it, ``signoff sim signoff/guarel.toml mismatch
--corner ss_hot`` on the commit "Dither raised to 4% of the peak state"
still gave 13 of 30 samples under 46 dB, from 45.12 dB (sample 28) to
47.71 dB, while every nominal corner met the row (46.46 dB at ss_cold to
47.19 dB at ff_cold).

Each path is a first-order modulator, whose 1-bit quantisation error, taken
as white, gives only 44.8 dB at -6 dBFS and OSR 64. The row is met because
the error is tonal and most of it falls out of band, so its least value over
60 tones and seeds is sensitive to anything that changes the patterns. The
leak of 0.7 to 1.2% a round trip was the largest of those (section 18). With
the early series devices of the storage pairs narrowed, which halved the
leak at the slow corners, the same runs on the commit "Merge branch
'work-leak'" gave 46.72 to 47.66 dB over the 30 ss_hot samples (sigma
0.22 dB) and 46.54 to 47.46 dB over the 30 ss_cold samples (sigma 0.27 dB),
every sample over 46 dB.

The leak also leaves a dead zone at low input. ``make sweeps`` finds no tone
in the bitstream below -34 dBFS at any corner, so the dynamic range is 34 dB
(``doc/sweeps.rst``). A path idles at a fixed state, and a small input in
band builds up to too little before the leak takes it away to move the
comparator, so neither the state noise nor the dither breaks the pattern.
The model with the leak set to zero and every other parameter of tt kept
shows the tone at -40 dBFS (1.1 dB SNDR), where the measured leak leaves
none. Halving the leak moved the dead zone by at most one 2 dB step of the
sweep (-32 to -34 dBFS at the slow corners). The same sweeps
give 45.5 dB at 4.9271 MHz at ff_cold in the band sweep (3 seeds), a tone
that is not among the row's 20, which is listed there as a miss.

18. Round-trip leak of 0.7 to 1.2%
----------------------------------

The path block of the model bench read round-trip gains of 0.98997 at tt,
0.98825 at ss_hot, 0.98778 at ss_cold and 0.9932 at both fast corners, with
a carried share of 0.19 to 0.59%. The finite OTA gain accounts for about
0.17% of this. The in-circuit gain, read as the output over the summing-node
difference at the end of each phase, was 2200 to 2300 at ss_cold, and the
summing-node difference was the same at the end of phi1 and phi2 (0.155 and
0.158 mV for a 350 mV state), so the charge it leaves behind nearly cancels
over a round trip.

At ss_cold the loss appeared at the phase edges and nowhere else. A state of
-359.5 mV in CF at the end of phi1 was written into the pair as -357.4 mV
(0.59% low), and the voltage across the pair fell by another 0.54% as the
write ended. It then held within 0.01 mV through the other path's visit, and
the read returned it within 0.05%. As the write ends, the early series device
turns off while the pair is still the OTA's only feedback path. The OTA
output moved from -357.4 to -370.7 mV within 1 ns of that edge, so the part
of the released channel charge that crosses the turning-off device depends on
the state. The edge that costs the 0.59% in phi2 was not singled out.

The suspects were tested one at a time on copies of the ss_cold path deck,
as listed below.

=====================================================  ========  =============
Change to the copy                                     Gain      Carried (%)
=====================================================  ========  =============
none                                                   0.98778   0.59
clock period 100 ns instead of 50 ns                   0.98803   0.54
output-side tgates of the pairs ideal                  0.99305   0.14
write tgates of the pairs ideal                        0.99320   0.15
tgates of CF ideal                                     0.99245   0.59
all series devices of the pairs ideal                  0.99577   0.10
early (summing-node) series devices ideal              0.99540   0.12
series devices without junction area                   0.98864   0.49
early series devices 4u instead of 8u                  0.99464   0.23
early series devices 16u instead of 8u                 0.96515   1.93
=====================================================  ========  =============

Ideal switches ("ideal" above) had 100 Ohm on and no charge. A longer clock
period and the junctions of the series nodes each moved the gain by less than
0.1%, so neither incomplete settling nor charge sharing at the series nodes
is the cause. The leak grows faster than the width of the early series
devices, so it comes from their channel charge. The ideal tgates of the pairs
and of CF helped as well, but they change the same edges, and the parts do not
add up.

The eight early series devices (XWAPE to XRBNE) were narrowed from 8u to 4u,
and the phase-side devices stay at 8u. The table below gives the model bench
before and after the change (path A), both with the dither at 2% of the peak
state, before it was raised (section 17).

=======  =================  ===============  ===============
Corner   Gain               Carried (%)      Least SNDR (dB)
=======  =================  ===============  ===============
tt       0.98997 / 0.99450  0.194 / 0.078    47.10 / 46.25
ss_hot   0.98825 / 0.99334  0.368 / 0.193    46.04 / 46.83
ss_cold  0.98778 / 0.99464  0.593 / 0.233    46.20 / 46.64
ff_hot   0.99315 / 0.99410  0.046 / 0.095    46.94 / 46.57
ff_cold  0.99321 / 0.99614  -0.031 / -0.040  47.41 / 46.44
=======  =================  ===============  ===============

The least SNDR of the five corners rose from 46.04 to 46.25 dB, but it now
falls at tt and at the fast corners, by up to 0.97 dB at ff_cold, while
rising by 0.44 and 0.79 dB at the slow corners. The medians moved by less
than 0.2 dB (49.12 to 49.11 dB at tt, 48.96 to 48.78 dB at ff_cold). At tt
and at the fast corners the worst tone lies at bins 16383 to 16387, near the
centre of the band, so the least figure there follows the pattern of a single
tone more than the leak. ``integrator`` at ss_cold settled in 18.77 ns, against
19.26 ns before.

19. Time reversal in the co-simulated sequencer
-----------------------------------------------

With the dither wired from the sequencer, the whole-circuit run at tt
stopped with "time reversal in Icarus Shim VPI" at 375 ns and twice more.
d_cosim cannot roll Icarus back, and a dither bit leaving the logic at every
rising clock edge put an output event where ngspice often rejects a time
step and backs up behind it. Before the dither, the logic's outputs changed
three times in a run. The co-simulation wrapper was first made to pass the
dither out 12 ns after the edge, which ran clean at tt, but the run of
``.ci/run`` on the commit "Pending list after the model, dither and leak
work" still stopped the same way at ss_cold in ``modulator`` and at ss_hot in
``powerdown``, at the delayed events. ``xtrtol`` 4 in place of 7 did not
help. At 22 ns after the edge, when the integrator has settled and the
comparator is still in precharge, both benches ran clean at all five
corners. The delay is in the simulation wrapper only; the comparator decides
at the falling edge, so it sees the same bit as with the register's own
output.

With the dither leaving at 22 ns, the whole-circuit run at tt then stopped
once with "Timestep too small" at 10.45 us, 1.5 ns after a falling clock
edge, as the comparator decided. A 1 TOhm shunt from every node to ground
(``rshunt``) in the whole-circuit and power-down decks let all ten runs
finish at the five corners, with the tone error at tt moved from -0.058 to
-0.052 dB. A dither leaving at 17 ns brought the time reversal back at two
corners of ``powerdown``.

20. SNDR under 46 dB over the whole band
----------------------------------------

Judged over every odd bin of the band (256 tones, 3 seeds each), in place of
20 chosen tones, the model gave a least SNDR at -6 dBFS of 46.00 dB at tt,
45.07 dB at ss_hot, 44.81 dB at ss_cold, 45.39 dB at ff_hot and 44.21 dB at
ff_cold (``signoff sim signoff/guarel.toml model`` at each corner, on the
OTA of the commit "README, datasheet and pending list name the last CI
run"). Four samples of the mismatch bench at ss_cold gave 45.43 to 46.67 dB.
The worst tones lie near 4.924 and 5.076 MHz, where the loop's own pattern
puts a spur of -51 to -53 dBFS on the image bin even with matched paths.
With the image lobe left out of the noise the least figure is 46.75 to
47.03 dB at every corner.

Three attempts were made in the model on the parameters of each corner,
each judged over the whole band at all five corners, with the comparator
dither as the lever. The table gives the least figure of the best variant
of each.

=============================================  =====  ======  =======  ======  =======  =====
Attempt                                        tt     ss_hot  ss_cold  ff_hot  ff_cold  Least
=============================================  =====  ======  =======  ======  =======  =====
Dither of the circuit (3.6 to 5.6% of peak)    46.00  45.07   44.81    45.39   44.21    44.21
1. Amplitude 0 to 10% of the peak state, 10%   45.78  45.42   45.62    45.57   45.80    45.42
2. Spectrum with a zero at fs/4, 10%           46.37  46.11   45.43    46.08   45.53    45.43
3. One dither value for both paths of a pair   45.48  45.71   45.69    45.49   45.84    45.48
=============================================  =====  ======  =======  ======  =======  =====

Other variants gave 44.16 dB without dither, 44.94 and 44.95 dB at 6 and
8%, 44.98 dB with the fs/4 zero at 14%, 45.31 dB with four dither levels at
12%, 45.34 dB with path B's dither the negative of path A's, and 45.08 and
44.55 dB with the dither added to the integrator at 1 and 2 mV rms. The
larger dithers cost about 2 dB of median SNDR. Attempts 2 and 3 were run on
a copy of the loop equations with the dither sequence replaced, which gave
the model's own figures without the change, and none of them was kept.

Each dither that lowers the image spur whitens the 1-bit error by as much,
so the least figure levels out near 45.5 dB. The ideal equations give
43.23 dB over the band (18 of 256 tones under 46 dB), and the 1-bit error
taken as white gives 44.75 dB. A first-order loop on each path cannot meet
46 dB on every tone of the band, so ``sndr`` and ``mismatch_sndr`` stay
pending with the best figure, 45.48 dB, and the comparator keeps its dither.
The fourth-order mode is the remedy.

The planted fault with undersized CF reset switches (leak about 2% and a
carried share of 1.6% at ss_cold) lowered ``sndr`` from 44.81 to 43.63 dB at
ss_cold and from 46.00 to 45.87 dB at tt, but a row that already fails
cannot catch it. It now fails the row ``round_trip_leak``, which holds the
round-trip loss of the worse path to the 0.7% that 60 dB of OTA gain was
budgeted for.

21. Slow settling tail at ss_cold
---------------------------------

At ss_cold the integrating phase settled on a tail with a time constant of
about 2.3 ns after the main loop had settled, which set 18.77 of 20 ns. The
regulated cascodes were the first suspect, but their loops, broken at the
cascode gates (``cascode``), showed 62.4 degrees at 183 MHz against the main
loop's 99 MHz crossing, and twice the amplifier current (18.84 ns, with the
cascode margin down to 56.7 degrees) or a mirror of 1u/0.5u (19.00 ns) left
the tail as it was. Runs with switches of the resonator made ideal, in copies
of the netlist at ss_cold, found the cause.

=================================================  =========
Switches made ideal                                settle_ns
=================================================  =========
none                                               18.77
CF output switches                                 16.92
and the input and DAC shorting switches            16.44
and the storage-pair read switches                 12.47
read switches alone                                16.34
=================================================  =========

The read switches return the storage pair's output plate to VCMO in phi1,
at mid-rail, where a 14u/28u tgate has about 11 kOhm at ss_cold, which with
the 250 fF pair makes 2.9 ns. They are now 28u/56u. Together with the OTA's
tail raised from 160 to 200 uA (15 sink units, cascode-amplifier mirrors of
2u/1u), ``integrator`` at ss_cold reads 17.54 ns. The rest comes from
slewing. On a large step the cascode of the steered side cuts off, its
amplifier drives the cascode gate from about 0.53 V to 50 mV, and it needs
about 4 ns to return, so the 15 ns aimed at was not reached. No fix was found
for that recovery.

A first version with a 240 uA tail (17 sink units) settled in 18.03 ns on
the old switches but kept only 50 degrees in phi2 at ss_cold, and its loop
bench read a common-mode margin of 61.5 degrees at a 1.5 MHz crossing at tt.
That figure came from the wiring capacitance of the tail node in the
extraction; without those 19 capacitors it read 91.3 degrees at 73 MHz, and
the switched CMFB recovered from a kick in one cycle. Wider CF output
switches (four times, or the pmos twice) were far worse and had not settled
at 22.6 ns, for a reason not found.

22. Phase gap lost to the wider read switches
---------------------------------------------

The phases bench loaded every path phase with 60 fF. The resonator's gates
on A1 and its complement are 130 fF and 170 fF with the wider read switches,
at the kit's on-state gate capacitance (1.8 fF/um nmos, 1.5 fF/um pmos). With
those loads and the former drivers, ``phases`` read a least gap of 0.336 ns at
ff_hot, against 0.4 ns. The former switch sizes with their own true loads
gave 0.469 ns. The NORs and inverters of A1 and B1 were made twice as wide,
and the least gap is again 0.469 ns (ff_cold), the largest 1.40 ns (ss_cold).
The bench now loads each path phase with the resonator's gate capacitance.

23. Fourth-order cascade short of its noise limits
--------------------------------------------------

The model of the cascade, with resonator 2 a copy of resonator 1's blocks at
k1 = 0.3 and k2 = 0.5, gave a least SNDR of 59.03 to 60.77 dB against the
mode's 62 dB and a dynamic range of 65.12 to 66.85 dB against 66 dB
(Fourth-order mode, section 3). Resonator 1's input-referred noise of 1.30 to
1.62 mV a sample sets both, where 1.05 mV is needed. The design note sizes
resonator 1 for it. The first overload figure read 1,860 samples at ff_hot,
because one sample long after the return passed the undisturbed peak by 1.5%
while the states had returned within 11 samples. The recovery now counts
from the last sample more than 10% above that peak.

24. CF output switches in weak inversion at ss_cold
---------------------------------------------------

After entry 21 the integrator at ss_cold still read 17.54 ns. Per-window
listings of ``integrator`` showed the CF output plate trailing the output by
25.7 mV at 10 ns into phi1, on the step that leaves the output near 0.70 V.
There the nmos of the CF output switch is off and the pmos, with its well on
VDDA, has a threshold raised by the body effect and sits in weak inversion,
so the plate followed with a 2.7 ns tail. The pmos of both CF output switches
now sit in their own nwell tied to the output; CFOP is either on the output
or on VCMO, so that well forward-biases a junction by about 0.2 V at most. The
well's capacitance to the substrate is outside the device model, and a
30 fF estimate on each output is now in the netlist. Runs of ``signoff sim``
at each corner, schematic of the switches with the extracted OTA:

==========  =========  ==========
corner      settle_ns  before
==========  =========  ==========
ss_cold     15.03      17.54
ss_hot      13.95
tt          12.85
ff_cold     11.52
ff_hot      10.28
==========  =========  ==========

Without the 30 fF estimate ss_cold read 14.79 ns. The loop kept 69.8 degrees
at ss_cold (77.2 at ss_hot); the round-trip leak fell from 0.687% to 0.618% at
ss_hot and the least SNDR over the band rose from 44.85 to 45.67 dB there.
``make mismatch-settling`` on the new circuit gave 14.26 to 17.15 ns over the
30 ss_cold samples (worst sample 21), the cascode headroom at least 83.2 mV
(sample 27).

Tried and not kept: the well tied on the CF side (14.37 ns, but the well
would then forward-bias when the output moves away from a held plate); the
write switches' wells on their plates (12.63 ns in phi2, but the held storage
plates would forward-bias); the read switches' wells on VCMO (no change).
Wider CF output switches with the well on VDDA (28u/56u, 14u/56u, 28u/112u)
were worse, 22.7 ns: their larger load let the high output rise to about
0.74 V, where the pmos is weaker still. That explains the wider switches of
entry 21. An ideal diode clamping the cascode gates at about 0.41 V gave
14.19 ns; it would need a clamp bias beside the cascode gates and a redraw of
the OTA, and was not built.

The planted fault on the CF reset switches had been checked at 4u/8u. With
the new output switches that size gives 0.651% of leak at ss_hot, under the
0.7% row, so it is no longer caught; 2u/4u gave 0.709%, too near the row to
stand as a test. The planted fault now makes them 1u/2u, which gives 2.59%.

25. CI over its CPU budget on a slower machine
----------------------------------------------

The run of ``.ci/run`` on the commit "CF output switches in their own well on
the output" took 12,721 s of CPU and 1,709 s of wall time, over the
12,000 s that keep a 2-core machine inside CI's 120 minutes. The run before
it, on nearly the same netlists, took 8,908 s on the machine of the earlier
runs. Every bench grew alike: from the times of the run folders, the 60
mismatch samples took about 6,900 s (4,900 s before), the five whole-circuit
runs 2,610 s (1,790 s) and the integrator 534 s (404 s). The integrator at
ss_cold took 83 s of CPU alone on this machine, with the former and the
present circuits alike (82.3 and 83.4 s), and 117 s inside CI, so the growth
is the machine under a full load, not the circuits. Time points were cut
where the figures hold, on samples 1 and 2 at ss_cold and ss_hot with
``signoff sim``:

==========================================  =========================  ===========
Trial                                       Figures moved              CPU
==========================================  =========================  ===========
whole-circuit run, trtol 14 (xtrtol 14)     tone 0.013 dB at tt;       -19% at tt
                                            "timestep too small" at
                                            13.6 us at ss_cold
mismatch path deck, reltol 1e-3             path difference 0.041%,    -36%
                                            leak 0.096%
mismatch path deck, reltol 3e-4             path difference 0.011%,    -10 to -19%
                                            leak 0.009%
integrator, 0.5 ns step limit               settle_ns 15.03 to 15.19   none
offset deck, 1 ns step limit                none in four samples;      about -5 s
                                            "timestep too small" in    a sample
                                            ss_cold sample 18 in CI
==========================================  =========================  ===========

The run of ``.ci/run`` on the commit "Mismatch path deck at reltol 3e-4 and
offset deck at a 1 ns step, for CI's CPU budget" took 9,516 s of CPU and
1,273 s of wall time, but the offset deck stopped with "timestep too small"
at the comparator's clock node in ss_cold sample 18, so the mismatch rows had
no value there and the run failed. The offset deck is back at its 0.2 ns
limit. The mismatch path deck keeps reltol 3e-4, within the 0.016% that its
trtol was allowed. The others were not taken. About half of the path deck's time points fall in the 1 us before
the reset is released, where the common modes wake up (entry 14); that wait
is the remaining lever, through the CMFB's refresh capacitors, and was not
tried here.

26. Transfer phase ringing at ss_cold after CF grew to 6 units
---------------------------------------------------------------

Resonator 1 was resized to k1 = 1/3 for the fourth-order mode (CF and each
storage capacitor 6 units of 51.4 fF instead of 5). The integrating phase at
ss_cold improved from 15.03 to 12.64 ns, but the transfer phase
(``integrator.settle2_ns``) rose from 13.64 to 21.83 ns with a 32% overshoot
at the start of phi2 and ``loop.pm2_deg`` fell to 58.8 degrees. Probing the
storage plates showed the write-switch output plate lagging an output near
0.67 V by several ns. The cause was the same as in entry 24: the write
switches' pmos sat in a well on VDDA and were in weak inversion there, with
the nmos off. The four write switches now have their pmos well on the
output they serve, and the well's capacitance to the substrate is estimated
at 70 fF on each output instead of 30 fF, since three switches share it.
``signoff sim`` gave a settle2_ns of 12.51 ns and a pm2_deg of 61.5 degrees at
ss_cold. The fallback, CF at 5 units with smaller Ci and DAC units, was not
needed.

27. OTA2 at full current in the second-order mode
-------------------------------------------------

The first top level fed OTA2 from the shared bias lines and powered it down
through its own PD pin only. The OTA's PD pin clamps its outputs and CMFB
node, but its sources and sinks stay biased from VBP and VBN, so the
second-order mode drew 0.95 mW at tt against 0.55 mW. OTA2 now takes VBP and
VBN through tgates opened by PD2, and its own lines are clamped to VDDA and
VSS as the bias block clamps its lines in power-down. The second-order mode
then drew 0.553 mW at tt (``signoff sim ... modulator --corner tt``).

28. Runs stopped by a time reversal at the reset release and at VALID
---------------------------------------------------------------------

With resonator 2 in the netlist, ``powerdown`` at ff_hot stopped in both modes
with "time reversal in Icarus Shim VPI" at each release of RST, 775 ns after
each enable, at a rising clock edge. A 0.5 ns step limit did not help. The
co-simulated sequencer now sends RST out 22 ns after the edge, as it does the
dither (entry 19), which moves the release to the end of phi1 in both modes.
The CI run on the commit "Fourth-order mode on transistors: pin M4 in the
sequencer, resonator 2 with its own phases and OTA bias gates, comparator 2,
mode rows and the DC-step bench" was stopped once its second-order
whole-circuit run at ff_hot had ended with the same error at 1.575 us, the
rising edge at which VALID rises; ``make modulator4-fast`` ended so at ff_hot
in the fourth-order mode. VALID now leaves the
wrapper 22 ns after the edge as well, so the benches read the wake-up 22 ns
later than the logic makes it (1.497 us instead of 1.475 us).

29. Resonator 1's noise does not follow its capacitors
-------------------------------------------------------

The mode needs at most 1.07 mV of input-referred noise a sample on
resonator 1 (Fourth-order mode, section 4); the cell at k1 = 1/3 gives
1.51 mV at tt and 1.72 mV at ss_cold (``model4``). Three sizes of Ci1, CF1,
the storage pairs and DAC1, all scaled by m with k1 kept, were run in the
noise bench at tt:

=====  ============  ===============================================
m      Unit width    Input-referred noise at tt
=====  ============  ===============================================
1.2    6.36 um       1437 uV (settling with resonator 2's load 16.49 ns at ss_hot)
1.5    7.115 um      1357 uV
3      10.086 um     1136 uV (settling not run)
=====  ============  ===============================================

The noise falls far more slowly than 1/sqrt(m). About 150 fF of fixed load
on each output (wells, wiring, comparator, resonator 2's link) sets the OTA's
noise bandwidth beside CF, so capacitance alone cannot reach 1.07 mV. The
remaining levers are the OTA's noise factor and gm, which change the drawn
OTA and need a redraw; they were not tried. The noise factor is bounded by
the OTA's swing: halving the gm of the sinks and top sources against the
input pair's at the same current needs about twice their overdrive, and the
row ``ota_swing`` holds only 45 mV of margin at ss_hot (545 mV against
500 mV) in the 1.08 V folded cascode. Resonator 1 is kept at m = 1.

30. Noise bench fixed at k = 0.4
--------------------------------

The noise bench referred the state noise to the input with k = 0.4 written in
the deck, so after the resize to k1 = 1/3 it read the input-referred noise
17% low. It now takes k from the capacitors of the netlist and prints it as
``k_ratio``, and the DAC capacitor's kT/C term uses its own ratio.

31. Whole-circuit runs twice as long with resonator 2
-----------------------------------------------------

Resonator 2, its phase generator, comparator 2 and their registers are in the
macro in both modes, so every whole-circuit run carries about twice the
devices. On a 2.6 us run of the second-order mode at tt the time points and
Newton iterations were the same as without resonator 2 (42,303 against
42,624 iterations), but the transient took 181 s against 90 s, 85% of it in
loading the device models; KLU in place of Sparse took 1% off. Cheaper
settings were tried on the modulator, power-down and mismatch benches:

=============================================  ==================================================
Trial                                          Result
=============================================  ==================================================
vntol 10 uV, abstol 0.1 nA (2.6 us at tt)      -10% CPU
trapezoidal integration with the above,        -27% CPU (799 s against 1,101 s), tone within
whole run at tt, second-order mode             0.001 dB, power within 0.2%
the same, fourth-order mode at ss_cold         "Timestep too small" at 10.78 us
the same on the power-down bench at ff_hot     time reversal in the co-simulated sequencer
a 10 ns step limit on the power-down bench     time reversal in the co-simulated sequencer
mismatch path deck from its operating point,   at ss_cold without mismatch, release at 525 ns
powered from the start, 1 TOhm shunts          read the paths 0.090% apart against 0.017% at
                                               1025 ns, k 1.5% high; 275 ns read 5.9%
=============================================  ==================================================

None was kept. CI's CPU with the mode is given in the README (section 2.1).

32. Power-down run stopped at ss_cold
-------------------------------------

The CI run on "Co-simulated valid leaves 22 ns after the edge, as rst and
the dither do" gave no power-down current at ss_cold. ngspice stopped with a
time step too small at 4.705 us, in the third wake-up, where comparator 1
resolved a zero input: RST held both outputs of resonator 1 equal, the latch
took 3.5 ns to leave its metastable point, and the step collapsed as the SR
latch flipped. A 10 GOhm shunt in place of 1 TOhm stopped at the same time.
The power-down bench now runs at abstol 0.1 nA. At ss_cold it passes the
event with 12,033 time points to 4.9 us (the same run at reltol 5e-4 passed
with 14,300), and at ff_hot it reads 0.834114 uA against 0.834117 uA before.
