// -----------------------------------------------------------------------------
// offset_cal_tb.sv         Offset search against four model slicers
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module offset_cal_tb ();

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        valid = 1'b0;
    logic [7:0]  obs;
    logic [23:0] trial_code, offset_code;
    logic [3:0]  pinned;
    logic        busy, done;

    // flip code of each slicer; tie marks a code that gives half ones
    int flip [4];
    int tie  [4];

    rq_offset_cal dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start),
        .valid         (valid),
        .obs           (obs),
        .settle_words  (8'd8),
        .measure_words (8'd8),
        .trial_code    (trial_code),
        .offset_code   (offset_code),
        .pinned        (pinned),
        .busy          (busy),
        .done          (done)
    );

    always #5 clk = ~clk;

    // model slicers: obs high below the flip
    always_comb begin
        for (int k = 0; k < 4; k++) begin
            int code;
            code = trial_code[6*k +: 6];
            obs[k]     = code < flip[k] || code == tie[k];
            obs[k + 4] = code < flip[k] && code != tie[k];
        end
    end

    initial begin
        for (int k = 0; k < 4; k++) begin
            int value;
            if (!$value$plusargs($sformatf("flip%0d=%%d", k), value))
                $fatal(1, "flip%0d not given", k);
            flip[k] = value;
            tie[k] = $value$plusargs($sformatf("tie%0d=%%d", k), value) ? value : -1;
        end

        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;
        valid <= 1'b1;

        fork
            wait (done);
            begin
                repeat (10000) @(posedge clk);
                $fatal(1, "calibration did not finish");
            end
        join_any
        @(posedge clk);
        for (int k = 0; k < 4; k++)
            $display("slicer %0d code %0d pinned %0d", k, offset_code[6*k +: 6], pinned[k]);
        $finish;
    end

endmodule
