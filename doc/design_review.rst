Design review
=============

The plan was reviewed against the requirements before design work, with concrete cases worked through it by hand.
The table keeps each finding with its failing case, its severity, the fix that the design carries and the bench or
run that covers it. A later reading of the plan added the cases S1 to S3, each checked by the shortest simulation
that shows it and listed the same way. A reading of the revised plan after the first landing added T1 to T5, each
then checked against the landed design, by simulation where one could settle it. A reading of the landed design for
faults that no bench showed added U1 to U4, each confirmed or settled by a run, and a reading of the plan for the
work after the specification added V1 to V5. A reading of the design with the short mode added W1 to W5, each
settled by a run, and a reading of the plan for the work after it added X1 to X5. A reading of the production
test's documents added Y1. The figures in the failing cases of R1 to R12, S1 to S3, T1 to T5 and V1 to V5 are hand
arithmetic on the plan, not simulations, except where a case says it was measured; the figures in the other columns
name their runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector was re-armed 3.7 us after the trigger, while the tail of an 80 fC pulse was still 51 to 59 mV
       at ss_cold. A one-way detector kept that level, so a following 1.6 fC pulse (16 mV) and a trigger with no
       pulse both read about code 85 instead of 50.
     - Serious
     - A 1 uA bleed on the hold node while idle lets the detector follow the shaper both ways. The bleed stops at
       the trigger, and the hold is reset by a 20 uA sink with the loop closed.
     - ``convert`` bench (no pulse, 80 fC, then 1.6 fC) and ``channel`` bench (each small charge 12 us after a
       large one), every corner for ``channel``.
   * - R2
     - A reset to VSS made every re-arm a 0.3 V step. At 45 deg of phase margin the detector overshot by about
       70 mV and held it, against 18 mV of signal at 1.6 fC, tilting the endpoint fit by about 5% of full scale.
     - Serious
     - The loop-closed reset of R1, so the detector lands in linear tracking, and a phase margin of at least
       60 deg for the detector loop.
     - ``stability`` bench (``pd_pm_deg``), and the ``convert`` bench, whose no-pulse code is the pedestal.
   * - R3
     - The longest time constant comes with slow passives at 85 C (res_high_po has a positive temperature
       coefficient, and the MIM model adds a width term), up to 34% over nominal. At 0.42 us that left 0.41 to
       0.49% of the peak at 6 us before any pole-zero residue.
     - Serious
     - tau centred at 0.38 us, and a fourth corner ss_hot (ss, 1.7 V, 85 C, res and cap high).
     - ``baseline`` bench at ss_hot.
   * - R4
     - A fixed ladder voltage on the feedback device's gate gave 34 to 84 nA at ff_hot (590 to 940 e- of noise)
       and under 0.1 nA at ss_cold, where the device cannot carry the 1 nA leakage.
     - Serious
     - VG_F comes from a diode-connected replica of the feedback device with its source at VCM_FE, fed a few nA
       from the bias block. The device runs in strong inversion at about 25 Mohm.
     - ``noise`` bench (``enc_e``) at every corner, and the ``channel`` bench's 12 us spacing.
   * - R5
     - With a passive CR ahead of the first RC stage, the CR node jumped with the CSA step, the PZ copy saw
       another drain voltage than the feedback device, and its reverse current clamped the node near 0.1 V,
       compressing codes above about 25% of full scale.
     - Serious
     - C_d and the PZ copy end on OTA 1's virtual ground at VCM_FE, and OTA 2 carries both low-pass poles (a T
       network at its input, R2 || C2 in its feedback). The offset budget at V_BL grew to 45 mV at 3 sigma.
     - ``channel`` bench (``inl_pct_fs``) at every corner, ``shapes`` bench, and the ``convert`` bench's mismatch
       samples.
   * - R6
     - The ENC budget left out the shaper's own noise. With N = 10, R1 and the PZ copy added 115 to 190 e-.
     - Moderate
     - N = 20 and every term budgeted.
     - ``noise`` bench (``enc`` and ``enc_stretch`` rows).
   * - R7
     - A complementary detector input pair crossed over mid-scale with an offset step of about 2.3 mV sigma,
       0.77% of full scale at 3 sigma.
     - Moderate
     - One input type over the whole range, a native nfet_03v3_nvt pair.
     - ``convert`` bench mismatch samples (``function_typical``). A mismatch run of the channel's INL has not been
       run yet.
   * - R8
     - With the MIM width term, Cf is 12.9% low at cap low, so 80 fC reached 1.336 V at the detector, 1.366 V with
       offsets, against a 1.35 V range.
     - Moderate
     - Full scale of 0.85 V at tt (0.98 V at ff_hot), and a detector range of 0.3 to 1.35 V at 1.7 V.
     - ``channel`` bench at ff_hot. The crossing run with fast passives at 1.7 V has not been run yet.
   * - R9
     - A 30 ns trigger is missed 70% of the time by a 10 MHz synchroniser.
     - Moderate
     - TRIG must stay high for at least two clock periods.
     - Logic bench (``benches/logic``), which triggers for the two-cycle minimum and again while busy.
   * - R10
     - A ramp conversion near code 1023 left the hold at 1.4 V, and the next 1.6 fC injection read 1023.
     - Moderate
     - The hold reset runs after every conversion in both modes, after RST_N and on every change of TEST_RAMP.
     - Logic bench (a conversion in each mode, a change of TEST_RAMP, RST_N during a conversion), and the
       ``test_paths`` bench's ``ramp_then_injection`` row (1.6 fC injected right after a ramp conversion at
       1.30 V) at every corner.
   * - R11
     - Stepping INJ back to rest injected -80 fC, and the CSA output sat at its floor.
     - Moderate
     - INJ returns to rest at 10 mV/us or slower, outside conversions.
     - ``test_paths`` bench at every corner (``injection_return`` row). After its last injection INJ ramps back to
       1.0 V at 10 mV/us, and 1.6 fC from the sensor 18 us later must read within 2 LSB of 1.6 fC before any
       injection. The tester procedure, which must do the same, is not built yet.
   * - R12
     - Hold droop allowed 1.3 nA over a 2.7 us hold, and 0.3 LSB of comparator noise alone limits SNDR to 58.8 dB.
     - Moderate
     - Under 0.9 nA on the hold node with the bleed off, and 0.2 LSB rms of comparator noise.
     - ``hold_leakage`` bench at every corner (detector isolated, bleed and reset off, ramp gate open and the
       preamp's input, the hold node swept from 0.3 to 1.35 V) and ``comparator_noise`` bench at every corner
       (``.noise`` of the preamp loaded by the StrongARM, referred to its input). The latch's own noise is not
       in that estimate, because ngspice has no periodic noise analysis.
   * - S1
     - A pulse whose trigger is ignored during BUSY can peak just as the reset sink turns off. The 1 uA bleed
       then takes 6 us to bring the hold node down, and a small pulse that follows reads about 140 codes high.
     - Serious
     - A trigger edge seen while busy restarts a 6 us count, and the loop-closed reset with its 20 uA sink and
       BUSY stay on until the count ends.
     - ``sequence`` bench on the whole channel at every corner (``ignored_trigger`` row: 8 fC after an ignored
       80 fC against 8 fC alone), and the logic bench, which checks that the reset holds for the count.
   * - S2
     - No bench drives RAMP or INJ on transistors. At ss_cold and 1.7 V a complementary ramp gate has only
       0.85 V of gate drive at mid-scale, so the hold node may not reach RAMP within the wait.
     - Moderate
     - The ramp gate is 8/0.5 um (NMOS) and 16/0.5 um (PMOS), which settles the hold node to within 0.01 mV of
       RAMP in the wait at ss_cold (``test_paths`` bench) and leaks 32 pA onto it at ff_hot (a block run of
       the switches with RAMP at VSS and the hold node at 1.35 V).
     - ``test_paths`` bench at every corner: ``ramp_settle`` at 0.35, 0.85 and 1.30 V, ``injection_match``
       (a 0.4 V INJ step against the sensor's codes at the injected charge) and ``ramp_then_injection``.
   * - S3
     - If TRIG were read as a level, a 5 us trigger would start a second conversion of the baseline when BUSY
       ends, and a trigger spanning the end of BUSY would start a late conversion.
     - Moderate
     - Only a rising edge of the synchronised TRIG, seen while idle, starts a conversion. TRIG must go low before
       the next one.
     - ``sequence`` bench on the whole channel at every corner (``trigger_edges`` row: a 5 us trigger and one
       over the end of BUSY), and the logic bench.
   * - T1
     - At ss, 1.7 V, -40 C with fast passives the CSA's ceiling was put at 1.30 V, so charges above about 61 fC
       would clip. Measured instead, nothing clipped (CSA output 1.36 V, 80 fC at code 948), but the channel's
       INL there was 0.475% FS, the least margin of any case, before extraction and mismatch.
     - Serious
     - The bow, the same at every corner, came from the CSA's loop speed into C_d acting on the feedback
       device's nonlinearity. The CSA's third cut adds a Miller output stage and crosses at 11 to 15 MHz
       instead of 3 MHz, which took the channel INL to 0.23% FS at tt and 0.29% at ff_hot (channel bench on
       the branch of that change, design notes). The crossing is a corner of its own in ``make crossings``,
       with a mismatch run of the channel there: 0.175% FS without mismatch and 0.099 to 0.184% FS over four
       samples, 80 fC at code 931 to 941 (extracted DAC, ``doc/corners.rst``).
     - ``make crossings`` (``doc/corners.rst``), the ``inl`` row at every corner on the extracted DAC, and the
       ``inl_mismatch`` row (eight samples at tt).
   * - T2
     - Taking tau = 0.43 us from the 0.86 us peaking at tt gave a 0.5 to 0.6% tail at 6 us at ss_hot.
     - Rejected
     - No change. A fit of the 64 fC pulse at tt gives tau = 0.384 us and a 75 ns delay from the CSA's rise and
       the OTAs' bandwidth, and the baseline bench gives 0.117% FS at ss_hot (CI run of commit 1453b1b).
     - ``baseline`` row at every corner.
   * - T3
     - The analog blocks drew 0.486 mA at tt, and the logic, which runs in Icarus and draws nothing from VDD in
       the power bench, may add up to 0.04 mA, so the supply row could pass while the chip is over.
     - Serious
     - The analog figure stayed at or under 0.68 mA until the power bench counted the logic's share. The bench
       now runs the synthesised gate netlist in its own transient and adds OpenSTA's estimate from that run's
       activity.
     - ``power`` bench at tt: 0.647 mA, of which 0.632 mA analog and 0.015 mA logic (CI run of commit f8de7df).
       The routed block with its clock tree and wires draws 0.0264 mA (``make routed-power`` on commit
       fa376a2 outside CI, activity from the logic bench).
   * - T4
     - Returning INJ to rest at 10 mV/us drives 1 nA into IN against the leakage, so V_BL falls by about 16 mV
       and recovers with R_f Cf. A step taken right after a return would read up to 11 LSB low.
     - Moderate
     - The injection bench and the tester procedure (``make tester-proc``, ``doc/tester.rst``) wait 18 us after
       each return.
     - ``test_paths`` bench at every corner (``injection_return`` row). At tt the shaper's output sat 15 mV low
       at the end of the return and was back within 0.2 mV after the wait.
   * - T5
     - Once the array is drawn its schematic is only LVS's reference, so a unit count slip in the DAC generator
       moves no simulation, and a comparator offset or noise cannot move DNL either.
     - Serious
     - The drawn array gets its own row (each bit line's extracted capacitance against 2^k times the BD unit),
       and its planted fault moves one MSB unit onto the B8 line. The model's weights come from a transient of
       the extracted array through the schematic switches, and its fault lives on that path.
     - ``signoff/sar_dac.toml`` (``unit_ratio`` row and its fault, which LVS also refuses). The model's weights
       come from carry steps of the extracted array through the schematic plate drivers, and its planted fault
       (the drivers of B4 and B5 crossed) gives 16.0 LSB of DNL and 256 missing codes in every sample (CI run of
       commit 3505d97).
   * - U1
     - The baseline row ran without mismatch. At ss_hot, 30 mismatch samples of the baseline bench gave 0.004 to
       0.47% FS and a mean plus 3 sigma of 0.58% FS against 0.5%, from the threshold mismatch between the
       feedback device and the mean of its 20 copies (measured on the design of commit b7d295c).
     - Serious
     - The feedback device is 0.84/60 um in three 0.84/20 um segments, the same W/L at four times the area. The CSA's output
       stage and compensation were reworked for the larger copies on its output (design notes).
     - ``baseline_mismatch`` row: the baseline bench at ss_hot, 30 samples, mean plus 3 sigma, 0.438% FS in the
       CI run of commit f8de7df (five draws on the way gave 0.34 to 0.44% FS).
   * - U2
     - Sixteen samples hold a 3 sigma figure only loosely. Two draws of the offset rows gave a sigma of 6.4 and
       13.4 codes, and 100 samples at ff_hot gave 969.4 for 80 fC (limit 985) and 47.2 for 1.6 fC (limit 40).
     - Moderate
     - None to the circuit. ``make offsets-100`` runs the offsets bench over 100 samples at ff_hot outside CI, and
       CI keeps its 16.
     - ``make offsets-100``, recorded in ``doc/corners.rst``, and the ``offset_pedestal`` and
       ``offset_full_scale`` rows in CI.
   * - U3
     - The start-up row checks only the bias currents. From all-zero supplies at tt V_BL was 231 LSB off its
       settled level at 1 ms, 40 at 2 ms and 0.14 at 6 ms, so a conversion in that time gave a wrong code
       (measured on the design of commit b7d295c).
     - Serious
     - See V1. The host holds RST_N low for at least 100 us after VDD reaches 90%, and the datasheet states the
       ready time.
     - ``ready_time`` row: the ``power_up`` bench at every corner, 48 to 79 us in the CI run of commit f8de7df,
       and at the four crossings in ``make crossings`` (``doc/corners.rst``).
   * - U4
     - The ENC was integrated from 1 kHz, but no restorer removes slow drift of V_BL, which OTA 2 carries with
       a gain near 7. From 10 mHz the ENC at ss_hot was 269 e- against 262 e- (measured on the design of commit
       b7d295c).
     - Small
     - The noise bench integrates from 1 Hz.
     - ``enc`` and ``enc_stretch`` rows, 273.6 e- at ss_hot in the CI run of commit f8de7df.
   * - V1
     - A bypass of the reference filters alone cannot bring the ready time under 1 ms. VG_F's replica hung from
       the filtered VCM_FE, so its charging current crossed 3.7 Mohm, where 1 LSB at V_BL is 47 pA, and the
       larger feedback device of U1 would have taken the ready time near 5 ms.
     - Serious
     - The replica takes its source from a divider of its own and is five feedback devices at 2.4 nA each, so
       VG_F settles in tens of microseconds without touching VCM_FE. BYPASS from the logic shorts both
       reference filters while RST_N is low. Its switches are off in operation with no DC across their
       channels, so only their junctions leak to VSS, and every bench's operating point carries that. Their opening steps V_BL by 0.18 to 0.41 mV, under half an LSB, for a few
       microseconds (``power_up`` bench in the CI run of commit 4f3d448).
     - ``ready_time`` row at every corner, and the ``noise`` and offset rows with the switches off.
   * - V2
     - An 80 fC pulse 0.25 us before the isolation of an 8 fC event, with its trigger 0.1 us after the pulse,
       reaches the control two to three clocks after the isolation. A flag that looked only up to the isolation
       let the hold read about code 270 for 147 with no warning.
     - Serious
     - PILEUP rises with VALID when a second trigger edge comes after the event's trigger and up to 4 cycles
       after the isolation. The datasheet states the pulse-pair limit of one trigger edge (about 0.3 us).
     - Logic bench (second edges in the wait, at isolation plus 4 and plus 5 cycles, after the conversion) and the
       ``pileup_missed`` and ``pileup_false`` rows of the ``sequence`` bench at every corner, both 0 in the CI
       run of commit 675add0.
   * - V3
     - The short mode's slew budget had been put on the detector, which needs no more current: it lags the rise
       by about 70 mV at ff_hot and catches up before the peak, while 2.7 times its current would take its margin
       under 60 deg. OTA 2's class-A output (50 uA) was left out, and at ss, 1.7 V, -40 C with fast passives the
       short mode needs about 54 uA into 12.7 pF.
     - Serious
     - The detector is unchanged. OTA 2's output stage is 1.4 times wider, about 75 uA in both modes (design
       notes, "OTA 2 slewed in the short mode").
     - ``short_front_end_inl`` at the four crossings (``sopulse_crossings``), 0.05 to 0.12% FS against 0.25,
       the short mode's whole-channel rows, and ``supply_current``, 0.669 mA, all in the CI run of commit
       675add0.
   * - V4
     - A mode pin handled as TEST_RAMP is handled drops a trigger that comes in the cycle of the change with no
       stretched reset (8 fC 2 us later would read about code 670), never serves a change that comes while busy,
       and resets for 8 cycles, 2.1 tau, too short for a switched-out plate that drifted 20 mV.
     - Serious
     - A change waits until the channel is idle and runs a 30-cycle hold reset, and a trigger in the cycle that
       serves it is treated as a trigger seen while busy. Stage 2 scales its resistors instead of switching its
       capacitors out, so no plate is switched out at all (design notes). The TEST_RAMP change takes the same
       treatment of a trigger in its cycle.
     - Logic bench (change while busy, change and trigger in one cycle, each mode's wait and stretched reset),
       the planted fault ``mode_served_in_reset.patch``, and the ``mode_change`` row of the ``channel_short``
       bench, which starts from the standard mode's operating point and changes back after 100 us in the short
       mode (at most 1 LSB in the CI run of commit 675add0).
   * - V5
     - Short-mode copies of the whole-channel benches would take CI to about 220 core-minutes.
     - Moderate
     - One whole-channel deck per corner carries the short mode's rows (mode changes, ten charges, three
       shapes), its block benches are the short ones (baseline, noise, shaper stability), the detector's loop is
       not rerun, and no bias moves with the mode, so the power bench runs the standard mode only.
     - The bench-time table of the README: the CI run of commit 675add0 took 190 core-minutes.
   * - W1
     - The baseline held its row over mismatch only by the draw. Four draws of 30 samples at ss_hot gave 0.515,
       0.480, 0.410 and 0.443% FS against 0.5, and the row went from 0.438 to 0.515% FS when the short mode's
       devices, off in the bench, moved every later device's draw.
     - Serious
     - A 22 fF trim MIM beside C_d centres the signed tail, and 10 pF on VG_F in place of 5 pF cuts the tail's
       sensitivity to the feedback device's mismatch by a fifth (design notes, "Baseline over mismatch with
       margin", with the two area attempts that were not taken).
     - ``baseline_mismatch`` in CI, and ``make baseline-draws`` over four draws: 0.212 to 0.300% FS (``signoff
       sim`` on commit 2eb9fd6, ``doc/corners.rst``).
   * - W2
     - The short mode's baseline at 4 us missed over mismatch, 0.514% FS on the CI seed, and no row showed it.
     - Serious
     - The new row ``short_baseline_mismatch`` (ss_hot, 30 samples, 3 sigma, 0.5% FS) and the fix of W1.
     - ``short_baseline_mismatch`` in CI, and 0.250 to 0.377% FS over the four draws (as W1).
   * - W3
     - TRIG had no maximum high time, so a second pulse that came while TRIG was still high (0.6 us after 8 fC)
       made no edge, PILEUP stayed low, and the held peak took part of the second pulse.
     - Moderate
     - TRIG is high for 0.2 to 0.3 us and low for at least 0.2 us, so pulses 0.6 us apart get edges of their own
       (datasheet, pins and pulse-pair limit).
     - The ``sequence`` bench's trigger of 0.3 us with 40 fC 0.1 us after its fall and a second trigger after
       0.2 us low, counted by ``pileup_missed``, and the logic bench's 3-cycle trigger, 2 cycles low and a second
       trigger in both modes.
   * - W4
     - At ff_hot the model put 1.6 fC two or three codes under the transistors and 80 fC two over, in both modes,
       a gain error of about 0.5% whose cause was not told apart.
     - Moderate
     - The cause is the hold node's capacitance, not a leak (X5). After a held peak the isolated detector's tail
       floated high and cut the native device on HOLD off, while in ramp mode, where the model's sweep is taken,
       that device stayed inverted: about 45 fF more on the node in the sweep than in a conversion (9.142
       against 9.094 pF at ff_hot). With EN low the tail is now pulled to VDD by one switch and the fold
       sources stay on, so the state no longer depends on the last peak. The model is unchanged.
     - The ``hold_state`` row at every corner (the swing from a held level to the threshold after a held peak
       against ramp mode, at most 0.25 LSB; 0.0001 LSB at ff_hot on commit 7e4676c), ``model_agreement`` and
       ``short_model_agreement`` at every corner in CI, and the channel bench at ``ff_hot_1v7`` (1 LSB,
       ``doc/corners.rst``).
   * - W5
     - BUSY falls about 4.3 us after a trigger (3.6 us short) while the tail needs 6 us (4 us), so an event
       accepted in between converts on the tail with no flag (up to 2 codes high at ss_hot).
     - Moderate
     - PILEUP also marks an event whose trigger comes within 60 cycles (40 short) of the previous accepted
       trigger. The dead time is unchanged.
     - Logic bench (the first cycle a trigger is accepted, the last cycle in the window and the first after it,
       in both modes), and the ``sequence`` bench's 24 fC 4.5 us after its predecessor and short-mode 8 fC
       3.6 us after 80 fC, counted by ``pileup_missed``, with clean events counted by ``pileup_false``.
   * - X1
     - The split of the tail's spread was thought to be fitted on the tail's magnitude, which would understate
       the share of D.
     - Serious
     - The fit is on the signed tail, which the baseline bench now prints with D. The share that follows D is 0
       to 0.26 of the variance in the draws run for this work, and the devices' own ratio the rest. The signed tail is centred
       first, as the cheapest lever.
     - The baseline bench's ``tail_pct_fs``, ``tail_4us_pct_fs`` and ``sum1_offset_mv`` in every run.
   * - X2
     - The area lever's costs fall on CI time, the ready time, the bow and the CSA's margin.
     - Serious
     - Both area steps were run and their costs recorded, and neither is taken: 1.78 times the area raised the
       tail's sensitivity as much as it cut the mismatch, and four times cost the CSA 11.5 deg and the detector's
       row (design notes).
     - The design notes' attempts 2 and 3, with their stability runs at ff_hot.
   * - X3
     - A drawn feedback device adds capacitance beside Cf that its own row cannot see: 1 fF from IN to CSA_OUT is
       0.67% of Cf, about 0.065% FS of tail at ss_hot, and with C_d as schematic nothing balances it.
     - Serious
     - The whole pole-zero network is one drawn leaf (feedback device, copies, replicas, Cf, C_d with its trim,
       C_inj). Every MIM unit, Cf's too, carries the same met4 cross, so the extracted IN to CSA_OUT beside Cf
       that C_d's side does not carry is -0.064 fF (2.891 fF raw, one unit's share of 59.12 fF from SUM1). IN
       leaves on its own side between VSS shields.
     - ``signoff/pz_network.toml``: the ``tail`` row (0.0010% FS at ss_hot, extracted, against 0.05) and the
       ``in_coupling`` row (0.064 fF against 0.3), the planted fault that brings IN beside the CSA_OUT strap
       (caught by ``tail``, 0.142% FS); every bench of ``signoff/sopulse.toml`` on the extraction.
   * - X4
     - A higher overdrive needs VG_F below the 0.1 V it has at ss_cold, and one copy more or less is 5% of ratio.
     - Moderate
     - Neither lever is used. The mean is set by the trim MIM (2 fF/um2, 0.75% of C_d for 22 fF).
     - As W1.
   * - X5
     - A run at ff, 1.9 V, -40 C cannot tell a leak from a capacitance, since a device near threshold on the
       hold node loses its conduction and its gate capacitance together as it cools.
     - Moderate
     - Two runs at ff_hot told them apart. A conversion stretched to 400 ns a cycle gave the codes of the 100 ns
       one (925 and 75), where the 20 nA leak the bend needs would have cost 8 LSB, so the cause is a
       capacitance. The hold node's swing to the threshold after a held peak against ramp mode then found the
       45 fF (W4).
     - Design notes, "Model steeper than the transistors at the fast corners", attempts 3 and 4 (development
       decks outside CI), and the ``hold_state`` row that keeps attempt 4 at every corner.
   * - Y1
     - Documents gave INJ's charge as dV x 0.1 pF at every corner; C_inj follows the MIM corner (34.9 to 46.0 fC
       for 0.4 V).
     - Moderate
     - Documents hold dV x 0.1 pF at tt only.
     - ``test_paths``, four corners, commit a3db208.
