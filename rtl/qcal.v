// =============================================================================
// qcal.v  --  Q calibration controller of the filter
// =============================================================================
// en and det each pass through two flops. Counting rising clk edges from the
// rise of en, edge 1 being the first, qc takes START at edge 3 (two edges of
// synchroniser, one that loads START) and the det level sampled at edge n is
// acted on at edge n + 2. en low clears every register at once, and gshort
// follows en without waiting for a clock edge.
//
// fc, vt and vq may change only while en is low, because a held code is only
// valid for the channel at which the calibration ran.

`timescale 1ns / 1ps

module qcal #(
    parameter integer START   = 0,
    parameter integer SETTLE  = 40,
    parameter integer DWELL   = 16,
    parameter integer SAMPLES = 4,
    parameter integer BACKOFF = 2
) (
    input  wire       clk,
    input  wire       en,
    input  wire       det,
    output reg  [3:0] qc,
    output reg        ready,
    output reg        fail,
    output wire       gshort
);

    // -------------------------------------------------------------------------
    // Parameter checks
    // -------------------------------------------------------------------------

    // Elaboration tasks stop Icarus (-g2012) and Verilator with the message;
    // Icarus in Verilog-2005 mode refuses the taken branch as well.
    generate
        if (BACKOFF < 1) begin : check_backoff
            $error("qcal: BACKOFF must be at least 1");
        end
        if (SAMPLES < 1) begin : check_samples
            $error("qcal: SAMPLES must be at least 1");
        end
        if (DWELL <= SAMPLES) begin : check_dwell
            $error("qcal: DWELL must be greater than SAMPLES");
        end
        if (START < 0 || START > 15) begin : check_start
            $error("qcal: START must lie in 0 to 15");
        end
        if (SETTLE < 0) begin : check_settle
            $error("qcal: SETTLE must not be negative");
        end
    endgenerate

    // -------------------------------------------------------------------------
    // Widths and constants
    // -------------------------------------------------------------------------

    localparam integer LONGEST = (SETTLE > DWELL) ? SETTLE : DWELL;
    localparam integer CW      = (LONGEST > 2) ? $clog2(LONGEST) : 1;
    localparam integer RW      = (SAMPLES > 2) ? $clog2(SAMPLES) : 1;

    localparam integer SETTLE_END = (SETTLE > 0) ? SETTLE - 1 : 0;
    localparam integer DWELL_END  = DWELL - 1;
    localparam integer RUN_END    = SAMPLES - 1;
    localparam integer STEP       = (BACKOFF > 15) ? 15 : BACKOFF;

    localparam [CW-1:0] SETTLE_LAST = SETTLE_END[CW-1:0];
    localparam [CW-1:0] DWELL_LAST  = DWELL_END[CW-1:0];
    localparam [RW-1:0] RUN_LAST    = RUN_END[RW-1:0];
    localparam [3:0]    START_CODE  = START[3:0];
    localparam [3:0]    STEP_DOWN   = STEP[3:0];

    localparam [2:0] LOAD     = 3'd0,
                     SETTLING = 3'd1,
                     SEARCH   = 3'd2,
                     QUIET    = 3'd3,
                     HELD     = 3'd4,
                     FAILED   = 3'd5;

    // -------------------------------------------------------------------------
    // Synchronisers
    // -------------------------------------------------------------------------

    reg en_meta, en_sync;
    reg det_meta, det_sync;

    always @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta  <= 1'b0;
            en_sync  <= 1'b0;
            det_meta <= 1'b0;
            det_sync <= 1'b0;
        end else begin
            en_meta  <= 1'b1;
            en_sync  <= en_meta;
            det_meta <= det;
            det_sync <= det_meta;
        end
    end

    assign gshort = en & ~(ready | fail);

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------

    reg [2:0]    state;
    reg [CW-1:0] count;
    reg [RW-1:0] run;

    wire dwell_end = (count == DWELL_LAST);
    wire osc_seen  = det_sync & (run == RUN_LAST);
    wire quiet     = ~det_sync & (run == RUN_LAST);

    // en_sync falls with en, so every register below clears at once
    always @(posedge clk or negedge en_sync) begin
        if (!en_sync) begin
            state <= LOAD;
            count <= {CW{1'b0}};
            run   <= {RW{1'b0}};
            qc    <= 4'd0;
            ready <= 1'b0;
            fail  <= 1'b0;
        end else begin
            case (state)
                LOAD: begin
                    qc    <= START_CODE;
                    count <= {CW{1'b0}};
                    state <= (SETTLE > 0) ? SETTLING : SEARCH;
                end

                SETTLING: begin
                    if (count == SETTLE_LAST) begin
                        count <= {CW{1'b0}};
                        state <= SEARCH;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SEARCH: begin
                    if (osc_seen && qc == 4'd0) begin
                        fail  <= 1'b1;
                        state <= FAILED;
                    end else if (osc_seen) begin
                        qc    <= (qc >= STEP_DOWN) ? qc - STEP_DOWN : 4'd0;
                        count <= {CW{1'b0}};
                        run   <= {RW{1'b0}};
                        state <= QUIET;
                    end else if (dwell_end && qc == 4'd15) begin
                        fail  <= 1'b1;
                        state <= FAILED;
                    end else if (dwell_end) begin
                        qc    <= qc + 1'b1;
                        count <= {CW{1'b0}};
                        run   <= {RW{1'b0}};
                    end else begin
                        count <= count + 1'b1;
                        run   <= det_sync ? run + 1'b1 : {RW{1'b0}};
                    end
                end

                QUIET: begin
                    if (quiet) begin
                        ready <= 1'b1;
                        state <= HELD;
                    end else if (dwell_end) begin
                        fail  <= 1'b1;
                        state <= FAILED;
                    end else begin
                        count <= count + 1'b1;
                        run   <= det_sync ? {RW{1'b0}} : run + 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
