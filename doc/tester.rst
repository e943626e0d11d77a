Production test
===============

Production test measures the channel through its two test pins. INJ drives an injection capacitor, C_inj, at the
CSA input, so a falling step of dV on INJ puts dV x C_inj into the CSA as a sensor pulse would. C_inj is an
untrimmed MIM capacitor like Cf: dV x 0.1 pF holds at tt, and C_inj follows the MIM corner (the datasheet's INJ pin
gives the charge of a 0.4 V step at each corner). RAMP reaches the hold node while TEST_RAMP is high and bypasses
the front end, so a slow ramp there gives the converter's code density. The tester records the steps it applied and
the codes it read in a tester log, and ``make tester-proc LOG=path`` (``sopulse/tester.py``) turns the log into the
figures below.

The shaper has two modes, selected by the SHORT_SHAPING pin. Low gives the standard mode with a time constant of
0.38 us, and high gives the short mode with 0.25 us (peaking at about 0.86 us and 0.57 us at tt). The gain per fC is
the same in both modes within about 1%, but the pedestal (the code at zero charge) can differ by a few codes. We
therefore test each mode on its own and keep its codes in a log of their own, and figures from the two modes are
never mixed.

Sequence
--------

The tester sets SHORT_SHAPING for the mode under test before the first step and holds it until the log is
complete. The control serves a change of the pin only while the channel is idle, and runs the hold reset for 30
clock cycles (3 us at 10 MHz) with BUSY high, so the first step must wait until BUSY is low. The tester holds INJ
at its rest of 1.0 V, TEST_RAMP low and RAMP at VSS, and takes each injection step as follows:

1. INJ falls by dV with a 50 ns edge, like the sensor's slowest pulse. A step of 0.8 V gives 80 fC (full scale)
   at tt; away from tt the charge follows C_inj's MIM corner.
2. TRIG rises within 100 ns of the edge and stays high for at least two clock periods (200 ns at 10 MHz).
3. The code is read at the VALID strobe. BUSY stays high until the hold reset is over, about 4.3 us after TRIG in
   the standard mode and about 3.6 us in the short mode. If PILEUP is high with VALID, the code is discarded, the
   tester counts it, and the step is taken again after the return and the wait below.
4. Once BUSY is low, INJ climbs back to 1.0 V at 10 mV/us or slower. A fast return would inject the opposite
   charge and drive the CSA to its floor.
5. The tester waits 18 us after INJ is back at rest before the next step. The return drives C_inj x 10 mV/us, 1 nA
   at tt, into IN, which moves V_BL by about 16 mV, and it recovers with R_f Cf = 3.5 us, so the wait is five time
   constants. A step taken right after a return reads up to 11 LSB low.

The return rate and the wait are set by the CSA's feedback, not by the shaper, so they are the same in both modes.

PILEUP marks a code to which a second pulse may have added its charge. It is high when a second trigger edge came
after the event's trigger and no later than 4 cycles after the detector was isolated. Two pulses closer than about
0.3 us share one trigger edge, so a flagged code cannot be trusted to hold one step's charge. With only the tester
driving INJ and TRIG, a flagged step points at a glitch on TRIG, and the count of re-taken steps should stay at zero.

The steps should run from 2% to 100% of full scale (1.6 to 80 fC), with small steps after large ones and not in
rising order, so that a slow recovery shows up as INL. Each return takes dV / (10 mV/us), 80 us after a
full-scale step, and this dominates the test time.

For the code density, TEST_RAMP is raised (its change runs the hold reset), RAMP sweeps linearly across the range
slowly enough that every code is converted several times, and every conversion's code is logged in the order taken.
RAMP bypasses the shaper, so the code density does not depend on the mode, but each log carries a ramp section of
its own.

Tester log
----------

A tester log is a CSV text file in UTF-8. It holds the codes of one shaping mode, which its shaping line states.
Its sections declare their row counts and the log closes with an end line, so a log cut short is told from a whole
one. A line that starts with ``#`` is a comment and can stand anywhere before the end line. Fields carry no quotes
and spaces around a line are ignored.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Line
     - Contents
   * - ``sopulse tester log,2``
     - Format line, always the first line.
   * - ``shaping,standard`` or ``shaping,short``
     - Shaping line, right after the format line and only there. It gives the mode that SHORT_SHAPING held for
       every step.
   * - ``injection,N``
     - Number of injection steps that follow (at least two).
   * - ``step,inj_step_v,code``
     - Column line.
   * - ``k,dV,code``
     - One line per step, k from 1 to N in the order applied. dV is the INJ step in volts, negative for the
       falling step that injects charge (-0.8 for 80 fC). The code is the one strobed for the step.
   * - ``ramp,M``
     - Number of ramp codes that follow (at least one).
   * - ``code``
     - Column line.
   * - ``code``
     - One ramp code per line, M lines, in the order taken.
   * - ``end``
     - End line. Only blank lines may follow.

A log of format 1 (``sopulse tester log,1``) has no shaping line and is read as the standard mode, since it
predates the short mode. An example with two steps and four ramp codes, taken in the short mode::

    sopulse tester log,2
    shaping,short
    injection,2
    step,inj_step_v,code
    1,-0.016000,87
    2,-0.800000,829
    ramp,4
    code
    411
    412
    412
    413
    end

``sopulse.tester.write_log(path, steps, ramp_codes, notes, shaping)`` writes a log in format 2 from a list of
(INJ step, code) pairs, the ramp codes, comment lines and the mode (``standard`` unless given).

