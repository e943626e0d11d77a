# Sopulse

Sopulse is a pulse-height digitising channel for SKY130. It integrates the charge of one pulse from a 2 pF
solid-state radiation sensor (up to 80 fC, with 1 nA of leakage) in a charge-sensitive amplifier, shapes it with
a CR-(RC)^2 filter of 0.38 us time constants, holds its peak on the top plate of a binary capacitor DAC and
converts it to a 10-bit code with a SAR loop. It runs from 1.7 to 1.9 V over -40 to 85 C, takes a 1.2 V
reference and a 10 MHz clock from the host chip, and starts a conversion on a trigger pin. The SAR control is
synthesisable SystemVerilog. Every analog block is a SPICE subcircuit on the kit's devices, written by hand
except the DAC array and its switches, whose netlists `scripts/gen_dac.py` writes; the array is also drawn.

## Block diagram

```
            INJ --||-- 0.1 pF
                      |
 sensor --- IN -------+--> CSA ---+--> C_d || PZ copy --> OTA 1 (CR) --> OTA 2 (RC)^2 --> peak detector --+
 2 pF, 1 nA               Cf 0.15 pF   20 x Cf, 20 x feedback device                      bleed, reset   |
                          + long PMOS                                                                    |
 RAMP ------------------------------------------------------------- ramp gate -------------------------+-- HOLD
                                                                                                        |  (DAC top plate)
 VREF --> references (VCM_FE, VREF2, VCMP,   bias (constant-gm,                          DAC plates <---+-- preamp --> StrongARM --+
          filters bypassed in reset)         5 replicas set VG_F)                            ^                                  | CMP
 CLK, RST_N, TRIG, TEST_RAMP, SHORT_SHAPING ------------------------> sar_ctrl -------------+----------------------------------+
                                                                          |--> CODE[9:0], VALID, PILEUP, BUSY, bypass
```

The feedback device's gate VG_F comes from diode-connected replicas of it, so the device stays in strong
inversion at about 25 Mohm at every corner. The pole-zero copy (20 feedback devices) and C_d (20 units of Cf)
both end on OTA 1's virtual ground at VCM_FE, the same voltage as the CSA input, so the copy sees the feedback
device's terminal voltages at every instant and the cancellation holds even where that device is far from linear.
The feedback device is 0.84/60 um, large enough that its threshold mismatch against the copy's mean keeps the
baseline's tail in its row over mismatch.

## Key parameters

Min and max are over the four corners (tt; ss at 1.7 V and -40 C or 85 C with slow passives; ff at 1.9 V and
85 C with fast passives) and typ is tt, all from the CI run of commit 675add0. Gain, INL and the supply current
come from the transistors with the DAC array extracted, ENC from `.noise`, DNL from the model over 20 mismatch
samples at tt. The datasheet (`doc/datasheet.rst`) gives the conditions, every other figure and the curves.

| parameter | mode | min | typ | max | unit |
|---|---|---|---|---|---|
| VDD | | 1.7 | 1.8 | 1.9 | V |
| temperature | | -40 | 27 | 85 | C |
| VREF | | | 1.2 | | V |
| CLK | | | 10 | | MHz |
| full scale | | | 80 | | fC |
| shaping time constant | standard / short | | 0.38 / 0.25 | | us |
| gain, endpoint line | standard | 8.27 | 9.43 | 10.84 | codes/fC |
| gain, endpoint line | short | 8.20 | 9.36 | 10.75 | codes/fC |
| INL, 1.6 to 80 fC | standard | | 0.15 | 0.21 | % FS |
| INL, 1.6 to 80 fC | short | | 0.10 | 0.22 | % FS |
| ENC, 2 pF and 1 nA | standard | 237 | 250 | 274 | e- rms |
| ENC, 2 pF and 1 nA | short | 236 | 251 | 275 | e- rms |
| DNL | both | 0.04 | 0.07 | 0.16 | LSB |
| supply current, one event in 100 us | both | | 0.669 | | mA |
| ready time after power-up | both | 48 | 57 | 78 | us |

The host must hold RST_N low from power-up until at least 100 us after VDD reaches 90% of its value. While it is
low, the control shorts the two reference filters, so that the front end settles within the ready time above
instead of milliseconds. The filters open two clocks after RST_N rises.

## Views

