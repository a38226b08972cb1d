// Logs every edge of ref_clk and every change of the drift lines with its time,
// through two resets, for the start-up write checks.

`timescale 1ns/1ps

module tb_drift;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd_early = 1'b1;
    logic [47:0] fine;
    logic [7:0]  band;
    logic [3:0]  drift_row;
    logic [7:0]  drift_col;
    logic        drift_data;
    logic        drift_strobe;
    logic [2:0]  ndiv;
    logic        loop_closed;
    logic        decision;
    logic [5:0]  fine_code;
    logic [21:0] pi_out;

    txpll_core dut (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .pd_early       (pd_early),
        .cfg_fast_start (1'b0),
        .cfg_track      (1'b0),
        .cfg_ndiv       (3'd4),
        .cfg_band       (8'h80),
        .cfg_kp         (16'h3000),
        .cfg_integral   (22'h14_8000),
        .band           (band),
        .fine           (fine),
        .drift_row      (drift_row),
        .drift_col      (drift_col),
        .drift_data     (drift_data),
        .drift_strobe   (drift_strobe),
        .ndiv           (ndiv),
        .loop_closed    (loop_closed),
        .decision       (decision),
        .fine_code      (fine_code),
        .pi_out         (pi_out)
    );

    always #10 ref_clk = !ref_clk;

    always @(posedge ref_clk) $display("%0t rise", $realtime);

    always @(negedge ref_clk) $display("%0t fall", $realtime);
    always @(rst_n) $display("%0t reset %b", $realtime, rst_n);
    always @(drift_row or drift_col or drift_data)
        $display("%0t address %b %b %b", $realtime, drift_row, drift_col, drift_data);
    always @(drift_strobe) $display("%0t strobe %b", $realtime, drift_strobe);
    always @(loop_closed) $display("%0t closed %b", $realtime, loop_closed);
    always @(fine_code) $display("%0t code %0d", $realtime, fine_code);

    initial begin
        $timeformat(-9, 3, "", 0);
        #1 rst_n = 1'b0;
        #34 rst_n = 1'b1;

        // The second reset lands inside a strobe pulse, the third once the loop runs
        repeat (41) @(posedge ref_clk);
        #7 rst_n = 1'b0;
        #30 rst_n = 1'b1;
        repeat (100) @(posedge ref_clk);
        #4 rst_n = 1'b0;
        #22 rst_n = 1'b1;
        repeat (100) @(posedge ref_clk);
        $display("drift test done");
        $finish;
    end

endmodule
