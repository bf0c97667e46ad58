// -----------------------------------------------------------------------------
// rq_word_align.sv         Bit and word slip with marker search
// -----------------------------------------------------------------------------

module rq_word_align (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        valid,
    input  logic [15:0] data,
    input  logic [3:0]  bit_slip,
    input  logic [1:0]  word_slip,
    input  logic [15:0] marker,
    output logic [15:0] aligned,
    output logic        marker_found,
    output logic [3:0]  marker_slip
);

    logic [15:0] previous;
    logic [15:0] delayed [4];
    logic [31:0] stream;
    logic [15:0] slipped;

    assign stream = {previous, data};

    // slip s takes the 16 bits that start s bits after the previous word
    // Continuous assignments rather than a loop in always_comb, which Icarus
    // runs anew for every word of every DQ at a large cost to the logic bench.
    logic [15:0] window [16];
    logic [15:0] match;

    for (genvar s = 0; s < 16; s++) begin : slip
        assign window[s] = stream[31 - s -: 16];
        assign match[s]  = window[s] == marker;
    end

    assign slipped      = window[bit_slip];
    assign marker_found = valid && match != '0;

    always_comb begin
        marker_slip = '0;
        for (int s = 15; s >= 0; s--)
            if (match[s])
                marker_slip = 4'(s);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '0;
            for (int i = 0; i < 4; i++)
                delayed[i] <= '0;
        end else if (valid) begin
            previous   <= data;
            delayed[0] <= slipped;
            for (int i = 1; i < 4; i++)
                delayed[i] <= delayed[i-1];
        end
    end

    assign aligned = delayed[word_slip];

endmodule
