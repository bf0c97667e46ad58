// -----------------------------------------------------------------------------
// rq_bench.sv              Testbench top: clocks and word feed of rq_top
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rq_bench #(
    parameter int DEPTH = 64
) ();

    // the test's reasons for a new batch of words
    localparam int EXHAUSTED = 1;
    localparam int CHANGED   = 2;
    localparam int HELD      = 3;
    localparam int TRACE     = 4;

    // APB and reset, driven by the test
    logic         clk = 1'b0;
    logic         rst_n = 1'b1;
    logic         psel = 1'b0;
    logic         penable = 1'b0;
    logic         pwrite = 1'b0;
    logic [11:0]  paddr = '0;
    logic [31:0]  pwdata = '0;
    logic [31:0]  prdata;
    logic         pready, pslverr;

    // slices
    logic [191:0] code;
    logic [55:0]  dly;
    logic [15:0]  sel_e, sel_o;
    logic [7:0]   cal_en, ck_sel, odt_en_n, div_rst;
    logic [63:0]  q = '0;
    logic [31:0]  obs = '0;
    logic [7:0]   rclk200 = '0;
    logic [7:0]   rclk100 = '0;
    logic [1:0]   pattern;
    logic [127:0] word;
    logic         word_valid, train_done, train_error;

    // word feed, written by the test
    logic                  strobe_on = 1'b0;
    logic [7:0]            parked = '0;
    logic [64*DEPTH-1:0]   q_batch = '0;
    logic [32*DEPTH-1:0]   obs_batch = '0;
    logic [7:0]            count = '0;
    logic [257:0]          seen = '0;
    logic [31:0]           answered = '0;
    logic [63:0]           trace_due = '0;

    // word feed, read by the test
    logic [31:0]           asked = '0;
    logic [2:0]            reason = '0;
    logic [7:0]            taken = '0;
    logic [7:0]            enabled = '0;
    logic [257:0]          controls;

    rq_top top (.*);

    // every control the link model reads, one copy of the shared ones
    assign controls = {pattern, div_rst[0], odt_en_n[0], ck_sel[0], cal_en[0], sel_o[1:0], sel_e[1:0],
                       dly, code};

    // -------------------------------------------------------------------------
    // Controller clock, 100 MHz from 1 ns
    // -------------------------------------------------------------------------
    initial begin
        #1 clk = 1'b1;
        forever #5 clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Strobe-domain word clocks, 200 MHz
    // -------------------------------------------------------------------------
    task automatic ask(input int why);
        reason = 3'(why);
        asked  = asked + 1;
        wait (answered == asked);
        taken = '0;
    endtask

    always begin
        wait (strobe_on);

        // rising edge: the DQs whose dividers run and whose strobe is not parked
        #2.5;
        enabled = !div_rst[0] && (ck_sel[0] || pattern != 2'd0) ? ~parked : 8'h00;
        rclk200 = enabled;

        // falling edge: rclk100 toggles, and the next word is placed on q and obs
        #2.5;
        rclk200 = '0;
        if (div_rst[0]) begin
            rclk100 = '0;

            // held dividers: the model still sees the strobe and restarts its words
            if ((ck_sel[0] || pattern != 2'd0) && parked != 8'hff)
                ask(HELD);
        end else begin
            rclk100 = rclk100 & ~enabled | ~rclk100 & enabled;
        end
        if (enabled != 8'h00) begin
            // the model takes its controls at the first word of each pair
            if (taken == count)
                ask(EXHAUSTED);
            else if (!taken[0] && controls != seen)
                ask(CHANGED);
            else if (!taken[0] && $time >= trace_due)
                ask(TRACE);
            q     = q_batch[64*taken +: 64];
            obs   = obs_batch[32*taken +: 32];
            taken = taken + 1'b1;
        end
    end

endmodule
