Sopulse datasheet
=================

Sopulse is one pulse-height digitising channel for SKY130. It takes the charge of a single pulse from a 2 pF
solid-state radiation sensor, up to 80 fC, and returns a 10-bit code for it. A charge-sensitive amplifier
integrates the charge on 0.15 pF, a CR-(RC)^2 shaper with 0.38 us time constants turns the step into a
semi-Gaussian pulse that peaks about 0.9 us later, and a peak detector holds the top of that pulse on the top
plate of the SAR converter's capacitor DAC. The SAR control then converts the held level in ten clock cycles
and resets the hold for the next pulse.

The channel runs from one supply of 1.7 to 1.9 V over -40 to 85 C. The host chip supplies a 1.2 V reference,
a 10 MHz clock and a trigger with each sensor pulse. There is no trim, so offset and gain are given as they come.

Using the channel
-----------------

While the channel is idle the detector follows the shaper output, held down by a 1 uA bleed, so the hold node
sits at the shaper's baseline. The host raises TRIG within 100 ns of the sensor pulse, keeps it high for 0.2 to
0.3 us (two to three clock periods) and leaves it low for at least 0.2 us before the next rise. The control synchronises TRIG in two stages, turns the bleed off so that the detector
keeps the peak, waits 20 cycles (2.0 us, past the slowest peak), isolates the detector and converts. CODE is
valid with the one-cycle VALID strobe about 3.4 us after the trigger. The detector is then reconnected with a
20 uA reset sink for 8 cycles, which lands the hold node back on the shaper output, and BUSY falls about 4.3 us
after the trigger. A trigger edge that comes while BUSY is high is ignored, and the reset is then held on for
6 us, so that the pulse it marks has left the shaper before the detector tracks again.

For example, at the typical corner a 40 fC pulse gives code 442 (channel bench at tt), and a trigger without a
pulse reads the pedestal, codes 54 to 76 over five mismatch samples (convert bench at tt).

The channel is placed as one block with the pins below. Every logic input has a pad load of about 0.5 pF and is
read at VDD/2. VREF should be decoupled by the host as well, because the DAC plates draw their charge from it
during each conversion.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Type
     - Use
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
   * - VREF
     - analog in
     - 1.2 V from the host's reference buffer, decoupled on chip by 41 pF
   * - IN
     - analog in
     - sensor, 2 pF with up to 1 nA of leakage, collecting electrons
   * - INJ
     - analog in
     - rests at 1.0 V. A falling step of dV injects dV x C_inj. C_inj is a MIM capacitor like Cf, 0.1 pF at tt
       (0.8 V gives 80 fC there), and follows the MIM corner: the 0.4 V step gives 40.2 fC at tt, 46.0 fC at
       ss_cold and ss_hot and 34.9 fC at ff_hot (test_paths bench, ``signoff sim`` on commit a3db208, drawn
       blocks extracted). The return to rest is a ramp of 10 mV/us or slower, outside conversions
   * - RAMP
     - analog in
     - code-density ramp, connected to the hold node during the wait while TEST_RAMP is high
   * - CLK
     - in
     - 10 MHz
   * - RST_N
     - in
     - asynchronous, active low. Hold it low from power-up until at least 100 us after VDD reaches 90% of its
       value. Its release runs the hold reset
   * - TRIG
     - in
     - asynchronous. A rising edge seen while BUSY is low starts a conversion. Raised within 100 ns of the sensor
       pulse, high for 0.2 to 0.3 us, low for at least 0.2 us before it rises again
   * - TEST_RAMP
     - in
     - sampled at the trigger. A change runs the hold reset
   * - SHORT_SHAPING
     - in
     - asynchronous. High selects shaping time constants of 0.25 us in place of 0.38 us. A change is served once
       the channel is idle and runs a hold reset of 30 cycles (3 us)
   * - CODE[9:0]
     - out
     - result, valid with VALID
   * - VALID
     - out
     - one-cycle strobe with each new code
   * - PILEUP
     - out
     - held with CODE. High when a second trigger edge came after the event's trigger and up to 4 cycles after
       the detector's isolation, or when the event's trigger came within 6 us (4 us in the short mode) of the
       previous accepted trigger, while that pulse's tail had not yet decayed
   * - BUSY
     - out
     - high from the trigger to the end of the hold reset

