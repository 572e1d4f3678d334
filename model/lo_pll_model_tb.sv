`timescale 1ns / 1fs

// Lock bench of lo_pll_model, written as a waveform table for scripts/lock.tcl
module lo_pll_model_tb;

    parameter real mismatch_pct    = 0.0;
    parameter real divider_delay_s = 0.0;

    // ns. The first reference edge is where the lock deck's pulse source,
    // rising from 50 ns in 0.5 ns, crosses vdd/2.
    localparam real REF_FIRST_RISE = 50.25;
    localparam real REF_PERIOD     = 100.0;
    localparam real RELEASE        = 100.0;
    localparam real PULSE_AT       = 200.0;
    localparam real SAMPLE_STEP    = 1.0;
    localparam real STEP_GAP       = 1e-6;

    logic       ref_in = 1'b0;
    logic       rst_n = 1'b0;
    logic [4:0] p = 5'd0;
    logic       i_p;
    logic       i_n;
    logic       q_p;
    logic       q_n;
    real        vctrl;

    lo_pll_model #(
        .mismatch_pct    (mismatch_pct),
        .divider_delay_s (divider_delay_s)
    ) dut (
        .ref_in (ref_in),
        .rst_n  (rst_n),
        .p      (p),
        .i_p    (i_p),
        .i_n    (i_n),
        .q_p    (q_p),
        .q_n    (q_n),
        .vctrl  (vctrl)
    );

    // options
    string params_path;
    string wave_path;
    int    n = 45;
    real   vstart = 0.8;
    real   tstop = 9.15e-6;
    real   filter_pulse = 0.0;
    int    seed = 1;

    // waveform table
    int   wave;
    real  last_row = 0.0;
    bit   recording = 1'b0;
    bit   stepping = 1'b0;
    logic shown_ref;
    logic shown_up;
    logic shown_dn;
    logic shown_lo;

    // Two steps closer than STEP_GAP would put rows out of order, so a row
    // never goes back before the last one.
    task write_row(input real at);
        if (at < last_row)
            at = last_row;
        last_row = at;
        $fwrite(wave, "%.13e %.4f %.4f %.4f %.9f %.4f 0\n", at * 1e-9,
                shown_ref ? dut.vdd : 0.0, shown_up ? dut.vdd : 0.0, shown_dn ? dut.vdd : 0.0,
                dut.vctrl_at(at * 1e-9), shown_lo ? dut.vdd : -dut.vdd);
    endtask

    task show_levels;
        shown_ref = ref_in;
        shown_up = dut.up;
        shown_dn = dut.dn;
        shown_lo = i_p & ~i_n;
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "lo_pll_model_tb: +params=FILE is required");
        if (!$value$plusargs("wave=%s", wave_path))
            $fatal(1, "lo_pll_model_tb: +wave=PATH is required");
        void'($value$plusargs("n=%d", n));
        void'($value$plusargs("vstart=%f", vstart));
        void'($value$plusargs("tstop=%f", tstop));
        void'($value$plusargs("filter_pulse=%f", filter_pulse));
        void'($value$plusargs("seed=%d", seed));
        if (n < 32 || n > 63)
            $fatal(1, "lo_pll_model_tb: N of %0d is outside 32 to 63", n);
        if (tstop <= 0.0 || filter_pulse < 0.0)
            $fatal(1, "lo_pll_model_tb: tstop must be positive and filter_pulse not negative");
        p = 5'(n - 32);

        dut.start(params_path, vstart, seed);

        wave = $fopen(wave_path, "w");
        if (wave == 0)
            $fatal(1, "lo_pll_model_tb: cannot write %s", wave_path);
        $fwrite(wave, "time ref up dn vctrl lo isupply\n");
        show_levels();
        write_row(0.0);
        recording = 1'b1;

        #(tstop * 1e9);
        write_row($realtime);
        $fclose(wave);
        $display("lo_pll_model_tb: N = %0d, vctrl at stop %.4f V, wrote %s", n, dut.vctrl_at(tstop), wave_path);
        $finish;
    end

    // reference and reset
    initial begin
        #(REF_FIRST_RISE);
        forever begin
            ref_in = 1'b1;
            #(REF_PERIOD / 2.0);
            ref_in = 1'b0;
            #(REF_PERIOD / 2.0);
        end
    end

    initial begin
        #(RELEASE);
        if (filter_pulse == 0.0)
            rst_n = 1'b1;
    end

    // Filter alone: rst_n stays low, so the PFD is quiet, and the pump is
    // turned on by forcing up for the given width.
    initial begin
        #(PULSE_AT);
        if (filter_pulse > 0.0) begin
            force dut.up = 1'b1;
            #(filter_pulse * 1e9);
            force dut.up = 1'b0;
            release dut.up;
        end
    end

    // One row on either side of every step, so that a crossing interpolates
    // to the time of the step itself
    initial begin
        wait (recording);
        forever begin
            @(ref_in, dut.up, dut.dn, i_p, i_n);
            stepping = 1'b1;
            write_row($realtime - STEP_GAP);
            #(STEP_GAP);
            show_levels();
            write_row($realtime);
            stepping = 1'b0;
        end
    end

    initial begin
        wait (recording);
        forever begin
            #(SAMPLE_STEP);
            if (!stepping)
                write_row($realtime);
        end
    end

endmodule
