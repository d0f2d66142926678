// Self-checking testbench of the DPDT envelope model
`timescale 1ns / 1ps

module dpdt_tb;
    import dpdt_parameters::*;

    localparam int TX1 = 0, TX2 = 1, RX1 = 2, RX2 = 3;
    localparam int TX_ANT1 = 0, TX_ANT2 = 1, ANT1_RX = 2, ANT2_RX = 3, TX_RX = 4, ANT1_ANT2 = 5;

    logic mode, sel;
    real tx, ant1, ant2, ant1_out, ant2_out, rx_out;
    int failures = 0;
    bit watching = 1'b0;

    dpdt dut (.mode(mode), .sel(sel), .tx(tx), .ant1(ant1), .ant2(ant2),
            .ant1_out(ant1_out), .ant2_out(ant2_out), .rx_out(rx_out));

    function automatic string state_name(input int state);
        case (state)
            TX1: return "tx1";
            TX2: return "tx2";
            RX1: return "rx1";
            default: return "rx2";
        endcase
    endfunction

    function automatic real rapp(input real v, input real saturation, input real smoothness);
        return v / ((1.0 + (v / saturation) ** (2.0 * smoothness)) ** (1.0 / (2.0 * smoothness)));
    endfunction

    function automatic real table_gain(input int pair, input int state);
        real gains [0:3];
        case (pair)
            TX_ANT1: gains = '{G_TX_ANT1_TX1, G_TX_ANT1_TX2, G_TX_ANT1_RX1, G_TX_ANT1_RX2};
            TX_ANT2: gains = '{G_TX_ANT2_TX1, G_TX_ANT2_TX2, G_TX_ANT2_RX1, G_TX_ANT2_RX2};
            ANT1_RX: gains = '{G_ANT1_RX_TX1, G_ANT1_RX_TX2, G_ANT1_RX_RX1, G_ANT1_RX_RX2};
            ANT2_RX: gains = '{G_ANT2_RX_TX1, G_ANT2_RX_TX2, G_ANT2_RX_RX1, G_ANT2_RX_RX2};
            TX_RX:   gains = '{G_TX_RX_TX1, G_TX_RX_TX2, G_TX_RX_RX1, G_TX_RX_RX2};
            default: gains = '{G_ANT1_ANT2_TX1, G_ANT1_ANT2_TX2, G_ANT1_ANT2_RX1, G_ANT1_ANT2_RX2};
        endcase
        return gains[state];
    endfunction

    // expected outputs from the gains in want
    real want [0:5];
    real want_ant1, want_ant2, want_rx;

    task automatic expected_outputs;
        want_ant1 = rapp(want[TX_ANT1] * tx, VSAT_ANT1, P_ANT1) + want[ANT1_ANT2] * ant2;
        want_ant2 = rapp(want[TX_ANT2] * tx, VSAT_ANT2, P_ANT2) + want[ANT1_ANT2] * ant1;
        want_rx = want[ANT1_RX] * ant1 + want[ANT2_RX] * ant2 + want[TX_RX] * tx;
    endtask

    task automatic expect_near(input string what, input real got, input real expected,
            input real tolerance);
        if (!(got >= expected - tolerance && got <= expected + tolerance)) begin
            $display("FAIL %s at %0.2f ns: %g, expected %g +- %g", what, $realtime, got, expected,
                    tolerance);
            failures++;
        end
    endtask

    task automatic expect_outputs(input string what);
        expected_outputs();
        expect_near({what, ", ANT1"}, ant1_out, want_ant1, 1e-9);
        expect_near({what, ", ANT2"}, ant2_out, want_ant2, 1e-9);
        expect_near({what, ", RX"}, rx_out, want_rx, 1e-9);
    endtask

    // no unknown or non-finite output once the pins are driven
    always #0.01 if (watching) begin
        if (!(ant1_out == ant1_out) || !(ant2_out == ant2_out) || !(rx_out == rx_out)
                || ant1_out > 1e30 || ant1_out < -1e30 || ant2_out > 1e30 || ant2_out < -1e30
                || rx_out > 1e30 || rx_out < -1e30) begin
            $display("FAIL output not finite at %0.2f ns: %g %g %g", $realtime, ant1_out, ant2_out,
                    rx_out);
            failures++;
        end
    end

    // Every gain of a settled state, one source at a time, then the three sources back
    task automatic check_state(input int state);
        real saved_tx, saved_ant1, saved_ant2;
        string name;
        name = state_name(state);
        saved_tx = tx;
        saved_ant1 = ant1;
        saved_ant2 = ant2;

        tx = 0.01;
        ant1 = 0.0;
        ant2 = 0.0;
        #0.01;
        expect_near({name, ", TX to ANT1"}, ant1_out / tx, table_gain(TX_ANT1, state), 1e-6);
        expect_near({name, ", TX to ANT2"}, ant2_out / tx, table_gain(TX_ANT2, state), 1e-6);
        expect_near({name, ", TX to RX"}, rx_out / tx, table_gain(TX_RX, state), 1e-9);

        tx = 0.0;
        ant1 = 0.01;
        #0.01;
        expect_near({name, ", ANT1 to RX"}, rx_out / ant1, table_gain(ANT1_RX, state), 1e-9);
        expect_near({name, ", ANT1 to ANT2"}, ant2_out / ant1, table_gain(ANT1_ANT2, state), 1e-9);

        ant1 = 0.0;
        ant2 = 0.01;
        #0.01;
        expect_near({name, ", ANT2 to RX"}, rx_out / ant2, table_gain(ANT2_RX, state), 1e-9);
        expect_near({name, ", ANT2 to ANT1"}, ant1_out / ant2, table_gain(ANT1_ANT2, state), 1e-9);

        tx = saved_tx;
        ant1 = saved_ant1;
        ant2 = saved_ant2;
        #0.01;
    endtask

    // one move, from the settled state now to the state given
    // MODE edges (with or without SEL) are timed by MODE's direction, SEL edges by the mode.
    // Both pins move in one statement, or MODE first and SEL a step later at the same time.
    int moves_made [0:3][0:3];
    int state_now;

    task automatic move(input int next, input bit two_steps);
        real old_gain [0:5];
        real new_gain [0:5];
        real break_at, make_at, tau_of, edge_at, gap_level, final_level, reach;
        string label;
        bit new_mode, new_sel;
        label = {state_name(state_now), " to ", state_name(next)};
        new_mode = next == TX1 || next == TX2;
        new_sel = next == TX2 || next == RX2;
        if (new_mode != mode) begin
            break_at = new_mode ? BREAK_MODE_RISE : BREAK_MODE_FALL;
            make_at = new_mode ? MAKE_MODE_RISE : MAKE_MODE_FALL;
            tau_of = new_mode ? TAU_MODE_RISE : TAU_MODE_FALL;
        end else begin
            break_at = new_mode ? BREAK_SEL_TX : BREAK_SEL_RX;
            make_at = new_mode ? MAKE_SEL_TX : MAKE_SEL_RX;
            tau_of = new_mode ? TAU_SEL_TX : TAU_SEL_RX;
        end
        for (int pair = 0; pair < 6; pair++) begin
            old_gain[pair] = table_gain(pair, state_now);
            new_gain[pair] = table_gain(pair, next);
        end

        edge_at = $realtime;
        if (two_steps) begin
            mode = new_mode;
            #0 sel = new_sel;
        end else begin
            mode = new_mode;
            sel = new_sel;
        end

        // every gain as it was until the break
        for (int pair = 0; pair < 6; pair++) want[pair] = old_gain[pair];
        #(break_at - 0.2);
        expect_outputs({label, ", before the break"});

        // falling gains at their new value, rising ones still at their old
        for (int pair = 0; pair < 6; pair++)
            want[pair] = new_gain[pair] < old_gain[pair] ? new_gain[pair] : old_gain[pair];
        #0.4;
        expect_outputs({label, ", after the break"});
        #(make_at - break_at - 0.4);
        expect_outputs({label, ", before the make"});
        expected_outputs();
        gap_level = next == TX1 ? want_ant1 : next == TX2 ? want_ant2 : want_rx;

        // 90 % of the way up at make + tau ln 10
        for (int pair = 0; pair < 6; pair++) want[pair] = new_gain[pair];
        expected_outputs();
        final_level = next == TX1 ? want_ant1 : next == TX2 ? want_ant2 : want_rx;
        case (next)
            TX1: wait (ant1_out >= gap_level + 0.9 * (final_level - gap_level));
            TX2: wait (ant2_out >= gap_level + 0.9 * (final_level - gap_level));
            default: wait (rx_out >= gap_level + 0.9 * (final_level - gap_level));
        endcase
        reach = $realtime - edge_at;
        expect_near({label, ", 90 % of the new path"}, reach, make_at + tau_of * $ln(10.0), 0.12);

        // settled, and no longer stepping
        #(edge_at + make_at + 40.0 * tau_of - $realtime);
        expect_outputs({label, ", settled"});
        if (dut.turning !== 1'b0) begin
            $display("FAIL %s: the model still steps %0.2f ns after its make", label,
                    $realtime - edge_at - make_at);
            failures++;
        end
        check_state(next);
        moves_made[state_now][next]++;
        state_now = next;
        #5;
    endtask

    real previous_gain, gain, small_signal, held_ant1, held_ant2, held_rx, edge_at, reach;

    initial begin
        // reset: unknown pins leave the outputs at zero
        mode = 1'bx;
        sel = 1'bx;
        tx = 0.01;
        ant1 = 0.004;
        ant2 = 0.003;
        #5;
        expect_near("ANT1 with MODE and SEL unknown", ant1_out, 0.0, 0.0);
        expect_near("ANT2 with MODE and SEL unknown", ant2_out, 0.0, 0.0);
        expect_near("RX with MODE and SEL unknown", rx_out, 0.0, 0.0);
        mode = 1'b1;
        sel = 1'bz;
        #5;
        expect_near("ANT1 with SEL floating", ant1_out, 0.0, 0.0);
        expect_near("RX with SEL floating", rx_out, 0.0, 0.0);

        // the first known state is settled at once
        sel = 1'b0;
        watching = 1'b1;
        state_now = TX1;
        #0.01;
        for (int pair = 0; pair < 6; pair++) want[pair] = table_gain(pair, TX1);
        expect_outputs("tx1 from reset");
        check_state(TX1);
        #10;

        // gain falls as the drive rises, on each TX path with its own curve
        for (int path = 0; path < 2; path++) begin
            if (path == 1) move(TX2, 1'b0);
            ant1 = 0.0;
            ant2 = 0.0;
            tx = 0.1;
            #1;
            previous_gain = (path == 0 ? ant1_out : ant2_out) / tx;
            for (int step = 1; step <= 40; step++) begin
                tx = 0.1 * 10.0 ** (step / 20.0);
                #1;
                gain = (path == 0 ? ant1_out : ant2_out) / tx;
                if (!(gain < previous_gain)) begin
                    $display("FAIL ANT%0d gain %g at %g V is not below %g", path + 1, gain, tx,
                            previous_gain);
                    failures++;
                end
                previous_gain = gain;
            end
            if (path == 0)
                expect_near("ANT1 gain at 10 V", gain, rapp(G_TX_ANT1_TX1 * 10.0, VSAT_ANT1, P_ANT1) / 10.0, 1e-9);
            else
                expect_near("ANT2 gain at 10 V", gain, rapp(G_TX_ANT2_TX2 * 10.0, VSAT_ANT2, P_ANT2) / 10.0, 1e-9);
            small_signal = path == 0 ? G_TX_ANT1_TX1 : G_TX_ANT2_TX2;
            if (!(20.0 * $log10(gain / small_signal) < -1.0)) begin
                $display("FAIL ANT%0d gain at 10 V is only %g dB down", path + 1,
                        20.0 * $log10(gain / small_signal));
                failures++;
            end
            tx = 0.01;
            ant1 = 0.004;
            ant2 = 0.003;
            #10;
        end
        move(TX1, 1'b0);

        // the twelve moves
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++) moves_made[from][to] = 0;
        move(TX2, 1'b0);
        move(RX1, 1'b0);
        move(RX2, 1'b0);
        move(TX1, 1'b1);
        move(RX1, 1'b0);
        move(TX2, 1'b0);
        move(RX2, 1'b0);
        move(RX1, 1'b0);
        move(TX1, 1'b0);
        move(RX2, 1'b1);
        move(TX2, 1'b0);
        move(TX1, 1'b0);
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                if (from != to && moves_made[from][to] != 1) begin
                    $display("FAIL move %s to %s made %0d times", state_name(from), state_name(to),
                            moves_made[from][to]);
                    failures++;
                end

        // unknown pins in a settled state hold the outputs, and known ones again move nothing
        move(RX1, 1'b0);
        held_ant1 = ant1_out;
        held_ant2 = ant2_out;
        held_rx = rx_out;
        mode = 1'bx;
        #20;
        sel = 1'bz;
        #20;
        expect_near("ANT1 held with MODE unknown", ant1_out, held_ant1, 0.0);
        expect_near("ANT2 held with MODE unknown", ant2_out, held_ant2, 0.0);
        expect_near("RX held with MODE unknown", rx_out, held_rx, 0.0);
        mode = 1'b0;
        sel = 1'b0;
        #50;
        expect_near("RX after the pins return", rx_out, held_rx, 0.0);
        check_state(RX1);

        // MODE unknown in the gap of rx1 to tx1: the gap's outputs hold, and the move resumes
        edge_at = $realtime;
        mode = 1'b1;
        #(BREAK_MODE_RISE + 0.2);
        held_ant1 = ant1_out;
        held_rx = rx_out;
        mode = 1'bx;
        #(MAKE_MODE_RISE + 10.0);
        expect_near("ANT1 held in the gap", ant1_out, held_ant1, 0.0);
        expect_near("RX held in the gap", rx_out, held_rx, 0.0);
        mode = 1'b1;
        reach = $realtime - edge_at;
        #0;
        for (int pair = 0; pair < 6; pair++) want[pair] = table_gain(pair, TX1);
        for (int pair = 0; pair < 6; pair++)
            if (table_gain(pair, TX1) > table_gain(pair, RX1))
                want[pair] = table_gain(pair, RX1) + (table_gain(pair, TX1) - table_gain(pair, RX1))
                        * (1.0 - $exp(-(reach - MAKE_MODE_RISE) / TAU_MODE_RISE));
        expect_outputs("rx1 to tx1 resumed after MODE unknown");
        #(40.0 * TAU_MODE_RISE);
        check_state(TX1);
        state_now = TX1;

        // SEL unknown in the gap of tx1 to tx2, then both pins to rx2: a MODE fall from the held gains
        sel = 1'b1;
        #(BREAK_SEL_TX + 0.2);
        for (int pair = 0; pair < 6; pair++)
            want[pair] = table_gain(pair, TX2) < table_gain(pair, TX1) ? table_gain(pair, TX2)
                    : table_gain(pair, TX1);
        sel = 1'bx;
        #30;
        expect_outputs("tx1 to tx2 held with SEL unknown");
        edge_at = $realtime;
        mode = 1'b0;
        sel = 1'b1;
        #(BREAK_MODE_FALL - 0.2);
        expect_outputs("held gains to rx2, before the break");
        for (int pair = 0; pair < 6; pair++)
            if (table_gain(pair, RX2) < want[pair]) want[pair] = table_gain(pair, RX2);
        #0.4;
        expect_outputs("held gains to rx2, after the break");
        expected_outputs();
        held_rx = want_rx;
        for (int pair = 0; pair < 6; pair++) want[pair] = table_gain(pair, RX2);
        expected_outputs();
        wait (rx_out >= held_rx + 0.9 * (want_rx - held_rx));
        expect_near("held gains to rx2, 90 % of the new path", $realtime - edge_at,
                MAKE_MODE_FALL + TAU_MODE_FALL * $ln(10.0), 0.12);
        #(40.0 * TAU_MODE_FALL);
        check_state(RX2);

        if (failures == 0) begin
            $display("dpdt_tb: PASS");
            $finish;
        end
        $fatal(1, "dpdt_tb: %0d failures", failures);
    end

    initial begin
        #5000;
        $fatal(1, "dpdt_tb: timed out");
    end
endmodule
