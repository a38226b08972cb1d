// First-order sigma-delta from y to the registered fine code and its thermometer

module sigma_delta (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [21:0] level,
    output logic [5:0]  code,
    output logic [47:0] fine
);

    logic [15:0] residue;
    logic [21:0] sum;
    logic [5:0]  code_next;
    logic [47:0] thermometer;

    // y is at most 48.0 and the residue under one unit, so the sum never passes 48.99
    assign sum = level + {6'd0, residue};
    assign code_next = sum[21:16];

    always_comb begin
        for (int k = 0; k < 48; k++)
            thermometer[k] = (code_next > 6'(k));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= 16'd0;
            code <= 6'd24;
            fine <= {24'd0, {24{1'b1}}};
        end else begin
            residue <= sum[15:0];
            code <= code_next;
            fine <= thermometer;
        end
    end

endmodule
