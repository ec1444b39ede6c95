`timescale 1ns/1ps

module kumux_model_tb;

    localparam real TRACK = 100.0;
    localparam real OVERLAP = 0.5;

`ifndef MODEL_STEP
`define MODEL_STEP 0.02
`endif

    real in0, in1, in2, in3, in4, in5, in6, in7, in8, in9, in10, in11, in12, in13, in14, in15;
    real in_ref;
    logic smp = 1'b1;
    logic [15:0] sel = '0;
    logic sel_ref = 1'b0;
    logic wake = 1'b1;
    logic fast = 1'b0;
    logic valid = 1'b0;
    real out_sig, out_ref;

    kumux_model #(`KUMUX_MODEL_PARAMS, .STEP(`MODEL_STEP)) dut (
        .in0(in0), .in1(in1), .in2(in2), .in3(in3), .in4(in4), .in5(in5), .in6(in6), .in7(in7),
        .in8(in8), .in9(in9), .in10(in10), .in11(in11), .in12(in12), .in13(in13), .in14(in14),
        .in15(in15), .in_ref(in_ref), .smp(smp), .sel(sel), .sel_ref(sel_ref), .wake(wake),
        .fast(fast), .out_sig(out_sig), .out_ref(out_ref));

    string stimulus_name, samples_name, waveform_name;
    int stimulus, samples, waveform;
    real dump_step = 0.05;
    real start = 1000.0;

    // readout clock and ADC sample delay, 20 MHz unless +fast
    real clock = 50.0;
    real sample_delay = 35.0;

    task automatic set_input(input int channel, input real level);
        case (channel)
            0: in0 = level;
            1: in1 = level;
            2: in2 = level;
            3: in3 = level;
            4: in4 = level;
            5: in5 = level;
            6: in6 = level;
            7: in7 = level;
            8: in8 = level;
            9: in9 = level;
            10: in10 = level;
            11: in11 = level;
            12: in12 = level;
            13: in13 = level;
            14: in14 = level;
            15: in15 = level;
            default: in_ref = level;
        endcase
    endtask

    // out_sig - out_ref and the model's own settled value of it
    task automatic sample(input int frame, input int slot);
        if (samples)
            $fwrite(samples, "%0d %0d %.9e %.9e\n", frame, slot, out_sig - out_ref,
                dut.target_sig - dut.target_ref);
    endtask

    // sequencer timing: hold, selects one clock later, a lead-in clock, then a select a slot
    task automatic read_frame(input int frame, input real slot_length, input int count);
        smp = 1'b0;
        #(clock);
        sel_ref = 1'b1;
        sel[0] = 1'b1;
        #(clock);
        valid = 1'b1;
        #(sample_delay);
        sample(frame, 0);
        #(slot_length - sample_delay);
        for (int k = 1; k < count; k++) begin
            sel[k] = 1'b1;
            #(OVERLAP);
            sel[k - 1] = 1'b0;
            #(sample_delay - OVERLAP);
            sample(frame, k);
            #(slot_length - sample_delay);
        end
        sel = '0;
        sel_ref = 1'b0;
        valid = 1'b0;
        smp = 1'b1;
    endtask

    initial begin
        int frame, count, code;
        real slot_length, level;

        if (!$value$plusargs("stimulus=%s", stimulus_name)) begin
            $display("model bench: no +stimulus file");
            $finish;
        end
        stimulus = $fopen(stimulus_name, "r");
        if (!stimulus) begin
            $display("model bench: cannot open %s", stimulus_name);
            $finish;
        end
        samples = $value$plusargs("samples=%s", samples_name) ? $fopen(samples_name, "w") : 0;
        waveform = $value$plusargs("waveform=%s", waveform_name) ? $fopen(waveform_name, "w") : 0;
        void'($value$plusargs("dump_ns=%f", dump_step));
        void'($value$plusargs("start_ns=%f", start));
        if ($test$plusargs("fast")) begin
            fast = 1'b1;
            clock = 25.0;
            sample_delay = 17.5;
        end

        for (int k = 0; k < 17; k++)
            set_input(k, 0.9);
        #(start);

        // a frame a line: slot length in ns, slot count, in_ref, in0 to in15
        frame = 0;
        while ($fscanf(stimulus, "%f %d", slot_length, count) == 2) begin
            for (int k = 0; k < 17; k++) begin
                code = $fscanf(stimulus, "%f", level);
                if (code != 1) begin
                    $display("model bench: frame %0d is cut short", frame);
                    $finish;
                end
                set_input(k == 0 ? 16 : k - 1, level);
            end
            #(TRACK);
            read_frame(frame, slot_length, count);
            frame++;
        end
        #(TRACK);
        $display("model bench: %0d frames read", frame);
        $finish;
    end

    initial begin
        #(0.001);
        if (waveform)
            forever begin
                $fwrite(waveform, "%.4f %.9e %.9e %0d %0d\n", $realtime, out_sig, out_ref, valid, sel);
                #(dump_step);
            end
    end

endmodule
