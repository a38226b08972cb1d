// Free-running Gray-coded count of div_clk edges, the only logic on div_clk

module gray_counter (
    input  logic        div_clk,
    input  logic        rst_n,
    output logic [15:0] gray
);

    logic [15:0] count;
    logic [15:0] count_next;

    assign count_next = count + 16'd1;

    // Registered Gray code, so one bit changes an edge for the ref_clk side
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 16'd0;
            gray <= 16'd0;
        end else begin
            count <= count_next;
            gray <= count_next ^ (count_next >> 1);
        end
    end

endmodule
