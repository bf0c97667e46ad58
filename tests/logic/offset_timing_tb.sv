// -----------------------------------------------------------------------------
// offset_timing_tb.sv      Code steps and counted words of the offset search
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module offset_timing_tb ();

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        rclk200 = 1'b0;
    logic        rclk100 = 1'b0;
    logic [7:0]  q = '0;
    logic [3:0]  obs = '0;
    logic        cal_start = 1'b0;
    logic        div_rst = 1'b0;
    logic        read;
    logic        empty, cal_done;
    logic [23:0] code, offset_code;

    // strobe-domain lag behind clk in ps, and the flip code of every slicer
    int lag;
    int flip;
    int words;

    rq_dq_train dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .rclk200       (rclk200),
        .rclk100       (rclk100),
        .q             (q),
        .obs           (obs),
        .div_rst       (div_rst),
        .code          (code),
        .dly           (),
        .read          (read),
        .empty         (empty),
        .strobe_seen   (),
        .aligned       (),
        .marker_found  (),
        .marker_slip   (),
        .bit_slip      (4'd0),
        .word_slip     (2'd0),
        .clear         (1'b0),
        .mode_cal      (1'b1),
        .mode_lms      (1'b0),
        .dfe_on        (1'b0),
        .hold_start    (1'b0),
        .cal_start     (cal_start),
        .coarse_start  (1'b0),
        .fine_start    (1'b0),
        .first_coarse  (1'b0),
        .final_coarse  (1'b0),
        .trial_centre  (8'sd0),
        .lock_request  (1'b0),
        .lms_start     (1'b0),
        .cal_done      (cal_done),
        .sweep_done    (),
        .locked        (),
        .lms_done      (),
        .settled       (),
        .settle_words  (8'd8),
        .cal_words     (8'd8),
        .measure_words (8'd32),
        .skip_words    (4'd6),
        .fine_span     (4'd6),
        .start_code    (7'd64),
        .default_code  (7'd64),
        .lms_words     (16'd512),
        .ratio_even    (10'd256),
        .ratio_odd     (10'd256),
        .marker        (16'h0f35),
        .count_clear   (1'b0),
        .offset_code   (offset_code),
        .h1            (),
        .centre        (),
        .cal_pinned    (),
        .level_pinned  (),
        .sum_flag      (),
        .no_window     (),
        .error_count   ()
    );

    // one DQ alone, so its FIFO is read whenever it holds a word
    assign read = !empty;

    // controller clock, rising at 1 ns and every 10 ns after
    initial begin
        #1 clk = 1'b1;
        forever #5 clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Strobe domain
    // -------------------------------------------------------------------------
    // Each word placed at a falling edge of rclk200 carries its own count in
    // q, ordered so that the gearbox's interleave gives the count back.
    function automatic logic [7:0] placed(input int count);
        logic [7:0] c;
        c = 8'(count);
        return {c[7], c[5], c[3], c[1], c[6], c[4], c[2], c[0]};
    endfunction

    initial begin
        if (!$value$plusargs("lag=%d", lag))
            $fatal(1, "lag not given");
        if (!$value$plusargs("flip=%d", flip))
            $fatal(1, "flip not given");
        words = 0;
        #(lag * 1ps);
        forever begin
            #2.5 rclk200 = 1'b1;
            #2.5 rclk200 = 1'b0;
            rclk100 = div_rst ? 1'b0 : ~rclk100;
            q = placed(words);
            // every slicer sees the same flip; obs high below it
            obs = {4{code[5:0] < flip}};
            $display("placed %0d at %.3f code %0d", words, $realtime, code[5:0]);
            words = words + 1;
        end
    end

    // -------------------------------------------------------------------------
    // Log of the search
    // -------------------------------------------------------------------------
    logic [5:0] last_code = 6'd32;

    // words counted in MEASURE, the older of each pair first
    always @(posedge clk) begin
        if (dut.valid && dut.offset_cal.state == 2'd2)
            $display("counted step %0d words %0d %0d at %.3f", dut.offset_cal.step,
                     dut.word[23:16], dut.word[15:8], $realtime);
    end

    always @(code) begin
        if (code[5:0] != last_code)
            $display("code %0d at %.3f", code[5:0], $realtime);
        last_code = code[5:0];
    end

    initial begin
        // the sequencer's wake-up: dividers held for 16 clocks, start after 32
        #0.5 div_rst = 1'b1;
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        repeat (16) @(posedge clk);
        div_rst <= 1'b0;
        repeat (16) @(posedge clk);
        cal_start <= 1'b1;
        @(posedge clk);
        cal_start <= 1'b0;
        fork
            wait (cal_done);
            begin
                repeat (10000) @(posedge clk);
                $fatal(1, "calibration did not finish");
            end
        join_any
        $display("done code %0d at %.3f", offset_code[5:0], $realtime);
        $finish;
    end

endmodule
