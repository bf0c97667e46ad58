// -----------------------------------------------------------------------------
// rq_prbs_check.sv         Self-synchronising PRBS7 checker
// -----------------------------------------------------------------------------

module rq_prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        valid,
    input  logic [15:0] data,
    input  logic        ignore,
    input  logic        lock_request,
    input  logic        free_run,
    input  logic        count_enable,
    input  logic        count_clear,
    output logic        locked,
    output logic        word_error,
    output logic [15:0] predicted,
    output logic [15:0] error_count
);

    logic [6:0]  history;
    logic [6:0]  generator;
    logic [15:0] sync_errors, run_errors, errors;
    logic [4:0]  error_bits;
    logic [1:0]  clean_words;

    // x^7 + x^6 + 1, newest bit at index 0
    // Continuous assignments rather than a loop in always_comb, which Icarus
    // runs anew for every word of every DQ at a large cost to the logic bench.
    logic [22:0] extended, received;

    assign extended[22:16] = generator;
    for (genvar i = 0; i < 16; i++) begin : extend
        assign extended[i] = extended[i+6] ^ extended[i+7];
    end

    assign received    = {history, data};
    assign predicted   = extended[15:0];
    assign sync_errors = received[15:0] ^ received[21:6] ^ received[22:7];
    assign run_errors  = data ^ predicted;
    assign errors      = free_run ? run_errors : sync_errors;

    assign error_bits = 5'($countones(errors));

    assign word_error = valid && !ignore && (errors != '0);

    // history, lock and free-running generator
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history     <= '0;
            generator   <= '0;
            locked      <= 1'b0;
            clean_words <= '0;
        end else if (valid) begin
            history <= data[6:0];
            if (locked)
                generator <= predicted[6:0];
            else if (lock_request && !ignore && sync_errors == '0 && clean_words == 2'd3) begin
                generator <= data[6:0];
                locked    <= 1'b1;
            end

            if (!lock_request)
                locked <= 1'b0;

            if (ignore || sync_errors != '0)
                clean_words <= '0;
            else if (clean_words != 2'd3)
                clean_words <= clean_words + 1'b1;
        end else if (!lock_request) begin
            locked <= 1'b0;
        end
    end

    // saturating error count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            error_count <= '0;
        else if (count_clear)
            error_count <= '0;
        else if (word_error && count_enable && !free_run) begin
            if (error_count > 16'hffff - 16'd16)
                error_count <= 16'hffff;
            else
                error_count <= error_count + error_bits;
        end
    end

endmodule
