// -----------------------------------------------------------------------------
// rq_code_adder.sv         Slicer code sum with range flag
// -----------------------------------------------------------------------------

module rq_code_adder (
    input  logic [5:0]        offset,
    input  logic signed [7:0] centre,
    input  logic signed [7:0] h1,
    input  logic              upper,
    output logic [5:0]        code,
    output logic              out_of_range
);

    logic signed [9:0] sum;

    always_comb begin
        sum = $signed({4'b0, offset}) + 10'(centre) + (upper ? 10'(h1) : -10'(h1));
        out_of_range = sum < 0 || sum > 10'sd63;
        if (sum < 0)
            code = 6'd0;
        else if (sum > 10'sd63)
            code = 6'd63;
        else
            code = 6'(sum);
    end

endmodule
