// Logic of the first loop, all on ref_clk. After reset it writes every drift cell,
// then closes the loop from the preset integral: the detector's decision is taken
// on the falling edge and the PI filter and sigma-delta register the new fine code
// on the next rising edge, one cycle of latency. Band and ratio are presets here.

module txpll_core (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        pd_early,
    input  logic        cfg_fast_start,
    input  logic        cfg_track,
    input  logic [2:0]  cfg_ndiv,
    input  logic [7:0]  cfg_band,
    input  logic [15:0] cfg_kp,
    input  logic [21:0] cfg_integral,
    output logic [7:0]  band,
    output logic [47:0] fine,
    output logic [3:0]  drift_row,
    output logic [7:0]  drift_col,
    output logic        drift_data,
    output logic        drift_strobe,
    output logic [2:0]  ndiv,
    output logic        loop_closed,
    output logic        decision,
    output logic [5:0]  fine_code,
    output logic [21:0] pi_out
);

    // Same as the register file's reset value
    localparam logic [3:0] KI_SHIFT = 4'd6;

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

    // Presets
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            band <= 8'h80;
            ndiv <= 3'd4;
        end else begin
            band <= cfg_band;
            ndiv <= cfg_ndiv;
        end
    end

    // Start-up writes, then the loop closes
    logic writes_done;

    drift_writer drift_writer (
        .clk    (ref_clk),
        .rst_n  (rst_sync_n),
        .clear  (1'b0),
        .enable (!cfg_fast_start && !loop_closed),
        .row    (drift_row),
        .col    (drift_col),
        .data   (drift_data),
        .strobe (drift_strobe),
        .done   (writes_done)
    );

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            loop_closed <= 1'b0;
        else if (cfg_fast_start || writes_done)
            loop_closed <= 1'b1;
    end

    // Loop filter and modulator
    logic [21:0] y;
    logic [21:0] integral_unused;

    pi_filter pi_filter (
        .clk       (ref_clk),
        .rst_n     (rst_sync_n),
        .closed    (loop_closed),
        .preset    (cfg_integral),
        .early     (decision),
        .track     (cfg_track),
        .kp        (cfg_kp),
        .ki_shift  (KI_SHIFT),
        .ki_enable (1'b1),
        .step_down (1'b0),
        .step_up   (1'b0),
        .y         (y),
        .integral  (integral_unused)
    );

    sigma_delta sigma_delta (
        .clk   (ref_clk),
        .rst_n (rst_sync_n),
        .level (y),
        .code  (fine_code),
        .fine  (fine)
    );

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            pi_out <= 22'h18_0000;
        else
            pi_out <= y;
    end

endmodule
