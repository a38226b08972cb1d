// Proportional-integral loop filter on the bang-bang decision, in fine units with
// 16 fractional bits: y = I + Kp*e and I' = I + Ki*e, with e = +1 when div was early.
// Kp is the word in use, adapted in tracking gear by kp_adapt, and Ki is Kp >> ki_shift,
// so Ki follows it. Acquisition gear shifts Kp left by 2 and Ki left by 4.
// While Ki is off in acquisition gear (the sequencer's hold) Kp is shifted left by 4.
// Both I and y saturate at 0 and 48 units, and while the loop is open I follows the
// preset. A drift hand-off moves I and y by 16 units in the cycle that step_down or
// step_up is high, so the fine code steps on the same edge as the drift strobe.

module pi_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        closed,
    input  logic [21:0] preset,
    input  logic        early,
    input  logic        track,
    input  logic [15:0] kp,
    input  logic [3:0]  ki_shift,
    input  logic        ki_enable,
    input  logic        step_down,
    input  logic        step_up,
    output logic [21:0] y,
    output logic [21:0] integral
);

    localparam logic [21:0] FULL_SCALE = 22'h30_0000;  // 48 units
    localparam logic [21:0] MID_SCALE  = 22'h18_0000;  // 24 units
    localparam logic signed [23:0] HANDOFF = 24'sh10_0000;  // 16 units

    function automatic logic [21:0] saturate(input logic signed [23:0] value);
        if (value < 0)
            return 22'd0;
        else if (value > $signed({2'b00, FULL_SCALE}))
            return FULL_SCALE;
        else
            return value[21:0];
    endfunction

    // Gains for the selected gear
    logic [15:0] ki;
    logic [19:0] kp_gear;
    logic [19:0] ki_gear;

    always_comb begin
        if (track)
            kp_gear = {4'b0000, kp};
        else if (ki_enable)
            kp_gear = {2'b00, kp, 2'b00};
        else
            kp_gear = {kp, 4'b0000};
    end

    assign ki = kp >> ki_shift;
    assign ki_gear = track ? {4'b0000, ki} : {ki, 4'b0000};

    // Signed steps
    logic signed [23:0] kp_step;
    logic signed [23:0] ki_step;

    assign kp_step = early ? $signed({4'd0, kp_gear}) : -$signed({4'd0, kp_gear});
    assign ki_step = !ki_enable ? 24'sd0
                   : early ? $signed({4'd0, ki_gear}) : -$signed({4'd0, ki_gear});

    // Hand-off offset
    logic signed [23:0] shifted;

    assign shifted = $signed({2'b00, integral})
                   + (step_down ? -HANDOFF : 24'sd0) + (step_up ? HANDOFF : 24'sd0);

    assign y = closed ? saturate(shifted + kp_step) : integral;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integral <= MID_SCALE;
        else if (!closed)
            integral <= saturate($signed({2'b00, preset}));
        else
            integral <= saturate(shifted + ki_step);
    end

endmodule
