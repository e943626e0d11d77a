// Gate-level sar_ctrl for the power bench, with every net dumped for OpenSTA's read_vcd
`timescale 1ns / 1ps

module sar_ctrl_power (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TRIG,
    input  logic       TEST_RAMP,
    input  logic       CMP,
    output logic [9:0] dac,
    output logic       pd_en,
    output logic       bleed,
    output logic       pd_rst,
    output logic       ramp_sel,
    output logic       cmp_clk,
    output logic [9:0] CODE,
    output logic       VALID,
    output logic       BUSY
);

    sar_ctrl gates (.*);

    // The dump lands in the simulator's working folder, which is the bench's run folder. Every cell's pins are
    // dumped, because read_vcd annotates pins, not nets.
    initial begin
        $dumpfile("logic.vcd");
        $dumpvars(0, gates);
    end

    // ngspice can end the run without closing the dump, so it is flushed as it goes.
    always #1us $dumpflush;

endmodule
