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
    output logic [3:0]  index,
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

    logic        request_phase;    // toggles at each search launch, on the gated clock
    logic        accept_phase;     // toggles at each search taken from the user
    logic        busy;             // a launched search is not yet seen reset
    logic        done_phase;       // done_n domain, follows request_phase
    logic        in_flight;        // set by a launch, cleared while done_n is low
    logic        launch_clock;     // clk gated by the launch decision
    logic [15:0] captured_match;   // match flags at the falling done_n
    logic [15:0] key_slot;         // key of a search taken but not launched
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
    logic [1:0]  key_open;         // mkey follows key_source, a copy for each byte
    logic [1:0]  key_closed;       // complement of key_open, from gates of its own
    logic        key_load;         // copy of key_open that clocks current_key
    logic [15:0] key_source;       // key of the next launch, held while clk is low
    logic [15:0] current_key;      // key_source when key_open last rose
    logic        completed;        // a search was seen reset at the last edge
    logic        state_ready;
    logic        accept_write;
    logic        accept_search;
    logic        accept_pd;

    // Track the outstanding search
    // macro_free moves with done_n, asynchronously to clk. At any edge it
    // reaches one sampler only: the clock gate's latch (through launch)
    // when a search waits to launch, busy otherwise. request_phase and
    // in_flight are clocked by the gated clock, so a done_n edge near clk
    // cannot split the state.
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
    // done_n enters the launch decision through one gate, the last before
    // the clock gate's latch.
    assign want_launch = accept_search || pending;
    pulkey_seq_launch_select launch_select (
        .idle   (want_launch && !busy),
        .waiting(want_launch && (request_phase == done_phase)),
        .done_n (done_n),
        .launch (launch)
    );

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
            accept_phase <= 1'b0;
            busy         <= 1'b0;
            key_slot     <= '0;
        end else begin
            accept_phase <= accept_phase ^ accept_search;
            busy         <= want_launch || (busy && !macro_free);
            if (accept_search) key_slot <= key;
        end
    end

    // Gate clk with the launch decision
    // The gate's latch follows launch while clk is low and holds it while
    // clk is high, so launch_clock carries whole clk high phases only.
    pulkey_seq_clock_gate launch_gate (
        .clock  (clk),
        .enable (launch),
        .gated  (launch_clock)
    );

    // Toggle the phase at each launch
    always_ff @(posedge launch_clock or negedge rst_n) begin
        if (!rst_n) request_phase <= 1'b0;
        else        request_phase <= !request_phase;
    end

    // Hold sen up until done_n falls
    // done_n clears in_flight for as long as it is low, so a done_n that
    // rises again finds it cleared and cannot raise sen.
    pulkey_seq_flight flight_flag (
        .clock   (launch_clock),
        .clear_n (done_n && rst_n),
        .flight  (in_flight)
    );

    // Raise sen on the gated clock and hold it while the search runs
    // sen rises with launch_clock and falls when both launch_clock and
    // done_n have fallen, through gates alone: on the falling done_n, or
    // on the falling clk where done_n fell while clk was high. cb is its
    // complement, so the array resets as sen falls, and cb falls at a
    // launch long before the timer column raises the chain heads.
    pulkey_seq_search_enable search_enable (
        .launch (launch_clock),
        .flight (in_flight),
        .done_n (done_n),
        .sen    (sen),
        .cb     (cb)
    );

    // Hold the key through the low phase
    // A latch open while clk is high takes the key port or the waiting key,
    // which settle early in the high phase, and holds it from the falling
    // edge on, so current_key never takes a key that is still moving when
    // the key gate opens at that edge.
    always_latch begin
        if (clk) key_source = pending ? key_slot : key;
    end

    // Load the next key while the array is reset and idle
    // The key gate opens while clk is low, for a search taken or waiting,
    // once done_n is high and the flight flag clear, so cb is high too:
    // while clk is low the launch clock is, and sen is the flight term. It
    // closes at the rising edge. While it is open mkey follows the key
    // through a select, which is faster than a latch from a late done_n;
    // current_key takes the same key as it opens and holds it once it
    // closes, so mkey does not move at the close. Each select carries the
    // consensus term, so it cannot glitch while both of its data agree.
    // The flow times a key that waits on done_n against sen (design review
    // C2).
    pulkey_seq_key_gate key_gate (
        .clock  (clk),
        .flight (in_flight),
        .want   (want_launch),
        .done_n (done_n),
        .open   (key_open),
        .open_n (key_closed),
        .load   (key_load)
    );

    always_ff @(posedge key_load or negedge rst_n) begin
        if (!rst_n) current_key <= '0;
        else        current_key <= key_source;
    end

    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : key_pick
        pulkey_seq_key_select bit_select (
            .open   (key_open[bit_index / 8]),
            .open_n (key_closed[bit_index / 8]),
            .source (key_source[bit_index]),
            .held   (current_key[bit_index]),
            .key    (mkey[bit_index])
        );
    end

    // Capture match lines on falling done_n
    // Copying request_phase rather than toggling ignores a spurious fall,
    // e.g. while the macro is powered down. The flags are stored high for a
    // match, so every flop here resets to 0: the kit has no falling-edge flop
    // with a set, and an inverter in done_n's tree would add to its delay.
    always_ff @(negedge done_n or negedge rst_n) begin
        if (!rst_n) begin
            done_phase     <= 1'b0;
            captured_match <= '0;
        end else begin
            done_phase     <= request_phase;
            captured_match <= ~match_n;
        end
    end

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

    // Encode the lowest matching word
    // The encoder works on the flags already sampled into the clk domain,
    // never between the done_n capture and the clk registers.
    always_comb begin
        index = '0;
        for (int word = 15; word >= 0; word--) begin
            if (match[word]) index = 4'(word);
        end
    end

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

