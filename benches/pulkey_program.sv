// Pulkey bench program
`timescale 1ns/100ps

module pulkey_program #(
    parameter int TEST = 0
) (
    input  logic [15:0] match_n,
    input  logic        done_n,
    output logic [15:0] mkey,
    output logic        sen,
    output logic        cb_n,
    output logic [15:0] wl,
    output logic [15:0] wdata,
    output logic        wen,
    output logic        hdr_weak,
    output logic        hdr_main,
    output logic        iso_n,
    output logic        clk,
    output logic        valid,
    output logic        hit
);

    localparam int SMOKE = 0, PATTERN = 1, SEARCH = 2, ENERGY = 3, RETENTION = 4, WAKEUP = 5, SKEW = 6;

    logic        rst_n;
    logic        search;
    logic [15:0] key;
    logic        write;
    logic [3:0]  addr;
    logic [15:0] data;
    logic        pd;
    logic [15:0] match;
    logic        late;
    logic [3:0]  index;
    logic        ready;

    logic        cb;
    logic        hdr_weak_n;
    logic        hdr_main_n;
    logic        iso;

    pulkey_seq sequencer (.*);

    // Invert the pins that rest high; the harness inverts them back
    // d_cosim starts every output low and sends the first values only after its delay, so a pin that
    // rests high is sent as its complement, and starts at its reset level.
    assign cb_n     = !cb;
    assign hdr_weak = !hdr_weak_n;
    assign hdr_main = !hdr_main_n;
    assign iso_n    = !iso;

    // Stored contents as the bench expects them
    logic [15:0] expected_word [16];
    logic [15:0] pending_key [$];
    int          errors = 0;
    int          false_matches = 0;
    int          missed_matches = 0;
    int          late_searches = 0;
    int          searches = 0;

    // Run the clock, first rising edge at 5 ns
    initial clk = 1'b0;
    always #5 clk = !clk;

    // Check every reported search
    always @(posedge clk) begin
        if (valid) begin
            logic [15:0] searched;
            logic [15:0] wanted;
            searched = pending_key.pop_front();
            for (int w = 0; w < 16; w++) begin
                wanted[w] = (expected_word[w] == searched);
            end
            for (int w = 0; w < 16; w++) begin
                if (match[w] && !wanted[w]) false_matches++;
                if (!match[w] && wanted[w]) missed_matches++;
            end
            if (late) late_searches++;
            if (match != wanted || late || hit != |wanted) begin
                $display("program: search %04h at %0t ns gave %04h, expected %04h%s", searched, $time, match, wanted,
                         late ? " (late)" : "");
            end
        end
    end

    // Present one request until an edge accepts it
    task automatic request(input logic is_write, input logic is_search, input logic is_pd,
                           input logic [3:0] address, input logic [15:0] value);
        write  = is_write;
        search = is_search;
        pd     = is_pd;
        addr   = address;
        data   = value;
        key    = value;
        do @(posedge clk); while (!ready);
        if (is_search) pending_key.push_back(value);
        #1;
        write  = 1'b0;
        search = 1'b0;
        if (!is_pd) pd = 1'b0;
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] value);
        request(1'b1, 1'b0, 1'b0, address, value);
        expected_word[address] = value;
    endtask

    task automatic search_key(input logic [15:0] value);
        request(1'b0, 1'b1, 1'b0, 4'd0, value);
        searches++;
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) @(posedge clk);
        #1;
    endtask

    // Drain the last results and report
    bit reported = 1'b0;

    task automatic report(input int stalled);
        if (reported) return;
        reported = 1'b1;
        if (pending_key.size() != 0) begin
            $display("program: %0d searches never reported", pending_key.size());
            missed_matches += pending_key.size();
        end
        errors = false_matches + missed_matches + late_searches + stalled;
        $display("program: %0d searches, %0d false, %0d missed, %0d late", searches, false_matches, missed_matches,
                 late_searches);
        $display("errors = %0d", errors);
        $display("false_matches = %0d", false_matches);
        $display("missed_matches = %0d", missed_matches);
        $display("late_searches = %0d", late_searches);
    endtask

    task automatic finish;
        idle(3);
        report(0);
    endtask

    // Report a stalled run before the deck's transient ends
    function automatic int deadline_ns();
        case (TEST)
            SMOKE:   return 220;
            PATTERN: return 700;
            SEARCH:  return 68;
            ENERGY:  return 175;
            WAKEUP:  return 320;
            SKEW:    return 148;
            default: return 0;
        endcase
    endfunction

    initial begin
        if (deadline_ns() > 0) begin
            #(deadline_ns() * 1ns);
            if (!reported) begin
                $display("program: stalled at %0t ns with requests outstanding", $time);
                report(1);
            end
        end
    end

    // Preset contents, the same words as the bench's .ic file
    `include "presets.svh"

    function automatic logic [15:0] preset_word(input int w);
        case (TEST)
            SEARCH, RETENTION, WAKEUP: return PRESET_SCATTERED[w * 16 +: 16];
            ENERGY:  return PRESET_RANDOM[w * 16 +: 16];
            SKEW:    return PRESET_SKEW[w * 16 +: 16];
            default: return PRESET_ZERO[w * 16 +: 16];
        endcase
    endfunction

    // Words written by the pattern test, no two within one bit of each other
    function automatic logic [15:0] pattern_word(input int w);
        return 16'(32'h6D2B * (w + 3)) ^ 16'h1248;
    endfunction

    // Run the chosen test
    initial begin
        rst_n  = 1'b0;
        search = 1'b0;
        write  = 1'b0;
        pd     = 1'b0;
        addr   = '0;
        data   = '0;
        key    = '0;
        for (int w = 0; w < 16; w++) expected_word[w] = preset_word(w);
        // Hold power-down through reset, so the retention run never wakes
        if (TEST == RETENTION) pd = 1'b1;
        #2 rst_n = 1'b1;
        idle(1);

        case (TEST)
            SMOKE: begin
                write_word(4'd0, 16'h1234);
                write_word(4'd1, 16'hBEEF);
                write_word(4'd2, 16'h0F0F);
                write_word(4'd3, 16'h8001);
                search_key(16'h1234);
                search_key(16'hBEEF);
                search_key(16'h0F0F);
                search_key(16'h8001);
                search_key(16'h5555);
                search_key(16'h1235);
                finish();
            end
            PATTERN: begin
                for (int w = 0; w < 16; w++) write_word(4'(w), pattern_word(w));
                for (int w = 0; w < 16; w++) begin
                    // Search the complement first: every M node then rises from 0 V
                    if (w % 4 == 0) search_key(~pattern_word(w));
                    search_key(pattern_word(w));
                end
                for (int w = 0; w < 16; w += 5) begin
                    search_key(pattern_word(w) ^ 16'h0001);
                    search_key(pattern_word(w) ^ 16'h8000);
                end
                finish();
            end
            SEARCH: begin
                search_key(~preset_word(0));
                search_key(preset_word(0));
                finish();
            end
            ENERGY: begin
                // Draw stored keys with a fixed seed; the first two warm the macro up before the window
                int unsigned seed;
                seed = 7;
                for (int n = 0; n < 12; n++) begin
                    seed = seed * 1103515245 + 12345;
                    search_key(preset_word(int'((seed >> 16) % 16)));
                end
                finish();
            end
            RETENTION: begin
                idle(30);
            end
            WAKEUP: begin
                // Search first out of reset, which wakes the macro from an empty VDDP
                search_key(preset_word(0));
                request(1'b0, 1'b0, 1'b1, 4'd0, 16'h0000);
                idle(6);
                pd = 1'b0;
                // Wait in the queue for the ready edge after wake-up
                search_key(preset_word(0));
                for (int w = 1; w < 16; w++) search_key(preset_word(w));
                finish();
            end
            SKEW: begin
                // Leave the macro idle before each search, so that each key is loaded as clk falls,
                // half a cycle before sen rises; the bench holds the keys back by that half cycle.
                search_key(16'h0001);
                idle(2);
                search_key(16'h0000);
                idle(2);
                search_key(16'h0001);
                idle(2);
                search_key(16'h0000);
                finish();
            end
            default: $display("program: no test %0d", TEST);
        endcase
    end

endmodule
