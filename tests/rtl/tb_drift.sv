// Logs every edge of ref_clk and every change of the drift lines with its time,
// through two resets, for the start-up write checks.

`timescale 1ns/1ps

module tb_drift;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd_early = 1'b1;
    logic        div_clk = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic        lock;
    logic        cal_fail;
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

    // Registers at their reset values, so the sequencer starts on its own
    txpll_logic dut (.*);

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

        // The second reset lands inside a strobe pulse, the third in the band search
        repeat (42) @(posedge ref_clk);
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
