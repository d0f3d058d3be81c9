`timescale 1ns / 1ps

// in  = {cmp, clk, rst_n}, bit 2 first in the d_cosim instance
// out = {track, half, sen, up[7:0], dn[7:0], done, index[4:0]}, track (bit 24) first
module sar_ramp_top (
    input  logic [2:0]  in,
    output logic [24:0] out
);

    localparam int TRACK_CLOCKS = 4;
    localparam int CONVERSIONS  = 32;

    logic       cmp;
    logic       clk;
    logic       rst_n;
    logic       track;
    logic       sen;
    logic [7:0] up;
    logic [7:0] dn;
    logic signed [4:0] k;
    logic       ovr;
    logic [2:0] tracked;
    logic       searching;
    logic [5:0] index;
    logic       done;
    logic       start;
    logic       clear;
    int         file;

    assign {cmp, clk, rst_n} = in;
    assign done  = index == 6'(CONVERSIONS);
    assign out   = {track, !track, sen, up, dn, done, index[4:0]};

    // conversions back to back: the array tracks for four clocks, the search runs
    // until it stops, and the next edge clears the array and steps the input
    assign start = track && !done && tracked == 3'(TRACK_CLOCKS - 1);
    assign clear = searching && !sen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tracked   <= '0;
            track     <= 1'b1;
            searching <= 1'b0;
            index     <= '0;
        end else if (start) begin
            track     <= 1'b0;
            searching <= 1'b1;
            tracked   <= '0;
        end else if (clear) begin
            track     <= 1'b1;
            searching <= 1'b0;
            index     <= index + 6'd1;
        end else if (track && !done) begin
            tracked   <= tracked + 3'd1;
        end
    end

    sar_search search (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .clear (clear),
        .cmp   (cmp),
        .sen   (sen),
        .up    (up),
        .dn    (dn),
        .k     (k),
        .ovr   (ovr)
    );

    initial file = $fopen("sar_ramp_k.txt", "w");

    always @(posedge clk) begin
        if (rst_n && clear) begin
            $fdisplay(file, "%0d %0d %0d", index, k, ovr);
            $fflush(file);
        end
    end

endmodule
