// -----------------------------------------------------------------------------
// rq_dqs_sweep.sv          Strobe delay sweep and window search
// -----------------------------------------------------------------------------

module rq_dqs_sweep (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              hold_start,
    input  logic              start_coarse,
    input  logic              start_fine,
    input  logic              first_coarse,
    input  logic              final_coarse,
    input  logic signed [7:0] trial_centre,
    input  logic              valid,
    input  logic              word_error,
    input  logic [6:0]        start_code,
    input  logic [6:0]        default_code,
    input  logic [3:0]        fine_span,
    input  logic [3:0]        skip_words,
    input  logic [7:0]        measure_words,
    output logic [6:0]        dly,
    output logic              ignore,
    output logic              measuring,
    output logic [6:0]        window_left,
    output logic [6:0]        window_right,
    output logic              no_window,
    output logic              settled,
    output logic signed [7:0] plain_centre,
    output logic              busy,
    output logic              done
);

    typedef enum logic [2:0] {IDLE, MOVE, SKIP, MEASURE, NEXT, SCAN, RESULT} state_t;

    state_t       state;
    logic         fine, centring, second_range, failed, last_pass;
    logic         direction_set, outward, downward;
    logic [6:0]   target, centre, scan_index, walked;
    logic [6:0]   range_left, range_right;
    logic [7:0]   word_count;
    logic [127:0] passed, measured;

    // window search state
    logic       in_run, seen_fail, found;
    logic [6:0] run_first, run_last, best_first, best_last;
    logic [6:0] middle;

    // one UI in codes from the coarse openings, and a fine window cut at a line end
    logic       opened, ui_found, moved, cut_low, cut_high, low_run, high_run;
    logic [6:0] first_opening, line_ui, cut_edge, low_last, high_first;
    logic [7:0] half_width;
    logic [7:0] edge_centre;
    logic       move_low, move_high;

    // widest complete window over the coarse passes and its centre term
    logic              kept_found, kept_inside, wider, chosen_found;
    logic [6:0]        kept_first, kept_last, chosen_first, chosen_last;
    logic signed [7:0] kept_centre, chosen_centre;

    // A pass in which every code passes puts the whole line inside the eye, so
    // the line is too short even if another centre term closes a window on it.
    assign wider         = found && (!kept_found || best_last - best_first > kept_last - kept_first);
    assign chosen_found  = fine ? found : (wider || kept_found) && !kept_inside && seen_fail;
    assign chosen_first  = fine || wider ? best_first : kept_first;
    assign chosen_last   = fine || wider ? best_last : kept_last;
    assign chosen_centre = wider ? plain_centre : kept_centre;

    assign middle = moved ? 7'(edge_centre) : 7'((8'(chosen_first) + 8'(chosen_last) + 8'd1) >> 1);

    // A DFE-on window that runs off one end of the line is searched again one
    // UI along, where it is complete, and only its width is taken from there.
    assign half_width  = (8'(best_last) - 8'(best_first) + 8'd1) >> 1;
    assign edge_centre = cut_low ? (8'(cut_edge) > half_width ? 8'(cut_edge) - half_width : 8'd0)
                                 : (8'(cut_edge) + half_width > 8'd127 ? 8'd127 : 8'(cut_edge) + half_width);
    assign move_low  = low_run && !high_run && ui_found && 8'(window_right) + 8'(line_ui) <= 8'd127;
    assign move_high = high_run && !low_run && ui_found && window_left >= line_ui;

    assign busy      = state != IDLE;
    assign ignore    = busy && (state != MEASURE || word_count < 8'(skip_words));
    assign measuring = state == MEASURE && !ignore;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            dly          <= '0;
            fine         <= 1'b0;
            centring     <= 1'b0;
            second_range <= 1'b0;
            failed       <= 1'b0;
            last_pass    <= 1'b0;
            direction_set <= 1'b0;
            outward      <= 1'b0;
            downward     <= 1'b0;
            walked       <= '0;
            target       <= '0;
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
            plain_centre <= '0;
            kept_found   <= 1'b0;
            kept_inside  <= 1'b0;
            kept_first   <= '0;
            kept_last    <= '0;
            kept_centre  <= '0;
            range_left   <= '0;
            range_right  <= '0;
            opened       <= 1'b0;
            ui_found     <= 1'b0;
            moved        <= 1'b0;
            cut_low      <= 1'b0;
            cut_high     <= 1'b0;
            low_run      <= 1'b0;
            high_run     <= 1'b0;
            first_opening <= '0;
            line_ui      <= '0;
            cut_edge     <= '0;
            low_last     <= '0;
            high_first   <= '0;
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
                        direction_set <= 1'b0;
                        walked       <= '0;
                        done         <= 1'b0;
                        moved        <= 1'b0;
                        cut_low      <= 1'b0;
                        cut_high     <= 1'b0;
                        range_left   <= window_left;
                        range_right  <= window_right;
                        state        <= MOVE;
                        // a coarse pass runs from the nearer end of the line
                        if (start_coarse) begin
                            target       <= dly[6] ? 7'd124 : 7'd0;
                            downward     <= dly[6];
                            no_window    <= 1'b0;
                            plain_centre <= trial_centre;
                            if (first_coarse) begin
                                kept_found  <= 1'b0;
                                kept_inside <= 1'b0;
                                ui_found    <= 1'b0;
                            end
                        end else
                            target <= window_left;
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
                        last_pass     <= !(failed || word_error);
                        state         <= NEXT;
                    end else
                        word_count <= word_count + 1'b1;
                end

                // fine: from each coarse edge, walk out while passing or in while failing
                NEXT: begin
                    state      <= MOVE;
                    scan_index <= '0;
                    in_run     <= 1'b0;
                    seen_fail  <= 1'b0;
                    found      <= 1'b0;
                    opened     <= 1'b0;
                    low_run    <= 1'b0;
                    high_run   <= 1'b0;
                    if (!fine) begin
                        if (downward ? dly < 7'd4 : dly > 7'd123)
                            state <= SCAN;
                        else
                            target <= downward ? dly - 7'd4 : dly + 7'd4;
                    end else begin
                        logic going_out, going_down, stop;
                        going_out  = direction_set ? outward : last_pass;
                        going_down = going_out ^ second_range;
                        stop = going_out != last_pass
                            || (going_down ? dly == 7'd0 : dly == 7'd127)
                            || (!going_out && (second_range ? dly <= range_left : dly >= range_right))
                            || walked >= {fine_span, 2'b00};
                        direction_set <= 1'b1;
                        outward       <= going_out;
                        walked        <= walked + 1'b1;
                        if (!stop)
                            target <= going_down ? dly - 1'b1 : dly + 1'b1;
                        else if (!second_range) begin
                            second_range  <= 1'b1;
                            direction_set <= 1'b0;
                            walked        <= '0;
                            target        <= range_right;
                        end else
                            state <= SCAN;
                    end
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

                            // coarse openings after a failing code, one UI apart
                            if (!fine && !in_run && seen_fail) begin
                                opened        <= 1'b1;
                                first_opening <= scan_index;
                                if (opened && !ui_found) begin
                                    line_ui  <= scan_index - first_opening;
                                    ui_found <= 1'b1;
                                end
                            end
                        end else begin
                            if (in_run && !seen_fail && run_first == 7'd0) begin
                                low_run  <= 1'b1;
                                low_last <= run_last;
                            end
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
                    if (scan_index == 7'd127) begin
                        state      <= RESULT;
                        high_run   <= measured[127] && passed[127] && seen_fail;
                        high_first <= in_run ? run_first : 7'd127;
                    end
                    else
                        scan_index <= scan_index + 1'b1;
                end

                // a fine window cut at a line end is placed from the window one UI along,
                // and with no complete window the previous window and centre are kept
                RESULT: begin
                    if (!fine && wider) begin
                        kept_found  <= 1'b1;
                        kept_first  <= best_first;
                        kept_last   <= best_last;
                        kept_centre <= plain_centre;
                    end
                    if (!fine && !seen_fail)
                        kept_inside <= 1'b1;

                    // the next coarse pass starts from where this one ended
                    if (!fine && !final_coarse) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end else if (fine && !moved && !found && (move_low || move_high)) begin
                        moved         <= 1'b1;
                        cut_low       <= move_low;
                        cut_high      <= move_high;
                        cut_edge      <= move_low ? low_last : high_first;
                        range_left    <= move_low ? window_left + line_ui : window_left - line_ui;
                        range_right   <= move_low ? window_right + line_ui : window_right - line_ui;
                        target        <= move_low ? window_left + line_ui : window_left - line_ui;
                        second_range  <= 1'b0;
                        direction_set <= 1'b0;
                        walked        <= '0;
                        state         <= MOVE;
                    end else begin
                        centring <= 1'b1;
                        state    <= MOVE;
                        if (chosen_found) begin
                            window_left  <= moved && cut_high ? cut_edge : moved ? 7'd0 : chosen_first;
                            window_right <= moved && cut_low ? cut_edge : moved ? 7'd127 : chosen_last;
                            target       <= middle;
                            settled      <= fine && 7'(middle - centre + 7'd1) <= 7'd2;
                            centre       <= middle;
                            if (!fine)
                                plain_centre <= chosen_centre;
                        end else if (fine) begin
                            settled <= 1'b1;
                            target  <= centre;
                        end else begin
                            no_window    <= 1'b1;
                            settled      <= 1'b1;
                            target       <= default_code;
                            centre       <= default_code;
                            plain_centre <= '0;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
