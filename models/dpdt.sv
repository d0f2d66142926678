// DPDT T/R switch for two antennas at 2.45 GHz, real-number envelope model
//
// The model holds the voltage gain between every pair of ports in each of the four states and
// moves from one state's gains to the next on every change of MODE or SEL: a gain that falls
// drops at the move's break time, and a gain that rises follows 1 - exp(-t / tau) from its make
// time. Both TX paths compress in the Rapp form. The model evaluates on every input change, and
// steps by STEP only while a path is turning on.
//
// Envelopes are peak volts at the carrier: tx, ant1 and ant2 are the open-circuit peaks of 50 ohm
// sources at TX, ANT1 and ANT2, ant1_out and ant2_out the peaks across the antenna loads, and
// rx_out the peak at RX.
`timescale 1ns / 1ps

module dpdt #(
    // gains of the six port pairs in states tx1, tx2, rx1 and rx2, from the core's S-parameters
    parameter real G_TX_ANT1_TX1   = dpdt_parameters::G_TX_ANT1_TX1,
    parameter real G_TX_ANT1_TX2   = dpdt_parameters::G_TX_ANT1_TX2,
    parameter real G_TX_ANT1_RX1   = dpdt_parameters::G_TX_ANT1_RX1,
    parameter real G_TX_ANT1_RX2   = dpdt_parameters::G_TX_ANT1_RX2,
    parameter real G_TX_ANT2_TX1   = dpdt_parameters::G_TX_ANT2_TX1,
    parameter real G_TX_ANT2_TX2   = dpdt_parameters::G_TX_ANT2_TX2,
    parameter real G_TX_ANT2_RX1   = dpdt_parameters::G_TX_ANT2_RX1,
    parameter real G_TX_ANT2_RX2   = dpdt_parameters::G_TX_ANT2_RX2,
    parameter real G_ANT1_RX_TX1   = dpdt_parameters::G_ANT1_RX_TX1,
    parameter real G_ANT1_RX_TX2   = dpdt_parameters::G_ANT1_RX_TX2,
    parameter real G_ANT1_RX_RX1   = dpdt_parameters::G_ANT1_RX_RX1,
    parameter real G_ANT1_RX_RX2   = dpdt_parameters::G_ANT1_RX_RX2,
    parameter real G_ANT2_RX_TX1   = dpdt_parameters::G_ANT2_RX_TX1,
    parameter real G_ANT2_RX_TX2   = dpdt_parameters::G_ANT2_RX_TX2,
    parameter real G_ANT2_RX_RX1   = dpdt_parameters::G_ANT2_RX_RX1,
    parameter real G_ANT2_RX_RX2   = dpdt_parameters::G_ANT2_RX_RX2,
    parameter real G_TX_RX_TX1     = dpdt_parameters::G_TX_RX_TX1,
    parameter real G_TX_RX_TX2     = dpdt_parameters::G_TX_RX_TX2,
    parameter real G_TX_RX_RX1     = dpdt_parameters::G_TX_RX_RX1,
    parameter real G_TX_RX_RX2     = dpdt_parameters::G_TX_RX_RX2,
    parameter real G_ANT1_ANT2_TX1 = dpdt_parameters::G_ANT1_ANT2_TX1,
    parameter real G_ANT1_ANT2_TX2 = dpdt_parameters::G_ANT1_ANT2_TX2,
    parameter real G_ANT1_ANT2_RX1 = dpdt_parameters::G_ANT1_ANT2_RX1,
    parameter real G_ANT1_ANT2_RX2 = dpdt_parameters::G_ANT1_ANT2_RX2,
    // AM-AM of TX to ANT1 and TX to ANT2, Rapp
    parameter real VSAT_ANT1       = dpdt_parameters::VSAT_ANT1,
    parameter real P_ANT1          = dpdt_parameters::P_ANT1,
    parameter real VSAT_ANT2       = dpdt_parameters::VSAT_ANT2,
    parameter real P_ANT2          = dpdt_parameters::P_ANT2,
    // moves, ns from the pin edge: MODE rising (RX to TX) or falling, with or without SEL, and
    // SEL alone in TX or in RX mode
    parameter real BREAK_MODE_RISE = dpdt_parameters::BREAK_MODE_RISE,
    parameter real MAKE_MODE_RISE  = dpdt_parameters::MAKE_MODE_RISE,
    parameter real TAU_MODE_RISE   = dpdt_parameters::TAU_MODE_RISE,
    parameter real BREAK_MODE_FALL = dpdt_parameters::BREAK_MODE_FALL,
    parameter real MAKE_MODE_FALL  = dpdt_parameters::MAKE_MODE_FALL,
    parameter real TAU_MODE_FALL   = dpdt_parameters::TAU_MODE_FALL,
    parameter real BREAK_SEL_TX    = dpdt_parameters::BREAK_SEL_TX,
    parameter real MAKE_SEL_TX     = dpdt_parameters::MAKE_SEL_TX,
    parameter real TAU_SEL_TX      = dpdt_parameters::TAU_SEL_TX,
    parameter real BREAK_SEL_RX    = dpdt_parameters::BREAK_SEL_RX,
    parameter real MAKE_SEL_RX     = dpdt_parameters::MAKE_SEL_RX,
    parameter real TAU_SEL_RX      = dpdt_parameters::TAU_SEL_RX,
    parameter real STEP            = 0.05
) (
    input  logic mode,
    input  logic sel,
    input  real  tx,
    input  real  ant1,
    input  real  ant2,
    output real  ant1_out,
    output real  ant2_out,
    output real  rx_out
);

    // states and port pairs
    localparam int TX1 = 0, TX2 = 1, RX1 = 2, RX2 = 3;
    localparam int TX_ANT1 = 0, TX_ANT2 = 1, ANT1_RX = 2, ANT2_RX = 3, TX_RX = 4, ANT1_ANT2 = 5;
    localparam int PAIRS = 6;

    real gain [0:PAIRS-1];
    real start_gain [0:PAIRS-1];
    real final_gain [0:PAIRS-1];
    real edge_time, break_time, make_time, tau;
    logic last_mode, last_sel, mode_before;
    logic started = 1'b0;
    logic holding = 1'b0;
    // One step at STEP catches inputs set at time 0 before the always block below is waiting.
    logic turning = 1'b1;

    function automatic real rapp(input real v, input real saturation, input real smoothness);
        return v / ((1.0 + (v / saturation) ** (2.0 * smoothness)) ** (1.0 / (2.0 * smoothness)));
    endfunction

    function automatic real rise(input real since, input real make, input real time_constant);
        return since < make ? 0.0 : 1.0 - $exp(-(since - make) / time_constant);
    endfunction

    function automatic real pick(input int state, input real in_tx1, input real in_tx2,
            input real in_rx1, input real in_rx2);
        case (state)
            TX1: return in_tx1;
            TX2: return in_tx2;
            RX1: return in_rx1;
            default: return in_rx2;
        endcase
    endfunction

    function automatic real state_gain(input int pair, input int state);
        case (pair)
            TX_ANT1: return pick(state, G_TX_ANT1_TX1, G_TX_ANT1_TX2, G_TX_ANT1_RX1, G_TX_ANT1_RX2);
            TX_ANT2: return pick(state, G_TX_ANT2_TX1, G_TX_ANT2_TX2, G_TX_ANT2_RX1, G_TX_ANT2_RX2);
            ANT1_RX: return pick(state, G_ANT1_RX_TX1, G_ANT1_RX_TX2, G_ANT1_RX_RX1, G_ANT1_RX_RX2);
            ANT2_RX: return pick(state, G_ANT2_RX_TX1, G_ANT2_RX_TX2, G_ANT2_RX_RX1, G_ANT2_RX_RX2);
            TX_RX:   return pick(state, G_TX_RX_TX1, G_TX_RX_TX2, G_TX_RX_RX1, G_TX_RX_RX2);
            default: return pick(state, G_ANT1_ANT2_TX1, G_ANT1_ANT2_TX2, G_ANT1_ANT2_RX1,
                    G_ANT1_ANT2_RX2);
        endcase
    endfunction

    function automatic int state_of(input logic mode_pin, input logic sel_pin);
        return mode_pin ? (sel_pin ? TX2 : TX1) : (sel_pin ? RX2 : RX1);
    endfunction

    // gains of the move under way, at the present time
    task automatic follow_move;
        real since, factor;
        since = $realtime - edge_time;
        factor = rise(since, make_time, tau);
        for (int pair = 0; pair < PAIRS; pair++) begin
            if (final_gain[pair] < start_gain[pair])
                gain[pair] = since < break_time ? start_gain[pair] : final_gain[pair];
            else
                gain[pair] = start_gain[pair] + (final_gain[pair] - start_gain[pair]) * factor;
        end
        turning = since < break_time || factor != 1.0;
    endtask

    // timing of a move, from the pins before it
    // Pins that change at the same time in two steps (MODE, then SEL) make one move, timed from
    // the pins before the first and started from the gains at that time.
    task automatic start_move;
        if ($realtime != edge_time) begin
            for (int pair = 0; pair < PAIRS; pair++) start_gain[pair] = gain[pair];
            mode_before = last_mode;
            edge_time = $realtime;
        end
        if (mode !== mode_before) begin
            break_time = mode ? BREAK_MODE_RISE : BREAK_MODE_FALL;
            make_time = mode ? MAKE_MODE_RISE : MAKE_MODE_FALL;
            tau = mode ? TAU_MODE_RISE : TAU_MODE_FALL;
        end else begin
            break_time = mode ? BREAK_SEL_TX : BREAK_SEL_RX;
            make_time = mode ? MAKE_SEL_TX : MAKE_SEL_RX;
            tau = mode ? TAU_SEL_TX : TAU_SEL_RX;
        end
        last_mode = mode;
        last_sel = sel;
        for (int pair = 0; pair < PAIRS; pair++) final_gain[pair] = state_gain(pair, state_of(mode, sel));
    endtask

    task automatic advance;
        if ((mode !== 1'b0 && mode !== 1'b1) || (sel !== 1'b0 && sel !== 1'b1)) begin
            if (started) $warning("dpdt: MODE, SEL are %b%b at %t, the gains hold", mode, sel, $realtime);
            holding = started;
            turning = 1'b0;
        end else if (!started) begin
            // the first state is taken as settled long ago
            started = 1'b1;
            last_mode = mode;
            last_sel = sel;
            for (int pair = 0; pair < PAIRS; pair++) begin
                final_gain[pair] = state_gain(pair, state_of(mode, sel));
                start_gain[pair] = final_gain[pair];
                gain[pair] = final_gain[pair];
            end
            edge_time = $realtime - 1e6;
            break_time = 0.0;
            make_time = 0.0;
            tau = 1.0;
            turning = 1'b0;
        end else begin
            // A move starts from the gains as they stand, or as they were held while a pin was
            // unknown; a return to the same pins resumes the move under way.
            if (mode !== last_mode || sel !== last_sel) begin
                if (!holding) follow_move();
                start_move();
            end
            holding = 1'b0;
            follow_move();
        end
    endtask

    // envelopes
    // The leaks into RX add to the received signal in phase, their worst case.
    task automatic evaluate;
        advance();
        if (started) begin
            ant1_out = rapp(gain[TX_ANT1] * tx, VSAT_ANT1, P_ANT1) + gain[ANT1_ANT2] * ant2;
            ant2_out = rapp(gain[TX_ANT2] * tx, VSAT_ANT2, P_ANT2) + gain[ANT1_ANT2] * ant1;
            rx_out = gain[ANT1_RX] * ant1 + gain[ANT2_RX] * ant2 + gain[TX_RX] * tx;
        end else begin
            ant1_out = 0.0;
            ant2_out = 0.0;
            rx_out = 0.0;
        end
    endtask

    // time to the next multiple of STEP
    // A time on the grid is only nearly a multiple in floating point, so a thousandth of a step
    // is allowed before it counts as the next one.
    function automatic real to_next_step();
        return ($floor($realtime / STEP + 1e-3) + 1.0) * STEP - $realtime;
    endfunction

    always @(mode, sel, tx, ant1, ant2) evaluate();

    // steps while a path turns on, on multiples of STEP from time 0 as in the SPDT's model
    always begin
        wait (turning);
        #(to_next_step());
        evaluate();
    end

endmodule
