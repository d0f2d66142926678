// Self-checking testbench of the envelope model
`timescale 1ns / 1ps

module spdt_tb;
    import spdt_parameters::*;

    logic mode;
    real tx, ant, ant_out, rx_out;
    int failures = 0;
    bit watching = 1'b0;

    spdt dut (.mode(mode), .tx(tx), .ant(ant), .ant_out(ant_out), .rx_out(rx_out));

    function automatic real rapp(input real v);
        return v / ((1.0 + (v / VSAT) ** (2.0 * P)) ** (1.0 / (2.0 * P)));
    endfunction

    task automatic expect_near(input string what, input real got, input real want, input real tolerance);
        if (!(got >= want - tolerance && got <= want + tolerance)) begin
            $display("FAIL %s at %0.2f ns: %g, expected %g +- %g", what, $realtime, got, want, tolerance);
            failures++;
        end
    endtask

    // no unknown or non-finite output once MODE is driven
    always #0.01 if (watching) begin
        if (!(ant_out == ant_out) || !(rx_out == rx_out) || ant_out > 1e30 || ant_out < -1e30
                || rx_out > 1e30 || rx_out < -1e30) begin
            $display("FAIL output not finite at %0.2f ns: ant_out %g rx_out %g", $realtime, ant_out, rx_out);
            failures++;
        end
    end

    real edge_at, reach, previous_gain, gain;

    initial begin
        // TX mode from the start
        mode = 1'b1;
        tx = 0.1;
        ant = 0.05;
        #0.02 watching = 1'b1;
        #10;
        expect_near("TX small-signal gain", ant_out / tx, G_TX_ON, 1e-3 * G_TX_ON);
        expect_near("RX in TX mode", rx_out, G_RX_OFF * ant + G_ISO_TX * tx, 1e-9);

        // gain falls as the drive rises
        previous_gain = ant_out / tx;
        for (int step = 1; step <= 40; step++) begin
            tx = 0.1 * 10.0 ** (step / 20.0);
            #1;
            gain = ant_out / tx;
            if (!(gain < previous_gain)) begin
                $display("FAIL gain %g at %g V is not below %g", gain, tx, previous_gain);
                failures++;
            end
            previous_gain = gain;
        end
        expect_near("gain at 10 V", gain, rapp(G_TX_ON * 10.0) / 10.0, 1e-6);
        if (!(20.0 * $log10(gain / G_TX_ON) < -1.0)) begin
            $display("FAIL gain at 10 V is only %g dB down", 20.0 * $log10(gain / G_TX_ON));
            failures++;
        end

        // TX to RX: TX path breaks, RX path makes
        tx = 0.1;
        #10;
        mode = 1'b0;
        edge_at = $realtime;
        #(BREAK_FALL - 0.2);
        expect_near("TX path before its break", ant_out, G_TX_ON * tx, 1e-3);
        #0.4;
        expect_near("TX path after its break", ant_out, G_TX_OFF * tx, 1e-6);
        #(MAKE_FALL - BREAK_FALL - 0.4);
        expect_near("RX path before its make", rx_out, G_RX_OFF * ant + G_ISO_RX * tx, 1e-6);
        wait (rx_out >= G_RX_OFF * ant + G_ISO_RX * tx + 0.9 * (G_RX_ON - G_RX_OFF) * ant);
        reach = $realtime - edge_at;
        expect_near("TX to RX, 90 % of the RX envelope", reach, MAKE_FALL + TAU_FALL * $ln(10.0), 0.12);
        #40;
        expect_near("RX gain", (rx_out - G_ISO_RX * tx) / ant, G_RX_ON, 1e-3 * G_RX_ON);

        // RX to TX
        mode = 1'b1;
        edge_at = $realtime;
        #(BREAK_RISE - 0.2);
        expect_near("RX path before its break", rx_out, G_RX_ON * ant + G_ISO_RX * tx, 1e-3);
        #0.4;
        expect_near("RX path after its break", rx_out, G_RX_OFF * ant + G_ISO_RX * tx, 1e-6);
        #(MAKE_RISE - BREAK_RISE - 0.4);
        expect_near("TX path before its make", ant_out, G_TX_OFF * tx, 1e-6);
        wait (ant_out >= G_TX_OFF * tx + 0.9 * (G_TX_ON - G_TX_OFF) * tx);
        reach = $realtime - edge_at;
        expect_near("RX to TX, 90 % of the TX envelope", reach, MAKE_RISE + TAU_RISE * $ln(10.0), 0.12);
        #40;
        expect_near("TX gain back", ant_out / tx, G_TX_ON, 1e-3 * G_TX_ON);

        if (failures == 0) begin
            $display("spdt_tb: PASS");
            $finish;
        end
        $fatal(1, "spdt_tb: %0d failures", failures);
    end

    initial begin
        #2000;
        $fatal(1, "spdt_tb: timed out");
    end
endmodule
