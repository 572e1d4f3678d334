`timescale 1ns / 1ps

// Divide-by-(32 + P) logic behind the TSPC 2/3 prescaler, clocked by its output fo.
// One synchronous down-counter of 16 + P[4:1] fo periods stands in for 2/3
// cells 2 to 5, and asks the prescaler for one divide-by-3 period per division
// when P[0] is set, so each div_out period holds 32 + P input cycles.
// mod1 and p0q are registered one fo period ahead of the period they stretch,
// which gives the prescaler two input cycles to see them.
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
    logic [4:0] half;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign run = reset_sync[1];

    // fo periods per division, less one, and the programmed P[0]
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            count <= 5'd0;
            half  <= 5'd0;
            p0q   <= 1'b0;
        end else if (count == 5'd0) begin
            count <= {1'b1, p[4:1]} - 5'd1;
            half  <= {2'b01, p[4:2]};
            p0q   <= p[0];
        end else begin
            count <= count - 5'd1;
        end
    end

    // swallow request and retimed output
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            mod1    <= 1'b0;
            div_out <= 1'b0;
        end else begin
            mod1 <= (count == STRETCH_AT);
            if (count == 5'd0)
                div_out <= 1'b1;
            else if (count == half)
                div_out <= 1'b0;
        end
    end

endmodule
