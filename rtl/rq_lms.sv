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

    localparam int AVERAGE_LOG2 = 6;

    typedef enum logic [1:0] {IDLE, SETTLE, TRAIN, SCALE} state_t;

    state_t      state;
    logic [15:0] word_count;
    logic [5:0]  level [4];
    logic [12:0] level_sum [4];
    logic [3:0]  rising [2], falling [2];
    logic [3:0]  bit_index;
    logic signed [26:0] h1_product, centre_product;
    logic signed [14:0] even_difference, odd_difference, even_sum, odd_sum;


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

    assign level_code = {level[3], level[2], level[1], level[0]};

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
                level[k]     <= 6'd32;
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
                        level[k]     <= offset_code[6*k +: 6];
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
                        logic signed [7:0] next;
                        next = $signed({2'b0, level[k]})
                             + (rising[0][k] ? 8'sd1 : 8'sd0) + (rising[1][k] ? 8'sd1 : 8'sd0)
                             - (falling[0][k] ? 8'sd1 : 8'sd0) - (falling[1][k] ? 8'sd1 : 8'sd0);
                        if (next < 0) begin
                            level[k]  <= 6'd0;
                            pinned[k] <= 1'b1;
                        end else if (next > 63) begin
                            level[k]  <= 6'd63;
                            pinned[k] <= 1'b1;
                        end else
                            level[k] <= 6'(next);
                        if (word_count >= train_words - (16'd1 << AVERAGE_LOG2))
                            level_sum[k] <= level_sum[k] + 13'(level[k]);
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
                        + (ratio_even[bit_index] ? 27'(even_difference) <<< bit_index : 27'sd0)
                        + (ratio_odd[bit_index]  ? 27'(odd_difference)  <<< bit_index : 27'sd0);
                    centre_product <= centre_product
                        + (ratio_even[bit_index] ? 27'(even_sum) <<< bit_index : 27'sd0)
                        + (ratio_odd[bit_index]  ? 27'(odd_sum)  <<< bit_index : 27'sd0);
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

    // frozen h1 and centre in mission codes, six fraction bits until rounding
    localparam int W = 24;

    logic signed [13:0]  mean [4], offset [4];
    logic signed [W-1:0] h1_scaled, centre_scaled;

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            mean[k]   = $signed({1'b0, level_sum[k]}) - 14'sd2048;
            offset[k] = $signed({2'b0, offset_code[6*k +: 6], 6'b0}) - 14'sd2048;
        end
        even_difference = 15'(mean[0]) - 15'(mean[1]);
        odd_difference  = 15'(mean[2]) - 15'(mean[3]);
        even_sum        = 15'(mean[0]) + 15'(mean[1]);
        odd_sum         = 15'(mean[2]) + 15'(mean[3]);

        // h1 is half of each half's level difference, averaged over both halves
        h1_scaled = W'(h1_product >>> 8)
                  - W'(offset[0]) + W'(offset[1]) - W'(offset[2]) + W'(offset[3])
                  + (W'(1) <<< (AVERAGE_LOG2 + 1));
        centre_scaled = W'(centre_product >>> 8)
                      - W'(offset[0]) - W'(offset[1]) - W'(offset[2]) - W'(offset[3])
                      + (W'(1) <<< (AVERAGE_LOG2 + 1));
    end

    assign h1     = 8'(h1_scaled >>> (AVERAGE_LOG2 + 2));
    assign centre = 8'(centre_scaled >>> (AVERAGE_LOG2 + 2));

endmodule
