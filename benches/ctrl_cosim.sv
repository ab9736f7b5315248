// almgyr_ctrl for d_cosim

`timescale 1ns / 1ps

// The ports are one input and one output vector, because Verilator's vlnggen
// reorders separate ports. The first node listed in the d_cosim instance is
// the most significant bit.
module ctrl_cosim (
    input  wire [4:0]  inputs,
    output wire [10:0] outputs
);

    wire       clk, en;
    wire [2:0] trim, trim_q, trim_qn;
    wire       bias_en, bias_en_n, hold, hold_n, ready;

    assign {clk, en, trim[0], trim[1], trim[2]} = inputs;

    almgyr_ctrl ctrl (
        .clk, .en, .trim, .bias_en, .bias_en_n, .hold, .hold_n, .trim_q, .trim_qn, .ready);

    assign outputs = {bias_en, bias_en_n, hold, hold_n, trim_q[0], trim_q[1], trim_q[2],
                      trim_qn[0], trim_qn[1], trim_qn[2], ready};

endmodule
