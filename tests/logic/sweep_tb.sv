// -----------------------------------------------------------------------------
// sweep_tb.sv              Strobe sweep against fixed pass maps
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sweep_tb ();

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         hold_start = 1'b0;
    logic         start_coarse = 1'b0;
    logic         start_fine = 1'b0;
    logic [6:0]   start_code;
    logic [127:0] coarse_map, fine_map, map;
    logic [6:0]   dly, window_left, window_right;
    logic         ignore, measuring, no_window, settled, busy, done;
    logic signed [7:0] plain_centre;

    rq_dqs_sweep dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .hold_start    (hold_start),
        .start_coarse  (start_coarse),
        .start_fine    (start_fine),
        .first_coarse  (1'b1),
        .final_coarse  (1'b1),
        .trial_centre  (8'sd0),
        .valid         (1'b1),
        .word_error    (!map[dly]),
        .start_code    (start_code),
        .default_code  (7'd64),
        .fine_span     (4'd6),
        .skip_words    (4'd2),
        .measure_words (8'd4),
        .dly           (dly),
        .ignore        (ignore),
        .measuring     (measuring),
        .window_left   (window_left),
        .window_right  (window_right),
        .no_window     (no_window),
        .settled       (settled),
        .plain_centre  (plain_centre),
        .busy          (busy),
        .done          (done)
    );

    always #5 clk = ~clk;

    task automatic pass(input logic coarse);
        map = coarse ? coarse_map : fine_map;
        @(posedge clk);
        start_coarse <= coarse;
        start_fine   <= !coarse;
        @(posedge clk);
        start_coarse <= 1'b0;
        start_fine   <= 1'b0;
        repeat (200000) begin
            @(posedge clk);
            if (done && !busy)
                return;
        end
        $fatal(1, "sweep did not finish");
    endtask

    initial begin
        int code;

        // maps, code 0 in the lowest bit
        if (!$value$plusargs("start=%d", code))
            $fatal(1, "start not given");
        start_code = 7'(code);
        if (!$value$plusargs("coarse=%h", coarse_map) || $isunknown(coarse_map))
            $fatal(1, "coarse map missing or garbled");
        if (!$value$plusargs("fine=%h", fine_map) || $isunknown(fine_map))
            $fatal(1, "fine map missing or garbled");

        repeat (3) @(posedge clk);
        rst_n      <= 1'b1;
        hold_start <= 1'b1;
        @(posedge clk);
        hold_start <= 1'b0;

        pass(1'b1);
        $display("coarse %0d left %0d right %0d no_window %0d", dly, window_left, window_right, no_window);
        pass(1'b0);
        $display("fine %0d left %0d right %0d settled %0d", dly, window_left, window_right, settled);
        $finish;
    end

endmodule
