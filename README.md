# Sopulse

Sopulse is a pulse-height digitising channel for SKY130. It integrates the charge of one pulse from a 2 pF
solid-state radiation sensor (up to 80 fC, with 1 nA of leakage) in a charge-sensitive amplifier, shapes it with
a CR-(RC)^2 filter of 0.38 us time constants, holds its peak on the top plate of a binary capacitor DAC and
converts it to a 10-bit code with a SAR loop. It runs from 1.7 to 1.9 V over -40 to 85 C, takes a 1.2 V
reference and a 10 MHz clock from the host chip, and starts a conversion on a trigger pin. The SAR control is
synthesisable SystemVerilog. Every analog block is a hand-written SPICE subcircuit on the kit's devices.

## Block diagram

```
            INJ --||-- 0.1 pF
                      |
 sensor --- IN -------+--> CSA ---+--> C_d || PZ copy --> OTA 1 (CR) --> OTA 2 (RC)^2 --> peak detector --+
 2 pF, 1 nA               Cf 0.15 pF   20 x Cf, 20 x feedback device                      bleed, reset   |
                          + long PMOS                                                                    |
 RAMP ------------------------------------------------------------- ramp gate -------------------------+-- HOLD
                                                                                                        |  (DAC top plate)
 VREF --> references (VCM_FE, VREF2, VCMP)    bias (constant-gm, replica sets VG_F)      DAC plates <---+-- preamp --> StrongARM --+
                                                                                             ^                                  | CMP
 CLK, RST_N, TRIG, TEST_RAMP ---------------------------------------> sar_ctrl -------------+----------------------------------+
                                                                          |--> CODE[9:0], VALID, BUSY
```

The feedback device's gate VG_F comes from a diode-connected replica of it, so the device stays in strong
inversion at about 25 Mohm at every corner. The pole-zero copy (20 feedback devices) and C_d (20 units of Cf)
both end on OTA 1's virtual ground at VCM_FE, the same voltage as the CSA input, so the copy sees the feedback
device's terminal voltages at every instant and the cancellation holds even where that device is far from linear.

## Results

Every figure below comes from one `signoff run signoff/sopulse.toml` of the CI (`make test`) on the schematic
netlists: each block is simulated from its SPICE file, with junction areas and estimated wire loads, and the DAC
array is its schematic with wire estimates because it is not drawn yet. No figure comes from an extracted
layout or from a model. The worst value over the corners is given with its corner. INL is in percent of the
code span that the endpoint line gives to 80 fC, and the baseline error in percent of the pulse's own peak.

| row | limit | worst | where | status |
|---|---|---|---|---|
| channel INL, 1.6 to 80 fC, endpoint fit (`channel`) | 0.5% FS | 0.43% FS | ff_hot | met (schematic DAC) |
| charges converted in order (`channel`) | 10 | 10 | every corner | met |
| 1.6 and 80 fC in order, five mismatch samples (`convert`) | 2 | 2 | tt | met |
| shape spread of 64 fC (`shapes`) | 2 LSB | 1 LSB | tt, ff_hot | met |
| baseline 6 us after 80 fC (`baseline`) | 0.5% FS | 0.11% FS | ss_hot | met |
| ENC (`noise`) | 500 e- | 366 e- | ss_hot | met |
| ENC, stretch (`noise`) | 300 e- | 366 e- | ss_hot | missed (stretch) |
| supply current, one event in 100 us (`power`) | 0.72 mA | 0.486 mA | tt | met, analog blocks only |
| CSA phase margin (`stability`) | 45 deg | 79 deg | ff_hot | met |
| shaper stage 1 phase margin (`stability`) | 45 deg | 69 deg | ff_hot | met |
| shaper stage 2 phase margin (`stability`) | 45 deg | 52 deg | ff_hot | met |
| peak detector phase margin (`stability`) | 60 deg | 66 deg | ff_hot | met |
| bias start-up after VDD reaches 90% (`startup`) | 10 us | 0 us | every corner | met |
| SAR control bench failures, unknown outputs after reset (`logic`) | 0, 0 | 0, 0 | Icarus | met |
| DAC bit weights against binary (`dac_weights`) | 0.05% | under 1e-12% | every corner | met |
| 8 fC after an ignored 80 fC trigger (`sequence`) | 2 LSB | 1 LSB | tt | met |
| extra conversions from a long or late trigger (`sequence`) | 0 | 0 | every corner | met |
| hold node against RAMP at the end of the wait (`test_paths`) | 0.28 mV | 0.001 mV | ss_cold | met |
| INJ step against the sensor at equal charge (`test_paths`) | 2 LSB | 0.38 LSB | ss_cold | met |
| 1.6 fC injected after a ramp conversion at 1.30 V (`test_paths`) | 2 LSB | 0.96 LSB | ss_cold | met |
| DNL, missing codes, SNDR (`adc_model`) | | | | not built yet |
| model against transistor codes (`channel`) | 2 LSB | | | not built yet |
| SAR control through the stock flow (`flow`) | | | | not built yet |

At tt without mismatch the channel bench converts 80, 1.6, 64, 8, 56, 16, 48, 24, 40 and 32 fC to codes 840,
99, 688, 158, 612, 233, 536, 308, 460 and 384. The convert bench's five mismatch samples give 79 to 116 for a
trigger with no pulse, 93 to 130 for 1.6 fC and 836 to 866 for 80 fC, so the 1.6 fC pulse stands 14 or 15 codes
above the pedestal in every sample.

### Bench times