The two-period minimum for each level makes sure that the two-stage synchroniser takes at least one sample clear
of both edges, and the 0.3 us maximum gives the falling edge the same 100 ns of slack as the rising one. Two
pulses at least 0.6 us apart therefore always get trigger edges of their own (0.1 us of latency spread, 0.3 us
high, 0.2 us low), or 0.5 us apart with a host of constant latency. This is the channel's pulse-pair limit.
Closer pulses may share one edge, so the control cannot tell them apart and PILEUP stays low for them. A second
edge of a host that keeps these times always reaches the control inside the pile-up window, which lasts at least
1.3 us after the first edge.

BUSY falls about 4.3 us after a trigger (3.6 us in the short mode), before the last pulse's tail is back within
0.5% FS of rest (6 us and 4 us). An event accepted in that gap converts on the tail and carries PILEUP, and so
does one whose TRIG rose up to two clock periods before BUSY fell, which the control sees only once BUSY is low.
The dead time is not lengthened, so a host that can use such events keeps the rate. For example, 8 fC
triggered 3.6 us after 80 fC in the short mode converts with PILEUP high (sequence bench).

Short shaping mode
------------------

With SHORT_SHAPING high both shaper stages run at 0.25 us with the same gains, for higher event rates. The
peak comes at about 0.59 us in place of 0.84 us at tt (front-end block runs on the shaper of commit 28b7ebc),
and the tail is within 0.5% FS 4 us after 80 fC in place of 6 us. The control waits 13 cycles after the
trigger in place of 20, and the reset after an ignored trigger lasts 4 us in place of 6 us. V_BL sits about
5 mV lower, so the pedestal is 4 to 5 codes lower, and codes of the two modes must not be mixed.

The CI run of commit a000c5f (transistors with the DAC array, the pole-zero network, the preamp and the
StrongARM extracted, ENC an estimate from ``.noise``) gives,
over the four corners:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Standard
     - Short
     - Unit
     - Limit
   * - 80 fC code, min / tt / max
     - 738 / 828 / 934
     - 729 / 818 / 923
     - code
     -
   * - 1.6 fC code, min / tt / max
     - 76 / 82 / 84
     - 72 / 77 / 79
     - code
     -
   * - Gain, endpoint line, min / tt / max
     - 8.36 / 9.52 / 10.94
     - 8.29 / 9.45 / 10.86
     - codes/fC
     -
   * - INL, worst corner
     - 0.19
     - 0.19
     - % FS
     - 0.5
   * - Shape spread, worst corner
     - 1
     - 1
     - LSB
     - 2
   * - Baseline after 80 fC (6 us standard, 4 us short), worst corner
     - 0.059
     - 0.118
     - % FS
     - 0.5
   * - Baseline over 30 mismatch samples at ss_hot, mean plus 3 sigma
     - 0.304
     - 0.332
     - % FS
     - 0.5
   * - ENC, min / tt / max
     - 237 / 249 / 273
     - 236 / 251 / 274
     - e- rms
     - 500
   * - Shaper stage 1 and 2 phase margins, worst corner
     - 79 and 88
     - 77 and 90
     - deg
     - 45
   * - First conversion after a mode change, worst corner
     -
     - 0
     - LSB
     - 2
   * - BUSY after TRIG, about (the control's sequence)
     - 4.3
     - 3.6
     - us
     -
   * - Pulse spacing run in CI, each small charge right after a large one (channel, channel_short)
     - 12
     - 7
     - us
     -

The spacing is the shortest that the benches show, so the short mode takes events at up to about 140 kHz
where the standard mode takes about 80 kHz. No bias moves with the mode, so the power bench runs the standard
mode only; the channel_short bench prints the analog supply over its short-mode events, 0.648 mA at tt with events
at 143 kHz (same run).

Timing
------

Times count from the rising edge of TRIG for a trigger 50 ns before a clock edge, as in the benches. The
synchroniser adds up to one clock period.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Event
     - Time
   * - bleed off, detector holds the peak
     - 0.25 us
   * - detector isolated, after a wait of 20 cycles
     - 2.25 us
   * - conversion (10 cycles, plates settle while CLK is high, StrongARM decides while it is low)
     - 2.35 to 3.35 us
   * - VALID strobe, one cycle
     - 3.35 us (power bench at tt)
   * - hold reset with the detector reconnected (8 cycles), then bleed on and BUSY low
     - 3.45 to 4.25 us
   * - reset held after a trigger seen while BUSY
     - 6 us from that trigger

Power-up and reset
------------------

While RST_N is low the control shorts the two reference filters (VCM_FE and VREF2, each 3.7 Mohm with 74 pF
and 50 pF), so that they follow the reference ladder within a few microseconds instead of milliseconds. The host
must therefore hold RST_N low from power-up until at least 100 us after VDD reaches 90% of its value. The
switches open two clock cycles after RST_N rises, and the hold reset then runs as after every conversion. The
channel is ready once V_BL stays within 1 LSB of its settled level, which takes 57 us at tt and 78 us at worst,
at ss_hot (power_up bench from supplies ramped from zero in 10 us, CI run of commit d70f92f, transistors). The
ready time therefore sits inside the 100 us of reset, and a trigger may follow the release. When the filters open,
V_BL steps by at most 0.41 mV, under half an LSB (the same bench in the CI run of commit 4f3d448).

.. image:: datasheet_power_up.png

Test modes
----------

Production test uses two paths. INJ steps a charge into the CSA input through the on-chip C_inj (0.1 pF at tt), and
RAMP reaches the hold node through the ramp gate while TEST_RAMP is high, bypassing the front end. The tester
returns INJ to rest at 10 mV/us or slower and waits 18 us before the next step, because the return drives about 1 nA
into IN and moves the baseline for a few microseconds. ``make tester-proc`` turns a tester log into gain, offset, INL,
code-density DNL and missing codes, and ``doc/tester.rst`` gives the sequence and the log's layout. At tt, five
injection steps through the whole channel give 9.439 codes/fC, an offset of 65.9 codes and 0.189% FS of INL, and
each step's code is within one code of the sensor's at the same charge (``make tester-log`` on commit f8de7df,
schematic with the DAC array extracted, outside CI).

Key parameters
--------------

The tables below give the standard mode; the short mode's figures are in its section above. Every figure in
them comes from the CI run of commit a000c5f, in which every bench simulates the DAC array, the pole-zero
network, the preamp and the StrongARM as their extractions; the sections "Pole-zero network layout" and
"Comparator layout" set the figures that those extractions moved beside the runs on their schematics. Against the
CI run of commit 675add0 the gain is about 1% higher; the detector's tail, the trim MIM beside C_d and the larger
VG_F capacitor changed between those runs, which do not tell their shares apart. The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V,
-40 C, slow passives), ss_hot (ss, 1.7 V, 85 C, slow passives) and ff_hot (ff, 1.9 V, 85 C, fast passives).
"Schematic" means the blocks' SPICE netlists with the four drawn blocks extracted from their layouts, "model" the Python
model built from block runs at the same corner, and "estimate" a ``.noise`` analysis. Min and max are over the
corners, and typ is tt, or the median of the samples where a row has mismatch samples. The limit is the
specification's, or the project's where the specification sets none.

