`timescale 1ns / 1ps

// Top level for d_cosim in ngspice. Keep one input and one output vector,
// because the bridges map SPICE nodes to bits by position, most significant
// bit first. RST leaves inverted, and netlist/jords_seq_io.spice inverts it
// back, so the operating point ngspice solves before Icarus runs has RST high.

module jords_seq_cosim (
    input  wire [2:0] inputs,
    output wire [2:0] outputs
);

    wire rst;

    jords_seq sequencer (
        .CLK  (inputs[2]),
        .PD   (inputs[1]),
        .RCLR (inputs[0]),
        .RST  (rst),
        .EN   (outputs[1]),
        .READY(outputs[0])
    );

    assign outputs[2] = !rst;

endmodule
