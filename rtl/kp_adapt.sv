// Kp adaptation to the loop's own jitter. In tracking gear we sum e[k] e[k - LAG] of
// the decisions over windows of 2^WINDOW_BITS pairs and then step Kp by Kp >> rate,
// up when the sum is above the target (a slow loop makes runs) and down when below (a
// fast one alternates). Outside tracking gear Kp holds and the window starts again, and
// while the adaptation is off or the loop is not running Kp is the calibrated word.
//
// A window whose decisions lean more than an eighth one way leaves Kp alone, because
// a fast temperature ramp lowers the correlation and would walk Kp down just when the
// drift hold needs the integral's speed.

module kp_adapt #(
    parameter int LAG = 1,
    parameter int WINDOW_BITS = 12
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        on,
    input  logic [7:0]  target,
    input  logic [3:0]  rate,
    input  logic        running,
    input  logic        tracking,
    input  logic        early,
    input  logic [15:0] kp_calibrated,
    output logic [15:0] kp
);

    localparam int SUM_BITS = WINDOW_BITS + 2;
    localparam int LEAN_SHIFT = 3;
    localparam logic signed [SUM_BITS-1:0] AGREE = 1;
    localparam logic signed [SUM_BITS-1:0] DIFFER = -1;

    // Bounds: a quarter to four times the calibrated word
    logic [15:0] kp_low;
    logic [15:0] kp_high;

    assign kp_low = (kp_calibrated[15:2] == 14'd0) ? 16'd1 : {2'b00, kp_calibrated[15:2]};
    assign kp_high = (kp_calibrated[15:14] != 2'b00) ? 16'hFFFF : {kp_calibrated[13:0], 2'b00};

    // Correlation over the window
    logic [LAG-1:0]               history;
    logic [LAG:0]                 shifted;
    logic [$clog2(LAG+1)-1:0]     filled;
    logic signed [SUM_BITS-1:0]   total;
    logic [WINDOW_BITS-1:0]       count;
    logic                         pair;
    logic signed [SUM_BITS-1:0]   total_next;
    logic signed [SUM_BITS-1:0]   lean;
    logic signed [SUM_BITS-1:0]   lean_next;
    logic signed [SUM_BITS-1:0]   lean_limit;
    logic                         balanced;
    logic signed [SUM_BITS-1:0]   threshold;
    logic                         window_end;

    assign shifted = {history, early};
    assign pair = (filled == ($clog2(LAG+1))'(LAG));
    assign total_next = total + ((early == history[LAG-1]) ? AGREE : DIFFER);
    assign lean_next = lean + (early ? AGREE : DIFFER);
    assign lean_limit = AGREE <<< (WINDOW_BITS - LEAN_SHIFT);
    assign balanced = (lean_next <= lean_limit) && (lean_next >= -lean_limit);
    assign threshold = SUM_BITS'($signed(target)) <<< (WINDOW_BITS - 7);
    assign window_end = pair && (count == {WINDOW_BITS{1'b1}});

    // Step of the window's end, saturating at the bounds
    logic [16:0] step;
    logic [16:0] raised;
    logic [16:0] lowered;
    logic [15:0] kp_next;

    assign step = {1'b0, kp >> rate};
    assign raised = {1'b0, kp} + step;
    assign lowered = {1'b0, kp} - step;

    logic [15:0] kp_raised;
    logic [15:0] kp_lowered;

    assign kp_raised = (raised > {1'b0, kp_high}) ? kp_high : raised[15:0];
    assign kp_lowered = (lowered < {1'b0, kp_low}) ? kp_low : lowered[15:0];
    assign kp_next = !balanced ? kp
                   : (total_next > threshold) ? kp_raised
                   : (total_next < threshold) ? kp_lowered : kp;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kp <= 16'h3000;
            history <= '0;
            filled <= '0;
            total <= '0;
            lean <= '0;
            count <= '0;
        end else if (!(on && running)) begin
            kp <= kp_calibrated;
            history <= '0;
            filled <= '0;
            total <= '0;
            lean <= '0;
            count <= '0;
        end else if (!tracking) begin
            history <= '0;
            filled <= '0;
            total <= '0;
            lean <= '0;
            count <= '0;
        end else begin
            history <= shifted[LAG-1:0];
            if (!pair)
                filled <= filled + 1'b1;
            if (window_end) begin
                kp <= kp_next;
                total <= '0;
                lean <= '0;
                count <= '0;
            end else if (pair) begin
                total <= total_next;
                lean <= lean_next;
                count <= count + 1'b1;
            end
        end
    end

endmodule
