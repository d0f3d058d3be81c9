`timescale 1ns / 1ps

module seq_reset;

    localparam int  FRAMES = 4;
    localparam real VIN    = 0.2134;

    // k and code of VIN, with the bench's tolerance of 8 LSB16
    localparam int STEP_K    = 3;
    localparam int CODE      = 13985;
    localparam int TOLERANCE = 8;

    logic               clk = 1'b0;
    logic               rst_n = 1'b1;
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

    sequencer dut (.*);

    logic [97:0] outputs;
    assign outputs = {track, half, sen, up, dn, lvlp, lvln, frst, smp, len, vset,
                      code, code13, coarse, fine, ovr, valid};

    // defined but busy inputs first, then the stand-in with a fixed input
    logic [15:0] lfsr = 16'hace1;
    logic        random_cmp = 1'b0;
    logic        random_v = 1'b0;
    logic        model_cmp;
    logic        model_v;
    logic        from_model = 1'b0;

    always @(posedge clk) begin
        lfsr       <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        random_cmp <= #20 lfsr[0];
        random_v   <= #20 lfsr[7];
    end

    analog_standin analog (
        .vin    (VIN),
        .offset (0.0),
        .clk    (clk),
        .track  (track),
        .half   (half),
        .sen    (sen),
        .up     (up),
        .dn     (dn),
        .lvlp   (lvlp),
        .lvln   (lvln),
        .frst   (frst),
        .smp    (smp),
        .len    (len),
        .vset   (vset),
        .cmp    (model_cmp),
        .v      (model_v)
    );

    assign cmp = from_model ? model_cmp : random_cmp;
    assign v   = from_model ? model_v : random_v;

    int unknown = 0;
    int samples = 0;
    int wrong = 0;

    task automatic sample();
        samples++;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown++;
    endtask

    // clocks since reset was released, which happens in clock 0
    int position = 0;

    task automatic cycle();
        position++;
        #240 clk = 1'b1;
        #10 sample();
        #240 clk = 1'b0;
        #10 sample();
    endtask

    // after a reset in clock `cut`, one frame and the next nine clocks: exactly one
    // valid, in clock 9, with the result of VIN
    task automatic reset_within(input int cut);
        int results;
        while (position % 128 != cut)
            cycle();
        #100 rst_n = 1'b0;
        #10 sample();
        #140 clk = 1'b1;
        #10 sample();
        #240 clk = 1'b0;
        #10 sample();
        repeat (2) cycle();
        rst_n = 1'b1;
        position = 0;

        results = 0;
        for (int clock = 0; clock < 128 + 10; clock++) begin
            if (valid) begin
                results++;
                if (clock != 128 + 9 || coarse != STEP_K || ovr
                    || code < CODE - TOLERANCE || code > CODE + TOLERANCE) begin
                    wrong++;
                    $display("fail after a reset in clock %0d: valid in clock %0d, k %0d code %0d ovr %0d",
                             cut, clock, coarse, code, ovr);
                end
            end
            cycle();
        end
        if (results != 1) begin
            wrong++;
            $display("fail after a reset in clock %0d: %0d results", cut, results);
        end
    endtask

    initial begin
        // flops start unknown, so the reset must act without a clock
        #100 rst_n = 1'b0;
        #10 sample();

        repeat (4) begin
            #240 clk = 1'b1;
            #10 sample();
            #240 clk = 1'b0;
            #10 sample();
        end
        rst_n = 1'b1;
        position = 0;

        repeat (FRAMES * 128) cycle();

        // resets inside a frame: during the search and the scaling, in the clock that
        // registers the result, while the levels load, and in the modulator
        from_model = 1'b1;
        reset_within(4);
        reset_within(8);
        reset_within(11);
        reset_within(60);
        reset_within(127);

        $display("samples = %0d", samples);
        $display("wrong_results = %0d", wrong);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
