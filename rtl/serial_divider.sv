// Restoring divider, one quotient bit a cycle, for the gain calibration

module serial_divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] numerator,
    input  logic [15:0] denominator,
    output logic        done,
    output logic [31:0] quotient
);

    logic [15:0] remainder;
    logic [31:0] dividend;
    logic [5:0]  bits_left;
    logic [16:0] trial;

    assign trial = {remainder, dividend[31]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= 16'd0;
            dividend <= 32'd0;
            bits_left <= 6'd0;
            quotient <= 32'd0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= 16'd0;
                dividend <= numerator;
                quotient <= 32'd0;
                bits_left <= 6'd32;
            end else if (bits_left != 6'd0) begin
                dividend <= {dividend[30:0], 1'b0};
                if (trial >= {1'b0, denominator}) begin
                    remainder <= 16'(trial - {1'b0, denominator});
                    quotient <= {quotient[30:0], 1'b1};
                end else begin
                    remainder <= trial[15:0];
                    quotient <= {quotient[30:0], 1'b0};
                end
                bits_left <= bits_left - 6'd1;
                done <= (bits_left == 6'd1);
            end
        end
    end

endmodule
