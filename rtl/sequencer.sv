`timescale 1ns / 1ps

module sequencer #(
    parameter int WINDOW_CYCLES = 20,
    parameter int HARD_RESET_CYCLES = 5,
    parameter int RELEASE_CYCLES = 30,
    parameter int START_CYCLES = 1800,
    parameter int SETTLE_CYCLES = 1000
) (
    input  logic clk,
    input  logic rst_n,
    input  logic disc,
    input  logic rise,
    input  logic trig,
    input  logic clear,
    input  logic range_select,
    output logic window,
    output logic int_reset,
    output logic peak_arm,
    output logic busy,
    output logic freeze,
    output logic start_up,
    output logic valid,
    output logic pileup,
    output logic range_q
);

    // the synchronised capture reaches the state flags two cycles after the
    // first clock edge that follows the event, so the count starts that late
    localparam int SYNC_CYCLES = 2;
    localparam int WINDOW_LAST = WINDOW_CYCLES - SYNC_CYCLES - 1;

    logic window_closed;
    logic busy_held;
    logic released;
    logic rearm;
    logic armed;
    logic [4:0] count;

    // start-up: the analog side stays in its start-up state, with the integrator in
    // hard reset, for START_CYCLES after rst_n rises, then its loops settle for
    // SETTLE_CYCLES with busy still high and no capture
    localparam int START_LAST = START_CYCLES + SETTLE_CYCLES - 1;
    localparam int START_WIDTH = $clog2(START_LAST + 1);
    logic starting;
    logic [START_WIDTH-1:0] start_count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            starting <= 1'b1;
            start_up <= 1'b1;
            start_count <= '0;
        end else if (starting) begin
            start_count <= start_count + 1'b1;
            if (start_count == START_WIDTH'(START_CYCLES - 1))
                start_up <= 1'b0;
            if (start_count == START_WIDTH'(START_LAST))
                starting <= 1'b0;
        end

    // edge captures, clocked by the event inputs
    logic disc_first;
    logic disc_second;
    logic disc_late;
    logic trig_first;
    logic rise_first;
    logic rise_second;
    logic disc_toggle;
    logic trig_toggle;
    logic capture;

    assign capture = disc_first | trig_first;

    // captures and toggles are cleared from a clocked flag rather than from
    // rst_n, so that a reset held low since power-up still reaches them at the
    // first clock edge
    // the hard reset at the end of a window that held a large event kicks the input and
    // can fire disc, so edges during that reset are not taken as a second event
    logic reset_kick;
    assign reset_kick = window_closed & int_reset & ~released & disc_first;

    always_ff @(posedge disc or negedge armed)
        if (!armed) begin
            disc_first <= 1'b0;
            disc_second <= 1'b0;
            disc_late <= 1'b0;
        end else begin
            disc_first <= 1'b1;
            if (!reset_kick) begin
                disc_second <= disc_first;
                disc_late <= window_closed;
            end
        end

    always_ff @(posedge trig or negedge armed)
        if (!armed)
            trig_first <= 1'b0;
        else
            trig_first <= 1'b1;

    // rises of the integrated current, which the pile-up detector reports inside the
    // window: the first belongs to the event that opened it, and rises outside a
    // window (events below threshold in idle) are not counted
    always_ff @(posedge rise or negedge capture)
        if (!capture) begin
            rise_first <= 1'b0;
            rise_second <= 1'b0;
        end else begin
            rise_first <= 1'b1;
            rise_second <= rise_first;
        end

    // edges are counted only in release, so clearing the toggles in rearm is harmless
    always_ff @(posedge disc or negedge armed)
        if (!armed)
            disc_toggle <= 1'b0;
        else
            disc_toggle <= ~disc_toggle;

    always_ff @(posedge trig or negedge armed)
        if (!armed)
            trig_toggle <= 1'b0;
        else
            trig_toggle <= ~trig_toggle;

    // synchronisers
    logic [1:0] capture_sync;
    logic [1:0] pile_sync;
    logic [1:0] clear_sync;
    logic [1:0] range_sync;
    logic [2:0] disc_edge_sync;
    logic [2:0] trig_edge_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            capture_sync <= '0;
            pile_sync <= '0;
            clear_sync <= '0;
            range_sync <= '0;
            disc_edge_sync <= '0;
            trig_edge_sync <= '0;
        end else begin
            capture_sync <= {capture_sync[0], capture};
            pile_sync <= {pile_sync[0], disc_second | disc_late | rise_second};
            clear_sync <= {clear_sync[0], clear};
            range_sync <= {range_sync[0], range_select};
            disc_edge_sync <= {disc_edge_sync[1:0], disc_toggle};
            trig_edge_sync <= {trig_edge_sync[1:0], trig_toggle};
        end

    logic captured;
    logic pile_seen;
    logic clear_seen;
    logic edge_seen;

    assign captured = capture_sync[1];
    assign pile_seen = pile_sync[1];
    assign clear_seen = clear_sync[1];
    assign edge_seen = (disc_edge_sync[2] ^ disc_edge_sync[1])
                     | (trig_edge_sync[2] ^ trig_edge_sync[1]);

    // state flags: idle, window, hold, release, rearm in turn
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy_held <= 1'b0;
            window_closed <= 1'b0;
            released <= 1'b0;
            rearm <= 1'b0;
            armed <= 1'b0;
            count <= '0;
            int_reset <= 1'b1;
            valid <= 1'b0;
            pileup <= 1'b0;
        end else if (starting) begin
            // the hard reset ends with the start-up state, so that the baseline settles in
            // the idle configuration; armed together with the fall of busy
            armed <= start_count == START_WIDTH'(START_LAST);
            if (start_count == START_WIDTH'(START_CYCLES - 1))
                int_reset <= 1'b0;
        end else if (!busy_held) begin
            armed <= 1'b1;
            int_reset <= 1'b0;
            if (captured) begin
                busy_held <= 1'b1;
                count <= '0;
                pileup <= 1'b0;
            end
        end else if (!window_closed) begin
            count <= count + 1'b1;
            if (count == WINDOW_LAST[4:0]) begin
                window_closed <= 1'b1;
                count <= '0;
                int_reset <= 1'b1;
                valid <= 1'b1;
            end
            if (pile_seen)
                pileup <= 1'b1;
        end else if (!released) begin
            if (count != '1)
                count <= count + 1'b1;
            if (count == HARD_RESET_CYCLES[4:0] - 1'b1)
                int_reset <= 1'b0;
            if (clear_seen) begin
                released <= 1'b1;
                count <= '0;
                int_reset <= 1'b1;
                valid <= 1'b0;
            end
            if (pile_seen)
                pileup <= 1'b1;
        end else if (!rearm) begin
            // any edge restarts the wait, so the hard reset outlasts the charge
            // of an event that arrives around the clear
            count <= edge_seen ? '0 : count + 1'b1;
            if (!edge_seen && count == RELEASE_CYCLES[4:0] - 1'b1) begin
                rearm <= 1'b1;
                armed <= 1'b0;
            end
            if (pile_seen)
                pileup <= 1'b1;
        end else if (!captured) begin
            // leave only once the cleared captures have passed the synchroniser
            busy_held <= 1'b0;
            window_closed <= 1'b0;
            released <= 1'b0;
            rearm <= 1'b0;
            armed <= 1'b1;
            count <= '0;
            int_reset <= 1'b0;
        end

    // the raw capture blocks the load, so range cannot move during the
    // synchroniser's latency at the start of a window
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            range_q <= 1'b0;
        else if (!busy_held && !capture)
            range_q <= range_sync[1];

    // outputs from one capture and one flag each, free of glitches
    assign window = capture & ~window_closed;
    assign freeze = capture | busy_held;
    assign busy = starting | freeze;
    assign peak_arm = capture & ~released;

endmodule
