// almgyr_ctrl testbench

`timescale 1ns / 10ps

// Reference sequence and output checks for one sequencer
module sequence_check #(
    parameter int HOLD_CYCLES  = 16,
    parameter int READY_CYCLES = 10
) (
    input logic       clk,
    input logic       en,
    input logic       armed,
    input logic [2:0] trim,
    input logic       bias_en,
    input logic       bias_en_n,
    input logic       hold,
    input logic       hold_n,
    input logic [2:0] trim_q,
    input logic [2:0] trim_qn,
    input logic       ready
);

    int         failures = 0;
    int         edges = 0;
    logic [2:0] trim_sampled;

    function automatic void fail(string what);
        failures++;
        $display("FAIL %9.1f ns %m: %s", $realtime, what);
    endfunction

    // $isunknown of a concatenation reads as unknown in Icarus 13, so reduce the vector instead.
    function automatic bit unknown(logic [15:0] value);
        return ^value === 1'bx;
    endfunction

    // Count rising clock edges since en rose
    always @(posedge clk or negedge en)
        if (!en) edges = 0;
        else edges = edges + 1;

    always @(posedge clk)
        trim_sampled = trim;

    // Compare 1 ns after every clock edge and every fall of en
    always @(posedge clk or negedge en) begin
        #1;
        if (armed) compare();
    end

    // Flag any unknown output once the reset test has passed
    always @(bias_en, bias_en_n, hold, hold_n, trim_q, trim_qn, ready)
        if (armed && unknown({bias_en, bias_en_n, hold, hold_n, trim_q, trim_qn, ready}))
            fail($sformatf("unknown output %b", {bias_en, bias_en_n, hold, hold_n, trim_q, trim_qn, ready}));

    function automatic void compare();
        logic bias_expected, hold_expected, ready_expected;
        bias_expected  = en && edges >= 2;
        hold_expected  = !(en && edges >= 2 + HOLD_CYCLES);
        ready_expected = en && edges >= 2 + HOLD_CYCLES + READY_CYCLES;
        if (bias_en !== bias_expected)
            fail($sformatf("bias_en %b, expected %b, %0d edges after en", bias_en, bias_expected, edges));
        if (hold !== hold_expected)
            fail($sformatf("hold %b, expected %b, %0d edges after en", hold, hold_expected, edges));
        if (ready !== ready_expected)
            fail($sformatf("ready %b, expected %b, %0d edges after en", ready, ready_expected, edges));
        if (trim_q !== trim_sampled)
            fail($sformatf("trim_q %b, expected %b", trim_q, trim_sampled));
        if (bias_en_n !== ~bias_en || hold_n !== ~hold || trim_qn !== ~trim_q)
            fail($sformatf("complements bias_en_n %b hold_n %b trim_qn %b", bias_en_n, hold_n, trim_qn));
    endfunction

endmodule

module almgyr_ctrl_tb;

    localparam int  HOLD_CYCLES  = 16;
    localparam int  READY_CYCLES = 10;
    localparam real PERIOD       = 40.0;

    logic       clk   = 1'b0;
    logic       en    = 1'b1;
    logic       armed = 1'b0;
    logic [2:0] trim  = 3'b101;

    logic       bias_en, bias_en_n, hold, hold_n, ready;
    logic [2:0] trim_q, trim_qn;
    logic       short_bias_en, short_bias_en_n, short_hold, short_hold_n, short_ready;
    logic [2:0] short_trim_q, short_trim_qn;

    int failures = 0;

    always #(PERIOD / 2) clk = ~clk;

    // Sequencer at the product parameters
    almgyr_ctrl #(.HOLD_CYCLES(HOLD_CYCLES), .READY_CYCLES(READY_CYCLES)) dut (
        .clk, .en, .trim, .bias_en, .bias_en_n, .hold, .hold_n, .trim_q, .trim_qn, .ready);

    sequence_check #(.HOLD_CYCLES(HOLD_CYCLES), .READY_CYCLES(READY_CYCLES)) dut_check (
        .clk, .en, .armed, .trim, .bias_en, .bias_en_n, .hold, .hold_n, .trim_q, .trim_qn, .ready);

    // Second sequencer with short counts, so that the parameters are shown to be used
    almgyr_ctrl #(.HOLD_CYCLES(3), .READY_CYCLES(2)) short_dut (
        .clk, .en, .trim, .bias_en(short_bias_en), .bias_en_n(short_bias_en_n), .hold(short_hold),
        .hold_n(short_hold_n), .trim_q(short_trim_q), .trim_qn(short_trim_qn), .ready(short_ready));

    sequence_check #(.HOLD_CYCLES(3), .READY_CYCLES(2)) short_check (
        .clk, .en, .armed, .trim, .bias_en(short_bias_en), .bias_en_n(short_bias_en_n),
        .hold(short_hold), .hold_n(short_hold_n), .trim_q(short_trim_q), .trim_qn(short_trim_qn),
        .ready(short_ready));

    function automatic void fail(string what);
        failures++;
        $display("FAIL %9.1f ns: %s", $realtime, what);
    endfunction

    // $isunknown of a concatenation reads as unknown in Icarus 13, so reduce the vector instead.
    function automatic bit unknown(logic [15:0] value);
        return ^value === 1'bx;
    endfunction

    function automatic bit power_down();
        return bias_en === 1'b0 && bias_en_n === 1'b1 && hold === 1'b1 && hold_n === 1'b0
            && ready === 1'b0;
    endfunction

    // Step to a point in the low phase, away from the rising edge
    task automatic low_phase();
        @(negedge clk);
        #7;
    endtask

    task automatic edges(int count);
        repeat (count) @(posedge clk);
    endtask

    // Count rising edges until an output reaches its next step, at most limit
    task automatic edges_until(string output_name, input int limit, output int count);
        count = 0;
        while (count < limit && !(output_name == "bias_en" ? bias_en === 1'b1
                                  : output_name == "hold" ? hold === 1'b0 : ready === 1'b1)) begin
            @(posedge clk);
            #1;
            count++;
        end
    endtask

    task automatic power_down_for_two_cycles();
        low_phase();
        en = 1'b0;
        #1;
        if (!power_down()) fail("en low did not power down at once");
        edges(2);
        #1;
    endtask

    task automatic reset_test();
        $display("reset test: vddd up with en high, every register unknown");
        #1;
        if (!(unknown(bias_en) && unknown(hold) && unknown(ready) && unknown(trim_q)))
            fail("registers were known before the first reset");
        edges(3);
        power_down_for_two_cycles();
        if (unknown({bias_en, bias_en_n, hold, hold_n, trim_q, trim_qn, ready}))
            fail($sformatf("unknown output after two cycles of en low: bias_en %b hold %b ready %b trim_q %b",
                           bias_en, hold, ready, trim_q));
        if (!power_down()) fail("not in power-down after two cycles of en low");
        if (trim_q !== trim) fail($sformatf("trim_q %b after reset, trim %b", trim_q, trim));
        if (unknown({short_bias_en, short_hold, short_ready, short_trim_q}))
            fail("short sequencer unknown after reset");
        $display("reset test: outputs known and powered down after two cycles of en low");
        armed = 1'b1;
    endtask

    task automatic wake_up_test();
        int sync_edges, hold_edges, ready_edges;
        low_phase();
        en = 1'b1;
        edges_until("bias_en", 10, sync_edges);
        edges_until("hold", 4 * HOLD_CYCLES, hold_edges);
        edges_until("ready", 4 * READY_CYCLES, ready_edges);
        $display("wake-up: bias_en after %0d edges, hold for %0d cycles, ready %0d cycles after hold",
                 sync_edges, hold_edges, ready_edges);
        if (sync_edges != 2) fail($sformatf("bias_en after %0d edges, expected 2", sync_edges));
        if (hold_edges != HOLD_CYCLES)
            fail($sformatf("hold for %0d cycles, expected %0d", hold_edges, HOLD_CYCLES));
        if (ready_edges != READY_CYCLES)
            fail($sformatf("ready %0d cycles after hold, expected %0d", ready_edges, READY_CYCLES));
        edges(2 * HOLD_CYCLES);
        if (!(bias_en === 1'b1 && hold === 1'b0 && ready === 1'b1))
            fail("sequence did not stay ready");
    endtask

    // Drop en after every number of edges and at two phases of the clock
    task automatic drop_sweep();
        int points = 0;
        for (int count = 0; count <= HOLD_CYCLES + READY_CYCLES + 4; count++)
            for (int phase = 0; phase < 2; phase++) begin
                power_down_for_two_cycles();
                low_phase();
                en = 1'b1;
                edges(count);
                #(phase ? 29.0 : 11.0);
                en = 1'b0;
                #1;
                if (!power_down())
                    fail($sformatf("en dropped %0d edges after rising, outputs not powered down", count));
                edges(2);
                points++;
            end
        $display("en drop: %0d points from the synchroniser to ready, each powered down at once", points);
    endtask

    // Step every trim code, powered down and running
    task automatic trim_test();
        logic [2:0] previous;
        for (int running = 0; running < 2; running++) begin
            if (running) begin
                low_phase();
                en = 1'b1;
                edges(2 + HOLD_CYCLES + READY_CYCLES + 1);
            end else begin
                power_down_for_two_cycles();
            end
            for (int code = 0; code < 8; code++) begin
                low_phase();
                previous = trim_q;
                trim = code[2:0];
                #1;
                if (trim_q !== previous) fail("trim_q changed before the clock edge");
                @(posedge clk);
                #1;
                if (trim_q !== code[2:0] || trim_qn !== ~code[2:0])
                    fail($sformatf("trim %b gave trim_q %b trim_qn %b", code[2:0], trim_q, trim_qn));
            end
        end
        trim = 3'b100;
        $display("trim: eight codes passed through in power-down and while running");
    endtask

    initial begin
        reset_test();
        wake_up_test();
        drop_sweep();
        trim_test();
        power_down_for_two_cycles();
        if (!power_down()) fail("not powered down at the end");

        failures += dut_check.failures + short_check.failures;
        // End normally so the failure count is read as a figure; make logic turns a count above zero into an error.
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
