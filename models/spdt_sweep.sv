// Records of the envelope model for the model bench: the AM-AM staircase and a long MODE sequence
`timescale 1ns / 1ps

module spdt_sweep;
    logic mode;
    real tx, ant, ant_out, rx_out;
    string am_file, record_file;
    int am, record;
    real power, first_power, last_power, step_db;

    spdt dut (.mode(mode), .tx(tx), .ant(ant), .ant_out(ant_out), .rx_out(rx_out));

    // EMF peak of a 50 ohm source for an available power in dBm
    function automatic real emf(input real dbm);
        return $sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    initial begin
        if (!$value$plusargs("am=%s", am_file) || !$value$plusargs("record=%s", record_file)) begin
            $display("spdt_sweep: needs +am=FILE and +record=FILE");
            $finish_and_return(1);
        end
        if (!$value$plusargs("from=%f", first_power)) first_power = 4.0;
        if (!$value$plusargs("to=%f", last_power)) last_power = 30.0;
        if (!$value$plusargs("step=%f", step_db)) step_db = 0.5;
        am = $fopen(am_file, "w");
        record = $fopen(record_file, "w");
        if (am == 0 || record == 0) begin
            $display("spdt_sweep: cannot write %s or %s", am_file, record_file);
            $finish_and_return(1);
        end

        // TX mode, power staircase
        mode = 1'b1;
        ant = 0.0;
        tx = emf(first_power);
        #10;
        $fdisplay(am, "pin_dbm gain_db");
        for (int index = 0; first_power + index * step_db <= last_power + 1e-9; index++) begin
            power = first_power + index * step_db;
            tx = emf(power);
            #1;
            $fdisplay(am, "%.4f %.6f", power, 20.0 * $log10(2.0 * ant_out / tx));
        end
        $fclose(am);

        // A long sequence: 0 dBm at TX and -20 dBm at ANT, MODE toggled every 100 ns 40 times,
        // the envelopes sampled every 0.25 ns.
        tx = emf(0.0);
        ant = emf(-20.0);
        $fdisplay(record, "time_ns mode ant_out_v rx_out_v");
        for (int toggle = 0; toggle < 40; toggle++) begin
            mode = ~mode;
            repeat (400) begin
                #0.25;
                $fdisplay(record, "%.2f %0d %.6e %.6e", $realtime, mode, ant_out, rx_out);
            end
        end
        $fclose(record);
        $finish;
    end
endmodule
