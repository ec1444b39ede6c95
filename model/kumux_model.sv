`timescale 1ns/1ps

// defaults are the fit from signoff sim of the model bench at tt on the extracted cells of commit e7676d3,
// written by python3 -m model.characterise --defaults; the benches pass each corner's own fit
module kumux_model #(
    // hold: v_hold = v_in + PEDESTAL + PEDESTAL_SLOPE (v_in - 0.9 V)
    parameter real PEDESTAL = -0.010558,
    parameter real PEDESTAL_SLOPE = -0.00242049,

    // follower and bus: v_bus = f(v_hold), polynomial in v_hold - FOLLOWER_CENTER
    parameter real FOLLOWER_CENTER = 1.1,
    parameter real FOLLOWER_LOW = 0.85,
    parameter real FOLLOWER_HIGH = 1.35,
    parameter real FOLLOWER_C0 = 0.485389,
    parameter real FOLLOWER_C1 = 0.982306,
    parameter real FOLLOWER_C2 = 0.00614455,
    parameter real FOLLOWER_C3 = -0.0115545,
    parameter real FOLLOWER_C4 = 0.0794138,
    parameter real FOLLOWER_C5 = -0.220284,

    // buffer: v_out = h(v_bus), polynomial in v_bus - BUFFER_CENTER
    parameter real BUFFER_CENTER = 0.5,
    parameter real BUFFER_LOW = 0.221,
    parameter real BUFFER_HIGH = 0.73,
    parameter real BUFFER_C0 = 0.501279,
    parameter real BUFFER_C1 = 0.990402,
    parameter real BUFFER_C2 = 0.00226759,
    parameter real BUFFER_C3 = -0.00495832,
    parameter real BUFFER_C4 = 0.0156052,
    parameter real BUFFER_C5 = -0.0532268,

    // buffer dynamics at 10 pF: slew rates in V/ns, pole pair in rad/ns
    parameter real SLEW_RISE = 0.0382781,
    parameter real SLEW_FALL = 0.0540855,
    parameter real POLE_FREQUENCY = 0.754371,
    parameter real DAMPING = 1.10311,

    // outputs settled this long after wake rises, ns
    parameter real WAKE_TIME = 114.899,

    // the buffer with fast high, one Miller unit of each pair switched out
    parameter real BUFFER_C0_FAST = 0.501279,
    parameter real BUFFER_C1_FAST = 0.990402,
    parameter real BUFFER_C2_FAST = 0.00226758,
    parameter real BUFFER_C3_FAST = -0.00495827,
    parameter real BUFFER_C4_FAST = 0.0156054,
    parameter real BUFFER_C5_FAST = -0.0532275,
    parameter real SLEW_RISE_FAST = 0.0606218,
    parameter real SLEW_FALL_FAST = 0.0939456,
    parameter real POLE_FREQUENCY_FAST = 0.853649,
    parameter real DAMPING_FAST = 0.663393,
    parameter real WAKE_TIME_FAST = 94.5954,

    // output update interval, ns
    parameter real STEP = 0.02
) (
    input real in0, in1, in2, in3, in4, in5, in6, in7,
    input real in8, in9, in10, in11, in12, in13, in14, in15, in_ref,
    input logic smp,
    input logic [15:0] sel,
    input logic sel_ref,
    input logic wake,
    input logic fast,
    output real out_sig,
    output real out_ref
);

    localparam real HOLD_REFERENCE = 0.9;

    real held [0:16];
    bit tracking = 1;
    real target_sig, target_ref;
    real velocity_sig, velocity_ref;
    event retarget;
    bit awake = 0;
    bit settled = 0;
    realtime wake_start;

    // exact transition of (error, rate of change) of the pole pair over one step, by mode
    real phi_ee [0:1], phi_eu [0:1], phi_ue [0:1], phi_uu [0:1];

    function automatic real input_level(input int channel);
        case (channel)
            0: return in0;
            1: return in1;
            2: return in2;
            3: return in3;
            4: return in4;
            5: return in5;
            6: return in6;
            7: return in7;
            8: return in8;
            9: return in9;
            10: return in10;
            11: return in11;
            12: return in12;
            13: return in13;
            14: return in14;
            15: return in15;
            default: return in_ref;
        endcase
    endfunction

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : value > high ? high : value;
    endfunction

    // both curves hold their end values outside the fitted range
    function automatic real follower(input real hold);
        real x;
        x = clip(hold, FOLLOWER_LOW, FOLLOWER_HIGH) - FOLLOWER_CENTER;
        return FOLLOWER_C0 + x * (FOLLOWER_C1 + x * (FOLLOWER_C2 + x * (FOLLOWER_C3
            + x * (FOLLOWER_C4 + x * FOLLOWER_C5))));
    endfunction

    // fast is static, changed only in reset or asleep; an unknown fast counts as low
    function automatic int mode();
        return fast === 1'b1 ? 1 : 0;
    endfunction

    function automatic real buffer(input real bus);
        real x;
        x = clip(bus, BUFFER_LOW, BUFFER_HIGH) - BUFFER_CENTER;
        if (mode())
            return BUFFER_C0_FAST + x * (BUFFER_C1_FAST + x * (BUFFER_C2_FAST + x * (BUFFER_C3_FAST
                + x * (BUFFER_C4_FAST + x * BUFFER_C5_FAST))));
        return BUFFER_C0 + x * (BUFFER_C1 + x * (BUFFER_C2 + x * (BUFFER_C3
            + x * (BUFFER_C4 + x * BUFFER_C5))));
    endfunction

    function automatic real hold_level(input int channel);
        return tracking ? input_level(channel) : held[channel];
    endfunction

    // During make before break two selects are high for a gate delay. The follower with
    // the higher gate then carries the bus load and the other is cut off, so the bus
    // follows the higher of the two held levels. With nothing selected the load pulls
    // the bus toward vss, below the buffer's fitted range, and the model holds the
    // output at the bottom of that range.
    function automatic real bus_sig();
        real highest;
        bit driven;
        driven = 0;
        highest = 0.0;
        for (int k = 0; k < 16; k++)
            if (sel[k] === 1'b1 && (!driven || hold_level(k) > highest)) begin
                highest = hold_level(k);
                driven = 1;
            end
        return driven ? follower(highest) : BUFFER_LOW;
    endfunction

    function automatic real bus_ref();
        return sel_ref === 1'b1 ? follower(hold_level(16)) : BUFFER_LOW;
    endfunction

    // the pole pair, or the slew rate where the pair would move faster
    task automatic advance(inout real level, inout real velocity, input real target);
        real error, next_error, next_velocity, rise, fall;
        int m;
        m = mode();
        rise = m ? SLEW_RISE_FAST : SLEW_RISE;
        fall = m ? SLEW_FALL_FAST : SLEW_FALL;
        error = level - target;
        next_error = phi_ee[m] * error + phi_eu[m] * velocity;
        next_velocity = phi_ue[m] * error + phi_uu[m] * velocity;
        if (next_velocity > rise || next_velocity < -fall) begin
            velocity = clip(next_velocity, -fall, rise);
            level = level + velocity * STEP;
        end else begin
            velocity = next_velocity;
            level = target + next_error;
        end
    endtask

    task automatic capture();
        for (int k = 0; k < 17; k++)
            held[k] = input_level(k) + PEDESTAL + PEDESTAL_SLOPE * (input_level(k) - HOLD_REFERENCE);
        tracking = 0;
    endtask

    function automatic bit at_rest();
        return out_sig == target_sig && out_ref == target_ref
            && velocity_sig == 0.0 && velocity_ref == 0.0;
    endfunction

    // within 1 nV and 1 uV/ns the outputs are put on their targets, so the loop can wait
    task automatic snap();
        if ((out_sig - target_sig) ** 2 < 1e-18 && (out_ref - target_ref) ** 2 < 1e-18
                && velocity_sig ** 2 < 1e-12 && velocity_ref ** 2 < 1e-12) begin
            out_sig = target_sig;
            out_ref = target_ref;
            velocity_sig = 0.0;
            velocity_ref = 0.0;
        end
    endtask

    // hold, frozen as smp falls; an unknown smp counts as low
    always @(smp)
        if (smp === 1'b1)
            tracking = 1;
        else if (tracking)
            capture();

    // static targets
    always @(tracking, sel, sel_ref, wake, fast, in0, in1, in2, in3, in4, in5, in6, in7, in8, in9,
             in10, in11, in12, in13, in14, in15, in_ref) begin
        target_sig = buffer(bus_sig());
        target_ref = buffer(bus_ref());
        ->retarget;
    end

    task automatic transition(input int m, input real frequency, input real damping);
        real decay, alpha, beta, even, odd;
        alpha = damping * frequency;
        decay = $exp(-alpha * STEP);
        if (damping < 1.0) begin
            beta = frequency * $sqrt(1.0 - damping * damping);
            even = $cos(beta * STEP);
            odd = $sin(beta * STEP) / beta;
        end else if (damping > 1.0) begin
            beta = frequency * $sqrt(damping * damping - 1.0);
            even = ($exp(beta * STEP) + $exp(-beta * STEP)) / 2.0;
            odd = ($exp(beta * STEP) - $exp(-beta * STEP)) / (2.0 * beta);
        end else begin
            even = 1.0;
            odd = STEP;
        end
        phi_ee[m] = decay * (even + alpha * odd);
        phi_eu[m] = decay * odd;
        phi_ue[m] = -decay * frequency * frequency * odd;
        phi_uu[m] = decay * (even - alpha * odd);
    endtask

    initial begin
        transition(0, POLE_FREQUENCY, DAMPING);
        transition(1, POLE_FREQUENCY_FAST, DAMPING_FAST);

        out_sig = 0.0;
        out_ref = 0.0;
        velocity_sig = 0.0;
        velocity_ref = 0.0;
        forever begin
            // asleep, or awake with both outputs on their targets, nothing moves until an input does
            if ((awake && settled && at_rest()) || (!awake && wake !== 1'b1))
                @(retarget);
            else
                #(STEP);

            // a fall of smp at time 0 can pass before the hold process starts
            if (smp !== 1'b1 && tracking)
                capture();
            if (wake === 1'b1 && !awake)
                wake_start = $realtime;
            awake = wake === 1'b1;

            // outputs read 0 V while asleep and until the wake time has passed, then start settled
            if (!awake || $realtime - wake_start < (mode() ? WAKE_TIME_FAST : WAKE_TIME)) begin
                settled = 0;
                out_sig = 0.0;
                out_ref = 0.0;
            end else if (!settled) begin
                settled = 1;
                out_sig = target_sig;
                out_ref = target_ref;
                velocity_sig = 0.0;
                velocity_ref = 0.0;
            end else begin
                advance(out_sig, velocity_sig, target_sig);
                advance(out_ref, velocity_ref, target_ref);
                snap();
            end
        end
    end

endmodule
