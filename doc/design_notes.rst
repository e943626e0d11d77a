Design notes
============

The channel integrates the sensor's charge on 0.15 pF in a folded-cascode CSA whose long PMOS feedback device
takes its gate voltage VG_F from replicas of itself. Twenty copies of that device and twenty units of Cf end on
OTA 1's virtual ground, so the pole-zero cancellation holds wherever the feedback device runs, and OTA 2 carries
both low-pass poles. The shaper's peak is held on the top plate of the DAC, and a SAR loop converts it.

The entries below are the failures we met on the way, each with its cause and the fix that the design now
carries. Figures name the run that showed them. All of them come from schematic simulations in ngspice, except
those of the DAC array, the pole-zero network and the comparator's cells, which come from their extractions. A "block run" is a development deck of that block alone,
run outside CI with ideal supplies and bias currents in place of the other blocks; where a run also put an ideal
amplifier in place of a block, the entry says so.

Front end
---------

Feedback device too long for ss_cold
   A 0.42/100 um feedback device needed VG_F below 0 V at ss_cold to carry its replica current. The gate area
   also sets the device's distributed RC, which lifts its noise above 4kT/R at high frequency. We use two
   0.42/15 um lvt devices in series instead, which run near 2.4 nA and keep VG_F at 0.10 V at ss_cold (bias
   operating point at each corner). The device later grew to four times that area (see "Baseline over mismatch").

Bias did not converge at the slow corners
   An nfet_01v8 of W = 0.42 um and L = 20 um gives a singular matrix with the ss models, so the bias block
   failed at ss_cold and ss_hot. The replica sinks now use W = 0.5 um.

Replica current shifted VCM_FE
   The replica's few nA flowed through the 2 Mohm VCM_FE filter and moved VCM_FE by about 5 mV, which OTA 2
   turns into 40 mV at V_BL. An equal sink and a PMOS mirror now return the replica current into VCM_FE, which
   leaves 0.2 to 0.6 mV over the corners (bias and references block runs at each corner). That return is gone
   since the replica takes its source from a divider of its own (see "Channel not ready after power-up").

CSA output coupled into VG_F
   The gates of the 21 feedback devices coupled about 35% of the CSA output step into VG_F when the node had
   only 2 pF (CSA block run with an 80 fC step at tt), which also upset the first loop-gain bench. VG_F then
   carried 20 pF, and each copy in the CSA loop-gain bench had its own bias block. With the larger device some
   coupling turned out to help, and VG_F now carries 5 pF (see "Larger device bent the front end"). The
   loop-gain bench has since dropped the copies and breaks the loop at the CSA's input pin, so the path through
   VG_F lies inside the one loop it measures (see "The CSA's loop-gain bench spent its time on operating
   points").

Bias mirrors and start-up short of headroom
   Regular-Vt PMOS left the bias mirrors only 0.2 V of drain-source voltage, so they were moved to lvt. The
   lvt start-up pull-up then drew 1.1 uA, so it became three regular-Vt 0.42/20 um devices drawing 0.18 uA (bias block runs at each corner).

CSA too slow for the pole-zero copy
   The first CSA lost 11% of the charge gain at ff_hot, and the shaper's peak per fC rose 2.9% from 8 to 80 fC
   (front-end run at ff_hot), which took the channel INL to 0.64% of full scale. Its PMOS cascodes ran in
   triode at the top of the swing (0.07 to 0.16 V), so the gain without resistive load was 51 dB at 1.45 V. A
   two-stage Miller CSA with 80 dB of DC gain was tried first and made it worse (+3.0%), because a Miller
   stage's input error is Cc times the output slope over gm1, and the nonlinear decay of the feedback device
   parks an amplitude-dependent charge on the input. The second cut stays a single folded cascode with
   regulated NMOS cascodes, a long and wide PMOS cascode mirror biased from a diode over a poly stack, and
   degenerated folding sinks. Its gain without load is 82.5 dB at 1.3 V and 70 dB at 1.45 V at ff_hot (CSA
   block runs), the front-end spread is +1.15% (front-end run at ff_hot), and the channel INL at ff_hot is
   0.43% (channel bench). The two-stage figure and the split between the CSA's speed and its gain come from
   front-end runs in which the CSA or OTA 1 was an ideal amplifier. What is left comes from the loop's
   speed into the 3 pF of C_d (IN dips for 100 to 200 ns, deeper per fC at large charges), not from its gain.

Where the remaining bow came from
   The second cut still left codes of 24 to 40 fC two to four codes under the endpoint line. Front-end runs
   with six charges (1.6, 8, 24, 40, 64 and 80 fC) split the bow as in the table, with the spread from 8 to
   80 fC and the INL of an endpoint fit over the six charges in % FS. The detector adds almost nothing, and
   with an ideal fast amplifier in place of the CSA the shaper is straight to 0.04% FS at tt. An ideal
   amplifier with the CSA's own loop bandwidth gave 0.52% FS at tt, and 0.26% and 0.13% at two and four
   times that bandwidth, while a linear 22 Mohm resistor in place of the feedback device and its copies took
   the slow ideal amplifier down to 0.02%. So the bow is the feedback device's nonlinearity acting while IN
   is away from VCM_FE, and it falls in proportion to the loop bandwidth. The CSA's step per fC is no guide,
   because the feedback device already bends the step during its rise and the copy takes that out again.

   ==========================  ==============  ==============  ==============
   front-end run               tt              ff_hot          ss_cold
   ==========================  ==============  ==============  ==============
   shaper peak, second cut     +1.02%, 0.26%   +1.15%, 0.33%   +0.99%, 0.23%
   hold peak, second cut       +0.96%, 0.25%   +1.11%, 0.32%   +0.91%, 0.21%
   shaper peak, ideal CSA      +0.17%, 0.04%   +0.32%, 0.08%
   shaper peak, third cut      +0.51%, 0.11%   +0.66%, 0.15%   +0.40%, 0.08%
   hold peak, third cut        +0.46%, 0.10%   +0.63%, 0.14%   +0.33%, 0.07%
   ==========================  ==============  ==============  ==============

More pair current bought nothing
   A 240 uA tail with the sinks raised to match raised the pair's gm by 27%, but the shaper's INL stayed at
   0.27% FS (front-end run at tt). The cascode branch fell to 17 uA, so the output of the single stage ran out
   of current on the rising edge of the large charges.

Two-stage CSA, first cut
   A PMOS common-source stage after the folded cascode, with the Miller capacitor from OUT to the first
   stage's output, takes C_d off the input pair. The first try had 27 deg of margin at 10 MHz (CSA loop-gain
   deck at tt). The 400/3 um mirror put about 7.6 pF on its gate node, a pole near 9 MHz, and a 40 um output
   device had too little gm for 3 pF. The mirror is now 80/1 um at 15 uA and the output stage carries 60 uA.
   The mirror's share of the ENC fell from 27 to 24 e- per device (noise development runs at tt).

Regulated cascodes and the loop-gain bench
   With regulated cascodes the first stage's output had no load at all, and the stability bench's
   operating point failed at some corners (copies of its CSA section in development decks), which left VCM_FE of the copies unsettled after the transient
   fallback and gave margins from a wrong bias point. The cascodes are now plain, with their gates on a
   diode fed from VDD through a resistor. The loop gain at 1 kHz is 55.5 dB against 58.1 dB for the second
   cut (stability bench's CSA section at tt). Every stability, noise, power and channel run of the third cut converges without the transient
   fallback.

Output stage pushed the mirror cascode into triode
   A 200/0.5 um output device needed only 0.24 V of gate drive at ff_hot, which left MP6 with 0.05 V and cut
   the margin to 47 deg (CSA block runs at ff_hot). An 80/1 um device leaves MP6 0.24 V at ff_hot and the
   first stage's output still about 0.5 V above the cascode's source at ss_cold.

Large nulling resistor slowed the settling
   A 1.35 pF Miller capacitor with 14 kohm in series gave 75 to 100 deg of margin, but the pole-zero pair it
   made settled slowly and the shaper's INL rose to 0.18% FS at tt (front-end run), against 0.11% for
   0.73 pF and 10.6 kohm.

Cascode gate noise
   The first cascode-gate diode was fed by a PMOS copy of the tail bias. The tail line's noise then reached
   the output through the cascode gates, and the ENC rose to 329.6 e- at tt against 324.0 e- with the
   resistor feed (noise development runs with their contributions listed).

Third cut of the CSA
   The CSA's loop now crosses 0 dB at 11.4 to 14.5 MHz with 56.7 to 77.9 deg of margin (stability bench at
   the four corners), against about 3 MHz before. The channel INL is 0.23% FS at tt, 0.29% at ff_hot and 0.14%
   at ss_cold (channel bench), the ENC is 325 e- at tt and 362 e- at ss_hot (noise bench), and the supply
   current is 0.519 mA at tt (power bench), 33 uA more than the second cut. These runs had the shaper as it
   was before its noise rework; the README gives the figures of the two together.

