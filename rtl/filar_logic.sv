// FILAR-TWIN sequencer logic

module filar_logic (
    input  logic       ref_in,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       comp_out,
    input  logic [1:0] address,
    input  logic [7:0] write_data,
    input  logic       write_enable,
    output logic [7:0] read_data,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic [1:0] nsel,
    output logic       vc_hold,
    output logic       comp_clk
);

    localparam logic [1:0] CTRL   = 2'd0;
    localparam logic [1:0] BAND   = 2'd1;
    localparam logic [1:0] TRIM   = 2'd2;
    localparam logic [1:0] STATUS = 2'd3;

    logic       rst_n_ref;
    logic [7:0] fb_gray;
    logic [7:0] fb_gray_sync;
    logic [7:0] fb_count;
    logic       comp_sync;

    logic       enable;
    logic       auto_relock;
    logic       band_override;
    logic       trim_override;
    logic [2:0] band_forced;
    logic [3:0] trim_forced;
    logic       restart;
    logic       clear_lost_lock;

    logic       locked;
    logic       lost_lock;
    logic       lock_fail;
    logic       band_fail;
    logic       trim_fail;
    logic [2:0] state;

    filar_reset_sync reset_sync (
        .clk       (ref_in),
        .rst_n     (rst_n),
        .rst_n_sync(rst_n_ref)
    );

    // Count fb_clk in Gray code in its own domain
    filar_gray_counter #(.WIDTH(8)) fb_counter (
        .fb_clk(fb_clk),
        .rst_n (rst_n),
        .gray  (fb_gray)
    );

    filar_sync #(.WIDTH(8)) fb_sync (
        .clk  (ref_in),
        .rst_n(rst_n_ref),
        .in   (fb_gray),
        .out  (fb_gray_sync)
    );

    for (genvar i = 0; i < 8; i++) begin : gray_to_binary
        assign fb_count[i] = ^fb_gray_sync[7:i];
    end

    filar_sync #(.WIDTH(1)) comp_sync_stage (
        .clk  (ref_in),
        .rst_n(rst_n_ref),
        .in   (comp_out),
        .out  (comp_sync)
    );

    // Write the registers
    always_ff @(posedge ref_in or negedge rst_n_ref) begin
        if (!rst_n_ref) begin
            enable          <= 1'b1;
            auto_relock     <= 1'b0;
            nsel            <= 2'd1;
            band_override   <= 1'b0;
            trim_override   <= 1'b0;
            band_forced     <= 3'd4;
            trim_forced     <= 4'd8;
            restart         <= 1'b0;
            clear_lost_lock <= 1'b0;
        end else begin
            restart         <= 1'b0;
            clear_lost_lock <= 1'b0;
            if (write_enable) begin
                case (address)
                    CTRL: begin
                        enable        <= write_data[0];
                        auto_relock   <= write_data[1];
                        nsel          <= write_data[3:2];
                        band_override <= write_data[4];
                        trim_override <= write_data[5];
                        restart       <= write_data[3:2] != nsel;
                    end
                    BAND:    band_forced     <= write_data[2:0];
                    TRIM:    trim_forced     <= write_data[3:0];
                    default: clear_lost_lock <= write_data[1];
                endcase
            end
        end
    end

    // Read the registers
    always_comb begin
        case (address)
            CTRL:    read_data = {2'b00, trim_override, band_override, nsel, auto_relock, enable};
            BAND:    read_data = {5'd0, band};
            TRIM:    read_data = {4'd0, trim};
            default: read_data = {state, trim_fail, band_fail, lock_fail, lost_lock, locked};
        endcase
    end

    filar_sequencer sequencer (
        .clk            (ref_in),
        .rst_n          (rst_n_ref),
        .enable         (enable),
        .auto_relock    (auto_relock),
        .restart        (restart),
        .band_override  (band_override),
        .band_forced    (band_forced),
        .trim_override  (trim_override),
        .trim_forced    (trim_forced),
        .clear_lost_lock(clear_lost_lock),
        .fb_count       (fb_count),
        .comp_sync      (comp_sync),
        .band           (band),
        .trim           (trim),
        .vc_hold        (vc_hold),
        .comp_clk       (comp_clk),
        .locked         (locked),
        .lost_lock      (lost_lock),
        .lock_fail      (lock_fail),
        .band_fail      (band_fail),
        .trim_fail      (trim_fail),
        .state          (state)
    );

endmodule
