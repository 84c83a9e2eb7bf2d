.. ============================================================================
.. design_review.rst  review of the plan, findings and their cover
.. ============================================================================

Design review
=============

1. Method
---------

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan. They worked concrete cases through it by
hand with the plan's own loop equations and simulated nothing. A second review
of the plan later added cases S1 to S3. Each finding below has its fix in the
plan and names the row, bench or test that shows the fix, or the pending row
that will show it once its part is built.

2. Findings
-----------

The table lists each failing case with its severity, the fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The loop is tonal. The ideal equations give 45 to 56 dB at -6 dBFS
       across the band, and 2 of 60 cases with 0.8% leak, 10 mV offset sigma
       and -68 dBFS noise fell below 46 dB.
     - SNDR is taken as the minimum of 60 seeded model runs with a fixed
       method (2^16 samples, Hann window, bin 16639, whole lobes). LFSR dither
       at the comparator is the remedy, tried in the model first.
     - rows ``sndr`` (every corner) and ``mismatch_sndr`` (60 samples), the
       least of 60 seeded model runs by ``model/figures.py``; the dither is
       built (Design failures, section 16)
   * - R2
     - serious
     - A 0.3 ns switch pole on a 3 ns loop time constant misses 0.1% in 20 ns.
     - Loop time constant at most 2.0 ns, switch poles inside the phase
       margin, slewing at most 1.5 ns.
     - row ``settling`` on ``benches/integrator.sp``, which runs the OTA with
       the resonator's own switches, capacitors and phase generator
   * - R3
     - serious
     - 350 MOS for 15 min a corner overran the 120 min CI limit.
     - At most 300 MOS and 10 min a whole-circuit corner.
     - ``time_points`` printed by the modulator bench; CPU time and device
       count in the README
   * - R4
     - serious
     - An OTA with 0.5 V of swing at ss_cold keeps about 0.35 V at ss_hot,
       below the peak state of k = 0.5.
     - k = 0.4 (peak state 0.36 V) and the swing budget at both slow ends.
     - row ``mismatch_swing``, the OTA swing of each mismatch sample less
       the model's peak state; ``benches/ota_dc.sp`` prints the swing
   * - R5
     - serious
     - With EN low and the clock held, a symmetric latch solves to its
       metastable middle and draws tens of uA at ff_hot.
     - PD forces the comparator into precharge and resets its SR latch; RST
       and PD clear the DAC register and DOUT.
     - row ``powerdown_current`` on ``benches/powerdown.sp``, which starts
       from a running macro; ``benches/comparator.sp`` prints the PD current
   * - R6
     - serious
     - An AC bench with static switches has no DC path at its summing nodes,
       so its margins describe an unbiased amplifier.
     - DC paths with poles three decades below crossover; the bench prints its
       operating point.
     - own row ``loop_bias`` (output common mode within 10 mV of VCMO);
       ``pm_deg`` is not printed when it fails
   * - R7
     - serious
     - VALID rises next to a phase edge, so the 10 mV settling row would judge
       switching ripple, and RST released at cycle 26 left 41% of the CMFB
       preset error.
     - Settling is sampled 3 ns before the clock edge that ends the VALID
       cycle, against the same point over the last 32 cycles. RST is released
       at cycle 16, VALID at cycle 30.
     - row ``wakeup_settling``; ``tests/test_modulator_post.py``
   * - R8
     - moderate
     - At 50 dB of OTA gain a round trip loses 1.1% of the state.
     - 60 dB at VCMO and 54 dB across the peak state at the slow corners.
     - ``benches/ota_dc.sp`` (gain figures); row ``sndr``, whose model takes
       the measured round-trip gain of each path and the OTA's gain curve
   * - R9
     - moderate
     - Switches sized for ss_cold at mid-rail load the OTA with about 1 pF and
       cost 0.2 to 0.3 mW of gate drive.
     - Output switches are sized with the OTA and counted in its load; power
       is split 0.60, 0.35, 0.07 and 0.03 mW.
     - rows ``power`` and ``settling``
   * - R10
     - moderate
     - The test tone's Hann lobe crosses the band edge, so an in-band sum
       reads 0.8 dB low.
     - Tone and image are summed over their whole lobes and kept out of the
       noise.
     - ``tests/test_spectrum.py`` (a tone at bin 16639 whose lobe crosses
       the band edge reads its own amplitude)
   * - R11
     - moderate
     - The transfer phase has a feedback factor near 0.45 and about 50
       degrees where the integrating phase has 60, so it rings.
     - The transfer phase settles to 0.1% in 20 ns with at least 50 degrees.
     - ``settle2_ns`` of ``benches/integrator.sp`` and ``pm2_deg`` of
       ``benches/loop.sp``, printed without a row
   * - S1
     - serious
     - The model's SNDR excludes the path image and harmonics, and a single
       tone 77.8 kHz above 5 MHz sends its third harmonic out of band. A tone
       at 5.020 MHz folds its third harmonic into the band, and the image at
       0.3% path mismatch costs 0.4 dB.
     - The model counts the image as distortion and takes the minimum over
       seeded runs with tones spread across the band, several within 26 kHz
       of 5 MHz.
     - row ``sndr``, on 20 odd-bin tones across the band (bin 16449 at
       5.020 MHz and four bins within 1 kHz of 5 MHz among them), 3 seeds
       each, image and harmonics counted as distortion; ``tests/test_spectrum.py``
   * - S2
     - serious
     - No bench looked at the transfer phase. Weak storage switches at
       ss_cold could leave 1% of the charge on CF, a leak and a notch shift
       the integrating-phase rows never see.
     - The integrator bench and the loop bench print the transfer phase too,
       and the model takes its leak and cross-path residue from the
       integrator bench's round trip of each path.
     - ``settle2_ns``, ``pm2_deg``, and ``gain_a``, ``gain_b`` and
       ``cross_pct`` (the share CF carries into the other path), which the
       ``model`` and ``mismatch`` benches measure and feed to the model
   * - S3
     - serious
     - Blocks that meet every budget (0.7% leak, 10 mV, -68 dBFS) gave 45.5 dB
       in the plan's own runs, so the dither remedy may be needed, and it had
       no place in the blocks, ports or power budget.
     - The LFSR dither and the comparator's dither input are carried as an
       open item of the model and comparator, to be tried in the model
       first.
     - the model's dither study (Design failures, section 16); the
       comparator's dither inputs, the sequencer's PRBS31 and the offset
       bench's trip point at both dither levels; rows ``sndr`` and
       ``mismatch_sndr``
   * - R12
     - serious
     - The OTA swung 366 mV against a 0.36 V peak state and gave 57.3 dB at
       ss_hot, and the integrator settled in 18.9 of 20 ns before extraction.
       A lone long sink cannot replace the sink cascode, since sg13_lv_nmos
       keeps gm/gds under 15 near 0.15 V of Vds at any length up to 4 um.
     - The sink cascode is removed. Each nmos cascode gate is driven by a
       small pmos-input amplifier that holds its fold node at VBNC, the drain
       voltage of the sink replica (0.12 to 0.15 V). The sinks hold 13 units
       (four fixed, nine on the CMFB node), RP is 25u and VCMO sits at 0.503
       VDDA. On the schematic ``ota_dc`` gives at least 61.9 dB (ff_hot) and
       546 mV (ss_hot), and ``integrator`` 18.2 ns at worst (ss_cold).
     - rows ``ota_gain`` and ``ota_swing`` at every corner, ``settling`` and
       ``phase_margin`` on the extracted OTA; ``mismatch_swing`` on the model
   * - R13
     - serious
     - Path B read back less than path A in all 60 mismatch samples.
     - The integrator run with the reset released one period later, so that
       path A came first, put path A low by the same amount (0.166% at
       ss_cold, 0.118% at ss_hot, 0.034% at tt, against 0.177%, 0.133% and
       0.038% with path B first). The sign followed the bench, so the bench
       was mended: ``benches/mismatch.sp`` has two reset segments, each led
       by one path, and reads each path with the other one empty, released
       after the common-mode loops settle (0.002% apart without mismatch at
       ss_cold).
     - row ``path_gain`` on ``benches/mismatch.sp``; the study runs are in
       ``doc/failures.rst``
   * - R14
     - serious
     - CI took 9,830 s of CPU, at least 82 min on 2 cores before the layout,
       the faults, the model and the flow.
     - The whole-circuit and power-down runs use reltol 1e-3 (half the time
       points; at tt the tone moved 0.003 dB), and the benches simulate the
       drawn OTA with its fingers merged (40 devices instead of 253). The
       CMFB kick run takes a 1 ns step limit in place of 0.2 ns (a quarter
       fewer time points, the kick within 0.01 mV at ss_cold), and the
       mismatch run a 1 ns limit with trtol 14 (40% fewer time points). On
       four samples at ss_cold (24, 4, 11, 1) the path differences read
       0.0523, 0.0501, 0.0362 and 0.0354% with the former settings, 0.0527,
       0.0501, 0.0525 and 0.0407% with the 1 ns limit, and 0.0486, 0.0462,
       0.0428 and 0.0515% with trtol 14 beside it, so a single sample moves
       by up to 0.016% against the row's 0.3%, about the spread of the 60
       samples themselves (sigma 0.015%). The mismatch run was not shortened,
       since an earlier reset release moved the path gains by up to 0.31%,
       and a bench-only precharge of the CMFB did not help (Design failures,
       section 14).
     - the CPU total printed by ``.ci/run``
   * - R15
     - moderate
     - The loop bench loaded the OTA with other switch and capacitor sizes
       than the circuit.
     - ``benches/loop.sp`` instantiates ``resonator_network``, the devices of
       ``circuits/resonator.spice`` themselves, and the comparator.
     - rows ``phase_margin``, ``cm_phase_margin`` and ``loop_bias``
   * - R16
     - moderate
     - The common-mode margin came only from an averaged CMFB.
     - ``benches/cmfb.sp`` kicks 100 fC into both outputs of the real OTA with
       its switched CMFB, in the resonator, and differences the run against
       the same run without the kick. It prints the recovery to 1 mV in
       cycles and the overshoot beside the AC figure of ``loop``.
     - figures ``cmfb.recovery_cycles`` and ``cmfb.overshoot_mv`` (no row)
   * - R17
     - moderate
     - The early phases led by 0.28 ns at ff_cold and 0.74 ns at ss_hot
       against 0.3 to 0.6 ns.
     - Not fixed in the committed netlist. A trial generator held the lead
       to 0.396 to 0.499 ns at the five corners and 0.397 to 0.497 ns at the
       crossings, and the integrator settled in 19.28 ns at ss_cold on the
       extracted OTA, but the whole-circuit runs at tt stopped with a time
       step too small as power-down was released (Design failures,
       section 15). The phases bench prints the lead.
     - figures ``phases.early_lead_min_ns`` and ``early_lead_max_ns``;
       pending row ``early_lead``
   * - R18
     - moderate
     - The least SNDR of the ideal loop on coherent odd-bin tones is 46.4 to
       47.5 dB, about 1 dB over the row.
     - The leak and the carried share are kept at or below the former values
       at the slow corners (gains 0.985 to 0.988 and 0.49 to 0.74% over the
       ss_cold and ss_hot samples of the former OTA). With the drawn OTA the
       60 samples of ``signoff run signoff/guarel.toml`` gave gains of 0.9862
       to 0.9893 and carried shares of 0.33 to 0.74%.
     - rows ``sndr`` and ``mismatch_sndr``, whose model takes the measured
       gains and carried share of the corner or sample

