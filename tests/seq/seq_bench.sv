`timescale 1ns / 1ps

module seq_bench;

    localparam real VREF = 1.0;
    localparam real STEP = VREF / 16.0;

    // The ideal loop decodes up to 7.83 LSB16 wrong for a fine input within 0.8 of
    // full scale (u = 0.7647), and the ideal code adds half a count of rounding.
    localparam int TOLERANCE = 8;

    // fine weight as the generator printed it, typed in so that a wrong package shows
    localparam real GAIN = 6103.9341;
    localparam real ZERO = -0.0004;

    // rounding plus the error of the 17-bit fixed-point gain
    localparam real WORD_TOLERANCE = 0.6;

    localparam int RESET_CLOCK = 60;
    localparam int MESSAGES    = 30;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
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

    real  vin = 0.0;
    real  offset = 0.0;
    logic model_cmp;
    logic unknown_decision;

    sequencer dut (.*);

    // the real-number model with ideal blocks, whose loop is the one the generator decodes
    real inp;
    real inn;
    assign inp = 0.5 + vin / 2.0;
    assign inn = 0.5 - vin / 2.0;

    rakezoom_model analog (
        .inp   (inp),
        .inn   (inn),
        .clk   (clk),
        .track (track),
        .half  (half),
        .sen   (sen),
        .up    (up),
        .dn    (dn),
        .lvlp  (lvlp),
        .lvln  (lvln),
        .frst  (frst),
        .smp   (smp),
        .len   (len),
        .vset  (vset),
        .cmp   (model_cmp),
        .v     (v)
    );

    assign cmp = unknown_decision ? 1'bx : model_cmp;

    always #250 clk = !clk;

    // cases: input, comparator offset, a decision read as unknown and the k it leaves
    real inputs[$];
    real offsets[$];
    int  unknown_at[$];
    int  unknown_k[$];

    task automatic add(input real value, input real shift = 0.0, input int decision = 0,
                       input int step = 0);
        inputs.push_back(value);
        offsets.push_back(shift);
        unknown_at.push_back(decision);
        unknown_k.push_back(step);
    endtask

    int reset_case;

    initial begin
        // every coarse interval with both signs of residue
        for (int j = -8; j <= 8; j++) begin
            add(j * STEP - 0.020);
            add(j * STEP + 0.020);
        end

        // every coarse transition
        for (int j = 0; j <= 8; j++) begin
            add((j + 0.5) * STEP - 0.001);
            add((j + 0.5) * STEP + 0.001);
            add(-(j + 0.5) * STEP - 0.001);
            add(-(j + 0.5) * STEP + 0.001);
        end

        // DC inputs of the specification, and the frame that is cut by reset
        add(0.0);
        reset_case = inputs.size();
        add(0.0213);
        add(-0.3871);
        add(0.4466);

        // full-scale ends and beyond, and the negative over-range
        add(0.4999);
        add(-0.4999);
        add(0.5);
        add(-0.5);
        add(0.6);
        add(-0.6);
        add(0.7);
        add(-0.7);
        add(-0.52);
        add(-0.535);
        add(-0.62);
        add(0.52);
        add(0.535);
        add(0.62);

        // the top end with the array offset: no code forced from the SAR comparator
        add(0.47, -0.075);
        add(0.55, 0.075);

        // residues of the 100 mV budget, the array offset by 75 mV
        for (int j = -6; j <= 6; j += 3) begin
            add(j * STEP + 0.1, 0.075);
            add(j * STEP - 0.1, -0.075);
        end
        add(0.0625 + 0.0956, 0.075);
        add(-0.0625 - 0.0956, -0.075);
        add(4 * STEP + 0.075, 0.05);
        add(-4 * STEP - 0.075, -0.05);

        // unknown decisions, each near its own threshold
        add(0.032, 0.0, 1, 0);
        add(0.157, 0.0, 3, 2);
        add(-0.157, 0.0, 4, -2);
        add(0.53, 0.0, 9, 8);
        add(-0.47, 0.0, 9, -7);
    end

    function automatic int ones(input logic [15:0] bits);
        int total = 0;
        for (int i = 0; i < 16; i++)
            total += bits[i];
        return total;
    endfunction

    function automatic int clip(input real value, input int low, input int high);
        if (value > high)
            return high;
        if (value < low)
            return low;
        return $rtoi($floor(value + 0.5));
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    int checks = 0;
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= MESSAGES)
            $display("fail %s at %0t ns", what, $time / 1000);
    endtask

    // frames, counted by the bench from the release of reset
    int clock = 0;
    int current = -1;
    int next_case = 0;
    int waiting[$];
    int waiting_second[$];
    int waiting_bits[$];
    int results[$];

    // decision d is read at the end of clock d + 1
    int unknown_clock = -1;

    task automatic start_frame();
        if (next_case < inputs.size()) begin
            current = next_case;
            next_case++;
            vin    = inputs[current];
            offset = offsets[current];
            // the offset is input-referred, and the model's sits on vx, behind the
            // units' share of the top plate's capacitance
            analog.sar_cmp_offset = offset * analog.c_units / analog.c_vx;
            unknown_clock = unknown_at[current] != 0 ? unknown_at[current] + 1 : -1;
        end else begin
            current = -1;
            unknown_clock = -1;
        end
    endtask

    assign unknown_decision = clock == unknown_clock;

    // cascade of the bits as the loop gave them
    int first_sum = 0;
    int second_sum = 0;
    int bits = 0;

    always @(negedge clk) begin
        if (frst) begin
            first_sum  = 0;
            second_sum = 0;
            bits       = 0;
        end else begin
            first_sum += v ? 1 : -1;
            second_sum += first_sum;
            bits++;
        end
    end

    // a decision is never unknown, except where a case makes it so
    int unknown_seen = 0;
    int unknown_expected = 0;

    always @(posedge clk)
        if (sen)
            assert (!$isunknown(cmp)) else unknown_seen++;

    // controls against the frame table, at every rising edge after reset
    logic [84:0] outputs;
    assign outputs = {track, half, sen, up, dn, lvlp, lvln, frst, smp, len, vset,
                      code, coarse, fine, ovr, valid};

    always @(posedge clk) begin
        if (rst_n) begin
            if ($isunknown(outputs) || $isunknown(code13))
                fail($sformatf("unknown output in clock %0d", clock));
            if (track != !(clock >= 2 && clock <= 10) || half != (clock >= 2 && clock <= 10)
                || frst != clock < 16 || smp != clock >= 16 || vset != frst
                || (sen && !(clock >= 2 && clock <= 10)))
                fail($sformatf("control timing in clock %0d", clock));
            if ((up & dn) != 0 || (track && (up != 0 || dn != 0)))
                fail($sformatf("array control in clock %0d", clock));
            if (len && (vset || frst))
                fail($sformatf("loop comparator clocked in reset, clock %0d", clock));
            // len is set on the falling edge inside clocks 16 to 126, so the loop
            // comparator decides in p1 of clocks 17 to 127 (doc/sequencer.rst, frame table)
            if (len != (clock >= 16 && clock <= 126))
                fail($sformatf("len window in clock %0d", clock));
            if (!frst && (ones({8'h55, lvlp}) + ones({8'h55, lvln}) < 15
                          || ones({8'h55, lvlp}) + ones({8'h55, lvln}) > 17))
                fail($sformatf("level common mode in clock %0d", clock));
        end
    end

    // the output scaling works in clocks 0 to 8 and then rests, so that no adder
    // switches with the signal while the modulator integrates: the digit is zero
    // from clock 9 and the partial sum, cleared at its end, zero from clock 10
    always @(posedge clk) begin
        if (rst_n) begin
            if (clock >= 9 && (dut.digit != 0 || dut.multiple != 0))
                fail($sformatf("scaling adder fed in clock %0d", clock));
            if (clock >= 10 && dut.partial != 0)
                fail($sformatf("partial switched in clock %0d", clock));
        end
    end

    task automatic check(input bit pass, input string what, input int index);
        checks++;
        if (!pass)
            fail($sformatf("%s, case %0d at %0.4f V offset %0.4f V: code %0d code13 %0d k %0d fine %0d ovr %0d",
                           what, index, inputs[index], offsets[index], code, code13, coarse, fine, ovr));
    endtask

    task automatic check_result(input int index, input int reference, input int count);
        real input_volts;
        real residue;
        real word;
        int  expected_k;
        bit  expected_ovr;
        int  expected_code;
        int  expected_code13;
        int  rounded;

        input_volts = inputs[index];
        expected_k = unknown_at[index] != 0 ? unknown_k[index]
                     : clip((input_volts - offsets[index]) / STEP, -8, 8);
        residue = input_volts - expected_k * STEP;
        // over-range from the real residue at both ends, whatever the SAR's offset
        expected_ovr = (expected_k == 8 && residue > STEP / 2.0)
                       || (expected_k == -8 && residue < -STEP / 2.0);
        expected_code = expected_ovr ? (input_volts > 0.0 ? 32767 : -32768)
                        : clip(input_volts / VREF * 65536.0, -32768, 32767);
        expected_code13 = expected_ovr ? (input_volts > 0.0 ? 4095 : -4096)
                          : clip(input_volts / VREF * 8192.0, -4096, 4095);

        check(coarse == expected_k, "k", index);
        check(ovr == expected_ovr, "ovr", index);
        check(code >= expected_code - TOLERANCE && code <= expected_code + TOLERANCE, "code", index);
        check(code13 >= expected_code13 - 1 && code13 <= expected_code13 + 1, "code13", index);
        check(fine == reference && count == 112, "cascade", index);

        // the word from k and the cascade, in real arithmetic
        word = coarse * 4096.0 + (fine - ZERO) * 8192.0 / GAIN;
        if (ovr)
            check(code == (coarse > 0 ? 32767 : -32768), "word", index);
        else if (word > 32767.0 || word < -32768.0)
            check(code == clip(word, -32768, 32767), "word", index);
        else
            check(magnitude(code - word) <= WORD_TOLERANCE, "word", index);

        rounded = (code + 4) >>> 3;
        check(code13 == (rounded > 4095 ? 4095 : rounded), "code13 rounding", index);

        results[index]++;
    endtask

    // each result is due in clock 9 of the frame after its own, and nowhere else
    always @(posedge clk) begin
        if (rst_n) begin
            if (valid && clock == 9 && waiting.size() > 0) begin
                if (waiting[0] >= 0)
                    check_result(waiting[0], waiting_second[0], waiting_bits[0]);
                void'(waiting.pop_front());
                void'(waiting_second.pop_front());
                void'(waiting_bits.pop_front());
            end else if (valid) begin
                fail($sformatf("valid with no result due, clock %0d", clock));
            end else if (clock == 9 && waiting.size() > 0) begin
                fail($sformatf("valid missing, case %0d", waiting[0]));
                void'(waiting.pop_front());
                void'(waiting_second.pop_front());
                void'(waiting_bits.pop_front());
            end

            // a frame with no case still gives a result, due but not checked
            if (clock == 127) begin
                waiting.push_back(current);
                waiting_second.push_back(second_sum);
                waiting_bits.push_back(bits);
                if (current >= 0 && unknown_at[current] != 0)
                    unknown_expected++;
                start_frame();
                clock <= 0;
            end else begin
                clock <= clock + 1;
            end
        end
    end

    initial begin
        for (int i = 0; i < inputs.size(); i++)
            results.push_back(0);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        start_frame();

        // reset in the middle of a frame, whose input is then converted again
        wait (current == reset_case && clock == RESET_CLOCK);
        @(negedge clk);
        rst_n = 1'b0;
        next_case = current;
        current = -1;
        unknown_clock = -1;
        clock = 0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        start_frame();

        for (int frame = 0; frame < inputs.size() + 4 && next_case < inputs.size(); frame++)
            repeat (128) @(posedge clk);

        // the last case, and the frame after it
        repeat (2 * 128 + 10) @(posedge clk);

        for (int i = 0; i < inputs.size(); i++)
            if (results[i] != 1)
                fail($sformatf("case %0d at %0.4f V gave %0d results", i, inputs[i], results[i]));
        if (unknown_seen != unknown_expected)
            fail($sformatf("%0d unknown decisions seen, %0d made", unknown_seen, unknown_expected));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