| view | path | make target |
|---|---|---|
| SPICE netlists | `cells/*.spice`, the DAC array's and its switches' written by `scripts/gen_dac.py` | `make cells` remakes the written two |
| layout | `build/gds/sar_dac.gds`, the DAC array, from `scripts/draw_dac.py` | `make gds`, `make layout-png` for its picture |
| extracted netlist | `build/signoff/sar_dac/cells/sar_dac/flat.spice`, capacitance only | `make signoff` (`signoff run signoff/sar_dac.toml`) |
| RTL | `rtl/sar_ctrl.sv` | `make rtl` |
| gate netlist | `build/rtl/sar_ctrl_gates.v` (Yosys), and the routed block in `build/flow/` | `make rtl`, and `make routed-power` for the flow |
| model | `sopulse/model.py` with its block runs in `sopulse/blocks.py` | built inside the channel and adc_model benches (`make test`) |
| datasheet | `doc/datasheet.rst` | `make datasheet-png` for its plots |

## Sign-off

`signoff` is the project's sign-off, and its last line is the verdict: only SIGNOFF PASS is signed off. CI
(`.ci/run` on a clean clone) runs `make test`, which runs pytest on the measurement package, then `signoff run`
on `signoff/sar_dac.toml` (the drawn DAC array), `signoff/sopulse_crossings.toml` (the front end and converter
blocks at the crossings of `benches/crossing_corners.toml`) and `signoff/sopulse.toml` (the channel at the four
locked corners), and prints the open items. In the CI run of commit 675add0 (exit 0) the first two end in SIGNOFF
PASS and the channel's in SIGNOFF OPEN, because `baseline_mismatch` and `short_model_agreement` miss their limits
and stand in `signoff/pending`; every other row is met. The
datasheet lists every row with its limit and worst figure. Each block is simulated from its SPICE file, with
junction areas and estimated wire loads, except the DAC array, which every bench simulates as its extraction
from the drawn layout. The rows marked as model come from `sopulse/model.py`, whose parameters come from block
runs in the same bench at the same corner and seed.

Seven planted faults, each a patch that `signoff` applies to a copy, are caught in the same run:

| patch | slip | caught by |
|---|---|---|
| `tests/faults/pz_copy_on_vcm_fe.patch` | the pole-zero copy's gate on VCM_FE instead of VG_F | `baseline`, 1.1 to 13.5% FS at all four corners |
| `tests/faults/short_r2_chain_open.patch` | the last unit of the 2 R2 chain ends on a node of its own, so the short mode keeps R2 | `short_baseline`, 0.85% FS at ss_hot |
| `tests/faults/dac_unit_on_neighbour_line.patch` | one unit's bottom plate on the neighbouring bit line in the layout script | the array's `unit_ratio` row in `signoff/sar_dac.toml` |
| `tests/faults/dac_drivers_4_5_crossed.patch` | the plate drivers of B4 and B5 take each other's control | `dnl` (16.0 LSB) and `missing_codes` (256) of the model, in all 20 samples |
| `tests/faults/wait_count_off_by_one.patch` | the wait after the trigger one cycle short | `logic_bench`, 156 errors |
| `tests/faults/plates_return_late.patch` | the plates return to their sampling state one cycle late, as the detector reconnects | `logic_bench`, 71 errors |
| `tests/faults/mode_served_in_reset.patch` | a change of SHORT_SHAPING also served in the hold reset, inside an event | `logic_bench`, 4 errors |

### Bench times

Measured in the CI run of commit 675add0, one ngspice thread per run, on 8 cores: the time of each run from its
deck to its last file. `.ci/run` took 27.6 minutes from start to end and 190 core-minutes of CPU in all (the
`time` of the whole run), the planted faults 3.6 minutes of it.

