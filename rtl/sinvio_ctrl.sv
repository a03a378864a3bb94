// Enable sequencing, comparator clock and READY for the Sinvio VCO.
module sinvio_ctrl (
    input  logic EN,
    input  logic CLK,
    input  logic CMP,
    output logic ENA,
    output logic FC,
    output logic CLKG,
    output logic READY
);

    logic       clock;
    logic [4:0] stage;      // thermometer count of gated rises
    logic       previous;   // last decision was high

    // CLOCK GATE
    // CLK stops here, ahead of every flop and clock buffer, because a clocked flop draws
    // about 1 uA at 48 MHz even in reset. EN rising while CLK is high gives a short first pulse.
    sky130_fd_sc_hd__and2_1 clock_gate (
        .A(CLK),
        .B(EN),
        .X(clock)
    );

    // ENABLE
    sky130_fd_sc_hd__buf_2 enable_buffer (
        .A(EN),
        .X(ENA)
    );

    // STAGE COUNT
    // Only stage[0] can see the short first pulse, and it may or may not count it. FC ends on the
    // third gated rise rather than the second, so it lasts 1.5 periods or more when the pulse counts.
    always_ff @(posedge clock or negedge EN)
        if (!EN) stage <= '0;
        else     stage <= {stage[3:0], 1'b1};

    assign FC = EN & ~stage[2];

    // COMPARATOR CLOCK
    // The gate latch opens in the low phase after the fourth rise, so CLKG starts on the fifth.
    sky130_fd_sc_hd__dlclkp_1 comparator_gate (
        .CLK(clock),
        .GATE(stage[3]),
        .GCLK(CLKG)
    );

    // DECISIONS
    // CMP is sampled on the falling edge that ends each CLKG high phase. The decision is valid
    // 5 ns after CLKG rises and the comparator latch holds it while CLKG is low, which leaves
    // half a period less 5 ns of setup and no race with the next evaluation.
    always_ff @(negedge clock or negedge EN)
        if (!EN) begin
            previous <= 1'b0;
            READY    <= 1'b0;
        end else if (stage[4]) begin
            previous <= CMP;
            if (previous && CMP) READY <= 1'b1;
        end

endmodule
