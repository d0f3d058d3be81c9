`timescale 1ns / 1ps

module seq_word;

    // fine weight typed in from G = 6103.9341 counts a full scale and F0 = -0.0004,
    // so that the test does not follow a wrong package
    localparam longint GAIN   = 87955;
    localparam longint OFFSET = -33;
    localparam int     SHIFT  = 16;

    logic               clk = 1'b0;
    logic               rst_n = 1'b1;
    logic               cmp = 1'b0;
    logic               v = 1'b0;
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

    function automatic longint scaled(input int cascade);
        return (longint'(cascade) * GAIN - OFFSET + 2 ** (SHIFT - 1)) >>> SHIFT;
    endfunction

    // over-range from the fine part at both ends
    function automatic bit beyond(input int cascade, input int step);
        return (step == 8 && scaled(cascade) > 2047) || (step == -8 && scaled(cascade) < -2048);
    endfunction

    function automatic int expected(input int cascade, input int step);
        longint sum;
        sum = step * 4096 + scaled(cascade);
        if (sum > 32767)
            return 32767;
        if (sum < -32768)
            return -32768;
        return int'(sum);
    endfunction

    function automatic int rounded(input int word);
        int result;
        result = (word + 4) >>> 3;
        return result > 4095 ? 4095 : result;
    endfunction

    int checks = 0;
    int failures = 0;

    // static, because a force may only name static variables
    logic        [6:0]  forced_count;
    logic signed [13:0] forced_fine;
    logic signed [4:0]  forced_k;

    // the scaling runs in clocks 0 to 8 and the word is new in clock 9
    task automatic check(input int cascade, input int step);
        int word;
        forced_fine = 14'(cascade);
        forced_k    = 5'(step);
        for (int clock = 0; clock <= 8; clock++) begin
            forced_count = 7'(clock);
            #250 clk = 1'b1;
            #250 clk = 1'b0;
        end
        word = expected(cascade, step);
        checks++;
        if (code != word || code13 != rounded(word) || fine != cascade || coarse != step
            || ovr != beyond(cascade, step) || !valid) begin
            failures++;
            if (failures <= 10)
                $display("fail fine %0d k %0d: code %0d code13 %0d ovr %0d, expected %0d %0d %0d",
                         cascade, step, code, code13, ovr, word, rounded(word),
                         beyond(cascade, step));
        end
    endtask

    // every 14-bit cascade sum with every k
    initial begin
        #50 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        force dut.count     = forced_count;
        force dut.second    = forced_fine;
        force dut.frame_k   = forced_k;
        force dut.converted = 1'b1;

        for (int step = -8; step <= 8; step++)
            for (int cascade = -8192; cascade <= 8191; cascade++)
                check(cascade, step);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
