`timescale 1ns / 1ps

// Self-checking bench of the divider logic behind a behavioural 2/3 prescaler
module lo_divider_tb;

    localparam real HALF_PERIOD = 1.0;
    localparam int  SHOWN = 20;
    localparam int  MIN_DIVISIONS = 2500;

    logic       vco = 1'b0;
    logic       fo = 1'b0;
    logic       rst_n = 1'bx;
    logic [4:0] p = 5'd0;
    logic       mod1;
    logic       p0q;
    logic       div_out;

    int failures = 0;
    int seed = 20240611;

    lo_divider dut (
        .clk     (fo),
        .rst_n   (rst_n),
        .p       (p),
        .mod1    (mod1),
        .p0q     (p0q),
        .div_out (div_out)
    );

    always #(HALF_PERIOD) vco = ~vco;

    function automatic void fail(string text);
        failures++;
        if (failures <= SHOWN)
            $display("fail at %0d ns: %s", $time, text);
    endfunction

    function automatic int pick(int low, int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // prescaler
    // fo rises on the input edge that samples mod1 and p0q, as in lo_presc,
    // so a request registered on one fo edge stretches the period that
    // starts on the next one to three input cycles.
    int fo_left = 0;
    int fo_edges = 0;

    always @(posedge vco) begin
        if (fo_left <= 1) begin
            fo_left = (mod1 === 1'b1 && p0q === 1'b1) ? 3 : 2;
            fo_edges++;
            fo = 1'b1;
        end else begin
            fo_left--;
            if (fo_left == 1)
                fo = 1'b0;
        end
    end

    // reference and checks
    // Everything is sampled on the falling input edge, half a cycle after the
    // edge that moved the outputs. The stimulus drives p and rst_n with
    // nonblocking writes on the same edge, so the checker still sees the
    // values that the logic saw on the rising edge before.
    int   expected = 0;
    int   taken = 0;
    int   cycles = 0;
    int   high = 0;
    int   divisions = 0;
    int   fo_at_release = 0;
    logic div_last = 1'b0;
    logic armed = 1'b0;
    logic late = 1'b0;
    event checked;

    always @(negedge vco) begin
        if (rst_n === 1'b0) begin
            armed = 1'b1;
            expected = 0;
            fo_at_release = fo_edges;
            if ({mod1, p0q, div_out} !== 3'b000)
                fail($sformatf("mod1 p0q div_out read %b %b %b in reset", mod1, p0q, div_out));
        end else if (armed) begin
            cycles++;
            if ((^{mod1, p0q, div_out}) === 1'bx)
                fail($sformatf("unknown output, mod1 p0q div_out %b %b %b", mod1, p0q, div_out));

            if (div_out === 1'b1 && div_last === 1'b0) begin
                if (expected == 0) begin
                    if (fo_edges - fo_at_release != 3)
                        fail($sformatf("first division after release began on fo edge %0d, not 3",
                                       fo_edges - fo_at_release));
                end else begin
                    divisions++;
                    if (cycles != expected)
                        fail($sformatf("P %0d gave %0d input cycles, expected %0d", taken, cycles, expected));
                    if (high * 5 < cycles * 2 || high * 5 > cycles * 3)
                        fail($sformatf("P %0d: div_out high for %0d of %0d input cycles", taken, high, cycles));
                end
                taken = p;
                expected = 32 + p;
                cycles = 0;
                high = 0;
                late = 1'b0;
            end else if (expected != 0 && cycles > expected + 3 && !late) begin
                late = 1'b1;
                fail($sformatf("P %0d: no division end after %0d input cycles", taken, cycles));
            end

            if (div_out === 1'b1)
                high++;
        end
        div_last = div_out;
        -> checked;
    end

    // stimulus helpers
    task automatic wait_cycles(int count);
        repeat (count) @(checked);
    endtask

    task automatic wait_divisions(int count);
        int stop;
        stop = divisions + count;
        while (divisions < stop) @(checked);
    endtask

    // wait until the next rising input edge is `left` edges from the end of
    // the division in progress
    task automatic wait_left(int left);
        do @(checked); while (expected == 0 || expected - cycles != left);
    endtask

    task automatic reset_for(int count);
        rst_n <= 1'b0;
        wait_cycles(count);
        rst_n <= 1'b1;
    endtask

    initial begin
        int a;
        int b;
        int where;

        // power-up reset
        rst_n <= 1'b0;
        wait_cycles(20);
        rst_n <= 1'b1;
        wait_divisions(2);

        // every P over several divisions, changed mid-division
        for (int value = 0; value < 32; value++) begin
            wait_left(pick(2, expected - 1));
            p <= value[4:0];
            wait_divisions(5);
        end

        // every change of P, placed just before the end of a division, just
        // after its start, or anywhere in it
        for (int pair = 0; pair < 32 * 32; pair++) begin
            a = pair / 32;
            b = pair % 32;
            wait_left(1);
            p <= a[4:0];
            where = pick(0, 2);
            if (where == 0)
                wait_left(1);
            else if (where == 1)
                wait_left(32 + a);
            else
                wait_left(pick(2, 31 + a));
            p <= b[4:0];
            wait_divisions(2);
        end

        // reset mid-count, from one input cycle up, then count again
        for (int trial = 0; trial < 24; trial++) begin
            p <= 5'(pick(0, 31));
            wait_cycles(pick(1, 90));
            reset_for(trial < 4 ? 1 + trial : pick(1, 40));
            wait_divisions(3);
        end

        // changes at random points, random P
        for (int change = 0; change < 200; change++) begin
            wait_cycles(pick(1, 120));
            p <= 5'(pick(0, 31));
        end
        wait_divisions(3);

        if (divisions < MIN_DIVISIONS)
            fail($sformatf("only %0d divisions were checked", divisions));
        report();
    end

    // a divider that stops must not hang the bench
    initial begin
        #(2_000_000);
        fail("time-out");
        report();
    end

    task automatic report;
        if (failures > SHOWN)
            $display("%0d more failures not shown", failures - SHOWN);
        $display("divisions checked: %0d", divisions);
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule
