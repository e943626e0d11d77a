# Sopulse

Sopulse is a pulse-height digitising channel for SKY130. It integrates the charge of one pulse from a 2 pF
solid-state radiation sensor (up to 80 fC, with 1 nA of leakage) in a charge-sensitive amplifier, shapes it with
a CR-(RC)^2 filter of 0.38 us time constants (0.25 us in the short mode), holds its peak on the top plate of a
binary capacitor DAC and converts it to a 10-bit code with a SAR loop. It runs from 1.7 to 1.9 V over -40 to
85 C, takes a 1.2 V reference and a 10 MHz clock from the host chip, and starts a conversion on a trigger pin.
The SAR control is synthesisable SystemVerilog. Every analog block is a SPICE subcircuit on the kit's devices,
written by hand except the DAC array and its switches, whose netlists `scripts/gen_dac.py` writes. The DAC array,
the pole-zero network, the preamp and the StrongARM are drawn, and every bench simulates their extractions. The datasheet (`doc/datasheet.rst`) gives the pins, the timing, every figure and the curves.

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

The pole-zero network (`cells/pz_network.spice`, drawn by `scripts/draw_pz_network.py`) holds the feedback device,
its 20 copies, the VG_F replicas, Cf, C_d with its trim and C_inj. The feedback device's gate VG_F comes from
diode-connected replicas of it, so the device stays in strong
inversion at about 25 Mohm at every corner. The pole-zero copy (20 feedback devices) and C_d (20 units of Cf,
set against the copies by a 22 fF trim MIM) both end on OTA 1's virtual ground at VCM_FE, the same voltage as the
CSA input, so the copy sees the feedback device's terminal voltages at every instant and the cancellation holds
even where that device is far from linear.

## Key parameters

Min and max are over the four corners (tt; ss at 1.7 V and -40 C or 85 C with slow passives; ff at 1.9 V and
85 C with fast passives) and typ is tt, all from the CI run of commit a000c5f. Gain, INL and the supply current
come from the transistors with the four drawn blocks extracted, ENC from `.noise`, DNL from the model over 20
mismatch samples at tt.

| parameter | mode | min | typ | max | unit |
|---|---|---|---|---|---|
| VDD | | 1.7 | 1.8 | 1.9 | V |
| temperature | | -40 | 27 | 85 | C |
| full scale | | | 80 | | fC |
| gain, endpoint line | standard | 8.36 | 9.52 | 10.94 | codes/fC |
| gain, endpoint line | short | 8.29 | 9.45 | 10.86 | codes/fC |
| INL, 1.6 to 80 fC | standard | | 0.18 | 0.19 | % FS |
| INL, 1.6 to 80 fC | short | | 0.15 | 0.19 | % FS |
| ENC, 2 pF and 1 nA | standard | 237 | 249 | 273 | e- rms |
| ENC, 2 pF and 1 nA | short | 236 | 251 | 274 | e- rms |
| DNL | both | 0.033 | 0.069 | 0.131 | LSB |
| supply current, one event in 100 us | standard | | 0.668 | | mA |
| baseline over 30 mismatch samples at ss_hot, mean + 3 sigma | standard / short | | | 0.30 / 0.33 | % FS |
| ready time after power-up | both | 54 | 60 | 83 | us |

## Views

| view | path | make target |
|---|---|---|
| SPICE netlists | `cells/*.spice`, one block per file; the DAC array's and its switches' written by `scripts/gen_dac.py` | `make cells` remakes the written two |
| layout | `build/gds/sar_dac.gds` and `build/gds/pz_network.gds` from `scripts/draw_dac.py` and `scripts/draw_pz_network.py` (KLayout), `build/gds/preamp.gds` and `build/gds/strongarm.gds` from `scripts/draw_preamp.tcl` and `scripts/draw_strongarm.tcl` (Magic) | `make gds`, `make layout-png` for their pictures |
| extracted netlists | `build/signoff/CELL/netlists/CELL.spice` for `sar_dac`, `pz_network`, `preamp` and `strongarm`, capacitance only | `make signoff` |
| RTL | `rtl/sar_ctrl.sv` | `make rtl` |
| gate netlist | `build/rtl/sar_ctrl_gates.v` (Yosys), and the routed block in `build/flow/` | `make rtl`, and `make routed-power` for the flow |
| model | `sopulse/model.py` with its block runs in `sopulse/blocks.py` | built inside the channel and adc_model benches |
| benches | `benches/*.sp`, plain ngspice decks, and the logic bench in `benches/logic/` | `make test` |
| datasheet, tester procedure, design notes and review, crossings | `doc/` | `make datasheet-png` for the plots |

## Running

The main job converts a trigger with no pulse, then 80 fC, then 1.6 fC, at the typical corner, and prints the
codes (about two minutes):

    make convert

The tests and the whole sign-off, as CI runs them:

    make test

