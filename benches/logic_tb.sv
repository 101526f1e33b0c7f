`timescale 1ps / 1fs

module elvnr_band_search_tb;

    localparam int WINDOW = 1024;
    localparam real REFERENCE_PERIOD = 25000.0;
    localparam int START_CYCLES = 8;
    localparam int TIMEOUT_CYCLES = 8 * (WINDOW + 64);
    localparam int HELD_CYCLES = 64;
    localparam int FIELDS = 22;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        clk_div = 1'b0;
    logic        start = 1'b0;
    logic [11:0] target = '0;
    logic [7:0]  tolerance = '0;
    wire  [3:0]  band;
    wire         vtune_hold;
    wire         busy;
    wire         done;
    wire         fail;
    wire  [11:0] count;

    elvnr_band_search dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .clk_div   (clk_div),
        .start     (start),
        .target    (target),
        .tolerance (tolerance),
        .band      (band),
        .vtune_hold(vtune_hold),
        .busy      (busy),
        .done      (done),
        .fail      (fail),
        .count     (count)
    );

    always #(REFERENCE_PERIOD / 2.0) clk_ref = ~clk_ref;

    // a falling edge from X, so the asynchronous resets act before any clock runs
    initial #1000.0 rst_n = 1'b0;

    // divided clock of the band in use
    integer counts[0:15];
    integer divisions = 0;
    integer serial = 0;
    integer step = 0;
    real    half = 1.0;
    real    anchor = 0.0;
    real    next_edge;
    logic   retune = 1'b0;
    event   retuned;

    // The clock is anchored on the reference edge that changed the band, 1/(2 count) of a
    // reference period late, so no divided edge comes within about 4 ps of a reference edge
    // and every window of WINDOW reference periods holds exactly count edges.
    always @(band or serial) begin
        divisions = counts[band];
        if (divisions > 0) begin
            half   = WINDOW * REFERENCE_PERIOD / divisions / 2.0;
            anchor = $realtime + REFERENCE_PERIOD / (2.0 * divisions);
        end
        retune = 1'b1;
        ->retuned;
    end

    always begin
        if (divisions > 0) begin
            if (retune) begin
                step   = ($realtime < anchor) ? 0 : $rtoi(($realtime - anchor) / half) + 1;
                retune = 1'b0;
            end else begin
                step = step + 1;
            end
            next_edge = anchor + step * half;
            if (next_edge > $realtime) #(next_edge - $realtime);
            clk_div = (step % 2 == 0);
        end else begin
            // no divided clock, also while the table is still unknown
            clk_div = 1'b0;
            @(retuned);
        end
    end

    // monitors
    logic   watching = 1'b0;
    integer hold_errors = 0;
    integer flag_errors = 0;

    always @(posedge clk_ref) begin
        if (watching) begin
            if (vtune_hold !== busy) hold_errors = hold_errors + 1;
            if (busy === done) flag_errors = flag_errors + 1;
        end
    end

    // checks
    integer checks = 0;
    integer failures = 0;
    integer index;

    task automatic check(input string name, input bit passed, input integer got, input integer expected);
        checks = checks + 1;
        if (passed) begin
            $display("check %0d %s ok", index, name);
        end else begin
            failures = failures + 1;
            $display("check %0d %s FAIL got %0d expected %0d", index, name, got, expected);
        end
    endtask

    real start_time;

    task automatic pulse_start;
        @(negedge clk_ref);
        start      = 1'b1;
        start_time = $realtime;
        repeat (4) @(negedge clk_ref);
        start = 1'b0;
    endtask

    // one search
    integer case_target;
    integer case_tolerance;
    integer first_target;
    integer expect_band;
    integer expect_fail;
    integer expect_count;
    integer waited;
    logic [3:0]  final_band;
    logic        final_fail;
    logic [11:0] final_count;
    logic        changed;

    task automatic run_case;
        @(posedge clk_ref);
        serial = serial + 1;
        hold_errors = 0;
        flag_errors = 0;

        if (first_target >= 0) begin
            @(negedge clk_ref);
            target    = first_target;
            tolerance = case_tolerance;
            pulse_start();
            repeat (WINDOW + WINDOW / 2) @(posedge clk_ref);
            watching = 1'b1;
        end

        @(negedge clk_ref);
        target    = case_target;
        tolerance = case_tolerance;
        fork
            pulse_start();
            begin
                waited = 0;
                while (busy !== 1'b1 && waited < START_CYCLES) begin
                    @(posedge clk_ref);
                    waited = waited + 1;
                end
            end
        join
        check("busy", busy === 1'b1 && done === 1'b0, busy, 1);
        watching = 1'b1;

        waited = 0;
        while (done !== 1'b1 && waited < TIMEOUT_CYCLES) begin
            @(posedge clk_ref);
            waited = waited + 1;
        end
        check("done", done === 1'b1, waited, TIMEOUT_CYCLES);
        // reference edges from start to the edge that raised done
        $display("search %0d %0d", index, $rtoi(($realtime - start_time) / REFERENCE_PERIOD + 0.5) - 1);
        @(negedge clk_ref);
        check("band", band === expect_band[3:0], band, expect_band);
        check("fail", fail === expect_fail[0], fail, expect_fail);
        check("count", count === expect_count[11:0], count, expect_count);

        // outputs stay while the inputs move and start stays low
        final_band  = band;
        final_fail  = fail;
        final_count = count;
        changed     = 1'b0;
        target      = ~target;
        tolerance   = ~tolerance;
        repeat (HELD_CYCLES) begin
            @(negedge clk_ref);
            if (band !== final_band || fail !== final_fail || count !== final_count || done !== 1'b1) changed = 1'b1;
        end
        watching = 1'b0;
        check("hold", hold_errors == 0, hold_errors, 0);
        check("flags", flag_errors == 0, flag_errors, 0);
        check("held", !changed, changed, 0);
    endtask

    // cases from the driver
    string  path;
    integer file;
    integer cases;
    integer found;
    integer band_index;

    initial begin
        if (!$value$plusargs("cases=%s", path)) begin
            $display("error no +cases file");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error cannot open %s", path);
            $finish;
        end
        found = $fscanf(file, "%d\n", cases);
        if (found != 1) begin
            $display("error case file holds no case count");
            $finish;
        end
        $display("cases %0d", cases);
        for (band_index = 0; band_index < 16; band_index++) counts[band_index] = 0;

        repeat (8) @(posedge clk_ref);
        @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (8) @(posedge clk_ref);

        for (index = 0; index < cases; index++) begin
            found = $fscanf(file, "%d %d %d %d %d %d", case_target, case_tolerance, first_target,
                            expect_band, expect_fail, expect_count);
            for (band_index = 0; band_index < 16; band_index++) begin
                found = found + $fscanf(file, "%d", counts[band_index]);
            end
            if (found != FIELDS) begin
                $display("error case %0d holds %0d fields", index, found);
                $finish;
            end
            run_case();
        end

        $display("end %0d %0d", checks, failures);
        $finish;
    end

endmodule