.. list-table::
   :header-rows: 1
   :widths: 32 8 8 8 9 15 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source (bench)
   * - Full-scale charge
     -
     - 80
     -
     - fC
     -
     -
   * - Code of 80 fC
     - 738
     - 828
     - 934
     -
     -
     - schematic (channel)
   * - Code of 1.6 fC
     - 76
     - 82
     - 84
     -
     -
     - schematic (channel)
   * - Gain, endpoint line
     - 8.36
     - 9.52
     - 10.94
     - codes/fC
     -
     - schematic (channel)
   * - INL, 1.6 to 80 fC, endpoint fit
     - 0.12
     - 0.18
     - 0.19
     - % FS
     - at most 0.5
     - schematic (channel)
   * - Code spread of 64 fC, three pulse shapes
     - 0
     - 1
     - 1
     - LSB
     - at most 2
     - schematic (shapes)
   * - Baseline 6 us after 80 fC
     - 0.0002
     - 0.059
     - 0.059
     - % FS
     - at most 0.5
     - schematic (baseline)
   * - ENC, 2 pF sensor with 1 nA leakage, from 1 Hz
     - 237
     - 249
     - 273
     - e- rms
     - at most 500 (stretch 300)
     - estimate (noise)
   * - ADC DNL, 20 mismatch samples at tt
     - 0.033
     - 0.069
     - 0.131
     - LSB
     - at most 0.6
     - model (adc_model)
   * - Missing codes, same samples
     - 0
     - 0
     - 0
     -
     - 0
     - model (adc_model)
   * - ADC SNDR
     - 61.14
     - 61.28
     - 61.43
     - dB
     - at least 59 (stretch)
     - model (adc_model)
   * - LSB at the hold node
     - 1.108
     - 1.119
     - 1.128
     - mV
     -
     - model (adc_model)
   * - Comparator input noise
     - 0.112
     - 0.125
     - 0.138
     - mV rms
     - at most 0.23
     - estimate (comparator_noise)
   * - Model against transistor codes
     - 0
     - 1
     - 1
     - LSB
     - at most 2
     - model and schematic (channel)
   * - Supply current at 1.8 V, 27 C, one event in 100 us (analog 0.650, logic 0.018)
     -
     - 0.668
     -
     - mA
     - at most 0.72
     - schematic, logic estimated from its gate netlist (power)
   * - Hold-node leakage with the detector isolated
     - 0.005
     - 0.005
     - 0.111
     - nA
     - at most 0.9
     - schematic (hold_leakage)
   * - Ready time after power-up
     - 54
     - 60
     - 83
     - us
     - at most 1000
     - schematic (power_up)