`.ci/run` checks the tools, installs the Python packages, builds everything and runs `make test`. Outside CI,
`make crossings`, `make offsets-100` and `make baseline-draws` run the crossings, the offset rows over 100 samples
and the two baseline rows over four draws (figures in `doc/corners.rst`); `make routed-power` gives the routed
logic's supply current, and `make tester-log` and `make tester-proc LOG=...` make and read a tester log
(`doc/tester.rst`).

## Drawn blocks

Four leaf blocks are drawn, each by a short script that places the kit's devices and wires them by hand, and each
is signed off on its own by `signoff/CELL.toml` (kind analog, the locked corners): DRC in the kit's KLayout deck and
in Magic, LVS, the extraction of capacitance, and one row on the block alone. In the CI run of commit a000c5f:

| block | script | DRC | LVS match | wiring, extraction time | area | its row, worst corner |
|---|---|---|---|---|---|---|
| DAC array `sar_dac` | `scripts/draw_dac.py` | none | 1156 devices, 13 ports | 7858 fF, 1.1 s | 22232 um2 | unit ratio 0.077 LSB (at most 0.25) |
| pole-zero network `pz_network` | `scripts/draw_pz_network.py` | none | 136 devices, 7 ports | 574.8 fF, 0.7 s | 19745 um2 | tail 0.0010% FS at ss_hot (at most 0.05) |
| `preamp` | `scripts/draw_preamp.tcl` | none | 9 devices, 7 ports | 110.0 fF, 0.5 s | 982 um2 | gain 10.95 at ss_cold (at least 10) |
| `strongarm` | `scripts/draw_strongarm.tcl` | none | 27 devices, 6 ports | 59.6 fF, 0.6 s | 470 um2 | 0.28 mV of either sign decided right at every corner, in 1.52 ns at worst |

