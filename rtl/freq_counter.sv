// Counts div_clk edges over a given number of ref_clk cycles. The Gray count from
// div_clk passes two flops, is converted to binary and sampled at the start and at
// the end of the window, so both samples carry the same latency and their
// difference is the count over exactly that many cycles, give or take one edge.

module freq_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [15:0] gray,
    input  logic        start,
    input  logic [14:0] cycles,
    output logic        done,
    output logic [15:0] count
);

    // Synchroniser
    logic [15:0] gray_meta;
    logic [15:0] gray_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= 16'd0;
            gray_sync <= 16'd0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    function automatic logic [15:0] to_binary(input logic [15:0] code);
        logic [15:0] value;
        value = code;
        for (int k = 1; k < 16; k++)
            value = value ^ (code >> k);
        return value;
    endfunction

    logic [15:0] binary;

    assign binary = to_binary(gray_sync);

    // Window
    logic [15:0] first;
    logic [14:0] remaining;
    logic        busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= 16'd0;
            remaining <= 15'd0;
            busy <= 1'b0;
            done <= 1'b0;
            count <= 16'd0;
        end else begin
            done <= 1'b0;
            if (clear) begin
                busy <= 1'b0;
                remaining <= 15'd0;
            end else if (start && !busy) begin
                first <= binary;
                remaining <= cycles;
                busy <= 1'b1;
            end else if (busy) begin
                if (remaining == 15'd1) begin
                    count <= binary - first;
                    done <= 1'b1;
                    busy <= 1'b0;
                end
                remaining <= remaining - 15'd1;
            end
        end
    end

endmodule
