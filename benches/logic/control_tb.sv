// ==============================================================================
// control_tb.sv  Self-checking testbench of the control sequences
// ==============================================================================

`timescale 1ns / 1ps

module control_tb;

    localparam int    POWER_ON_COUNT = 132000;
    localparam int    RANGE_COUNT    = 132000;
    localparam int    OVERLOAD_COUNT = 100;
    localparam int    SETTLE_COUNT   = 500;
    localparam real   PERIOD         = 10000.0;
    localparam int    SYNC_DELAY     = 2;

    logic clock = 1'b0;
    logic reset_n = 1'b0;
    logic range_request = 1'b0;
    logic ovl = 1'b0;
    logic under = 1'b0;
    logic range;
    logic settle;

    int checks = 0;
    int failures = 0;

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

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    task automatic expect_value(input string name, input int got, input int low, input int high);
        checks++;
        if (got < low || got > high) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d to %0d at %0t", name, got, low, high, $time);
        end
    endtask

    // Inputs move on the falling edge, one cycle a step.
    task automatic step(input int cycles);
        repeat (cycles) @(negedge clock);
    endtask

    // Cycles until settle reaches a level, or limit + 1 if it never does.
    task automatic cycles_until_settle(input logic level, input int limit, output int cycles);
        cycles = 0;
        while (settle !== level && cycles <= limit) begin
            step(1);
            cycles++;
        end
    endtask

    // Settle must rise before every change of the range pin.
    logic last_range = 1'b0;
    logic last_settle = 1'b1;

    always @(posedge clock) begin
        if (reset_n && range !== last_range) begin
            checks++;
            if (last_settle !== 1'b1 || settle !== 1'b1) begin
                failures++;
                $display("FAIL range changed with settle low at %0t", $time);
            end
        end
        last_range  <= range;
        last_settle <= settle;
    end

    // ------------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------------

    int cycles;

    initial begin
        // reset and power-on
        step(3);
        expect_value("settle in reset", settle, 1, 1);
        expect_value("range in reset", range, 0, 0);
        reset_n = 1'b1;
        cycles_until_settle(1'b0, POWER_ON_COUNT + 10, cycles);
        expect_value("power-on cycles", cycles, POWER_ON_COUNT, POWER_ON_COUNT);
        expect_value("range after power-on", range, 0, 0);
        step(50);

        // range change to the field-potential band
        range_request = 1'b1;
        cycles_until_settle(1'b1, 10, cycles);
        expect_value("range change lead", cycles, SYNC_DELAY + 1, SYNC_DELAY + 1);
        expect_value("range before change", range, 0, 0);
        step(1);
        expect_value("range after change", range, 1, 1);
        cycles_until_settle(1'b0, RANGE_COUNT + 10, cycles);
        expect_value("range settle cycles", cycles, RANGE_COUNT, RANGE_COUNT);
        step(50);

        // range change back to full band
        range_request = 1'b0;
        cycles_until_settle(1'b1, 10, cycles);
        expect_value("return lead", cycles, SYNC_DELAY + 1, SYNC_DELAY + 1);
        step(1);
        expect_value("range after return", range, 0, 0);
        cycles_until_settle(1'b0, RANGE_COUNT + 10, cycles);
        expect_value("return settle cycles", cycles, RANGE_COUNT, RANGE_COUNT);
        step(50);

        // ovl held past the overload count
        ovl = 1'b1;
        cycles_until_settle(1'b1, OVERLOAD_COUNT + 10, cycles);
        expect_value("ovl rise cycles", cycles, OVERLOAD_COUNT + SYNC_DELAY, OVERLOAD_COUNT + SYNC_DELAY);
        step(200);
        expect_value("settle while ovl", settle, 1, 1);
        ovl = 1'b0;
        cycles_until_settle(1'b0, SETTLE_COUNT + 10, cycles);
        expect_value("ovl release cycles", cycles, SETTLE_COUNT + SYNC_DELAY, SETTLE_COUNT + SYNC_DELAY);
        expect_value("range after ovl", range, 0, 0);
        step(50);

        // under held past the overload count
        under = 1'b1;
        cycles_until_settle(1'b1, OVERLOAD_COUNT + 10, cycles);
        expect_value("under rise cycles", cycles, OVERLOAD_COUNT + SYNC_DELAY, OVERLOAD_COUNT + SYNC_DELAY);
        step(200);
        expect_value("settle while under", settle, 1, 1);
        under = 1'b0;
        cycles_until_settle(1'b0, SETTLE_COUNT + 10, cycles);
        expect_value("under release cycles", cycles, SETTLE_COUNT + SYNC_DELAY, SETTLE_COUNT + SYNC_DELAY);
        step(50);

        // flags released one cycle early
        ovl = 1'b1;
        step(OVERLOAD_COUNT - 1);
        ovl = 1'b0;
        cycles_until_settle(1'b1, 2 * OVERLOAD_COUNT, cycles);
        expect_value("short ovl ignored", cycles, 2 * OVERLOAD_COUNT + 1, 2 * OVERLOAD_COUNT + 1);
        under = 1'b1;
        step(OVERLOAD_COUNT - 1);
        under = 1'b0;
        cycles_until_settle(1'b1, 2 * OVERLOAD_COUNT, cycles);
        expect_value("short under ignored", cycles, 2 * OVERLOAD_COUNT + 1, 2 * OVERLOAD_COUNT + 1);

        // the timer restarts after a gap, and the flags are not summed
        ovl = 1'b1;
        step(OVERLOAD_COUNT - 10);
        ovl = 1'b0;
        under = 1'b1;
        step(1);
        under = 1'b0;
        step(1);
        ovl = 1'b1;
        step(OVERLOAD_COUNT - 10);
        ovl = 1'b0;
        cycles_until_settle(1'b1, 2 * OVERLOAD_COUNT, cycles);
        expect_value("gapped flags ignored", cycles, 2 * OVERLOAD_COUNT + 1, 2 * OVERLOAD_COUNT + 1);

        // a flag that returns during the settle count restarts it
        ovl = 1'b1;
        step(2 * OVERLOAD_COUNT);
        expect_value("settle before return", settle, 1, 1);
        ovl = 1'b0;
        step(SETTLE_COUNT - 100);
        under = 1'b1;
        step(20);
        under = 1'b0;
        step(SETTLE_COUNT - 100);
        expect_value("settle held after return", settle, 1, 1);
        cycles_until_settle(1'b0, SETTLE_COUNT, cycles);
        expect_value("return release cycles", cycles, 100 + SYNC_DELAY, 100 + SYNC_DELAY);
        step(50);

        // a range request during recovery waits, then settle covers it
        ovl = 1'b1;
        step(2 * OVERLOAD_COUNT);
        range_request = 1'b1;
        step(10);
        expect_value("range held in recovery", range, 0, 0);
        ovl = 1'b0;
        cycles_until_settle(1'b0, SETTLE_COUNT + RANGE_COUNT + 10, cycles);
        expect_value("recovery and range cycles", cycles, SETTLE_COUNT + RANGE_COUNT + SYNC_DELAY,
                     SETTLE_COUNT + RANGE_COUNT + SYNC_DELAY);
        expect_value("range after recovery", range, 1, 1);
        step(50);

        // a request that returns during its own hold restarts the count
        range_request = 1'b0;
        step(SYNC_DELAY + 2 + 100);
        range_request = 1'b1;
        cycles_until_settle(1'b0, 2 * RANGE_COUNT, cycles);
        expect_value("double change cycles", cycles, RANGE_COUNT + SYNC_DELAY + 1,
                     RANGE_COUNT + SYNC_DELAY + 1);
        expect_value("range after double change", range, 1, 1);

        // reset in the middle of a hold
        range_request = 1'b0;
        step(SYNC_DELAY + 10);
        reset_n = 1'b0;
        step(1);
        expect_value("settle after late reset", settle, 1, 1);
        expect_value("range after late reset", range, 0, 0);
        reset_n = 1'b1;
        cycles_until_settle(1'b0, POWER_ON_COUNT + 10, cycles);
        expect_value("second power-on cycles", cycles, POWER_ON_COUNT, POWER_ON_COUNT);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