// Pulkey sequencer clock gate
// The kit's integrated clock gate in the flow (PULKEY_KIT_CELLS), and its
// behaviour in simulation and in the generic synthesis check.
/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module pulkey_seq_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef PULKEY_KIT_CELLS
    sky130_fd_sc_hd__dlclkp_4 gate (
        .CLK (clock),
        .GATE(enable),
        .GCLK(gated)
    );
`else
    logic held;

    // Follow enable while the clock is low
    always_latch begin
        if (!clock) held = enable;
    end

    assign gated = clock && held;
`endif

endmodule

// Pulkey sequencer search enable
// sen and cb each from a gate of its own, sized here because the flow's
// repair does not resize the clock path that launches sen. cb's gate is the
// smaller, as its inputs load done_n, which the macro drives.
(* keep_hierarchy *)
module pulkey_seq_search_enable (
    input  logic launch,
    input  logic flight,
    input  logic done_n,
    output logic sen,
    output logic cb
);

`ifdef PULKEY_KIT_CELLS
    sky130_fd_sc_hd__a21o_4 sen_gate (
        .A1(flight),
        .A2(done_n),
        .B1(launch),
        .X (sen)
    );
    sky130_fd_sc_hd__a21oi_2 cb_gate (
        .A1(flight),
        .A2(done_n),
        .B1(launch),
        .Y (cb)
    );
`else
    assign sen = launch || (flight && done_n);
    assign cb  = !(launch || (flight && done_n));
`endif

endmodule

// Pulkey sequencer launch select
// launch = idle or (waiting and done_n), with done_n on the gate's fast input.
(* keep_hierarchy *)
module pulkey_seq_launch_select (
    input  logic idle,
    input  logic waiting,
    input  logic done_n,
    output logic launch
);

`ifdef PULKEY_KIT_CELLS
    sky130_fd_sc_hd__a21o_2 gate (
        .A1(waiting),
        .A2(done_n),
        .B1(idle),
        .X (launch)
    );
`else
    assign launch = idle || (waiting && done_n);
`endif

endmodule

// Pulkey sequencer key gate
// Open while clock is low, a search is wanted, done_n is high and the
// flight flag is clear. Both polarities come from gates of their own, one
// for each byte of mkey, so neither waits on an inverter or a buffer after
// done_n, and current_key's flops take a copy of their own.
(* keep_hierarchy *)
module pulkey_seq_key_gate (
    input  logic       clock,
    input  logic       flight,
    input  logic       want,
    input  logic       done_n,
    output logic [1:0] open,
    output logic [1:0] open_n,
    output logic       load
);

`ifdef PULKEY_KIT_CELLS
    for (genvar half = 0; half < 2; half++) begin : byte_gate
        sky130_fd_sc_hd__and4bb_4 gate (
            .A_N(clock),
            .B_N(flight),
            .C  (want),
            .D  (done_n),
            .X  (open[half])
        );
        sky130_fd_sc_hd__nand4bb_2 gate_n (
            .A_N(clock),
            .B_N(flight),
            .C  (want),
            .D  (done_n),
            .Y  (open_n[half])
        );
    end
    sky130_fd_sc_hd__and4bb_2 gate_load (
        .A_N(clock),
        .B_N(flight),
        .C  (want),
        .D  (done_n),
        .X  (load)
    );
`else
    assign open   = {2{!clock && !flight && want && done_n}};
    assign open_n = ~open;
    assign load   = open[0];
`endif

endmodule

// Pulkey sequencer key select
// key is source while open and held otherwise; the term source AND held
// keeps it high through the change of the select where both are high.
(* keep_hierarchy *)
module pulkey_seq_key_select (
    input  logic open,
    input  logic open_n,
    input  logic source,
    input  logic held,
    output logic key
);

`ifdef PULKEY_KIT_CELLS
    logic agree;

    sky130_fd_sc_hd__and2_1 consensus (.A(source), .B(held), .X(agree));
    sky130_fd_sc_hd__a221o_2 gate (
        .A1(open),
        .A2(source),
        .B1(open_n),
        .B2(held),
        .C1(agree),
        .X (key)
    );
`else
    assign key = (open && source) || (open_n && held) || (source && held);
`endif

endmodule

// Pulkey sequencer flight flag
// One flop set by the gated clock and cleared while done_n is low, kept
// whole so that the flow can find it.
(* keep_hierarchy *)
module pulkey_seq_flight (
    input  logic clock,
    input  logic clear_n,
    output logic flight
);

    // Set at a launch, clear while clear_n is low
    always_ff @(posedge clock or negedge clear_n) begin
        if (!clear_n) flight <= 1'b0;
        else          flight <= 1'b1;
    end

endmodule
/* verilator lint_on DECLFILENAME */
