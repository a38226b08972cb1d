// Co-simulation wrapper of txpll_core with one input and one output vector.
//
// The d_cosim shim of ngspice builds its bit masks with a 32-bit int shift, so a
// port wider than 32 bits loses its upper bits. We therefore split each vector into
// ports of 9 to 32 bits, declared from the most significant end. Verilator keeps
// ports of one width class in declaration order, so a deck still lists
// [in53 ... in0] and [out102 ... out0].

module txpll_cosim (
    input  logic [26:0] in_bits_hi,
    input  logic [26:0] in_bits_lo,
    output logic [25:0] out_bits_3,
    output logic [25:0] out_bits_2,
    output logic [25:0] out_bits_1,
    output logic [24:0] out_bits_0
);

    logic [53:0]  in_bits;
    logic [102:0] out_bits;

    assign in_bits = {in_bits_hi, in_bits_lo};
    assign {out_bits_3, out_bits_2, out_bits_1, out_bits_0} = out_bits;

    txpll_core core (
        .ref_clk        (in_bits[0]),
        .rst_n          (in_bits[1]),
        .pd_early       (in_bits[2]),
        .cfg_fast_start (in_bits[3]),
        .cfg_track      (in_bits[4]),
        .cfg_ndiv       (in_bits[7:5]),
        .cfg_band       (in_bits[15:8]),
        .cfg_kp         (in_bits[31:16]),
        .cfg_integral   (in_bits[53:32]),
        .fine           (out_bits[47:0]),
        .band           (out_bits[55:48]),
        .drift_row      (out_bits[59:56]),
        .drift_col      (out_bits[67:60]),
        .drift_data     (out_bits[68]),
        .drift_strobe   (out_bits[69]),
        .ndiv           (out_bits[72:70]),
        .loop_closed    (out_bits[73]),
        .decision       (out_bits[74]),
        .fine_code      (out_bits[80:75]),
        .pi_out         (out_bits[102:81])
    );

endmodule