Bias noise through the CSA's bias line
   About 149 e- of the constant-gm master's noise reached the output through the CSA's IBIAS. The gate line is
   now filtered by 100 kohm of res_high_po and 2 x 70 x 70 um of MIM (80 kHz in a development deck of the resistor and the two capacitors at tt, where the resistor
   alone reads 100.8 kohm in ``.op``), which leaves 38 e- (noise bench at tt). A long
   triode NMOS tried first as the filter resistor made the operating point fail at ss_cold and ss_hot.

VCM_FE filter over its noise budget
   The VCM_FE filter's resistors added 20.3 e- at tt against their budget of 20 e- (noise bench at tt, the
   filter's own lines of its per-device totals). A larger resistor would have moved V_BL by up to 13 mV through
   the replica's current, so a sixth 79 x 79 um MIM was added instead (74 pF), which brings them to 17.2 e-.

Mismatch and power-up
---------------------

Baseline over mismatch
   At ss_hot, 30 mismatch samples of the baseline bench gave 0.004 to 0.47% FS with a mean plus 3 sigma of
   0.58% FS, against 0.5% (``signoff sim`` of the baseline bench with a 30-sample 3sigma row, design of commit
   b7d295c). The threshold mismatch between the feedback device (0.42/30 um) and the mean of its 20 copies
   sets the copy's current ratio, and each 1% of ratio leaves about 0.11% FS of tail at 6 us. The device is now
   0.84/60 um in three 0.84/20 um segments, the same W/L at four times the area, which halves that mismatch.
   This is the first attempt against the ``baseline_mismatch`` row, and it meets it. Five draws of the 30
   samples were made while the bias block changed under it, because a device added anywhere moves every later
   device's draw. They gave 0.34 to 0.44% FS, the last 0.438% FS on commit f8de7df (``signoff sim`` of the
   baseline bench at ss_hot), so the row holds with about 0.06% FS to spare in the worst draw.

