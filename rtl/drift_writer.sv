// Start-up writer for the 32 drift latches: cells 0 to 15 are set and 16 to 31
// cleared, one cell every two ref_clk cycles. Row, column and data change on a
// falling edge, the strobe is high from the next rising edge to the falling edge
// after it, and the next change comes one cycle later, so the strobe is low for at
// least half a cycle on both sides of every change. A clear restarts the sequence
// from cell 0 on the next rising edge without cutting a strobe pulse short.

module drift_writer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       enable,
    output logic [3:0] row,
    output logic [7:0] col,
    output logic       data,
    output logic       strobe,
    output logic       done
);

    // step = 2*cell + phase, strobe requested in odd steps
    logic [6:0] step;
    logic       strobe_fall;

    assign done = step[6];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            step <= 7'd0;
        else if (clear)
            step <= 7'd0;
        else if (enable && !done)
            step <= step + 7'd1;
    end

    // Address and data on the falling edge of even steps
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            row <= 4'd0;
            col <= 8'd0;
            data <= 1'b0;
        end else if (!step[0]) begin
            if (enable && !done) begin
                row <= 4'd1 << step[5:4];
                col <= 8'd1 << step[3:1];
                data <= !step[5];
            end else begin
                row <= 4'd0;
                col <= 8'd0;
                data <= 1'b0;
            end
        end
    end

    // Strobe pulse from the rising to the falling edge of an odd step
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe_fall <= 1'b0;
        else
            strobe_fall <= step[0];
    end

    assign strobe = step[0] & !strobe_fall;

endmodule
