// ---------------------------------------------------------------------------
// tercel_scan.sv : eye scan and vote sweep of one bit
// ---------------------------------------------------------------------------
module tercel_scan (
    input  logic               wclk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic [5:0]         code,
    input  logic               scan_count,
    input  logic               scan_done,
    input  logic               scan_first,
    input  logic               scan_wrap,
    input  logic [6:0]         word_errors,
    input  logic               sweep_count,
    input  logic               sweep_done,
    input  logic signed [3:0]  sweep_offset,
    input  logic               sweep_end,
    input  logic signed [6:0]  word_votes,
    input  logic [13:0]        track_slope,
    output logic               passed,
    output logic [5:0]         centre,
    output logic [5:0]         open_codes,
    output logic [2:0]         open_runs,
    output logic signed [9:0]  centre_votes,
    output logic signed [13:0] slope,
    output logic               loop_sign,
    output logic               track
);

    // errors at the present code
    // word_errors trails its word by one cycle, so each word is summed one cycle after its count strobe, and the
    // last word of a code arrives with scan_done and is taken into that code's sum there.
    logic       counted;
    logic [7:0] errors;
    logic [7:0] errors_sum;
    logic [7:0] code_errors;
    logic       open;

    assign errors_sum  = {1'b0, errors} + {1'b0, word_errors} > 9'd255 ? 8'd255 : errors + {1'b0, word_errors};
    assign code_errors = counted ? errors_sum : errors;
    assign open        = (code_errors == 8'd0);

    // open runs around the circle
    // The 64 codes span two UIs, so an open eye shows as exactly two open runs, one a UI. The scan may start inside
    // a run, so the codes open from the first code on are kept as a prefix and joined to the last run at the wrap.
    // Where the phase table steps back inside the crossing, a code or two there can read open between closed ones,
    // so a run shorter than MIN_RUN codes is taken as part of the crossing and not counted.
    localparam logic [5:0] MIN_RUN = 6'd8;

    logic       first_open;
    logic [7:0] first_errors;
    logic [5:0] first_code;
    logic       in_prefix;
    logic [5:0] prefix_length;
    logic [7:0] prefix_after;
    logic       last_open;
    logic [7:0] last_errors;
    logic [5:0] run_start;
    logic [5:0] run_length;
    logic [7:0] run_before;
    logic [5:0] best_start;
    logic [5:0] best_length;
    logic [7:0] best_before;
    logic [7:0] best_after;
    logic       scanned;

    // candidate run of the present event
    logic       candidate;
    logic [5:0] candidate_start;
    logic [5:0] candidate_length;
    logic [7:0] candidate_before;
    logic [7:0] candidate_after;

    always_comb begin
        candidate        = 1'b0;
        candidate_start  = run_start;
        candidate_length = run_length;
        candidate_before = run_before;
        candidate_after  = code_errors;
        if (scan_done && !scan_first && !in_prefix && last_open && !open) begin
            candidate = 1'b1;
        end else if (scan_wrap && last_open && first_open && !in_prefix) begin
            candidate        = 1'b1;
            candidate_length = run_length + prefix_length;
            candidate_after  = prefix_after;
        end else if (scan_wrap && last_open && !first_open) begin
            candidate       = 1'b1;
            candidate_after = first_errors;
        end else if (scan_wrap && !last_open && first_open) begin
            candidate        = 1'b1;
            candidate_start  = first_code;
            candidate_length = prefix_length;
            candidate_before = last_errors;
            candidate_after  = prefix_after;
        end
    end

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            counted       <= 1'b0;
            errors        <= '0;
            first_open    <= 1'b0;
            first_errors  <= '0;
            first_code    <= '0;
            in_prefix     <= 1'b0;
            prefix_length <= '0;
            prefix_after  <= '0;
            last_open     <= 1'b0;
            last_errors   <= '0;
            run_start     <= '0;
            run_length    <= '0;
            run_before    <= '0;
            best_start    <= '0;
            best_length   <= '0;
            best_before   <= '0;
            best_after    <= '0;
            open_runs     <= '0;
            scanned       <= 1'b0;
        end else if (clear) begin
            counted       <= 1'b0;
            errors        <= '0;
            first_open    <= 1'b0;
            first_errors  <= '0;
            first_code    <= '0;
            in_prefix     <= 1'b0;
            prefix_length <= '0;
            prefix_after  <= '0;
            last_open     <= 1'b0;
            last_errors   <= '0;
            run_start     <= '0;
            run_length    <= '0;
            run_before    <= '0;
            best_start    <= '0;
            best_length   <= '0;
            best_before   <= '0;
            best_after    <= '0;
            open_runs     <= '0;
            scanned       <= 1'b0;
        end else begin
            counted <= scan_count;
            if (counted)
                errors <= errors_sum;
            if (scan_done) begin
                errors      <= '0;
                last_open   <= open;
                last_errors <= code_errors;
                if (scan_first) begin
                    first_open    <= open;
                    first_errors  <= code_errors;
                    first_code    <= code;
                    in_prefix     <= open;
                    prefix_length <= {5'd0, open};
                end else if (in_prefix) begin
                    if (open)
                        prefix_length <= prefix_length + 6'd1;
                    else begin
                        in_prefix    <= 1'b0;
                        prefix_after <= code_errors;
                    end
                end else if (!last_open && open) begin
                    run_start  <= code;
                    run_length <= 6'd1;
                    run_before <= last_errors;
                end else if (last_open && open) begin
                    run_length <= run_length + 6'd1;
                end
            end
            if (scan_wrap)
                scanned <= 1'b1;
            if (candidate && candidate_length >= MIN_RUN && open_runs != 3'd7)
                open_runs <= open_runs + 3'd1;
            // the first of two equal runs is kept
            if (candidate && candidate_length > best_length) begin
                best_start  <= candidate_start;
                best_length <= candidate_length;
                best_before <= candidate_before;
                best_after  <= candidate_after;
            end
        end
    end

    // midpoint of the longest run
    // A run of an even number of codes has its midpoint between two codes. It is rounded towards the end whose
    // closed neighbour counted fewer errors, because that neighbour lies nearer the eye's edge.
    logic [5:0] half;

    assign half       = (best_length - 6'd1) >> 1;
    assign centre     = best_start + half + {5'd0, ~best_length[0] && best_before >= best_after};
    assign passed     = scanned && open_runs == 3'd2;
    assign open_codes = best_length;

    // vote sweep about the centre
    // The sum of offset times votes over offsets -4 to +4 is the least-squares slope times 60. Its sign gives the
    // loop sign, and the loop tracks only where its size reaches track_slope.
    logic signed [9:0]  votes;
    logic signed [13:0] weighted;
    logic signed [13:0] votes_wide;

    assign votes_wide = 14'(votes);

    always_comb begin
        case (sweep_offset)
            -4'sd4:  weighted = -(votes_wide <<< 2);
            -4'sd3:  weighted = -((votes_wide <<< 1) + votes_wide);
            -4'sd2:  weighted = -(votes_wide <<< 1);
            -4'sd1:  weighted = -votes_wide;
            4'sd1:   weighted = votes_wide;
            4'sd2:   weighted = votes_wide <<< 1;
            4'sd3:   weighted = (votes_wide <<< 1) + votes_wide;
            4'sd4:   weighted = votes_wide <<< 2;
            default: weighted = '0;
        endcase
    end

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            votes        <= '0;
            centre_votes <= '0;
            slope        <= '0;
            loop_sign    <= 1'b0;
            track        <= 1'b0;
        end else if (clear) begin
            votes        <= '0;
            centre_votes <= '0;
            slope        <= '0;
            loop_sign    <= 1'b0;
            track        <= 1'b0;
        end else begin
            if (sweep_count)
                votes <= votes + 10'(word_votes);
            if (sweep_done) begin
                votes <= '0;
                slope <= slope + weighted;
                if (sweep_offset == 4'sd0)
                    centre_votes <= votes;
            end
            if (sweep_end) begin
                loop_sign <= slope > 14'sd0;
                track     <= passed && (slope < 0 ? 14'(-slope) : slope) >= track_slope;
            end
        end
    end

endmodule
