// Closed loop of txpll_logic around a behavioural ring, divider and detector

`timescale 1ns/1fs

module tb_logic;

    localparam real REF_PERIOD = 20.0;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd_early = 1'b0;
    logic        div_clk = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic        lock;
    logic [7:0]  band;
    logic [47:0] fine;
    logic [3:0]  drift_row;
    logic [7:0]  drift_col;
    logic        drift_data;
    logic        drift_strobe;
    logic [2:0]  ndiv;
    logic        cal_fail;
    logic        loop_closed;
    logic        decision;
    logic [5:0]  fine_code;
    logic [21:0] pi_out;

    txpll_logic dut (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .pd_early     (pd_early),
        .div_clk      (div_clk),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .lock         (lock),
        .band         (band),
        .fine         (fine),
        .drift_row    (drift_row),
        .drift_col    (drift_col),
        .drift_data   (drift_data),
        .drift_strobe (drift_strobe),
        .ndiv         (ndiv),
        .cal_fail     (cal_fail),
        .loop_closed  (loop_closed),
        .decision     (decision),
        .fine_code    (fine_code),
        .pi_out       (pi_out)
    );

    // Settings
    real    gain_ppm = 300.0;
    real    band_step = 0.00225;
    real    search_ppm = 0.0;
    real    top_ghz = 1.35;
    real    jitter_ps = 3.0;
    real    ramp_ppm = 0.0;
    real    duty = 0.5;
    int     ramp_start = 0;
    int     ramp_cycles = 1;
    int     cycles = 60000;
    int     seed = 1;
    int     later_at = 0;

    // Drift latches, started from seeded random states
    logic [31:0] cells;
    int          cells_set;

    always @(drift_strobe or drift_row or drift_col or drift_data) begin
        if (drift_strobe)
            for (int r = 0; r < 4; r++)
                for (int c = 0; c < 8; c++)
                    if (drift_row[r] && drift_col[c])
                        cells[8 * r + c] = drift_data;
    end

    function automatic int ones(input logic [47:0] word);
        int total = 0;
        for (int k = 0; k < 48; k++)
            total += int'(word[k]);
        return total;
    endfunction

    function automatic int cell_count(input logic [31:0] word);
        int total = 0;
        for (int k = 0; k < 32; k++)
            total += int'(word[k] === 1'b1);
        return total;
    endfunction

    // Ring frequency in GHz
    int  cycle = 0;
    real drift = 0.0;

    function automatic real ring_ghz(input int band_code, input real units, input int set);
        real gain;
        gain = gain_ppm * 1e-6;
        return top_ghz * $exp(-band_step * band_code)
               * (1.0 - gain * (units - 24.0) - 16.0 * gain * (set - 16)) * (1.0 + drift);
    endfunction

    // Divider and its clock, one period a divided cycle. With +search_ppm the ring runs
    // that much faster during the binary band search only, which stands in for the count
    // error at M = 256 that can keep a band slower than the target.
    real period;
    real search_offset;
    int  noise_seed;

    initial begin
        #3.7;
        forever begin
            search_offset = (dut.state == 4'd2) ? 1e-6 * search_ppm : 0.0;
            period = (16 + ndiv) / (ring_ghz(band, ones(fine), cell_count(cells)) * (1.0 + search_offset));
            period = period + 1e-3 * jitter_ps * $dist_normal(noise_seed, 0, 1000) / 1000.0;
            div_clk = 1'b1;
            #(period * duty);
            div_clk = 1'b0;
            #(period * (1.0 - duty));
        end
    end

    // Detector samples the divided clock on the reference edge, so with a duty above
    // one half a late divided edge can read as early until the loop pulls it in
    always @(posedge ref_clk) pd_early <= #0.5 div_clk;

    always #(REF_PERIOD / 2) ref_clk = !ref_clk;

    // Temperature ramp, up and back
    always @(posedge ref_clk) begin
        cycle = cycle + 1;
        if (cycle < ramp_start)
            drift = 0.0;
        else if (cycle < ramp_start + ramp_cycles)
            drift = 1e-6 * ramp_ppm * (cycle - ramp_start) / ramp_cycles;
        else if (cycle < ramp_start + 2 * ramp_cycles)
            drift = 1e-6 * ramp_ppm * (ramp_start + 2 * ramp_cycles - cycle) / ramp_cycles;
        else
            drift = 0.0;
    end

    // Register access between rising edges
    task automatic write_register(input logic [4:0] addr, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = addr;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
        $display("%0t write %0d %0d", $realtime, addr, data);
    endtask

    task automatic read_register(input logic [4:0] addr, output logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = addr;
        #1 data = reg_rdata;
    endtask

    // Event log
    always @(dut.state) $display("%0t state %0d", $realtime, dut.state);
    always @(loop_closed) $display("%0t closed %b", $realtime, loop_closed);
    always @(dut.ki_enable) $display("%0t ki %b", $realtime, dut.ki_enable);
    always @(lock) $display("%0t lock %b", $realtime, lock);
    always @(cal_fail) $display("%0t cal_fail %b", $realtime, cal_fail);
    always @(dut.track) $display("%0t track %b", $realtime, dut.track);
    always @(band) $display("%0t band %0d", $realtime, band);
    always @(drift_row or drift_col or drift_data)
        $display("%0t address %b %b %b", $realtime, drift_row, drift_col, drift_data);
    always @(drift_strobe) $display("%0t strobe %b", $realtime, drift_strobe);

    // Integral and code on both sides of every hand-off strobe
    logic [21:0] integral_before;
    logic [5:0]  code_before;
    realtime     edge_time;

    always @(posedge ref_clk) begin
        integral_before = dut.integral;
        code_before = fine_code;
        edge_time = $realtime;
        #1;
        if (drift_strobe && loop_closed)
            $display("%0t step %0d %0d %0d %0d %0d", edge_time, code_before, fine_code,
                     integral_before, dut.integral, dut.level);
    end

    always @(posedge loop_closed) $display("%0t preset %0d", $realtime, dut.integral);

    // Integral every 256 cycles with +trace
    int traced = 0;

    always @(posedge ref_clk) begin
        if (traced % 256 == 0 && $test$plusargs("trace"))
            $display("%0t integral %0d", $realtime, dut.integral);
        traced++;
    end

    // Filter words on every closed edge up to 512 cycles after Ki starts, with +loop_trace.
    // The lines carry no time, so the log parser passes over them.
    bit          loop_trace;
    int          since_ki = 0;
    logic        closed_before;
    logic        decision_before;
    logic        ki_before;
    logic        track_before;
    logic [15:0] residue_before;

    initial loop_trace = $test$plusargs("loop_trace");

    always @(posedge ref_clk) begin
        if (loop_trace && since_ki < 512) begin
            closed_before = loop_closed;
            decision_before = decision;
            ki_before = dut.ki_enable;
            track_before = dut.track;
            residue_before = dut.sigma_delta.residue;
            #1;
            if (closed_before)
                $display("loop %b %b %b %0d %0d %0d %0d %0d", decision_before, ki_before, track_before,
                         residue_before, pi_out, dut.integral, fine_code, dut.sigma_delta.residue);
            if (ki_before)
                since_ki++;
        end
    end

    // Model figures at the end, for the band in use and its neighbours
    task automatic report();
        logic [15:0] value;
        real target;
        real unit;
        int set;
        set = cell_count(cells);
        target = (16 + ndiv) * 1.0 / REF_PERIOD;
        unit = gain_ppm * 1e-6;
        for (int code = int'(band) - 1; code <= int'(band) + 1; code++)
            if (code >= 0 && code <= 255)
                $display("model band %0d %.3f", code, 1e6 * (ring_ghz(code, 24.0, set) / target - 1.0));
        $display("model code %.4f", 24.0 + (ring_ghz(band, 24.0, set) / target - 1.0) / unit);
        $display("model gain %.4f", 1e6 * (ring_ghz(band, 12.0, set) - ring_ghz(band, 36.0, set))
                                    / (24.0 * target));
        $display("model cells %0d", set);
        for (int addr = 0; addr < 26; addr++) begin
            read_register(5'(addr), value);
            $display("register %0d %0d", addr, value);
        end
    endtask

    task automatic write_list(input string list);
        int addr;
        int data;
        int position;
        position = 0;
        while (position < list.len()) begin
            if ($sscanf(list.substr(position, list.len() - 1), "%d:%d", addr, data) != 2) begin
                $display("error: bad register list %s", list);
                $finish;
            end
            write_register(5'(addr), 16'(data));
            while (position < list.len() && list[position] != ",")
                position++;
            position++;
        end
    endtask

    initial begin
        string list;

        void'($value$plusargs("gain=%f", gain_ppm));
        void'($value$plusargs("band_step=%f", band_step));
        void'($value$plusargs("search_ppm=%f", search_ppm));
        void'($value$plusargs("top=%f", top_ghz));
        void'($value$plusargs("jitter=%f", jitter_ps));
        void'($value$plusargs("ramp=%f", ramp_ppm));
        void'($value$plusargs("duty=%f", duty));
        void'($value$plusargs("ramp_start=%d", ramp_start));
        void'($value$plusargs("ramp_cycles=%d", ramp_cycles));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("later_at=%d", later_at));
        noise_seed = seed;
        cells = $random(seed);
        void'($value$plusargs("cells=%h", cells));
        $timeformat(-9, 3, "", 0);

        #1 rst_n = 1'b0;
        #34 rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);

        // Register writes from +write=ADDR:DATA,... now and +later=... at +later_at
        if ($value$plusargs("write=%s", list))
            write_list(list);
        while (cycle < cycles) begin
            @(posedge ref_clk);
            if (later_at != 0 && cycle == later_at && $value$plusargs("later=%s", list))
                write_list(list);
        end
        report();
        $display("logic test done");
        $finish;
    end

endmodule
