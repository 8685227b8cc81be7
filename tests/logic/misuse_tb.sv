// Model misuse test
// Drives the real-number model alone and checks that it flags the misuse of the design review,
// H2 (a key that moves while a search is in flight, cb falling after sen reaches the chain, a cb
// pulse shorter than the reset) and a main header turned on first, and that a clean search, a key
// that moves in sen's own time step and headers that turn off one at a time are not flagged.
`timescale 1ns/1ps

module misuse_tb;

    logic [15:0] key = '0;
    logic        sen = 1'b0;
    logic        cb = 1'b1;
    logic [15:0] wl = '0;
    logic [15:0] wdata = '0;
    logic        wen = 1'b0;
    logic        hdr_weak_n = 1'b1;
    logic        hdr_main_n = 1'b1;
    logic        iso = 1'b1;
    logic [15:0] match_n;
    logic        done_n;

    int          failures = 0;
    int          cases = 0;

    pulkey_model macro (.*);

    // Power down, which clears a flagged state, then wake and store one word
    task automatic restart();
        sen = 1'b0;
        cb  = 1'b1;
        #(2 * macro.RESET_NS + 1);
        {hdr_weak_n, hdr_main_n, iso} = 3'b111;
        #5 {hdr_weak_n, hdr_main_n, iso} = 3'b011;
        #(macro.WAKE_NS) {hdr_weak_n, hdr_main_n, iso} = 3'b001;
        #2 {hdr_weak_n, hdr_main_n, iso} = 3'b000;
        #2 wdata = 16'h1234;
        wen = 1'b1;
        #1 wl = 16'h0001;
        #3 wl = '0;
        #1 wen = 1'b0;
        #2 key = 16'h1234;
        #2;
    endtask

    // Judge one case by the model's unknown state
    task automatic judge(string name, logic flagged);
        cases++;
        if (macro.unknown !== flagged) begin
            failures++;
            $display("  FAIL %s: model %s", name, macro.unknown ? "flagged it" : "did not flag it");
        end else begin
            $display("misuse: %-46s %s", name, flagged ? "flagged" : "clean");
        end
    endtask

    // Run a clean search: cb falls, sen rises, done_n falls, cb resets
    task automatic clean_search();
        cb = 1'b0;
        #1 sen = 1'b1;
        wait (done_n === 1'b0 || macro.unknown);
        #0.2 sen = 1'b0;
        cb = 1'b1;
        #(macro.RESET_NS + 0.5);
    endtask

    initial begin
        $timeformat(-9, 2, "", 0);

        // Search cleanly
        restart();
        clean_search();
        if (match_n !== '1 || done_n !== 1'b1) begin
            failures++;
            $display("  FAIL clean search: match_n %b done_n %b after the reset", match_n, done_n);
        end
        judge("clean search", 1'b0);

        // Move the key in sen's own time step
        restart();
        cb = 1'b0;
        #1 sen = 1'b1;
        key = 16'h1235;
        wait (done_n === 1'b0 || macro.unknown);
        #0.2 sen = 1'b0;
        cb = 1'b1;
        #(macro.RESET_NS + 0.5);
        judge("key moving with sen", 1'b0);

        // Move the key before the timer delay ends
        restart();
        cb = 1'b0;
        #1 sen = 1'b1;
        #(macro.TIMER_NS / 2) key = 16'h1235;
        #2;
        judge("key moving before sen reaches the chain", 1'b1);

        // Move the key after done_n falls, before cb rises
        restart();
        cb = 1'b0;
        #1 sen = 1'b1;
        wait (done_n === 1'b0 || macro.unknown);
        #0.1 key = 16'h1235;
        #1;
        judge("key moving before cb rises", 1'b1);

        // Let cb fall after sen reaches the chain
        restart();
        #1 sen = 1'b1;
        #(macro.TIMER_NS + 0.05) cb = 1'b0;
        #2;
        judge("cb falling after sen reaches the chain", 1'b1);

        // Let cb fall just before sen reaches the chain
        restart();
        #1 sen = 1'b1;
        #(macro.TIMER_NS - 0.05) cb = 1'b0;
        wait (done_n === 1'b0 || macro.unknown);
        #0.2 sen = 1'b0;
        cb = 1'b1;
        #(macro.RESET_NS + 0.5);
        judge("cb falling just before sen reaches the chain", 1'b0);

        // Cut the cb pulse short
        restart();
        cb = 1'b0;
        #1 sen = 1'b1;
        wait (done_n === 1'b0 || macro.unknown);
        #0.2 sen = 1'b0;
        cb = 1'b1;
        #(macro.RESET_NS - 0.1) cb = 1'b0;
        #1;
        judge("cb pulse shorter than the reset", 1'b1);

        // Hold the cb pulse just long enough
        restart();
        cb = 1'b0;
        #1 sen = 1'b1;
        wait (done_n === 1'b0 || macro.unknown);
        #0.2 sen = 1'b0;
        cb = 1'b1;
        #(macro.RESET_NS + 0.01) cb = 1'b0;
        #1;
        judge("cb pulse just longer than the reset", 1'b0);

        // Turn the headers off one at a time, in either order
        restart();
        #1 iso = 1'b1;
        #1 hdr_main_n = 1'b1;
        #0.05 hdr_weak_n = 1'b1;
        #1;
        judge("main header off before the weak one", 1'b0);
        restart();
        #1 iso = 1'b1;
        #1 hdr_weak_n = 1'b1;
        #0.05 hdr_main_n = 1'b1;
        #1;
        judge("weak header off before the main one", 1'b0);

        // Turn the main header on first
        restart();
        {hdr_weak_n, hdr_main_n, iso} = 3'b111;
        #5 hdr_main_n = 1'b0;
        #1;
        judge("main header on before the weak one", 1'b1);

        $display("misuse: %0d cases", cases);
        $display("misuse_failures = %0d", failures);
        $finish;
    end

    // Stop a hung run
    initial begin
        #2us;
        $display("misuse_tb: timeout");
        $display("misuse_failures = %0d", failures + 1);
        $finish;
    end

endmodule