Other sign-off rows
-------------------

The rows that the table above does not carry, from the same CI run (commit a000c5f), with the worst figure over
the corners or over the samples.

.. list-table::
   :header-rows: 1
   :widths: 50 16 14 20

   * - Row (bench)
     - Limit
     - Worst
     - Where
   * - CSA phase margin (stability)
     - at least 45 deg
     - 57.6 deg
     - ff_hot
   * - Shaper stage 1 phase margin (stability)
     - at least 45 deg
     - 79.2 deg
     - ff_hot
   * - Shaper stage 2 phase margin (stability)
     - at least 45 deg
     - 88.3 deg
     - ff_hot
   * - Peak detector phase margin (stability)
     - at least 60 deg
     - 70.4 deg
     - ff_hot
   * - Bias start-up after VDD reaches 90% (startup)
     - at most 10 us
     - 0 us
     - every corner
   * - Charges converted in order (channel)
     - 10
     - 10
     - every corner
   * - 1.6 and 80 fC in order, five mismatch samples (convert)
     - 2
     - 2
     - tt
   * - INL over eight mismatch samples, 80, 1.6, 48, 24, 32 fC (linearity)
     - at most 0.5% FS
     - 0.318% FS
     - tt
   * - 1.6 fC code, mean less 3 sigma of 16 samples (offsets)
     - at least 40
     - 60.4
     - ff_hot
   * - 80 fC code, mean plus 3 sigma of 16 samples (offsets)
     - at most 985
     - 954.7
     - ff_hot
   * - Baseline, mean plus 3 sigma of 30 samples (baseline)
     - at most 0.5% FS
     - 0.304% FS
     - ss_hot
   * - Short mode's baseline 4 us after 80 fC, mean plus 3 sigma of 30 samples (baseline_short)
     - at most 0.5% FS
     - 0.332% FS
     - ss_hot
   * - Hold node's swing to the threshold after a held peak against ramp mode (hold_state)
     - at most 0.25 LSB
     - 0.0001 LSB
     - ff_hot
   * - 8 fC after an ignored 80 fC trigger (sequence)
     - at most 2 LSB
     - 1 LSB
     - ss_hot
   * - Extra conversions from a long or late trigger (sequence)
     - 0
     - 0
     - every corner
   * - PILEUP missed or false, both modes (sequence)
     - 0, 0
     - 0, 0
     - every corner
   * - Hold node against RAMP at the end of the wait (test_paths)
     - at most 0.28 mV
     - 0.0007 mV
     - ss_cold
   * - INJ step against the sensor at the charge that the step delivered, measured at INJ (test_paths)
     - at most 2 LSB
     - 0.46 LSB
     - ss_hot
   * - 1.6 fC injected after a ramp conversion at 1.30 V (test_paths)
     - at most 2 LSB
     - 0.26 LSB
     - ff_hot
   * - 1.6 fC 18 us after INJ returns to rest (test_paths)
     - at most 2 LSB
     - 0 LSB
     - every corner
   * - Ramp gate, hold node against RAMP from 0.30 to 1.35 V (ramp_gate)
     - at most 0.28 mV
     - 0.021 mV
     - ss_cold
   * - DAC plates, hold node 45 ns after a switch (dac_settle)
     - at most 0.28 mV
     - 0.052 mV
     - ff_hot
   * - DAC bit weights against binary, extracted array (dac_weights)
     - at most 0.05%
     - 0.042%
     - ff_hot
   * - SAR control bench failures, unknown outputs after reset (logic)
     - 0, 0
     - 0, 0
     - Icarus
   * - SAR control through the stock flow: violations, setup slack, hold slack (flow)
     - 0, 0 ns, 0 ns
     - 0, 3.06 ns, 0.143 ns
     - once

The CSA's loop is broken at its input pin by double injection, as the shaper stages' are. Three copies of the CSA
with driven nodes, the stability bench's earlier way, gave 58.2 deg at ff_hot on the same circuit (CI run of
commit 4541c24), and 0.5 to 1.4 deg more than double injection at each of the four corners and four crossings.

