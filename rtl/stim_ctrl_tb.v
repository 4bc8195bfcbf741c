// Icarus testbench for stim_ctrl, judged from its output waveforms.
`timescale 1ns / 1ps

module stim_ctrl_tb;

    reg CLK = 1'b0;
    reg RESET = 1'b1;
    reg [2:0] DUTY1 = 3'd1;
    reg [2:0] DUTY2 = 3'd1;
    reg [15:0] REST = 16'd20;
    reg CMP_OUT = 1'b0;
    wire EN0, POL0, EN1, POL1, CMP_EN, CMP_STROBE;
    wire [5:0] N2;

    stim_ctrl dut (
        .CLK(CLK), .RESET(RESET), .DUTY1(DUTY1), .DUTY2(DUTY2), .REST(REST),
        .CMP_OUT(CMP_OUT), .EN0(EN0), .POL0(POL0), .EN1(EN1), .POL1(POL1),
        .CMP_EN(CMP_EN), .CMP_STROBE(CMP_STROBE), .N2(N2)
    );

    // Rising edges at 500 ns past each microsecond, ticks sampled on the falling edge.
    always #500 CLK = !CLK;

    // TICK CODES
    localparam HIGH0 = 3'd0;     // E0 to VDDH, E1 to VSS
    localparam LOW = 3'd1;       // both to VSS
    localparam HIGH1 = 3'd2;     // E1 to VDDH, E0 to VSS
    localparam MEASURED = 3'd3;  // E0 floating, comparator enabled
    localparam STROBED = 3'd4;   // as MEASURED with the strobe high
    localparam WRONG = 3'd5;

    function [2:0] classify;
        input en0, pol0, en1, pol1, enable, strobe;
        begin
            case ({en0, pol0, en1, pol1, enable, strobe})
                6'b111000: classify = HIGH0;
                6'b101000: classify = LOW;
                6'b101100: classify = HIGH1;
                6'b001010: classify = MEASURED;
                6'b001011: classify = STROBED;
                default: classify = WRONG;
            endcase
        end
    endfunction

    // COMPARATOR
    // The answer for each strobe comes from a list, 200 ns after the strobe
    // rises, so that an input-to-output path would show between edges.
    reg answers [0:255];
    integer strobes = 0;

    always @(posedge CMP_STROBE) begin
        #200 CMP_OUT = answers[strobes];
        strobes = strobes + 1;
    end

    always @(negedge CMP_STROBE)
        #200 CMP_OUT = 1'b0;

    // CYCLE PARSER
    localparam NONE = 0, IN_PHASE1 = 1, IN_PHASE2 = 2, IN_MEASURE = 3, IN_UPDATE = 4, IN_REST = 5;
    localparam MAXIMUM_CYCLES = 64;

    integer tick = 0;
    integer stage = NONE;
    reg [2:0] previous = LOW;
    integer start_tick, second_rise, last_rise, phase2_start, measure_start, update_start, update_end;
    integer pulses1, pulses2, width, width1_low, width1_high, width2_low, width2_high;
    integer spacing_low, spacing_high, order_errors, wrong_ticks;
    integer cycles = 0;

    integer phase1_ticks [0:MAXIMUM_CYCLES-1];
    integer gap_ticks [0:MAXIMUM_CYCLES-1];
    integer phase2_ticks [0:MAXIMUM_CYCLES-1];
    integer measure_ticks [0:MAXIMUM_CYCLES-1];
    integer update_ticks [0:MAXIMUM_CYCLES-1];
    integer rest_ticks [0:MAXIMUM_CYCLES-1];
    integer n2_after [0:MAXIMUM_CYCLES-1];
    integer phase1_pulses [0:MAXIMUM_CYCLES-1];
    integer phase2_pulses [0:MAXIMUM_CYCLES-1];
    integer duty1_low [0:MAXIMUM_CYCLES-1];
    integer duty1_high [0:MAXIMUM_CYCLES-1];
    integer duty2_low [0:MAXIMUM_CYCLES-1];
    integer duty2_high [0:MAXIMUM_CYCLES-1];
    integer period_low [0:MAXIMUM_CYCLES-1];
    integer period_high [0:MAXIMUM_CYCLES-1];
    integer errors [0:MAXIMUM_CYCLES-1];
    integer n2_sample;

    task clear_parser;
        begin
            stage = NONE;
            previous = LOW;
            cycles = 0;
            width = 0;
            wrong_ticks = 0;
        end
    endtask

    task spacing;
        input integer value;
        begin
            if (value < spacing_low) spacing_low = value;
            if (value > spacing_high) spacing_high = value;
        end
    endtask

    // A cycle is stored when the next one starts, since its rest ends there.
    task store_cycle;
        input integer next_start;
        begin
            if (cycles < MAXIMUM_CYCLES) begin
                phase1_ticks[cycles] = last_rise + (second_rise - start_tick) - start_tick;
                gap_ticks[cycles] = phase2_start - start_tick - phase1_ticks[cycles];
                phase2_ticks[cycles] = measure_start - phase2_start;
                measure_ticks[cycles] = update_start - measure_start;
                update_ticks[cycles] = update_end - update_start;
                rest_ticks[cycles] = next_start - update_end;
                n2_after[cycles] = n2_sample;
                phase1_pulses[cycles] = pulses1;
                phase2_pulses[cycles] = pulses2;
                duty1_low[cycles] = width1_low;
                duty1_high[cycles] = width1_high;
                duty2_low[cycles] = width2_low;
                duty2_high[cycles] = width2_high;
                period_low[cycles] = spacing_low;
                period_high[cycles] = spacing_high;
                errors[cycles] = order_errors;
            end
            cycles = cycles + 1;
        end
    endtask

    task start_cycle;
        begin
            start_tick = tick;
            second_rise = -1;
            last_rise = tick;
            pulses1 = 1;
            pulses2 = 0;
            width1_low = 99;
            width1_high = 0;
            width2_low = 99;
            width2_high = 0;
            spacing_low = 99;
            spacing_high = 0;
            order_errors = 0;
            phase2_start = tick;
            measure_start = tick;
            update_start = tick;
            update_end = tick;
            stage = IN_PHASE1;
        end
    endtask

    reg [2:0] code;

    always @(negedge CLK) begin
        tick = tick + 1;
        code = classify(EN0, POL0, EN1, POL1, CMP_EN, CMP_STROBE);
        if (RESET) begin
            stage = NONE;
            previous = LOW;
            width = 0;
        end else begin
            if (code == WRONG)
                wrong_ticks = wrong_ticks + 1;

            // PULSE WIDTHS
            if (code == previous && (code == HIGH0 || code == HIGH1)) begin
                width = width + 1;
            end else begin
                if (previous == HIGH0) begin
                    if (width < width1_low) width1_low = width;
                    if (width > width1_high) width1_high = width;
                end
                if (previous == HIGH1) begin
                    if (width < width2_low) width2_low = width;
                    if (width > width2_high) width2_high = width;
                end
                width = 1;
            end

            // STEP EDGES
            if (previous == STROBED && code != STROBED) begin
                update_end = tick;
                n2_sample = N2;
                stage = IN_REST;
            end
            if (code == HIGH0 && previous != HIGH0) begin
                if (stage == NONE || stage == IN_REST) begin
                    if (stage == IN_REST)
                        store_cycle(tick);
                    start_cycle;
                end else if (stage == IN_PHASE1) begin
                    if (second_rise < 0)
                        second_rise = tick;
                    spacing(tick - last_rise);
                    last_rise = tick;
                    pulses1 = pulses1 + 1;
                end else begin
                    order_errors = order_errors + 1;
                end
            end
            if (code == HIGH1 && previous != HIGH1) begin
                if (stage == IN_PHASE1) begin
                    phase2_start = tick;
                    pulses2 = 1;
                    stage = IN_PHASE2;
                end else if (stage == IN_PHASE2) begin
                    pulses2 = pulses2 + 1;
                end else begin
                    order_errors = order_errors + 1;
                end
            end
            if (code == MEASURED && previous != MEASURED) begin
                if (stage == IN_PHASE2) begin
                    measure_start = tick;
                    stage = IN_MEASURE;
                end else begin
                    order_errors = order_errors + 1;
                end
            end
            if (code == STROBED && previous != STROBED) begin
                if (stage == IN_MEASURE) begin
                    update_start = tick;
                    stage = IN_UPDATE;
                end else begin
                    order_errors = order_errors + 1;
                end
            end
            previous = code;
        end
    end

    // REGISTERED OUTPUTS
    // Inputs move only between clock edges, so an output that moves there
    // has a path from an input.
    integer off_edge = 0;

    always @(EN0 or POL0 or EN1 or POL1 or CMP_EN or CMP_STROBE or N2)
        if ($time % 1000 != 500 && !RESET)
            off_edge = off_edge + 1;

    // CASE SUPPORT
    integer passed = 0;
    integer failed = 0;
    integer index;
    integer ok;
    reg [8*200-1:0] detail;

    task report;
        input [8*40-1:0] name;
        input pass;
        begin
            if (pass) begin
                passed = passed + 1;
                $display("PASS %0s", name);
            end else begin
                failed = failed + 1;
                $display("FAIL %0s: %0s", name, detail);
            end
        end
    endtask

    // begin_case holds RESET for three ticks and releases it between edges.
    task begin_case;
        input [2:0] duty1;
        input [2:0] duty2;
        input [15:0] rest;
        input [1:0] mode;  // 0 always 0, 1 always 1, 2 alternating from 1
        begin
            @(negedge CLK);
            #100 RESET = 1'b1;
            DUTY1 = duty1;
            DUTY2 = duty2;
            REST = rest;
            CMP_OUT = 1'b0;
            strobes = 0;
            for (index = 0; index < 256; index = index + 1)
                answers[index] = mode == 2'd2 ? !index[0] : mode[0];
            repeat (3) @(negedge CLK);
            #200 RESET = 1'b0;
            clear_parser;
        end
    endtask

    // run_cycles waits until COUNT cycles are stored, or flags a time-out. The
    // longest cycle is 524 ticks and a rest.
    integer waited;
    reg timed_out;

    task run_cycles;
        input integer count;
        begin
            waited = 0;
            timed_out = 1'b0;
            while (cycles < count && !timed_out) begin
                @(negedge CLK);
                waited = waited + 1;
                if (waited > count * (600 + REST) + 1000)
                    timed_out = 1'b1;
            end
            #1;
        end
    endtask

    // check_lengths compares every step of CYCLE with the table.
    task check_lengths;
        input integer cycle;
        input integer periods2;
        input integer rest;
        begin
            if (phase1_ticks[cycle] != 200 || gap_ticks[cycle] != 5 || phase2_ticks[cycle] != 5 * periods2
                    || measure_ticks[cycle] != 3 || update_ticks[cycle] != 1 || rest_ticks[cycle] != rest
                    || phase1_pulses[cycle] != 40 || phase2_pulses[cycle] != periods2
                    || period_low[cycle] != 5 || period_high[cycle] != 5 || errors[cycle] != 0) begin
                ok = 0;
                $sformat(detail, "cycle %0d phase1 %0d gap %0d phase2 %0d measure %0d update %0d rest %0d pulses %0d/%0d period %0d-%0d order %0d",
                    cycle + 1, phase1_ticks[cycle], gap_ticks[cycle], phase2_ticks[cycle], measure_ticks[cycle],
                    update_ticks[cycle], rest_ticks[cycle], phase1_pulses[cycle], phase2_pulses[cycle],
                    period_low[cycle], period_high[cycle], errors[cycle]);
            end
        end
    endtask

    task check_duties;
        input integer cycle;
        input integer duty1;
        input integer duty2;
        begin
            if (duty1_low[cycle] != duty1 || duty1_high[cycle] != duty1
                    || duty2_low[cycle] != duty2 || duty2_high[cycle] != duty2) begin
                ok = 0;
                $sformat(detail, "cycle %0d duty 1 %0d-%0d, want %0d, duty 2 %0d-%0d, want %0d", cycle + 1,
                    duty1_low[cycle], duty1_high[cycle], duty1, duty2_low[cycle], duty2_high[cycle], duty2);
            end
        end
    endtask

    task check_n2;
        input integer cycle;
        input integer want;
        begin
            if (n2_after[cycle] != want) begin
                ok = 0;
                $sformat(detail, "cycle %0d N2 %0d, want %0d", cycle + 1, n2_after[cycle], want);
            end
        end
    endtask

    task check_run;
        input integer count;
        begin
            if (timed_out) begin
                ok = 0;
                $sformat(detail, "time-out after %0d cycles of %0d", cycles, count);
            end else if (wrong_ticks != 0) begin
                ok = 0;
                $sformat(detail, "%0d ticks with an output pattern of no step", wrong_ticks);
            end
        end
    endtask

    // duty_case runs two cycles at the given register values and checks the
    // pulse widths that the clamp must give.
    task duty_case;
        input [8*40-1:0] name;
        input [2:0] duty1;
        input [2:0] duty2;
        input integer want1;
        input integer want2;
        begin
            begin_case(duty1, duty2, 20, 1);
            run_cycles(2);
            ok = 1;
            check_run(2);
            if (ok) begin
                check_duties(0, want1, want2);
                check_duties(1, want1, want2);
                check_lengths(0, 32, 20);
                check_lengths(1, 48, 20);
            end
            report(name, ok);
        end
    endtask

    // sequence_case checks N2 after each update against a list.
    integer wanted [0:15];

    task sequence_case;
        input [8*40-1:0] name;
        input [1:0] mode;
        input integer count;
        begin
            begin_case(1, 1, 20, mode);
            run_cycles(count);
            ok = 1;
            check_run(count);
            for (index = 0; index < count && ok; index = index + 1) begin
                check_n2(index, wanted[index]);
                check_lengths(index, index == 0 ? 32 : wanted[index - 1], 20);
            end
            report(name, ok);
        end
    endtask

    // SCRIPT MODE
    // +script=1,0,... +cycles=N [+duty1=D] [+duty2=D] [+rest=R] prints one
    // line per cycle for the comparison with the d_cosim model.
    reg [8*1024-1:0] script;
    integer script_length, script_cycles, script_duty1, script_duty2, script_rest;
    integer byte_index, script_errors;
    reg [7:0] character;
    reg expect_digit;

    task parse_script;
        begin
            script_length = 0;
            script_errors = 0;
            expect_digit = 1'b1;
            for (byte_index = 1023; byte_index >= 0; byte_index = byte_index - 1) begin
                character = script[byte_index * 8 +: 8];
                if (character == 8'd0) begin
                    if (script_length != 0 || !expect_digit)
                        script_errors = script_errors + 1;
                end else if (expect_digit && (character == "0" || character == "1")) begin
                    if (script_length < 256)
                        answers[script_length] = character == "1";
                    script_length = script_length + 1;
                    expect_digit = 1'b0;
                end else if (!expect_digit && character == ",") begin
                    expect_digit = 1'b1;
                end else begin
                    script_errors = script_errors + 1;
                end
            end
            if (expect_digit)
                script_errors = script_errors + 1;
        end
    endtask

    task run_script;
        begin
            script = 0;
            script_duty1 = 1;
            script_duty2 = 1;
            script_rest = 20;
            if (!$value$plusargs("script=%s", script) || !$value$plusargs("cycles=%d", script_cycles)) begin
                $display("error: script mode needs +script and +cycles");
                $finish(0);
            end
            if ($value$plusargs("duty1=%d", script_duty1)) ;
            if ($value$plusargs("duty2=%d", script_duty2)) ;
            if ($value$plusargs("rest=%d", script_rest)) ;
            parse_script;
            if (script_errors != 0 || script_length < script_cycles || script_cycles < 1
                    || script_cycles > MAXIMUM_CYCLES || script_length > 256) begin
                $display("error: script of %0d answers for %0d cycles, %0d bad characters",
                    script_length, script_cycles, script_errors);
                $finish(0);
            end

            @(negedge CLK);
            DUTY1 = script_duty1;
            DUTY2 = script_duty2;
            REST = script_rest;
            #200 RESET = 1'b0;
            clear_parser;
            run_cycles(script_cycles);
            ok = 1;
            check_run(script_cycles);
            if (!ok) begin
                $display("error: %0s", detail);
                $finish(0);
            end
            for (index = 0; index < script_cycles; index = index + 1)
                $display("cycle %0d n2 %0d phase1 %0d gap %0d phase2 %0d measure %0d update %0d rest %0d duty1 %0d duty2 %0d",
                    index + 1, n2_after[index], phase1_ticks[index], gap_ticks[index], phase2_ticks[index],
                    measure_ticks[index], update_ticks[index], rest_ticks[index], duty1_high[index], duty2_high[index]);
            $finish(0);
        end
    endtask

    // CASES
    initial begin
        detail = "";
        if ($test$plusargs("script"))
            run_script;

        // CYCLE TIMING
        begin_case(1, 1, 20, 0);
        run_cycles(1);
        ok = 1;
        check_run(1);
        if (ok) check_lengths(0, 32, 20);
        report("cycle_timing", ok);

        begin_case(1, 1, 0, 1);
        run_cycles(3);
        ok = 1;
        check_run(3);
        for (index = 0; index < 3 && ok; index = index + 1)
            check_lengths(index, index == 0 ? 32 : (index == 1 ? 48 : 56), 0);
        report("no_rest", ok);

        begin_case(1, 1, 1, 1);
        run_cycles(2);
        ok = 1;
        check_run(2);
        if (ok) begin
            check_lengths(0, 32, 1);
            check_lengths(1, 48, 1);
        end
        report("rest_one_tick", ok);

        begin_case(1, 1, 1000, 0);
        run_cycles(2);
        ok = 1;
        check_run(2);
        if (ok) begin
            check_lengths(0, 32, 1000);
            check_lengths(1, 16, 1000);
        end
        report("rest_1000_ticks", ok);

        // DUTIES
        duty_case("duty1_1", 1, 1, 1, 1);
        duty_case("duty1_2", 2, 1, 2, 1);
        duty_case("duty1_3", 3, 1, 3, 1);
        duty_case("duty1_4", 4, 1, 4, 1);
        duty_case("duty2_4", 1, 4, 1, 4);
        duty_case("clamp_duty1_0", 0, 1, 1, 1);
        duty_case("clamp_duty1_5", 5, 1, 4, 1);
        duty_case("clamp_duty1_6", 6, 1, 4, 1);
        duty_case("clamp_duty1_7", 7, 1, 4, 1);
        duty_case("clamp_duty2_0", 1, 0, 1, 1);
        duty_case("clamp_duty2_5", 1, 5, 1, 4);
        duty_case("clamp_duty2_7", 1, 7, 1, 4);

        // SEARCH
        wanted[0] = 48; wanted[1] = 56; wanted[2] = 60; wanted[3] = 62; wanted[4] = 63; wanted[5] = 63;
        sequence_case("comparator_always_1", 1, 6);

        wanted[0] = 16; wanted[1] = 8; wanted[2] = 4; wanted[3] = 2; wanted[4] = 1; wanted[5] = 1;
        sequence_case("comparator_always_0", 0, 6);

        wanted[0] = 48; wanted[1] = 40; wanted[2] = 44; wanted[3] = 42; wanted[4] = 43; wanted[5] = 42;
        wanted[6] = 43; wanted[7] = 42;
        sequence_case("comparator_alternating", 2, 8);

        // Held at each limit for four more cycles.
        wanted[0] = 48; wanted[1] = 56; wanted[2] = 60; wanted[3] = 62; wanted[4] = 63; wanted[5] = 63;
        wanted[6] = 63; wanted[7] = 63; wanted[8] = 63;
        sequence_case("upper_limit_held", 1, 9);

        wanted[0] = 16; wanted[1] = 8; wanted[2] = 4; wanted[3] = 2; wanted[4] = 1; wanted[5] = 1;
        wanted[6] = 1; wanted[7] = 1; wanted[8] = 1;
        sequence_case("lower_limit_held", 0, 9);

        // RESET IN PHASE 2
        // Two cycles take N2 to 56, then RESET rises between edges while E1
        // is high. The outputs must go idle at once, and the first edge after
        // the release must start phase 1 with N2 at 32 and a step of 16.
        begin_case(1, 1, 20, 1);
        run_cycles(2);
        wait (POL1 == 1'b1);
        #300 RESET = 1'b1;
        #1 ok = {EN0, POL0, EN1, POL1, CMP_EN, CMP_STROBE} == 6'b101000 && N2 == 6'd32;
        if (!ok)
            $sformat(detail, "outputs %b%b%b%b%b%b N2 %0d while RESET is high",
                EN0, POL0, EN1, POL1, CMP_EN, CMP_STROBE, N2);
        repeat (2) @(negedge CLK);
        #200 RESET = 1'b0;
        clear_parser;
        run_cycles(2);
        if (ok)
            check_run(2);
        if (ok) begin
            check_lengths(0, 32, 20);
            check_n2(0, 48);
            check_n2(1, 56);
        end
        report("reset_in_phase2", ok);

        // The first tick sampled after the release must already be phase 1.
        begin_case(1, 1, 20, 1);
        @(negedge CLK);
        ok = {EN0, POL0, EN1, POL1, CMP_EN, CMP_STROBE} == 6'b111000;
        if (!ok)
            $sformat(detail, "outputs %b%b%b%b%b%b one tick after the release",
                EN0, POL0, EN1, POL1, CMP_EN, CMP_STROBE);
        report("first_edge_starts_phase1", ok);

        // DUTY CHANGE
        // DUTY1 moves in phase 1 of the fourth cycle, which keeps its width and
        // search; the fifth restarts at 32, and a rewrite of the same value or
        // a new DUTY2 does not restart it again.
        begin_case(1, 1, 20, 1);
        run_cycles(3);
        repeat (20) @(negedge CLK);
        #100 DUTY1 = 3'd2;
        run_cycles(5);
        #100 DUTY1 = 3'd2;
        DUTY2 = 3'd2;
        run_cycles(7);
        ok = 1;
        check_run(7);
        if (ok) begin
            check_duties(3, 1, 1);
            check_lengths(3, 60, 20);
            check_n2(3, 62);
            check_duties(4, 2, 1);
            check_lengths(4, 32, 20);
            check_n2(4, 48);
            check_duties(6, 2, 2);
            check_lengths(6, 56, 20);
            check_n2(6, 60);
        end
        report("duty1_change_restarts", ok);

        begin_case(4, 1, 20, 0);
        run_cycles(2);
        #100 DUTY1 = 3'd5;
        run_cycles(4);
        ok = 1;
        check_run(4);
        if (ok) begin
            check_lengths(3, 4, 20);
            check_n2(3, 2);
        end
        report("clamped_duty1_same", ok);

        // Every output moved only at a rising edge over all cases above.
        detail = "";
        ok = off_edge == 0;
        if (!ok)
            $sformat(detail, "%0d output changes between clock edges", off_edge);
        report("registered_outputs", ok);

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