Figures
-------

The injection codes are fitted against charge, dV x 0.1 pF (the nominal C_inj), by the line through the smallest
and the largest charge. INL is the largest distance of a code from that line in percent of the code span the line
gives to 80 fC (as ``sopulse.measure.inl_pct_fs``). The code density takes the lowest and highest ramp codes as the
ends of the ramp and leaves them out, because the ramp's ends cut them short. Every code between them should come
equally often.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``shaping``
     - Shaping mode of the log, ``standard`` or ``short``.
   * - ``steps``
     - Injection steps in the log.
   * - ``gain_codes_per_fc``
     - Slope of the endpoint line, codes per fC at the nominal C_inj. C_inj tracks Cf, so this figure does not
       show the MIM corner's share of the gain spread, and it is not the channel's absolute gain. That share is
       about -13% at ss_cold and ss_hot and +15% at ff_hot (40.2/46.0 and 40.2/34.9 fC of the datasheet's INJ pin,
       less one).
   * - ``offset_codes``
     - Code of the endpoint line at zero charge.
   * - ``inl_pct_fs``
     - INL after the endpoint fit, % FS.
   * - ``ramp_codes``, ``ramp_first_code``, ``ramp_last_code``
     - Ramp conversions, and the end codes they reached.
   * - ``dnl_lsb``
     - Worst \|DNL\| in LSB over the codes inside the ends, the count of each code over the mean count, less one.
   * - ``missing_codes``, ``missing_code_list``
     - Codes inside the ends that never came, their number and the codes themselves (``none`` if there are none).

Refused logs
------------

A log that cannot give its figures is refused with a message naming the file and line, and no figure is printed.
``make tester-proc`` then exits non-zero. The log itself is only ever read. The causes are a file that is not UTF-8
text, a step that rises (it injects the wrong sign) or does not move (it injects no charge), a step larger than
the 1.0 V rest, a code off scale (0 or 1023) in the injection section, a log that ends before its declared rows or
its end line, and a garbled line (a field that is not a number, a missing or extra field, a step out of order, a
code outside 0 to 1023, or text after the end line). A shaping line is refused when it is missing from a format-2
log, stands elsewhere than right after the format line, comes twice, names a mode other than ``standard`` or
``short``, or appears in a format-1 log. Codes that fall with charge, or that do not change with it, are refused as
well, because they give no gain to refer INL to, and each is named as what it is. A folder given as the log is
refused as a folder, and a path that names nothing as no such file.

Bench
-----

The ``tester_log`` bench (``benches/tester_log.sp``) takes the whole channel at tt through this sequence with
steps of 8, 80, 1.6, 24 and 48 fC, the logic in Icarus through d_cosim. It runs in 216 us of simulated time and
leaves out the last step's return, since nothing follows it. Its configuration ``benches/tester.toml`` takes every
row of ``signoff/sopulse.toml``, and it is not part of CI.

A ramp over every code is far too long for transistors, so the log's ramp section comes from outside the bench.
By default it is the converter model's codes for a linear sweep of the hold node at tt (the ``model_ramp`` bench
of ``benches/tester.toml``, 64 conversions a code). ``RAMP=path`` names another source instead, a file with one
code per line (``#`` comments allowed) or another tester log, whose ramp section is taken::

    make tester-log
    make tester-proc LOG=build/tester/tester.csv

``make tester-log`` runs the bench if its listing is missing or older than the deck and the circuit (about seven
minutes on one core), then ``python3 -m sopulse.tester_log`` writes ``build/tester/tester.csv`` from the INJ steps
that the deck measured at the pin, the codes strobed at VALID and the ramp codes. Comment lines in the log name
the sources of both sections.

The bench's parameter ``short_mode`` (0 by default) drives SHORT_SHAPING through the host's resistor from time zero
and holds it for the whole run. ``MODE=short`` on the tester targets runs the bench with ``short_mode=1`` in a run
folder of its own (``build/tester/run_short``) and writes ``build/tester/tester_short.csv``::

    make tester-log MODE=short
    make tester-proc LOG=build/tester/tester_short.csv

In the short mode the change of the pin is served after the hold reset that follows RST_N, and the 30-cycle reset
ends at about 5.1 us, just before the first trigger reaches the control, so the first step at 5 us must not move
earlier. The deck measures the lowest and highest level of SHORT_SHAPING over the run, and the log is written only
if the pin stayed within 10% of VSS or of VDD, which gives its shaping line.

In a run of ``make tester-log`` in the standard mode on commit f8de7df the bench converts 8, 80, 1.6, 24 and
48 fC to the codes in the table, and the channel bench at tt in the CI run of the same commit converts the
sensor's pulses of the same charges as the second column shows. INJ and the sensor agree to one code.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Charge
     - INJ step (tester log)
     - Sensor pulse (channel bench)
   * - 8 fC
     - 141
     - 141
   * - 80 fC
     - 821
     - 820
   * - 1.6 fC
     - 81
     - 81
   * - 24 fC
     - 291
     - 291
   * - 48 fC
     - 518
     - 518

The procedure then gives a gain of 9.439 codes/fC, an offset of 65.9 codes and an INL of 0.189% FS, and the
model's ramp a DNL of 0.14 LSB with no missing code. At each step that follows a return, the shaper output stands
within 0.01 mV of its level before the first step.
