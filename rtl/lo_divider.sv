`timescale 1ns / 1ps

// Divide-by-(32 + P) logic behind the TSPC 2/3 prescaler, clocked by its output fo.
// One synchronous down-counter of 16 + P[4:1] fo periods stands in for 2/3
// cells 2 to 5, and asks the prescaler for one divide-by-3 period per division
// when P[0] is set, so each div_out period holds 32 + P input cycles.
// The end of the count and the end of div_out's high half are decoded one fo
// period early into registered flags, so no comparison sits in front of the
// reload. mod1 and p0q lead the period they stretch by one fo period.
module lo_divider (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] p,
    output logic       mod1,
    output logic       p0q,
    output logic       div_out
);

    // Any count from 2 to 15 works. The stretched period then falls inside the
    // division, clear of the edge that updates p0q.
    localparam logic [4:0] STRETCH_AT = 5'd8;

    logic [1:0] reset_sync;
    logic       run;
    logic [4:0] count;
    logic       busy;
    logic       busy_load;
    logic       low_left;
    logic [4:0] reload;
    logic [4:0] half_mark;
    logic       at_half;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign run = reset_sync[1];
    assign reload = {1'b1, p[4:1]} - 5'd1;

    // fo periods per division, less one
    // busy and busy_load are both clear exactly when count is 0. Each feeds
    // back on itself so that synthesis keeps two copies to share the fanout.
    // low_left (count[2:0] != 0) is registered a period early, so the upper
    // bits see their borrow straight from a flop.
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            count    <= 5'd0;
            busy     <= 1'b0;
            low_left <= 1'b0;
        end else if (!busy) begin
            count    <= reload;
            busy     <= 1'b1;
            low_left <= (reload[2:0] != 3'd0);
        end else begin
            count[2:0] <= count[2:0] - 3'd1;
            if (!low_left)
                count[4:3] <= count[4:3] - 2'd1;
            busy     <= (count != 5'd1);
            low_left <= (count[2:0] != 3'd1);
        end
    end

    // program bits taken at the end of each division
    // half_mark is the count one above the one that ends div_out's high half.
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            half_mark <= 5'd1;
            p0q       <= 1'b0;
            busy_load <= 1'b0;
        end else if (!busy_load) begin
            half_mark <= {2'b01, p[4:2]} + 5'd1;
            p0q       <= p[0];
            busy_load <= 1'b1;
        end else begin
            busy_load <= (count != 5'd1);
        end
    end

    // count == half on the next edge. half_mark is never 0, so the flag
    // stays clear across the reload.
    always_ff @(posedge clk or negedge run) begin
        if (!run) at_half <= 1'b0;
        else      at_half <= (count == half_mark);
    end

    // swallow request and retimed output
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            mod1    <= 1'b0;
            div_out <= 1'b0;
        end else begin
            mod1 <= (count == STRETCH_AT);
            if (!busy)
                div_out <= 1'b1;
            else if (at_half)
                div_out <= 1'b0;
        end
    end

endmodule