Over 100 mismatch samples at ff_hot (``make offsets-100``, outside CI) the two offset figures are in
``doc/corners.rst``.

Converter model
---------------

``sopulse/model.py`` is the chain's model, and the channel and adc_model benches build it from their own block
runs (``sopulse/blocks.py``, ``benches/held_levels.sp``, ``benches/noise.sp``) at the corner and seed of the run. A
charge Q becomes a code in three steps:

#. The front end holds V_hold(Q) = V_ped + g1 Q + g2 Q^2 + g3 Q^3 at the first decision, a cubic through the held
   levels of 80, 1.6, 48, 8 and 24 fC from the front end and detector run through the control's sequence. Its noise
   is the ENC from the noise bench times the gain at small charge.
#. The top plate carries the charge Q_top(V_hold) with respect to the threshold, from a sweep of the loaded hold
   node. The node's capacitance peaks where the preamp's input pair is balanced (10.909 pF at 0.83 V against
   10.868 pF at 0.31 V, the channel bench's sweep at tt in the CI run of commit 3505d97), so a level far from the threshold
   converts as u = V_th + Q_top / C(V_th).
#. The SAR walks the plates as ``rtl/sar_ctrl.sv`` does. Each plate's weight is its top-plate step, taken from carry
   steps of the extracted array through the schematic plate drivers near the threshold, the threshold is that of a
   clocked run of the preamp and StrongARM, and the comparator's noise comes from ``.noise`` (the clocked latch's own
   noise left out).

The adc_model bench runs a ramp of 1,000 points a code through the converter for the code-density DNL and the
missing codes, and a coherent sine of 4,096 samples and 1,021 cycles, whose peaks sit on the first and last
transitions, for the SNDR. Its DNL and SNDR leave out the top plate's charge curve. Without that curve the model's
codes ran 2 LSB high at 80 fC and 2 LSB low at 1.6 fC (channel bench at tt on commit 87518d9), and it changes a
code's width by under 0.4%, the spread of the node's capacitance in the sweep above.

.. list-table::
   :header-rows: 1

   * - Converter figure (adc_model bench, CI run of commit a000c5f, model)
     - Value
   * - LSB at the hold node, tt without mismatch
     - 1.1187 mV
   * - Comparator threshold, tt without mismatch
     - 829.7 mV
   * - Threshold over the 20 samples at tt
     - 823.0 to 836.5 mV
   * - MSB's carry error over the same samples
     - -0.08 to +0.12 LSB


SAR control and its flow
------------------------

``rtl/sar_ctrl.sv`` registers every control as the state is entered, so no decode glitch reaches a pin or the
detector's switches, and makes the comparator's clock with the kit's clock-gate cell on the inverted clock. Its
``bypass`` output shorts the two reference filters (VCM_FE and VREF2) while the channel is held in reset, so that the
front end is ready soon after power-up. It is the reset synchroniser's last stage inverted, which RST_N sets
without a clock, and it falls on the second rising CLK after RST_N is released. ``flow/run.sh`` runs the kit's stock
OpenROAD flow on sky130hd with CORNERS = slow fast (the ss 100 C 1.60 V and ff -40 C 1.95 V Liberty), a 5% derate
and the SDC of ``flow/sar_ctrl.sdc``, then times the routed block with one corner loaded at a time and prints the
violations and both slacks (``flow`` bench, 2.6 minutes).

The power bench runs sar_ctrl as its gate netlist, synthesised by Yosys onto sky130_fd_sc_hd at the 1.8 V, 25 C
Liberty, inside the whole-channel transient, and dumps every cell pin. The dump comes from a second root module
(``benches/logic/power_dump.sv``) that is built after sar_ctrl, because ngspice's Icarus bridge takes the first root
as the model and reads its ports. OpenSTA then reads that dump with the same Liberty and reports the logic's power,
which is divided by 1.8 V and added to the analog VDD current. The estimate counts the registers, the gates and the
clock gate with their pin loads only: wires are not extracted, the clock tree does not exist before the flow, and
the gates have no delay, so no glitch is counted.

