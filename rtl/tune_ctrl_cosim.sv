// Tuning logic for d_cosim
`timescale 1ns / 1ps

// Bit order follows the d_cosim node lists, first node in the MSB
module tune_ctrl_cosim (
    input  wire [4:0] inputs,
    output wire [9:0] outputs
);

    wire [4:0] code;
    wire phr, phi, strb, rboff, lock;

    tune_ctrl logic_core (
        .clk  (inputs[4]),
        .rst_n(inputs[3]),
        .dec_l(inputs[2]),
        .dec_h(inputs[1]),
        .dec_m(inputs[0]),
        .code (code),
        .phr  (phr),
        .phi  (phi),
        .strb (strb),
        .rboff(rboff),
        .lock (lock)
    );

    assign outputs = {code, phr, phi, strb, rboff, lock};

endmodule