Measured in a CI run of the same benches, one ngspice thread per run, on 8 cores. The whole `signoff run` took
8.5 minutes.

| bench | runs | time of the longest run |
|---|---|---|
| channel | 4 corners | 5.3 min |
| power | tt | 4.2 min |
| test_paths | 4 corners | 2.7 min |
| sequence | 4 corners | 2.6 min |
| shapes | 4 corners | 1.8 min |
| convert | 5 mismatch samples at tt | 1.6 min |
| stability, noise, baseline, startup, dac_weights | 4 corners each | under 25 s |
| logic | once, in Icarus | under 1 s |

## Running

The main job converts a trigger with no pulse, then 80 fC, then 1.6 fC, at the typical corner, and prints the
codes (it takes about two minutes):

    make convert

The tests (pytest on the measurement package, then the whole sign-off at every corner) run with:

    make test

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
units. The extraction gives each unit 10.18 fF at tt, of which 0.93 fF is wiring (dac_units bench and the
extracted netlist).

| figure (run) | value |
|---|---|
| DRC in the kit's KLayout deck and in Magic (`signoff run signoff/sar_dac.toml`) | no violation |
| LVS (same run) | 1,156 devices and 13 ports match |
| extraction of capacitance (`signoff extract signoff/sar_dac.toml sar_dac`) | 2.7 s, one MIM device of 2 x 2 um per unit and per dummy |
| largest error of a line against 2^k BD units (`dac_units`, four corners) | 0.054 to 0.077 LSB, worst at ff_hot, against 0.25 LSB |
| largest error of a line against its binary weight (`dac_weights`, four corners) | 0.029 to 0.042%, worst at ff_hot, against 0.05% |

With the extracted array, the channel bench at tt converts 80, 1.6, 64, 8, 56, 16, 48, 24, 40 and 32 fC to codes
840, 99, 688, 159, 612, 233, 536, 308, 459 and 384, all ten in order, for an INL of 0.39% FS. That run took 10.2
minutes on a shared machine, against 8.5 minutes for the same bench on the array's schematic just after it.

## Pins

| pin | type | use |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VREF | analog in | 1.2 V from the host's reference buffer, decoupled on chip by 40 pF |
| IN | analog in | sensor |
| INJ | analog in | rests at 1.0 V; a falling step of dV injects dV x 0.1 pF, and it returns to rest at 10 mV/us or slower, outside conversions |
| RAMP | analog in | code-density ramp, connected to the hold node during the wait while TEST_RAMP is high |
| CLK | in | 10 MHz |
| RST_N | in | asynchronous, active low; its release runs the hold reset |
| TRIG | in | asynchronous. Only a rising edge, synchronised and seen while BUSY is low, starts a conversion, so TRIG must go low again before the next one. It must stay high for at least two clock periods and come within 100 ns of the sensor pulse |
| TEST_RAMP | in | sampled at the trigger; a change runs the hold reset |
| CODE[9:0], VALID, BUSY | out | result, a one-cycle strobe, and high from the trigger to the end of the hold reset |

The strobe comes 3.4 us after the trigger (power bench at tt), and BUSY ends about 4.3 us after it. A trigger edge that
comes while BUSY is high is ignored, and it keeps the hold reset on for 6 us after it, so that the pulse it
marks has left the shaper before the detector tracks again.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items |
| ngspice 45 with XSPICE and its Icarus bridge (`ivlng.so`, `ivlng.vpi`) | every bench, with the logic running inside through d_cosim |
| Icarus Verilog 13 | builds `rtl/sar_ctrl.sv` for the whole-channel runs (`make rtl`) |
| Python 3 with numpy, scipy and pytest | the measurements in `sopulse/` and their tests |
| sky130A in `$PDK_ROOT` | device models, from `libs.tech/combined`, and the DRC, extraction and LVS set-ups |
| KLayout 0.30 and its Python module (`$PYTHON_EXE`) | draws the DAC array (`make gds`) and its picture (`make layout-png`); the kit's DRC deck |
| Magic 8.3 and netgen 1.5 | the DAC array's DRC, extraction and LVS, run by `signoff` |

## Files

| path | contents |
|---|---|
| `cells/` | one block per file: `bias`, `references`, `feedback_device`, `csa`, `miller_ota`, `shaper`, `peak_detector`, `sar_dac`, `dac_switches`, `preamp`, `strongarm`, `ctrl_buffer`, and the analog top `sopulse` |
| `rtl/sar_ctrl.sv` | SAR control |
| `benches/` | ngspice decks; `harness.spice` and `host.spice` hold the whole channel and the host's sources, `frontend.spice` the front end for its block benches |
| `sopulse/` | measurements (INL after an endpoint fit, codes in order, code spread, baseline error, ENC and its split by block) and the figures printed after each whole-channel run |
| `scripts/dac_plan.py` | the DAC array's unit, placement and dummy ring |
| `scripts/gen_dac.py` | generator of `cells/sar_dac.spice` and `cells/dac_switches.spice` |
| `scripts/draw_dac.py` | the DAC array's layout, written to `build/gds/sar_dac.gds` |
| `signoff/` | the configurations (`sopulse.toml` for the channel, `sar_dac.toml` for the drawn DAC array), the copy of the locked limits, and the open items (`signoff/pending`) |
| `doc/` | the design review table, the design notes, and the DAC array's picture with its generator |

## Open items

`signoff/pending` lists every row that is not met yet, with its measured figure, and every part of the
specification that is not built yet. `make test` prints it after the sign-off.