3. Review of the regulated-cascode OTA
--------------------------------------

The OTA change of R12 (regulated nmos cascodes in place of the sink cascode,
VCMO at 0.503 VDDA) went to one reviewer who had only the specification and a
one-page description of the new OTA, and who simulated nothing. The verdict
was to accept it with the findings covered. The description gave the top
sources as 160 uA a side, where the netlist has four units of 10 uA (40 uA);
V1 comes from that error in the description, not from the circuit.

The table lists each finding with what covers it now. A finding that no run
covers yet is listed in the pending row ``ota_review``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 44 40

   * - ID
     - Severity
     - Finding
     - Covered by
   * - V1
     - serious
     - The currents of the description do not add up at the fold node and
       exceed the reported power.
     - Error of the description. In the netlist the sinks (13 units) carry an
       input device (80 uA and the tail's 9 to 18% excess) plus a top source
       (40 uA). ``benches/ota_op.sp`` (``signoff sim signoff/guarel.toml
       ota_op --schematic``) prints Vds - Vdsat of every device at each
       corner; the OTA and its bias draw 379 to 421 uA.
   * - V2
     - serious
     - The cascode amplifiers may leave saturation at ss_cold, where their
       pmos inputs sit at 0.12 to 0.15 V.
     - In the same ``ota_op`` run every amplifier device keeps at least
       39 mV of Vds - Vdsat (the mirror output at ff_hot), 124 mV at ss_cold,
       and each amplifier has 22.0 to 23.7 dB of gain. The top sources and
       sinks run within -33 to +42 mV of the model's Vdsat, as planned for
       their 0.12 to 0.15 V. No mismatch run of ``ota_op`` has been made.
   * - V3
     - serious
     - Slewing turns one nmos cascode off and rails its amplifier, whose
       recovery could take 2 to 3 ns.
     - Row ``settling`` at every corner on the extracted OTA. The integrator
       run takes phi1 and phi2 steps of up to twice the peak state.
   * - V4
     - serious
     - The stability of the local regulation loops is not shown.
     - Partly. Row ``phase_margin`` is the main loop with the amplifiers in
       it, and the settling run would show a slow doublet. No loop gain has
       been broken at a cascode gate.
   * - V5
     - moderate
     - Settling has 3.7% margin at one corner and is not run over mismatch
       or at the crossings.
     - Row ``settling`` at the five corners; the crossings run (Crossings,
       section 2). Not run over mismatch.
   * - V6
     - moderate
     - The offset of a cascode amplifier moves its sink's Vds, and with it
       gain and swing.
     - Row ``mismatch_swing``, which takes the swing and the gain curve from
       the ``ota_dc`` run of each mismatch sample at ss_cold and ss_hot.
   * - V7
     - moderate
     - The common mode at ss_cold is slow after power-down and reset.
     - Traced to the switched CMFB, whose error falls by about 22% a cycle
       at ss_cold, and to VCMO, which the output-side switches load with the
       output common-mode error. ``modulator`` holds ``wakeup_settling`` at
       every corner. Not fixed (Design failures, section 14).
   * - V8
     - moderate
     - The power-down state and the start-up of the new nodes are not
       defined.
     - Partly. ``modulator`` wakes the macro from power-down at every corner,
       and ``powerdown`` measures the current. The cascode gates have no
       clamp in power-down. The clock was not held in each phase state.
   * - V9
     - minor
     - The amplifiers add noise.
     - Pending with the model's ``.noise`` estimate.
   * - V10
     - minor
     - Recovery from railing can leave memory of the previous path.
     - Pending with the model's image figure.
   * - V11
     - minor
     - Gain at VCMO alone does not describe gain across the swing.
     - ``ota_dc`` prints the gain at VCMO and the swing. The gain across
       the peak state is to enter the model.
   * - V12
     - minor
     - The comparator sees VCMO, 0.503 VDDA.
     - Row ``decision`` is run at VDDA/2, 3 mV from VCMO at 1.08 V.

4. Review of the built second-order macro
-----------------------------------------

The landed macro was read as a designer reads it, with netlists, benches, the
model, the layout picture, the integrator's waveforms at ss_cold and a
fresh-clone CI run. The table lists each finding with its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R19
     - serious
     - The ``sndr`` row was the least of 20 chosen tones (46.94 dB at
       ss_hot). Over every odd bin of the band the same model and
       parameters give 45.07 dB at ss_hot and 46.00 dB at tt.
     - Rows ``sndr`` and ``mismatch_sndr`` take the least over every odd
       bin of the band (bins 16129 to 16639), 3 seeds at a corner and one
       in a mismatch sample. Three attempts on the comparator dither
       (amplitude, spectrum, and where it enters the loop) lifted the worst
       corner to 45.48 dB at best (Design failures, section 20). The ideal
       equations give 43.23 dB over the band and the 1-bit error taken as
       white gives 44.75 dB, so the row is out of reach of this loop and
       stays pending with its best figure.
     - rows ``sndr`` and ``mismatch_sndr``, pending; test of the ideal
       equations' least figure in ``tests/test_model.py``
   * - R20
     - serious
     - No tone below -34 dBFS at any corner, a dynamic range of 34 dB.
     - The fourth-order mode. The second-order mode keeps its range, which
       the datasheet states.
     - ``model4`` prints the cascade's range (Fourth-order mode, section
       3); the mode's rows come with the mode on transistors
   * - R21
     - serious
     - The regulated cascodes' stability was not shown, and the integrator
       at ss_cold settled on a slow tail (18.77 of 20 ns).
     - A bench breaks each cascode loop at its gate in the integrating phase
       (``benches/cascode.sp``): 66.0 to 72.6 degrees at 135 to 194 MHz. The
       tail was not theirs. Runs with ideal switches traced it to the
       storage pairs' read switches at VCMO, now twice as wide, with the
       OTA's tail raised to 200 uA (Design failures, section 21), and to the
       CF output switches' pmos in weak inversion near a 0.7 V output, now in
       their own well on the output (section 24). Settling at ss_cold is
       15.03 ns; the rest is the cascode of the steered side, cut off on the
       largest steps, whose amplifier recovers in about 4 ns.
     - row ``cascode_phase_margin`` at every corner; row ``settling``
   * - R22
     - moderate
     - Power-down was judged from one phase state, and the cascode gates
       floated.
     - ``powerdown`` drops enable in each of A1, A2, B1 and B2 with the
       clock held at that phase's level and takes the worst current. The
       cascode gates are pulled to VSS in power-down.
     - row ``powerdown_current`` at its worst phase
   * - R23
     - moderate
     - The model imported a bench script for its tone figure, and scipy was
       imported nowhere.
     - The tone-amplitude method is in ``model/spectrum.py``, which the
       modulator's post script imports. The window and the FFT are scipy's.
     - ``tests/test_spectrum.py``
   * - R24
     - moderate
     - Settling and the cascode amplifiers' operating point were never run
       over mismatch.
     - ``make mismatch-settling`` runs both over the 30 samples at ss_cold.
       Settling took 14.26 to 17.15 ns, and the cascode amplifiers kept at
       least 83.2 mV of headroom (Design failures, section 24).
     - the datasheet's mismatch figures (section 4)
   * - R25
     - moderate
     - The early-phase lead is 0.28 ns at ff_cold and 0.74 ns at ss_hot
       against 0.3 to 0.6 ns.
     - Its cost was measured instead of a third generator. A copy of the
       generator with the delaying pull-down at 1.05 um put the lead at
       0.60 ns at ss_hot, and one at 1.55 um put it at 0.306 ns at ff_cold.
       Against the lead of that generator, before the drivers of A1 and B1
       were doubled (Design failures, section 22), integrator settling moved
       by 0.17 ns at ss_hot and 0.05 ns at ff_cold, the round-trip gains by
       0.004% and 0.007%, the carried share by 0.001% and 0.003%, and the
       tone error not at all, since the bitstreams were the same. With the
       doubled drivers the lead reaches 0.84 ns at ss_hot, which was not
       costed again.
     - figures ``phases.early_lead_min_ns`` and ``early_lead_max_ns``;
       pending row ``early_lead`` with the cost

