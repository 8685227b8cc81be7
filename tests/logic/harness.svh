// Sequencer and model harness

    // Clock and user side
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        search = 1'b0;
    logic [15:0] key = '0;
    logic        write = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] data = '0;
    logic        pd = 1'b0;
    logic [15:0] match;
    logic        hit, valid, late, ready;
    logic [3:0]  index;

    // Macro pins
    logic [15:0] mkey, wl, wdata, match_n;
    logic        sen, cb, wen, hdr_weak_n, hdr_main_n, iso, done_n;

    pulkey_seq sequencer (.*);
    pulkey_model macro (.key(mkey), .*);

    always #5 clk = ~clk;
