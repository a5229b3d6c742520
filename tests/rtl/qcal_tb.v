// =============================================================================
// qcal_tb.v  --  Icarus testbench of the calibration controller
// =============================================================================
// Clock edges are counted from the rise of en (edge 1 is the first rising clk
// edge after it). Every expected code and edge below is computed from the
// parameters, with the controller's fixed latencies: qc takes START at edge
// FIRST, and det present at edge n is acted on at edge n + LOOK. LAG is the
// number of whole clock cycles between a code change and the det change that
// the bench's tank model gives it.

`timescale 1ns / 100ps

module qcal_tb;

    parameter integer START   = 0;
    parameter integer SETTLE  = 4;
    parameter integer DWELL   = 6;
    parameter integer SAMPLES = 3;
    parameter integer BACKOFF = 2;
    parameter integer LAG     = 0;

    localparam real    PERIOD = 25.0;
    localparam integer NEVER  = 32'h3fffffff;
    localparam integer FIRST  = 3;
    localparam integer LOOK   = 2;
    localparam integer LIMIT  = 200000;

    localparam [1:0] HOLD   = 2'd0,
                     CODE   = 2'd1,
                     STICKY = 2'd2;

    // -------------------------------------------------------------------------
    // Controller and clock
    // -------------------------------------------------------------------------

    reg        clk = 1'b0;
    reg        en  = 1'b0;
    reg        det = 1'b0;
    wire [3:0] qc;
    wire       ready, fail, gshort;

    qcal #(.START(START), .SETTLE(SETTLE), .DWELL(DWELL), .SAMPLES(SAMPLES),
           .BACKOFF(BACKOFF)) dut (
        .clk(clk), .en(en), .det(det), .qc(qc), .ready(ready), .fail(fail),
        .gshort(gshort));

    always #(PERIOD / 2) clk = ~clk;

    integer edge_n = 0;
    always @(posedge clk)
        if (en) edge_n = edge_n + 1;

    // -------------------------------------------------------------------------
    // Tank model: det follows the code after LAG cycles and a quarter
    // -------------------------------------------------------------------------

    reg [1:0] det_mode  = HOLD;
    integer   k_osc     = 16;
    reg       det_stuck = 1'b0;

    always @(qc or det_mode or k_osc) begin
        if (det_mode == CODE) begin
            det <= #(LAG * PERIOD + PERIOD / 4) (qc >= k_osc);
        end else if (det_mode == STICKY) begin
            if (qc >= k_osc) det_stuck = 1'b1;
            det <= #(LAG * PERIOD + PERIOD / 4) det_stuck;
        end
    end

    // -------------------------------------------------------------------------
    // Expected behaviour
    // -------------------------------------------------------------------------

    // edge at which the dwell of code START + j begins
    function integer dwell_start(input integer j);
        dwell_start = FIRST + SETTLE + j * DWELL;
    endfunction

    function integer search_code(input integer n);
        integer code;
        begin
            if (n < FIRST)
                code = 0;
            else if (n < dwell_start(0))
                code = START;
            else
                code = START + (n - dwell_start(0)) / DWELL;
            search_code = (code > 15) ? 15 : code;
        end
    endfunction

    function integer held(input integer k);
        held = (k > BACKOFF) ? k - BACKOFF : 0;
    endfunction

    // edge at which det, following code k with the tank model, counts as seen
    function integer seen_at(input integer k);
        integer j, applied, first;
        begin
            j       = k - START;
            applied = (j == 0) ? FIRST : dwell_start(j);
            first   = applied + LAG + 1 + LOOK;
            if (first < dwell_start(j) + 1) first = dwell_start(j) + 1;
            seen_at = first + SAMPLES - 1;
        end
    endfunction

    // edge at which ready rises after the back-off from code k
    function integer ready_at(input integer k);
        ready_at = seen_at(k) + LAG + 1 + LOOK + SAMPLES - 1;
    endfunction

    // -------------------------------------------------------------------------
    // Monitor, every cycle
    // -------------------------------------------------------------------------

    reg [8*32-1:0] case_name;
    integer exp_seen  = NEVER;
    integer exp_after = 0;
    integer exp_ready = NEVER;
    integer exp_fail  = NEVER;
    integer errors    = 0;
    integer passes    = 0;
    integer failures  = 0;
    integer want_qc;
    reg     want_ready, want_fail, want_gshort;

    task report_line(input [8*48-1:0] what);
        begin
            errors = errors + 1;
            if (errors <= 4)
                $display("FAIL %0s: %0s at edge %0d: qc %0d ready %b fail %b gshort %b",
                         case_name, what, edge_n, qc, ready, fail, gshort);
        end
    endtask

    always @(negedge clk) begin
        if (!en) begin
            if (qc !== 4'd0 || ready !== 1'b0 || fail !== 1'b0 || gshort !== 1'b0)
                report_line("outputs not cleared with en low");
        end else begin
            want_qc     = (edge_n < exp_seen) ? search_code(edge_n) : exp_after;
            want_ready  = (edge_n >= exp_ready);
            want_fail   = (edge_n >= exp_fail);
            want_gshort = !(want_ready || want_fail);
            if (qc !== want_qc[3:0] || ready !== want_ready || fail !== want_fail
                || gshort !== want_gshort) begin
                errors = errors + 1;
                if (errors <= 4)
                    $display("FAIL %0s: edge %0d: qc %0d ready %b fail %b gshort %b, expected qc %0d ready %b fail %b gshort %b",
                             case_name, edge_n, qc, ready, fail, gshort,
                             want_qc, want_ready, want_fail, want_gshort);
            end
        end
        if (ready !== 1'b0 && fail !== 1'b0)
            report_line("ready high while fail is high");
    end

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------

    task start_case(input [8*32-1:0] name);
        begin
            case_name = name;
            errors    = 0;
            exp_seen  = NEVER;
            exp_after = 0;
            exp_ready = NEVER;
            exp_fail  = NEVER;
            det_mode  = HOLD;
            det_stuck = 1'b0;
            k_osc     = 16;
            det       = 1'b0;
            repeat (LAG + 3) @(negedge clk);
        end
    endtask

    task finish_case;
        begin
            if (errors == 0) begin
                passes = passes + 1;
                $display("PASS %0s", case_name);
            end else begin
                failures = failures + 1;
                $display("FAIL %0s: %0d mismatches", case_name, errors);
            end
        end
    endtask

    // en rises between clock edges, so edge 1 is the next rising edge
    task en_rise;
        begin
            @(negedge clk);
            #3;
            edge_n = 0;
            en     = 1'b1;
            #1;
            if (gshort !== 1'b1 || qc !== 4'd0 || ready !== 1'b0 || fail !== 1'b0)
                report_line("gshort or outputs wrong at the en edge");
        end
    endtask

    task en_fall;
        begin
            en = 1'b0;
            #1;
            if (gshort !== 1'b0 || qc !== 4'd0 || ready !== 1'b0 || fail !== 1'b0)
                report_line("outputs not cleared at the en edge");
            repeat (4) @(negedge clk);
        end
    endtask

    // returns between edge n and edge n + 1
    task after_edge(input integer n);
        begin
            if (edge_n >= n) report_line("bench schedule runs late");
            while (edge_n < n) @(negedge clk);
            #3;
        end
    endtask

    task run_to(input integer n);
        begin
            after_edge(n);
            en_fall;
        end
    endtask

    function integer last_of(input integer a, input integer b);
        last_of = (a > b) ? a : b;
    endfunction

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    integer k, p, seen;

    initial begin
        if (SAMPLES < 2 || DWELL < SAMPLES + LAG + LOOK || DWELL < 2 * SAMPLES || START > 11
            || LAG < 0) begin
            $display("FAIL bench_parameters: the cases need SAMPLES >= 2, DWELL >= SAMPLES + LAG + %0d, DWELL >= 2 SAMPLES and START <= 11",
                     LOOK);
            $finish;
        end
        $display("qcal_tb: START %0d SETTLE %0d DWELL %0d SAMPLES %0d BACKOFF %0d LAG %0d",
                 START, SETTLE, DWELL, SAMPLES, BACKOFF, LAG);
        repeat (3) @(negedge clk);

        // gshort follows en before any clock edge
        start_case("gshort_follows_en");
        @(negedge clk);
        #3;
        en = 1'b1;
        #1;
        if (gshort !== 1'b1) report_line("gshort low after en rose");
        #2;
        en = 1'b0;
        #1;
        if (gshort !== 1'b0 || qc !== 4'd0) report_line("gshort high after en fell");
        repeat (4) @(negedge clk);
        finish_case;

        // det already high when en rises
        start_case("det_high_at_en");
        det = 1'b1;
        seen      = dwell_start(0) + SAMPLES;
        exp_seen  = seen;
        exp_after = held(START);
        exp_fail  = (START == 0) ? seen : seen + DWELL;
        en_rise;
        run_to(exp_fail + 2 * DWELL);
        finish_case;

        // det rises as late in the first dwell as can still be seen there
        start_case("det_in_first_dwell");
        p         = dwell_start(0) + DWELL - SAMPLES - LOOK;
        seen      = p + LOOK + SAMPLES;
        exp_seen  = seen;
        exp_after = held(START);
        exp_fail  = (START == 0) ? seen : seen + DWELL;
        en_rise;
        after_edge(p);
        det = 1'b1;
        run_to(exp_fail + 2 * DWELL);
        finish_case;

        // one edge later the run is cut by the end of the dwell
        start_case("det_after_first_dwell");
        p         = dwell_start(0) + DWELL - SAMPLES - LOOK + 1;
        seen      = dwell_start(1) + SAMPLES;
        exp_seen  = seen;
        exp_after = held(START + 1);
        exp_fail  = seen + DWELL;
        en_rise;
        after_edge(p);
        det = 1'b1;
        run_to(exp_fail + 2 * DWELL);
        finish_case;

        // no det up to the top code
        start_case("top_code_no_det");
        exp_fail = dwell_start(16 - START);
        en_rise;
        run_to(exp_fail + 2 * DWELL);
        finish_case;

        // det follows the code from code k on
        for (k = (START > 0) ? START : 1; k <= 15; k = k + 1) begin
            case_name = "det_at_code_k00";
            case_name[15:8] = "0" + k / 10;
            case_name[7:0]  = "0" + k % 10;
            start_case(case_name);
            det_mode  = CODE;
            k_osc     = k;
            exp_seen  = seen_at(k);
            exp_after = held(k);
            exp_ready = ready_at(k);
            en_rise;
            run_to(exp_ready + DWELL + 2);
            finish_case;
        end

        // a pulse of SAMPLES - 1 samples inside the dwell of START + 1
        start_case("short_pulse");
        p         = dwell_start(1) + 2;
        exp_seen  = seen_at(START + 3);
        exp_after = held(START + 3);
        exp_ready = ready_at(START + 3);
        en_rise;
        after_edge(p - LOOK - 1);
        det = 1'b1;
        after_edge(p + SAMPLES - 2 - LOOK);
        det = 1'b0;
        k_osc    = START + 3;
        det_mode = CODE;
        run_to(exp_ready + DWELL + 2);
        finish_case;

        // the same pulse SAMPLES samples long is seen, and its end gives ready
        start_case("pulse_of_samples_length");
        p         = dwell_start(1) + 2;
        exp_seen  = p + SAMPLES - 1;
        exp_after = held(START + 1);
        exp_ready = exp_seen + SAMPLES;
        en_rise;
        after_edge(p - LOOK - 1);
        det = 1'b1;
        after_edge(p + SAMPLES - 1 - LOOK);
        det = 1'b0;
        run_to(exp_ready + DWELL + 2);
        finish_case;

        // two runs of SAMPLES - 1 samples with one low sample between
        start_case("gapped_pulses");
        p         = dwell_start(1);
        exp_seen  = seen_at(START + 3);
        exp_after = held(START + 3);
        exp_ready = ready_at(START + 3);
        en_rise;
        after_edge(p - 1);
        det = 1'b1;
        after_edge(p + SAMPLES - 2);
        det = 1'b0;
        after_edge(p + SAMPLES - 1);
        det = 1'b1;
        after_edge(p + 2 * SAMPLES - 2);
        det = 1'b0;
        k_osc    = START + 3;
        det_mode = CODE;
        run_to(exp_ready + DWELL + 2);
        finish_case;

        // a high sample after SAMPLES - 1 low ones restarts the quiet run
        start_case("quiet_run_broken");
        p         = dwell_start(1) + 2;
        exp_seen  = p + SAMPLES - 1;
        exp_after = held(START + 1);
        exp_ready = exp_seen + 2 * SAMPLES;
        en_rise;
        after_edge(p - LOOK - 1);
        det = 1'b1;
        after_edge(p + SAMPLES - 1 - LOOK);
        det = 1'b0;
        after_edge(p + 2 * SAMPLES - 2 - LOOK);
        det = 1'b1;
        after_edge(p + 2 * SAMPLES - 1 - LOOK);
        det = 1'b0;
        run_to(exp_ready + DWELL + 2);
        finish_case;

        // SAMPLES - 1 samples at the end of one dwell and at the start of the next
        start_case("run_split_by_code");
        p         = dwell_start(2);
        exp_seen  = seen_at(START + 3);
        exp_after = held(START + 3);
        exp_ready = ready_at(START + 3);
        en_rise;
        after_edge(p - SAMPLES + 1 - LOOK);
        det = 1'b1;
        after_edge(p + SAMPLES - 1 - LOOK);
        det = 1'b0;
        k_osc    = START + 3;
        det_mode = CODE;
        run_to(exp_ready + DWELL + 2);
        finish_case;

        // en falls in the dwell of START + 1, and a new rise starts over
        start_case("en_drop_in_search");
        det_mode  = CODE;
        k_osc     = START + 3;
        exp_seen  = seen_at(START + 3);
        exp_after = held(START + 3);
        exp_ready = ready_at(START + 3);
        en_rise;
        after_edge(dwell_start(1) + DWELL / 2);
        en_fall;
        en_rise;
        run_to(exp_ready + DWELL + 2);
        finish_case;

        // det never falls after the back-off; fail then holds with det low
        start_case("det_never_falls");
        det_mode  = STICKY;
        k_osc     = START + 2;
        exp_seen  = seen_at(START + 2);
        exp_after = held(START + 2);
        exp_fail  = exp_seen + DWELL;
        en_rise;
        after_edge(exp_fail + 1);
        det_mode = HOLD;
        det      = 1'b0;
        run_to(exp_fail + 3 * DWELL);
        finish_case;

        // after ready the code holds whatever det does
        start_case("hold_after_ready");
        det_mode  = CODE;
        k_osc     = START + 2;
        exp_seen  = seen_at(START + 2);
        exp_after = held(START + 2);
        exp_ready = ready_at(START + 2);
        en_rise;
        after_edge(exp_ready + 1);
        det_mode = HOLD;
        det      = 1'b1;
        after_edge(exp_ready + 2 * DWELL);
        det = 1'b0;
        run_to(exp_ready + 3 * DWELL);
        finish_case;

        $display("qcal_tb: %0d passed, %0d failed", passes, failures);
        $display("qcal_tb: done");
        $finish;
    end

    initial begin
        #(LIMIT * PERIOD);
        $display("FAIL watchdog: the bench ran %0d cycles", LIMIT);
        $finish;
    end

endmodule
