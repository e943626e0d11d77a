Design notes
============

Each entry is a failure met while building the first cut of the channel, with its cause and the fix that the
design now carries. Figures name the run that showed them. All of them come from schematic simulations in ngspice.
A "block run" is a development deck of that block alone, run outside CI with ideal supplies and bias currents
in place of the other blocks; where a run also put an ideal amplifier in place of a block, the entry says so.

Front end
---------

Feedback device too long for ss_cold
   A 0.42/100 um feedback device needed VG_F below 0 V at ss_cold to carry its replica current. The gate area
   also sets the device's distributed RC, which lifts its noise above 4kT/R at high frequency. We use two
   0.42/15 um lvt devices in series instead, which run near 2.4 nA and keep VG_F at 0.10 V at ss_cold (bias
   operating point at each corner).

Bias did not converge at the slow corners
   An nfet_01v8 of W = 0.42 um and L = 20 um gives a singular matrix with the ss models, so the bias block
   failed at ss_cold and ss_hot. The replica sinks now use W = 0.5 um.

Replica current shifted VCM_FE
   The replica's few nA flowed through the 2 Mohm VCM_FE filter and moved VCM_FE by about 5 mV, which OTA 2
   turns into 40 mV at V_BL. An equal sink and a PMOS mirror now return the replica current into VCM_FE, which
   leaves 0.2 to 0.6 mV over the corners (bias and references block runs at each corner).

CSA output coupled into VG_F
   The gates of the 21 feedback devices coupled about 35% of the CSA output step into VG_F when the node had
   only 2 pF (CSA block run with an 80 fC step at tt), which also upset the first loop-gain bench. VG_F now carries 20 pF, and each copy in the CSA
   loop-gain bench has its own bias block.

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
   current is 0.519 mA at tt (power bench), 33 uA more than the second cut.

Bias noise through the CSA's bias line
   About 149 e- of the constant-gm master's noise reached the output through the CSA's IBIAS. The gate line is
   now filtered by 100 kohm of res_high_po and 2 x 70 x 70 um of MIM (80 kHz in a development deck of the resistor and the two capacitors at tt, where the resistor
   alone reads 100.8 kohm in ``.op``), which leaves 38 e- (noise bench at tt). A long
   triode NMOS tried first as the filter resistor made the operating point fail at ss_cold and ss_hot.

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
   from 281 to 155 e- (noise bench at tt, with its contributions listed).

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
   A 160/2 um pair (320 um2, so a little better matched) fixed it.

Faster mirror cost OTA 1 its margin
   A 2.4/2 um mirror moved the mirror pole up and helped OTA 2's margin, but it raised OTA 1's crossover to 70
   to 80 MHz, where parasitic poles took the margin to 37 deg (stability bench). A 12 kohm nulling resistor fixed that, and the
   6/5 um mirror was kept because smaller ones add flicker noise. A 3/5 um mirror pushed the mirror output into
   triode at ff_hot.

Class-AB output lowered the margin
   Coupling the PMOS load's gate to the first-stage output through a capacitor lowered OTA 2's phase margin to
   33 to 43 deg (stability bench over the corners), so the output stage stayed class A.

References passed their whole kT/C noise
   OTA 2 carries VREF2's noise to V_BL with a gain of 9 all the way down to DC, so a plain RC filter hands on its
   whole kT/C noise whenever its pole lies above the 1 kHz bottom of the noise band. Filters of 3.7 Mohm with
   62 pF (VCM_FE) and 50 pF (VREF2) put both poles below 1 kHz, and the references now add 41 e- at tt instead
   of 123 e- (noise bench at tt).

Loop phase that started at 180 deg
   OTA 1's loop phase at 1 kHz sits near 180 deg, so with some OTA variants the printed margin came out 360 deg
   too high, a value that a lower bound alone would pass, and a two-stage CSA that was tried printed 438 deg for
   a 78 deg margin. The stability bench now takes the phase at crossover into (-180, 180] and counts a positive
   phase as a lag beyond 180 deg, so that an unstable loop cannot read as a stable one.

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

Logic in the whole-channel runs
-------------------------------

Every clock edge counted twice
   The first whole-channel run finished its sequence in about half the expected time, and it missed the first
   trigger. The bridge into the logic had separate low and high thresholds, so each edge passed through the
   unknown state, and Verilog counts both 0 to X and X to 1 as rising edges. The bridge now switches at one
   threshold, VDD/2, and the sequence takes its 40 cycles (convert bench at tt).

Simulator facts
---------------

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
