// -----------------------------------------------------------------------------
// rq_offset_cal.sv         Bracketing offset search of four slicers
// -----------------------------------------------------------------------------

module rq_offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        valid,
    input  logic [7:0]  obs,
    input  logic [7:0]  settle_words,
    input  logic [7:0]  measure_words,
    output logic [23:0] trial_code,
    output logic [23:0] offset_code,
    output logic [3:0]  pinned,
    output logic        busy,
    output logic        done
);

    typedef enum logic [1:0] {IDLE, SETTLE, MEASURE, DECIDE} state_t;

    state_t     state;
    logic [3:0] step;
    logic [7:0] word_count;
    logic [8:0] ones [4];
    logic [5:0] low  [4];
    logic [5:0] high [4];
    logic [5:0] trial[4];
    logic [3:0] above_low;

    // steps 0 and 1 test the rails, the rest halve each bracket
    always_comb begin
        for (int k = 0; k < 4; k++) begin
            if (step == 4'd0)
                trial[k] = 6'd0;
            else if (step == 4'd1)
                trial[k] = 6'd63;
            else
                trial[k] = 6'((7'(low[k]) + 7'(high[k])) >> 1);
            trial_code[6*k +: 6]  = trial[k];
            offset_code[6*k +: 6] = !done ? 6'd32 : pinned[k] ? (above_low[k] ? 6'd0 : 6'd63) : high[k];
        end
    end

    assign busy = state != IDLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            step       <= '0;
            word_count <= '0;
            done       <= 1'b0;
            pinned     <= '0;
            above_low  <= '0;
            for (int k = 0; k < 4; k++) begin
                ones[k] <= '0;
                low[k]  <= 6'd0;
                high[k] <= 6'd63;
            end
        end else begin
            case (state)
                IDLE: if (start) begin
                    state      <= SETTLE;
                    step       <= '0;
                    word_count <= '0;
                    done       <= 1'b0;
                    pinned     <= '0;
                    above_low  <= '0;
                    for (int k = 0; k < 4; k++) begin
                        ones[k] <= '0;
                        low[k]  <= 6'd0;
                        high[k] <= 6'd63;
                    end
                end

                SETTLE: if (valid) begin
                    if (word_count + 1'b1 >= settle_words) begin
                        state      <= MEASURE;
                        word_count <= '0;
                    end else
                        word_count <= word_count + 1'b1;
                end

                MEASURE: if (valid) begin
                    for (int k = 0; k < 4; k++)
                        ones[k] <= ones[k] + obs[k] + obs[k+4];
                    if (word_count + 1'b1 >= measure_words)
                        state <= DECIDE;
                    else
                        word_count <= word_count + 1'b1;
                end

                // majority of 2 x measure_words bits; obs high means the code is below the flip
                DECIDE: begin
                    for (int k = 0; k < 4; k++) begin
                        if (step == 4'd0)
                            above_low[k] <= ones[k] <= 9'(measure_words);
                        else if (step == 4'd1) begin
                            pinned[k]     <= above_low[k] || ones[k] > 9'(measure_words);
                        end
                        else if (ones[k] > 9'(measure_words))
                            low[k] <= trial[k];
                        else
                            high[k] <= trial[k];
                        ones[k] <= '0;
                    end
                    word_count <= '0;
                    if (step == 4'd7) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end else begin
                        step  <= step + 1'b1;
                        state <= SETTLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
