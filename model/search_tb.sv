// Model search bench
// Runs the search bench's program and sequencer around the model, and prints
// the figures that the model bench compares with the transistor search: the
// search delay to match_n0 and to done_n, and the energy of the cycle that
// holds the second search.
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

    // Print the model's two search delays, and what the pins showed
    // A word slower than its replica never shows its flag, as cb clears it first, so the delays
    // are the model's own; the pins must agree with them wherever the edge came.
    initial begin
        #70;
        $display("model_delay_ns = %.4f", model.match_delay());
        $display("model_done_ns = %.4f", model.done_delay());
        $display("model_energy_pj = %.4f", energy_stop - energy_start);
        $display("pin_disagreements = %0d", disagree(match_fall, model.match_delay()) + disagree(done_fall, model.done_delay()));
        $finish;
    end

    // Count a pin edge that came at another time than the model's delay
    function automatic int disagree(realtime fall, real delay);
        if (fall < 0) return 0;
        return (fall - sen_rise - delay > 0.001 || sen_rise + delay - fall > 0.001) ? 1 : 0;
    endfunction
endmodule
