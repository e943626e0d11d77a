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

Run: ``make crossings``, first step (``signoff sim benches/crossings.toml startup power_up stability noise
baseline hold_leakage comparator_noise dac_weights channel`` at the four corners, ``--samples 0``), on commit
f8de7df, the circuit that CI signed off at the time. The target shared the machine with other runs, so its time is not
given.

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
   * - ``power_up.ready_time_us`` (max 1000)
     - us
     - 48.9
     - 79.9
     - 41.2
     - 69.5
   * - ``stability.csa_pm_deg`` (min 45)
     - deg
     - 62.6
     - 69.1
     - 79.3
     - 79.8
   * - ``stability.shaper1_pm_deg`` (min 45)
     - deg
     - 76.7
     - 81.8
     - 74.7
     - 84.5
   * - ``stability.shaper2_pm_deg`` (min 45)
     - deg
     - 84.7
     - 91.8
     - 87.8
     - 96.3
   * - ``stability.pd_pm_deg`` (min 60)
     - deg
     - 71.4
     - 76.6
     - 69.6
     - 74.2
   * - ``noise.enc_e`` (max 500, stretch 300)
     - e- rms
     - 264.6
     - 286.0
     - 214.3
     - 243.1
   * - ``baseline.error_pct_fs`` (max 0.5)
     - % FS
     - 0.008
     - 0.147
     - 0.013
     - 0.054
   * - ``hold_leakage.hold_leakage_na`` (max 0.9)
     - nA
     - 0.119
     - 0.119
     - 0.005
     - 0.006
   * - ``comparator_noise.comparator_noise_mv`` (max 0.23)
     - mV rms
     - 0.147
     - 0.135
     - 0.120
     - 0.112
   * - ``dac_weights.ratio_error_pct`` (max 0.05)
     - %
     - 0.042
     - 0.029
     - 0.042
     - 0.029
   * - ``channel.inl_pct_fs`` (max 0.5)
     - % FS
     - 0.184
     - 0.191
     - 0.132
     - 0.133
   * - ``channel.codes_ordered`` (min 10)
     - count
     - 10
     - 10
     - 10
     - 10
   * - ``channel.model_error_lsb`` (max 2)
     - LSB
     - 3
     - 2
     - 1
     - 1
   * - Channel code at 80 fC
     - code
     - 925
     - 732
     - 927
     - 733
   * - Channel code at 1.6 fC
     - code
     - 75
     - 84
     - 76
     - 84

Every row is met at the four crossings except the model's agreement at ``ff_hot_1v7``, where the model puts
1.6 fC at code 72 against 75 on the transistors, 3 LSB against the 2 LSB of the ``model_agreement`` row. The
same row gives 2 LSB at ff_hot in CI, where the model also sits low at the small charges. The transistor codes at
``ff_hot_1v7`` are within a code of ff_hot's at 1.9 V, while the model's held levels move with the supply. The miss stands in
``signoff/pending`` as ``crossing_model_agreement``, because the crossings are not part of CI.

Model agreement at ``ff_hot_1v7`` after the detector's mend
------------------------------------------------------------

Run: the channel bench of ``make crossings`` at ``ff_hot_1v7`` alone (``signoff sim benches/crossings.toml channel
--corner ff_hot_1v7 --samples 0``), on commit 7e4676c, whose detector holds its isolated pair's tail at VDD (design
notes, "Floating tail set the hold node's capacitance"). The other benches and crossings of the table above were
not run again on this circuit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (limit)
     - Unit
     - Commit f8de7df
     - Commit 7e4676c
   * - ``channel.model_error_lsb`` (max 2)
     - LSB
     - 3
     - 1
   * - ``channel.inl_pct_fs`` (max 0.5)
     - % FS
     - 0.184
     - 0.256
   * - Channel code at 80 fC, transistors / model
     - code
     - 925 / not recorded
     - 934 / 934
   * - Channel code at 1.6 fC, transistors / model
     - code
     - 75 / 72
     - 76 / 76

The model's agreement is met there, so ``crossing_model_agreement`` has left ``signoff/pending``. The INL rose
from 0.184 to 0.256% FS over the commits between the two runs, which also carry the larger VG_F capacitor and the
trim MIM; this run does not tell their shares apart.

Failures the crossings found
----------------------------

Each failure below was mended in the circuit or the bench, kept as a row where it is a circuit fault, and written
up in ``doc/design_notes.rst``. The first three came from the first runs of the target at ``ss_cold_fast_rc``.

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
   * - The channel bench gave the same codes at ``ff_hot_1v7`` as at ff_hot (1.9 V), and ran at 1.8 V at every
       corner (``make crossings`` on commit 1aeaa93).
     - The decks that a command bench writes include the host file, whose ``.param vdd=1.8`` came after the
       corner's header and replaced it.
     - Each command deck ends with the corner's definitions again, and a test checks it. Every row of the
       channel bench at the locked corners now runs at its corner's supply.
   * - The channel bench stopped at ``ff_cold_slow_rc``: "the hold node did not rise from one decision to the
       next" (same run).
     - The comparator run read the hold node at the clock edge, inside the StrongARM's kickback of up to 0.6 mV,
       against a ramp of 0.25 mV a clock.
     - The level is read 1 ns ahead of the edge. A bench fault, so no circuit row.

Mismatch at the crossings
-------------------------

