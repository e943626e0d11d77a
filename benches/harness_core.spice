* Whole-channel harness without its logic model: analog top, SAR logic through d_cosim, pads for the host's signals
* KLU, the sparse solver for large circuits: the same codes as ngspice's default solver in the channel bench at
* ff_hot, with 12% less CPU. Set here and not for every bench, because ngspice refuses .noise with it.
.option klu
.include $ROOT/cells/bias.spice
.include $ROOT/cells/references.spice
.include $ROOT/cells/csa.spice
.include $ROOT/cells/pz_network.spice
.include $ROOT/cells/miller_ota.spice
.include $ROOT/cells/shaper.spice
.include $ROOT/cells/peak_detector.spice
.include $ROOT/cells/sar_dac.spice
.include $ROOT/cells/dac_switches.spice
.include $ROOT/cells/preamp.spice
.include $ROOT/cells/strongarm.spice
.include $ROOT/cells/ctrl_buffer.spice
.include $ROOT/cells/sopulse.spice

* One threshold, so that no edge passes through an unknown state, which Verilog would count as a second edge
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

.subckt sopulse_harness VDD VSS VREF IN INJ RAMP CLK RST_N TRIG TEST_RAMP SHORT_SHAPING
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID PILEUP BUSY

Xdut VDD VSS VREF IN INJ RAMP D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 RAMP_SEL PD_EN BLEED PD_RST CMP_CLK BYPASS SHORT CMP sopulse

* Pad loads of the digital inputs
CCLK_PAD CLK VSS 0.5p
CRST_PAD RST_N VSS 0.5p
CTRIG_PAD TRIG VSS 0.5p
CTEST_PAD TEST_RAMP VSS 0.5p
CSHORT_PAD SHORT_SHAPING VSS 0.5p

* SAR logic and its bridges
Ain [CLK RST_N TRIG TEST_RAMP SHORT_SHAPING CMP] [clk_d rst_n_d trig_d test_d short_d cmp_d] logic_in
Alogic [clk_d rst_n_d trig_d test_d short_d cmp_d]
+ [d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d pd_en_d bleed_d pd_rst_d ramp_sel_d cmp_clk_d bypass_d short_mode_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d pileup_d busy_d] sar_logic
Aout [d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ramp_sel_d pd_en_d bleed_d pd_rst_d cmp_clk_d bypass_d short_mode_d]
+ [D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 RAMP_SEL PD_EN BLEED PD_RST CMP_CLK BYPASS SHORT] logic_out
Aresult [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d pileup_d busy_d]
+ [CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID PILEUP BUSY] logic_out
.ends sopulse_harness
