// Reset test of filar_logic

`timescale 1ns / 1ps

module reset_tb;

    logic       ref_in = 1'b0;
    logic       rst_n = 1'b1;
    logic       fb_clk = 1'b0;
    logic       comp_out = 1'b0;
    logic [1:0] address = 2'd0;
    logic [7:0] write_data = 8'd0;
    logic       write_enable = 1'b0;
    logic [7:0] read_data;
    logic [2:0] band;
    logic [3:0] trim;
    logic [1:0] nsel;
    logic       vc_hold;
    logic       comp_clk;

    logic [20:0] outputs;
    logic [20:0] unknown = '0;
    int          checks = 0;
    int          count;

    filar_logic dut (
        .ref_in      (ref_in),
        .rst_n       (rst_n),
        .fb_clk      (fb_clk),
        .comp_out    (comp_out),
        .address     (address),
        .write_data  (write_data),
        .write_enable(write_enable),
        .read_data   (read_data),
        .band        (band),
        .trim        (trim),
        .nsel        (nsel),
        .vc_hold     (vc_hold),
        .comp_clk    (comp_clk)
    );

    assign outputs = {read_data, band, trim, nsel, vc_hold, comp_clk};

    // Note every output bit that is X or Z
    task automatic check(input string where);
        checks++;
        for (int i = 0; i < 21; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                if (!unknown[i]) $display("unknown output bit %0d at %0t ns (%s)", i, $time, where);
                unknown[i] = 1'b1;
            end
        end
    endtask

    // Check every output, reading each register in turn
    task automatic check_cycles(input int cycles, input string where);
        for (int n = 0; n < cycles; n++) begin
            @(negedge ref_in);
            address = n[1:0];
            #1 check(where);
        end
    endtask

    // Run the reference at 50 MHz and the feedback near 52 MHz, unrelated in phase
    initial begin
        #3;
        forever #10 ref_in = ~ref_in;
    end

    initial begin
        #7;
        forever #9.6 fb_clk = ~fb_clk;
    end

    initial begin
        $display("reset test: asserting reset before any clock edge");
        #1 rst_n = 1'b0;
        #1 check("reset asserted, no clock edge yet");

        $display("reset test: holding reset for 5 reference cycles");
        check_cycles(5, "reset held");

        $display("reset test: releasing reset, 400 reference cycles");
        #3.3 rst_n = 1'b1;
        check_cycles(400, "after release");

        $display("reset test: asserting reset between clock edges while the sequence runs");
        #4.1 rst_n = 1'b0;
        #0.5 check("reset asserted in a cycle");
        check_cycles(3, "reset held again");
        #2.7 rst_n = 1'b1;
        check_cycles(100, "after second release");

        count = 0;
        for (int i = 0; i < 21; i++) count += unknown[i];
        $display("reset test: %0d checks of 21 output bits", checks);
        $display("reset test: %0d unknown output bits", count);
        $finish;
    end

endmodule
