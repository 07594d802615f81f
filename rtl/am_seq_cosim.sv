// am_seq_cosim: am_seq with one input and one output vector for ngspice d_cosim
`timescale 1ns / 1ps

module am_seq_cosim (
    input  logic [7:0]  IN,
    output logic [23:0] OUT
);

    // IN = {CLK, RST_N, PD, HOLD, EN[3:0]}, OUT = {PRE[3:0], PARK[3:0], SEL[15:0]}
    am_seq sequencer (
        .CLK  (IN[7]),
        .RST_N(IN[6]),
        .PD   (IN[5]),
        .HOLD (IN[4]),
        .EN   (IN[3:0]),
        .SEL  (OUT[15:0]),
        .PARK (OUT[19:16]),
        .PRE  (OUT[23:20])
    );

endmodule
