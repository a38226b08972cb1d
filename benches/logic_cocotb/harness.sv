// The logic with the plant's divided clock and detector output, for the cocotb bench

`timescale 1ns/1fs

module harness;

    logic         ref_clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [4:0]   reg_addr = '0;
    logic [15:0]  reg_wdata = '0;
    logic         reg_we = 1'b0;
    logic         pd_next = 1'b0;

    logic         pd_early = 1'b0;
    logic         div_clk = 1'b0;
    logic         sample;

    logic [15:0]  reg_rdata;
    logic         lock;
    logic [7:0]   band;
    logic [47:0]  fine;
    logic [3:0]   drift_row;
    logic [7:0]   drift_col;
    logic         drift_data;
    logic         drift_strobe;
    logic [2:0]   ndiv;
    logic         cal_fail;
    logic         loop_closed;
    logic         decision;
    logic [5:0]   fine_code;
    logic [21:0]  pi_out;

    txpll_logic dut (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .pd_early     (pd_early),
        .div_clk      (div_clk),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .lock         (lock),
        .band         (band),
        .fine         (fine),
        .drift_row    (drift_row),
        .drift_col    (drift_col),
        .drift_data   (drift_data),
        .drift_strobe (drift_strobe),
        .ndiv         (ndiv),
        .cal_fail     (cal_fail),
        .loop_closed  (loop_closed),
        .decision     (decision),
        .fine_code    (fine_code),
        .pi_out       (pi_out)
    );

    // The plant looks at the logic once its outputs have settled after each rising edge
    assign #0.1 sample = ref_clk;

    // Detector output, 200 ps after the reference edge it decided on
    always @(posedge ref_clk) pd_early <= #0.2 pd_next;

    // Divided clock edges of the coming cycle, one slot an edge: level in bit 31, a bit
    // that toggles on every write of the slot in bit 30 (so a repeated edge is still
    // seen), and the delay in fs
    logic [31:0] slot0 = '0, slot1 = '0, slot2 = '0, slot3 = '0, slot4 = '0, slot5 = '0;

    always @(slot0) div_clk <= #(slot0[29:0] * 1.0e-6) slot0[31];
    always @(slot1) div_clk <= #(slot1[29:0] * 1.0e-6) slot1[31];
    always @(slot2) div_clk <= #(slot2[29:0] * 1.0e-6) slot2[31];
    always @(slot3) div_clk <= #(slot3[29:0] * 1.0e-6) slot3[31];
    always @(slot4) div_clk <= #(slot4[29:0] * 1.0e-6) slot4[31];
    always @(slot5) div_clk <= #(slot5[29:0] * 1.0e-6) slot5[31];

    // Everything the plant and the checks read, in one word
    logic [149:0] view;

    assign view = {dut.kp, dut.count_done, dut.count, fine_code, dut.ki_enable, dut.boost, dut.track,
                   dut.level, dut.integral, dut.state, loop_closed, cal_fail, lock, drift_col,
                   drift_row, drift_data, drift_strobe, ndiv, band, fine};

endmodule
