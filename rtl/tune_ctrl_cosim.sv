// Tuning logic for d_cosim
`timescale 1ns / 1ps

// Bit order follows the d_cosim node lists, first node in the MSB
module tune_ctrl_cosim (
    input  wire [6:0]  inputs,
    output wire [18:0] outputs
);

    wire [4:0] code;
    wire [4:0] lcode;
    wire phr, phi, strb, rboff, lock;
    wire s1, s2, s3, low;

    tune_ctrl logic_core (
        .clk  (inputs[6]),
        .rst_n(inputs[5]),
        .mode (inputs[4:3]),
        .dec_l(inputs[2]),
        .dec_h(inputs[1]),
        .dec_m(inputs[0]),
        .code (code),
        .phr  (phr),
        .phi  (phi),
        .strb (strb),
        .rboff(rboff),
        .lock (lock),
        .s1   (s1),
        .s2   (s2),
        .s3   (s3),
        .low  (low),
        .lcode(lcode)
    );

    assign outputs = {code, phr, phi, strb, rboff, lock, s1, s2, s3, low, lcode};

endmodule
