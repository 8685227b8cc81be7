// Pulkey gate-level bench
// The routed sequencer netlist, with the kit's cell models and one corner's SDF, around the
// real-number model with that corner's parameters. Run by flow/gate_level.sh, which passes
// +sdf=FILE and +corner=NAME and defines PULKEY_INDEX when the netlist has an index port.
// Icarus applies the SDF's path delays but not the cells' timing checks, so this run shows function
// with real delays; STA proves setup and hold.
`timescale 1ns/1ps

module gate_tb;

    // Clock and user side
    logic        clk = 1'b0;
    // Hold reset from time zero: the clock gate's latch and the cells start unknown, and a sen that
    // is unknown before reset would leave the model flagging misuse.
    logic        rst_n = 1'b0;
    logic        search = 1'b0;
    logic [15:0] key = '0;
    logic        write = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] data = '0;
    logic        pd = 1'b0;
    wire  [15:0] match;
    wire         hit, valid, late, ready;
`ifdef PULKEY_INDEX
    wire  [3:0]  index;
`endif

    // Macro pins
    wire  [15:0] mkey, wl, wdata, match_n;
    wire         sen, cb, wen, hdr_weak_n, hdr_main_n, iso, done_n;

    pulkey_seq sequencer (.*);
    pulkey_model macro (.key(mkey), .*);

    always #5 clk = ~clk;

    // Annotate the corner's delays
    string sdf_file;
    string corner;
    real   key_holdback;
    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file)) begin
            $display("gate_tb: no +sdf=FILE");
            $finish;
        end
        if (!$value$plusargs("corner=%s", corner)) corner = "unnamed";
        if (!$value$plusargs("key_holdback=%f", key_holdback)) begin
            $display("gate_tb: no +key_holdback=NS");
            $finish;
        end
        macro.key_holdback = key_holdback;
        $sdf_annotate(sdf_file, sequencer);
    end

    // Scoreboard state
    int          seed = 11;
    int          errors = 0;
    int          late_count = 0;
    int          checked = 0;
    logic [15:0] contents [16];
    logic [15:0] expected_match [$];
    realtime     launch_edges [$];
    realtime     last_edge = 0.0;
    logic        checking = 1'b0;
    logic        pd_taken = 1'b0;
    logic        write_taken = 1'b0;
    logic        search_taken = 1'b0;
    logic [15:0] expected;
    realtime     launched;

    // Measure the sequencer's own delays
    realtime     sen_delay_max = 0.0;
    realtime     cb_delay_max = 0.0;
    realtime     done_fall_time = 0.0;

    // Report a wrong output
    task automatic fail(string message);
        errors++;
        if (errors <= 20) $display("  FAIL %0t ns: %s", $realtime, message);
    endtask

    // Predict the flags of a key
    function automatic logic [15:0] predict(logic [15:0] searched);
        logic [15:0] flags;
        for (int word = 0; word < 16; word++) flags[word] = (contents[word] === searched);
        return flags;
    endfunction

    // Record each launch edge and the loop's delays
    always @(posedge sen) begin
        if (checking) begin
            launch_edges.push_back(last_edge);
            if ($realtime - last_edge > sen_delay_max) sen_delay_max = $realtime - last_edge;
        end
    end

    always @(negedge done_n) done_fall_time = $realtime;

    always @(posedge cb) begin
        if (checking && $realtime - done_fall_time > cb_delay_max) cb_delay_max = $realtime - done_fall_time;
    end

    // Count each time the model flags misuse
    always @(posedge macro.unknown) begin
        if (checking) fail("the model flagged misuse");
    end

    // Score each edge
    // The outputs are read at the edge, before the cells' delays let it change them.
    always @(posedge clk) begin
        if (checking) begin
            // Fold with XOR; $isunknown misreads concatenations over 64 bits in this Icarus.
            if (^{match, hit, valid, late, ready, mkey, sen, cb, wl, wdata, wen,
                  hdr_weak_n, hdr_main_n, iso} === 1'bx)
                fail($sformatf("X or Z on an output: match %b hit %b valid %b late %b ready %b sen %b cb %b",
                               match, hit, valid, late, ready, sen, cb));

            // Check the flags of a completed search
            if (valid === 1'b1) begin
                if (expected_match.size() == 0 || launch_edges.size() == 0) begin
                    fail("valid without a launched search");
                end else begin
                    expected = expected_match.pop_front();
                    launched = launch_edges.pop_front();
                    checked++;
                    if (match !== expected || hit !== |expected)
                        fail($sformatf("flags %h hit %b, expected %h", match, hit, expected));
`ifdef PULKEY_INDEX
                    if (hit === 1'b1 && index !== lowest(expected))
                        fail($sformatf("index %0d, expected %0d", index, lowest(expected)));
`endif
                    // A search is late when its flags come after the second edge from its launch.
                    if (late === 1'b1) late_count++;
                    if (late !== ($realtime > launched + 20.0005))
                        fail($sformatf("late %b for a search launched at the edge of %0t ns", late, launched));
                end
            end else if (late !== 1'b0) begin
                fail("late without valid");
            end

            // Take one request by priority
            pd_taken     = 1'b0;
            write_taken  = 1'b0;
            search_taken = 1'b0;
            if (ready === 1'b1) begin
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
        last_edge = $realtime;
    end

`ifdef PULKEY_INDEX
    // Find the lowest matching word
    function automatic logic [3:0] lowest(logic [15:0] flags);
        for (int word = 0; word < 16; word++) if (flags[word]) return 4'(word);
        return 4'd0;
    endfunction
`endif

    // Present requests inside the input window of the constraints
    // A request changes 1 ns after a rising edge, within the 2 ns that the flow allows the inputs.
    realtime last_rise = 0.0;
    always @(posedge clk) last_rise = $realtime;

    task automatic align();
        if (!(clk === 1'b1 && $realtime - last_rise <= 1.5)) begin
            @(posedge clk);
            #1;
        end
    endtask

    // Hold a request until taken
    // A model that flagged misuse ends the wait; the next step resets it.
    task automatic request_write(logic [3:0] address, logic [15:0] value);
        align();
        write = 1'b1;
        addr  = address;
        data  = value;
        do @(posedge clk); while (ready !== 1'b1 && !macro.unknown);
        #1 write = 1'b0;
    endtask

    task automatic request_search(logic [15:0] value);
        align();
        search = 1'b1;
        key    = value;
        do @(posedge clk); while (!(ready === 1'b1 && !write) && !macro.unknown);
        #1 search = 1'b0;
    endtask

    task automatic request_power_down(int cycles);
        align();
        pd = 1'b1;
        do @(posedge clk); while (!(ready === 1'b1 && !write && !search) && !macro.unknown);
        repeat (cycles) @(posedge clk);
        #1 pd = 1'b0;
    endtask

    // Pick a stored key, or one that misses by one bit
    function automatic logic [15:0] pick_key(logic missing);
        logic [15:0] value;
        value = contents[$unsigned($random(seed)) % 16];
        if (missing) value ^= 16'h0001 << ($unsigned($random(seed)) % 16);
        return value;
    endfunction

    // Run back-to-back searches, every fourth one missing
    task automatic search_burst(int count);
        for (int search_index = 0; search_index < count; search_index++)
            request_search(pick_key(search_index % 4 == 3));
    endtask

    // Wait until every search has shown its flags
    task automatic drain(string name);
        repeat (6) @(posedge clk);
        if (expected_match.size() != 0) begin
            fail($sformatf("%s: %0d accepted searches lost", name, expected_match.size()));
            expected_match.delete();
        end
        launch_edges.delete();
    endtask

    // Reset, wake and write every word
    // A reset also clears a model that flagged misuse, once the sequencer's outputs are clean.
    task automatic start();
        checking = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        expected_match.delete();
        launch_edges.delete();
        checking = 1'b1;
        for (int word = 0; word < 16; word++) request_write(word, $random(seed));
        drain("writes");
    endtask

    // Give the sen to done_n delay
    function automatic real own_delay();
        return macro.TIMER_NS + 20 * macro.REPLICA_STAGE_NS + macro.STROBE_NS;
    endfunction

    task automatic set_delay(real delay_ns);
        macro.search_scale = delay_ns / own_delay();
    endtask

    // Run one step of the sweep and tell whether it was clean
    int   step_errors;
    int   step_late;
    task automatic sweep_step(real delay_ns, output logic clean);
        int errors_before;
        int late_before;
        if (macro.unknown) start();
        set_delay(delay_ns);
        errors_before = errors;
        late_before   = late_count;
        search_burst(12);
        drain("sweep");
        step_errors = errors - errors_before;
        step_late   = late_count - late_before;
        clean = (step_errors == 0 && step_late == 0);
        $display("gate %s: sen to done_n %.2f ns, %0d late, %0d errors", corner, delay_ns, step_late, step_errors);
    endtask

    real  model_delay;
    real  delay;
    real  largest;
    logic clean;
    logic found;
    int   run_late;
    int   run_errors;
    int   run_searches;

    initial begin
        $timeformat(-9, 2, "", 0);
        for (int word = 0; word < 16; word++) contents[word] = 'x;
        model_delay = own_delay();
        $display("gate %s: model sen to done_n %.4f ns", corner, model_delay);

        // Reset, wake and write
        #1;
        start();
        $display("gate %s: reset, woke and wrote 16 words, %0d errors", corner, errors);

        // Search back to back at the model's own delay
        search_burst(24);
        for (int word = 0; word < 8; word++) request_search(pick_key(1'b1));
        // Copy word 3 into word 12, so that two words match and the lowest one counts
        request_write(4'd12, contents[3]);
        request_search(contents[3]);
        search_burst(11);
        request_power_down(3);
        search_burst(16);
        drain("own delay");
        run_late     = late_count;
        run_errors   = errors;
        run_searches = checked;
        $display("gate %s: %0d searches around a write and a power-down, %0d late, %0d errors",
                 corner, run_searches, run_late, run_errors);

        // Step the delay up until a search is late, or down until none is
        sweep_step(model_delay, clean);
        found = 1'b0;
        if (clean) begin
            largest = model_delay;
            for (int step = 1; step <= 100 && !found; step++) begin
                delay = model_delay + 0.1 * step;
                sweep_step(delay, clean);
                if (clean) largest = delay;
                else found = 1'b1;
            end
        end else begin
            for (int step = 1; model_delay - 0.1 * step > 0.05 && !found; step++) begin
                delay = model_delay - 0.1 * step;
                sweep_step(delay, clean);
                if (clean) begin
                    largest = delay;
                    found = 1'b1;
                end
            end
        end

        // Print the corner's figures
        // A sweep that found no boundary prints no delay figure, which fails the script.
        $display("searches = %0d", run_searches);
        $display("late = %0d", run_late);
        $display("errors = %0d", run_errors);
        $display("timer_ns = %.4f", macro.TIMER_NS);
        $display("model_delay_ns = %.4f", model_delay);
        if (found) begin
            $display("largest_delay_ns = %.4f", largest);
            $display("headroom_ns = %.4f", largest - model_delay);
        end else begin
            $display("gate %s: the sweep found no boundary", corner);
        end
        $display("clk_to_sen_ns = %.4f", sen_delay_max);
        $display("done_to_cb_ns = %.4f", cb_delay_max);
        $finish;
    end

    // Stop a hung run
    initial begin
        #200us;
        $display("gate_tb: timeout");
        $finish;
    end

endmodule
