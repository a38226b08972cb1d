// Decision sequence in, loop state out on every falling edge

`timescale 1ns/1ps

module tb_loop;

    localparam int MAX_CYCLES = 65536;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd_early = 1'b0;
    logic        cfg_fast_start = 1'b0;
    logic        cfg_track = 1'b0;
    logic [15:0] cfg_kp = '0;
    logic [21:0] cfg_integral = '0;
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
        .cfg_fast_start (cfg_fast_start),
        .cfg_track      (cfg_track),
        .cfg_ndiv       (3'd4),
        .cfg_band       (8'h80),
        .cfg_kp         (cfg_kp),
        .cfg_integral   (cfg_integral),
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

    logic decisions [MAX_CYCLES];
    string decision_file;
    int cycles;
    int rise_count = 0;

    // Rising edges at 10, 30, 50 ns
    always #10 ref_clk = !ref_clk;

    // The detector settles its decision shortly after each rising edge
    always @(posedge ref_clk) begin
        rise_count = rise_count + 1;
        pd_early <= #2 decisions[rise_count - 1];
    end

    always @(negedge ref_clk) begin
        #1 $display("row %0d %b %b %0d %h %h", rise_count, decision, loop_closed,
                    fine_code, pi_out, fine);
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
        void'($value$plusargs("kp=%h", cfg_kp));
        void'($value$plusargs("integral=%h", cfg_integral));
        cfg_fast_start = $test$plusargs("fast_start");
        cfg_track = $test$plusargs("track");
        $readmemb(decision_file, decisions);

        // Reset from 1 ns, released 5 ns after the second rising edge
        #1 rst_n = 1'b0;
        #34 rst_n = 1'b1;
        wait (rise_count == cycles);
        #15 $display("loop test done");
        $finish;
    end

endmodule
