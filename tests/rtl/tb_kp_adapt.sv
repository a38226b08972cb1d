// Kp adaptation on a stimulus file, one word a cycle:
// {kp_calibrated, target, rate, on, running, tracking, early}

`timescale 1ns/1ps

module tb_kp_adapt;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        on;
    logic [7:0]  target;
    logic [3:0]  rate;
    logic        running;
    logic        tracking;
    logic        early;
    logic [15:0] kp_calibrated;
    logic [15:0] kp;

    kp_adapt dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .on            (on),
        .target        (target),
        .rate          (rate),
        .running       (running),
        .tracking      (tracking),
        .early         (early),
        .kp_calibrated (kp_calibrated),
        .kp            (kp)
    );

    always #10 clk = !clk;

    localparam int DEPTH = 1 << 18;

    logic [31:0] stimulus [0:DEPTH-1];
    int          cycles;
    string       path;

    initial begin
        if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("cycles=%d", cycles) || cycles > DEPTH) begin
            $display("error: +stimulus and +cycles up to %0d are needed", DEPTH);
            $finish;
        end
        $readmemh(path, stimulus);
        {kp_calibrated, target, rate, on, running, tracking, early} = stimulus[0];
        #15 rst_n = 1'b1;
        $display("reset kp %h", kp);
        for (int k = 0; k < cycles; k++) begin
            @(negedge clk);
            {kp_calibrated, target, rate, on, running, tracking, early} = stimulus[k];
            @(posedge clk);
            #1 $display("kp %0d %h", k, kp);
        end
        $display("adapt test done");
        $finish;
    end

endmodule
