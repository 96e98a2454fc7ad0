// Test sequencer of the bias generator

module bias_seq (
    input  logic       STROBE,
    input  logic       RST_N,
    output logic [8:0] SEL
);

    logic [8:0] lead;
    logic [8:0] follow;

    // Step from NONE to OUT0, then OUT1 ... OUT7, GATE and back to OUT0.
    // A state that is not one-hot drains out at GATE within nine strobes.
    always_ff @(posedge STROBE or negedge RST_N)
        if (!RST_N)
            lead <= '0;
        else if (lead == '0 || lead[8])
            lead <= 9'b1;
        else
            lead <= lead << 1;

    // copy on the falling edge
    always_ff @(negedge STROBE or negedge RST_N)
        if (!RST_N)
            follow <= '0;
        else
            follow <= lead;

    // Break before make. The rising edge changes only lead, which drops the old
    // select while follow still holds the new one off, and the falling edge changes
    // only follow, which raises the new select. Each AND sees one input move at a
    // time, so no select glitches and no two are high together.
    assign SEL = lead & follow;

endmodule
