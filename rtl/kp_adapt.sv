// Kp adaptation to the loop's own jitter. In tracking gear we sum e[k] e[k - 1] and
// e[k] e[k - 2] of the decisions over windows of 2^WINDOW_BITS decisions and then step
// Kp by Kp >> rate: up when the lag-2 sum is above target/128 of the lag-1 sum (a slow
// loop, whose decisions stay correlated) and down when below or when the lag-1 sum is
// not positive (a fast one). Outside tracking gear Kp holds and the window starts
// again, and while the adaptation is off or the loop is not running Kp is the
// calibrated word.
//
// White timing noise at the detector (the reference, the detector, the dithered
// sigma-delta's phase steps) scales both sums alike, so their ratio follows the loop gain
// where each sum alone would follow the noise. Kp stays within three quarters and twice
// the calibrated word, which covers the corners' noise with room either way.
//
// A window whose decisions lean more than an eighth one way leaves Kp alone, because
// a fast temperature ramp lowers the correlations and would walk Kp down just when the
// drift hold needs the integral's speed.

module kp_adapt #(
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
    localparam int SCALED_BITS = SUM_BITS + 8;
    localparam int LEAN_SHIFT = 3;
    localparam logic signed [SUM_BITS-1:0] AGREE = 1;
    localparam logic signed [SUM_BITS-1:0] DIFFER = -1;

    // Bounds: three quarters to twice the calibrated word
    logic [15:0] kp_low;
    logic [15:0] kp_high;

    assign kp_low = (kp_calibrated < 16'd2) ? 16'd1 : kp_calibrated - (kp_calibrated >> 2);
    assign kp_high = kp_calibrated[15] ? 16'hFFFF : {kp_calibrated[14:0], 1'b0};

    // Correlations over the window, history[0] the last decision and history[1] the one before
    logic [1:0]                   history;
    logic [1:0]                   filled;
    logic signed [SUM_BITS-1:0]   near;
    logic signed [SUM_BITS-1:0]   far;
    logic signed [SUM_BITS-1:0]   lean;
    logic [WINDOW_BITS-1:0]       count;
    logic                         triple;
    logic signed [SUM_BITS-1:0]   near_next;
    logic signed [SUM_BITS-1:0]   far_next;
    logic signed [SUM_BITS-1:0]   lean_next;
    logic signed [SUM_BITS-1:0]   lean_limit;
    logic                         balanced;
    logic                         window_end;

    assign triple = (filled == 2'd2);
    assign near_next = near + ((early == history[0]) ? AGREE : DIFFER);
    assign far_next = far + ((early == history[1]) ? AGREE : DIFFER);
    assign lean_next = lean + (early ? AGREE : DIFFER);
    assign lean_limit = AGREE <<< (WINDOW_BITS - LEAN_SHIFT);
    assign balanced = (lean_next <= lean_limit) && (lean_next >= -lean_limit);
    assign window_end = triple && (count == {WINDOW_BITS{1'b1}});

    // Lag-2 sum against target/128 of the lag-1 sum
    logic signed [SCALED_BITS-1:0] far_scaled;
    logic signed [SCALED_BITS-1:0] near_scaled;
    logic                          slow;
    logic                          fast;

    assign far_scaled = SCALED_BITS'(far_next) <<< 7;
    assign near_scaled = SCALED_BITS'(near_next) * SCALED_BITS'($signed(target));
    assign slow = (near_next > 0) && (far_scaled > near_scaled);
    assign fast = (near_next <= 0) || (far_scaled < near_scaled);

    // Step of the window's end, saturating at the bounds
    logic [16:0] step;
    logic [16:0] raised;
    logic [16:0] lowered;
    logic [15:0] kp_raised;
    logic [15:0] kp_lowered;
    logic [15:0] kp_next;

    assign step = {1'b0, kp >> rate};
    assign raised = {1'b0, kp} + step;
    assign lowered = {1'b0, kp} - step;
    assign kp_raised = (raised > {1'b0, kp_high}) ? kp_high : raised[15:0];
    assign kp_lowered = (lowered < {1'b0, kp_low}) ? kp_low : lowered[15:0];
    assign kp_next = !balanced ? kp : slow ? kp_raised : fast ? kp_lowered : kp;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kp <= 16'h3000;
            history <= '0;
            filled <= '0;
            near <= '0;
            far <= '0;
            lean <= '0;
            count <= '0;
        end else if (!(on && running)) begin
            kp <= kp_calibrated;
            history <= '0;
            filled <= '0;
            near <= '0;
            far <= '0;
            lean <= '0;
            count <= '0;
        end else if (!tracking) begin
            history <= '0;
            filled <= '0;
            near <= '0;
            far <= '0;
            lean <= '0;
            count <= '0;
        end else begin
            history <= {history[0], early};
            if (!triple)
                filled <= filled + 1'b1;
            if (window_end) begin
                kp <= kp_next;
                near <= '0;
                far <= '0;
                lean <= '0;
                count <= '0;
            end else if (triple) begin
                near <= near_next;
                far <= far_next;
                lean <= lean_next;
                count <= count + 1'b1;
            end
        end
    end

endmodule
