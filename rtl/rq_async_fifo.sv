// -----------------------------------------------------------------------------
// rq_async_fifo.sv         Gray-pointer FIFO from rclk100 into clk
// -----------------------------------------------------------------------------

module rq_async_fifo #(
    parameter int WIDTH = 24,
    parameter int DEPTH_LOG2 = 3
) (
    input  logic             write_clk,
    input  logic             write_reset,
    input  logic [WIDTH-1:0] write_data,

    input  logic             clk,
    input  logic             rst_n,
    input  logic             read_reset,
    input  logic             read,
    output logic [WIDTH-1:0] read_data,
    output logic             empty,
    output logic             write_seen
);

    localparam int DEPTH = 1 << DEPTH_LOG2;

    logic [WIDTH-1:0]    memory [DEPTH];
    logic [DEPTH_LOG2:0] write_binary, write_gray;
    logic [DEPTH_LOG2:0] read_binary, read_gray;
    logic [DEPTH_LOG2:0] write_gray_meta, write_gray_sync, write_gray_last;

    // write side, one word every rclk100
    always_ff @(posedge write_clk or posedge write_reset) begin
        if (write_reset) begin
            write_binary <= '0;
            write_gray   <= '0;
        end else begin
            write_binary <= write_binary + 1'b1;
            write_gray   <= (write_binary + 1'b1) ^ ((write_binary + 1'b1) >> 1);
        end
    end

    always_ff @(posedge write_clk)
        memory[write_binary[DEPTH_LOG2-1:0]] <= write_data;

    // pointer synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            write_gray_meta <= '0;
            write_gray_sync <= '0;
            write_gray_last <= '0;
        end else if (read_reset) begin
            write_gray_meta <= '0;
            write_gray_sync <= '0;
            write_gray_last <= '0;
        end else begin
            write_gray_meta <= write_gray;
            write_gray_sync <= write_gray_meta;
            write_gray_last <= write_gray_sync;
        end
    end

    assign write_seen = write_gray_sync != write_gray_last;

    // read side
    assign empty = write_gray_sync == read_gray;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_binary <= '0;
            read_gray   <= '0;
        end else if (read_reset) begin
            read_binary <= '0;
            read_gray   <= '0;
        end else if (read && !empty) begin
            read_binary <= read_binary + 1'b1;
            read_gray   <= (read_binary + 1'b1) ^ ((read_binary + 1'b1) >> 1);
        end
    end

    assign read_data = memory[read_binary[DEPTH_LOG2-1:0]];

endmodule
