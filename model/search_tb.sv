// Model search bench
// Runs the search bench's program and sequencer around the model, and prints
// the same figures that the model bench reads from the transistor search:
// the second search's delay from the sen pin to match_n0 and to done_n, and the
// energy of the cycle that holds it.
`timescale 1ns/1ps

module search_tb;
    // Name the program's pins; those that rest high come inverted
    logic [15:0] match_n, mkey, wl, wdata;
    logic        done_n, sen, cb_n, wen, hdr_weak, hdr_main, iso_n, clk, valid, hit;

    pulkey_program #(.TEST(2)) program_under_test (.*);
    pulkey_model model (.key(mkey), .sen(sen), .cb(!cb_n), .wl(wl), .wdata(wdata), .wen(wen),
                        .hdr_weak_n(!hdr_weak), .hdr_main_n(!hdr_main), .iso(!iso_n),
                        .match_n(match_n), .done_n(done_n));

    // Load the words that the transistor bench starts with
    initial begin
        #0.001;
        for (int w = 0; w < 16; w++) model.word[w] = program_under_test.preset_word(w);
    end

    // Time the search accepted after 34 ns, as the transistor bench does
    realtime sen_rise = -1, match_fall = -1, done_fall = -1;
    real     energy_start = 0, energy_stop = 0;

    always @(posedge sen) if ($realtime > 34 && sen_rise < 0) sen_rise = $realtime;
    always @(negedge match_n[0]) if (sen_rise > 0 && match_fall < 0) match_fall = $realtime;
    always @(negedge done_n) if (sen_rise > 0 && done_fall < 0) done_fall = $realtime;

    // Read the energy over the cycle of that search
    initial begin
        #34.9 energy_start = model.energy_pj;
        #10   energy_stop  = model.energy_pj;
    end

    // Print the figures; a missing edge prints no figure
    initial begin
        #70;
        if (match_fall > 0) $display("model_delay_ns = %.4f", match_fall - sen_rise);
        if (done_fall > 0) $display("model_done_ns = %.4f", done_fall - sen_rise);
        $display("model_energy_pj = %.4f", energy_stop - energy_start);
        $finish;
    end
endmodule