The routed block, with its extracted wires and its clock tree, draws 0.0306 mA at tt (the steps of ``make
routed-power`` on commit f4d9e87, outside CI), under the 0.04 mA that the supply budget gives the logic. It drew
0.0264 mA on commit fa376a2, before the pile-up flag's counters. The target runs the flow, then the logic bench on
the flow's netlist, and OpenSTA reads the bench's pin dump with the netlist's SPEF and SDC at the typical Liberty.
The bench converts far more often than the power bench's one event in 100 us, but most of the power goes to the
clock (the tree and the comparator's clock gate took 38% of it on commit fa376a2), which does not depend on the
events.

DAC array layout
----------------

``scripts/draw_dac.py`` draws it with KLayout's Python module into
``build/gds/sar_dac.gds`` (``make gds``, part of ``make all``), and ``scripts/gen_dac.py`` writes its netlist. Both read
the unit and the placement from ``scripts/dac_plan.py``. The array is signed off on its own by
``signoff/sar_dac.toml``, and ``signoff/sopulse.toml`` simulates its extraction in every bench.

.. image:: sar_dac.png

The 1,024 units of 2 x 2 um cap_mim_m3_1 sit on a 4.4 x 4.0 um pitch in 32 x 32 places, inside a ring of 132
dummy units whose plates are both on VSS. One 16 x 16 quadrant is mirrored into the other three, so every line
of four units or more is symmetric about both centre lines. B9 takes every other place, and the four places at
the centre hold B1 twice, B0 and BD.

.. list-table::
   :header-rows: 1

   * - Layer
     - Contents
   * - Met4
     - TOP: a strap along every row and every column through the middle of each MIM, and the TOP pin at the top centre
   * - Capm over met3
     - The units; each bottom plate reaches 1 um left of its MIM to carry its via down
   * - Met2
     - A VSS sheet under the whole array, with a hole under each bottom plate for its via; the bit line buses and pins at the left
   * - Met1
     - The bit lines, up to six tracks under each row

The VSS sheet keeps every bit line out of sight of TOP, so each line's capacitance to TOP is that of its own
units. The extraction gives each unit 10.18 fF at tt (dac_units bench in the CI run of commit 4f3d448), of which
0.93 fF is wiring (extraction of the array, design notes, "Edge units short of top-plate wiring").

.. list-table::
   :header-rows: 1

   * - Figure (``signoff run signoff/sar_dac.toml`` in the CI run of commit 4f3d448)
     - Value
   * - DRC in the kit's KLayout deck and in Magic
     - No violation
   * - LVS
     - 1,156 devices and 13 ports match
   * - Extraction of capacitance
     - 2 s, 7,858 fF of wiring, one MIM device of 2 x 2 um per unit and per dummy
   * - Largest error of a line against 2^k BD units (``dac_units``, four corners)
     - 0.054 to 0.077 LSB, worst at ff_hot, against 0.25 LSB
   * - Largest error of a line against its binary weight (``dac_weights`` of ``signoff/sopulse.toml``, four corners)
     - 0.029 to 0.042%, worst at ff_hot, against 0.05%

Every whole-channel bench simulates the extracted array. In the CI run of commit f8de7df the test-path bench, the
longest single whole-channel deck, took 6.1 minutes at its longest corner (bench times above). When the
array was first drawn, the channel bench at tt took 10.2 minutes with the extraction against 8.5 minutes with the
array's schematic, run one after the other on a shared machine, on the circuit of that time.

Pole-zero network layout
------------------------

The cancellation of the CSA's pole rests on two ratios of 20: C_d to Cf, and the copies' conductance to the
feedback device's. ``scripts/draw_pz_network.py`` draws the whole network as one cell with KLayout's Python module
into ``build/gds/pz_network.gds`` (``make gds``); ``signoff/pz_network.toml`` signs it off on its own, and every
bench of ``signoff/sopulse.toml`` and ``signoff/sopulse_crossings.toml`` simulates its extraction.

.. image:: pz_network.png

Every string (the feedback device, each copy, each replica and each dummy: three 0.84/20 um segments) is one
diffusion stripe under three poly bars that form the common gate line VG_F. The feedback string sits in the
middle of its 20 copies in one n-well on CSA_OUT, with a dummy string at each end; the five replicas are a second
row above it, in their own n-well on VCM_REPLICA, centred on the feedback string. Substrate taps ring both
wells. Cf, the 20 C_d units (8.5 x 8.5 um cap_mim_m3_1 each) and the trim sit in a 7 x 3 block under the devices
inside a ring of dummy units on VSS, with Cf in the middle of the top row and the trim in the ring's bottom side.
IN runs from the feedback string's drain straight down to Cf and leaves on the left on met2 between two VSS
shields; SUM1 leaves on the right and CSA_OUT comes round the right side, so neither runs beside IN. Every MIM
unit, Cf's too, carries the same met4 cross over its plate, so the wiring that each adds beside its plates is the
same and C_d / Cf keeps its ratio.

.. list-table::
   :header-rows: 1

   * - Figure (``signoff run signoff/pz_network.toml`` in the CI run of commit 0805d50)
     - Value
   * - DRC in the kit's KLayout deck and in Magic
     - No violation
   * - LVS
     - 136 devices and 7 ports match
   * - Extraction of capacitance
     - 574.8 fF of wiring; cell area 19,745 um2
   * - Tail 6 us after 80 fC at ss_hot, network extracted, rest of the front end schematic, no mismatch
     - 0.0010% FS, against 0.05
   * - IN to CSA_OUT beside Cf that C_d's side does not carry (IN to CSA_OUT less a twentieth of SUM1 to CSA_OUT)
     - -0.064 fF, against 0.3 in size
   * - Extracted couplings: IN to CSA_OUT, SUM1 and VG_F
     - 2.891, 0.528 and 0.049 fF
   * - Extracted couplings: SUM1 to CSA_OUT and VG_F, CSA_OUT to VG_F
     - 59.12, 1.253 and 66.0 fF
   * - Planted fault: IN brought out beside the CSA_OUT strap for about 50 um
     - caught by the tail row, 0.142% FS

The raw 2.891 fF from IN to CSA_OUT is mostly Cf's own share of the met4 crosses: Magic counts met4 over a MIM as
coupling to its bottom plate, about 2.9 fF for each unit, and C_d's 20 units carry 20 times as much (59.12 fF from
SUM1). What moves the tail is the difference, -0.064 fF. A raw figure of 0.3 fF cannot be drawn with a MIM Cf in
Magic's extraction: one unit with its top-plate pad alone extracts at 0.43 fF (design notes, "Met4 over a MIM
counts as coupling to its bottom plate").

