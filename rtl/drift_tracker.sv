// Drift tracker. When the PI filter's integral reaches 36 units with a cell free it
// sets the next drift cell, and at 12 units it clears the last one, while the
// integral moves by 16 units on the edge where the strobe rises. Row, column and
// data are set up on the falling edge before and held a cycle after the strobe, and
// the loop runs in acquisition gear with the run test blanked for 64 cycles.

module drift_tracker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        enable,
    input  logic [21:0] integral,
    output logic [3:0]  row,
    output logic [7:0]  col,
    output logic        data,
    output logic        strobe,
    output logic        step_down,
    output logic        step_up,
    output logic [5:0]  level,
    output logic        full,
    output logic        empty,
    output logic        boost
);

    localparam logic [21:0] UPPER = 22'h24_0000;  // 36 units
    localparam logic [21:0] LOWER = 22'h0C_0000;  // 12 units
    localparam logic [5:0]  CELLS = 6'd32;
    localparam logic [5:0]  MID   = 6'd16;
    localparam logic [6:0]  BOOST_CYCLES = 7'd64;

    assign full = (level == CELLS);
    assign empty = (level == 6'd0);

    // Hand-off phases on falling edges: idle, armed, hold
    logic [1:0] phase;
    logic [4:0] target;

    always_comb begin
        if (integral >= UPPER)
            target = level[4:0];
        else
            target = level[4:0] - 5'd1;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= 2'd0;
            row <= 4'd0;
            col <= 8'd0;
            data <= 1'b0;
            step_down <= 1'b0;
            step_up <= 1'b0;
        end else begin
            case (phase)
                2'd0: if (enable && !clear && ((integral >= UPPER && !full)
                                               || (integral <= LOWER && !empty))) begin
                    row <= 4'd1 << target[4:3];
                    col <= 8'd1 << target[2:0];
                    data <= (integral >= UPPER);
                    step_down <= (integral >= UPPER);
                    step_up <= (integral < UPPER);
                    phase <= 2'd1;
                end

                // The strobe falls on this edge, the lines stay a cycle longer
                2'd1: begin
                    step_down <= 1'b0;
                    step_up <= 1'b0;
                    phase <= 2'd2;
                end

                default: begin
                    row <= 4'd0;
                    col <= 8'd0;
                    data <= 1'b0;
                    phase <= 2'd0;
                end
            endcase
        end
    end

    // Strobe from the rising edge that applies the step to the next falling edge
    logic pulse;
    logic pulse_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            pulse <= 1'b0;
        else
            pulse <= step_down || step_up;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            pulse_seen <= 1'b0;
        else
            pulse_seen <= pulse;
    end

    assign strobe = pulse && !pulse_seen;

    // Cell count and acquisition boost
    logic [6:0] boost_left;

    assign boost = (boost_left != 7'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level <= MID;
            boost_left <= 7'd0;
        end else if (clear) begin
            level <= MID;
            boost_left <= 7'd0;
        end else begin
            if (step_down)
                level <= level + 6'd1;
            else if (step_up)
                level <= level - 6'd1;
            if (step_down || step_up)
                boost_left <= BOOST_CYCLES;
            else if (boost)
                boost_left <= boost_left - 7'd1;
        end
    end

endmodule
