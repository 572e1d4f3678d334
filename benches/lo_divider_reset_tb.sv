`timescale 1ns / 1ps

// Reset test of the divider logic: unknown inputs at power-up, then reset
module lo_divider_reset_tb;

    localparam real HALF_PERIOD = 2.0;
    localparam int  SHOWN = 20;
    localparam int  DIVISIONS = 6;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic [4:0] p = 5'bx;
    logic       running = 1'b0;
    logic       sampling = 1'b0;
    wire        mod1;
    wire        p0q;
    wire        div_out;

    logic [4:0] p_sequence [7] = '{5'd0, 5'd1, 5'd17, 5'd30, 5'd5, 5'd16, 5'd31};

    int unknown_outputs = 0;
    int samples = 0;
    int rises = 0;
    logic [2:0] seen_high = 3'b000;
    logic [2:0] seen_low = 3'b000;

    lo_divider dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .p       (p),
        .mod1    (mod1),
        .p0q     (p0q),
        .div_out (div_out)
    );

    always #(HALF_PERIOD) if (running) clk = ~clk;

    always @(posedge div_out) rises++;

    // output samples, half way between clock edges
    task automatic sample;
        logic [2:0] outputs;
        outputs = {mod1, p0q, div_out};
        samples++;
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= SHOWN)
                    $display("fail at %0d ns: %0s is %b", $time,
                             bit_index == 2 ? "mod1" : bit_index == 1 ? "p0q" : "div_out",
                             outputs[bit_index]);
            end
            if (outputs[bit_index] === 1'b1) seen_high[bit_index] = 1'b1;
            if (outputs[bit_index] === 1'b0) seen_low[bit_index] = 1'b1;
        end
    endtask

    initial begin
        #(HALF_PERIOD / 2);
        forever begin
            if (sampling) sample();
            #(HALF_PERIOD);
        end
    end

    task automatic run_divisions(int count);
        int stop;
        stop = rises + count;
        while (rises < stop) @(negedge clk);
    endtask

    initial begin
        // power-up: clock, program bits and reset all unknown
        #(20 * HALF_PERIOD);

        rst_n = 1'b0;
        #(HALF_PERIOD / 4);
        sampling = 1'b1;
        #(20 * HALF_PERIOD);

        // program bits and clock come up while reset is held
        p = 5'd31;
        #(4 * HALF_PERIOD);
        clk = 1'b0;
        running = 1'b1;
        #(20 * HALF_PERIOD + HALF_PERIOD / 2);
        rst_n = 1'b1;

        // odd and even P, so that p0q toggles and mod1 pulses with and
        // without a stretch
        run_divisions(DIVISIONS);
        foreach (p_sequence[index]) begin
            #(HALF_PERIOD / 2);
            p = p_sequence[index];
            run_divisions(DIVISIONS);
        end

        // a second reset in mid-count, with the program bits held
        #(7 * HALF_PERIOD);
        rst_n = 1'b0;
        #(10 * HALF_PERIOD);
        rst_n = 1'b1;
        run_divisions(DIVISIONS);

        report();
    end

    // An output stuck at X can stop the divisions, so the time-out reports
    // the count too. A clean count from a run that never moved every output
    // proves nothing, so we stop with an error instead.
    initial begin
        #(200_000);
        $display("fail at %0d ns: time-out after %0d divisions", $time, rises);
        report();
    end

    task automatic report;
        if (unknown_outputs == 0 && (seen_high !== 3'b111 || seen_low !== 3'b111 || rises < 8 * DIVISIONS))
            $fatal(1, "outputs were not exercised: high %b, low %b, %0d divisions",
                   seen_high, seen_low, rises);
        $display("samples taken: %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

endmodule
