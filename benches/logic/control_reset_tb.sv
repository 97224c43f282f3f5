// ==============================================================================
// control_reset_tb.sv  Reset test counting unknown control outputs
// ==============================================================================

`timescale 1ns / 1ps

module control_reset_tb;

    localparam real PERIOD         = 10000.0;
    localparam int  RESET_CYCLES   = 5;
    localparam int  RELEASE_CYCLES = 132200;  // past the power-on count

    logic clock = 1'b0;
    logic reset_n = 1'bx;
    logic range_request = 1'bx;
    logic ovl = 1'bx;
    logic under = 1'bx;
    logic range;
    logic settle;

    int unknowns = 0;

    control dut (
        .clock         (clock),
        .reset_n       (reset_n),
        .range_request (range_request),
        .ovl           (ovl),
        .under         (under),
        .range         (range),
        .settle        (settle)
    );

    always #(PERIOD / 2) clock = ~clock;

    task automatic sample;
        if ($isunknown(range)) unknowns++;
        if ($isunknown(settle)) unknowns++;
    endtask

    // The inputs stay unknown through reset, as the analog flags do before the
    // supply settles, so reset alone must set every output.
    initial begin
        #(PERIOD / 4) reset_n = 1'b0;
        #1;
        sample();
        repeat (RESET_CYCLES) begin
            @(posedge clock);
            #1 sample();
        end

        @(negedge clock);
        range_request = 1'b0;
        ovl           = 1'b0;
        under         = 1'b0;
        reset_n       = 1'b1;
        repeat (RELEASE_CYCLES) begin
            @(posedge clock);
            #1 sample();
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
