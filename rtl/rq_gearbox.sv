// -----------------------------------------------------------------------------
// rq_gearbox.sv            Two deser words into one 16-bit word
// -----------------------------------------------------------------------------

module rq_gearbox (
    input  logic        rclk200,
    input  logic        rclk100,
    input  logic        div_rst,
    input  logic [7:0]  q,
    input  logic [3:0]  obs,
    output logic [23:0] word
);

    logic [7:0] serial;
    logic [7:0] last_bits, previous_bits;
    logic [3:0] last_obs, previous_obs;

    // even and odd halves interleaved, oldest bit first
    assign serial = {q[7], q[3], q[6], q[2], q[5], q[1], q[4], q[0]};

    always_ff @(posedge rclk200 or posedge div_rst) begin
        if (div_rst) begin
            last_bits     <= '0;
            previous_bits <= '0;
            last_obs      <= '0;
            previous_obs  <= '0;
        end else begin
            last_bits     <= serial;
            previous_bits <= last_bits;
            last_obs      <= obs;
            previous_obs  <= last_obs;
        end
    end

    // rclk100 rises half an rclk200 period after the second word is taken
    always_ff @(posedge rclk100 or posedge div_rst) begin
        if (div_rst)
            word <= '0;
        else
            word <= {previous_bits, last_bits, previous_obs, last_obs};
    end

endmodule