The network's extraction against its schematic (the CI runs of commits 0805d50 and 7e4676c; the second simulates
every block but the DAC array as its schematic):

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Schematic
     - Extracted
   * - Tail 6 us after 80 fC at ss_hot, without mismatch (baseline)
     - 0.0054% FS
     - 0.0002% FS
   * - Baseline over 30 samples at ss_hot, mean plus 3 sigma: standard at 6 us, short at 4 us (baseline, baseline_short)
     - 0.257 and 0.296% FS
     - 0.304 and 0.332% FS
   * - ENC at tt and ss_hot (noise)
     - 248.8 and 272.9 e-
     - 249.2 and 273.2 e-
   * - CSA phase margin at ff_hot and ss_hot (stability)
     - 60.1 and 72.2 deg
     - 58.2 and 70.9 deg
   * - Ready time at ss_hot (power_up)
     - 82.6 us
     - 82.7 us
   * - INL over eight mismatch samples at tt, worst (linearity)
     - 0.229% FS
     - 0.356% FS

The CSA loses about 2 deg because CSA_OUT now carries the drawn n-well and plates: the extraction puts 274 fF from
CSA_OUT to VSS, most of it the main row's well. The baseline over mismatch rose by 0.05% FS in the standard mode
and 0.04 in the short one, within the rows' 0.5. With every drawn block extracted, ``make baseline-draws`` on
commit 9d73537 gives at most 0.304% FS in the standard mode and 0.393 in the short one over its four draws
(``doc/corners.rst``). The INL over mismatch rose by 0.13% FS at its worst sample, within 0.5; these runs do not say which of
the network's extracted nodes moves it.

Comparator layout
-----------------

The preamp and the StrongARM are drawn by two Magic Tcl scripts, ``scripts/draw_preamp.tcl`` and
``scripts/draw_strongarm.tcl``, which place the kit's devices with ``magic::gencell`` and wire them with
hand-written rectangles into ``build/gds/preamp.gds`` and ``build/gds/strongarm.gds`` (``make gds``). Each is signed
off on its own (``signoff/preamp.toml``, ``signoff/strongarm.toml``), and every bench of ``signoff/sopulse.toml``
simulates both extractions.

.. image:: preamp.png

The preamp's input pair is two rows of ten 2.5/0.25 um fingers, A A B B B B A A in the upper row and B B A A A A
B B in the lower one, with a dummy finger at each end of both rows whose terminals all sit on TAIL. Each pair of
fingers shares its drain strip. The tail and its bias diode are one row of seven 5/1 um fingers under the pair.
The two load resistors (res_high_po_0p69, seven segments of 15.43 um each) stand side by side, each in its own
n-well ring on VDD.

.. image:: strongarm.png

The StrongARM is symmetric about its vertical axis, the INP side on the left: the clocked tail at the bottom, the
input pair sharing the tail's strip, the cross-coupled pairs and precharge devices above it, then the buffers and
the SR latch. The clock comes in from below and along the sides, kept off the input pair.

