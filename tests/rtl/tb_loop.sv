// Manual start through the register port, then a decision sequence in and the filter
// and modulator words out on every closed edge

`timescale 1ns/1ps

module tb_loop;

    localparam int MAX_CYCLES = 65536;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd_early = 1'b0;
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

    txpll_logic dut (.*);

    logic        decisions [MAX_CYCLES];
    string       decision_file;
    int          cycles;
    int          rise_count = 0;
    logic [15:0] kp = '0;
    logic [21:0] integral = '0;
    bit          track;

    // Rising edges at 10, 30, 50 ns
    always #10 ref_clk = !ref_clk;

    // The detector settles its decision shortly after each rising edge
    always @(posedge ref_clk) begin
        rise_count = rise_count + 1;
        pd_early <= #2 decisions[rise_count - 1];
    end

    task automatic write_register(input logic [4:0] addr, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = addr;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    // Words before and after each closed edge
    logic        decision_before;
    logic        ki_before;
    logic        track_before;
    logic [15:0] residue_before;

    always @(posedge ref_clk) begin
        if (loop_closed) begin
            decision_before = decision;
            ki_before = dut.ki_enable;
            track_before = dut.track;
            residue_before = dut.sigma_delta.residue;
            #1 $display("row %0d %b %b %b %0d %0d %0d %0d %0d %h", rise_count, decision_before, ki_before,
                        track_before, residue_before, pi_out, dut.integral, fine_code,
                        dut.sigma_delta.residue, fine);
        end
    end

    initial begin
        if (!$value$plusargs("decisions=%s", decision_file)) begin
            $display("error: no +decisions file");
            $finish;
        end
        if (!$value$plusargs("cycles=%d", cycles) || cycles >= MAX_CYCLES) begin
            $display("error: +cycles missing or too large");
            $finish;
        end
        void'($value$plusargs("kp=%h", kp));
        void'($value$plusargs("integral=%h", integral));
        track = $test$plusargs("track");
        $readmemb(decision_file, decisions);

        #1 rst_n = 1'b0;
        #34 rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);

        // Manual start with the drift tracker off, the gear written explicitly
        write_register(5'h08, 16'h0080);
        write_register(5'h09, kp);
        write_register(5'h0A, 16'(integral[21:16]));
        write_register(5'h0B, integral[15:0]);
        write_register(5'h00, 16'b1_0011 | (track ? 16'b1000 : 16'b0100));
        wait (rise_count == cycles);
        #15 $display("loop test done");
        $finish;
    end

endmodule
