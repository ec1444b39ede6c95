`timescale 1ns / 1ps

module sequencer_tb;

    parameter int WAKE = 12;
    parameter int WAKE_FAST = 24;

    // with FAST set, the clock runs at 40 MHz with fast high
    parameter bit FAST = 1'b0;
    localparam real PERIOD = FAST ? 25.0 : 50.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        trig = 1'b0;
    logic        sleep = 1'b1;
    logic        fast = FAST;
    logic        smp;
    logic [15:0] sel;
    logic        sel_ref;
    logic        wake;
    logic        valid;
    logic        busy;
    logic        token_out;

    // the synthesised netlist has its parameters fixed at the defaults
`ifdef NETLIST
    kumux_sequencer dut (
`else
    kumux_sequencer #(.WAKE_CYCLES(WAKE), .WAKE_CYCLES_FAST(WAKE_FAST)) dut (
`endif
        .clk      (clk),
        .rst_n    (rst_n),
        .trig     (trig),
        .sleep    (sleep),
        .fast     (fast),
        .smp      (smp),
        .sel      (sel),
        .sel_ref  (sel_ref),
        .wake     (wake),
        .valid    (valid),
        .busy     (busy),
        .token_out(token_out)
    );

    always #(PERIOD / 2) clk = ~clk;

    int passed = 0;
    int failed = 0;
    int errors = 0;
    int unknown = 0;
    int gated_edges = 0;
    bit checking_x = 1'b0;

    wire [21:0] outputs = {smp, sel, sel_ref, wake, valid, busy, token_out};

    // unknown outputs from reset onward
    always @(clk or outputs) begin
        if (checking_x && $isunknown(outputs)) begin
            if (unknown < 5) $display("%0t: unknown output %b", $time, outputs);
            unknown++;
        end
    end

    always @(posedge dut.gated_clk) gated_edges++;

    task automatic expect_bit(string what, logic got, logic want);
        if (got !== want) begin
            if (errors < 20) $display("%0t: %s is %b, expected %b", $time, what, got, want);
            errors++;
        end
    endtask

    task automatic close_test(string name);
        if (errors == 0) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s (%0d mismatches)", name, errors);
        end
        errors = 0;
    endtask

    // inputs change on the falling edge, outputs are read 10 ns after the rising edge
    task automatic next_edge();
        @(posedge clk);
        #10;
    endtask

    task automatic expect_idle(bit awake);
        expect_bit("smp", smp, 1'b1);
        expect_bit("sel", |sel, 1'b0);
        expect_bit("sel_ref", sel_ref, 1'b0);
        expect_bit("wake", wake, awake);
        expect_bit("valid", valid, 1'b0);
        expect_bit("busy", busy, 1'b0);
        expect_bit("token_out", token_out, 1'b0);
    endtask

    task automatic pulse_trig();
        @(negedge clk);
        trig = 1'b1;
        @(negedge clk);
        trig = 1'b0;
    endtask

    // one frame from the capturing edge E0 to the return to tracking
    // idle and asleep for a number of edges, with no gated clock edge
    task automatic expect_asleep(int edges);
        gated_edges = 0;
        repeat (edges) next_edge();
        expect_idle(1'b0);
        expect_bit("gated clock still", gated_edges == 0, 1'b1);
    endtask

    // busy_trig_slot 16 is the edge where busy falls. With chain set, the next frame's trigger
    // is captured one edge later and the check ends there, and that frame is checked with
    // captured set.
    task automatic check_frame(bit asleep, bit sleep_at_end, int busy_trig_slot = -1,
                               bit captured = 1'b0, bit chain = 1'b0);
        int select_start;
        int start;
        int stop;
        int last;
        logic [15:0] want_sel;

        select_start = 2;
        start = asleep ? 1 + (fast ? WAKE_FAST : WAKE) : 3;
        stop  = start + 16;
        last  = chain ? stop + 1 : stop + 2;

        if (captured) begin
            sleep = sleep_at_end;
        end else begin
            @(negedge clk);
            trig  = 1'b1;
            sleep = sleep_at_end;
            next_edge();
            trig = 1'b0;
            expect_idle(1'b1);
        end

        for (int n = 1; n <= last; n++) begin
            if ((busy_trig_slot >= 0 && n == start + busy_trig_slot) || (chain && n == stop + 1)) begin
                @(negedge clk);
                trig = 1'b1;
                next_edge();
                trig = 1'b0;
            end else begin
                next_edge();
            end

            want_sel = '0;
            if (n >= select_start && n < start + 1) want_sel[0] = 1'b1;
            for (int k = 1; k < 16; k++)
                if (n == start + k) want_sel[k] = 1'b1;

            expect_bit("smp", smp, !(n < stop));
            expect_bit("busy", busy, n < stop);
            expect_bit("valid", valid, n >= start && n < stop);
            expect_bit("token_out", token_out, n == start + 15);
            expect_bit("sel_ref", sel_ref, n >= select_start && n < stop);
            if (sel !== want_sel) begin
                if (errors < 20) $display("%0t: edge %0d sel is %h, expected %h", $time, n, sel, want_sel);
                errors++;
            end
            expect_bit("wake", wake, n < stop || (chain && n == stop + 1) ? 1'b1 : !sleep_at_end);
        end
    endtask

    // asleep through reset and after its release
    task automatic release_reset();
        repeat (3) @(negedge clk);
        expect_idle(1'b0);
        rst_n = 1'b1;
        repeat (3) next_edge();
        expect_idle(1'b0);
    endtask

    // fast takes fast_level in reset unless it is negative
    task automatic reset_dut(bit sleep_level, int fast_level = -1);
        checking_x = 1'b0;
        sleep = sleep_level;
        @(negedge clk);
        rst_n = 1'b0;
        if (fast_level >= 0) fast = fast_level[0];
        #1 checking_x = 1'b1;
        release_reset();
    endtask

    initial begin
        $display("sequencer bench, fast %b, WAKE_CYCLES = %0d, WAKE_CYCLES_FAST = %0d", fast, WAKE,
                 WAKE_FAST);

        // x-initialised flops, reset right after time zero
        #0.5 rst_n = 1'b0;
        #0.5 checking_x = 1'b1;
        release_reset();
        close_test("reset with sleep high");

        check_frame(1'b1, 1'b1);
        close_test("asleep trigger wakes, counts the lead-in of its fast level and sleeps again");

        sleep = 1'b0;
        expect_asleep(20);
        close_test("low sleep alone never wakes, gated clock stopped");

        check_frame(1'b1, 1'b0);
        close_test("trigger with sleep low while asleep still counts the wake lead-in");

        check_frame(1'b0, 1'b0);
        close_test("awake trigger has a two-clock lead-in");

        check_frame(1'b0, 1'b0, 5);
        repeat (10) next_edge();
        expect_idle(1'b1);
        close_test("trigger while busy is ignored");

        check_frame(1'b0, 1'b1, 0);
        close_test("trigger in the first slot is ignored, sleep at the end powers down");

        expect_asleep(10);
        close_test("asleep after an awake frame");

        reset_dut(1'b0);
        close_test("reset with sleep low");

        check_frame(1'b1, 1'b0);
        close_test("first trigger after reset with sleep low wakes with the full lead-in");

        // reset in the middle of a frame
        @(negedge clk);
        trig = 1'b1;
        @(negedge clk);
        trig = 1'b0;
        repeat (5) @(negedge clk);
        reset_dut(1'b1);
        repeat (5) next_edge();
        expect_idle(1'b0);
        close_test("reset during a frame");

        check_frame(1'b1, 1'b1, 15);
        close_test("trigger in the last slot is ignored");

        // triggers captured at the edge where busy falls
        check_frame(1'b1, 1'b1, 16);
        expect_asleep(4);
        close_test("trigger at the end edge of an asleep frame is ignored, wake stays low");

        check_frame(1'b1, 1'b1, 16, .chain(1'b1));
        check_frame(1'b1, 1'b0, .captured(1'b1));
        close_test("trigger held over the end edge of an asleep frame counts one edge later");

        check_frame(1'b0, 1'b0, 16);
        repeat (4) next_edge();
        expect_idle(1'b1);
        close_test("trigger at the end edge of an awake frame is ignored");

        check_frame(1'b0, 1'b0, 16, .chain(1'b1));
        check_frame(1'b0, 1'b1, .captured(1'b1));
        expect_asleep(4);
        close_test("trigger held over the end edge of an awake frame counts one edge later");

        // fast changed while asleep, then back in reset
        fast = !FAST;
        check_frame(1'b1, 1'b1);
        close_test("fast changed while asleep sets the next wake's lead-in");

        reset_dut(1'b1, FAST);
        check_frame(1'b1, 1'b1);
        close_test("fast changed in reset sets the next wake's lead-in");

        checking_x = 1'b0;
        expect_bit("no unknown output", unknown == 0, 1'b1);
        if (unknown != 0) $display("unknown outputs seen %0d times", unknown);
        close_test("no unknown output from reset onward");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sequencer bench failed");
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "sequencer bench timed out");
    end

endmodule
