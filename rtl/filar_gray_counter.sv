// Feedback clock Gray counter

module filar_gray_counter #(
    parameter int WIDTH = 8
) (
    input  logic             fb_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic             rst_n_fb;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    filar_reset_sync reset_sync (
        .clk       (fb_clk),
        .rst_n     (rst_n),
        .rst_n_sync(rst_n_fb)
    );

    assign count_next = count + 1'b1;

    // Register the Gray code so that one bit moves per edge
    always_ff @(posedge fb_clk or negedge rst_n_fb) begin
        if (!rst_n_fb) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule
