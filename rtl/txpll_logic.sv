// Logic of the PLL on ref_clk, with a Gray-coded counter on div_clk. The sequencer
// takes the loop from reset through the drift writes, band and fine search and gain
// calibration to a closed loop, the drift tracker and lock detector run once it is
// closed, and every setting and status goes through the register port. The
// detector's decision is taken on the falling edge and the fine code registered on
// the next rising edge, one cycle of latency. Kp adapts to the loop's own jitter in
// tracking gear, starting from the calibrated word, and the modulator dithers there.

module txpll_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        pd_early,
    input  logic        div_clk,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        lock,
    output logic [7:0]  band,
    output logic [47:0] fine,
    output logic [3:0]  drift_row,
    output logic [7:0]  drift_col,
    output logic        drift_data,
    output logic        drift_strobe,
    output logic [2:0]  ndiv,
    output logic        cal_fail,
    output logic        loop_closed,
    output logic        decision,
    output logic [5:0]  fine_code,
    output logic [21:0] pi_out
);

    logic rst_sync_n;

    reset_sync reset_sync (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // Detector decision, half a cycle after the reference edge
    always_ff @(negedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            decision <= 1'b0;
        else
            decision <= pd_early;
    end

    // Registers
    logic        restart;
    logic        manual;
    logic [1:0]  gear;
    logic        tracker_off;
    logic [15:0] kp_target;
    logic [3:0]  ki_shift;
    logic [15:0] run_acquire;
    logic [7:0]  windows;
    logic [15:0] run_track;
    logic [7:0]  freq_window;
    logic [7:0]  band_window;
    logic [7:0]  manual_band;
    logic [15:0] manual_kp;
    logic [21:0] manual_integral;
    logic        adapt_on;
    logic [7:0]  adapt_target;
    logic [3:0]  adapt_rate;

    logic        track;
    logic        ki_enable;
    logic        full;
    logic        empty;
    logic [3:0]  state;
    logic [5:0]  fine_found;
    logic [5:0]  level;
    logic [15:0] count_low;
    logic [15:0] count_high;
    logic [15:0] kp_calibrated;
    logic [15:0] kp;
    logic [21:0] integral;
    logic [15:0] count;

    registers registers (
        .clk             (ref_clk),
        .rst_n           (rst_sync_n),
        .addr            (reg_addr),
        .wdata           (reg_wdata),
        .we              (reg_we),
        .rdata           (reg_rdata),
        .restart         (restart),
        .manual          (manual),
        .gear            (gear),
        .tracker_off     (tracker_off),
        .ratio           (ndiv),
        .kp_target       (kp_target),
        .ki_shift        (ki_shift),
        .run_acquire     (run_acquire),
        .windows         (windows),
        .run_track       (run_track),
        .freq_window     (freq_window),
        .band_window     (band_window),
        .manual_band     (manual_band),
        .manual_kp       (manual_kp),
        .manual_integral (manual_integral),
        .adapt_on        (adapt_on),
        .adapt_target    (adapt_target),
        .adapt_rate      (adapt_rate),
        .lock            (lock),
        .cal_fail        (cal_fail),
        .closed          (loop_closed),
        .track           (track),
        .ki_enable       (ki_enable),
        .full            (full),
        .empty           (empty),
        .state           (state),
        .band            (band),
        .fine_code       (fine_code),
        .fine_found      (fine_found),
        .level           (level),
        .count_low       (count_low),
        .count_high      (count_high),
        .kp              (kp),
        .integral        (integral),
        .freq_count      (count)
    );

    // Frequency count
    logic [15:0] gray;
    logic        count_start;
    logic [14:0] count_cycles;
    logic        count_done;
    logic        clearing;

    gray_counter gray_counter (
        .div_clk (div_clk),
        .rst_n   (rst_sync_n),
        .gray    (gray)
    );

    freq_counter freq_counter (
        .clk    (ref_clk),
        .rst_n  (rst_sync_n),
        .clear  (clearing),
        .gray   (gray),
        .start  (count_start),
        .cycles (count_cycles),
        .done   (count_done),
        .count  (count)
    );

    // Sequencer
    logic        writing;
    logic        writes_done;
    logic        running;
    logic [21:0] preset;

    sequencer sequencer (
        .clk             (ref_clk),
        .rst_n           (rst_sync_n),
        .restart         (restart),
        .manual          (manual),
        .kp_target       (kp_target),
        .band_window     (band_window),
        .manual_band     (manual_band),
        .manual_kp       (manual_kp),
        .manual_integral (manual_integral),
        .writes_done     (writes_done),
        .count_done      (count_done),
        .count           (count),
        .count_start     (count_start),
        .count_cycles    (count_cycles),
        .state           (state),
        .clearing        (clearing),
        .writing         (writing),
        .closed          (loop_closed),
        .ki_enable       (ki_enable),
        .running         (running),
        .cal_fail        (cal_fail),
        .band            (band),
        .preset          (preset),
        .kp              (kp_calibrated),
        .fine_found      (fine_found),
        .count_low       (count_low),
        .count_high      (count_high)
    );

    // Drift cells: start-up writes, then hand-offs
    logic [3:0] write_row;
    logic [7:0] write_col;
    logic       write_data;
    logic       write_strobe;
    logic [3:0] track_row;
    logic [7:0] track_col;
    logic       track_data;
    logic       track_strobe;
    logic       step_down;
    logic       step_up;
    logic       boost;

    drift_writer drift_writer (
        .clk    (ref_clk),
        .rst_n  (rst_sync_n),
        .clear  (clearing),
        .enable (writing),
        .row    (write_row),
        .col    (write_col),
        .data   (write_data),
        .strobe (write_strobe),
        .done   (writes_done)
    );

    drift_tracker drift_tracker (
        .clk       (ref_clk),
        .rst_n     (rst_sync_n),
        .clear     (clearing),
        .enable    (running && !tracker_off),
        .integral  (integral),
        .row       (track_row),
        .col       (track_col),
        .data      (track_data),
        .strobe    (track_strobe),
        .step_down (step_down),
        .step_up   (step_up),
        .level     (level),
        .full      (full),
        .empty     (empty),
        .boost     (boost)
    );

    // The two never drive at once, and each holds its lines low when idle
    assign drift_row = write_row | track_row;
    assign drift_col = write_col | track_col;
    assign drift_data = write_data | track_data;
    assign drift_strobe = write_strobe | track_strobe;

    // Gear: 0 follows lock, 1 holds acquisition, 2 holds tracking, and a hand-off
    // forces acquisition for its 64 cycles unless acquisition is held anyway
    always_comb begin
        case (gear)
            2'd1:    track = 1'b0;
            2'd2:    track = !boost;
            default: track = lock && !boost;
        endcase
    end

    // Lock
    lock_detector lock_detector (
        .clk         (ref_clk),
        .rst_n       (rst_sync_n),
        .clear       (clearing),
        .enable      (running),
        .decision    (decision),
        .blank       (boost),
        .count_done  (count_done),
        .count       (count),
        .run_acquire (run_acquire),
        .run_track   (run_track),
        .windows     (windows),
        .freq_window (freq_window),
        .lock        (lock)
    );

    // Kp for the filter
    kp_adapt kp_adapt (
        .clk           (ref_clk),
        .rst_n         (rst_sync_n),
        .on            (adapt_on),
        .target        (adapt_target),
        .rate          (adapt_rate),
        .running       (running),
        .tracking      (track),
        .early         (decision),
        .kp_calibrated (kp_calibrated),
        .kp            (kp)
    );

    // Loop filter and modulator
    logic [21:0] y;

    pi_filter pi_filter (
        .clk       (ref_clk),
        .rst_n     (rst_sync_n),
        .closed    (loop_closed),
        .preset    (preset),
        .early     (decision),
        .track     (track),
        .kp        (kp),
        .ki_shift  (ki_shift),
        .ki_enable (ki_enable),
        .step_down (step_down),
        .step_up   (step_up),
        .y         (y),
        .integral  (integral)
    );

    sigma_delta sigma_delta (
        .clk       (ref_clk),
        .rst_n     (rst_sync_n),
        .dither_on (running && track),
        .level     (y),
        .code      (fine_code),
        .fine      (fine)
    );

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            pi_out <= 22'h18_0000;
        else
            pi_out <= y;
    end

endmodule
