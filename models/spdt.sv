// SPDT T/R switch at 2.45 GHz, real-number envelope model
//
// Envelopes are peak volts at the carrier: tx and ant are the open-circuit peaks of 50 ohm
// sources at TX and ANT, ant_out and rx_out the peaks across the loads. Each path carries an
// on-factor that MODE moves: the path turning off drops at its break time, the path turning on
// rises as 1 - exp(-t / tau) from its make time. The TX path compresses in the Rapp form. The
// model evaluates on every input change, and steps by STEP only while a path is turning on.
`timescale 1ns / 1ps

module spdt #(
    // through gains, on and off, from the switch core's S-parameters
    parameter real G_TX_ON   = spdt_parameters::G_TX_ON,
    parameter real G_TX_OFF  = spdt_parameters::G_TX_OFF,
    parameter real G_RX_ON   = spdt_parameters::G_RX_ON,
    parameter real G_RX_OFF  = spdt_parameters::G_RX_OFF,
    parameter real G_ISO_TX  = spdt_parameters::G_ISO_TX,
    parameter real G_ISO_RX  = spdt_parameters::G_ISO_RX,
    // AM-AM, Rapp
    parameter real VSAT      = spdt_parameters::VSAT,
    parameter real P         = spdt_parameters::P,
    // MODE edges, ns: rise is RX to TX, fall is TX to RX
    parameter real BREAK_RISE = spdt_parameters::BREAK_RISE,
    parameter real MAKE_RISE  = spdt_parameters::MAKE_RISE,
    parameter real TAU_RISE   = spdt_parameters::TAU_RISE,
    parameter real BREAK_FALL = spdt_parameters::BREAK_FALL,
    parameter real MAKE_FALL  = spdt_parameters::MAKE_FALL,
    parameter real TAU_FALL   = spdt_parameters::TAU_FALL,
    parameter real STEP       = 0.05
) (
    input  logic mode,
    input  real  tx,
    input  real  ant,
    output real  ant_out,
    output real  rx_out
);

    real k_tx, k_rx;
    real edge_time;
    logic last_mode;
    logic started = 1'b0;
    // One step at STEP catches inputs set at time 0 before the always block below is waiting.
    logic turning = 1'b1;

    function automatic real rapp(input real v);
        return v / ((1.0 + (v / VSAT) ** (2.0 * P)) ** (1.0 / (2.0 * P)));
    endfunction

    function automatic real rise(input real since, input real make, input real tau);
        return since < make ? 0.0 : 1.0 - $exp(-(since - make) / tau);
    endfunction

    // path on-factors
    task automatic advance;
        real since;
        if (mode !== 1'b0 && mode !== 1'b1) begin
            if (started) $warning("spdt: MODE is %b at %t, the paths hold their state", mode, $realtime);
            turning = 1'b0;
        end else if (!started) begin
            started = 1'b1;
            last_mode = mode;
            k_tx = mode ? 1.0 : 0.0;
            k_rx = mode ? 0.0 : 1.0;
            // the first mode is taken as settled long ago
            edge_time = $realtime - 1e6;
            turning = 1'b0;
        end else begin
            if (mode != last_mode) begin
                last_mode = mode;
                edge_time = $realtime;
            end
            since = $realtime - edge_time;
            if (last_mode) begin
                k_rx = since < BREAK_RISE ? k_rx : 0.0;
                k_tx = rise(since, MAKE_RISE, TAU_RISE);
                turning = since < BREAK_RISE || k_tx != 1.0;
            end else begin
                k_tx = since < BREAK_FALL ? k_tx : 0.0;
                k_rx = rise(since, MAKE_FALL, TAU_FALL);
                turning = since < BREAK_FALL || k_rx != 1.0;
            end
        end
    endtask

    // envelopes
    task automatic evaluate;
        real g_tx, g_rx, g_iso;
        advance();
        if (started) begin
            g_tx = G_TX_OFF + (G_TX_ON - G_TX_OFF) * k_tx;
            g_rx = G_RX_OFF + (G_RX_ON - G_RX_OFF) * k_rx;
            g_iso = G_ISO_RX + (G_ISO_TX - G_ISO_RX) * k_tx;
            ant_out = rapp(g_tx * tx);
            // the TX leak adds to the received signal in phase, its worst case
            rx_out = g_rx * ant + g_iso * tx;
        end else begin
            ant_out = 0.0;
            rx_out = 0.0;
        end
    endtask

    // time to the next multiple of STEP
    // A time on the grid is only nearly a multiple in floating point, so a thousandth of a step
    // is allowed before it counts as the next one.
    function automatic real to_next_step();
        return ($floor($realtime / STEP + 1e-3) + 1.0) * STEP - $realtime;
    endfunction

    always @(mode, tx, ant) evaluate();

    // steps while a path turns on
    // They fall on multiples of STEP from time 0 wherever the MODE edge falls, so the outputs are
    // exactly those of the model polled every STEP.
    always begin
        wait (turning);
        #(to_next_step());
        evaluate();
    end

endmodule
