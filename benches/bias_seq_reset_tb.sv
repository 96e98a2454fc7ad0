// Reset testbench of bias_seq from unknown state

`timescale 1ns / 1ps

module bias_seq_reset_tb;

    localparam real HALF = 50.0;

    logic       strobe = 1'bx;
    logic       reset_n = 1'bx;
    logic [8:0] select;
    int         unknown = 0;
    int         samples = 0;

    bias_seq dut (.STROBE(strobe), .RST_N(reset_n), .SEL(select));

    // Count the select bits that are X or Z
    task automatic sample(input string what);
        int count = 0;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (select[bit_index] === 1'bx || select[bit_index] === 1'bz)
                count++;
        samples++;
        unknown += count;
        if (count > 0)
            $display("FAIL %0.1f ns: %s: SEL %b has %0d unknown bits", $realtime, what, select, count);
    endtask

    initial begin
        // start with every flop, STROBE and RST_N unknown
        #5.0;
        $display("unknown bits before reset = %0d", $countbits(select, 1'bx, 1'bz));

        // assert reset with STROBE still unknown, then strobe while it is held
        reset_n = 1'b0;
        #10.0;
        sample("reset asserted, STROBE unknown");
        strobe = 1'b0;
        #10.0;
        sample("reset asserted");
        repeat (2) begin
            strobe = 1'b1;
            #(HALF);
            sample("strobe high during reset");
            strobe = 1'b0;
            #(HALF);
            sample("strobe low during reset");
        end

        // release, then the first strobes
        reset_n = 1'b1;
        #(HALF);
        sample("after release");
        repeat (3) begin
            strobe = 1'b1;
            #(HALF);
            sample("after a rising edge");
            strobe = 1'b0;
            #(HALF);
            sample("after a falling edge");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
