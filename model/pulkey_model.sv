// Pulkey macro model
`timescale 1ns/1ps

module pulkey_model #(
`include "pulkey_model_params.svh"
) (
    input  logic [15:0] key,
    input  logic        sen,
    input  logic        cb,
    input  logic [15:0] wl,
    input  logic [15:0] wdata,
    input  logic        wen,
    input  logic        hdr_weak_n,
    input  logic        hdr_main_n,
    input  logic        iso,
    output logic [15:0] match_n,
    output logic        done_n
);

    // Name the power states
    // TURNING_OFF: isolated, one header off and the other on its way off.
    typedef enum logic [2:0] {ASLEEP, WEAK, MAIN, AWAKE, TURNING_OFF, BROKEN} power_t;

    // Count the replica's stages, as drawn
    localparam int REPLICA_STAGES = 16;

    // Scale the search and reset delays
    // A testbench can set these to move done_n across the clock edge.
    real         search_scale = 1.0;
    real         reset_scale  = 1.0;

    // Allow the key to trail sen
    // The chain heads see sen through the timer column, whose driver is a copy of a search-line driver,
    // so the macro takes a key that moves this long after sen rises (the skew bench's figure at the
    // testbench's corner). Zero flags any move after sen.
    real         key_holdback = 0.0;

    // Account energy and current
    real         energy_pj    = 0.0;
    real         supply_ua    = RETENTION_UA;
    int          searches     = 0;

    logic [15:0] word [16];
    power_t      power        = ASLEEP;
    realtime     weak_on_time = 0.0;
    logic [15:0] last_key     = '0;
    logic        searching    = 1'b0;  // key lines in use
    logic        in_flight    = 1'b0;  // sen high, done_n not fallen
    logic        unknown      = 1'b0;  // outputs forced to X
    int          search_id    = 0;
    realtime     sen_rise_time = 0.0;

    // Start in power-down
    initial begin
        for (int index = 0; index < 16; index++) word[index] = 'x;
        match_n = '1;
        done_n  = 1'b1;
    end

    // Compute the search delay of a full match
    function automatic real match_delay();
        return search_scale * (TIMER_NS + 16 * STAGE_NS + SENSE_NS);
    endfunction

    // Compute the replica delay
    function automatic real done_delay();
        return search_scale * (TIMER_NS + REPLICA_STAGES * REPLICA_STAGE_NS + STROBE_NS);
    endfunction

    // Count the matching bits from the chain head
    function automatic int chain_length(logic [15:0] stored, logic [15:0] searched);
        int length = 0;
        while (length < 16 && stored[length] === searched[length]) length++;
        return length;
    endfunction

    // Flag an input out of range
    task automatic go_unknown(string reason);
        if (!unknown && $realtime > 0) $display("pulkey_model: %0t ns: %s, outputs unknown", $realtime, reason);
        unknown = 1'b1;
        match_n = 'x;
        done_n  = 1'bx;
    endtask

    // Check every pin for X or Z
    always @(key, sen, cb, wl, wdata, wen, hdr_weak_n, hdr_main_n, iso) begin
        if ((^({sen, cb, wl, wen, hdr_weak_n, hdr_main_n, iso}) === 1'bx))
            go_unknown("X or Z on a control pin");
        else if (searching && (^(key) === 1'bx))
            go_unknown("X or Z on key during a search");
    end

    // Follow the header schedule
    // A clean power-down clears an unknown state; the words keep what they hold. Once isolated, the
    // two headers may turn off in either order, as two flops on one clock edge never switch at the
    // same instant; only turning on needs the weak header first.
    always @(hdr_weak_n, hdr_main_n, iso, sen, cb, wl, wen) begin
        case ({hdr_weak_n, hdr_main_n, iso})
            3'b111: begin
                power = ASLEEP;
                if (unknown && (^{sen, cb, wl, wen} !== 1'bx)) begin
                    unknown = 1'b0;
                    match_n = '1;
                    done_n  = 1'b1;
                end
            end
            3'b011: begin
                if (power == ASLEEP) begin
                    power        = WEAK;
                    weak_on_time = $realtime;
                end else if (power == MAIN || power == AWAKE) begin
                    power = TURNING_OFF;
                end else if (power != WEAK && power != TURNING_OFF) begin
                    power = BROKEN;
                end
            end
            3'b101: begin
                if (power == MAIN || power == AWAKE || power == TURNING_OFF) power = TURNING_OFF;
                else power = BROKEN;
            end
            3'b001: begin
                if (power != WEAK && power != MAIN && power != AWAKE) power = BROKEN;
                else power = MAIN;
            end
            3'b000: begin
                if (power != MAIN && power != AWAKE) power = BROKEN;
                else power = AWAKE;
            end
            default: power = BROKEN;
        endcase
        if (power == BROKEN) go_unknown("header schedule broken");
        supply_ua = (power == ASLEEP) ? RETENTION_UA : 0.0;
    end

    // Store a word
    always @(wl, wen, wdata) begin
        if ((^{wl, wen} !== 1'bx) && wen && wl != 0) begin
            if ($countones(wl) > 1) begin
                go_unknown("two wordlines high");
                for (int index = 0; index < 16; index++)
                    if (wl[index]) word[index] = 'x;
            end else if (power != AWAKE) begin
                go_unknown("write while asleep");
            end else if (searching) begin
                go_unknown("write during a search");
            end else begin
                for (int index = 0; index < 16; index++)
                    if (wl[index]) word[index] = wdata;
            end
        end
    end

    // Keep power during a search
    always @(posedge iso) begin
        if (searching || in_flight) go_unknown("isolation during a search");
    end

    // Hold the key during a search (design review C2 and H2)
    // From sen rising to cb rising: a key that moves after sen rose but before the timer delay
    // reaches the chain heads with sen. A change in sen's own time step is sen's race, not misuse.
    always @(key) begin
        if (power == AWAKE && (searching || (in_flight && $realtime > sen_rise_time + key_holdback)))
            go_unknown("key changed during a search");
    end

    // Run a search
    // The chain heads take sen through the timer column, so the key, cb and
    // the power state are judged when sen reaches them.
    int          id;
    logic [15:0] searched;
    logic [15:0] hits;

    always @(posedge sen) begin
        id = ++search_id;
        in_flight = 1'b1;
        sen_rise_time = $realtime;
        #(search_scale * TIMER_NS);
        searched  = key;
        searching = 1'b1;
        // Check cb at sen_d (design review H2)
        // cb must be low when sen reaches the chain heads; a cb that falls later meets this check.
        if (cb !== 1'b0) go_unknown("sen reached the chain while cb is high");
        // Judge the wake-up by its order alone
        // WAKE_NS is the time of the sequencer's own schedule, which a routed netlist's delays move by a
        // fraction of a nanosecond either way, so it is no bound here.
        if (power != AWAKE) go_unknown("search while asleep or waking");

        // Add the energy of the search
        searches++;
        energy_pj += TIMER_PJ + REPLICA_PJ + SEARCH_LINE_PJ * $countones(searched ^ last_key);
        for (int index = 0; index < 16; index++) begin
            hits[index] = (word[index] === searched);
            energy_pj  += SEGMENT_PJ * chain_length(word[index], searched);
        end
        last_key = searched;
        energy_pj += FLAG_PJ * $countones(hits);

        // Lower the flags and done_n, each after its own chain
        // A word slower than its replica lowers its flag after done_n, if cb has not cleared it first.
        fork
            lower_flags(id, hits, match_delay() - search_scale * TIMER_NS);
            lower_done(id, done_delay() - search_scale * TIMER_NS);
        join_none
    end

    // Lower the flags of full matches
    task automatic lower_flags(int search, logic [15:0] found, real wait_ns);
        #(wait_ns);
        if (search == search_id && !unknown && searching && sen === 1'b1) match_n = ~found;
    endtask

    // Lower done_n when the replica's chain ends
    task automatic lower_done(int search, real wait_ns);
        #(wait_ns);
        if (search == search_id && !unknown && sen === 1'b1) begin
            done_n    = 1'b0;
            in_flight = 1'b0;
        end
    endtask

    // Cut a search short
    always @(negedge sen) begin
        if (in_flight) go_unknown("sen fell before done_n");
        in_flight = 1'b0;
    end

    // Reset the segments
    int reset_id;
    logic resetting = 1'b0;

    // Keep cb high until the reset is done (design review H2)
    // A cb pulse shorter than the reset stands for a short done_n low pulse, which the model
    // cannot make itself.
    always @(negedge cb) begin
        if (resetting && !unknown) go_unknown("cb fell before the segments were reset");
        resetting = 1'b0;
    end

    always @(posedge cb) begin
        reset_id   = search_id;
        searching  = 1'b0;
        energy_pj += CB_PJ;
        resetting  = 1'b1;
        #(reset_scale * RESET_NS);
        // End the reset even when unknown, so that a later clean power-down leaves no stale flag
        if (cb === 1'b1) resetting = 1'b0;
        if (reset_id == search_id && cb === 1'b1 && !unknown) begin
            match_n   = '1;
            done_n    = 1'b1;
        end
    end

endmodule