Two mismatch runs, the last two steps of ``make crossings``, on commit f8de7df. Each sample draws the kit's
device mismatch, the extracted array's MIM units included, from the fixed seed that ``signoff sim`` gives its
sample number, so a rerun gives the same samples.

``convert`` at ``ff_hot_1v7``, five samples (``signoff sim benches/crossings.toml convert --corner ff_hot_1v7
--samples 5``). The 80 fC peak holds at 1.2794 to 1.2954 V (sigma 6.5 mV), so the highest of the five leaves the
detector 55 mV under its 1.35 V ceiling. Both charges are in order in every sample (row ``function_typical``,
2 of 2).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Least
     - Greatest
     - Sigma
   * - Code of a trigger with no pulse
     - 46
     - 70
     - 8.7
   * - Code of 1.6 fC
     - 62
     - 86
     - 8.7
   * - Code of 80 fC
     - 914
     - 938
     - 8.8
   * - Step from no pulse to 1.6 fC (``small_step_codes``)
     - 16
     - 16
     -

``channel`` at ``ss_cold_fast_rc``, the nominal run and four samples (``signoff sim benches/crossings.toml channel
--corner ss_cold_fast_rc --samples 4``). The row ``channel_inl_mismatch`` (at most 0.5% FS, ``benches/crossings.toml``)
is met, with 0.206% FS in the worst sample:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Nominal
     - Samples 1 to 4
     - Sigma
   * - ``channel.inl_pct_fs``
     - 0.132% FS
     - 0.086 to 0.206% FS
     - 0.063% FS
   * - ``channel.codes_ordered``
     - 10
     - 10 in each
     -
   * - Code of 80 fC
     - 927
     - 917 to 939
     - 9.9
   * - Code of 1.6 fC
     - 76
     - 64 to 86
     - 9.1

The model is built without mismatch, so with mismatch its codes differ from the transistors' by 8 to 17 LSB in
these samples. Its agreement is judged only without mismatch. Four samples set no 3-sigma bound. The INL row
that CI runs with mismatch is ``inl_mismatch``: the ``linearity`` bench (80, 1.6, 48, 24 and 32 fC) over eight
samples at tt.

Offsets over 100 samples
------------------------

``make offsets-100`` runs the offsets bench over 100 mismatch samples at ff_hot, the corner of the highest gain,
where CI takes 16 (``signoff sim signoff/sopulse.toml offsets --corner ff_hot --samples 100``, on commit f8de7df).
Both rows hold:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Code
     - Mean
     - Sigma
     - Least
     - Greatest
     - 3 sigma bound (limit)
   * - 1.6 fC
     - 75.9
     - 6.3
     - 61
     - 90
     - 56.9 (at least 40)
   * - 80 fC
     - 925.8
     - 6.7
     - 913
     - 946
     - 945.8 (at most 985)

A first run of the target on commit 640cb28 put 3 of the 100 samples at code 0 for both charges. In those runs
the operating point had settled IN near -1000 V, where gmin carries the sensor's leakage and the feedback device
is off, so the front end never started. Sample 34's deck, run again alone, converged normally, so the state
depends on the solver's path. The channel and front-end benches now give the operating point a hint on IN
(``.nodeset`` at 0.8 V). Its run on commit 995cb46 and the run above, with the same seeds, have no such sample.

Baseline over four draws
------------------------

``make baseline-draws`` runs both baseline rows over mismatch at ss_hot, 30 samples each, on CI's seed and on
seeds 11, 12 and 13. CI keeps its own seed, and the other three draws are the measure of the rows' margin, which
we aim to keep at 0.40% FS or less on each. The figures are the mean plus 3 sigma of the tail's magnitude, 6 us
after 80 fC in the standard mode and 4 us after it in the short mode (``signoff sim signoff/sopulse.toml baseline
baseline_short --corner ss_hot --samples 30 [--seed N]`` on commit 2eb9fd6, the commands of the target; schematic
with the DAC array extracted):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row (limit 0.5% FS)
     - CI's seed
     - Seed 11
     - Seed 12
     - Seed 13
   * - ``baseline_mismatch``
     - 0.257
     - 0.270
     - 0.212
     - 0.300
   * - ``short_baseline_mismatch``
     - 0.296
     - 0.299
     - 0.250
     - 0.377

With the DAC array, the pole-zero network, the preamp and the StrongARM extracted (``make baseline-draws`` on
commit 9d73537), the same commands give:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row (limit 0.5% FS)
     - CI's seed
     - Seed 11
     - Seed 12
     - Seed 13
   * - ``baseline_mismatch``
     - 0.304
     - 0.267
     - 0.291
     - 0.251
   * - ``short_baseline_mismatch``
     - 0.331
     - 0.346
     - 0.390
     - 0.393

Every draw stays within the 0.40% FS aimed at, the short mode's seeds 12 and 13 by 0.01 or less. The extraction
draws each segment and finger of the drawn blocks on its own, so a seed's samples are not those of the schematic
run, and the two tables compare as draws, not sample by sample.

Before the trim MIM beside C_d and the 10 pF on VG_F, the same draws of ``baseline_mismatch`` gave 0.515, 0.480,
0.410 and 0.443% FS on commit 045aec3, and the short mode 0.514% FS on CI's seed (``signoff sim`` on commit
e91b57b; design notes, "Baseline over mismatch with margin").
