`timescale 1ps / 1fs

module elvnr_band_search_reset_tb;

    localparam real REFERENCE_PERIOD = 25000.0;
    localparam real DIVIDED_PERIOD = 10582.0;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        clk_div = 1'b0;
    logic        start = 1'b0;
    logic [11:0] target = 12'd2420;
    logic [7:0]  tolerance = 8'd8;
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

    // about 24.2 GHz after the prescaler, off the reference grid
    initial begin
        #3100.0;
        forever #(DIVIDED_PERIOD / 2.0) clk_div = ~clk_div;
    end

    integer bits = 0;
    integer unknown = 0;

    task automatic inspect(input string phase, input string name, input logic [11:0] value, input integer width);
        for (int i = 0; i < width; i++) begin
            bits = bits + 1;
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                unknown = unknown + 1;
                $display("unknown %s %s[%0d]", phase, name, i);
            end
        end
    endtask

    task automatic inspect_all(input string phase);
        inspect(phase, "band", {8'd0, band}, 4);
        inspect(phase, "vtune_hold", {11'd0, vtune_hold}, 1);
        inspect(phase, "busy", {11'd0, busy}, 1);
        inspect(phase, "done", {11'd0, done}, 1);
        inspect(phase, "fail", {11'd0, fail}, 1);
        inspect(phase, "count", count, 12);
    endtask

    initial begin
        repeat (10) @(posedge clk_ref);
        @(negedge clk_ref);
        inspect_all("asserted");

        rst_n = 1'b1;
        repeat (10) @(posedge clk_ref);
        @(negedge clk_ref);
        inspect_all("released");

        $display("reset end %0d %0d", bits, unknown);
        $finish;
    end

endmodule
