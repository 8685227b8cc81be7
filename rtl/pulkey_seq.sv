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
    typedef enum logic [3:0] {
        IDLE        = 4'd0,  // powered, nothing outstanding
        SEARCH      = 4'd1,  // search issued at the last edge
        LATE_WAIT   = 4'd2,  // late search, done_n not fallen yet
        LATE_RESET  = 4'd3,  // late search done, array reset cycle
        WRITE_DRIVE = 4'd4,  // write cycle E0..E1, bitlines driven
        WRITE_PULSE = 4'd5,  // write cycle E1..E2, wordline pulse
        PD_ISO      = 4'd6,  // isolation on, headers still on
        PD_OFF      = 4'd7,  // both headers off
        WAKE_WEAK   = 4'd8,  // weak header on
        WAKE_MAIN   = 4'd9   // main header on, ready for edge 2
    } state_t;

    state_t      state;
    state_t      state_next;

    logic        request_phase;    // clk domain, toggles per search
    logic        done_phase;       // done_n domain, follows request_phase
    logic [15:0] captured_match_n; // match_n at the falling done_n
    logic [3:0]  write_address;
    logic [15:0] wordline_rise;    // rising-edge half of the pulse
    logic [15:0] wordline_fall;    // falling-edge half of the pulse

    logic        search_done;      // done_n has fallen for the last search
    logic        search_reset;     // ... and has returned high
    logic        accept_write;
    logic        accept_search;
    logic        accept_pd;
    logic        report;           // flags of a search load at this edge
    logic        report_late;

    // Track the outstanding search
    assign search_done  = (request_phase == done_phase);
    assign search_reset = search_done && done_n;

    // Decide readiness
    // Hazard: done_n is asynchronous to clk, so flops fed by ready may go metastable if done_n moves within a clk edge's setup window.
    always_comb begin
        case (state)
            IDLE:        ready = done_n;
            SEARCH:      ready = search_reset;
            LATE_RESET:  ready = done_n;
            // Accept at E2: only E1 of a write takes no request.
            WRITE_PULSE: ready = done_n;
            // Do not wait for done_n here: the macro is still isolated.
            WAKE_MAIN:   ready = 1'b1;
            default:     ready = 1'b0;
        endcase
    end

    // Pick one request by priority
    assign accept_write  = ready && write;
    assign accept_search = ready && !write && search;
    assign accept_pd     = ready && !write && !search && pd;

    // Decide which edges load search flags
    assign report      = (state == SEARCH && search_reset) || (state == LATE_RESET);
    assign report_late = (state == LATE_RESET);

    // Compute the next state
    always_comb begin
        state_next = state;
        if (accept_write) begin
            state_next = WRITE_DRIVE;
        end else if (accept_search) begin
            state_next = SEARCH;
        end else if (accept_pd) begin
            state_next = PD_ISO;
        end else begin
            case (state)
                IDLE:        state_next = IDLE;
                SEARCH: begin
                    if (search_reset)     state_next = IDLE;
                    else if (search_done) state_next = LATE_RESET;
                    else                  state_next = LATE_WAIT;
                end
                LATE_WAIT: begin
                    if (search_done) state_next = LATE_RESET;
                end
                LATE_RESET:  state_next = IDLE;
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

    // Issue searches
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request_phase <= 1'b0;
            mkey          <= '0;
        end else if (accept_search) begin
            request_phase <= !request_phase;
            mkey          <= key;
        end
    end

    // Capture match lines on falling done_n
    // Copying request_phase rather than toggling ignores a spurious fall,
    // e.g. while the macro is powered down.
    always_ff @(negedge done_n or negedge rst_n) begin
        if (!rst_n) begin
            done_phase       <= 1'b0;
            captured_match_n <= '1;
        end else begin
            done_phase       <= request_phase;
            captured_match_n <= match_n;
        end
    end

    // Derive search controls
    // Only one phase bit changes at a time, so each XOR is glitch-free.
    assign sen = request_phase ^ done_phase;
    assign cb  = !(request_phase ^ done_phase);

    // Register the search flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            match <= '0;
            hit   <= 1'b0;
            valid <= 1'b0;
            late  <= 1'b0;
        end else begin
            valid <= report;
            late  <= report_late;
            if (report) begin
                match <= ~captured_match_n;
                hit   <= |(~captured_match_n);
            end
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
