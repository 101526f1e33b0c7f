module elvnr_band_search #(
    parameter int WINDOW = 1024,
    parameter int SETTLE = 16
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        clk_div,
    input  logic        start,
    input  logic [11:0] target,
    input  logic [7:0]  tolerance,
    output logic [3:0]  band,
    output logic        vtune_hold,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [11:0] count
);

    localparam int LONGEST = (WINDOW > SETTLE) ? WINDOW : SETTLE;
    localparam int TIMER_WIDTH = $clog2(LONGEST);
    localparam logic [TIMER_WIDTH-1:0] SETTLE_LAST = TIMER_WIDTH'(SETTLE - 1);
    localparam logic [TIMER_WIDTH-1:0] WINDOW_LAST = TIMER_WIDTH'(WINDOW - 1);
    localparam logic [3:0] MIDDLE = 4'd8;
    localparam logic [3:0] TOP = 4'd15;

    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        COUNTING,
        CHOOSING
    } state_t;

    // approximation from the MSB, then band 0 when no trial kept, then the picked code once more
    typedef enum logic [1:0] {
        APPROXIMATE,
        LOWEST,
        CONFIRM
    } phase_t;

    logic                   ref_rst_n;
    logic [11:0]            position;
    logic                   start_meta;
    logic                   start_sync;
    logic                   start_last;
    logic                   start_edge;

    state_t                 state;
    phase_t                 phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic [11:0]            opening;
    logic [11:0]            window_count;
    logic [11:0]            goal;
    logic [7:0]             margin;
    logic [3:0]             trial_bit;
    logic [3:0]             result;
    logic [11:0]            lower_count;
    logic [11:0]            upper_count;
    logic [11:0]            lower_distance;
    logic [11:0]            upper_distance;
    logic [11:0]            final_distance;
    logic [3:0]             pick;

    elvnr_reset_sync ref_reset (
        .clk       (clk_ref),
        .rst_n     (rst_n),
        .sync_rst_n(ref_rst_n)
    );

    elvnr_frequency_counter #(
        .WIDTH(12)
    ) counter (
        .clk_ref  (clk_ref),
        .ref_rst_n(ref_rst_n),
        .clk_div  (clk_div),
        .rst_n    (rst_n),
        .position (position)
    );

    // start edge
    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end
    end

    assign start_edge = start_sync & ~start_last;

    // nearest of result and result + 1, the lower code on a tie
    assign window_count   = position - opening;
    assign lower_distance = (lower_count >= goal) ? lower_count - goal : goal - lower_count;
    assign upper_distance = (upper_count >= goal) ? upper_count - goal : goal - upper_count;
    assign final_distance = (window_count >= goal) ? window_count - goal : goal - window_count;

    always_comb begin
        if (result == TOP || lower_distance <= upper_distance) begin
            pick = result;
        end else begin
            pick = result + 4'd1;
        end
    end

    // search
    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state       <= IDLE;
            phase       <= APPROXIMATE;
            timer       <= '0;
            opening     <= '0;
            goal        <= '0;
            margin      <= '0;
            trial_bit   <= '0;
            result      <= '0;
            lower_count <= '0;
            upper_count <= '0;
            band        <= MIDDLE;
            busy        <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            count       <= '0;
        end else if (start_edge) begin
            state     <= SETTLING;
            phase     <= APPROXIMATE;
            timer     <= SETTLE_LAST;
            goal      <= target;
            margin    <= tolerance;
            trial_bit <= MIDDLE;
            result    <= '0;
            band      <= MIDDLE;
            busy      <= 1'b1;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            case (state)
                SETTLING: begin
                    if (timer == '0) begin
                        opening <= position;
                        timer   <= WINDOW_LAST;
                        state   <= COUNTING;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                COUNTING: begin
                    if (timer != '0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        count <= window_count;
                        state <= CHOOSING;
                        case (phase)
                            APPROXIMATE: begin
                                // a count at or above the goal keeps the bit, as the frequency falls with the code
                                if (window_count >= goal) begin
                                    result      <= band;
                                    lower_count <= window_count;
                                end else begin
                                    upper_count <= window_count;
                                end
                            end
                            LOWEST: begin
                                lower_count <= window_count;
                            end
                            default: begin
                                // no divided clock reads zero and fails whatever the tolerance
                                fail  <= (final_distance > {4'd0, margin}) || (window_count == '0);
                                done  <= 1'b1;
                                busy  <= 1'b0;
                                state <= IDLE;
                            end
                        endcase
                    end
                end

                CHOOSING: begin
                    state <= SETTLING;
                    timer <= SETTLE_LAST;
                    if (phase == APPROXIMATE && trial_bit != 4'd1) begin
                        trial_bit <= trial_bit >> 1;
                        band      <= result | (trial_bit >> 1);
                    end else if (phase == APPROXIMATE && result == '0) begin
                        phase <= LOWEST;
                        band  <= '0;
                    end else begin
                        phase <= CONFIRM;
                        band  <= pick;
                    end
                end

                default: begin
                end
            endcase
        end
    end

    assign vtune_hold = busy;

endmodule