| bench | runs | longest run | sum of runs |
|---|---|---|---|
| channel (the whole channel and the model's block runs) | 4 corners | 7.6 min | 30.4 min |
| channel_short (the short mode's whole channel and the model's block runs) | 4 corners | 7.6 min | 29.6 min |
| test_paths | 4 corners | 5.0 min | 19.4 min |
| linearity | 8 mismatch samples at tt | 2.6 min | 19.4 min |
| offsets | 16 mismatch samples at ff_hot | 0.7 min | 11.2 min |
| sequence | 4 corners | 2.9 min | 11.2 min |
| convert | 5 mismatch samples at tt | 1.6 min | 7.5 min |
| shapes | 4 corners | 1.8 min | 6.9 min |
| stability | 4 corners | 2.2 min | 6.4 min |
| power | tt | 4.1 min | 4.1 min |
| adc_model | 20 mismatch samples at tt and 4 corners | 0.2 min | 3.8 min |
| flow | once | 2.5 min | 2.5 min |
| baseline | 4 corners and 30 mismatch samples at ss_hot | 0.1 min | 2.2 min |
| ramp_gate, dac_settle | 4 corners each | 0.3 min | 2.0 min |
| power_up, noise, startup, hold_leakage, comparator_noise, dac_weights | 4 corners each | 0.1 min | 1.0 min |
| baseline_short, noise_short, stability_short | 4 corners each | 0.1 min | 0.9 min |
| `sopulse_crossings`: front_end, front_end_short, stability, dac_settle, ramp_gate, baseline | 4 crossings each | 2.1 min | 23.3 min |
| `sar_dac`: DRC, LVS, extraction, dac_units, fault | | under 0.5 min | under 0.5 min |
| logic | once, in Icarus | under 1 s | |

## Model

`sopulse/model.py` is the chain's model, and the channel and adc_model benches build it from their own block
runs (`sopulse/blocks.py`, `benches/held_levels.sp`, `benches/noise.sp`) at the corner and seed of the run. A
charge Q becomes a code in three steps:

1. The front end holds V_hold(Q) = V_ped + g1 Q + g2 Q^2 + g3 Q^3 at the first decision, a cubic through the held
   levels of 80, 1.6, 48, 8 and 24 fC from the front end and detector run through the control's sequence. Its noise
   is the ENC from the noise bench times the gain at small charge.
2. The top plate carries the charge Q_top(V_hold) with respect to the threshold, from a sweep of the loaded hold
   node. The node's capacitance peaks where the preamp's input pair is balanced (10.909 pF at 0.83 V against
   10.868 pF at 0.31 V, the channel bench's sweep at tt in the CI run of commit 3505d97), so a level far from the threshold
   converts as u = V_th + Q_top / C(V_th).
3. The SAR walks the plates as `rtl/sar_ctrl.sv` does. Each plate's weight is its top-plate step, taken from carry
   steps of the extracted array through the schematic plate drivers near the threshold, the threshold is that of a
   clocked run of the preamp and StrongARM, and the comparator's noise comes from `.noise` (the clocked latch's own
   noise left out).

The adc_model bench runs a ramp of 1,000 points a code through the converter for the code-density DNL and the
missing codes, and a coherent sine of 4,096 samples and 1,021 cycles, whose peaks sit on the first and last
transitions, for the SNDR. Its DNL and SNDR leave out the top plate's charge curve. Without that curve the model's
codes ran 2 LSB high at 80 fC and 2 LSB low at 1.6 fC (channel bench at tt on commit 87518d9), and it changes a
code's width by under 0.4%, the spread of the node's capacitance in the sweep above.

| converter figure (adc_model bench, CI run of commit f8de7df, model) | value |
|---|---|
| LSB at the hold node, tt without mismatch | 1.1182 mV |
| comparator threshold, tt without mismatch | 829.7 mV |
| threshold over the 20 samples at tt | 825.0 to 834.1 mV |
| MSB's carry error over the same samples | -0.16 to +0.14 LSB |

## Production test

`make tester-proc LOG=path` runs `sopulse/tester.py` on a tester log and prints the gain in codes per fC (at the
nominal 0.1 pF of C_inj), the offset (the code at zero charge), INL after an endpoint fit, the code-density DNL and
the missing codes. `doc/tester.rst` gives the log's layout and the sequence that the tester applies. A log with a
rising or zero step, a garbled line, text that is not UTF-8 or an early end is refused with its file and line,
and no figure is printed.

`make tester-log` writes `build/tester/tester.csv` from a whole-channel run at tt (`benches/tester_log.sp`, about
7 minutes, outside CI) that steps INJ through 8, 80, 1.6, 24 and 48 fC by that sequence, with the ramp section from
the converter model at tt (a ramp through every code is too long for transistors). The figures of a run on the
final circuit are in `doc/tester.rst`.

## SAR control and its flow

`rtl/sar_ctrl.sv` registers every control as the state is entered, so no decode glitch reaches a pin or the
detector's switches, and makes the comparator's clock with the kit's clock-gate cell on the inverted clock. Its
`bypass` output shorts the two reference filters (VCM_FE and VREF2) while the channel is held in reset, so that the
front end is ready soon after power-up. It is the reset synchroniser's last stage inverted, which RST_N sets
without a clock, and it falls on the second rising CLK after RST_N is released. `flow/run.sh` runs the kit's stock
OpenROAD flow on sky130hd with CORNERS = slow fast (the ss 100 C 1.60 V and ff -40 C 1.95 V Liberty), a 5% derate
and the SDC of `flow/sar_ctrl.sdc`, then times the routed block with one corner loaded at a time and prints the
violations and both slacks (`flow` bench, 2.6 minutes).

The power bench runs sar_ctrl as its gate netlist, synthesised by Yosys onto sky130_fd_sc_hd at the 1.8 V, 25 C
Liberty, inside the whole-channel transient, and dumps every cell pin. The dump comes from a second root module
(`benches/logic/power_dump.sv`) that is built after sar_ctrl, because ngspice's Icarus bridge takes the first root
as the model and reads its ports. OpenSTA then reads that dump with the same Liberty and reports the logic's power,
which is divided by 1.8 V and added to the analog VDD current. The estimate counts the registers, the gates and the
clock gate with their pin loads only: wires are not extracted, the clock tree does not exist before the flow, and
the gates have no delay, so no glitch is counted.

The routed block, with its extracted wires and its clock tree, draws 0.0264 mA at tt (`make routed-power` on commit
fa376a2, outside CI), under the 0.04 mA that the supply budget gives the logic. The target runs the flow, then the
logic bench on the flow's netlist, and OpenSTA reads the bench's pin dump with the netlist's SPEF and SDC at the
typical Liberty. The bench converts 48 times in 270 us, far more often than the power bench's one event in 100 us,
but most of the power goes to the clock (the tree and the comparator's clock gate take 38% of it), which does not
depend on the events.

## Running

The main job converts a trigger with no pulse, then 80 fC, then 1.6 fC, at the typical corner, and prints the
codes (it takes about two minutes):

    make convert

The tests and the whole sign-off, as CI runs them:

    make test

Outside CI, `make crossings` runs each block's shortest bench, the power-up bench and the channel bench at the four
crossings, with two mismatch runs, and `make offsets-100` runs the offset rows over 100 mismatch samples at
ff_hot; both records are in `doc/corners.rst`. `make routed-power` gives the routed logic's supply current.
`make tester-log` and `make tester-proc LOG=build/tester/tester.csv` make and read a tester log, and
`make datasheet-png` remakes the datasheet's plots from the run folders of the last `signoff run
signoff/sopulse.toml`.

`.ci/run` installs the Python packages, checks the tools, builds everything and runs `make test`.

## DAC array

The DAC array is the project's only drawn block. `scripts/draw_dac.py` draws it with KLayout's Python module into
`build/gds/sar_dac.gds` (`make gds`, part of `make all`), and `scripts/gen_dac.py` writes its netlist. Both read
the unit and the placement from `scripts/dac_plan.py`. The array is signed off on its own by
`signoff/sar_dac.toml`, and `signoff/sopulse.toml` simulates its extraction in every bench.

![DAC array layout](doc/sar_dac.png)

The 1,024 units of 2 x 2 um cap_mim_m3_1 sit on a 4.4 x 4.0 um pitch in 32 x 32 places, inside a ring of 132
dummy units whose plates are both on VSS. One 16 x 16 quadrant is mirrored into the other three, so every line
of four units or more is symmetric about both centre lines. B9 takes every other place, and the four places at
the centre hold B1 twice, B0 and BD.

| layer | contents |
|---|---|
| met4 | TOP: a strap along every row and every column through the middle of each MIM, and the TOP pin at the top centre |
| capm over met3 | the units; each bottom plate reaches 1 um left of its MIM to carry its via down |
| met2 | a VSS sheet under the whole array, with a hole under each bottom plate for its via; the bit line buses and pins at the left |
| met1 | the bit lines, up to six tracks under each row |

The VSS sheet keeps every bit line out of sight of TOP, so each line's capacitance to TOP is that of its own
units. The extraction gives each unit 10.18 fF at tt (dac_units bench in the CI run of commit 4f3d448), of which
0.93 fF is wiring (extraction of the array, design notes, "Edge units short of top-plate wiring").

| figure (`signoff run signoff/sar_dac.toml` in the CI run of commit 4f3d448) | value |
|---|---|
| DRC in the kit's KLayout deck and in Magic | no violation |
| LVS | 1,156 devices and 13 ports match |
| extraction of capacitance | 2 s, 7,858 fF of wiring, one MIM device of 2 x 2 um per unit and per dummy |
| largest error of a line against 2^k BD units (`dac_units`, four corners) | 0.054 to 0.077 LSB, worst at ff_hot, against 0.25 LSB |
| largest error of a line against its binary weight (`dac_weights` of `signoff/sopulse.toml`, four corners) | 0.029 to 0.042%, worst at ff_hot, against 0.05% |

Every whole-channel bench simulates the extracted array. In the CI run of commit f8de7df the test-path bench, the
longest single whole-channel deck, took 6.1 minutes at its longest corner (bench times above). When the
array was first drawn, the channel bench at tt took 10.2 minutes with the extraction against 8.5 minutes with the
array's schematic, run one after the other on a shared machine, on the circuit of that time.

## Short shaping mode

SHORT_SHAPING selects time constants of 0.25 us in both shaper stages in place of 0.38 us, with the gains
unchanged: 2 R1 is switched in beside R1, and 2 RA, 2 RB and 2 R2 beside the T network's and the feedback's
resistors, all through transmission gates at virtual grounds or at TEE (design notes). OTA 2's output stage
is 1.4 times wider, about 75 uA in both modes, so that it does not slew on the faster rise. The peak comes
at 0.59 us in place of 0.84 us at tt, and V_BL sits 5 mV lower (front-end block runs at tt on the shaper of
commit 28b7ebc, outside CI). The control serves a change of the pin only while the channel is idle, runs the
hold reset for 30 cycles, waits 13 cycles after the trigger in place of 20 and stretches the reset after an
ignored trigger to 4 us in place of 6 us. PILEUP comes with the code when a second trigger edge came before,
or within 4 cycles after, the detector's isolation.

The short mode has rows of its own in `signoff/sopulse.toml` with the specification's limits: `short_inl`,
`short_codes_ordered`, `short_shape_spread`, `mode_change` and `short_model_agreement` from one whole-channel
deck per corner (`channel_short`), `short_baseline` (4 us after 80 fC), `short_enc` and `short_enc_stretch`,
and the two shaper stability rows; `pileup_missed` and `pileup_false` come from the sequence bench, and
`sopulse_crossings` runs the front_end bench in both modes. In the CI run of commit 675add0 (DAC array
extracted) the short mode gives an INL of 0.10 to 0.22% FS, a shape spread of at most 1 LSB, a mode change
of at most 1 LSB, a baseline 4 us after 80 fC of at most 0.079% FS, an ENC of 236 to 275 e-, and shaper
margins of 75 and 90 deg at worst. The model agrees within 1 to 2 LSB at tt, ss_cold and ss_hot but by 3 LSB
at ff_hot (1.6 fC: model 68 against 71), which stands in `signoff/pending`. No bias moves with the mode, so
the power bench runs the standard mode only (0.669 mA at tt); the channel_short bench prints the analog
supply over its short-mode events, 0.650 mA at tt with events at 143 kHz.

## Pins

The datasheet gives the pins with their timing. In short:

| pin | type | use |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VREF | analog in | 1.2 V from the host's reference buffer, decoupled on chip by 41 pF |
| IN | analog in | sensor |
| INJ | analog in | rests at 1.0 V; a falling step of dV injects dV x 0.1 pF, and it returns to rest at 10 mV/us or slower, outside conversions |
| RAMP | analog in | code-density ramp, connected to the hold node during the wait while TEST_RAMP is high |
| CLK | in | 10 MHz |
| RST_N | in | asynchronous, active low; held low from power-up until 100 us after VDD reaches 90%, and its release runs the hold reset |
| TRIG | in | asynchronous. Only a rising edge, synchronised and seen while BUSY is low, starts a conversion. It must stay high for at least two clock periods and come within 100 ns of the sensor pulse |
| TEST_RAMP | in | sampled at the trigger; a change runs the hold reset |
| SHORT_SHAPING | in | high for a shaping time constant of 0.25 us in place of 0.38 us; a change is served once the channel is idle and runs a 30-cycle hold reset |
| CODE[9:0], VALID, BUSY | out | result, a one-cycle strobe, and high from the trigger to the end of the hold reset |
| PILEUP | out | held with CODE, high when a second trigger edge came after the event's trigger and up to 4 cycles after the detector's isolation |

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items |
| ngspice 45 with XSPICE and its Icarus bridge (`ivlng.so`, `ivlng.vpi`) | every bench, with the logic running inside through d_cosim |
| Icarus Verilog 13 | builds `rtl/sar_ctrl.sv` for the whole-channel runs (`make rtl`) |
| Python 3 with numpy, scipy and pytest | the measurements, the model and the tester procedure in `sopulse/`, and their tests |
| matplotlib | the datasheet's plots (`make datasheet-png`), outside CI |
| Yosys with read_slang, OpenROAD, OpenSTA and the stock OpenROAD flow in `$FLOW_HOME` (sky130hd) | the gate netlist of the power bench, its power estimate, and the flow of `flow/` |
| sky130A in `$PDK_ROOT` | device models, from `libs.tech/combined`, and the DRC, extraction and LVS set-ups |
| KLayout 0.30 and its Python module (`$PYTHON_EXE`) | draws the DAC array (`make gds`) and its picture (`make layout-png`); the kit's DRC deck |
| Magic 8.3 and netgen 1.5 | the DAC array's DRC, extraction and LVS, run by `signoff` |

## Files

| path | contents |
|---|---|
| `cells/` | one block per file: `bias`, `references`, `feedback_device`, `csa`, `miller_ota`, `shaper`, `peak_detector`, `sar_dac`, `dac_switches`, `preamp`, `strongarm`, `ctrl_buffer`, and the analog top `sopulse` |
| `rtl/sar_ctrl.sv` | SAR control |
| `flow/` | the stock flow's configuration, the SDC, and the script that prints the flow's figures |
| `benches/` | ngspice decks; `harness.spice` and `host.spice` hold the whole channel and the host's sources, `frontend_core.spice` the front end, `frontend.spice` its steady supplies for the block benches and `power_up.sp` its start from empty supplies; `cells.toml` lists the blocks and the DAC array's layout for both channel configurations, `crossing_corners.toml` the crossings, and `crossings.toml` the configuration of `make crossings` |
| `sopulse/` | measurements (INL after an endpoint fit, codes in order, code spread, baseline error, ENC and its split by block), the figures printed after each whole-channel run, the model and its block runs, the channel and adc_model commands, the tester procedure, and the flow's and the logic power's readers |
| `scripts/dac_plan.py` | the DAC array's unit, placement and dummy ring |
| `scripts/gen_dac.py` | generator of `cells/sar_dac.spice` and `cells/dac_switches.spice` |
| `scripts/draw_dac.py` | the DAC array's layout, written to `build/gds/sar_dac.gds` |
| `signoff/` | the configurations (`sopulse.toml` for the channel, `sopulse_crossings.toml` for the front end and converter blocks at the crossings, `sar_dac.toml` for the drawn DAC array), the copy of the locked limits, and the open items (`signoff/pending`) |
| `tests/` | pytest of the measurements with their inputs in `tests/cases/`, and `tests/faults/` with the planted faults' patches |
| `doc/` | the datasheet with its plots and their generator, the tester procedure, the design review table, the design notes, the crossings (`corners.rst`), and the DAC array's picture with its generator |

## Open items

`signoff/pending` lists every row that is not met yet, with its measured figure, and every part of the
specification that is not built yet. `make test` prints it after the sign-off. Every row and part of the
specification is built. Three figures are open. At the locked corners, `baseline_mismatch` gives 0.515% FS at
ss_hot against 0.5 since the short mode's devices joined the netlist (no fix tried yet), and the short mode's
`short_model_agreement` gives 3 LSB at ff_hot against 2 (two attempts recorded in the design notes), both in
the CI run of commit 675add0. At the crossing `ff_hot_1v7`, which CI does not run, the standard mode's model
agreement is 3 LSB against 2 (`doc/corners.rst`).
