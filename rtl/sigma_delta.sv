// First-order sigma-delta from y to the registered fine code and its thermometer
//
// In tracking gear a fresh dither d[k], the sum of two 16-bit LFSR words and so triangular
// over 0 to 2 units, enters the sum as d[k] - d[k-1]. The codes still add up to y over time,
// but the modulator's phase steps become white with a spread that no longer depends on the
// fraction of y, where plain they repeat with it in a pattern that the Kp adaptation would
// read as loop gain. The dither is zero in every other state, so calibration counts and
// acquisition are unchanged.

module sigma_delta (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dither_on,
    input  logic [21:0] level,
    output logic [5:0]  code,
    output logic [47:0] fine
);

    localparam logic [22:0] SEED = 23'h5A5A5A;
    localparam logic signed [23:0] TOP = 24'sd49 <<< 16;

    logic [15:0] residue;
    logic [16:0] dither;
    logic [22:0] lfsr;
    logic [22:0] lfsr_half;
    logic [22:0] lfsr_next;
    logic [16:0] dither_next;
    logic signed [23:0] sum;
    logic [5:0]  code_next;
    logic [15:0] residue_next;
    logic [47:0] thermometer;

    // Sixteen steps of x^23 + x^18 + 1 a word, so each word is new
    always_comb begin
        lfsr_half = lfsr;
        for (int k = 0; k < 16; k++)
            lfsr_half = {lfsr_half[21:0], lfsr_half[22] ^ lfsr_half[17]};
        lfsr_next = lfsr_half;
        for (int k = 0; k < 16; k++)
            lfsr_next = {lfsr_next[21:0], lfsr_next[22] ^ lfsr_next[17]};
    end

    assign dither_next = dither_on ? {1'b0, lfsr_half[15:0]} + {1'b0, lfsr_next[15:0]} : 17'd0;

    // y is at most 48.0, so only the dither can take the sum outside 0 to 48.99
    assign sum = $signed({2'b00, level}) + $signed({8'd0, residue})
               + $signed({7'd0, dither_next}) - $signed({7'd0, dither});

    always_comb begin
        if (sum < 0) begin
            code_next = 6'd0;
            residue_next = 16'd0;
        end else if (sum >= TOP) begin
            code_next = 6'd48;
            residue_next = 16'hFFFF;
        end else begin
            code_next = sum[21:16];
            residue_next = sum[15:0];
        end
    end

    always_comb begin
        for (int k = 0; k < 48; k++)
            thermometer[k] = (code_next > 6'(k));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= 16'd0;
            dither <= 17'd0;
            lfsr <= SEED;
            code <= 6'd24;
            fine <= {24'd0, {24{1'b1}}};
        end else begin
            residue <= residue_next;
            dither <= dither_next;
            if (dither_on)
                lfsr <= lfsr_next;
            code <= code_next;
            fine <= thermometer;
        end
    end

endmodule
