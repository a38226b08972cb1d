// Register file on ref_clk. A write of the ratio, or of control with its start bit
// set, gives a one-cycle restart on the next edge. Unmapped addresses read as zero.

module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // Settings
    output logic        restart,
    output logic        manual,
    output logic [1:0]  gear,
    output logic        tracker_off,
    output logic [2:0]  ratio,
    output logic [15:0] kp_target,
    output logic [3:0]  ki_shift,
    output logic [15:0] run_acquire,
    output logic [7:0]  windows,
    output logic [15:0] run_track,
    output logic [7:0]  freq_window,
    output logic [7:0]  band_window,
    output logic [7:0]  manual_band,
    output logic [15:0] manual_kp,
    output logic [21:0] manual_integral,
    output logic        adapt_on,
    output logic [7:0]  adapt_target,
    output logic [3:0]  adapt_rate,

    // Status
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        closed,
    input  logic        track,
    input  logic        ki_enable,
    input  logic        full,
    input  logic        empty,
    input  logic [3:0]  state,
    input  logic [7:0]  band,
    input  logic [5:0]  fine_code,
    input  logic [5:0]  fine_found,
    input  logic [5:0]  level,
    input  logic [15:0] count_low,
    input  logic [15:0] count_high,
    input  logic [15:0] kp,
    input  logic [21:0] integral,
    input  logic [15:0] freq_count
);

    localparam logic [4:0] CONTROL        = 5'h00;
    localparam logic [4:0] RATIO          = 5'h01;
    localparam logic [4:0] KP_TARGET      = 5'h02;
    localparam logic [4:0] RUN_ACQUIRE    = 5'h03;
    localparam logic [4:0] LOCK_WINDOWS   = 5'h04;
    localparam logic [4:0] RUN_TRACK      = 5'h05;
    localparam logic [4:0] FREQ_WINDOW    = 5'h06;
    localparam logic [4:0] BAND_WINDOW    = 5'h07;
    localparam logic [4:0] MANUAL_BAND    = 5'h08;
    localparam logic [4:0] MANUAL_KP      = 5'h09;
    localparam logic [4:0] MANUAL_I_HIGH  = 5'h0A;
    localparam logic [4:0] MANUAL_I_LOW   = 5'h0B;
    localparam logic [4:0] KI_SHIFT       = 5'h0C;
    localparam logic [4:0] KP_ADAPT       = 5'h0D;
    localparam logic [4:0] STATUS         = 5'h10;
    localparam logic [4:0] BAND_STATUS    = 5'h11;
    localparam logic [4:0] FINE_STATUS    = 5'h12;
    localparam logic [4:0] DRIFT_STATUS   = 5'h13;
    localparam logic [4:0] COUNT_LOW      = 5'h14;
    localparam logic [4:0] COUNT_HIGH     = 5'h15;
    localparam logic [4:0] KP_STATUS      = 5'h16;
    localparam logic [4:0] INTEGRAL_HIGH  = 5'h17;
    localparam logic [4:0] INTEGRAL_LOW   = 5'h18;
    localparam logic [4:0] FREQ_COUNT     = 5'h19;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart <= 1'b0;
            manual <= 1'b0;
            gear <= 2'd0;
            tracker_off <= 1'b0;
            ratio <= 3'd4;
            kp_target <= 16'd44;
            ki_shift <= 4'd6;
            run_acquire <= 16'd16;
            windows <= 8'd4;
            run_track <= 16'd512;
            freq_window <= 8'd2;
            band_window <= 8'd8;
            manual_band <= 8'h80;
            manual_kp <= 16'h3000;
            manual_integral <= 22'h18_0000;
            adapt_on <= 1'b1;
            adapt_target <= 8'd74;
            adapt_rate <= 4'd8;
        end else begin
            restart <= we && ((addr == RATIO) || (addr == CONTROL && wdata[0]));
            if (we) begin
                case (addr)
                    CONTROL: begin
                        manual <= wdata[1];
                        gear <= wdata[3:2];
                        tracker_off <= wdata[4];
                    end
                    RATIO:         ratio <= wdata[2:0];
                    KP_TARGET:     kp_target <= wdata;
                    RUN_ACQUIRE:   run_acquire <= wdata;
                    LOCK_WINDOWS:  windows <= wdata[7:0];
                    RUN_TRACK:     run_track <= wdata;
                    FREQ_WINDOW:   freq_window <= wdata[7:0];
                    BAND_WINDOW:   band_window <= wdata[7:0];
                    MANUAL_BAND:   manual_band <= wdata[7:0];
                    MANUAL_KP:     manual_kp <= wdata;
                    MANUAL_I_HIGH: manual_integral[21:16] <= wdata[5:0];
                    MANUAL_I_LOW:  manual_integral[15:0] <= wdata;
                    KI_SHIFT:      ki_shift <= wdata[3:0];
                    KP_ADAPT: begin
                        adapt_on <= wdata[0];
                        adapt_rate <= wdata[7:4];
                        adapt_target <= wdata[15:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Read
    always_comb begin
        case (addr)
            CONTROL:       rdata = {11'd0, tracker_off, gear, manual, 1'b0};
            RATIO:         rdata = {13'd0, ratio};
            KP_TARGET:     rdata = kp_target;
            RUN_ACQUIRE:   rdata = run_acquire;
            LOCK_WINDOWS:  rdata = {8'd0, windows};
            RUN_TRACK:     rdata = run_track;
            FREQ_WINDOW:   rdata = {8'd0, freq_window};
            BAND_WINDOW:   rdata = {8'd0, band_window};
            MANUAL_BAND:   rdata = {8'd0, manual_band};
            MANUAL_KP:     rdata = manual_kp;
            MANUAL_I_HIGH: rdata = {10'd0, manual_integral[21:16]};
            MANUAL_I_LOW:  rdata = manual_integral[15:0];
            KI_SHIFT:      rdata = {12'd0, ki_shift};
            KP_ADAPT:      rdata = {adapt_target, adapt_rate, 3'd0, adapt_on};
            STATUS:        rdata = {4'd0, state, 1'b0, empty, full, ki_enable, track, closed,
                                    cal_fail, lock};
            BAND_STATUS:   rdata = {8'd0, band};
            FINE_STATUS:   rdata = {2'd0, fine_found, 2'd0, fine_code};
            DRIFT_STATUS:  rdata = {10'd0, level};
            COUNT_LOW:     rdata = count_low;
            COUNT_HIGH:    rdata = count_high;
            KP_STATUS:     rdata = kp;
            INTEGRAL_HIGH: rdata = {10'd0, integral[21:16]};
            INTEGRAL_LOW:  rdata = integral[15:0];
            FREQ_COUNT:    rdata = freq_count;
            default:       rdata = 16'd0;
        endcase
    end

endmodule
