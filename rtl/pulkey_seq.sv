// Pulkey CAM sequencer
`timescale 1ns/100ps

module pulkey_seq (
    // Clock and reset
    input  logic        clk,
    input  logic        rst_n,
    // User requests
    input  logic        search,
    input  logic [15:0] key,
    input  logic        write,
    input  logic [3:0]  addr,
    input  logic [15:0] data,
    input  logic        pd,
    // Macro status
    input  logic [15:0] match_n,
    input  logic        done_n,
    // Macro controls
    output logic [15:0] mkey,
    output logic        sen,
    output logic        cb,
    output logic [15:0] wl,
    output logic [15:0] wdata,
    output logic        wen,
    output logic        hdr_weak_n,
    output logic        hdr_main_n,
    output logic        iso,
    // User results
    output logic [15:0] match,
    output logic        hit,
    output logic        valid,
    output logic        late,
    output logic        ready
);

    // Name the clk-domain states
    typedef enum logic [2:0] {
        IDLE        = 3'd0,  // powered; searches run beside this state
        WRITE_DRIVE = 3'd1,  // write cycle E0..E1, bitlines driven
        WRITE_PULSE = 3'd2,  // write cycle E1..E2, wordline pulse
        PD_ISO      = 3'd3,  // isolation on, headers still on
        PD_OFF      = 3'd4,  // both headers off
        WAKE_WEAK   = 3'd5,  // weak header on
        WAKE_MAIN   = 3'd6   // main header on, ready for edge 2
    } state_t;

    state_t      state;
    state_t      state_next;

    logic        request_phase;    // toggles at each search launch
    logic        accept_phase;     // toggles at each search taken from the user
    logic        busy;             // a launched search is not yet seen reset
    logic        done_phase;       // done_n domain, follows request_phase
    logic        reset_phase;      // copy of done_phase that drives cb alone
    logic [15:0] captured_match;   // match flags at the falling done_n
    logic [15:0] key_slot [2];     // key of each search phase
    logic [15:0] sampled_match;    // captured_match at the last edge
    logic [15:0] held_match;       // flags shown before the last edge
    logic        previous_phase;   // request_phase before the last edge
    logic        previous_busy;    // busy before the last edge
    logic        launched_early;   // a launch happened at the edge before
    logic [3:0]  write_address;
    logic [15:0] wordline_rise;    // rising-edge half of the pulse
    logic [15:0] wordline_fall;    // falling-edge half of the pulse

    logic        macro_free;       // asynchronous: the last search is reset
    logic        pending;          // a search taken but not launched
    logic        want_launch;
    logic        launch;
    logic        completed;        // a search was seen reset at the last edge
    logic        state_ready;
    logic        accept_write;
    logic        accept_search;
    logic        accept_pd;

    // Track the outstanding search
    // macro_free moves with done_n, asynchronously to clk. At any edge it
    // reaches the D input of one flop only: request_phase when a search
    // waits to launch, busy otherwise. Everything else is decoded from
    // those two flops, so a done_n edge near clk cannot split the state.
    assign macro_free = (request_phase == done_phase) && done_n;
    assign pending    = accept_phase ^ request_phase;

    // Decide readiness from flops only
    // While busy, only a search can be taken (into the key slot); a write
    // or power-down waits until the last search is seen reset.
    always_comb begin
        case (state)
            IDLE, WRITE_PULSE, WAKE_MAIN: state_ready = 1'b1;
            default:                      state_ready = 1'b0;
        endcase
    end
    assign ready = state_ready && !pending && (!busy || (search && !write));

    // Pick one request by priority
    assign accept_write  = ready && write;
    assign accept_search = ready && !write && search;
    assign accept_pd     = ready && !write && !search && pd;

    // Launch when the macro is free
    assign want_launch = accept_search || pending;
    assign launch      = want_launch && (!busy || macro_free);

    // Compute the next state
    always_comb begin
        state_next = state;
        if (accept_write) begin
            state_next = WRITE_DRIVE;
        end else if (accept_pd) begin
            state_next = PD_ISO;
        end else begin
            case (state)
                IDLE:        state_next = IDLE;
                WRITE_DRIVE: state_next = WRITE_PULSE;
                WRITE_PULSE: state_next = IDLE;
                PD_ISO:      state_next = PD_OFF;
                PD_OFF: begin
                    if (!pd) state_next = WAKE_WEAK;
                end
                WAKE_WEAK:   state_next = WAKE_MAIN;
                WAKE_MAIN:   state_next = IDLE;
                default:     state_next = IDLE;
            endcase
        end
    end

    // Register state and power controls
    always_ff @(posedge clk or negedge rst_n) begin
        // Reset into power-down, so the macro always wakes through the staged header sequence
        if (!rst_n) begin
            state      <= PD_OFF;
            iso        <= 1'b1;
            hdr_weak_n <= 1'b1;
            hdr_main_n <= 1'b1;
        end else begin
            state      <= state_next;
            iso        <= (state_next == PD_ISO) || (state_next == PD_OFF) ||
                          (state_next == WAKE_WEAK) || (state_next == WAKE_MAIN);
            hdr_weak_n <= (state_next == PD_OFF);
            hdr_main_n <= (state_next == PD_OFF) || (state_next == WAKE_WEAK);
        end
    end

    // Take searches and sample the macro
    // busy takes want_launch as an OR term, so it does not see macro_free
    // while a launch is wanted.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accept_phase  <= 1'b0;
            request_phase <= 1'b0;
            busy          <= 1'b0;
            key_slot[0]   <= '0;
            key_slot[1]   <= '0;
        end else begin
            accept_phase  <= accept_phase ^ accept_search;
            request_phase <= request_phase ^ launch;
            busy          <= want_launch || (busy && !macro_free);
            if (accept_search) key_slot[!accept_phase] <= key;
        end
    end

    // Present the key of the launched phase
    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : key_pick
        pulkey_seq_select bit_select (
            .select(request_phase),
            .low   (key_slot[0][bit_index]),
            .high  (key_slot[1][bit_index]),
            .picked(mkey[bit_index])
        );
    end

    // Capture match lines on falling done_n
    // Copying request_phase rather than toggling ignores a spurious fall,
    // e.g. while the macro is powered down. The flags are stored high for a
    // match, so every flop here resets to 0: the kit has no falling-edge flop
    // with a set, and an inverter in done_n's tree would stand in the loop.
    always_ff @(negedge done_n or negedge rst_n) begin
        if (!rst_n) begin
            done_phase     <= 1'b0;
            captured_match <= '0;
        end else begin
            done_phase     <= request_phase;
            captured_match <= ~match_n;
        end
    end

    // Copy done_phase for cb
    // A flop of its own, which synthesis keeps apart from done_phase, so the
    // falling done_n reaches cb through one lightly loaded flop and one gate.
    pulkey_seq_phase cb_phase (
        .clock_n(done_n),
        .reset_n(rst_n),
        .phase  (request_phase),
        .copy   (reset_phase)
    );

    // Derive search controls
    // Only one phase bit changes at a time, so neither output glitches. sen
    // has a select of its own, the same as each mkey bit's and apart from
    // cb's gate, so the flow can hold its rise behind mkey (design review C2)
    // without slowing cb.
    pulkey_seq_select sen_pick (
        .select(request_phase),
        .low   (done_phase),
        .high  (!done_phase),
        .picked(sen)
    );
    assign cb = !(request_phase ^ reset_phase);

    // Remember the last edge
    // sampled_match is only shown when the search was seen reset, and
    // then captured_match has been still since done_n fell.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous_phase  <= 1'b0;
            previous_busy   <= 1'b0;
            launched_early  <= 1'b0;
            sampled_match   <= '0;
            held_match      <= '0;
        end else begin
            previous_phase  <= request_phase;
            previous_busy   <= busy;
            launched_early  <= request_phase ^ previous_phase;
            held_match      <= match;
            if (busy) sampled_match <= captured_match;
        end
    end

    // Decode the search flags
    // A search is complete when busy fell or a new launch replaced it.
    assign completed = previous_busy && (!busy || (request_phase ^ previous_phase));
    assign valid     = completed;
    assign late      = completed && !launched_early;
    assign match     = completed ? sampled_match : held_match;
    assign hit       = |match;

    // Register write data and address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wdata         <= '0;
            write_address <= '0;
            wen           <= 1'b0;
        end else begin
            if (accept_write) begin
                wdata         <= data;
                write_address <= addr;
            end
            wen <= (state_next == WRITE_DRIVE) || (state_next == WRITE_PULSE);
        end
    end

    // Raise the wordline at E1
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wordline_rise <= '0;
        end else begin
            for (int word = 0; word < 16; word++) begin
                wordline_rise[word] <= (state == WRITE_DRIVE) &&
                                       (write_address == 4'(word));
            end
        end
    end

    // Follow it half a cycle later
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wordline_fall <= '0;
        end else begin
            wordline_fall <= wordline_rise;
        end
    end

    // Form the wordline pulse
    // One input of each AND changes at a time, so wl is high from E1 to
    // the falling clk edge only and never glitches.
    assign wl = wordline_rise & ~wordline_fall;

endmodule

// Pulkey sequencer select
// One 2:1 select, kept whole by synthesis, so that sen and every mkey bit
// leave request_phase through the same kind of cell and sen shares no gate.
/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module pulkey_seq_select (
    input  logic select,
    input  logic low,
    input  logic high,
    output logic picked
);

    assign picked = select ? high : low;

endmodule

// Pulkey sequencer phase copy
// One flop on the falling done_n, kept whole by synthesis so that it is not
// merged with done_phase, which has the same input.
(* keep_hierarchy *)
module pulkey_seq_phase (
    input  logic clock_n,
    input  logic reset_n,
    input  logic phase,
    output logic copy
);

    // Copy the phase on the falling clock_n
    always_ff @(negedge clock_n or negedge reset_n) begin
        if (!reset_n) copy <= 1'b0;
        else          copy <= phase;
    end

endmodule
/* verilator lint_on DECLFILENAME */
