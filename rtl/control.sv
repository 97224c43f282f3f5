// ==============================================================================
// control.sv  Range synchroniser, settle sequencer and overload timer
// ==============================================================================

`timescale 1ns / 1ps

// Counts are in cycles of the 100 kHz system clock. Both outputs come straight
// from flip-flops, because they drive analog switches and must never glitch.
// The power-on and range counts cover five electrode time constants (85 MOhm
// with 3100 pF, 0.264 s), over which the input pair's gate current recharges
// the electrode after power-up and after a range moves the pair's bias. An
// overload leaves that bias and the electrode's charge as they were, so its
// settle count stays short and the channel records again within milliseconds.
module control #(
    parameter int POWER_ON_COUNT = 132000,  // 1.32 s
    parameter int RANGE_COUNT    = 132000,  // 1.32 s
    parameter int OVERLOAD_COUNT = 100,     // 1 ms
    parameter int SETTLE_COUNT   = 500      // 5 ms
) (
    input  logic clock,
    input  logic reset_n,
    input  logic range_request,
    input  logic ovl,
    input  logic under,
    output logic range,
    output logic settle
);

    function automatic int larger(input int first, input int second);
        return (first > second) ? first : second;
    endfunction

    // 18 bits at the default counts
    localparam int LONGEST = larger(larger(POWER_ON_COUNT, RANGE_COUNT), larger(OVERLOAD_COUNT, SETTLE_COUNT));
    localparam int WIDTH   = $clog2(LONGEST);

    typedef enum logic [2:0] {
        POWER_ON,
        RUN,
        CHANGE,
        HOLD,
        RECOVER
    } state_t;

    // ------------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------------

    logic [1:0] request_stages;
    logic [1:0] ovl_stages;
    logic [1:0] under_stages;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            request_stages <= '0;
            ovl_stages     <= '0;
            under_stages   <= '0;
        end else begin
            request_stages <= {request_stages[0], range_request};
            ovl_stages     <= {ovl_stages[0], ovl};
            under_stages   <= {under_stages[0], under};
        end
    end

    logic request;
    logic overload;

    assign request  = request_stages[1];
    assign overload = ovl_stages[1] | under_stages[1];

    // ------------------------------------------------------------------------------
    // Settle sequencer and overload timer
    // ------------------------------------------------------------------------------

    state_t             state;
    logic [WIDTH - 1:0] count;

    // A pending range change is served on leaving a settle state, so settle
    // stays high across both instead of dropping for one cycle.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state  <= POWER_ON;
            count  <= '0;
            range  <= 1'b0;
            settle <= 1'b1;
        end else begin
            case (state)
                POWER_ON: begin
                    if (count == WIDTH'(POWER_ON_COUNT - 1)) begin
                        count <= '0;
                        if (request != range) begin
                            range <= request;
                            state <= HOLD;
                        end else begin
                            settle <= 1'b0;
                            state  <= RUN;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                RUN: begin
                    if (request != range) begin
                        settle <= 1'b1;
                        count  <= '0;
                        state  <= CHANGE;
                    end else if (!overload) begin
                        count <= '0;
                    end else if (count == WIDTH'(OVERLOAD_COUNT - 1)) begin
                        settle <= 1'b1;
                        count  <= '0;
                        state  <= RECOVER;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // settle leads the range pin by one cycle
                CHANGE: begin
                    range <= request;
                    count <= '0;
                    state <= HOLD;
                end

                HOLD: begin
                    if (request != range) begin
                        range <= request;
                        count <= '0;
                    end else if (count == WIDTH'(RANGE_COUNT - 1)) begin
                        settle <= 1'b0;
                        count  <= '0;
                        state  <= RUN;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // both flags must stay low for the whole count
                RECOVER: begin
                    if (overload) begin
                        count <= '0;
                    end else if (count == WIDTH'(SETTLE_COUNT - 1)) begin
                        count <= '0;
                        if (request != range) begin
                            range <= request;
                            state <= HOLD;
                        end else begin
                            settle <= 1'b0;
                            state  <= RUN;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: begin
                    settle <= 1'b1;
                    count  <= '0;
                    state  <= POWER_ON;
                end
            endcase
        end
    end

endmodule
