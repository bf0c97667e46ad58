// -----------------------------------------------------------------------------
// rq_dqs_sweep.sv          Strobe delay sweep and window search
// -----------------------------------------------------------------------------

module rq_dqs_sweep (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hold_start,
    input  logic       start_coarse,
    input  logic       start_fine,
    input  logic       valid,
    input  logic       word_error,
    input  logic [6:0] start_code,
    input  logic [6:0] default_code,
    input  logic [3:0] fine_span,
    input  logic [3:0] skip_words,
    input  logic [7:0] measure_words,
    output logic [6:0] dly,
    output logic       ignore,
    output logic       measuring,
    output logic [6:0] window_left,
    output logic [6:0] window_right,
    output logic       no_window,
    output logic       settled,
    output logic       busy,
    output logic       done
);

    typedef enum logic [2:0] {IDLE, MOVE, SKIP, MEASURE, NEXT, SCAN, RESULT} state_t;

    state_t       state;
    logic         fine, centring, second_range, failed;
    logic [6:0]   target, range_end, right_start, centre, scan_index;
    logic [7:0]   word_count;
    logic [127:0] passed, measured;

    // window search state
    logic       in_run, seen_fail, found;
    logic [6:0] run_first, run_last, best_first, best_last;

    function automatic logic [6:0] clip_low(input logic [6:0] code, input logic [3:0] span);
        return code > 7'(span) ? code - 7'(span) : 7'd0;
    endfunction

    function automatic logic [6:0] clip_high(input logic [6:0] code, input logic [3:0] span);
        return 8'(code) + 8'(span) > 8'd127 ? 7'd127 : code + 7'(span);
    endfunction

    assign busy      = state != IDLE;
    assign ignore    = state != MEASURE || word_count < 8'(skip_words);
    assign measuring = state == MEASURE && !ignore;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            dly          <= '0;
            fine         <= 1'b0;
            centring     <= 1'b0;
            second_range <= 1'b0;
            failed       <= 1'b0;
            target       <= '0;
            range_end    <= '0;
            right_start  <= '0;
            centre       <= '0;
            scan_index   <= '0;
            word_count   <= '0;
            passed       <= '0;
            measured     <= '0;
            in_run       <= 1'b0;
            seen_fail    <= 1'b0;
            found        <= 1'b0;
            run_first    <= '0;
            run_last     <= '0;
            best_first   <= '0;
            best_last    <= '0;
            window_left  <= '0;
            window_right <= '0;
            no_window    <= 1'b0;
            settled      <= 1'b0;
            done         <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (hold_start)
                        dly <= start_code;
                    if (start_coarse || start_fine) begin
                        passed       <= '0;
                        measured     <= '0;
                        fine         <= start_fine;
                        centring     <= 1'b0;
                        second_range <= 1'b0;
                        done         <= 1'b0;
                        state        <= MOVE;
                        if (start_coarse) begin
                            target    <= '0;
                            no_window <= 1'b0;
                        end else begin
                            target      <= clip_low(window_left, fine_span);
                            range_end   <= clip_high(window_left, fine_span);
                            right_start <= clip_low(window_right, fine_span);
                        end
                    end
                end

                // one code step, then the next words are dropped
                MOVE: begin
                    word_count <= '0;
                    failed     <= 1'b0;
                    if (dly == target) begin
                        if (centring) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else
                            state <= MEASURE;
                    end else begin
                        dly   <= dly < target ? dly + 1'b1 : dly - 1'b1;
                        state <= SKIP;
                    end
                end

                SKIP: if (valid) begin
                    if (word_count + 1'b1 >= 8'(skip_words)) begin
                        word_count <= '0;
                        state      <= MOVE;
                    end else
                        word_count <= word_count + 1'b1;
                end

                MEASURE: if (valid) begin
                    if (word_error)
                        failed <= 1'b1;
                    if (word_count + 1'b1 >= 8'(skip_words) + measure_words) begin
                        passed[dly]   <= !(failed || word_error);
                        measured[dly] <= 1'b1;
                        state         <= NEXT;
                    end else
                        word_count <= word_count + 1'b1;
                end

                NEXT: begin
                    state <= MOVE;
                    if (!fine) begin
                        if (dly > 7'd123)
                            state <= SCAN;
                        else
                            target <= dly + 7'd4;
                    end else if (dly < range_end) begin
                        target <= dly + 1'b1;
                    end else if (!second_range) begin
                        second_range <= 1'b1;
                        target       <= right_start;
                        range_end    <= clip_high(window_right, fine_span);
                    end else
                        state <= SCAN;
                    scan_index <= '0;
                    in_run     <= 1'b0;
                    seen_fail  <= 1'b0;
                    found      <= 1'b0;
                end

                // widest run of passing codes with a measured failure on both sides
                SCAN: begin
                    if (measured[scan_index]) begin
                        if (passed[scan_index]) begin
                            if (!in_run) begin
                                in_run    <= 1'b1;
                                run_first <= scan_index;
                            end
                            run_last <= scan_index;
                        end else begin
                            if (in_run && seen_fail &&
                                (!found || run_last - run_first > best_last - best_first)) begin
                                found      <= 1'b1;
                                best_first <= run_first;
                                best_last  <= run_last;
                            end
                            in_run    <= 1'b0;
                            seen_fail <= 1'b1;
                        end
                    end
                    if (scan_index == 7'd127)
                        state <= RESULT;
                    else
                        scan_index <= scan_index + 1'b1;
                end

                RESULT: begin
                    centring <= 1'b1;
                    state    <= MOVE;
                    if (found) begin
                        window_left  <= best_first;
                        window_right <= best_last;
                        target       <= 7'((8'(best_first) + 8'(best_last)) >> 1);
                        settled      <= fine &&
                            (7'((8'(best_first) + 8'(best_last)) >> 1) - centre + 7'd1) <= 7'd2;
                        centre       <= 7'((8'(best_first) + 8'(best_last)) >> 1);
                    end else begin
                        no_window <= 1'b1;
                        settled   <= 1'b1;
                        target    <= fine ? centre : default_code;
                        if (!fine)
                            centre <= default_code;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
