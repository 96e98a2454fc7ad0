// Sequence testbench of bias_seq

`timescale 1ns / 1ps

module bias_seq_tb;

    localparam real HALF = 50.0;
    localparam int STEPS = 9;

    logic       strobe = 1'b0;
    logic       reset_n;
    logic [8:0] select;
    int         checks = 0;
    int         failures = 0;
    int         overlaps = 0;
    int         step = -1;
    bit         watching = 1'b0;

    bias_seq dut (.STROBE(strobe), .RST_N(reset_n), .SEL(select));

    // Count every moment at which two selects are high, within a time step too
    always @(select)
        if (watching && $countones(select) > 1) begin
            overlaps++;
            failures++;
            $display("FAIL %0.1f ns: selects %b high together", $realtime, select);
        end

    task automatic expect_select(input logic [8:0] wanted, input string what);
        checks++;
        if (select !== wanted) begin
            failures++;
            $display("FAIL %0.1f ns: %s: SEL %b, expected %b", $realtime, what, select, wanted);
        end
    endtask

    function automatic logic [8:0] one_hot(input int index);
        return index < 0 ? 9'b0 : 9'b1 << index;
    endfunction

    // One strobe: the old select must be gone while STROBE is high, the new one up after it falls
    task automatic strobe_once();
        step = step < 0 || step == STEPS - 1 ? 0 : step + 1;
        strobe = 1'b1;
        #(HALF - 5.0);
        expect_select(9'b0, $sformatf("break after the rising edge toward step %0d", step));
        #5.0;
        strobe = 1'b0;
        #(HALF - 5.0);
        expect_select(one_hot(step), $sformatf("step %0d", step));
        #5.0;
    endtask

    task automatic pulse_reset(input bit strobe_high);
        strobe = strobe_high;
        #10.0;
        reset_n = 1'b0;
        #10.0;
        expect_select(9'b0, $sformatf("reset asserted with STROBE %b", strobe_high));
        reset_n = 1'b1;
        #10.0;
        expect_select(9'b0, "NONE after reset");
        strobe = 1'b0;
        #(HALF);
        step = -1;
    endtask

    initial begin
        // reset state
        #1.0;
        reset_n = 1'b0;
        #19.0;
        expect_select(9'b0, "reset state");
        watching = 1'b1;
        reset_n = 1'b1;
        #20.0;
        expect_select(9'b0, "NONE after release");

        // three laps with their wraps
        repeat (3 * STEPS) strobe_once();
        strobe_once();
        if (step != 0) begin
            failures++;
            $display("FAIL: the model's step is %0d after the wrap", step);
        end

        // reset in the middle of a lap, STROBE low
        repeat (3) strobe_once();
        pulse_reset(1'b0);
        repeat (STEPS + 1) strobe_once();

        // reset between the two edges of a strobe
        repeat (5) strobe_once();
        strobe = 1'b1;
        #(HALF - 5.0);
        reset_n = 1'b0;
        #5.0;
        expect_select(9'b0, "reset asserted between the edges");
        strobe = 1'b0;
        #20.0;
        expect_select(9'b0, "reset held over the falling edge");
        reset_n = 1'b1;
        #(HALF);
        step = -1;
        repeat (STEPS + 1) strobe_once();

        $display("checks = %0d", checks);
        $display("overlaps = %0d", overlaps);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