5. Review of the fourth-order plan
----------------------------------

One reviewer, given the specification, the plan and the circuits, hunted
faults in the plan of the fourth-order mode by reading, hand calculation and
short runs of the plan's own equations. The mode is now built on
transistors, and each finding is covered as below.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The plan wrote the cascade in the signs where the input and the DAC
       enter with opposite signs. Built so, with resonator 1's DAC inverted,
       the loop has poles at 1.41 and runs away.
     - Equations in the cell's own signs. OUTP1 drives resonator 2's INP,
       both DACs keep their polarity and M4 changes none.
     - tests of ``model/loop.py`` that report an inverted DAC or a crossed
       link as unstable; rows ``link_gain`` and ``dac2_gain`` of the DC-step
       bench ``cascade_step``, which also prints ``cascade_sign``, and the
       planted fault ``cascade_link_crossed``; the agreement bench at
       m4 = 1 prints the tone's phase on transistors and in the model
   * - F2
     - serious
     - About 500 MOS in both modes and a 1,530-cycle transistor overload run
       exceed the CPU budget.
     - CPU budgeted on 500 devices, at most 12,000 s; the transistor
       overload check is a short burst.
     - the CPU total printed by ``.ci/run``; the burst is ``make
       overload4-burst``, outside CI
   * - F3
     - moderate
     - Overload detected from runs of equal decisions would reset the loop
       in normal operation.
     - Detect on the state magnitude, if a reset is needed at all.
     - row ``overload4`` of the model bench (recovery after 1,000 samples at
       0 dBFS), and ``make overload4-burst`` on transistors at tt
   * - F4
     - moderate
     - A clocked resonator 2 in the second-order mode pulls 5 to 7 uA from
       the shared VCMO divider.
     - Resonator 2's phases gated low and its blocks powered down by PD2.
     - power and tone rows of the second-order mode, row ``power2_mode``
       and ``powerdown``'s rows in both modes
   * - F5
     - moderate
     - Noise and settling both scale with capacitance, and the power of
       OTA1 did not follow from the trade.
     - Noise budget of -70 dBFS for the 62 dB row. The design note gives
       the noise that the row needs and what it costs OTA1.
     - Fourth-order mode, section 4; rows ``settling4``, ``phase_margin4``,
       ``sndr4`` and ``dynamic_range4`` (the last two pending)
   * - F6
     - moderate
     - M4 read during reset gives OTA2 15 cycles before VALID instead of 28.
     - M4 latched only while PD is high; a change after PD falls restarts
       from PD.
     - the logic bench, which changes M4 at every cycle of the wake-up and
       while VALID is high
