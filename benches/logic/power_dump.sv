// Pin dump of a gate-level sar_ctrl for OpenSTA's read_vcd
`timescale 1ns / 1ps

// The power bench dumps the root sar_ctrl; a bench around the netlist names its instance instead
`ifndef DUMP_SCOPE
`define DUMP_SCOPE sar_ctrl
`endif

// A second root beside the netlist. The Icarus bridge of d_cosim takes the first root that Icarus lists as the
// model and its ports, so this one must come after sar_ctrl in the build's -s order.
module sar_ctrl_pins;

    // The dump lands in the simulator's working folder, which is the bench's run folder. Every cell's pins are
    // dumped, because read_vcd annotates pins, not nets.
    initial begin
        $dumpfile("logic.vcd");
        $dumpvars(0, `DUMP_SCOPE);
    end

    // ngspice can end the run without closing the dump, so it is flushed as it goes.
    always #1us $dumpflush;

endmodule
