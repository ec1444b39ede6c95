`timescale 1ns / 1ps

`include "kumux_model_params.svh"

module kumux_logic_tb;

    parameter int WAKE_CYCLES = 12;
    parameter int WAKE_CYCLES_FAST = 24;

    // with FAST set, the clock runs at 40 MHz and fast is high, except in the frames that
    // change it while asleep or in reset
    parameter bit FAST = 1'b0;

    // with WAKE_ONLY set, only the frames and resets that the wake count bears on are run
    parameter bit WAKE_ONLY = 1'b0;

    // the ADC samples at 70 % of the slot in both modes
    localparam real PERIOD = FAST ? 25.0 : 50.0;
    localparam real ADC_DELAY = 0.7 * PERIOD;
    localparam int PERIOD_PS = $rtoi(PERIOD * 1000.0);
    localparam int PATTERNS = 3;
    localparam int MAX_READS = 4096;

    // expected level and band
    // The model's follower, bus and buffer curves are fitted and not affine, so the expected
    // level of each slot comes from the model itself. Before the sequencer's clock starts, the
    // bench holds every input level and selects one channel at a time for STATIC_HOLD, long
    // after the output has settled, and keeps out_sig and out_ref. A slot's expected level is
    // the difference of the two at its channel's and the reference's input levels, since the
    // model gives every channel the same curves. The band is 2 mV because the differential
    // output must lie within 2 mV of its final value when the ADC samples, 35 ns after a
    // select edge at 20 MHz and 17.5 ns at 40 MHz (the settling rows). The bench checks that
    // the static levels of any two input levels lie more than two bands apart, so a read of
    // the wrong channel fails.
    localparam real BAND = 2.0e-3;
    localparam real STATIC_HOLD = 200.0;
    localparam real STATIC_DRIFT = 0.1e-3;

    // sequencer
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

    kumux_sequencer #(
        .WAKE_CYCLES     (WAKE_CYCLES),
        .WAKE_CYCLES_FAST(WAKE_CYCLES_FAST)
    ) sequencer (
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

    // the clock starts once the static levels are known, so every flop is still unknown at
    // the first reset
    bit calibrating = 1'b1;

    initial begin
        wait (!calibrating);
        forever #(PERIOD / 2) clk = ~clk;
    end

    // model, driven by the bench while calibrating and by the sequencer after
    real         level [0:16];
    real         out_sig;
    real         out_ref;
    logic        static_smp = 1'b1;
    logic [15:0] static_sel = '0;

    wire        model_smp = calibrating ? static_smp : smp;
    wire [15:0] model_sel = calibrating ? static_sel : sel;
    wire        model_sel_ref = calibrating ? 1'b1 : sel_ref;
    wire        model_wake = calibrating ? 1'b1 : wake;

    kumux_model #(`KUMUX_MODEL_PARAMS) dut (
        .in0(level[0]), .in1(level[1]), .in2(level[2]), .in3(level[3]),
        .in4(level[4]), .in5(level[5]), .in6(level[6]), .in7(level[7]),
        .in8(level[8]), .in9(level[9]), .in10(level[10]), .in11(level[11]),
        .in12(level[12]), .in13(level[13]), .in14(level[14]), .in15(level[15]),
        .in_ref(level[16]),
        .smp(model_smp), .sel(model_sel), .sel_ref(model_sel_ref), .wake(model_wake),
        .fast(fast), .out_sig(out_sig), .out_ref(out_ref)
    );

    // input levels
    // sixteen steps of 0.4 V / 15 over the input range, in three orders, and two reference levels
    localparam int LEVELS = 16;
    localparam int REFERENCES = 2;

    function automatic real step_level(int step);
        return 0.9 + 0.4 * step / 15.0;
    endfunction

    function automatic int pattern_step(int pattern, int channel);
        case (pattern)
            0:       return channel;
            1:       return (7 * channel + 3) % 16;
            default: return (5 * channel + 11) % 16;
        endcase
    endfunction

    function automatic int pattern_reference(int pattern);
        return pattern == 1 ? 1 : 0;
    endfunction

    function automatic real reference_level(int reference);
        return reference == 1 ? 0.95 : 0.9;
    endfunction

    task automatic apply_pattern(int pattern);
        for (int k = 0; k < 16; k++) level[k] = step_level(pattern_step(pattern, k));
        level[16] = reference_level(pattern_reference(pattern));
    endtask

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // failure count
    int failures = 0;
    int checks = 0;

    task automatic fail(string what);
        if (failures < 40) $display("%0.1f ns: %s", $realtime, what);
        failures++;
    endtask

    task automatic expect_bit(string what, logic got, logic want);
        checks++;
        if (got !== want) fail($sformatf("%s is %b, expected %b", what, got, want));
    endtask

    task automatic expect_sel(string what, logic [15:0] want);
        checks++;
        if (sel !== want) fail($sformatf("%s: sel is %h, expected %h", what, sel, want));
    endtask

    task automatic expect_outputs(string what, logic want_smp, logic [15:0] want_sel,
                                  logic want_sel_ref, logic want_wake, logic want_valid,
                                  logic want_busy, logic want_token);
        expect_bit({what, ": smp"}, smp, want_smp);
        expect_sel(what, want_sel);
        expect_bit({what, ": sel_ref"}, sel_ref, want_sel_ref);
        expect_bit({what, ": wake"}, wake, want_wake);
        expect_bit({what, ": valid"}, valid, want_valid);
        expect_bit({what, ": busy"}, busy, want_busy);
        expect_bit({what, ": token_out"}, token_out, want_token);
    endtask

    task automatic expect_idle(string what, logic awake);
        expect_outputs(what, 1'b1, '0, 1'b0, awake, 1'b0, 1'b0, 1'b0);
    endtask

    // one select at a time
    // the kit's cells have no delay here, so sel[k] falls in the same time step as sel[k+1]
    // rises; an overlap of zero length is allowed, and the real overlap is measured on
    // transistors by the settle bench
    realtime overlap_since = 0.0;
    bit      overlapping = 1'b0;

    always @(sel) begin
        if (overlapping && $realtime > overlap_since)
            fail($sformatf("selects overlap for %0.3f ns", $realtime - overlap_since));
        overlapping = $countones(sel) > 1;
        overlap_since = $realtime;
    end

    // outputs move only on a rising clock edge, reset aside
    bit       checking_edges = 1'b0;
    wire [21:0] outputs = {smp, sel, sel_ref, wake, valid, busy, token_out};

    always @(outputs) begin
        if (checking_edges && $rtoi($realtime * 1000.0) % PERIOD_PS != PERIOD_PS / 2)
            fail($sformatf("outputs changed between clock edges to %b", outputs));
    end

    // gated clock
    int gated_edges = 0;

    always @(posedge sequencer.gated_clk) gated_edges++;

    // clock steps
    // inputs change on the falling edge, outputs are read a fifth of a period after the
    // rising edge, and resets come a tenth or 0.4 of a period after that read
    localparam real READ_DELAY = 0.2 * PERIOD;
    localparam real CLOCK_HIGH = 0.1 * PERIOD;
    localparam real CLOCK_LOW = 0.4 * PERIOD;

    task automatic next_edge();
        @(posedge clk);
        #(READ_DELAY);
    endtask

    // slot reads, judged once the static levels are known
    real read_value [0:MAX_READS-1];
    int  read_pattern [0:MAX_READS-1];
    int  read_channel [0:MAX_READS-1];
    int  reads = 0;

    int   request_pattern;
    int   request_channel;
    event read_request;

    always @(read_request) begin : sampler
        int pattern;
        int channel;
        pattern = request_pattern;
        channel = request_channel;
        #(ADC_DELAY - READ_DELAY);
        if (reads < MAX_READS) begin
            read_value[reads] = out_sig - out_ref;
            read_pattern[reads] = pattern;
            read_channel[reads] = channel;
        end
        reads++;
    end

    // one frame
    // Edge 0 captures the trigger. The hold is edge 1, the selects start at edge 2, slot 0 at
    // edge start and busy falls at edge stop. Extra triggers are captured at the edges set in
    // busy_triggers, and every one up to stop must be ignored. With chain set, the next frame's
    // trigger is captured at stop + 1 and the task returns there, so the next frame is run with
    // captured set. With stop_at set, the task returns at that edge, without slot reads, so
    // that a reset can follow. With judged clear, the slots are not read, for frames whose
    // fast level does not match the clock.
    function automatic int lead_cycles();
        return fast ? WAKE_CYCLES_FAST : WAKE_CYCLES;
    endfunction

    function automatic int frame_stop(bit asleep);
        return (asleep ? 1 + lead_cycles() : 3) + 16;
    endfunction

    function automatic string frame_kind(bit asleep);
        if (asleep) return "asleep";
        return "awake";
    endfunction

    task automatic run_frame(int pattern, bit asleep, bit sleep_at_end,
                             logic [63:0] busy_triggers = '0, int sleep_edge = 0,
                             bit captured = 1'b0, bit chain = 1'b0, int next_pattern = 0,
                             int stop_at = -1, bit judged = 1'b1);
        int start;
        int stop;
        int last;
        logic [15:0] want_sel;
        logic want_wake;
        string what;

        start = asleep ? 1 + lead_cycles() : 3;
        stop = frame_stop(asleep);
        last = stop_at >= 0 ? stop_at : chain ? stop + 1 : stop + 2;

        if (!captured) begin
            @(negedge clk);
            apply_pattern(pattern);
            trig = 1'b1;
            if (sleep_edge == 0) sleep = sleep_at_end;
            next_edge();
            trig = 1'b0;
            expect_idle("trigger captured", 1'b1);
        end

        for (int n = 1; n <= last; n++) begin
            @(negedge clk);
            if (n == 2) apply_pattern((pattern + 1) % PATTERNS);
            if (n == sleep_edge || (captured && sleep_edge == 0 && n == 1)) sleep = sleep_at_end;
            if (busy_triggers[n]) trig = 1'b1;
            if (chain && n == stop + 1) begin
                trig = 1'b1;
                apply_pattern(next_pattern);
            end
            next_edge();
            trig = 1'b0;

            want_sel = '0;
            if (n >= 2 && n <= start) want_sel[0] = 1'b1;
            for (int k = 1; k < 16; k++)
                if (n == start + k) want_sel[k] = 1'b1;
            want_wake = n < stop || (chain && n == stop + 1) ? 1'b1 : !sleep_at_end;
            what = $sformatf("%s frame, edge %0d", frame_kind(asleep), n);
            expect_outputs(what, !(n >= 1 && n < stop), want_sel, n >= 2 && n < stop, want_wake,
                           n >= start && n < stop, n >= 1 && n < stop, n == start + 15);

            if (n == stop) gated_edges = 0;

            if (stop_at < 0 && judged && n >= start && n < stop) begin
                request_pattern = pattern;
                request_channel = n - start;
                -> read_request;
            end
        end

        // no gated clock edge once a frame has ended asleep
        if (sleep_at_end && !chain && last > stop) begin
            checks++;
            if (gated_edges != 0)
                fail($sformatf("%s frame: %0d gated clock edges after it ended asleep",
                               frame_kind(asleep), gated_edges));
        end
    endtask

    // triggers while busy, one per frame
    // Each frame has one trigger captured at one edge from the hold to the fall of busy, which
    // must be ignored, and its successor's trigger captured at the next edge after busy fell.
    // Sleep at the end follows the frame kind, or alternates between an awake frame that ends
    // asleep and an asleep frame that ends awake. The last frame has no extra trigger and ends
    // with sleep_after.
    task automatic sweep_busy_triggers(bit first_asleep, bit alternate, bit sleep_after);
        bit          asleep;
        bit          sleep_at_end;
        int          frames;
        int          trigger_edge;
        int          stop;
        logic [63:0] covered [0:1];

        frames = alternate ? 2 * frame_stop(1'b1) : frame_stop(first_asleep);
        covered[0] = '0;
        covered[1] = '0;
        asleep = first_asleep;

        for (int frame = 0; frame < frames; frame++) begin
            sleep_at_end = alternate ? !asleep : asleep;
            stop = frame_stop(asleep);
            trigger_edge = alternate ? frame / 2 + 1 : frame + 1;
            if (trigger_edge <= stop) covered[asleep][trigger_edge] = 1'b1;
            run_frame(frame % PATTERNS, asleep, sleep_at_end,
                      .busy_triggers(trigger_edge <= stop ? 64'b1 << trigger_edge : '0),
                      .captured(frame > 0), .chain(1'b1), .next_pattern((frame + 1) % PATTERNS));
            asleep = sleep_at_end;
        end
        run_frame(frames % PATTERNS, asleep, sleep_after, .captured(1'b1));

        // every edge of each frame kind in the sweep
        for (int kind = 0; kind < 2; kind++)
            if (alternate || kind == first_asleep) begin
                checks++;
                if (covered[kind] != ((64'b1 << (frame_stop(kind) + 1)) - 2))
                    fail($sformatf("sweep of %s frames covered edges %b", frame_kind(kind),
                                   covered[kind]));
            end
    endtask

    // asleep and idle for a number of edges, with the gated clock still
    task automatic stay_asleep(string what, int edges);
        gated_edges = 0;
        repeat (edges) begin
            next_edge();
            expect_idle(what, 1'b0);
        end
        checks++;
        if (gated_edges != 0) fail($sformatf("%s: %0d gated clock edges while asleep", what, gated_edges));
    endtask

    task automatic stay_awake(string what, int edges);
        repeat (edges) begin
            next_edge();
            expect_idle(what, 1'b1);
        end
    endtask

    // reset from wherever the sequencer is, delay ns after the last edge check
    // every output clears at once, and fast takes fast_level in reset unless it is negative
    task automatic reset_here(string what, real delay, bit sleep_level = 1'b1, int fast_level = -1);
        checking_edges = 1'b0;
        #(delay);
        rst_n = 1'b0;
        #1;
        expect_bit({what, ", in reset: smp"}, smp, 1'b1);
        expect_sel({what, ", in reset"}, '0);
        expect_bit({what, ", in reset: sel_ref"}, sel_ref, 1'b0);
        expect_bit({what, ", in reset: valid"}, valid, 1'b0);
        expect_bit({what, ", in reset: busy"}, busy, 1'b0);
        expect_bit({what, ", in reset: token_out"}, token_out, 1'b0);
        expect_bit({what, ", in reset: wake"}, wake, 1'b0);
        @(negedge clk);
        sleep = sleep_level;
        if (fast_level >= 0) fast = fast_level[0];
        repeat (3) begin
            next_edge();
            expect_idle({what, ", in reset"}, 1'b0);
        end
        @(negedge clk);
        rst_n = 1'b1;
        next_edge();
        checking_edges = 1'b1;
        stay_asleep({what, ", after reset"}, 4);
    endtask

    // static levels
    localparam real STATIC_TRACK = 800.0;

    real static_sig [0:LEVELS-1];
    real static_ref [0:REFERENCES-1];

    task automatic settle_static(string what, output real settled_sig, output real settled_ref);
        real first_sig;
        real first_ref;
        #(STATIC_HOLD / 2);
        first_sig = out_sig;
        first_ref = out_ref;
        #(STATIC_HOLD / 2);
        settled_sig = out_sig;
        settled_ref = out_ref;
        checks++;
        if (settled_sig != settled_sig || settled_ref != settled_ref)
            fail($sformatf("static level of %s is not a number", what));
        else if (magnitude(settled_sig - first_sig) > STATIC_DRIFT
                 || magnitude(settled_ref - first_ref) > STATIC_DRIFT)
            fail($sformatf("static level of %s still moves by %0.3f and %0.3f mV", what,
                           1e3 * (settled_sig - first_sig), 1e3 * (settled_ref - first_ref)));
    endtask

    // the first track also covers the model's wake time
    task automatic calibrate();
        real settled_sig;
        real settled_ref;

        for (int k = 0; k < 16; k++) level[k] = step_level(k);
        for (int r = 0; r < REFERENCES; r++) begin
            level[16] = reference_level(r);
            static_smp = 1'b1;
            static_sel = '0;
            #(STATIC_TRACK);
            static_smp = 1'b0;
            static_sel = 16'b1;
            settle_static($sformatf("level 0, reference %0d", r), settled_sig, settled_ref);
            static_sig[0] = settled_sig;
            static_ref[r] = settled_ref;
        end
        for (int k = 1; k < LEVELS; k++) begin
            static_sel = 16'b1 << k;
            settle_static($sformatf("level %0d", k), settled_sig, settled_ref);
            static_sig[k] = settled_sig;
        end
        calibrating = 1'b0;
    endtask

    // judge the slot reads
    task automatic judge_reads();
        real expected;
        real error;
        real worst;
        real spacing;
        int  pattern;
        int  channel;

        // the band must tell every pair of input levels apart
        for (int j = 0; j < LEVELS; j++)
            for (int k = j + 1; k < LEVELS; k++) begin
                spacing = magnitude(static_sig[j] - static_sig[k]);
                checks++;
                if (!(spacing > 2.0 * BAND))
                    fail($sformatf("levels %0d and %0d read only %0.3f mV apart", j, k, 1e3 * spacing));
            end

        checks++;
        if (reads > MAX_READS) fail($sformatf("%0d slot reads, room for %0d", reads, MAX_READS));

        worst = 0.0;
        for (int r = 0; r < reads && r < MAX_READS; r++) begin
            pattern = read_pattern[r];
            channel = read_channel[r];
            expected = static_sig[pattern_step(pattern, channel)] - static_ref[pattern_reference(pattern)];
            error = read_value[r] - expected;
            checks++;
            if (!(magnitude(error) <= BAND))
                fail($sformatf("read %0d, pattern %0d slot %0d: %0.3f mV from its static level",
                               r, pattern, channel, 1e3 * error));
            else if (magnitude(error) > worst)
                worst = magnitude(error);
        end
        $display("%0d slot reads, worst %0.4f mV from the static level", reads, 1e3 * worst);
    endtask

    initial begin
        $display("logic bench, %0d MHz clock, fast %b, WAKE_CYCLES = %0d, WAKE_CYCLES_FAST = %0d",
                 $rtoi(1000.0 / PERIOD), fast, WAKE_CYCLES, WAKE_CYCLES_FAST);
        checks++;
        if (WAKE_CYCLES + 19 > 63 || WAKE_CYCLES_FAST + 19 > 63)
            fail("a frame of more than 63 edges does not fit the trigger masks");
        calibrate();
        apply_pattern(0);

        // power-up with every flop unknown
        #0.5;
        reset_here("power-up", 0.0);

        // asleep frames
        run_frame(0, 1'b1, 1'b1);
        stay_asleep("asleep after a frame", 4);

        sleep = 1'b0;
        stay_asleep("sleep low alone", 20);

        run_frame(1, 1'b1, 1'b0);
        stay_awake("awake after a frame", 4);

        // awake frames
        run_frame(2, 1'b0, 1'b0);
        stay_awake("awake", 1);

        // a trigger captured alone at the edge where busy falls is ignored
        run_frame(0, 1'b0, 1'b0, .busy_triggers(64'b1 << frame_stop(1'b0)));
        stay_awake("awake after a trigger at the end edge", 2);
        run_frame(1, 1'b0, 1'b1, .busy_triggers(64'b1 << frame_stop(1'b0)));
        stay_asleep("asleep after a trigger at the end edge of an awake frame", 4);
        run_frame(2, 1'b1, 1'b1, .busy_triggers(64'b1 << frame_stop(1'b1)));
        stay_asleep("asleep after a trigger at the end edge of an asleep frame", 4);
        run_frame(0, 1'b1, 1'b0, .busy_triggers(64'b1 << frame_stop(1'b1)));
        stay_awake("awake after a trigger at the end edge of an asleep frame", 2);

        if (!WAKE_ONLY) begin
            // triggers while busy: at the hold, the lead-in, slot 0, slot 7 and slot 15
            run_frame(0, 1'b0, 1'b0, .busy_triggers((64'b1 << 1) | (64'b1 << 10)));
            run_frame(1, 1'b0, 1'b0, .busy_triggers((64'b1 << 2) | (64'b1 << 3) | (64'b1 << 18)));

            // a trigger held over the end edge is ignored there and counts one edge later
            run_frame(2, 1'b0, 1'b0, .busy_triggers(64'b1 << frame_stop(1'b0)), .chain(1'b1),
                      .next_pattern(0));
            run_frame(0, 1'b0, 1'b0, .captured(1'b1));

            // a trigger at every edge of a frame, awake frames
            sweep_busy_triggers(1'b0, 1'b0, 1'b0);

            // sleep is taken at the end edge, whatever its level at the trigger
            sleep = 1'b1;
            run_frame(1, 1'b0, 1'b0, .sleep_edge(9));
            stay_awake("sleep fell in the frame", 2);
            run_frame(2, 1'b0, 1'b1, .sleep_edge(12));
            stay_asleep("sleep rose in the frame", 6);
        end else begin
            sleep = 1'b1;
            run_frame(1, 1'b0, 1'b1);
            stay_asleep("asleep after an awake frame", 2);
        end

        // triggers in the wake count and in slot 15 of a wake frame
        run_frame(0, 1'b1, 1'b1, .busy_triggers((64'b1 << 4) | (64'b1 << (lead_cycles() + 16))));
        stay_asleep("asleep after triggers while busy", 4);

        // a trigger at every edge of a frame, asleep frames, then alternating with awake frames
        // that end asleep
        sweep_busy_triggers(1'b1, 1'b0, 1'b1);
        sweep_busy_triggers(1'b1, 1'b1, 1'b1);
        stay_asleep("asleep after the sweeps", 4);

        // reset in every state
        run_frame(1, 1'b1, 1'b0, .stop_at(4));
        reset_here("wake count", CLOCK_LOW, 1'b0);
        run_frame(0, 1'b1, 1'b1, .stop_at(lead_cycles() + 16));
        reset_here("slot 15 of a wake frame", 0.0);

        if (!WAKE_ONLY) begin
            sleep = 1'b0;
            run_frame(1, 1'b1, 1'b0);
            reset_here("idle awake", CLOCK_HIGH, 1'b0);
            run_frame(2, 1'b1, 1'b0);
            run_frame(0, 1'b0, 1'b0, .stop_at(2));
            reset_here("lead-in awake", 0.0, 1'b0);
            run_frame(1, 1'b1, 1'b0);
            run_frame(2, 1'b0, 1'b0, .stop_at(10));
            reset_here("slot 7 awake", CLOCK_LOW, 1'b0);

            run_frame(0, 1'b1, 1'b1, .stop_at(0));
            reset_here("trigger captured asleep", 0.0);
            run_frame(0, 1'b1, 1'b1, .stop_at(0));
            reset_here("trigger captured asleep, clk low", CLOCK_LOW);
            run_frame(0, 1'b1, 1'b0, .stop_at(1));
            reset_here("hold edge asleep", 0.0, 1'b0);
            stay_asleep("asleep", 2);
            reset_here("idle asleep", CLOCK_LOW);
        end

        // fast changed while asleep and in reset, each wake counting the new level's lead-in
        if (FAST) begin
            @(negedge clk);
            fast = 1'b0;
            stay_asleep("fast fell while asleep", 2);
            run_frame(0, 1'b1, 1'b1, .judged(1'b0));
            stay_asleep("asleep after a frame with fast low", 2);
            @(negedge clk);
            fast = 1'b1;
            stay_asleep("fast rose while asleep", 2);
            run_frame(1, 1'b1, 1'b1);
            stay_asleep("asleep after fast rose", 2);

            reset_here("fast falls in reset", CLOCK_HIGH, 1'b1, 0);
            run_frame(2, 1'b1, 1'b0, .judged(1'b0));
            run_frame(0, 1'b0, 1'b1, .judged(1'b0));
            stay_asleep("asleep after frames with fast low", 2);
            reset_here("fast rises in reset", CLOCK_LOW, 1'b1, 1);
        end
        run_frame(2, 1'b1, 1'b1);

        checking_edges = 1'b0;
        judge_reads();
        $display("failed checks %0d of %0d", failures, checks);
        $display("end of logic bench");
        $finish;
    end

    // limit by simulated time
    initial begin
        #500us;
        fail("bench limit of 500 us reached");
        $display("failed checks %0d of %0d", failures, checks);
        $fatal(1, "logic bench ran out of time");
    end

endmodule
