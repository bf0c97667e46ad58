// -----------------------------------------------------------------------------
// rq_lms.sv                Sign-sign LMS of h1 and the centre term
// -----------------------------------------------------------------------------

module rq_lms (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               valid,
    input  logic [7:0]         obs,
    input  logic [15:0]        pattern,
    input  logic [23:0]        offset_code,
    input  logic [7:0]         settle_words,
    input  logic [15:0]        train_words,
    input  logic [9:0]         ratio_even,
    input  logic [9:0]         ratio_odd,
    output logic [23:0]        level_code,
    output logic signed [7:0]  h1,
    output logic signed [7:0]  centre,
    output logic [3:0]         pinned,
    output logic               busy,
    output logic               done
);

    // Each level steps a quarter code and drives its DAC rounded. Whole-code
    // steps let a level wander across the wide gap above its class median
    // (PRBS7 gives 32 samples a class), which raised the centre term at slow.
    localparam int AVERAGE_LOG2  = 6;
    localparam int FRACTION_BITS = 2;
    localparam int LEVEL_W       = 6 + FRACTION_BITS;
    localparam int SUM_W         = LEVEL_W + AVERAGE_LOG2 + 1;
    localparam int MEAN_W        = SUM_W + 1;
    localparam int HALF_W        = MEAN_W + 1;
    localparam int PRODUCT_W     = HALF_W + 12;
    localparam int SHIFT         = AVERAGE_LOG2 + FRACTION_BITS;
    localparam logic [LEVEL_W-1:0] LEVEL_TOP = LEVEL_W'(63) << FRACTION_BITS;

    typedef enum logic [1:0] {IDLE, SETTLE, TRAIN, SCALE} state_t;

    state_t      state;
    logic [15:0] word_count;
    logic [LEVEL_W-1:0] level [4];
    logic [SUM_W-1:0]   level_sum [4];
    logic [3:0]  rising [2], falling [2];
    logic [3:0]  bit_index;
    logic signed [PRODUCT_W-1:0] h1_product, centre_product;
    logic signed [HALF_W-1:0]    even_difference, odd_difference, even_sum, odd_sum;


    // samples per word: even q0 at bits 9 and 1, odd q0 at bits 8 and 0;
    // slicer k follows the level of (bit, previous bit) = ~k
    // Continuous assignments rather than a loop in always_comb, which Icarus
    // runs anew for every word of every DQ at a large cost to the logic bench.
    logic [7:0] in_class;

    for (genvar half_word = 0; half_word < 2; half_word++) begin : halves
        for (genvar k = 0; k < 4; k++) begin : slicers
            localparam int POSITION = (k < 2 ? 9 : 8) - 8 * half_word;
            assign in_class[4 * half_word + k] = {pattern[POSITION], pattern[POSITION + 1]} == ~2'(k);
        end
        assign rising[half_word]  = in_class[4 * half_word +: 4] &  obs[4 * (1 - half_word) +: 4];
        assign falling[half_word] = in_class[4 * half_word +: 4] & ~obs[4 * (1 - half_word) +: 4];
    end

    // applied codes are the levels rounded to whole DAC codes
    logic [5:0] applied [4];

    for (genvar k = 0; k < 4; k++) begin : rounding
        logic [LEVEL_W:0] rounded;
        assign rounded    = (LEVEL_W+1)'(level[k]) + (LEVEL_W+1)'(1 << (FRACTION_BITS - 1));
        assign applied[k] = rounded[LEVEL_W:FRACTION_BITS] > 7'd63 ? 6'd63 : 6'(rounded[LEVEL_W:FRACTION_BITS]);
    end

    assign level_code = {applied[3], applied[2], applied[1], applied[0]};

    assign busy = state != IDLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            word_count <= '0;
            pinned     <= '0;
            done       <= 1'b0;
            bit_index      <= '0;
            h1_product     <= '0;
            centre_product <= '0;
            for (int k = 0; k < 4; k++) begin
                level[k]     <= LEVEL_W'(32) << FRACTION_BITS;
                level_sum[k] <= '0;
            end
        end else begin
            case (state)
                // taps cleared: every level code starts at its own offset code
                IDLE: if (start) begin
                    state      <= SETTLE;
                    word_count <= '0;
                    pinned     <= '0;
                    done       <= 1'b0;
                    for (int k = 0; k < 4; k++) begin
                        level[k]     <= LEVEL_W'(offset_code[6*k +: 6]) << FRACTION_BITS;
                        level_sum[k] <= '0;
                    end
                end

                SETTLE: if (valid) begin
                    if (word_count + 1'b1 >= 16'(settle_words)) begin
                        state      <= TRAIN;
                        word_count <= '0;
                    end else
                        word_count <= word_count + 1'b1;
                end

                TRAIN: if (valid) begin
                    for (int k = 0; k < 4; k++) begin
                        logic signed [LEVEL_W+1:0] next;
                        next = $signed({2'b0, level[k]})
                             + (rising[0][k] ? 1 : 0) + (rising[1][k] ? 1 : 0)
                             - (falling[0][k] ? 1 : 0) - (falling[1][k] ? 1 : 0);
                        if (next < 0) begin
                            level[k]  <= '0;
                            pinned[k] <= 1'b1;
                        end else if (next > $signed({2'b0, LEVEL_TOP})) begin
                            level[k]  <= LEVEL_TOP;
                            pinned[k] <= 1'b1;
                        end else
                            level[k] <= LEVEL_W'(next);
                        if (word_count >= train_words - (16'd1 << AVERAGE_LOG2))
                            level_sum[k] <= level_sum[k] + SUM_W'(level[k]);
                    end
                    if (word_count + 1'b1 >= train_words) begin
                        state          <= SCALE;
                        bit_index      <= '0;
                        h1_product     <= '0;
                        centre_product <= '0;
                    end else
                        word_count <= word_count + 1'b1;
                end

                // step ratios applied by shift and add, one ratio bit a cycle
                SCALE: begin
                    h1_product <= h1_product
                        + (ratio_even[bit_index] ? PRODUCT_W'(even_difference) <<< bit_index : '0)
                        + (ratio_odd[bit_index]  ? PRODUCT_W'(odd_difference)  <<< bit_index : '0);
                    centre_product <= centre_product
                        + (ratio_even[bit_index] ? PRODUCT_W'(even_sum) <<< bit_index : '0)
                        + (ratio_odd[bit_index]  ? PRODUCT_W'(odd_sum)  <<< bit_index : '0);
                    if (bit_index == 4'd9) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end else
                        bit_index <= bit_index + 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // frozen h1 and centre in mission codes, SHIFT fraction bits until rounding
    localparam int W = PRODUCT_W;

    logic signed [MEAN_W-1:0] mean [4], offset [4];
    logic signed [W-1:0]      h1_scaled, centre_scaled;

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            mean[k]   = $signed({1'b0, level_sum[k]}) - (MEAN_W'(32) <<< SHIFT);
            offset[k] = (MEAN_W'(offset_code[6*k +: 6]) <<< SHIFT) - (MEAN_W'(32) <<< SHIFT);
        end
        even_difference = HALF_W'(mean[0]) - HALF_W'(mean[1]);
        odd_difference  = HALF_W'(mean[2]) - HALF_W'(mean[3]);
        even_sum        = HALF_W'(mean[0]) + HALF_W'(mean[1]);
        odd_sum         = HALF_W'(mean[2]) + HALF_W'(mean[3]);

        // h1 is half of each half's level difference, averaged over both halves
        h1_scaled = W'(h1_product >>> 8)
                  - W'(offset[0]) + W'(offset[1]) - W'(offset[2]) + W'(offset[3])
                  + (W'(1) <<< (SHIFT + 1));
        centre_scaled = W'(centre_product >>> 8)
                      - W'(offset[0]) - W'(offset[1]) - W'(offset[2]) - W'(offset[3])
                      + (W'(1) <<< (SHIFT + 1));
    end

    assign h1     = 8'(h1_scaled >>> (SHIFT + 2));
    assign centre = 8'(centre_scaled >>> (SHIFT + 2));

endmodule