.. list-table::
   :header-rows: 1

   * - Figure (CI run of commit a000c5f)
     - Preamp
     - StrongARM
   * - DRC in the kit's KLayout deck and in Magic
     - No violation
     - No violation
   * - LVS
     - 9 devices and 7 ports match, parallel fingers as one
     - 27 devices and 6 ports match
   * - Extraction of capacitance: wiring, time
     - 110.0 fF, 0.5 s
     - 59.6 fF, 0.6 s
   * - Cell area
     - 981.8 um2
     - 470.0 um2
   * - Row on the block alone, worst corner
     - gain at VCMP 10.95 at ss_cold (at least 10), up to 13.25 at ff_hot
     - no wrong decision for 0.28 mV of either sign at any corner; decided within 1.52 ns at worst (ss_hot), against the 50 ns of CLK's low half
   * - Planted layout fault
     - ``tests/faults/preamp_drain_on_wrong_load.patch``, one pair finger's drain on the other load: LVS finds 7 devices against 6 and INP on an OUTP finger
     - ``tests/faults/clock_over_strongarm_input.patch``, the clock's trunk on metal 2 beside INP: 2 wrong decisions at tt, 3 of the 4 corners outside

The extraction adds the wiring inside each cell: on the preamp, 5.8 fF between its outputs and about 8 fF from each
output to VSS and the tail together. Between the two netlists the converter moved as below at tt (the CI run of commit
0805d50 has both cells as schematics, that of commit 4541c24 both extracted, with the same benches). The noise
estimate fell by 2%, as the outputs' added capacitance narrows the preamp's band; the threshold moved by under
1 uV and the LSB by 0.08%.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic (CI, commit 0805d50)
     - Extraction (CI, commit 4541c24)
   * - Comparator input noise, estimate (comparator_noise)
     - 0.1279 mV rms
     - 0.1249 mV rms
   * - Comparator threshold without mismatch (adc_model)
     - 829.690 mV
     - 829.690 mV
   * - LSB at the hold node (adc_model)
     - 1.11959 mV
     - 1.11872 mV
   * - Codes of 80 and 1.6 fC (channel)
     - 828 and 82
     - 828 and 82
   * - Threshold over adc_model's 20 mismatch samples at tt, CI's seed
     - 825.69 to 835.05 mV, sigma 2.52 mV (sigma from the same samples with ``--schematic`` on commit 4541c24, outside CI, which gave the same range)
     - 823.00 to 836.51 mV, sigma 3.95 mV
   * - The same with ``--seed 11`` (``signoff sim ... adc_model --samples 20``, with and without ``--schematic``, outside CI, commit 4541c24)
     - 821.51 to 836.50 mV, sigma 3.20 mV
     - 821.10 to 833.03 mV, sigma 3.29 mV

The threshold's spread is the offset of the preamp's pair plus the StrongARM's own offset divided by the preamp's
gain. The kit's models draw a threshold mismatch for each device in proportion to 1/sqrt(W L), so the eight
2.5 um fingers of each extracted pair device should spread as the one 20 um device of the schematic; each
finger takes its own draw, though, so the same seed gives other samples. On the CI's seed the extraction's
sigma is 57% higher, on seed 11 3% higher; 20 samples give a sigma to about 16% (one sigma), and these two draws do
not show a change beyond that.

Curves
------

Code against charge at each corner, from the transistors (dots) and from the model (lines), channel bench:

.. image:: datasheet_codes.png

INL against charge after an endpoint fit, channel bench (transistors):

.. image:: datasheet_inl.png

The shaper's output at tt for 64 fC as a 1/4 ns triangle, a 10/40 ns triangle and a 50 ns square, shapes bench
(transistors). The detector holds the three peaks within 0.16 mV of one another, so the codes differ by at most
one, 676, 676 and 675 at tt:

.. image:: datasheet_shapes.png

The ENC split by block at each corner, noise bench (estimate from ``.noise``). The CSA and the pole-zero network
(the feedback device and its copies) lead, and the shares add in quadrature to the total:

.. image:: datasheet_enc.png

The DAC array's layout: 1,024 units of 2 x 2 um cap_mim_m3_1 in a common-centroid 32 x 32 placement with a ring
of dummies (``make layout-png``):

.. image:: sar_dac.png

``doc/datasheet_png.py`` makes the five plots from the run folders of a ``signoff run`` on
``signoff/sopulse.toml`` (``make datasheet-png``), here those of the CI run of commit a000c5f. The shapes plot
shows both modes, the short one from the channel_short bench.
