// Reset test of txpll_logic: counts output bits, bits of every register read and the
// Kp adaptation's output that are x or z after reset

`timescale 1ns/1ps

module tb_reset;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd_early = 1'b0;
    // Every register read in turn
    logic        div_clk = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_rdata;
    logic        logic_lock;
    logic [7:0]  logic_band;
    logic [47:0] logic_fine;
    logic [3:0]  logic_row;
    logic [7:0]  logic_col;
    logic        logic_data;
    logic        logic_strobe;
    logic [2:0]  logic_ndiv;
    logic        logic_cal_fail;
    logic        logic_closed;
    logic        logic_decision;
    logic [5:0]  logic_code;
    logic [21:0] logic_pi_out;

    txpll_logic logic_top (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .pd_early     (pd_early),
        .div_clk      (div_clk),
        .reg_addr     (reg_addr),
        .reg_wdata    (16'h0000),
        .reg_we       (1'b0),
        .reg_rdata    (reg_rdata),
        .lock         (logic_lock),
        .band         (logic_band),
        .fine         (logic_fine),
        .drift_row    (logic_row),
        .drift_col    (logic_col),
        .drift_data   (logic_data),
        .drift_strobe (logic_strobe),
        .ndiv         (logic_ndiv),
        .cal_fail     (logic_cal_fail),
        .loop_closed  (logic_closed),
        .decision     (logic_decision),
        .fine_code    (logic_code),
        .pi_out       (logic_pi_out)
    );

    always #10 ref_clk = !ref_clk;
    always #9.3 div_clk = !div_clk;

    localparam int LOGIC_BITS = 105;
    localparam int READ_BITS = 32 * 16;
    localparam int ADAPT_BITS = 16;
    localparam int BITS = LOGIC_BITS + READ_BITS + ADAPT_BITS;

    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown;
    logic [READ_BITS-1:0] reads;

    // Counted with a plain loop because Icarus returned wrong counts for $countones of a function result
    logic [BITS-1:0] seen;
    int              seen_count;

    task automatic scan();
        for (int addr = 0; addr < 32; addr++) begin
            reg_addr = 5'(addr);
            #0.01;
            reads[16 * addr +: 16] = reg_rdata;
        end
        outputs = {logic_top.kp_adapt.kp, reads, logic_pi_out, logic_code, logic_decision, logic_closed, logic_cal_fail,
                   logic_ndiv, logic_strobe, logic_data, logic_col, logic_row, logic_fine,
                   logic_band, logic_lock};
        seen_count = 0;
        for (int k = 0; k < BITS; k++) begin
            seen[k] = (outputs[k] !== 1'b0) && (outputs[k] !== 1'b1);
            seen_count = seen_count + int'(seen[k]);
        end
    endtask

    task automatic check(input string label);
        scan();
        unknown = unknown | seen;
        $display("checkpoint %s unknown %0d", label, seen_count);
    endtask

    // Detector output toggles each cycle, as a running loop would see
    always @(posedge ref_clk) pd_early <= #2 !pd_early;

    initial begin
        unknown = '0;

        // Power up without reset, then assert it between clock edges
        #30 scan();
        $display("power_up unknown %0d", seen_count);
        #5 rst_n = 1'b0;
        #1 check("assert");

        #100 check("held");
        #9 rst_n = 1'b1;
        #1 check("release");

        #60 check("synchronised");
        repeat (80) @(posedge ref_clk);
        #1 check("writes_done");
        repeat (20) @(negedge ref_clk);
        #1 check("loop_running");

        // Reset while running
        #3 rst_n = 1'b0;
        #1 check("second_assert");
        #50 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #1 check("second_release");

        seen_count = 0;
        for (int k = 0; k < BITS; k++)
            seen_count = seen_count + int'(unknown[k]);
        $display("unknown_outputs %0d", seen_count);
        $display("reset test done");
        $finish;
    end

endmodule
