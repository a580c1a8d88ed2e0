// Six-step switch sequencer of the ACC-SH channel.
`timescale 1ns/1ns

module sequencer #(
    parameter int COPY_EDGES  = 125,
    parameter int DRAIN_EDGES = 60
) (
    input  logic clk,
    input  logic rst_n,
    input  logic slot,
    input  logic blank,
    output logic s1,
    output logic s2,
    output logic s3,
    output logic s4,
    output logic s1n,
    output logic s2n,
    output logic s3n,
    output logic s4n
);

    localparam int LONGEST = (COPY_EDGES > DRAIN_EDGES) ? COPY_EDGES : DRAIN_EDGES;
    localparam int COUNT_BITS = $clog2(LONGEST + 1);

    typedef enum logic [2:0] {
        HOLD   = 3'd0,  // SW2 on, waiting for a slot
        BOOST  = 3'd1,  // step 1 to boost end
        TRACK  = 3'd2,  // boost end to step 3
        HELD   = 3'd3,  // sample taken, waiting for blank
        COPY   = 3'd4,  // step 4 to step 5
        DRAIN  = 3'd5   // step 5 to step 6
    } state_t;

    state_t state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic pending, pending_next;

    // RESET SYNCHRONISER
    // Reset asserts at once and releases on a clock edge, so that no flip-flop
    // leaves reset in a different cycle from the others.
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // BLANK SYNCHRONISER
    logic blank_meta, blank_sync, blank_last;
    logic blank_rise;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            blank_meta <= 1'b0;
            blank_sync <= 1'b0;
            blank_last <= 1'b0;
        end else begin
            blank_meta <= blank;
            blank_sync <= blank_meta;
            blank_last <= blank_sync;
        end
    end

    assign blank_rise = blank_sync & ~blank_last;

    // SLOT EDGE
    // The last slot resets high, so a slot already high when reset releases
    // starts nothing until it has been seen low.
    logic slot_last;
    logic slot_rise;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) slot_last <= 1'b1;
        else               slot_last <= slot;
    end

    assign slot_rise = slot & ~slot_last;

    // NEXT STATE
    always_comb begin
        state_next   = state;
        count_next   = count;
        pending_next = pending;

        case (state)
            HOLD: begin
                pending_next = 1'b0;
                if (slot_rise) state_next = BOOST;
            end

            BOOST: begin
                if (blank_rise) pending_next = 1'b1;
                state_next = TRACK;
            end

            TRACK: begin
                if (blank_rise) pending_next = 1'b1;
                state_next = HELD;
            end

            HELD: begin
                if (blank_rise || pending) begin
                    state_next   = COPY;
                    count_next   = COUNT_BITS'(COPY_EDGES - 1);
                    pending_next = 1'b0;
                end
            end

            COPY: begin
                if (count == '0) begin
                    state_next = DRAIN;
                    count_next = COUNT_BITS'(DRAIN_EDGES - 1);
                end else begin
                    count_next = count - 1'b1;
                end
            end

            DRAIN: begin
                if (count == '0) state_next = HOLD;
                else             count_next = count - 1'b1;
            end

            default: state_next = HOLD;
        endcase
    end

    // Reset enters the drain step, so SW2 closes DRAIN_EDGES after release and never
    // while SW3's slow edge may still be turning it off.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state   <= DRAIN;
            count   <= COUNT_BITS'(DRAIN_EDGES - 1);
            pending <= 1'b0;
        end else begin
            state   <= state_next;
            count   <= count_next;
            pending <= pending_next;
        end
    end

    // RISING-EDGE OUTPUTS
    logic track_next, boost_next, copy_next;
    logic boost_q;

    assign track_next = (state_next == BOOST) || (state_next == TRACK);
    assign boost_next = (state_next == BOOST);
    assign copy_next  = (state_next == COPY);

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            s1  <= 1'b0;
            s1n <= 1'b1;
            s3  <= 1'b0;
            s3n <= 1'b1;
            boost_q <= 1'b0;
        end else begin
            s1  <= track_next;
            s1n <= ~track_next;
            s3  <= copy_next;
            s3n <= ~copy_next;
            boost_q <= boost_next;
        end
    end

    // FALLING-EDGE OUTPUTS
    // SW2 follows the state half a period late: it opens at the falling edge
    // after the boost state ends (e0 + 30 ns) and closes 10 ns after the drain count ends.
    // Reset opens it with the others, since SW3 may still be on.
    logic hold_next;

    assign hold_next = (state == HOLD) || (state == BOOST);

    always_ff @(negedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            s2  <= 1'b0;
            s2n <= 1'b1;
        end else begin
            s2  <= hold_next;
            s2n <= ~hold_next;
        end
    end

    // BOOST
    // The boost rises with SW1 at e0 and ends at the next falling edge, so that the h-side
    // followers settle for 20 ns at their normal current before SW2 opens. It is the AND of a
    // rising-edge and a falling-edge flip-flop, which never change on the same edge, so it
    // cannot glitch.
    logic boost_cut;

    always_ff @(negedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) boost_cut <= 1'b0;
        else               boost_cut <= (state == BOOST);
    end

    assign s4  = boost_q & ~boost_cut;
    assign s4n = ~s4;

endmodule
