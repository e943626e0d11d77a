Crossings
=========

The locked corners of ``signoff/sopulse.limits.toml`` hold 1.8 V at ss_cold and 1.9 V at ff_hot with typical
passives. The specification's ranges (1.7 to 1.9 V, -40 to 85 C, the kit's process and passive corners) also
allow the crossings below, which CI does not run. ``make crossings`` runs them; its corners are in
``benches/crossing_corners.toml`` and its configuration in ``benches/crossings.toml``, which takes every bench and
row of ``signoff/sopulse.toml`` and adds the row ``channel_inl_mismatch``. Every figure here comes from ngspice on
the schematic, with the DAC array as its extraction (parasitics "c"), and is read from the target's logs in
``build/crossings/``. VREF is 1.2 V throughout.

.. list-table:: The crossings
   :header-rows: 1
   :widths: 22 8 8 8 12 42

   * - Corner
     - Process
     - VDD
     - Temp.
     - Passives
     - Why it is run
   * - ``ff_hot_1v7``
     - ff
     - 1.7 V
     - 85 C
     - fast
     - The highest front-end gain with the least headroom: 80 fC holds closest to the detector's 1.35 V ceiling.
   * - ``ff_hot_1v7_slow_rc``
     - ff
     - 1.7 V
     - 85 C
     - slow
     - The same with the longest shaper time constants (R3).
   * - ``ss_cold_fast_rc``
     - ss
     - 1.7 V
     - -40 C
     - fast
     - The slowest transistors with the fastest passives: the least INL margin without mismatch (T1).
   * - ``ff_cold_slow_rc``
     - ff
     - 1.9 V
     - -40 C
     - slow
     - Fast transistors against slow passives, the other way round.

Each block's shortest bench and the channel
-------------------------------------------

Run: ``make crossings``, first step (``signoff sim benches/crossings.toml startup stability noise baseline
hold_leakage comparator_noise dac_weights channel --corner`` with the four corners, ``--samples 0``), on the
circuit and benches of commit eec86f2, which CI signs off; the whole target, with its two mismatch runs, took
12.8 minutes with 8 jobs on 8 cores. Every row of the specification and of the project that these benches carry
is met at all four crossings.

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 11 11

   * - Figure (limit)
     - Unit
     - ``ff_hot_1v7``
     - ``ff_hot_1v7_slow_rc``
     - ``ss_cold_fast_rc``
     - ``ff_cold_slow_rc``
   * - ``startup.time_us`` (max 10)
     - us
     - 0
     - 0
     - 0
     - 0
   * - ``stability.csa_pm_deg`` (min 45)
     - deg
     - 55.8
     - 62.5
     - 69.9
     - 71.1
   * - ``stability.shaper1_pm_deg`` (min 45)
     - deg
     - 84.6
     - 89.7
     - 78.3
     - 90.6
   * - ``stability.shaper2_pm_deg`` (min 45)
     - deg
     - 84.6
     - 91.7
     - 87.9
     - 96.2
   * - ``stability.pd_pm_deg`` (min 60)
     - deg
     - 71.4
     - 76.6
     - 69.6
     - 74.2
   * - ``noise.enc_e`` (max 500, stretch 300)
     - e- rms
     - 251.7
     - 273.2
     - 206.4
     - 234.3
   * - ``baseline.error_pct_fs`` (max 0.5)
     - % FS
     - 0.027
     - 0.175
     - 0.017
     - 0.083
   * - ``hold_leakage.hold_leakage_na`` (max 0.9)
     - nA
     - 0.119
     - 0.119
     - 0.0047
     - 0.0057
   * - ``comparator_noise.comparator_noise_mv`` (max 0.23)
     - mV rms
     - 0.145
     - 0.133
     - 0.119
     - 0.111
   * - ``dac_weights.ratio_error_pct`` (max 0.05)
     - %
     - 0.042
     - 0.029
     - 0.042
     - 0.029
   * - ``channel.inl_pct_fs`` (max 0.5)
     - % FS
     - 0.315
     - 0.215
     - 0.175
     - 0.151
   * - ``channel.codes_ordered`` (min 10)
     - count
     - 10
     - 10
     - 10
     - 10
   * - Channel code at 80 fC
     - code
     - 936
     - 737
     - 937
     - 742
   * - Channel code at 1.6 fC
     - code
     - 79
     - 86
     - 82
     - 91

