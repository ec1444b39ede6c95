`timescale 1ns / 1ps

module kumux_reset_tb;

    localparam int WAKE_CYCLES = 12;
    localparam int WAKE_CYCLES_FAST = 24;

    // +fast runs the 40 MHz clock with fast high
    real period = 50.0;
    int  lead = WAKE_CYCLES;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        trig = 1'b0;
    logic        sleep = 1'b1;
    logic        fast = 1'b0;
    logic        smp;
    logic [15:0] sel;
    logic        sel_ref;
    logic        wake;
    logic        valid;
    logic        busy;
    logic        token_out;

    kumux_sequencer sequencer (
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

    initial begin
        if ($test$plusargs("fast")) begin
            period = 25.0;
            fast = 1'b1;
            lead = WAKE_CYCLES_FAST;
        end
        forever #(period / 2) clk = ~clk;
    end

    wire [21:0] outputs = {smp, sel, sel_ref, wake, valid, busy, token_out};

    function automatic string output_name(int bit_index);
        if (bit_index == 21) return "smp";
        if (bit_index >= 5) return $sformatf("sel[%0d]", bit_index - 5);
        case (bit_index)
            4:       return "sel_ref";
            3:       return "wake";
            2:       return "valid";
            1:       return "busy";
            default: return "token_out";
        endcase
    endfunction

    // unknown outputs
    // Each reset opens a segment that lasts until the next one. An output bit counts once in
    // a segment if it is X or Z at any moment from 5 ns after rst_n falls, which leaves the
    // netlist a few of its unit cell delays to carry the reset to its outputs.
    logic [21:0] unknown_bits = '0;
    bit          watching = 1'b0;
    int          unknown_outputs = 0;
    int          resets = 0;
    int          missed_states = 0;
    string       segment = "";

    always @(outputs or watching) begin
        if (watching)
            for (int k = 0; k < 22; k++)
                if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown_bits[k] = 1'b1;
    end

    task automatic close_segment();
        if (resets > 0) begin
            if (unknown_bits != '0) begin
                for (int k = 21; k >= 0; k--)
                    if (unknown_bits[k]) $display("reset from %s: %s unknown", segment, output_name(k));
            end
            unknown_outputs += $countones(unknown_bits);
        end
        unknown_bits = '0;
    endtask

    // inputs change on the falling edge, outputs are read a fifth of a period after the
    // rising edge, and resets come a tenth or 0.4 of a period after that read
    task automatic next_edge();
        @(posedge clk);
        #(0.2 * period);
    endtask

    task automatic expect_state(string name, bit reached);
        if (!reached) begin
            $display("%0.1f ns: state %s not reached, outputs %b", $realtime, name, outputs);
            missed_states++;
        end
    endtask

    // reset delay ns after the last check, held for three edges, released on a falling edge
    // fast takes fast_level in reset unless it is negative
    task automatic reset_from(string name, real delay, bit sleep_level = 1'b1, int fast_level = -1);
        #(delay);
        close_segment();
        segment = name;
        resets++;
        watching = 1'b0;
        rst_n = 1'b0;
        #5 watching = 1'b1;
        @(negedge clk);
        sleep = sleep_level;
        if (fast_level >= 0) begin
            fast = fast_level[0];
            lead = fast ? WAKE_CYCLES_FAST : WAKE_CYCLES;
        end
        repeat (3) next_edge();
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) next_edge();
        expect_state({name, ", asleep after reset"}, wake === 1'b0 && busy === 1'b0 && smp === 1'b1);
    endtask

    task automatic trigger(int edges);
        @(negedge clk);
        trig = 1'b1;
        next_edge();
        trig = 1'b0;
        repeat (edges) next_edge();
    endtask

    initial begin
        bit high_phase;
        real clock_high;
        real clock_low;
        high_phase = $test$plusargs("reset_in_high_phase");
        #0;
        clock_high = 0.1 * period;
        clock_low = 0.4 * period;
        $display("reset test, %0d MHz, fast %b, power-up reset with clk %s", $rtoi(1000.0 / period), fast,
                 high_phase ? "high" : "low");

        // power-up, every flop unknown, clk already running
        #((high_phase ? 1.7 : 1.2) * period);
        reset_from("power-up", 0.0);

        // asleep
        repeat (3) next_edge();
        reset_from("idle asleep", 0.0);
        trigger(0);
        expect_state("trigger captured asleep", wake === 1'b1 && busy === 1'b0);
        reset_from("trigger captured asleep", clock_high);
        trigger(0);
        reset_from("trigger captured asleep, clk low", clock_low);
        trigger(1);
        expect_state("hold edge asleep", busy === 1'b1 && smp === 1'b0);
        reset_from("hold edge asleep", 0.0);
        trigger(5);
        expect_state("wake count", busy === 1'b1 && valid === 1'b0 && sel[0] === 1'b1);
        reset_from("wake count", clock_low, 1'b0);
        trigger(lead + 4);
        expect_state("slot 3 of a wake frame", valid === 1'b1 && sel === 16'h0008);
        reset_from("slot 3 of a wake frame", 0.0, 1'b0);
        trigger(lead + 16);
        expect_state("slot 15 of a wake frame", token_out === 1'b1 && sel === 16'h8000);
        reset_from("slot 15 of a wake frame", clock_low, 1'b0);

        // awake
        trigger(lead + 20);
        expect_state("idle awake", wake === 1'b1 && busy === 1'b0);
        reset_from("idle awake", 0.0, 1'b0);
        trigger(lead + 20);
        trigger(0);
        expect_state("trigger captured awake", wake === 1'b1 && busy === 1'b0);
        reset_from("trigger captured awake", 0.0, 1'b0);
        trigger(lead + 20);
        trigger(2);
        expect_state("lead-in awake", busy === 1'b1 && valid === 1'b0 && sel[0] === 1'b1);
        reset_from("lead-in awake", clock_low, 1'b0);
        trigger(lead + 20);
        trigger(3);
        expect_state("slot 0 awake", valid === 1'b1 && sel === 16'h0001);
        reset_from("slot 0 awake", 0.0, 1'b0);
        trigger(lead + 20);
        sleep = 1'b1;
        trigger(19);
        expect_state("end of a frame going to sleep", wake === 1'b0 && busy === 1'b0);
        reset_from("end of a frame going to sleep", 0.0);

        // trigger high through reset, falling at its release
        @(negedge clk);
        trig = 1'b1;
        fork
            reset_from("trigger high", 0.0);
            begin
                @(posedge rst_n);
                trig = 1'b0;
            end
        join
        trigger(lead + 20);
        expect_state("asleep after a frame", wake === 1'b0 && busy === 1'b0);

        // fast changed in reset, and back in the next one
        reset_from("fast changed in reset", clock_high, 1'b1, !fast);
        trigger(lead + 20);
        expect_state("asleep after a frame with fast changed", wake === 1'b0 && busy === 1'b0);
        trigger(lead + 1);
        expect_state("slot 0 of a wake frame with fast changed", valid === 1'b1 && sel === 16'h0001);
        reset_from("slot 0 of a wake frame with fast changed", clock_low, 1'b1, !fast);
        trigger(lead + 1);
        expect_state("slot 0 of a wake frame", valid === 1'b1 && sel === 16'h0001);

        close_segment();
        $display("unknown outputs %0d after %0d resets, %0d states not reached", unknown_outputs, resets,
                 missed_states);
        $display("end of reset test");
        $finish;
    end

    initial begin
        #100us;
        $fatal(1, "reset test ran out of time");
    end

endmodule
