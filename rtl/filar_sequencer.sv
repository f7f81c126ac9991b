// Start-up sequencer

module filar_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       auto_relock,
    input  logic       restart,
    input  logic       band_override,
    input  logic [2:0] band_forced,
    input  logic       trim_override,
    input  logic [3:0] trim_forced,
    input  logic       clear_lost_lock,
    input  logic [7:0] fb_count,
    input  logic       comp_sync,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic       vc_hold,
    output logic       comp_clk,
    output logic       locked,
    output logic       lost_lock,
    output logic       lock_fail,
    output logic       band_fail,
    output logic       trim_fail,
    output logic [2:0] state
);

    localparam logic [2:0] BIAS = 3'd0;
    localparam logic [2:0] BAND = 3'd1;
    localparam logic [2:0] LOCK = 3'd2;
    localparam logic [2:0] TRIM = 3'd3;
    localparam logic [2:0] RUN  = 3'd4;

    localparam logic [6:0] BIAS_CYCLES   = 7'd32;
    localparam logic [6:0] SETTLE        = 7'd4;
    localparam logic [6:0] SEARCH_WINDOW = 7'd32;
    localparam logic [6:0] PAIR_WINDOW   = 7'd64;
    localparam logic [6:0] LOCK_WINDOW   = 7'd64;
    localparam logic [3:0] LOCK_WINDOWS  = 4'd8;
    localparam logic [2:0] GOOD_WINDOWS  = 3'd4;
    localparam logic [6:0] TRIM_SETTLE   = 7'd16;

    logic [6:0] timer;
    logic [2:0] step;
    logic [2:0] band_code;
    logic [3:0] trim_code;
    logic [7:0] fb_previous;
    logic [7:0] window_count;
    logic [7:0] first_count;
    logic [2:0] good_windows;
    logic [3:0] windows;
    logic signed [5:0] run_diff;

    logic [7:0] delta;
    logic [8:0] count_sum;
    logic [7:0] count_next;
    logic signed [9:0] diff_sum;
    logic signed [5:0] diff_next;
    logic diff_ok;
    logic window_ok;
    logic [6:0] band_window;
    logic [2:0] band_bit;
    logic [2:0] band_kept;
    logic [3:0] trim_bit;
    logic [3:0] trim_kept;
    logic [7:0] first_distance;
    logic [7:0] second_distance;

    assign band = band_override ? band_forced : band_code;
    assign trim = trim_override ? trim_forced : trim_code;

    // Count fb_clk edges since the last reference edge
    assign delta      = fb_count - fb_previous;
    assign count_sum  = {1'b0, window_count} + {1'b0, delta};
    assign count_next = count_sum[8] ? 8'hff : count_sum[7:0];

    // Track the running difference of the fb_clk and reference counts within ±31
    assign diff_sum  = $signed({{4{run_diff[5]}}, run_diff}) + $signed({2'b00, delta}) - 10'sd1;
    assign diff_next = (diff_sum > 10'sd31) ? 6'sd31 : (diff_sum < -10'sd31) ? -6'sd31 : diff_sum[5:0];
    assign diff_ok   = (diff_next >= -6'sd1) && (diff_next <= 6'sd1);
    assign window_ok = (count_next >= 8'd63) && (count_next <= 8'd65) && diff_ok;

    // Pick the band search bit and measure the pair's distances from 64
    assign band_window     = (step < 3'd3) ? SEARCH_WINDOW : PAIR_WINDOW;
    assign band_bit        = 3'd4 >> step;
    assign band_kept       = (count_next > 8'd32) ? band_code : (band_code & ~band_bit);
    assign first_distance  = (first_count >= 8'd64) ? first_count - 8'd64 : 8'd64 - first_count;
    assign second_distance = (count_next >= 8'd64) ? count_next - 8'd64 : 8'd64 - count_next;

    // Keep a trim bit while the duty reads below threshold
    assign trim_bit  = 4'd8 >> step;
    assign trim_kept = comp_sync ? (trim_code & ~trim_bit) : trim_code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= BIAS;
            timer        <= '0;
            step         <= '0;
            band_code    <= 3'd4;
            trim_code    <= 4'd8;
            vc_hold      <= 1'b1;
            comp_clk     <= 1'b0;
            locked       <= 1'b0;
            lost_lock    <= 1'b0;
            lock_fail    <= 1'b0;
            band_fail    <= 1'b0;
            trim_fail    <= 1'b0;
            fb_previous  <= '0;
            window_count <= '0;
            first_count  <= '0;
            good_windows <= '0;
            windows      <= '0;
            run_diff     <= '0;
        end else if (!enable || restart) begin
            state        <= BIAS;
            timer        <= '0;
            step         <= '0;
            band_code    <= 3'd4;
            trim_code    <= 4'd8;
            vc_hold      <= 1'b1;
            comp_clk     <= 1'b0;
            locked       <= 1'b0;
            lock_fail    <= 1'b0;
            band_fail    <= 1'b0;
            trim_fail    <= 1'b0;
            fb_previous  <= fb_count;
            window_count <= '0;
            good_windows <= '0;
            windows      <= '0;
            run_diff     <= '0;
            if (clear_lost_lock) lost_lock <= 1'b0;
        end else begin
            fb_previous <= fb_count;
            timer       <= timer + 7'd1;
            comp_clk    <= 1'b0;
            if (clear_lost_lock) lost_lock <= 1'b0;

            case (state)
                BIAS: begin
                    if (timer == BIAS_CYCLES - 7'd1) begin
                        timer        <= '0;
                        step         <= '0;
                        window_count <= '0;
                        band_code    <= 3'd4;
                        if (band_override) begin
                            state        <= LOCK;
                            vc_hold      <= 1'b0;
                            windows      <= '0;
                            good_windows <= '0;
                            run_diff     <= '0;
                        end else begin
                            state <= BAND;
                        end
                    end
                end

                BAND: begin
                    window_count <= (timer < SETTLE) ? 8'd0 : count_next;
                    if (timer == SETTLE + band_window - 7'd1) begin
                        timer        <= '0;
                        window_count <= '0;
                        if (step < 3'd2) begin
                            // Try the next lower bit
                            band_code <= band_kept | (band_bit >> 1);
                            step      <= step + 3'd1;
                        end else if (step == 3'd2) begin
                            // Count the last band still too fast and the next slower one
                            band_code <= (band_kept == 3'd7) ? 3'd6 : band_kept;
                            step      <= 3'd3;
                        end else if (step == 3'd3) begin
                            first_count <= count_next;
                            band_code   <= band_code + 3'd1;
                            step        <= 3'd4;
                        end else begin
                            // Keep the band nearer 64 counts, the faster one on a tie
                            if (second_distance >= first_distance) band_code <= band_code - 3'd1;
                            state        <= LOCK;
                            vc_hold      <= 1'b0;
                            windows      <= '0;
                            good_windows <= '0;
                            run_diff     <= '0;
                        end
                    end
                end

                LOCK: begin
                    window_count <= count_next;
                    run_diff     <= diff_next;
                    if (timer == LOCK_WINDOW - 7'd1) begin
                        timer        <= '0;
                        window_count <= '0;
                        windows      <= windows + 4'd1;
                        if (window_ok && good_windows == GOOD_WINDOWS - 3'd1) begin
                            locked    <= 1'b1;
                            step      <= '0;
                            trim_code <= 4'd8;
                            state     <= trim_override ? RUN : TRIM;
                        end else if (window_ok) begin
                            good_windows <= good_windows + 3'd1;
                        end else begin
                            // Start qualification again from the next window
                            good_windows <= '0;
                            run_diff     <= '0;
                        end
                        if (!(window_ok && good_windows == GOOD_WINDOWS - 3'd1)
                            && windows == LOCK_WINDOWS - 4'd1) begin
                            lock_fail <= 1'b1;
                            band_fail <= (band == 3'd0) || (band == 3'd7);
                            state     <= RUN;
                        end
                    end
                end

                TRIM: begin
                    run_diff <= diff_next;
                    if (timer == TRIM_SETTLE - 7'd1) comp_clk <= 1'b1;

                    // Read the decision two cycles after the strobe, past the synchroniser
                    if (timer == TRIM_SETTLE + 7'd2) begin
                        timer <= '0;
                        if (step < 3'd3) begin
                            trim_code <= trim_kept | (trim_bit >> 1);
                            step      <= step + 3'd1;
                        end else if (step == 3'd3) begin
                            trim_code <= trim_kept;
                            if (trim_kept == 4'd15) begin
                                trim_fail <= 1'b1;
                                state     <= RUN;
                            end else if (trim_kept == 4'd0) begin
                                step <= 3'd4;
                            end else begin
                                state <= RUN;
                            end
                        end else begin
                            // Take the extra strobe's decision at code 0
                            trim_fail <= comp_sync;
                            state     <= RUN;
                        end
                    end
                end

                RUN: begin
                    run_diff <= diff_next;
                    timer    <= '0;
                    if (locked && !diff_ok) begin
                        locked    <= 1'b0;
                        lost_lock <= 1'b1;
                        if (auto_relock) begin
                            step         <= '0;
                            lock_fail    <= 1'b0;
                            band_fail    <= 1'b0;
                            trim_fail    <= 1'b0;
                            band_code    <= 3'd4;
                            window_count <= '0;
                            windows      <= '0;
                            good_windows <= '0;
                            run_diff     <= '0;
                            if (band_override) begin
                                state <= LOCK;
                            end else begin
                                state   <= BAND;
                                vc_hold <= 1'b1;
                            end
                        end
                    end
                end

                default: begin
                    state <= BIAS;
                    timer <= '0;
                end
            endcase
        end
    end

endmodule
