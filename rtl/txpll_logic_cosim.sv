// Co-simulation wrapper of txpll_logic with one input and one output vector.
//
// The d_cosim shim builds its bit masks with a 32-bit int shift, so no port may be
// wider than 32 bits, and Verilator keeps ports of one width class in declaration
// order. The inputs fit one 26-bit port and the outputs are split into four ports
// of 30 or 31 bits, from the most significant end, so a deck lists [in25 ... in0]
// and [out120 ... out0].

module txpll_logic_cosim (
    input  logic [25:0] in_bits,
    output logic [30:0] out_bits_3,
    output logic [29:0] out_bits_2,
    output logic [29:0] out_bits_1,
    output logic [29:0] out_bits_0
);

    logic [120:0] out_bits;

    assign {out_bits_3, out_bits_2, out_bits_1, out_bits_0} = out_bits;

    txpll_logic top (
        .ref_clk      (in_bits[0]),
        .rst_n        (in_bits[1]),
        .pd_early     (in_bits[2]),
        .div_clk      (in_bits[3]),
        .reg_we       (in_bits[4]),
        .reg_addr     (in_bits[9:5]),
        .reg_wdata    (in_bits[25:10]),
        .fine         (out_bits[47:0]),
        .band         (out_bits[55:48]),
        .drift_row    (out_bits[59:56]),
        .drift_col    (out_bits[67:60]),
        .drift_data   (out_bits[68]),
        .drift_strobe (out_bits[69]),
        .ndiv         (out_bits[72:70]),
        .loop_closed  (out_bits[73]),
        .decision     (out_bits[74]),
        .fine_code    (out_bits[80:75]),
        .pi_out       (out_bits[102:81]),
        .lock         (out_bits[103]),
        .cal_fail     (out_bits[104]),
        .reg_rdata    (out_bits[120:105])
    );

endmodule
