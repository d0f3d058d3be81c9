`timescale 1ns / 1ps

// d_cosim lists the ports in this order, each from its top bit down. The Icarus
// shim holds one 32-bit word a port, so the 39 outputs are split over three ports.
module seq_cosim (
    input  logic [3:0]  in,
    output logic [18:0] sar,
    output logic [15:0] levels,
    output logic [3:0]  loop
);

    logic               clk;
    logic               rst_n;
    logic               cmp;
    logic               v;
    logic               track;
    logic               half;
    logic               sen;
    logic        [7:0]  up;
    logic        [7:0]  dn;
    logic        [7:0]  lvlp;
    logic        [7:0]  lvln;
    logic               frst;
    logic               smp;
    logic               len;
    logic               vset;
    logic signed [15:0] code;
    logic signed [12:0] code13;
    logic signed [4:0]  coarse;
    logic signed [13:0] fine;
    logic               ovr;
    logic               valid;
    int                 frame;
    int                 file;
    int                 progress;
    int                 started;

    assign {clk, rst_n, cmp, v} = in;
    assign sar    = {track, half, sen, up, dn};
    assign levels = {lvlp, lvln};
    assign loop   = {frst, smp, len, vset};

    sequencer dut (.*);

    initial begin
        frame   = 0;
        started = 0;
        file    = $fopen("codes.txt", "w");
    end

    // the frame clock in progress.txt, so that a long run can be followed
    always @(posedge clk) begin
        if (rst_n && dut.count == 7'd127)
            started <= started + 1;
        progress = $fopen("progress.txt", "w");
        if (rst_n)
            $fdisplay(progress, "clock %0d of frame %0d", dut.count, started);
        else
            $fdisplay(progress, "reset");
        $fclose(progress);
    end

    always @(posedge clk) begin
        if (valid) begin
            $fdisplay(file, "%0d %0d %0d %0d %0d", frame, coarse, fine, code, ovr);
            $fflush(file);
            frame <= frame + 1;
        end
    end

endmodule
