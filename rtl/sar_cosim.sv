// Co-simulation top for ngspice

`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, MSB first, onto its bridge lists
module sar_cosim (
    input  logic [3:0] din,
    output logic [5:0] dout
);

    logic [4:0] trim;
    logic       done;

    sar_trim core (
        .clk  (din[3]),
        .rst_n(din[2]),
        .start(din[1]),
        .cmp  (din[0]),
        .trim (trim),
        .done (done)
    );

    assign dout = {done, trim};

endmodule