At ``ff_hot_1v7`` the channel bench holds 80 fC at 1.3001 V, 50 mV under the detector's 1.35 V ceiling. The channel's
``model_error_lsb`` is not printed at any corner, because the channel model is not built yet (pending row
``sopulse:spec:model_agreement``); ``signoff sim`` exits non-zero for that row alone, which is why the target goes
on past each step.

Failures the crossings found
----------------------------

The first runs of the target failed at ``ss_cold_fast_rc``. Each failure was mended in the circuit, kept as a row
that CI runs at the locked corners and as a row of ``signoff/sopulse_crossings.toml`` at the four crossings, and
written up in ``doc/design_notes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure (run)
     - Cause
     - Fix and the row that keeps it
   * - Channel INL 2.57% FS at ``ss_cold_fast_rc`` (channel bench, first run of the target).
     - OTA 2 slewed at full scale: with low capacitors the signal is 29% larger and the time constants 22%
       shorter, and its 30 uA output source could not drive the output filter's 12.8 pF fast enough.
     - A 50 uA output source in each OTA (``cells/miller_ota.spice``); the front end's INL fell to 0.10%. Row
       ``front_end_inl`` (front_end bench) at the four crossings.
   * - Channel INL 0.93% FS at ``ss_cold_fast_rc`` (channel bench, after the OTA fix).
     - The DAC plates did not settle within a step: 80 fC sat 9 codes under the line of the 48 and 64 fC codes,
       because B6's plate rose through a regular-Vt PMOS with a time constant near 25 ns against 50 ns per
       step (13.4 mV of settling error at ss_cold and 5.3 mV at ss_hot in the ``dac_settle`` bench).
     - Low-Vt plate pull-ups of L = 0.35 um and stronger MSB pull-downs, 0.05 mV or less. Row ``dac_settle``
       (max 0.28 mV) at the locked corners and the crossings.
   * - The ramp gate left the hold node 10 to 158 mV short of RAMP between 0.95 and 1.2 V at ss, 1.7 V, -40 C
       (``ramp_gate`` bench; found by a whole-channel run of ramp conversions).
     - In that range the NMOS has lost its gate drive and the regular-Vt PMOS, its well at VDD, is still under
       threshold.
     - A low-Vt PMOS in the ramp gate, 0.022 mV. Row ``ramp_gate_settle`` (max 0.28 mV) at the locked corners
       and the crossings.

Mismatch at the crossings
-------------------------

Two mismatch runs, the last two steps of ``make crossings``, on the same circuit. Each sample draws the kit's
device mismatch, the extracted array's MIM units included, from the fixed seed that ``signoff sim`` gives its
sample number, so a rerun gives the same samples.

``convert`` at ``ff_hot_1v7``, five samples (``signoff sim benches/crossings.toml convert --corner ff_hot_1v7
--samples 5``). The 80 fC peak holds at 1.2979 to 1.3095 V (sigma 4.2 mV), so the highest of the five leaves the
detector 40 mV under its 1.35 V ceiling. The codes of the five samples:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Least
     - Greatest
     - Sigma
   * - Code of a trigger with no pulse
     - 55
     - 72
     - 6.5
   * - Code of 1.6 fC
     - 71
     - 87
     - 6.2
   * - Code of 80 fC
     - 932
     - 945
     - 5.1
   * - Step from no pulse to 1.6 fC (``small_step_codes``)
     - 15
     - 16
     - 0.55

Both charges are in order in every sample (row ``function_typical``, 2 of 2).

``channel`` at ``ss_cold_fast_rc``, the nominal run and four samples (``signoff sim benches/crossings.toml channel
--corner ss_cold_fast_rc --samples 4``). The row ``channel_inl_mismatch`` (at most 0.5% FS, ``benches/crossings.toml``)
is met:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Nominal
     - Samples 1 to 4
     - Sigma
   * - ``channel.inl_pct_fs``
     - 0.175% FS
     - 0.099 to 0.184% FS
     - 0.039
   * - ``channel.codes_ordered``
     - 10
     - 10 in each
     -
   * - Code of 80 fC
     - 937
     - 931 to 941
     - 4.6
   * - Code of 1.6 fC
     - 82
     - 81 to 90
     - 4.0
   * - Hold level of 80 fC
     - 1.3027 V
     - 1.2948 to 1.3058 V
     - 5.0 mV

T1 put this crossing at 0.475% FS before the CSA's third cut; with the present circuit the worst sample leaves
0.32% FS of margin to the limit. Four samples set no 3-sigma bound. The INL row that CI runs with mismatch is
``inl_mismatch``: the ``linearity`` bench (80, 1.6, 48, 24 and 32 fC) over eight samples at tt.
