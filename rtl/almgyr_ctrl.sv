// almgyr wake-up sequencer

`timescale 1ns / 1ps

module almgyr_ctrl #(
    parameter int HOLD_CYCLES  = 16,
    parameter int READY_CYCLES = 10
) (
    input  logic       clk,
    input  logic       en,
    input  logic [2:0] trim,
    output logic       bias_en,
    output logic       bias_en_n,
    output logic       hold,
    output logic       hold_n,
    output logic [2:0] trim_q,
    output logic [2:0] trim_qn,
    output logic       ready
);

    localparam int LAST  = HOLD_CYCLES + READY_CYCLES;
    localparam int WIDTH = $clog2(LAST + 1);

    logic             en_meta;
    logic [WIDTH-1:0] count;

    // Synchronise en, cleared at once when en falls
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            en_meta <= 1'b0;
            bias_en <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            bias_en <= en_meta;
        end

    // Count cycles from bias_en, stopping at ready
    // hold is taken from the hold_n register so that it never glitches.
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            count  <= '0;
            hold_n <= 1'b0;
            ready  <= 1'b0;
        end else if (bias_en && !ready) begin
            count <= count + 1'b1;
            if (count == HOLD_CYCLES - 1)
                hold_n <= 1'b1;
            if (count == LAST - 1)
                ready <= 1'b1;
        end

    // Register trim on every clock edge, power-down included
    // It has no reset because it sets the bias resistor before the bias starts.
    always_ff @(posedge clk)
        trim_q <= trim;

    // Drive the complements
    assign bias_en_n = ~bias_en;
    assign hold      = ~hold_n;
    assign trim_qn   = ~trim_q;

endmodule
