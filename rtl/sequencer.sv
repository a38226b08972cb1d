// Start-up sequencer. After a reset or a restart it writes every drift cell, finds
// the band and then the fine code by binary searches on div_clk counts, and counts
// at fine 12 and 36 to set Kp and the integral preset. The loop then closes with
// Ki = 0 for 8192 cycles, in which the filter's acquisition gear runs Kp x 16, before
// Ki and the lock test start. A band or fine gain out of its window stops it with
// cal_fail set and the loop open.

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        manual,
    input  logic [15:0] kp_target,
    input  logic [7:0]  band_window,
    input  logic [7:0]  manual_band,
    input  logic [15:0] manual_kp,
    input  logic [21:0] manual_integral,
    input  logic        writes_done,
    input  logic        count_done,
    input  logic [15:0] count,
    output logic        count_start,
    output logic [14:0] count_cycles,
    output logic [3:0]  state,
    output logic        clearing,
    output logic        writing,
    output logic        closed,
    output logic        ki_enable,
    output logic        running,
    output logic        cal_fail,
    output logic [7:0]  band,
    output logic [21:0] preset,
    output logic [15:0] kp,
    output logic [5:0]  fine_found,
    output logic [15:0] count_low,
    output logic [15:0] count_high
);

    localparam logic [3:0] CLEAR      = 4'd0;
    localparam logic [3:0] WRITE      = 4'd1;
    localparam logic [3:0] BAND       = 4'd2;
    localparam logic [3:0] BAND_FINAL = 4'd3;
    localparam logic [3:0] FINE       = 4'd4;
    localparam logic [3:0] CAL_LOW    = 4'd5;
    localparam logic [3:0] CAL_HIGH   = 4'd6;
    localparam logic [3:0] GAIN       = 4'd7;
    localparam logic [3:0] OFFSET     = 4'd8;
    localparam logic [3:0] CLOSE      = 4'd9;
    localparam logic [3:0] HOLD       = 4'd10;
    localparam logic [3:0] RUN        = 4'd11;
    localparam logic [3:0] MANUAL     = 4'd12;
    localparam logic [3:0] FAIL       = 4'd13;

    // The fine search counts over M = 1024 because one count at M = 256 is about
    // 13 fine units, and the search must place the code within about three
    localparam logic [14:0] BAND_CYCLES  = 15'd256;
    localparam logic [14:0] FINAL_CYCLES = 15'd1024;
    localparam logic [14:0] CAL_CYCLES   = 15'd16384;
    localparam logic [4:0]  SETTLE       = 5'd16;
    localparam logic [2:0]  CLEAR_CYCLES = 3'd4;
    localparam logic [12:0] HOLD_CYCLES  = 13'd8191;

    // Fine gain limits as count differences over 24 units at M = 16384:
    // 150 ppm gives 58.98 and 750 ppm 294.9
    localparam logic [16:0] DELTA_MIN = 17'd59;
    localparam logic [16:0] DELTA_MAX = 17'd294;

    // Kp in units of 2^-16 is target_ppm * 24 * 16384 * 65536 / 1e6 / delta
    localparam logic [15:0] KP_SCALE = 16'd25770;
    localparam logic [20:0] SPAN     = 21'h18_0000;  // 24 units
    localparam logic [21:0] FINE_12  = 22'h0C_0000;
    localparam logic [21:0] FINE_24  = 22'h18_0000;
    localparam logic [21:0] FINE_36  = 22'h24_0000;
    localparam logic [21:0] FINE_48  = 22'h30_0000;

    // Measurement step: settle, then count
    logic [4:0] settle;
    logic       measuring;
    logic       measured;

    assign measured = measuring && count_done;

    // Search registers
    logic [7:0]  band_mask;
    logic [7:0]  band_found;
    logic [7:0]  band_centre;
    logic [7:0]  band_kept;
    logic [15:0] error_kept;
    logic [5:0]  fine_mask;
    logic [5:0]  fine_trial;
    logic [2:0]  clear_left;
    logic [12:0] hold_left;
    logic [21:0] preset_reg;
    logic [15:0] kp_new;

    assign fine_trial = fine_found | fine_mask;

    // Nearest band so far, from distances to M = 1024
    logic [15:0] error_now;
    logic        now_nearer;
    logic [7:0]  band_chosen;
    logic [15:0] error_chosen;
    logic        band_last;
    logic [7:0]  band_next;

    function automatic logic [15:0] distance(input logic [15:0] value);
        return (value >= 16'd1024) ? value - 16'd1024 : 16'd1024 - value;
    endfunction

    assign error_now = distance(count);
    assign now_nearer = (band == band_centre) || (error_now < error_kept);
    assign band_chosen = now_nearer ? band : band_kept;
    assign error_chosen = now_nearer ? error_now : error_kept;

    // The centre band first, then the faster and the slower neighbour where they exist
    always_comb begin
        band_last = 1'b0;
        band_next = band_centre + 8'd1;
        if (band == band_centre) begin
            if (band_centre != 8'd0)
                band_next = band_centre - 8'd1;
        end else if (band < band_centre) begin
            band_last = (band_centre == 8'hFF);
        end else begin
            band_last = 1'b1;
        end
    end

    // Calibration arithmetic
    logic [16:0] delta;
    logic [15:0] offset_counts;
    logic        target_above;
    logic        divide_start;
    logic [31:0] numerator;
    logic        divide_done;
    logic [31:0] quotient;

    assign delta = {1'b0, count_low} - {1'b0, count_high};
    assign target_above = count_low > 16'd16384;
    assign offset_counts = target_above ? count_low - 16'd16384 : 16'd16384 - count_low;

    // Clamped so that the product stays within 32 bits
    logic [10:0] offset_clamped;

    assign offset_clamped = (offset_counts > 16'd2047) ? 11'd2047 : offset_counts[10:0];
    assign numerator = (state == GAIN) ? kp_target * KP_SCALE : offset_clamped * SPAN;

    serial_divider serial_divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (delta[15:0]),
        .done        (divide_done),
        .quotient    (quotient)
    );

    // Integral preset from the two counts, clamped to the fine range
    logic [21:0] preset_calibrated;

    always_comb begin
        if (target_above)
            preset_calibrated = (quotient > {10'd0, FINE_36}) ? FINE_48 : FINE_12 + quotient[21:0];
        else
            preset_calibrated = (quotient > {10'd0, FINE_12}) ? 22'd0 : FINE_12 - quotient[21:0];
    end

    logic counting_state;

    assign counting_state = (state == BAND) || (state == BAND_FINAL) || (state == FINE)
                         || (state == CAL_LOW) || (state == CAL_HIGH);

    // Outputs by state
    assign clearing = (state == CLEAR);
    assign writing = (state == WRITE);
    assign closed = (state == HOLD) || (state == RUN) || (state == MANUAL);
    assign ki_enable = (state == RUN) || (state == MANUAL);
    assign running = ki_enable;

    always_comb begin
        case (state)
            BAND:               count_cycles = BAND_CYCLES;
            CAL_LOW, CAL_HIGH:  count_cycles = CAL_CYCLES;
            default:            count_cycles = FINAL_CYCLES;
        endcase
    end

    always_comb begin
        case (state)
            FINE:                    preset = {fine_trial, 16'd0};
            CAL_LOW:                 preset = FINE_12;
            CAL_HIGH:                preset = FINE_36;
            CLOSE, HOLD, RUN, MANUAL: preset = preset_reg;
            CLEAR:                   preset = manual ? manual_integral : FINE_24;
            default:                 preset = FINE_24;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= CLEAR;
            clear_left <= CLEAR_CYCLES;
            settle <= SETTLE;
            measuring <= 1'b0;
            count_start <= 1'b0;
            cal_fail <= 1'b0;
            band <= 8'h80;
            band_mask <= 8'h80;
            band_found <= 8'd0;
            band_centre <= 8'd0;
            band_kept <= 8'd0;
            error_kept <= 16'd0;
            fine_mask <= 6'd32;
            fine_found <= 6'd0;
            count_low <= 16'd0;
            count_high <= 16'd0;
            divide_start <= 1'b0;
            kp_new <= 16'd0;
            kp <= 16'h3000;
            preset_reg <= FINE_24;
            hold_left <= HOLD_CYCLES;
        end else begin
            count_start <= 1'b0;
            divide_start <= 1'b0;

            // Settle, then one count, in every measuring state
            if (counting_state && !measuring) begin
                if (settle == 5'd0) begin
                    count_start <= 1'b1;
                    measuring <= 1'b1;
                end else begin
                    settle <= settle - 5'd1;
                end
            end

            if (restart) begin
                state <= CLEAR;
                clear_left <= CLEAR_CYCLES;
                measuring <= 1'b0;
                cal_fail <= 1'b0;
            end else begin
                case (state)
                    CLEAR: begin
                        measuring <= 1'b0;
                        settle <= SETTLE;
                        if (clear_left != 3'd0) begin
                            clear_left <= clear_left - 3'd1;
                        end else if (manual) begin
                            band <= manual_band;
                            kp <= manual_kp;
                            preset_reg <= manual_integral;
                            state <= CLOSE;
                        end else begin
                            band <= 8'h80;
                            state <= WRITE;
                        end
                    end

                    WRITE: begin
                        band_mask <= 8'h80;
                        band_found <= 8'd0;
                        if (writes_done)
                            state <= BAND;
                    end

                    // Keep a trial bit while the divided clock is at least as fast as ref_clk
                    BAND: if (measured) begin
                        measuring <= 1'b0;
                        settle <= SETTLE;
                        if (band_mask[0]) begin
                            band <= (count >= 16'd256) ? band : band_found;
                            band_centre <= (count >= 16'd256) ? band : band_found;
                            state <= BAND_FINAL;
                        end else begin
                            if (count >= 16'd256) begin
                                band_found <= band;
                                band <= band | (band_mask >> 1);
                            end else begin
                                band <= band_found | (band_mask >> 1);
                            end
                            band_mask <= band_mask >> 1;
                        end
                    end

                    // One count at M = 256 is worth more than a band step, so the search can
                    // end one band off either way. The nearest of the band and its neighbours
                    // is kept, ties going to the band counted first.
                    BAND_FINAL: if (measured) begin
                        measuring <= 1'b0;
                        settle <= SETTLE;
                        band_kept <= band_chosen;
                        error_kept <= error_chosen;
                        if (!band_last) begin
                            band <= band_next;
                        end else begin
                            fine_mask <= 6'd32;
                            fine_found <= 6'd0;
                            band <= band_chosen;
                            if (error_chosen > {8'd0, band_window}) begin
                                cal_fail <= 1'b1;
                                state <= FAIL;
                            end else begin
                                state <= FINE;
                            end
                        end
                    end

                    // Codes above 48 do not exist and count as slow without a measurement
                    FINE: begin
                        if (!measuring && fine_trial > 6'd48) begin
                            settle <= SETTLE;
                            fine_mask <= fine_mask >> 1;
                            if (fine_mask[0])
                                state <= CAL_LOW;
                        end else if (measured) begin
                            measuring <= 1'b0;
                            settle <= SETTLE;
                            if (count >= 16'd1024)
                                fine_found <= fine_trial;
                            fine_mask <= fine_mask >> 1;
                            if (fine_mask[0])
                                state <= CAL_LOW;
                        end
                    end

                    CAL_LOW: if (measured) begin
                        measuring <= 1'b0;
                        settle <= SETTLE;
                        count_low <= count;
                        state <= CAL_HIGH;
                    end

                    CAL_HIGH: if (measured) begin
                        measuring <= 1'b0;
                        count_high <= count;
                        state <= GAIN;
                        divide_start <= 1'b1;
                    end

                    GAIN: begin
                        if (delta[16] || delta < DELTA_MIN || delta > DELTA_MAX) begin
                            cal_fail <= 1'b1;
                            state <= FAIL;
                        end else if (divide_done) begin
                            kp_new <= (quotient > 32'hFFFF) ? 16'hFFFF : quotient[15:0];
                            divide_start <= 1'b1;
                            state <= OFFSET;
                        end
                    end

                    // Kp and the preset are committed together
                    OFFSET: if (divide_done) begin
                        kp <= kp_new;
                        preset_reg <= preset_calibrated;
                        state <= CLOSE;
                    end

                    CLOSE: begin
                        hold_left <= HOLD_CYCLES;
                        state <= manual ? MANUAL : HOLD;
                    end

                    HOLD: begin
                        if (hold_left == 13'd0)
                            state <= RUN;
                        else
                            hold_left <= hold_left - 13'd1;
                    end

                    default: ;
                endcase
            end

            // Back-to-back counts of M = 1024 for the lock test once the loop is closed
            if (!restart && closed) begin
                if (!measuring) begin
                    count_start <= 1'b1;
                    measuring <= 1'b1;
                end else if (count_done) begin
                    measuring <= 1'b0;
                end
            end
        end
    end

endmodule
