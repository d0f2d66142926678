// Records of the DPDT envelope model for its bench: AM-AM of both TX paths and the twelve moves
`timescale 1ns / 1ps

module dpdt_sweep;
    logic mode, sel;
    real tx, ant1, ant2, ant1_out, ant2_out, rx_out;
    string am_file, record_file;
    int am, record;
    real power, first_power, last_power, step_db;
    real gain_ant1 [$];

    // states of the twelve moves, MODE then SEL: tx1 tx2 rx1 rx2 tx1 rx1 tx2 rx2 rx1 tx1 rx2 tx2 tx1
    logic [1:0] pins [0:12] = '{2'b10, 2'b11, 2'b00, 2'b01, 2'b10, 2'b00, 2'b11, 2'b01, 2'b00,
            2'b10, 2'b01, 2'b11, 2'b10};

    dpdt dut (.mode(mode), .sel(sel), .tx(tx), .ant1(ant1), .ant2(ant2),
            .ant1_out(ant1_out), .ant2_out(ant2_out), .rx_out(rx_out));

    // EMF peak of a 50 ohm source for an available power in dBm
    function automatic real emf(input real dbm);
        return $sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    initial begin
        if (!$value$plusargs("am=%s", am_file) || !$value$plusargs("record=%s", record_file)) begin
            $display("dpdt_sweep: needs +am=FILE and +record=FILE");
            $finish_and_return(1);
        end
        if (!$value$plusargs("from=%f", first_power)) first_power = 4.0;
        if (!$value$plusargs("to=%f", last_power)) last_power = 30.0;
        if (!$value$plusargs("step=%f", step_db)) step_db = 0.5;
        am = $fopen(am_file, "w");
        record = $fopen(record_file, "w");
        if (am == 0 || record == 0) begin
            $display("dpdt_sweep: cannot write %s or %s", am_file, record_file);
            $finish_and_return(1);
        end

        // power staircase in tx1, then the same in tx2
        ant1 = 0.0;
        ant2 = 0.0;
        mode = 1'b1;
        sel = 1'b0;
        tx = emf(first_power);
        #10;
        for (int index = 0; first_power + index * step_db <= last_power + 1e-9; index++) begin
            tx = emf(first_power + index * step_db);
            #1;
            gain_ant1.push_back(20.0 * $log10(2.0 * ant1_out / tx));
        end
        sel = 1'b1;
        #200;
        $fdisplay(am, "pin_dbm gain_ant1_db gain_ant2_db");
        for (int index = 0; index < gain_ant1.size(); index++) begin
            power = first_power + index * step_db;
            tx = emf(power);
            #1;
            $fdisplay(am, "%.4f %.6f %.6f", power, gain_ant1[index], 20.0 * $log10(2.0 * ant2_out / tx));
        end
        $fclose(am);

        // The twelve moves three times over, 100 ns apart: 0 dBm at TX, -20 dBm at ANT1 and
        // -26 dBm at ANT2, the envelopes sampled every 0.25 ns.
        tx = emf(0.0);
        ant1 = emf(-20.0);
        ant2 = emf(-26.0);
        {mode, sel} = pins[0];
        #200;
        $fdisplay(record, "time_ns mode sel ant1_out_v ant2_out_v rx_out_v");
        repeat (3) begin
            for (int move = 1; move <= 12; move++) begin
                {mode, sel} = pins[move];
                repeat (400) begin
                    #0.25;
                    $fdisplay(record, "%.2f %0d %0d %.6e %.6e %.6e", $realtime, mode, sel, ant1_out,
                            ant2_out, rx_out);
                end
            end
        end
        $fclose(record);
        $finish;
    end
endmodule