Larger copies cost the CSA its margin
   With the larger device the CSA's phase margin at ff_hot fell from 54.9 to 46.4 deg (stability bench at
   ff_hot). The load is the copies' channel on the CSA output. Copies of the old size beside the new feedback
   device and replica gave 53.7 deg, while a short 4 um first segment on the output side gave only 47.3 deg
   (copies of the stability bench's netlist at ff_hot, development runs). The output stage now carries 90 uA
   instead of 60 uA, Cc is 0.85 pF instead of 0.73 pF and the nulling resistor 14 kohm instead of 10.6 kohm,
   which gives 60.2 deg at 16 MHz at ff_hot (stability bench on commit 21f0538), against 54.9 deg at 14.8 MHz
   before, and 60.9 deg with the final VG_F network below (commit f8de7df). It costs 30 uA of supply.

Baseline over mismatch back over its limit
   With the short mode's switches, resistors and wider OTA 2 output stage in the netlist, the baseline row at
   ss_hot over 30 samples gave 0.515% FS at mean plus 3 sigma against 0.5 (CI run of commit be93a1d), where
   it had given 0.438%. The nominal figure at ss_hot is unchanged (0.080% FS), and the short mode's devices
   are off in this bench, but every device added to the netlist moves the draw that each later device takes
   at a given seed. The next entry tells the causes apart and mends it.

Baseline over mismatch with margin
   The baseline bench now prints the signed tail and the DC difference D between OTA 1's sum node and the CSA's
   input. On the CI seed at ss_hot (30 samples, ``signoff sim`` of the baseline bench on commit e91b57b) the
   signed tail at 6 us had a mean of 0.97 mV against 0.60 mV without mismatch and a sigma of 1.06 mV, with 7
   samples of 30 negative, and 0.26 of its variance followed D (sigma 1.77 mV, 0.30 mV of tail per mV). The
   short mode at 4 us gave a mean of 0.90 mV and a sigma of 1.18 mV, 0.514% FS. Over the eight draws run since,
   the share that follows D ranged from 0 to 0.18, so most of the spread is the devices' own ratio.

   We split it with development copies of the 30 sample decks of seed 11 at ss_hot in which the kit's mismatch
   switch was set to zero in every subcircuit but one. The CSA's feedback device alone gave a tail sigma of
   1.0 mV, its 20 copies 0.22 mV, the five replicas nothing, and every other block together 0.34 mV. A 1 mV
   shift on the feedback device's gate moves the tail by 0.78 mV, and in one operating point of 400 devices
   its conductance has a sigma of 1.01%, or 1.2 mV of gate. Four attempts followed, each judged on the same
   seeds.

   1. A trim MIM beside C_d centres the signed tail. 26 fF (3.6 um square) took the two rows to 0.305 and 0.383% FS on the CI
      seed, with the short mode's mean at -0.33 mV, and 22 fF to 0.298 and 0.350% FS. Over the four draws
      (CI seed, seeds 11, 12 and 13) 22 fF (3.3 um square, 0.75% of C_d) gave 0.261 to 0.385% FS in the standard mode and 0.334 to 0.444% FS
      in the short one, so the short mode still missed the aim of 0.40% FS on one draw. We keep the trim.
   2. Four segments of 1.12/20 um in each feedback device (1.78 times the area at the same W/L) cut the
      conductance's sigma from 1.01 to 0.80%, but the tail per mV of gate rose from 0.78 to 0.93 mV, and the
      tail's sigma stayed at 0.99 to 1.03 mV over two draws. Not taken.
   3. Six segments of 1.68/20 um (four times the area) cut the conductance's sigma to 0.57%, but the tail per
      mV of gate rose to 1.20 mV in the standard mode, the CSA's phase margin at ff_hot fell from 61.0 to
      49.5 deg and the detector's loop at its lowest level from 70.3 to 54.2 deg, under its row's 60 deg
      (stability bench at ff_hot), and the netlist grew by 78 segments. Not taken.
   4. The tail's sensitivity grows with the lift that the copies couple into VG_F with the CSA step. With 10,
      15 and 20 pF on VG_F in place of 5 pF, the tail per mV of gate is 0.59, 0.52 and 0.48 mV in the standard
      mode and 0.69, 0.62 and 0.58 mV in the short one, against 0.78 and 0.83 mV (development copies of the
      baseline deck at ss_hot). More capacitance gives back the front end's bow, so we take 10 pF. The four
      draws then give 0.212 to 0.300% FS in the standard mode and 0.250 to 0.377% FS in the short one, the
      nominal tail at 6 us is -0.055 to +0.005% FS over the four corners, ``front_end_inl`` at the crossing
      ss_cold_fast_rc is 0.194% FS against 0.136% with 5 pF (bar 0.25), and the ready time at ss_hot is 82.8 us
      against 78 us (``signoff sim`` on commit 2eb9fd6).

   We did not change the circuit for D. The CSA's input pair (400/0.5 um) carries most of it, about 1.1 mV, and
   doubling its area would add about 1.1 pF on IN, some 40% more of the series white noise, for a few percent of
   the tail's sigma at most.

Channel not ready after power-up
   From all-zero supplies V_BL was still 231 LSB off its settled level 1 ms after power-up at tt and 0.14 LSB
   off after 6 ms (a front-end transient with ``uic`` on the design of commit b7d295c). The replica that sets VG_F hung from the filtered VCM_FE, so the current that charged VG_F
   crossed the filter's 3.7 Mohm, where 47 pA is already 1 LSB at V_BL. The fix took four steps, each run
   with the ``power_up`` bench at the four corners.

   1. A switch across each reference filter, on while the logic is held in reset, let VCM_FE and VREF2 follow
      the ladder. With RST_N released 21 us after VDD reached 90%, VCM_FE was still 30 mV short, because the
      ladder's tap charges 74 pF and 50 pF through about 53 kohm. The host now holds RST_N low for 100 us.
   2. The replica drew its charging current from the ladder's tap instead, which moved the tap by 0.55 mV over
      a millisecond. It now takes its source from a divider of its own, which no other node uses.
   3. V_BL still drifted by 1.4 to 2.7 mV over 1.5 ms after the release, following VG_F. The CSA output swings
      from VDD down to its rest level at power-up, which knocks VG_F about 0.15 V low, and one replica at
      2.4 nA brings it back only over milliseconds. V_BL follows VG_F because the CSA's input sits 1.3 mV above
      OTA 1's sum node at tt, so the copies carry an extra 20 times 1.3 mV over R_f, which moves with VG_F.
      80 pF on VG_F instead of 20 pF made it worse (over 1.5 ms at three corners), because VG_F also starts
      from zero.
   4. Ten extra replicas at ten times the current, switched in while in reset, brought the ready time under
      90 us, but with their switches off the stability bench's operating point no longer converged at any
      corner. The replica is now several feedback devices in parallel, always on, at 2.4 nA each, which
      settles VG_F in tens of microseconds. Its sinks are repeated 0.5/40 um pairs, one a device. One 5/40 um
      sink for ten devices ran them at a higher density, and the feedback device's noise rose from 128 to
      144 e- at ss_hot (noise bench).

   With five replicas and 5 pF on VG_F (next entry) the ready time is 48 to 79 us at the four corners
   (``power_up`` bench on commit f8de7df, worst at ss_hot). When the bypass opens, V_BL steps by 0.18 to
   0.41 mV for a few microseconds, and from then on it stays within 0.54 mV (half an LSB) of the level it
   settles to (the ``power_up`` bench's waveforms in the CI run of commit 4f3d448). The separate divider draws
   3.9 uA at tt, and the replicas' 12 nA drop 0.8 mV in it (operating point of that run's baseline deck at tt).

Larger device bent the front end
   With 20 pF on VG_F the front end's INL at ss, 1.7 V, -40 C with fast passives rose to 0.296% FS against the
   0.25% FS of the ``front_end_inl`` row (CI run of commit 995cb46), where the smaller device gave 0.113%. The
   bow is the feedback device's conduction while IN is away from VCM_FE, and the PZ copies couple part of the
   CSA's step into VG_F, which lifts the gate and holds that conduction down. More capacitance on VG_F dilutes
   that coupling. Front-end runs at that crossing gave 0.370% FS with 80 pF, 0.296% with 20 pF, 0.209% with
   10 pF, 0.144% with 5 pF and 0.066% with 2.5 pF, and 0.198% with 20 pF and the CSA's old 0.73 pF of
   compensation (copies of the CI run's deck and ``signoff sim``). VG_F now carries 5 pF besides about 12 pF of
   device gates, so about a fifth of the step reaches it. With three 20 um segments and five replicas the
   front_end bench gives 0.108 to 0.136% FS at the four crossings (commit f8de7df).

Longer runs with the larger device
   The CI run of commit 995cb46 took 213 core-minutes against 141 before this work, over the 200 that CI may
   use. The convert deck at tt took 117.6 s with four segments and ten replicas, 111.4 s with three segments
   and 95.3 s with the old device (copies of the CI run's deck, run one beside the other). The device is now
   three 20 um segments, the longest that the kit's models take, and five replicas serve with the smaller
   capacitance on VG_F.

Noise from 1 Hz
   No baseline restorer removes slow drift of V_BL, so the noise bench now integrates from 1 Hz instead of
   1 kHz. At ss_hot the ENC is 273.6 e- with the larger feedback device, against 262 e- before both changes
   (noise bench at ss_hot on commit f8de7df, and the CI run of commit 3505d97).

Short shaping mode
------------------

Resistors, not capacitors, scale the second stage
   The plan took a third of C_T and of C2 out in the short mode, with each switched-out plate tied to a fixed
   voltage. A plate comes back carrying the tie's voltage, and the stage sees the difference from TEE's rest
   level (about 0.785 V at tt) as a step. Tied to VSS it would kick TEE by about 260 mV, and tied to the
   filtered VCM_FE or VREF2 it would dump its charge into filters of 3.7 Mohm and move V_BL by tens of mV for
   hundreds of microseconds. We scale the three resistors of stage 2 instead: 2 RA, 2 RB and 2 R2 (2, 6 and 52
   of the 8.1 kohm units) are switched in beside RA, RB and R2. Nothing stores charge, so nothing can drift or
   kick, and because every resistor is the same unit the gain R2 / (RA + RB) and every DC level of the stage
   hold exactly in both modes. The cost is 60 unit resistors and one wide transmission gate at TEE, which moves
   only a fraction of OUT1's swing. The switches of RB and R2 sit at SUM2 and that of 2 R1 at SUM1, both virtual
   grounds. At ss_cold their on-resistances are 80 to 940 ohm, 0.2 to 0.5% of the resistor each is in series
   with (switch decks at the real node voltages on the shaper of commit 28b7ebc, outside CI).

OTA 2 slewed in the short mode
   At ss, 1.7 V, -40 C with fast passives, 80 fC in the short mode took OTA 2's output device M6 down to 1.8 pA
   and its rise was held to 3.79 V/us (front-end run in the short mode with ``output_scale`` at 1, outside CI,
   on the way to commit 28b7ebc). OTA 2's output stage is now 1.4 times
   wider (``output_scale`` of the Miller OTA sizes M6 and M7 together, so D2's level and the offset stay), about
   75 uA. The lowest M6 current on that rise is then 12.3 uA, the output rises at up to 4.38 V/us, and 80 fC
   peaks 0.35% under ten times 8 fC, as in the standard mode (the same run on commit 28b7ebc). OTA 1 is unchanged. The front end draws 21 uA
   more in both modes, and the short mode adds nothing to it, because no bias moves with the mode (front-end
   runs on commit 28b7ebc).

Baseline 5 mV lower in the short mode
   The PZ copy carries about 20 times the sensor's 1 nA leakage through R1, so OUT1 sits 2.4 mV under SUM1
   in the standard mode and 1.6 mV under it with R1 || 2 R1. Stage 2's gain of 6.5 makes that 5 mV at V_BL
   (0.327 V against 0.322 V at tt, front-end run on commit 28b7ebc, outside CI). The pedestal is therefore about 4 codes lower in the short
   mode. We leave it, because it follows the leakage, and the model and the tester take each mode's codes
   from runs in that mode.

A short count over a long one
   A trigger in the cycle that serves a change stretches the reset by the standard mode's 60 cycles, since
   its pulse began in the old mode. A later ignored trigger in the short mode would load its 40 cycles over the
   60 still counting and cut the reset short, so a new count never shortens one that is running. The logic
   bench checks it with a change and a trigger in one cycle and a second trigger 10 cycles later.

Shaper
------

Standard PMOS input pair out of headroom
   pfet_01v8 needs 1.0 to 1.2 V of source-gate voltage, so at a 0.8 V common mode the Miller OTA's tail source
   left saturation even at tt. The pair is now lvt with its bulk tied to its source (0.64 V at ss_cold), and
   each device is 280 um2 to hold the offset near 0.9 mV sigma, because the lvt device matches half as well
   (OTA block runs, the offset from 64 mismatch samples at tt).

Too little loop gain in OTA 2
   The first compensation (1.17 pF, 2.7 kohm) left about 15 dB of loop gain at 400 kHz around the gain-of-8
   stage. That cost 5% of amplitude, 90 ns of delay and 0.12% of full scale in INL. A 0.52 pF capacitor with a
   16 kohm nulling resistor raised it to about 21 dB, and INL fell to 0.07% (shaper runs at tt with an ideal
   amplifier in place of the CSA).

Flat noise floor at the shaper output
   The output noise stayed at 38 nV/rtHz up to 100 MHz, a quarter of the total power. Above the loop's
   bandwidth the OTA's output impedance is about the nulling resistor, and noise on the PMOS bias line
   modulated the 30 uA second stage. An RC filter on that bias line and 4 pF at the output took OTA 2's share
   from 281 to 155 e- (noise bench at tt, with its contributions listed). The 4 pF later gave way to a passive
   pole after OTA 2 (see "Wideband noise of OTA 2").

High noise gain in the second stage
   With equal T-network resistors, OTA 2's noise gain between the two poles was 17. A T network whose second
   resistor is three times the first brings it to 11.7, at the cost of a 38 pF T capacitor instead of 29 pF (noise bench at tt).

OTA 2 lost gain at the baseline
   At 0.29 V the first output device (6/1 um) sat at the edge of triode, with a saturation voltage of 0.19 to
   0.22 V. The low-frequency loop gain fell from 39 to 31.6 dB at ff_hot right at V_BL, which made the stage
   expansive. A 48/0.5 um output device stays saturated there, and the shaper's peak per fC from 8 to 80 fC
   now rises 1.85% at ff_hot instead of 2.94% (front-end run at ff_hot with the first-cut CSA).

Input pair limited the first-stage gain
   The 280/1 um pair's output resistance held the OTA's first stage to a gain of about 22 at ff_hot (OTA block run).
   A 160/2 um pair (320 um2, so a little better matched) fixed it. The pair is now 320/2 um for noise.

Faster mirror cost OTA 1 its margin
   A 2.4/2 um mirror moved the mirror pole up and helped OTA 2's margin, but it raised OTA 1's crossover to 70
   to 80 MHz, where parasitic poles took the margin to 37 deg (stability bench). A 12 kohm nulling resistor fixed that, and the
   6/5 um mirror was kept because smaller ones add flicker noise. A 3/5 um mirror pushed the mirror output into
   triode at ff_hot. The mirror is now 24/10 um (see "Mirror noise in both OTAs").

Class-AB output lowered the margin
   Coupling the PMOS load's gate to the first-stage output through a capacitor lowered OTA 2's phase margin to
   33 to 43 deg (stability bench over the corners), so the output stage stayed class A.

References passed their whole kT/C noise
   OTA 2 carries VREF2's noise to V_BL with a gain of 9 (7.5 since the noise rework) all the way down to DC, so a plain RC filter hands on its
   whole kT/C noise whenever its pole lies above the 1 kHz bottom of the noise band. Filters of 3.7 Mohm with
   62 pF (VCM_FE) and 50 pF (VREF2) put both poles below 1 kHz, and the references now add 41 e- at tt instead
   of 123 e- (noise bench at tt).

Loop phase that started at 180 deg
   OTA 1's loop phase at 1 kHz sits near 180 deg, so with some OTA variants the printed margin came out 360 deg
   too high, a value that a lower bound alone would pass, and a two-stage CSA that was tried printed 438 deg for
   a 78 deg margin. The stability bench now takes the phase at crossover into (-180, 180] and counts a positive
   phase as a lag beyond 180 deg, so that an unstable loop cannot read as a stable one.

Stretch ENC missed at every corner
   The first cut gave 317 to 366 e- against the 300 e- stretch goal (noise bench at each corner, 366 e- at
   ss_hot). The noise bench now prints each block's share as well (``noise.ota2_e``, ``noise.t_network_e`` and
   so on), and at tt it put OTA 2 at 184 e-, the T network at 119 e-, OTA 1 at 99 e- and R1 at 92 e-. The CSA,
   its feedback device and the leakage's shot noise are near their floor, so we reworked the shaper in the four
   steps below, each measured with the noise bench at tt. The result gives 244 e- at tt, 235 e- at ss_cold,
   267 e- at ss_hot and 255 e- at ff_hot (noise bench at each corner, with the CSA's second cut).

Too little gain in the first stage
   With C1 at 27 units of Cf the CR stage had a gain of 0.74, so every source after it was referred to the
   input with that small gain. C1 is now 22 units (a gain of 0.91) with R1 at 115.5 kohm for the same 0.38 us.
   OTA 2's gain drops from 8 to 6.5 to keep the full scale, and the VREF2 tap moves from 74.5 to 73.5 ladder
   units so that V_BL stays near 0.33 V. ENC at tt fell from 329 to 308 e-. For 80 fC OTA 1's output now
   falls from 0.79 V to 0.38 V at ff_hot and to 0.49 V at ss_cold (baseline bench's netlist with OTA 1's
   output saved), which leaves room for a faster CSA. The ladder units are now 1.41 um wide, a width the kit
   characterises, and still 2 kohm each.

Wideband noise of OTA 2
   Above its loop bandwidth OTA 2 passes its input noise times its noise gain out to about 20 MHz, and 126 e- of
   its 172 e- lay between 10 and 100 MHz (noise bench at tt, per-device spectra split into bands). A 3 kohm
   resistor and 12.8 pF after OTA 2 put a passive pole near 4 MHz outside the loop. That took OTA 2's share to
   107 e- and ENC at tt to 274 e-, where a 10 pF shunt on the output alone gave 296 e-. The peak comes about
   25 ns later (0.88 us at tt, baseline bench), and the capacitor also takes the detector's kickback.

Noise of the T network
   The T network adds the noise of RA + RB at OTA 1's output, so it falls with their value. The unit is now
   8.1 kohm instead of 13.9 kohm, with 62 pF at the tee instead of 36 pF and C2 of 12 units, which took the T
   network's share from 94 to 72 e- and ENC at tt to 265 e-. Other ratios gave less for the capacitor they
   need: 1:1 with 70 pF gave 271 e- and 1:5 with 70 pF gave 266 e-. Every resistor of the lowpass is the same
   0.69 um wide unit, so the gain of 6.5 is a ratio of identical units.

Mirror noise in both OTAs
   The NMOS mirrors made most of each OTA's noise, thermal noise above their pair's and flicker noise below
   100 kHz. Each OTA now runs its pair at 40 uA instead of 20 uA, on 320/2 um devices that stay near weak
   inversion, and its mirror is 24/10 um, which keeps the mirror's gm about half the pair's with eight times
   the gate area. ENC at tt fell to 244 e-, with OTA 1 at 51 e- and OTA 2 at 69 e-, for 40 uA more supply
   current (0.526 mA, power bench at tt). The larger pair also brings the spread of V_BL from 12.5 to 9.5 mV
   sigma (operating point of the noise bench's netlist with the kit's mismatch on, 40 seeds at tt, development
   run). Two mirrors failed on the way. The old 6/5 um mirror at 40 uA needed 0.99 V of gate voltage at
   ff_hot, so the pair fell into triode, OTA 2's output stuck at 0.1 V and the noise bench read 541 e-.
   Mirrors of lower W/L (6/10, 6/20 and 3/10 um) raised the bias block's share from 38 e- to between 50 and
   61 e-, because D1 then sat far above D2 and the pair's imbalance let the tail current's noise through. With
   the 24/10 um mirror the pair keeps 0.24 V of drain-source voltage at ff_hot.

Output shunt no longer needed
   With the output filter in place the 4 pF shunt on OTA 2's output only cost margin. Without it the stage 2
   margin is 78 to 87 deg over the corners instead of 51 to 57 deg (stability bench), and ENC is unchanged.

OTA 2 slewed at full scale with slow transistors and fast passives
   At ss, 1.7 V, -40 C with res and cap low (``make crossings``), the channel's INL was 2.57% FS, because the
   80 fC code sat 22 codes under the line through the 64 and 56 fC codes. The shaper's peak per fC was flat to
   64 fC and 2.8% short at 80 fC (front-end run with 48, 64 and 80 fC), while the CSA's step stayed linear.
   With low capacitors the signal is 29% larger and the time constants 22% shorter, so OTA 2's output must
   rise about 1.7 times as fast as at tt into the output filter's 12.8 pF, and its 30 uA output source ran
   out. A wider OTA 1 output device changed nothing. Each OTA's output source now carries 50 uA (80/2 um),
   which takes the front end's INL there from 2.35% to 0.10% FS (``front_end`` bench), leaves the ENC and the
   phase margins as they were or better, and costs 40 uA of supply. The case is now a row of its own: the
   ``sopulse_crossings`` configuration runs the ``front_end`` bench at the four crossings in CI.

Peak detector, preamp and comparator
------------------------------------

Detector drew current while disabled
   With EN low, the output pull-up fed about 69 uA through the cascode running backwards, the native input
   device and the tail pull-down (detector block run at tt). The cascode gates are now switched to VDD together
   with the fold sources.

Detector took charge at isolation
   Pulling the tail to VSS at EN low fully inverted the native feedback device, which drew 4 to 12 mV of
   signal-dependent charge from the hold node. The tail pull-down was removed, so the floating tail keeps that
   gate charge nearly frozen. A step of +0.4 to +1.1 mV remains, nearly independent of the signal (detector block
   runs with 17 mV to 1.0 V pulses at each corner).

Floating tail set the hold node's capacitance
   The floating tail kept whatever state the last event left in the isolated pair. In ramp mode the native
   device on HOLD stayed inverted, and after a held peak it was cut off, so the hold node carried about 45 fF
   more in ramp mode, where the model's top-plate sweep is taken, than in a real conversion (attempts 3 to 6 of
   "Model steeper than the transistors at the fast corners"). With EN low the tail is now pulled to VDD and
   the fold sources stay on, so both input devices are cut off with every terminal but the gate at VDD,
   whatever came before. The fold sources draw nothing there, since the tail device and the cascodes are off,
   and the supply current with EN low is unchanged (111.79 uA for the whole ``hold_leakage`` deck at ff_hot,
   before and after). The step that the isolation leaves on the hold node is larger, 2.6 to 3.1 mV over the
   charges at ff_hot against 0.8 to 1.3 mV before, and 1.9 to 2.3 mV at tt and 1.4 to 1.8 mV at ss (held-level
   run at the first decision against the channel bench just before the isolation, on commit 9d01c95). Our
   reading is that the inversion charge of the device on HOLD, which carries the whole tail current once a
   peak is held, now leaves through its gate. The step changes little with the level, so it acts as a
   pedestal, and the model's held levels, read after the isolation, include it.

StrongARM memory
   A NAND SR latch loaded the two latch nodes with a capacitance that depended on the last decision, which
   overrode a 1 mV input (StrongARM block run at tt). Inverters now sit between the latch nodes and a NOR SR
   latch.

Bleed current low
   A 1 um wide mirror device gave only 0.79 uA of bleed. It is now a stack of two 2.5/2 um devices, which gives
   0.98 to 1.04 uA over the corners (detector block runs at each corner).

Preamp noise at ff_hot
   With unloaded outputs the preamp's input noise was 0.19 to 0.23 mV, over the 0.22 mV budget at ff_hot. A
   4 x 4 um MIM across the outputs limits the bandwidth and brings it to 0.10 to 0.15 mV (preamp ``.noise`` block runs at each corner). Two minimum NMOS
   diodes clamp the output swing to win back part of the recovery speed that the capacitor costs.

Converter and test paths
------------------------

Ramp gate dead near 1.1 V at ss_cold
   At ss, 1.7 V, -40 C the ramp gate left the hold node 10 to 158 mV short of RAMP between 0.95 and 1.2 V at
   the end of the wait, 158 mV at 1.15 V (``ramp_gate`` bench, RAMP stepped from 0.30 to 1.35 V), so ramp
   conversions there read up to 121 codes low (a whole-channel run of ramp conversions at 0.9 to 1.32 V). In
   that range the NMOS has lost its gate drive and the PMOS, with its well at VDD, is still under threshold.
   The test-path bench tests 0.35, 0.85 and 1.30 V only, on either side of the gap. The PMOS of the gate is
   now low-Vt, which leaves 0.022 mV at worst over the range at every corner. Its gate sits at VDD while the
   gate is open, so it adds no leakage (0.111 nA on the hold node at ff_hot, ``hold_leakage`` bench).

DAC plates too slow at the slow corners
   The channel bench at ss, 1.7 V, -40 C with fast passives put 80 fC 9 codes under the line of the 48 and
   64 fC codes, although the hold levels were in line. Its fifth decision saw the hold node 10.7 mV short of
   its settled value, because B6's plate rose through its regular-Vt PMOS with a time constant near 25 ns,
   against 50 ns per step. The ``dac_settle`` bench, which switches B9 to B4 each way and compares the hold
   node 45 ns later with its settled level, gave 13.4 mV at ss_cold (rising plates) and 5.3 mV at ss_hot
   (falling plates, whose NMOS had been held at the kit's minimum width from B7 down). The pull-ups are now
   low-Vt PMOS of L = 0.35 um, 46 um wide for the MSB, and the pull-downs start from 6 um, which leaves
   0.05 mV at worst over the corners. Ramp conversions at ss_cold now rise by 885 codes/V from 0.9 to 1.32 V.

Block benches with the plates in the wrong state
   The ``ramp_gate`` and ``hold_leakage`` benches tied the plate drivers' inputs straight to the rails with
   B9 to B1 high and B0 low, while ``sar_ctrl`` leaves B9 low and the other plates high between conversions;
   the front-end and stability benches tied the plates to VREF and VSS with no drivers, and drove the
   detector's controls from ideal sources through 50 ohm. All of them now drive the plates through
   ``dac_switches`` in the sampling state and every control through a control buffer. The ramp gate's figure
   moved from 0.0217 to 0.0216 mV at ss_cold and the hold leakage stayed at 0.111 nA at ff_hot; the detector's
   phase margin at ff_hot rose from 68.5 to 70.3 deg with the drivers' resistance in the plates (block benches at
   one corner each, commit eec86f2).

Full-scale code over the offset budget at ff_hot
   With VCMP one ladder unit above VCM_FE, 16 mismatch samples of the offsets bench at ff_hot put the 80 fC
   code at 953 on average with a sigma of 11.5 codes, so mean plus 3 sigma came to 988, over code 985. The
   1.6 fC code had 31 codes to spare at mean less 3 sigma. Most of the spread is V_BL itself (9.7 mV sigma at
   the shaper output in the same runs), which OTA 2 carries with its noise gain. VCMP now sits three units
   above VCM_FE, 20 mV higher, which moves every code down by about 18. The same 16 samples then give 53 for
   1.6 fC (at least 40) and 970 for 80 fC (at most 985), so the two ends have about equal margin.
   The CSA's third cut, the OTAs' output sources and the plate drivers came after this run; with them the CI
   run of commit 1453b1b gives 60.2 and 954.6 from the same 16 seeds, with sigmas of 6.6 and 6.4 codes.

Ramp gate too weak at ss_cold
   With a 2/0.5 um NMOS and a 4/0.5 um PMOS, the ramp gate left the hold node 0.91 mV short of RAMP at 0.85 V
   and 1.04 mV short at 1.30 V at the end of the 2 us wait, about one LSB (test-path bench at ss_cold). Each
   device only sees 0.85 V of gate drive at mid-scale there. Both are now four times wider, which leaves
   0.001 mV, and the gate still leaks only 32 pA onto the hold node at ff_hot with RAMP at VSS.

Injected charge mismeasured
   The first test-path runs put the INJ path 0.4 to 4 LSB above the sensor for the same charge, and the charge
   itself moved by 1% between runs whose only change was elsewhere in the circuit. The charge was the
   integral of the INJ source's current over a 5 ns edge, 80 uA at its peak, which the simulator's time steps
   did not resolve. The INJ steps now take 50 ns, as long as the sensor's slowest pulse, and the integral
   gives 39.99 fC at tt against 0.4 V times the 99.97 fF of C_inj. The injection then reads 0.14 LSB from the
   sensor's codes (test-path bench at tt).

DAC sheet written as one polygon
   The met2 VSS sheet under the array is one polygon with 1,024 holes, and KLayout wrote it as a single GDS
   boundary of over 4,000 vertices. Both DRC decks and LVS read it, but KLayout warned on reading it back that a
   record was longer than 0x8000 bytes, which the GDS format does not allow. The layout script now writes
   polygons of at most 600 vertices.

One unit on the wrong line fails LVS
   The planted layout fault taps one B9 unit onto the B8 line. That moves one unit of 512 (0.2%), and we expected
   LVS to pass it inside its 1% size tolerance. signoff's comparison counts the units of a MIM array instead, and
   reports B9 at 2044 um2 in the layout against 2048 um2 in the schematic (LVS of the array on a copy with the
   fault). The array's unit_ratio row catches it too, at 1.05 to 1.08 LSB over the corners, and it is the row
   that the fault entry names.

Edge units short of top-plate wiring
   Beside the MIM itself, each unit carries 0.93 fF of wiring between its plates (extraction of the array, BD).
   A unit on the array's edge has a dummy's top plate, at VSS, as one neighbour, and carries a little less. The
   shortfall of each line follows its count of edge units: B9 is 0.65 fF short of 512 BD units with 64 of its
   units on the edge, and B5 is 0.11 fF short of 32 with 12 (extraction of the array). B5 sets the dac_weights
   figure, 0.035% at tt and 0.042% at ff_hot, where the MIM is smallest (dac_weights bench, extracted array),
   under its bar of 0.05%.

Comparator layout
-----------------

The preamp and the StrongARM are drawn by two Tcl scripts (``scripts/draw_preamp.tcl`` and
``scripts/draw_strongarm.tcl``) that place the kit's devices through Magic's generators and wire them with
rectangles. Each cell is signed off on its own (``signoff/preamp.toml``, ``signoff/strongarm.toml``), and the
failures below come from those runs.

Load rings too close to the bends
   Each load was first a snake of eight 13.5 um segments in the generator's own n-well ring. With an even count
   both ends sit at the bottom, and the generator puts the ring's top side 0.2 um from the precision-resistor
   marker over the upper bends, where Magic asks for 0.525 um (rpm.3 + rpm.6 + nsd.5a). With an odd count each
   side holds an end contact, and the generator spaces the ring for it there. The loads are now seven segments of
   15.43 um, which extract at 107.95 um against the schematic's 108 um.

Loads sharing a ring side
   The two load cells first overlapped by their ring's width, so that one ring side served both, and Magic
   reported the same rule along that side. The cells now stand 9.94 um apart with a ring each, and a rectangle of
   n-well joins their wells.

Top plate dropped beside the bottom plate
   The MIM's top plate first came down to metal 3 0.37 um beside the bottom plate. KLayout's deck wants 1.2 um
   between the bottom plate and other metal 3 (capm.2b_a), and Magic 1.34 um from capm to other metal 3
   (capm.11) and 0.4 um from wide metal 3 (met3.3d). The top plate now leaves upwards on metal 4 and drops to metal
   3 1.2 um above the bottom plate and 1.4 um above capm.

Gate pads under metal 1's minimum area
   The generator gives each gate contact 0.29 x 0.23 um of metal 1, or 0.067 um2 against the 0.083 um2 of
   met1.6, and both decks flagged every pad that no wire extends: the preamp's dummy gates and the StrongARM's
   second contact on each device. The dummy pads now join their strips (next entry), and the StrongARM's script
   grows every pad outwards to 0.29 x 0.30 um.

Dummies that LVS kept
   The pair's dummies first had their gates on the ring (VSS) and their strips on TAIL. signoff drops a dummy only
   when its drain, gate and source share one net, so it compared two devices that the schematic lacks. Each
   dummy's gate now joins its outer strip on TAIL.

Gate track cut short
   One A finger's gate was left on its own net, because the script ended each gate track at the last finger it
   wired rather than the farthest, and the lower row's fingers, wired after the upper row's, end nearer the bus.
   The tracks now run to the farthest finger.

Pads drawn onto the strips of 1 um devices
   The StrongARM's first LVS found CLK shorted to VDD and OUT to VSS. The script took each gate pad's height as
   w / 2, which Tcl evaluates as an integer division when w is written 1, so the pads of the 1 um precharge and
   output devices and their clock and gate wires were drawn on the devices' strips. Every half is now a
   division by 2.0.

Notches where a via meets a narrower wire
   Vias with 0.32 um pads on 0.26 um jogs, close beside another wire of the same net, left notches under 0.14 um
   that both decks count as spacing errors (m1.2 and m2.2: the cross-coupled jogs, the DP jog at the pair and
   the jog to the output inverter's gate). Those jogs are now as wide as the pads.

Model
-----

Front-end runs without a clock misplaced the peak
   The first held-levels run, the front end and detector alone with no clock in the deck, put every held level
   2 to 5 mV above the channel bench's, 0.5% of gain at 64 fC (held-levels runs at tt on the circuit of commit
   b24b9dd, outside CI). Without the clock's
   edges ngspice took steps long enough near the peak that its error control let the shaper's top move by
   2 mV. A run with a dummy clock, or with 1 ns steps, agrees with the channel within 0.3 mV, and tighter
   reltol on top of 1 ns steps moves nothing. The held-levels deck and the ``front_end`` bench now run at
   1 ns steps. The ``front_end`` bench at ff_hot_1v7 read 0.260% FS with its old 20 ns steps, over its bar of
   0.25%, and reads 0.137% FS at 1 ns (front-end runs at that crossing, both on the circuit of commit b24b9dd).

Top plate's capacitance peaks at the threshold
   With the front end's held levels and the extracted array's weights alone, the model's codes ran 2 LSB high
   at 80 fC and 2 LSB low at 1.6 fC (channel bench at tt, commit 87518d9 before the sweep was added). The
   weights are taken near the threshold, where the preamp's input pair is balanced and the hold node's whole
   capacitance is highest: 10.909 pF at 0.83 V against 10.868 pF at 0.31 V and 10.875 pF at 1.2 V (the channel
   bench's top-plate sweep at tt, CI run of commit 3505d97). A held level far from the
   threshold therefore converts with a slightly larger LSB. The model now carries the node's charge against its
   level from that sweep, and the codes agree within 1 LSB at tt and ss_cold and within 2 LSB at ss_hot and
   ff_hot (CI run of commit 3505d97).

A top-plate sweep that rang
   The first sweep took the capacitance from the measuring source's current, which rang from step to step with
   the trapezoidal rule, by up to 10% at ff_hot and ss_hot. With it the model missed the transistors by 14 LSB
   at ff_hot (CI run of commit f0e5415). The sweep now integrates the current into charge, which does not ring,
   and takes the capacitance at the threshold as the slope of that charge over 25 mV either side.

A lone MSB step reads the MSB heavy
   Stepping the MSB plate alone moves the top plate by 0.57 V, across which the preamp's input capacitance
   changes, and it read the MSB 0.76 to 0.78 LSB heavy at tt without mismatch, whatever the tolerance. The
   weights are now built from carry steps of about one LSB just under the threshold (plate i rises while every
   plate under it falls), which read the MSB 0.007 LSB heavy, and the decisions compare charge there too.

Random decisions of the StrongARM at ss_cold
   At ngspice's default reltol of 1e-3 the comparator run's decisions came out at random over 3 mV of the hold
   node at ss_cold. With reltol 1e-4 in that deck they go cleanly from low to high, and 1e-5 moves the
   threshold by 1 uV (comparator runs at ss_cold).

Command benches ran at 1.8 V at every corner
   The channel bench's decks, and every other deck that a command bench writes, include the benches' host
   file, whose ``.param vdd=1.8 vref=1.2`` came after the corner's header. ngspice keeps the last definition,
   so until commit 640cb28 the channel bench and the model's held levels ran at 1.8 V at ss_cold, ss_hot and
   ff_hot, and at the crossings. The codes at the two ff crossings at 85 C came out equal to those at ff_hot,
   which gave it away. Each command deck now ends with the header's definitions of every parameter that its
   body sets again, which a test checks. At 1.7 V the channel's INL at ss_cold is 0.30% FS, the largest of the
   four corners (channel bench on commit 640cb28).

Kickback in the comparator run at ff -40 C
   The comparator run read the hold node at each rising clock edge, in the middle of the StrongARM's kickback,
   which moved it by up to 0.6 mV at ff, 1.9 V, -40 C, more than the ramp's 0.25 mV a clock. The levels then
   fell between two decisions and the channel bench stopped at that crossing (``make crossings`` on commit
   1aeaa93). The level is now read 1 ns ahead of the edge, where it steps by 0.13 to 0.25 mV a clock.

Model steeper than the transistors at the fast corners
   At ff_hot the model puts 1.6 fC and 8 fC 2 LSB under the transistors' codes (73 and 142 against 75 and 144)
   and 80 fC 2 LSB over them (927 against 925), while at tt and ss_cold the two agree within 1 LSB (channel
   bench in the CI run of commit 4f3d448). At the crossing ff_hot_1v7 the gap at 1.6 fC is 3 LSB, 72 against
   75 (``make crossings`` on commit f8de7df), over the ``model_agreement`` row's 2 LSB. The transistors give
   75 at both supplies and the model one code less at 1.7 V. The cause is not found: no run has yet set the
   model's held level beside the channel's hold node at the first decision at these corners. It stays in
   ``signoff/pending`` as ``crossing_model_agreement``.

   The short mode shows the same bend at ff_hot, 3 LSB (1.6 fC: model 68 against 71; 80 fC: 916 against 914;
   channel_short bench in the CI run of commit 675add0; 905 against 902 and 81 against 84 on the schematic DAC
   array outside CI), so ``short_model_agreement`` stands in ``signoff/pending`` too. The attempts follow, all outside CI on the schematic blocks with the extracted array:

   1. The held-level runs got the preamp and the StrongARM (clock low) on the hold node, as the channel has
      them. No model code moved (905 and 81 again), so the comparator's load is not the cause. The change was
      taken out again.
   2. Each half of the model was set against the channel. The channel's hold node at the first decision
      (a copy of the channel bench in the standard mode with the hold read at 7.44, 19.44 and 43.44 us) is
      1.290088, 0.344181 and 0.420673 V, within 0.14 mV of the held-level run's 1.290223, 0.344218 and
      0.420668 V. The converter model gives codes 91, 529 and 924 for 0.35, 0.85 and 1.30 V, the same as the
      transistors' ramp conversions in the test_paths bench at ff_hot. So each half agrees on its own, and
      the 2 LSB come from converting a level that the detector left on the hold node rather than one set by
      the ramp gate. Our reading is that the top-plate sweep takes the isolated detector's internal nodes as
      the ramp mode leaves them, not as they stand after the detector held a peak, so the hold node's
      capacitance around the threshold differs a little.
   3. A stretched conversion told a leak from a capacitance. A copy of the channel deck with only the 80 and
      1.6 fC events ran its clock at 400 ns a cycle for the eleven cycles from the first decision, so the hold
      node waited four times as long between decisions. It gave 925 and 75, the codes of the same deck at
      100 ns (ff_hot). The 20 nA leak that the bend would need would have cost 8 LSB there, so the cause is a
      capacitance.
   4. The hold node's capacitance after a held peak was set against the ramp mode's. A copy of the model's
      top-plate deck let the detector track with its input under the held level, isolated it, and swung the
      node from 1.29 V or 0.344 V to 0.83 V in 1 us. After the peak the swings took 4183.1 and 4421.2 fC, and
      in ramp mode 4205.3 and 4442.3 fC, which is 2.2 and 2.1 LSB, or about 45 fF (9.094 against 9.142 pF, at
      ff_hot). The isolated detector's tail, F1 and F2 floated. In ramp mode they sat near VSS (0.04 to 0.5 V
      over the sweep), so the native device on HOLD was inverted and its gate capacitance was on the node.
      After a peak the tail stood 0.1 to 0.3 V over the held level (1.39 V at 1.29 V, 0.63 V at 0.344 V),
      F2 at 1.4 to 1.85 V, and the cascode gates kicked F1 over VDD to 2.2 V, so that device was cut off. The
      channel's own nodes at the first decision (tail 1.394 and 0.640 V, F1 2.221 and 2.199 V, F2 1.399 and
      1.845 V for 80 and 1.6 fC) match the copy's.
   5. Three ways of fixing those nodes were compared in the same copy at ff_hot. The tail alone pulled to VDD
      left F2 floating, and the two states still differed by 1.8 fC (0.18 LSB) from 0.344 V. The tail, F1 and
      F2 each pulled to VDD by a switch left 0.06 fC, and the tail pulled to VDD with the fold sources left on
      left 0.1 fC with one device added instead of three. The last was kept (see "Floating tail set the hold
      node's capacitance" under the detector).
   6. The ``hold_state`` bench makes the comparison of attempt 4 at every corner, from 1.30 and 0.35 V. With
      the trapezoidal rule it read 0.10 LSB at ff_hot on the mended detector, all of it the measuring source's
      current ringing after the isolation's kick, so the bench runs with Gear's rule. The old detector reads
      1.03, 0.43, 1.47 and 2.24 LSB at tt, ss_cold, ss_hot and ff_hot (``signoff sim`` on commit 2b0a46d).

   With the detector mended, the CI run of commit 7e4676c gives ``model_agreement`` 1, 1, 0 and 1 LSB at tt,
   ss_cold, ss_hot and ff_hot (ff_hot: 80 fC at 934 on both, 1.6 fC at 76 against 77) and
   ``short_model_agreement`` 1 LSB at every corner, and ``hold_state`` at most 0.0001 LSB. The channel bench at
   the crossing ``ff_hot_1v7`` gives 1 LSB (``doc/corners.rst``), so both model rows and the crossing's figure
   have left ``signoff/pending``. The model itself was not changed. The same run puts the channel's INL at 0.18
   to 0.26% FS (0.15 to 0.21 in the CI run of commit 675add0), the code of 80 fC 8 to 9 codes higher, the
   detector's margin at 70.4 deg at worst (ff_hot, against its 60) and the test-path rows at 1.13 LSB at worst
   (INJ step against the sensor at ff_hot, against 2); the trim MIM and the larger VG_F capacitor also came in
   between those two runs, and no run here tells the shares apart.

Logic in the whole-channel runs
-------------------------------

Every clock edge counted twice
   The first whole-channel run finished its sequence in about half the expected time, and it missed the first
   trigger. The bridge into the logic had separate low and high thresholds, so each edge passed through the
   unknown state, and Verilog counts both 0 to X and X to 1 as rising edges. The bridge now switches at one
   threshold, VDD/2, and the sequence takes its 40 cycles (convert bench at tt).

Controls decoded from the state register
   The control outputs were decoded from the state register, so a gate netlist glitched between two states,
   and the logic bench, waiting on levels of BUSY, took those zero-width pulses for the end of an event (gate
   netlist in Icarus). A glitch on the reset sink or the detector's enable would also reach the hold node.
   BUSY, the bleed, the reset sink, the detector's enable and the ramp gate are now flip-flops, loaded as each
   state is entered, and the bench reads BUSY at the clock. The RTL and the synthesised netlist both give 0
   failures in the logic bench.

A slip that the logic bench did not see
   Returning the plates to their sampling state one cycle late, in the cycle in which the detector reconnects
   with its reset sink on, left the codes, BUSY and the isolation time right, so the bench passed it. The
   bench now scores each event's wait and hold reset, and lets the plates move only while the detector is
   isolated and in the cycles on either side; the slip then gives 48 failures (planted patch).

Comparator clock from a gate
   ``cmp_clk`` was CLK gated by the converting state in RTL, which the flow could not time and which could
   glitch. It now comes from the kit's clock-gate cell on the inverted clock. Its latch is open while CLK is
   high, so the enable settles there, and the SDC declares ``cmp_clk`` as a generated clock on the gate.

Pole-zero network layout
------------------------

The feedback device, its 20 PZ copies, the five VG_F replicas, Cf, C_d with its trim and C_inj are one drawn
cell, ``pz_network``, written by ``scripts/draw_pz_network.py``. Every string of three 0.84/20 um segments is one
diffusion stripe under three poly bars 20 um long, and the bars are the common gate line VG_F. The feedback
string sits in the middle of its 20 copies in the well on CSA_OUT, with a dummy string at each end whose gate is
cut from the bars and tied to the well. The five replicas are a second row of the same kind above it, in their
own well on VCM_REPLICA, centred on the feedback string. Substrate taps on VSS ring both wells. The 21 MIM units
sit in a 7 x 3 block under the devices with a ring of dummies on VSS, Cf in the middle of the top row right
under the feedback string's drain, and the trim in the bottom ring. IN runs straight down from that drain to
Cf and leaves to the left on met2 between two VSS shields, past C_inj. SUM1 leaves on the right of Cf and
CSA_OUT comes round the right side of the array, so neither runs beside IN.

.. list-table:: Ports of ``pz_network``
   :header-rows: 1

   * - port
     - layer
     - connects
   * - IN
     - met2, left edge
     - feedback device's drain, Cf's top plate, C_inj's bottom plate
   * - INJ
     - met4, left edge
     - C_inj's top plate
   * - CSA_OUT
     - met1, right well taps
     - sources of the feedback device and the copies, their well, bottom plates of Cf, C_d and the trim
   * - SUM1
     - met2, under the drains
     - drains of the copies, top plates of C_d and the trim
   * - VG_F
     - met2, between the rows
     - gate bars of both rows, replicas' drains
   * - VCM_REPLICA
     - met1, top
     - replicas' sources and their well
   * - VSS
     - met1, left of the main row
     - substrate taps, dummy MIMs, IN's shields

Gate bars cut off VG_F
   LVS first found 68 nets in the layout against 67, with the 63 gates of the main row on a net of their own.
   The via from each bar-end strap up to the VG_F link was placed 1 um inside the top bar, but the strap's
   poly contacts step by 2 um and the last one sits 2 um lower, so the via landed on metal that the strap
   never reached. The via now sits on the strap's last contact.

Well-tap contacts too close
   Magic's DRC found mcon.2 (spacing under 0.19 um) at the top right of the main row. The column of contacts
   that puts CSA_OUT's met1 on the right-hand well taps ran up into the contacts of the top tap row. The
   column now stops at the top of the diffusion.

Landing pad wider than its neck
   With the bottom plates' met3 necks narrowed to 0.4 um along with the met4 links, Magic found eight capm.11
   errors (a MIM within 1.34 um of unrelated met3). The 0.5 um met3 pad where CSA_OUT lands on a neck stuck
   out of it, and the part outside counted as unrelated metal. The necks keep 0.8 um and the met4 links 0.4 um.

Met4 over a MIM counts as coupling to its bottom plate
   Magic puts the part of met4 that lies over a MIM on the bottom plate's side. A lone 8.5 um unit with a
   1.2 um top-plate pad extracts with 0.43 fF between its plates, and each met4 strap across it adds about
   0.8 fF (one-unit extractions outside the project). The first draw meshed C_d's top plates through their
   centres and left Cf with its one strap to IN, which gave 1.19 fF from IN to CSA_OUT against 54 fF from SUM1,
   2.7 fF for each C_d unit. That is about 1% of C_d / Cf, an estimated 0.1% FS of tail at ss_hot, from the
   architecture's 0.065% FS per fF on IN. Every unit, Cf included, now
   carries the same met4 cross to just past its plate, and only the links between units differ. A bus in the
   gaps between plates would have been cheaper per unit but unbalanced, because a met4 line between two met3
   plates 1.4 um apart extracts at 78 aF/um. The couplings now read 2.89 fF from IN to CSA_OUT and 59.1 fF from
   SUM1 to CSA_OUT, so IN has 0.06 fF less than a twentieth of SUM1's (``signoff sim signoff/pz_network.toml
   couplings``, commit 7db92ac).

C_inj's bottom plate on INJ
   The test-path bench takes the injected charge from the current of the INJ source. With C_inj's top plate on
   IN, as in the schematic until then, its bottom plate put 2.1 fF from INJ to the substrate in the extraction.
   A 0.4 V step would then count 0.84 fC (2%) that never reaches IN, about 8 LSB at 40 fC against the
   injection_match row's 2 LSB. C_inj now has its bottom plate on IN, where 2 fF beside the sensor's 2 pF does
   not matter, and INJ keeps 0.49 fF to VSS.

INJ's wire to the cell's edge
   With the network extracted in every bench, the CI run of commit 1cc26b1 missed ``injection_match`` at ff_hot,
   2.19 LSB against 2 (0.36 to 1.26 LSB at the other corners; 1.13 at ff_hot in the CI run of commit 7e4676c, on
   the network's schematic). The code of the 0.4 V step sat 2.2 codes under the sensor's line at the charge that
   the INJ source delivered. The 6.5 um met4 run from C_inj's top plate out to the INJ pin at the cell's left edge
   put 0.487 fF from INJ to the substrate, whose 0.195 fC the source delivers but IN never sees: 2.1 LSB at
   ff_hot's 11 codes/fC. INJ is now labelled on the top plate's pad, inside C_inj's plate on IN, so the extraction
   leaves 0.112 fF from INJ to VSS, and the row reads 0.36 LSB at ff_hot (``signoff sim signoff/sopulse.toml
   test_paths --corner ff_hot`` on the change). The chip-level wire from the INJ pad to the network is outside
   the cell and carries no estimate in the benches; the row counts the charge that the INJ source delivers, so
   such a wire's capacitance to the substrate would read the same way.

Simulator facts
---------------

A reset held from time 0 is no edge
   In the logic bench ``bypass`` read unknown under RST_N until the first clock edge, although its flip-flop
   clears asynchronously. Icarus sees no edge in a value given at time 0, so the clear waited for the clock,
   while the cell clears on the level. The bench now lets RST_N fall at 10 ns, ahead of the first clock edge.
   In the whole-channel runs CLK first rises at 0.5 ns, so the outputs are known from then on.

Instance temperature of a noise resistor
   A resistor with ``temp=27`` was given a noise temperature of 327 K at every corner, 9% too much noise power.
   The noise bench's shot-noise resistor uses ``temp=0``, which gives 300.15 K (a 1 kohm resistor alone in
   ``.noise`` at tt, ss_cold and ff_hot). A resistor whose value
   depends on ``temper`` becomes behavioural and makes no noise, so that route was not taken.

An unknown output that was not there
   In the logic bench, Icarus 13's ``$isunknown`` kept reporting unknown bits on a concatenation of the
   outputs after every bit had printed as 0 or 1. The bench now takes the reduction XOR of the outputs and
   compares it with x, which counts 0 unknown outputs on the RTL and 47 on a copy whose CODE register has no
   reset.

A save before .noise
   A ``save`` line ahead of the noise analysis makes ngspice report no data for it. The noise bench saves
   vectors only before its transient.

Device names in the noise2 plot
   With ``pts_per_summary`` ngspice lists a MOS as ``onoise_total.m.<path>.msky130_fd_pr__...``, a resistor of the
   kit as ``onoise_total_r.<path>.rbody`` and ``.rhead``, and a resistor of the deck as ``onoise_total_<name>``,
   each followed by its parts (``.id``, ``.1overf``, ``_thermal``) under longer names. The noise bench writes the
   plot to a file, and the post script adds the devices up by instance path. It fails when a block has no device
   or when the devices do not add up to the total, so a renamed instance cannot print a zero.

CI time
-------

The CSA's loop-gain bench spent its time on operating points
   The stability bench broke the CSA's loop on three more copies of the CSA, each with its network, shaper,
   bias and references: copy 2 with IN driven from copy 1's and copy 3 with CSA_OUT driven. Copy 2's output
   stood open-loop, and its operating point defeated Newton's method and ngspice's dynamic gmin stepping, so
   that each operating point ended in true gmin stepping; a deck of the copies alone failed gmin and source
   stepping too and was found by the transient start. Each of the bench's eight AC analyses solves its own
   operating point, and each took about 42 s, where the bench's front end alone takes 0.6 s and its detector
   loop 0.3 s (``op`` decks at tt cut from the bench's run, with the sign-off's start-up file). The bench took 4 to 8 minutes a corner, and with its four corners
   and four crossings about 34 of the 265 core-minutes of the CI run of commit 4541c24 (which shared the
   machine with development runs for about 25 of its 43 minutes). A transient start of
   10 us alone (``optran 0 0 0 100n 10u 0``) was quicker but left the operating point unsettled: the
   detector's margin read 59 deg instead of 72 and the shaper stages found no crossing. The CSA's loop is now
   broken at the CSA's input pin by the double injection that the shaper stages use, in the front end that
   the bench already holds: every way back from CSA_OUT to the amplifier (Cf, the feedback device, VG_F
   through the copies' gates) ends on that pin. At tt the margin reads 69.9 deg at 15.88 MHz against the
   copies' 70.9 deg at 15.90 MHz, the other rows are unchanged, and the bench takes 25 s (``signoff sim
   signoff/sopulse.toml stability --corner tt`` on both). In the CI run of commit a000c5f the bench took 2.2
   minutes at the four corners and four crossings together, and the margins read 0.5 to 1.4 deg below the
   copies' (ff_hot 57.6 against 58.2 deg). That run took 183 core-minutes in 26.0 minutes, with KLU below.

A longer time step moved a code
   The whole-channel benches take at most 2 ns a step. At 5 ns the linearity bench gave the same codes on two
   samples at tt with 23% less CPU, but the channel bench at ff_hot moved the code of 32 fC from 407 to 408,
   and 10 ns moved the INL of a linearity sample from 0.237 to 0.168% FS. The step stays at 2 ns.

Solver KLU in the transient benches
   ngspice refuses ``.noise`` with ``option klu``, so the solver cannot be set for every bench through the
   configuration. It is set in the whole-channel harness and in the front-end decks of the model's block runs,
   which hold no noise analysis. The channel bench at ff_hot gave the same codes with both solvers and took
   406.6 against 459.7 s of CPU with its block runs; the front_end bench at ff_hot_1v7 gave the same levels
   to five digits in 80.8 against 91.2 s.
