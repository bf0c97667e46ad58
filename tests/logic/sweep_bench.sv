// -----------------------------------------------------------------------------
// sweep_bench.sv           Strobe sweep against fixed pass maps
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sweep_bench;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              hold_start = 1'b0;
    logic              start_coarse = 1'b0;
    logic              start_fine = 1'b0;
    logic              dfe_on = 1'b0;
    logic [127:0]      coarse_map, fine_map;
    logic [6:0]        start_code;
    logic [6:0]        dly, window_left, window_right;
    logic              ignore, measuring, no_window, settled, busy, done;
    logic signed [7:0] plain_centre;
    int                limit;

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
        .word_error    (!(dfe_on ? fine_map[dly] : coarse_map[dly])),
        .start_code    (start_code),
        .default_code  (7'd64),
        .fine_span     (4'd6),
        .skip_words    (4'd1),
        .measure_words (8'd2),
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

    always #5 clk = !clk;

    task automatic pass(input logic fine);
        @(negedge clk);
        dfe_on = fine;
        if (fine)
            start_fine = 1'b1;
        else
            start_coarse = 1'b1;
        @(negedge clk);
        start_fine = 1'b0;
        start_coarse = 1'b0;
        limit = 0;
        while (!done) begin
            @(negedge clk);
            limit++;
            if (limit > 100000)
                $fatal(1, "sweep did not finish");
        end
        if ((^{dly, window_left, window_right, no_window, settled}) === 1'bx)
            $fatal(1, "unknown sweep result");
        $display("result %s dly=%0d left=%0d right=%0d no_window=%0d settled=%0d",
                 fine ? "fine" : "coarse", dly, window_left, window_right, no_window, settled);
    endtask

    // DFE off for the coarse pass, on for the fine ones
    initial begin
        if (!$value$plusargs("coarse=%h", coarse_map) || !$value$plusargs("fine=%h", fine_map))
            $fatal(1, "no +coarse or +fine map given");
        if ($isunknown(coarse_map) || $isunknown(fine_map))
            $fatal(1, "a map is not a hexadecimal number");
        if (!$value$plusargs("start=%d", start_code))
            start_code = 7'd64;
        #22 rst_n = 1'b1;
        @(negedge clk);
        hold_start = 1'b1;
        @(negedge clk);
        hold_start = 1'b0;
        pass(1'b0);
        pass(1'b1);
        pass(1'b1);
        $finish;
    end

endmodule
