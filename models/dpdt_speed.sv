// Simulation speed of the DPDT envelope model, with the switch idle or busy
`timescale 1ns / 1ps

module dpdt_speed;
    logic mode, sel;
    real tx, ant1, ant2, ant1_out, ant2_out, rx_out;
    string activity;
    real period;
    int moves;

    // the twelve moves in turn, MODE then SEL, from tx1
    logic [1:0] pins [0:11] = '{2'b11, 2'b00, 2'b01, 2'b10, 2'b00, 2'b11, 2'b01, 2'b00, 2'b10,
            2'b01, 2'b11, 2'b10};

    dpdt dut (.mode(mode), .sel(sel), .tx(tx), .ant1(ant1), .ant2(ant2),
            .ant1_out(ant1_out), .ant2_out(ant2_out), .rx_out(rx_out));

    // EMF peak of a 50 ohm source for an available power in dBm
    function automatic real emf(input real dbm);
        return $sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    initial begin
        void'($value$plusargs("activity=%s", activity));
        // 200 moves each, about 5 CPU seconds at 25 ms a move
        if (activity == "idle") begin
            period = 100e3;
            moves = 200;
        end else if (activity == "busy") begin
            period = 10e3;
            moves = 200;
        end
        void'($value$plusargs("moves=%d", moves));
        if (moves < 1) begin
            $display("dpdt_speed: needs +activity=idle or +activity=busy, and +moves= above 0");
            $finish_and_return(1);
        end else begin
            // constant tones, one move in the middle of every period
            {mode, sel} = 2'b10;
            tx = emf(0.0);
            ant1 = emf(-20.0);
            ant2 = emf(-26.0);
            for (int move = 0; move < moves; move++) begin
                #(period / 2.0) {mode, sel} = pins[move % 12];
                #(period / 2.0);
            end
            $display("dpdt_speed: %s, %0d moves, simulated_ms = %0g", activity, moves,
                    $realtime * 1e-6);
            $finish;
        end
    end
endmodule
