// Sequencer reset test
`timescale 1ns/1ps

module reset_tb;

    `include "harness.svh"

    int   failures = 0;
    int   samples = 0;
    logic checking = 1'b0;

    // Sample every output each 0.5 ns
    // Fold with XOR; $isunknown misreads concatenations over 64 bits in this Icarus.
    always #0.5 begin
        if (checking) begin
            samples++;
            if (^{match, hit, index, valid, late, ready, mkey, sen, cb, wl, wdata, wen,
                  hdr_weak_n, hdr_main_n, iso} === 1'bx) begin
                failures++;
                if (failures <= 10)
                    $display("  FAIL %0t ns: X or Z on a sequencer output", $realtime);
            end
        end
    end

    // Check the reset levels
    task automatic check_power_down(string when);
        if (iso !== 1'b1 || hdr_weak_n !== 1'b1 || hdr_main_n !== 1'b1 || cb !== 1'b1 ||
            sen !== 1'b0 || wen !== 1'b0 || wl !== '0 || valid !== 1'b0 || ready !== 1'b0) begin
            failures++;
            $display("  FAIL %0t ns: not in power-down %s", $realtime, when);
        end
    endtask

    initial begin
        $timeformat(-9, 2, "", 0);

        // Assert reset with requests present
        #0.2 rst_n = 1'b0;
        search = 1'b1;
        write  = 1'b1;
        #0.1 checking = 1'b1;
        #12 check_power_down("during reset");
        $display("reset: asserted, %0d samples, failures %0d", samples, failures);

        // Release between edges and hold the requests
        #10.7 rst_n = 1'b1;
        #1 check_power_down("after release");
        pd = 1'b1;
        repeat (3) @(posedge clk);
        #1 check_power_down("with pd held");
        $display("reset: released, %0d samples, failures %0d", samples, failures);

        // Wake and run random requests
        pd = 1'b0;
        for (int cycle = 0; cycle < 200; cycle++) begin
            @(negedge clk);
            search = $urandom_range(1);
            write  = $urandom_range(3) == 0;
            pd     = $urandom_range(15) == 0;
            key    = $urandom();
            addr   = $urandom();
            data   = $urandom();
        end
        $display("reset: random requests, %0d samples, failures %0d", samples, failures);

        // Reset again in the middle of traffic
        @(posedge clk);
        #2.3 rst_n = 1'b0;
        #10 check_power_down("after a second reset");
        #10 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        $display("reset: second reset, %0d samples, failures %0d", samples, failures);
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
