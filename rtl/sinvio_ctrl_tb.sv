// Self-checking testbench for sinvio_ctrl against a reference model of the enable sequence.
`timescale 1ns / 1ps

module sinvio_ctrl_tb;

    localparam int BEFORE_RISE = 0;
    localparam int AFTER_RISE  = 1;
    localparam int BEFORE_FALL = 2;
    localparam int AFTER_FALL  = 3;
    localparam int MID_HIGH    = 4;
    localparam int MID_LOW     = 5;

    logic EN  = 1'bx;
    logic CLK = 1'b0;
    logic CMP = 1'bx;
    wire  ENA, FC, CLKG, READY;

    sinvio_ctrl dut (.*);

    int failures = 0;
    bit reset_seen = 0;     // EN has been low for 50 ps

    // CLOCK
    real period = 1000.0 / 48.0;

    always #(period / 2.0) CLK = ~CLK;

    // COMPARATOR
    // Each decision settles a different time after CLKG rises, up to the 5 ns the comparator is
    // allowed, and is held until the next rise.
    string pattern = "1";
    int    decisions = 0;
    int    decision_index;

    function automatic real settle_ns(int index);
        case (index % 4)
            0:       return 4.9;
            1:       return 0.6;
            2:       return 2.5;
            default: return 4.0;
        endcase
    endfunction

    always @(posedge CLKG) begin
        decision_index = decisions;
        decisions++;
        #(settle_ns(decision_index));
        if (EN === 1'b1)
            CMP = (pattern[decision_index % pattern.len()] == "1");
    end

    // The latch holds an unknown or stale level until the first decision, and CMP toggles
    // while EN is low
    bit   idle_level = 1'b0;
    logic stale_level = 1'bx;

    always @(posedge EN) CMP = stale_level;

    always @(posedge CLK) if (EN === 1'b0 && reset_seen) begin
        idle_level = ~idle_level;
        CMP = idle_level;
    end

    // REFERENCE MODEL
    // A pulse cut short by EN may or may not be counted by the flops, so the model runs both
    // cases and the device must match one of them over each enable. The model is cleared when
    // EN falls, after the interval has been judged.
    wire gated = CLK & EN;

    int rises;                  // gated rises since EN rose
    bit partial;                // EN rose while CLK was high
    int streak [2];             // consecutive high decisions, per case
    bit ready [2];
    int expected_pulses [2];
    bit consistent [2];
    string mismatch [2];

    function automatic int counted(int case_index);
        return rises - ((case_index == 1 && partial) ? 1 : 0);
    endfunction

    always @(EN) if (EN !== 1'b1) begin
        rises = 0;
        partial = 0;
        for (int i = 0; i < 2; i++) begin
            streak[i] = 0;
            ready[i] = 0;
            expected_pulses[i] = 0;
            consistent[i] = 1;
            mismatch[i] = "";
        end
    end

    always @(posedge EN) partial = (CLK === 1'b1);

    always @(posedge gated) if (EN === 1'b1) begin
        rises++;
        for (int i = 0; i < 2; i++)
            if (counted(i) >= 5) expected_pulses[i]++;
    end

    always @(negedge gated) if (EN === 1'b1)
        for (int i = 0; i < 2; i++)
            if (counted(i) >= 5) begin
                if (CMP === 1'b1) begin
                    streak[i]++;
                    if (streak[i] >= 2) ready[i] = 1;
                end else if (CMP === 1'b0) begin
                    streak[i] = 0;
                end else if (consistent[i]) begin
                    consistent[i] = 0;
                    mismatch[i] = $sformatf("CMP unknown at a decision at %0.3f ns", $realtime);
                end
            end

    // CHECKS
    // Outputs are compared 50 ps after every input event, well clear of the next event.
    logic check_event = 1'b0;

    always @(CLK or EN or CMP) check_event <= #0.05 ~check_event;

    logic [3:0] outputs, expected;

    always @(check_event) begin
        outputs = {ENA, FC, CLKG, READY};
        if (EN === 1'b1) begin
            for (int i = 0; i < 2; i++) begin
                expected = {1'b1, counted(i) < 3, gated && counted(i) >= 5, ready[i]};
                if (outputs !== expected && consistent[i]) begin
                    consistent[i] = 0;
                    mismatch[i] = $sformatf("ENA FC CLKG READY %b, expected %b at %0.3f ns",
                             outputs, expected, $realtime);
                end
            end
        end else if (EN === 1'b0 && outputs !== 4'b0000) begin
            failures++;
            $display("FAIL  outputs %b with EN low at %0.3f ns", outputs, $realtime);
        end
    end

    always @(EN) if (EN === 1'b0) reset_seen <= #0.05 1'b1;

    // No flop may see a clock edge while EN is low
    always @(posedge dut.clock) if (EN === 1'b0) begin
        failures++;
        $display("FAIL  gated clock rose with EN low at %0.3f ns", $realtime);
    end

    always @(ENA or FC or CLKG or READY)
        if (reset_seen && (^{ENA, FC, CLKG, READY}) === 1'bx) begin
            failures++;
            $display("FAIL  unknown output %b%b%b%b at %0.3f ns", ENA, FC, CLKG, READY, $realtime);
        end

    // EVENT TIMES
    realtime enabled_at, fc_at, clkg_at, ready_at;
    int fc_falls, ready_rises, clkg_pulses, decisions_at_ready;

    always @(posedge EN) begin
        enabled_at = $realtime;
        fc_at = 0;
        clkg_at = 0;
        ready_at = 0;
        fc_falls = 0;
        ready_rises = 0;
        clkg_pulses = 0;
        decisions = 0;
    end

    always @(negedge FC) if (EN === 1'b1) begin
        fc_falls++;
        if (fc_falls == 1) fc_at = $realtime - enabled_at;
    end

    always @(posedge CLKG) if (EN === 1'b1) begin
        clkg_pulses++;
        if (clkg_pulses == 1) clkg_at = $realtime - enabled_at;
    end

    always @(posedge READY) if (EN === 1'b1) begin
        ready_rises++;
        ready_at = $realtime - enabled_at;
        decisions_at_ready = clkg_pulses;
    end

    // SCENARIOS
    function automatic string phase_name(int phase);
        case (phase)
            BEFORE_RISE: return "before rise";
            AFTER_RISE:  return "after rise ";
            BEFORE_FALL: return "before fall";
            AFTER_FALL:  return "after fall ";
            MID_HIGH:    return "mid high   ";
            default:     return "mid low    ";
        endcase
    endfunction

    function automatic real phase_offset(int phase);
        case (phase)
            BEFORE_RISE: return period - 0.3;
            AFTER_RISE:  return 0.3;
            BEFORE_FALL: return period / 2.0 - 0.3;
            AFTER_FALL:  return period / 2.0 + 0.3;
            MID_HIGH:    return period / 4.0;
            default:     return 3.0 * period / 4.0;
        endcase
    endfunction

    // Judge one enable interval just before EN falls
    task automatic judge(input string label, input real mhz, input real high_periods,
                         input int ready_after);
        int earlier;
        earlier = failures;

        for (int i = 0; i < 2; i++)
            if (consistent[i] && clkg_pulses != expected_pulses[i]) begin
                consistent[i] = 0;
                mismatch[i] = $sformatf("%0d CLKG pulses, expected %0d", clkg_pulses, expected_pulses[i]);
            end
        if (!consistent[0] && !consistent[1]) begin
            failures++;
            $display("FAIL  %s: %s", label, mismatch[0]);
            if (partial) $display("      without the partial pulse: %s", mismatch[1]);
        end

        if (fc_falls > 1 || ready_rises > 1) begin
            failures++;
            $display("FAIL  %s: FC fell %0d times, READY rose %0d times", label, fc_falls, ready_rises);
        end
        if (high_periods > 3.2 && fc_falls != 1) begin
            failures++;
            $display("FAIL  %s: FC never fell", label);
        end
        if (fc_falls == 1 && (fc_at < 1.5 * period - 0.001 || fc_at > 3.0 * period)) begin
            failures++;
            $display("FAIL  %s: FC lasted %0.2f ns", label, fc_at);
        end
        if (clkg_pulses > 0 && (clkg_at < 3.5 * period - 0.001 || clkg_at - fc_at < 35.0)) begin
            failures++;
            $display("FAIL  %s: CLKG started %0.2f ns after EN, FC fell at %0.2f ns", label,
                     clkg_at, fc_at);
        end
        if (ready_after == 0 && ready_rises != 0) begin
            failures++;
            $display("FAIL  %s: READY rose after decision %0d", label, decisions_at_ready);
        end
        if (ready_after != 0 && (ready_rises != 1 || decisions_at_ready != ready_after)) begin
            failures++;
            if (ready_rises)
                $display("FAIL  %s: READY rose after decision %0d, expected %0d", label,
                         decisions_at_ready, ready_after);
            else
                $display("FAIL  %s: READY never rose, expected after decision %0d", label, ready_after);
        end

        $display("%-5s %2.0f MHz  %-26s FC %6.1f ns  CLKG %6.1f ns  READY %6.1f ns  %s",
                 failures == earlier ? "pass" : "FAIL", mhz, label, fc_at, clkg_at, ready_at,
                 partial ? "partial first pulse" : "");
    endtask

    task automatic run(input real mhz, input int phase, input string cmp_pattern,
                       input real high_periods, input int ready_after);
        string label;
        label = {phase_name(phase), " ", cmp_pattern};

        EN = 1'b0;
        period = 1000.0 / mhz;
        pattern = cmp_pattern;
        repeat (3) @(posedge CLK);
        #(phase_offset(phase)) EN = 1'b1;
        #(high_periods * period) judge(label, mhz, high_periods, ready_after);
        EN = 1'b0;
    endtask

    // Watchdog
    initial begin
        #100us;
        $fatal(1, "testbench did not finish");
    end

    function automatic real clock_mhz(int speed);
        return speed == 0 ? 48.0 : 32.0;
    endfunction

    initial begin
        // RESET TEST
        // Every flop starts unknown and EN is unknown for a while. Once EN is low every output
        // must be known and low.
        #50 EN = 1'b0;
        repeat (4) @(posedge CLK);
        #1;
        if ({ENA, FC, CLKG, READY} !== 4'b0000) begin
            failures++;
            $display("FAIL  reset: outputs %b after EN low", {ENA, FC, CLKG, READY});
        end else
            $display("pass  reset: outputs known and low after EN low");

        // EN PHASE
        for (int speed = 0; speed < 2; speed++)
            for (int phase = BEFORE_RISE; phase <= MID_LOW; phase++)
                run(clock_mhz(speed), phase, "1", 10, 2);

        // CMP PATTERNS
        for (int speed = 0; speed < 2; speed++) begin
            run(clock_mhz(speed), BEFORE_RISE, "0", 14, 0);
            run(clock_mhz(speed), BEFORE_FALL, "0", 14, 0);
            run(clock_mhz(speed), BEFORE_RISE, "101111", 14, 4);
            run(clock_mhz(speed), AFTER_RISE, "110111", 14, 2);
            run(clock_mhz(speed), BEFORE_FALL, "0111", 14, 3);
            run(clock_mhz(speed), MID_LOW, "10", 16, 0);
            run(clock_mhz(speed), BEFORE_FALL, "01", 16, 0);
            run(clock_mhz(speed), AFTER_FALL, "0001100", 16, 5);
            run(clock_mhz(speed), MID_HIGH, "1100", 16, 2);
        end

        // STALE DECISION
        // A high level left from the last enable must not count as a decision
        stale_level = 1'b1;
        for (int speed = 0; speed < 2; speed++) begin
            run(clock_mhz(speed), BEFORE_RISE, "1", 10, 2);
            run(clock_mhz(speed), BEFORE_FALL, "1", 10, 2);
            run(clock_mhz(speed), AFTER_RISE, "01", 12, 0);
        end
        stale_level = 1'bx;

        // EN FALLING MID-SEQUENCE
        for (int speed = 0; speed < 2; speed++) begin
            run(clock_mhz(speed), BEFORE_RISE, "1", 1.2, 0);
            run(clock_mhz(speed), BEFORE_FALL, "1", 3.2, 0);
            run(clock_mhz(speed), AFTER_RISE, "1", 4.6, 0);
            run(clock_mhz(speed), BEFORE_RISE, "1", 5.2, 0);
            run(clock_mhz(speed), MID_LOW, "1", 8.0, 2);
        end

        // SHORT EN LOW
        // EN drops for 1 ns with READY high, and the next enable must start from reset
        run(48.0, BEFORE_RISE, "1", 10, 2);
        @(posedge CLK);
        #3 EN = 1'b1;
        #(10 * period) judge("before short EN low", 48.0, 10, 2);
        EN = 1'b0;
        #1 EN = 1'b1;
        #(10 * period) judge("after short EN low", 48.0, 10, 2);
        EN = 1'b0;
        #50;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
