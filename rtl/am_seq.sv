// am_seq: rotation sequencer
`timescale 1ns / 1ps

module am_seq (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic        HOLD,
    input  logic [3:0]  EN,
    output logic [15:0] SEL,
    output logic [3:0]  PARK,
    output logic [3:0]  PRE
);

    // synchronise the static pins
    logic       pd_meta, pd_sync;
    logic       hold_meta, hold_sync;
    logic [3:0] en_meta, en_sync;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            pd_meta   <= 1'b1;
            pd_sync   <= 1'b1;
            hold_meta <= 1'b0;
            hold_sync <= 1'b0;
            en_meta   <= 4'b0000;
            en_sync   <= 4'b0000;
        end else begin
            pd_meta   <= PD;
            pd_sync   <= pd_meta;
            hold_meta <= HOLD;
            hold_sync <= hold_meta;
            en_meta   <= EN;
            en_sync   <= en_meta;
        end
    end

    // plan the next state on the falling edge
    // The plan is made half a clock early so that PRE can lead exactly the groups that unpark.
    logic [1:0] state, state_plan;
    logic [3:0] park_plan;
    logic [3:0] pre_plan;
    logic [1:0] state_next;
    logic [3:0] park_next;

    always_comb begin
        state_next = (pd_sync || hold_sync) ? state : state + 2'd1;
        for (int g = 0; g < 4; g++) begin
            park_next[g] = pd_sync || !en_sync[2'(g + state_next)];
        end
    end

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state_plan <= 2'd0;
            park_plan  <= 4'b1111;
            pre_plan   <= 4'b0000;
        end else begin
            state_plan <= state_next;
            park_plan  <= park_next;
            pre_plan   <= PARK & ~park_next;
        end
    end

    // apply the plan on the rising edge
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= 2'd0;
            PARK  <= 4'b1111;
            SEL   <= 16'h0000;
        end else begin
            state <= state_plan;
            PARK  <= park_plan;
            for (int g = 0; g < 4; g++) begin
                for (int j = 0; j < 4; j++) begin
                    SEL[4*g + j] <= (2'(j) == 2'(g + state_plan)) && !park_plan[g];
                end
            end
        end
    end

    // end pre-charge with the rising edge that unparks
    // Both inputs are flops on opposite edges, so the AND never glitches.
    assign PRE = pre_plan & PARK;

endmodule
