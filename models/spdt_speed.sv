// Simulation speed of the envelope model, with the switch idle or busy
`timescale 1ns / 1ps

module spdt_speed;
    logic mode;
    real tx, ant, ant_out, rx_out;
    string activity;
    real period;
    int edges;

    spdt dut (.mode(mode), .tx(tx), .ant(ant), .ant_out(ant_out), .rx_out(rx_out));

    // EMF peak of a 50 ohm source for an available power in dBm
    function automatic real emf(input real dbm);
        return $sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    initial begin
        void'($value$plusargs("activity=%s", activity));
        if (activity == "idle") begin
            period = 100e3;
            edges = 1000;
        end else if (activity == "busy") begin
            period = 10e3;
            edges = 1000;
        end
        void'($value$plusargs("edges=%d", edges));
        if (edges < 1) begin
            $display("spdt_speed: needs +activity=idle or +activity=busy, and +edges= above 0");
            $finish_and_return(1);
        end else begin
            // constant tones, one MODE edge in the middle of every period
            mode = 1'b0;
            tx = emf(0.0);
            ant = emf(-20.0);
            repeat (edges) begin
                #(period / 2.0) mode = ~mode;
                #(period / 2.0);
            end
            $display("spdt_speed: %s, %0d MODE edges, simulated_ms = %0g", activity, edges,
                    $realtime * 1e-6);
            $finish;
        end
    end
endmodule
