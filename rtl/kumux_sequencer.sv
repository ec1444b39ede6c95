module kumux_sequencer #(
    parameter int WAKE_CYCLES = 12,
    parameter int WAKE_CYCLES_FAST = 24
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trig,
    input  logic        sleep,
    input  logic        fast,
    output logic        smp,
    output logic [15:0] sel,
    output logic        sel_ref,
    output logic        wake,
    output logic        valid,
    output logic        busy,
    output logic        token_out
);

    localparam int LONGEST_LEAD = WAKE_CYCLES > WAKE_CYCLES_FAST ? WAKE_CYCLES : WAKE_CYCLES_FAST;
    localparam int COUNT_BITS = $clog2(LONGEST_LEAD + 1);

    // reset synchroniser
    logic [1:0] reset_pipe;
    logic       reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_sync_n = reset_pipe[1];

    // trigger capture, free-running clock
    // a trigger is dropped here while busy is high, including at the edge where busy falls,
    // because the sender saw busy high. masking it in IDLE instead would leave a captured
    // trigger on wake for half a clock after a frame that ends asleep.
    logic trig_seen;
    logic hold_reg;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) trig_seen <= 1'b0;
        else               trig_seen <= trig & ~hold_reg;
    end

    // lockup latch
    // the gated clock arrives after clk, so the trigger reaches the gated flops
    // through a latch that opens only while clk is low, which gives half a period of hold.
    // it clears with reset, because it feeds wake, which must not wait for clk to fall.
    // the kit's reset latch is instantiated, since synthesis otherwise gates its enable
    // with the reset, which timing then treats as a clock gate.
    logic trig_held;

    sky130_fd_sc_hd__dlrtn_1 trigger_latch (
        .D      (trig_seen),
        .GATE_N (clk),
        .RESET_B(reset_sync_n),
        .Q      (trig_held)
    );

    // clock gate
    // the latch is transparent while clk is low, so a trigger captured at one
    // edge opens the gate in time for the next edge
    logic wake_reg;
    logic gated_clk;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(wake_reg | trig_seen),
        .GCLK(gated_clk)
    );

    // frame state
    typedef enum logic [1:0] {
        IDLE,
        LEAD_IN,
        READ
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] lead_count;
    logic [3:0]            slot;
    logic [15:0]           slot_select;
    logic                  sel_ref_reg;
    logic                  valid_reg;
    logic                  token_reg;

    always_ff @(posedge gated_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state       <= IDLE;
            lead_count  <= '0;
            slot        <= '0;
            slot_select <= '0;
            hold_reg    <= 1'b0;
            sel_ref_reg <= 1'b0;
            wake_reg    <= 1'b0;
            valid_reg   <= 1'b0;
            token_reg   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (trig_held) begin
                        state    <= LEAD_IN;
                        hold_reg <= 1'b1;
                        wake_reg <= 1'b1;
                        if (wake_reg)  lead_count <= COUNT_BITS'(1);
                        else if (fast) lead_count <= COUNT_BITS'(WAKE_CYCLES_FAST - 1);
                        else           lead_count <= COUNT_BITS'(WAKE_CYCLES - 1);
                    end
                end

                LEAD_IN: begin
                    sel_ref_reg    <= 1'b1;
                    slot_select[0] <= 1'b1;
                    if (lead_count == '0) begin
                        state     <= READ;
                        slot      <= '0;
                        valid_reg <= 1'b1;
                    end else begin
                        lead_count <= lead_count - 1'b1;
                    end
                end

                READ: begin
                    if (slot == 4'd15) begin
                        state       <= IDLE;
                        slot_select <= '0;
                        hold_reg    <= 1'b0;
                        sel_ref_reg <= 1'b0;
                        valid_reg   <= 1'b0;
                        token_reg   <= 1'b0;
                        if (sleep) wake_reg <= 1'b0;
                    end else begin
                        slot        <= slot + 1'b1;
                        slot_select <= slot_select << 1;
                        token_reg   <= (slot == 4'd14);
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // make before break
    // each select stays on through a kit delay gate after its flop falls, so the
    // next select is already on and the bus is never left undriven
    logic [15:0] select_delayed;

    for (genvar k = 0; k < 16; k++) begin : g_select
        (* keep *)
        sky130_fd_sc_hd__dlygate4sd1_1 select_delay (
            .A(slot_select[k]),
            .X(select_delayed[k])
        );

        (* keep *)
        sky130_fd_sc_hd__or2_1 select_or (
            .A(slot_select[k]),
            .B(select_delayed[k]),
            .X(sel[k])
        );
    end

    // output drivers
    // smp fans out to every channel gate, so it leaves through a strong buffer
    (* keep *)
    sky130_fd_sc_hd__buf_8 smp_driver (
        .A(~hold_reg),
        .X(smp)
    );

    // early wake
    // wake rises at the capturing edge, a clock ahead of the hold, so the bias starts and
    // the sleep ties open while the hold capacitors still track, and most of the
    // followers' gate charge comes from the inputs, as in an awake frame. trig_held
    // bridges the capturing flop's fall and wake_reg's rise at the hold edge, so the or
    // has no glitch. the capture is masked while busy, so at the end of a frame only
    // wake_reg holds wake up, and it falls cleanly when sleep is high.
    logic wake_early;

    assign wake_early = wake_reg | trig_seen | trig_held;

    (* keep *)
    sky130_fd_sc_hd__buf_4 wake_driver (
        .A(wake_early),
        .X(wake)
    );

    assign sel_ref   = sel_ref_reg;
    assign valid     = valid_reg;
    assign busy      = hold_reg;
    assign token_out = token_reg;

endmodule
