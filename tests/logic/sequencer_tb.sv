// Sequencer testbench with scoreboard
`timescale 1ns/1ps

module sequencer_tb;

    `include "harness.svh"

    // Scoreboard state
    int          failures = 0;
    int          checked_searches = 0;
    logic [15:0] contents [16];
    logic [15:0] expected_match [$];
    realtime     launch_times [$];
    realtime     done_rise_times [$];
    realtime     done_rise_time;
    int          launches = 0;
    int          multiple_hits = 0;
    int          rises = 0;
    logic        check_outputs = 1'b0;
    logic        pd_taken = 1'b0;
    logic        write_taken = 1'b0;
    logic        search_taken = 1'b0;

    logic [15:0] expected;
    realtime     launched;
    logic [3:0]  address;
    real         fall_times [4] = '{9.5, 10.0, 10.5, 15.0};

    // Report a failure
    task automatic fail(string message);
        failures++;
        if (failures <= 20) $display("  FAIL %0t ns: %s", $realtime, message);
    endtask

    // Predict the flags of a key
    function automatic logic [15:0] predict(logic [15:0] searched);
        logic [15:0] flags;
        for (int index = 0; index < 16; index++) flags[index] = (contents[index] === searched);
        return flags;
    endfunction

    // Predict the encoder's index
    function automatic logic [3:0] lowest(logic [15:0] flags);
        for (int index = 0; index < 16; index++) if (flags[index]) return 4'(index);
        return 4'd0;
    endfunction

    // Record launches and resets
    always @(posedge sen) begin
        if (check_outputs) begin
            launch_times.push_back($realtime);
            launches++;
        end
    end

    always @(posedge done_n) begin
        if (check_outputs && rises < launches) begin
            done_rise_times.push_back($realtime);
            rises++;
        end
    end

    // Score each edge
    // The outputs and requests are read before the edge updates them.
    always @(posedge clk) begin
        if (check_outputs) begin
            // Fold with XOR; $isunknown misreads concatenations over 64 bits in this Icarus.
            if (^{match, hit, index, valid, late, ready, mkey, sen, cb, wl, wdata, wen,
                  hdr_weak_n, hdr_main_n, iso} === 1'bx)
                fail($sformatf("X or Z on a sequencer output: match %b hit %b index %b valid %b late %b ready %b mkey %b sen %b cb %b wl %b wdata %b wen %b headers %b%b iso %b", match, hit, index, valid, late, ready, mkey, sen, cb, wl, wdata, wen, hdr_weak_n, hdr_main_n, iso));
            if (sequencer.pending && !sequencer.busy) fail("search pending with nothing busy");
            if (sequencer.state > 3'd6) fail("state out of range");

            // Check the flags of a completed search
            if (valid) begin
                if (expected_match.size() == 0 || launch_times.size() == 0 ||
                    done_rise_times.size() == 0) begin
                    fail("valid without an accepted search");
                end else begin
                    expected = expected_match.pop_front();
                    launched = launch_times.pop_front();
                    done_rise_time = done_rise_times.pop_front();
                    checked_searches++;
                    if (match !== expected || hit !== |expected)
                        fail($sformatf("flags %h, expected %h", match, expected));
                    if (index !== lowest(expected))
                        fail($sformatf("index %0d for flags %h, expected %0d", index, expected, lowest(expected)));
                    if ($countones(expected) > 1) multiple_hits++;
                    // Flags read at this edge were loaded at the edge before.
                    if (late !== ($realtime > launched + 20.0005))
                        fail($sformatf("late %b for a search launched at %0t ns", late, launched));
                    if (done_rise_time < $realtime - 20.0005 || done_rise_time > $realtime - 10.0)
                        fail($sformatf("flags loaded at an edge %0t ns after done_n rose",
                                       $realtime - 10.0 - done_rise_time));
                end
            end else if (late) begin
                fail("late without valid");
            end

            // Take one request by priority
            pd_taken     = 1'b0;
            write_taken  = 1'b0;
            search_taken = 1'b0;
            if (ready) begin
                if (write) begin
                    contents[addr] = data;
                    write_taken    = 1'b1;
                end else if (search) begin
                    expected_match.push_back(predict(key));
                    search_taken = 1'b1;
                end else if (pd) begin
                    pd_taken = 1'b1;
                end
            end
        end
    end

    // Check power-down entry
    always @(posedge clk) begin
        #1;
        if (check_outputs && pd_taken && iso !== 1'b1) fail("power-down taken but iso low");
    end

    // Present requests 1 ns after a rising edge
    // The sequencer takes a key while clk is high, so requests change in the input window of the
    // constraints, 2 ns after the edge at the latest.
    realtime last_rise = 0.0;
    always @(posedge clk) last_rise = $realtime;

    task automatic align();
        if (!(clk === 1'b1 && $realtime - last_rise <= 1.5)) begin
            @(posedge clk);
            #1;
        end
    endtask

    // Hold a request until taken
    task automatic request_write(logic [3:0] address, logic [15:0] value);
        align();
        write = 1'b1;
        addr  = address;
        data  = value;
        do @(posedge clk); while (!ready);
        #1 write = 1'b0;
    endtask

    task automatic request_search(logic [15:0] value);
        align();
        search = 1'b1;
        key    = value;
        do @(posedge clk); while (!(ready && !write));
        #1 search = 1'b0;
    endtask

    task automatic request_power_down(int cycles);
        pd = 1'b1;
        do @(posedge clk); while (!(ready && !write && !search));
        repeat (cycles) @(posedge clk);
        #1 pd = 1'b0;
    endtask

    // Wait until every search has shown its flags
    task automatic drain(string name);
        repeat (6) @(posedge clk);
        if (expected_match.size() != 0) begin
            fail($sformatf("%s: %0d accepted searches lost", name, expected_match.size()));
            expected_match.delete();
        end
        launch_times.delete();
        done_rise_times.delete();
        rises = launches;
    endtask

    // Set the macro's speed
    // Scale the model's own done_n delay, so that done_n falls fall_ns after sen.
    task automatic set_done_fall(real fall_ns);
        macro.search_scale = 1.0;
        macro.search_scale = fall_ns / macro.done_delay();
    endtask

    // Run back-to-back searches
    task automatic search_burst(int count);
        for (int index = 0; index < count; index++) request_search(contents[$urandom_range(15)] ^ ($urandom_range(3) == 0 ? 16'h0001 << $urandom_range(15) : 16'h0));
    endtask

    int   start_failures;
    int   start_searches;
    real  energy_start;
    int   searches_start;

    // Report a case
    task automatic report(string name);
        $display("case %-34s searches %4d  failures %0d", name,
                 checked_searches - start_searches, failures - start_failures);
        start_failures = failures;
        start_searches = checked_searches;
    endtask

    initial begin
        for (int index = 0; index < 16; index++) contents[index] = 'x;
        start_failures = 0;
        start_searches = 0;

        // Reset and wake
        $timeformat(-9, 2, "", 0);
        #1 rst_n = 1'b0;
        #22 rst_n = 1'b1;
        check_outputs = 1'b1;
        repeat (4) @(posedge clk);
        if (iso !== 1'b0 || hdr_weak_n !== 1'b0 || hdr_main_n !== 1'b0) fail("not awake after reset");
        report("reset and wake-up");

        // Write every word
        for (int index = 0; index < 16; index++) request_write(index, $urandom());
        drain("writes");
        report("writes");

        // Search back to back
        energy_start   = macro.energy_pj;
        searches_start = macro.searches;
        for (int index = 0; index < 16; index++) request_search(contents[index]);
        search_burst(48);
        drain("back-to-back searches");
        $display("     model energy %.2f pJ per search",
                 (macro.energy_pj - energy_start) / (macro.searches - searches_start));
        report("back-to-back searches");

        // Search duplicate words for the encoder
        // Two or three words share each value, so the index must pick the lowest.
        for (int index = 0; index < 16; index++) request_write(index, 16'h5a00 | 16'(index % 5));
        drain("duplicate writes");
        for (int index = 0; index < 5; index++) request_search(16'h5a00 | 16'(index));
        request_search(16'h5a05);
        search_burst(10);
        drain("duplicate searches");
        $display("     searches that matched several words %0d", multiple_hits);
        if (multiple_hits < 5) fail("fewer than five searches matched several words");
        report("several matches and the encoder");
        for (int index = 0; index < 16; index++) request_write(index, $urandom());
        drain("writes");

        // Search during and right after writes
        for (int index = 0; index < 16; index++) begin
            fork
                request_write($urandom_range(15), $urandom());
                begin
                    repeat (index % 3) @(posedge clk);
                    request_search(contents[$urandom_range(15)]);
                end
            join
            request_search(contents[$urandom_range(15)]);
        end
        drain("searches around writes");
        report("searches during and after writes");

        // Request power-down in every cycle of a write
        for (int cycle = 0; cycle < 3; cycle++) begin
            address = $urandom_range(15);
            fork
                request_write(address, $urandom());
                begin
                    @(negedge clk);
                    repeat (cycle) @(negedge clk);
                    request_power_down(3);
                end
            join
            request_search(contents[address]);
            drain("power-down in a write");
        end
        report("power-down in every write cycle (R6)");

        // Request power-down in every cycle of a search
        for (int cycle = 0; cycle < 3; cycle++) begin
            fork
                search_burst(2);
                begin
                    @(negedge clk);
                    repeat (cycle) @(negedge clk);
                    request_power_down(2);
                end
            join
            search_burst(2);
            drain("power-down in a search");
        end
        report("power-down in every search cycle (R6)");

        // Finish searches late
        foreach (fall_times[index]) begin
            set_done_fall(fall_times[index]);
            search_burst(8);
            drain("late window");
            report($sformatf("done_n falling at %.1f ns (C4)", fall_times[index]));
        end
        macro.search_scale = 1.0;

        // Mix every request
        align();
        for (int cycle = 0; cycle < 400; cycle++) begin
            if (!write && $urandom_range(3) == 0) begin
                write = 1'b1;
                addr  = $urandom_range(15);
                data  = $urandom_range(3) == 0 ? contents[$urandom_range(15)] : $urandom();
            end
            if (!search && $urandom_range(1) == 0) begin
                search = 1'b1;
                key    = contents[$urandom_range(15)];
            end
            if (!pd && $urandom_range(15) == 0) pd = 1'b1;
            else if (pd && sequencer.state == 3'd4 && $urandom_range(2) == 0) pd = 1'b0;
            @(posedge clk);
            #1;
            if (write_taken) write = 1'b0;
            if (search_taken) search = 1'b0;
        end
        write = 1'b0;
        search = 1'b0;
        pd = 1'b0;
        repeat (4) @(posedge clk);
        drain("request mix");
        report("every mix of requests (C3)");

        // Move done_n rising across a clk edge
        for (int step = -20; step <= 20; step++) begin
            set_done_fall(10.0 + step * 0.01 - macro.RESET_NS);
            search_burst(4);
            drain("done_n sweep");
        end
        macro.search_scale = 1.0;
        report("done_n rising swept in 10 ps steps (F8)");

        $display("searches checked %0d", checked_searches);
        $display("sequencer_failures = %0d", failures);
        $finish;
    end

    // Stop a hung run
    initial begin
        #50us;
        $display("sequencer_tb: timeout");
        $display("sequencer_failures = %0d", failures + 1);
        $finish;
    end

endmodule