The network's extraction puts 2.891 fF from IN to CSA_OUT, 0.528 fF to SUM1 and 0.049 fF to VG_F; less a
twentieth of the 59.12 fF from SUM1 to CSA_OUT (C_d's side, which the cancellation matches) that leaves 0.064 fF
in size, against the 0.3 of its `in_coupling` row. Against the network's schematic (CI runs of commits 7e4676c and
0805d50) it moved the nominal tail at ss_hot from 0.0054 to 0.0002% FS, the baseline over mismatch from 0.257
and 0.296 to 0.304 and 0.332% FS (standard and short), the ENC at tt from 248.8 to 249.2 e-, the CSA's margin at
ff_hot from 60.1 to 58.2 deg and the ready time at ss_hot from 82.6 to 82.7 us (datasheet, "Pole-zero network
layout").

The comparator's extraction (CI run of commit 4541c24 against that of commit 0805d50, the same benches) moved its
noise estimate at tt from 0.1279 to 0.1249 mV rms and the LSB from 1.11959 to 1.11872 mV, left the threshold at
829.690 mV and the channel's codes of 80 and 1.6 fC at tt at 828 and 82. Over adc_model's 20 mismatch samples at
tt the threshold spreads from 823.0 to 836.5 mV (sigma 3.95 mV) on the extraction against 825.7 to 835.1 mV
(sigma 2.52 mV, the same samples rerun outside CI) on the schematic; with `--seed 11`, outside CI, the sigmas are
3.29 and 3.20 mV, so the two draws show no change beyond the 16% to which 20 samples give a sigma (datasheet,
"Comparator layout").

## Sign-off

`signoff` is the project's sign-off, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`. `make test` runs pytest on the measurement
package, then `signoff run` on `signoff/sar_dac.toml` (the drawn DAC array), `signoff/pz_network.toml`, `signoff/preamp.toml`
and `signoff/strongarm.toml` (the other drawn blocks), `signoff/sopulse_crossings.toml`
(the front end and converter blocks at the crossings of `benches/crossing_corners.toml`) and
`signoff/sopulse.toml` (the channel at the four locked corners), and prints the open items. In the CI run of
commit a000c5f all six end in SIGNOFF PASS. The datasheet lists every
row with its limit and worst figure. Each block is simulated from its SPICE file, with junction areas and
estimated wire loads, except the four drawn blocks, which every bench simulates as their extractions. The rows marked as
model come from `sopulse/model.py`, built from block runs in the same bench at the same corner and seed.

Ten planted faults, each a patch that `signoff` applies to a copy, are caught in the same run:

| patch | slip | caught by |
|---|---|---|
| `tests/faults/ota1_reference_on_vref2.patch` | OTA 1 referred to VREF2 instead of VCM_FE, so the copies drain 65 mV under the feedback device | `baseline`, 0.90% FS at ss_hot |
| `tests/faults/pz_in_beside_csa_out.patch` | IN brought out beside the CSA_OUT strap for about 50 um in the network's layout script | the network's `tail` row in `signoff/pz_network.toml`, 0.142% FS |
| `tests/faults/short_r2_chain_open.patch` | the last unit of the 2 R2 chain ends on a node of its own, so the short mode keeps R2 | `short_baseline`, 0.68% FS at ss_hot |
| `tests/faults/dac_unit_on_neighbour_line.patch` | one unit's bottom plate on the neighbouring bit line in the layout script | the array's `unit_ratio` row in `signoff/sar_dac.toml` |
| `tests/faults/dac_drivers_4_5_crossed.patch` | the plate drivers of B4 and B5 take each other's control | `dnl` (16.0 LSB) and `missing_codes` (256) of the model, in all 20 samples |
| `tests/faults/preamp_drain_on_wrong_load.patch` | one unit of the preamp's input pair with its drain on the other load, in the layout script | LVS of `signoff/preamp.toml` |
| `tests/faults/clock_over_strongarm_input.patch` | the StrongARM's clock trunk run on metal 2 beside INP, in the layout script | the StrongARM's `wrong_decisions` row, 2 at tt and 3 of the 4 corners outside |
| `tests/faults/wait_count_off_by_one.patch` | the wait after the trigger one cycle short | `logic_bench`, 146 errors |
| `tests/faults/plates_return_late.patch` | the plates return to their sampling state one cycle late, as the detector reconnects | `logic_bench`, 81 errors |
| `tests/faults/mode_served_in_reset.patch` | a change of SHORT_SHAPING also served in the hold reset, inside an event | `logic_bench`, 4 errors |

### Bench times

Measured in the CI run of commit a000c5f on 8 cores with nothing else running, one ngspice thread per run: the
time of each run from its deck to its last file. `.ci/run` took 26.0 minutes from start to end and 183
core-minutes of CPU in all (the `time` of the whole run), the planted faults 3.0 minutes of it. The CI run of
commit 3a8aca5, the same benches and circuits, also alone, took 27.2 minutes and 194 core-minutes.

| bench | runs | longest run | sum of runs |
|---|---|---|---|
| channel (the whole channel and the model's block runs) | 4 corners | 8.0 min | 31.2 min |
| channel_short (the same in the short mode) | 4 corners | 7.1 min | 27.4 min |
| test_paths | 4 corners | 5.4 min | 20.7 min |
| linearity | 8 mismatch samples at tt | 2.6 min | 19.3 min |
| sequence | 4 corners | 3.7 min | 13.6 min |
| offsets | 16 mismatch samples at ff_hot | 0.8 min | 11.3 min |
| convert | 5 mismatch samples at tt | 2.2 min | 9.6 min |
| shapes | 4 corners | 1.8 min | 6.9 min |
| power | tt | 4.6 min | 4.6 min |
| baseline, baseline_short | 4 corners and 30 mismatch samples at ss_hot each | 0.1 min | 4.2 min |
| adc_model | 20 mismatch samples at tt and 4 corners | 0.2 min | 3.9 min |
| flow, and the logic bench in Icarus | once each | 2.2 min | 2.2 min |
| hold_state, ramp_gate, dac_settle, stability, stability_short, startup, power_up, noise, noise_short, hold_leakage, comparator_noise, dac_weights | 4 corners each | 0.5 min | 6.7 min |
| `sopulse_crossings`: front_end, front_end_short, stability, dac_settle, ramp_gate, baseline | 4 crossings each | 1.8 min | 15.6 min |
| planted faults of `signoff/sopulse.toml` (two of them rerun adc_model's 24 runs each) | | 3.0 min | 18.8 min |
| `sar_dac`, `pz_network`, `preamp`, `strongarm`: DRC, LVS, extraction, their rows, faults | | under 0.5 min each | under 0.5 min each |

In the CI run of commit 0805d50 the stability bench took 11.3 minutes at the four corners, and the whole run 208
to 221 core-minutes, over the 200 that CI aims at. The bench broke the CSA's loop on three copies whose operating
point took about 40 s per analysis; it now breaks it by double injection at the CSA's input pin, and the
transient decks use the solver KLU (design notes, "CI time").

## Tools

`signoff` (the sign-off; only SIGNOFF PASS is signed off), ngspice 45 with XSPICE and its Icarus bridge
(`ivlng.so`, `ivlng.vpi`), Icarus Verilog 13, Python 3 with numpy, scipy and pytest (matplotlib for the
datasheet's plots, outside CI), Yosys with read_slang, OpenROAD, OpenSTA and the stock OpenROAD flow in
`$FLOW_HOME`, sky130A in `$PDK_ROOT`, KLayout 0.30 with its Python module (`$PYTHON_EXE`), Magic 8.3 and netgen 1.5.

## Open items

`signoff/pending` lists every row that is not met yet, with its measured figure, and every part of the
specification that is not built yet; `make test` prints it after the sign-off. Every row and part of the
specification is built and met in the CI run of commit a000c5f, and the list is empty. The channel's model
agreement at the crossing `ff_hot_1v7`, which CI does not run, is 1 LSB against 2 on the network's schematic
(`doc/corners.rst`).
