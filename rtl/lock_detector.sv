// Lock detector on the run length of equal decisions and the frequency count.
// Out of lock it judges windows of 256 cycles, and lock asserts once enough windows
// in a row hold no run longer than run_acquire and the last count of M = 1024 lies
// within its window. In lock only a count outside the window or a run reaching
// run_track drops it, because long runs are normal in tracking gear. Runs are not
// counted while blank is high.

module lock_detector (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        enable,
    input  logic        decision,
    input  logic        blank,
    input  logic        count_done,
    input  logic [15:0] count,
    input  logic [15:0] run_acquire,
    input  logic [15:0] run_track,
    input  logic [7:0]  windows,
    input  logic [7:0]  freq_window,
    output logic        lock
);

    localparam logic [15:0] TARGET = 16'd1024;

    // Run length
    logic        previous;
    logic [15:0] run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= 1'b0;
            run <= 16'd0;
        end else if (clear || !enable || blank) begin
            previous <= decision;
            run <= 16'd0;
        end else begin
            previous <= decision;
            if (decision != previous || run == 16'd0)
                run <= 16'd1;
            else if (run != 16'hFFFF)
                run <= run + 16'd1;
        end
    end

    // Frequency window
    logic [15:0] error;
    logic        freq_valid;
    logic        freq_ok;

    assign error = (count >= TARGET) ? count - TARGET : TARGET - count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            freq_valid <= 1'b0;
            freq_ok <= 1'b0;
        end else if (clear || !enable) begin
            freq_valid <= 1'b0;
            freq_ok <= 1'b0;
        end else if (count_done) begin
            freq_valid <= 1'b1;
            freq_ok <= (error <= {8'd0, freq_window});
        end
    end

    // Windows and lock
    logic [7:0] cycle;
    logic       long_run;
    logic [7:0] good;
    logic       window_clean;

    assign window_clean = !long_run && !(run > run_acquire);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 8'd0;
            long_run <= 1'b0;
            good <= 8'd0;
            lock <= 1'b0;
        end else if (clear || !enable) begin
            cycle <= 8'd0;
            long_run <= 1'b0;
            good <= 8'd0;
            lock <= 1'b0;
        end else if (lock) begin
            if (run >= run_track || (count_done && error > {8'd0, freq_window})) begin
                lock <= 1'b0;
                cycle <= 8'd0;
                long_run <= 1'b0;
                good <= 8'd0;
            end
        end else begin
            cycle <= cycle + 8'd1;
            if (cycle == 8'd255) begin
                long_run <= 1'b0;
                if (!window_clean) begin
                    good <= 8'd0;
                end else begin
                    if (good != 8'hFF)
                        good <= good + 8'd1;
                    if ({1'b0, good} + 9'd1 >= {1'b0, windows} && freq_valid && freq_ok)
                        lock <= 1'b1;
                end
            end else if (!window_clean) begin
                long_run <= 1'b1;
            end
        end
    end

endmodule
