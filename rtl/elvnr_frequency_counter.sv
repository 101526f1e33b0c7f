module elvnr_frequency_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk_ref,
    input  logic             ref_rst_n,
    input  logic             clk_div,
    input  logic             rst_n,
    output logic [WIDTH-1:0] position
);

    // Crossing: clk_div runs a free Gray counter in its own domain, and clk_ref samples it
    // through two flops and converts it back to binary. Only one bit changes per clk_div edge,
    // so a sample caught mid-edge reads the count before or after that edge, never a mixture.
    // The gray bus into gray_meta needs a skew below one clk_div period (8 ns at 125 MHz),
    // so constrain it with set_max_delay rather than cutting it as a false path.
    // A window is the difference of two samples, which wraps correctly while it holds fewer
    // than 2**WIDTH edges.

    logic             div_rst_n;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] decoded;

    // divided clock domain
    elvnr_reset_sync div_reset (
        .clk       (clk_div),
        .rst_n     (rst_n),
        .sync_rst_n(div_rst_n)
    );

    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // reference domain
    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            position  <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            position  <= decoded;
        end
    end

    // gray to binary
    for (genvar i = 0; i < WIDTH; i++) begin : decode
        assign decoded[i] = ^gray_sync[WIDTH-1:i];
    end

endmodule
