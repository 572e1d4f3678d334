`timescale 1ns / 1ps

// lo_divider as seen by ngspice d_cosim, one vector each way
module lo_divider_cosim (
    input  wire [6:0] in,
    output wire [2:0] out
);

    wire mod1;
    wire p0q;
    wire div_out;

    // d_cosim fills vectors from the most significant bit, so the node list
    // [clk rst_n p4 p3 p2 p1 p0] lands as in[6:0].
    lo_divider core (
        .clk     (in[6]),
        .rst_n   (in[5]),
        .p       (in[4:0]),
        .mod1    (mod1),
        .p0q     (p0q),
        .div_out (div_out)
    );

    // Outputs leave inverted because every one passes a transistor inverter
    // before it reaches an analog block.
    assign out = ~{mod1, p0q, div_out};

endmodule
