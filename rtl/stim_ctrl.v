// Stimulation cycle and N2 calibration for one sustim channel.
module stim_ctrl (
    input CLK,
    input RESET,
    input [2:0] DUTY1,
    input [2:0] DUTY2,
    input [15:0] REST,
    input CMP_OUT,
    output reg EN0,
    output reg POL0,
    output reg EN1,
    output reg POL1,
    output reg CMP_EN,
    output reg CMP_STROBE,
    output reg [5:0] N2
);

    // STEPS
    localparam IDLE = 3'd0;
    localparam PHASE1 = 3'd1;
    localparam GAP = 3'd2;
    localparam PHASE2 = 3'd3;
    localparam MEASURE = 3'd4;
    localparam UPDATE = 3'd5;
    localparam REST_STEP = 3'd6;

    localparam PHASE1_PERIODS = 6'd40;
    localparam GAP_TICKS = 16'd5;
    localparam MEASURE_TICKS = 16'd3;
    localparam N2_START = 6'd32;
    localparam SEARCH_START = 5'd16;

    reg [2:0] state;
    reg [2:0] slot;          // tick within the PWM period
    reg [5:0] period;        // PWM period within a phase
    reg [15:0] count;        // tick within gap, measure or rest
    reg [2:0] duty1;
    reg [2:0] duty2;
    reg [15:0] rest;
    reg [4:0] search_step;

    reg [2:0] state_next;
    reg [2:0] slot_next;
    reg [5:0] period_next;
    reg [15:0] count_next;
    reg [2:0] duty1_next;
    reg [2:0] duty2_next;
    reg [15:0] rest_next;
    reg [5:0] n2_next;
    reg [4:0] search_step_next;
    reg start_cycle;

    // DUTY CLAMPS
    function [2:0] clamp_duty;
        input [2:0] value;
        begin
            if (value == 3'd0)
                clamp_duty = 3'd1;
            else if (value > 3'd4)
                clamp_duty = 3'd4;
            else
                clamp_duty = value;
        end
    endfunction

    // SEARCH STEP
    wire [6:0] n2_up = {1'b0, N2} + {2'b0, search_step};
    wire [6:0] n2_down = {1'b0, N2} - {2'b0, search_step};
    wire [5:0] n2_moved = CMP_OUT ? (n2_up > 7'd63 ? 6'd63 : n2_up[5:0])
                                  : (n2_down[6] || n2_down == 7'd0 ? 6'd1 : n2_down[5:0]);
    wire [4:0] search_halved = search_step > 5'd1 ? search_step >> 1 : 5'd1;

    // NEXT STATE
    always @* begin
        state_next = state;
        slot_next = slot;
        period_next = period;
        count_next = count + 16'd1;
        duty1_next = duty1;
        duty2_next = duty2;
        rest_next = rest;
        n2_next = N2;
        search_step_next = search_step;
        start_cycle = 1'b0;

        case (state)
            IDLE:
                start_cycle = 1'b1;

            PHASE1:
                if (slot != 3'd4) begin
                    slot_next = slot + 3'd1;
                end else begin
                    slot_next = 3'd0;
                    period_next = period + 6'd1;
                    if (period == PHASE1_PERIODS - 6'd1) begin
                        state_next = GAP;
                        count_next = 16'd0;
                    end
                end

            GAP:
                if (count == GAP_TICKS - 16'd1) begin
                    state_next = PHASE2;
                    slot_next = 3'd0;
                    period_next = 6'd0;
                end

            PHASE2:
                if (slot != 3'd4) begin
                    slot_next = slot + 3'd1;
                end else begin
                    slot_next = 3'd0;
                    period_next = period + 6'd1;
                    if (period == N2 - 6'd1) begin
                        state_next = MEASURE;
                        count_next = 16'd0;
                    end
                end

            MEASURE:
                if (count == MEASURE_TICKS - 16'd1)
                    state_next = UPDATE;

            UPDATE: begin
                n2_next = n2_moved;
                search_step_next = search_halved;
                if (rest == 16'd0) begin
                    start_cycle = 1'b1;
                end else begin
                    state_next = REST_STEP;
                    count_next = 16'd0;
                end
            end

            REST_STEP:
                if (count == rest - 16'd1)
                    start_cycle = 1'b1;

            default:
                start_cycle = 1'b1;
        endcase

        // Registers are taken at the edge that starts phase 1, and a new
        // phase-1 duty starts the search again.
        if (start_cycle) begin
            state_next = PHASE1;
            slot_next = 3'd0;
            period_next = 6'd0;
            duty1_next = clamp_duty(DUTY1);
            duty2_next = clamp_duty(DUTY2);
            rest_next = REST;
            if (duty1_next != duty1) begin
                n2_next = N2_START;
                search_step_next = SEARCH_START;
            end
        end
    end

    // REGISTERS
    // The ports are flip-flops decoded from the next state, so no decode
    // glitch can reach the bridge.
    always @(posedge CLK or posedge RESET) begin
        if (RESET) begin
            state <= IDLE;
            slot <= 3'd0;
            period <= 6'd0;
            count <= 16'd0;
            duty1 <= 3'd1;
            duty2 <= 3'd1;
            rest <= 16'd0;
            search_step <= SEARCH_START;
            N2 <= N2_START;
            EN0 <= 1'b1;
            POL0 <= 1'b0;
            EN1 <= 1'b1;
            POL1 <= 1'b0;
            CMP_EN <= 1'b0;
            CMP_STROBE <= 1'b0;
        end else begin
            state <= state_next;
            slot <= slot_next;
            period <= period_next;
            count <= count_next;
            duty1 <= duty1_next;
            duty2 <= duty2_next;
            rest <= rest_next;
            search_step <= search_step_next;
            N2 <= n2_next;
            EN0 <= !(state_next == MEASURE || state_next == UPDATE);
            POL0 <= state_next == PHASE1 && slot_next < duty1_next;
            EN1 <= 1'b1;
            POL1 <= state_next == PHASE2 && slot_next < duty2_next;
            CMP_EN <= state_next == MEASURE || state_next == UPDATE;
            CMP_STROBE <= state_next == UPDATE;
        end
    end

endmodule
