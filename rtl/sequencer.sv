module sequencer
    import fine_weight_pkg::*;
(
    input  logic               clk,
    input  logic               rst_n,
    input  logic               cmp,
    input  logic               v,
    output logic               track,
    output logic               half,
    output logic               sen,
    output logic        [7:0]  up,
    output logic        [7:0]  dn,
    output logic        [7:0]  lvlp,
    output logic        [7:0]  lvln,
    output logic               frst,
    output logic               smp,
    output logic               len,
    output logic               vset,
    output logic signed [15:0] code,
    output logic signed [12:0] code13,
    output logic signed [4:0]  coarse,
    output logic signed [13:0] fine,
    output logic               ovr,
    output logic               valid
);

    localparam logic [7:0] LEVEL_REST = 8'h55;

    logic        [6:0]  count;
    logic        [6:0]  next;
    logic signed [4:0]  k;
    // the search's flag of nine decisions above goes unused: over-range comes from
    // the fine part at both ends, so that the SAR comparator's offset forces no code
    /* verilator lint_off UNUSEDSIGNAL */
    logic               k_ovr;
    /* verilator lint_on UNUSEDSIGNAL */
    logic               v_bit;
    logic signed [7:0]  first;
    logic signed [7:0]  first_next;
    logic signed [13:0] second;
    logic signed [4:0]  frame_k;
    logic               converted;

    assign next = count + 7'd1;
    assign vset = frst;

    // frame counter and controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            track <= 1'b1;
            half  <= 1'b0;
            frst  <= 1'b1;
            smp   <= 1'b0;
        end else begin
            count <= next;
            track <= !(next >= 7'd2 && next <= 7'd10);
            half  <= next >= 7'd2 && next <= 7'd10;
            frst  <= next < 7'd16;
            smp   <= next >= 7'd16;
        end
    end

    // coarse search
    sar_search search (
        .clk   (clk),
        .rst_n (rst_n),
        .start (count == 7'd1),
        .clear (count == 7'd10),
        .cmp   (cmp),
        .sen   (sen),
        .up    (up),
        .dn    (dn),
        .k     (k),
        .ovr   (k_ovr)
    );

    // C11 levels, halves 0 to 7 of each side
    function automatic logic [15:0] levels(input logic signed [4:0] step);
        logic [7:0] p;
        logic [7:0] n;
        logic [4:0]  size;
        p    = LEVEL_REST;
        n    = LEVEL_REST;
        size = step < 0 ? -step : step;
        for (int i = 1; i <= 8; i++) begin
            if (i <= size) begin
                if (step > 0 && i % 2 == 1) p[i]     = 1'b1;
                if (step > 0 && i % 2 == 0) n[i - 2] = 1'b0;
                if (step < 0 && i % 2 == 1) p[i - 1] = 1'b0;
                if (step < 0 && i % 2 == 0) n[i - 1] = 1'b1;
            end
        end
        return {p, n};
    endfunction

    // k is final once the last decision is read at the start of clock 11
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            {lvlp, lvln} <= {LEVEL_REST, LEVEL_REST};
        else if (count == 7'd11)
            {lvlp, lvln} <= levels(k);
    end

    // loop comparator enable and bit capture on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            len   <= 1'b0;
            v_bit <= 1'b1;
        end else begin
            len   <= count >= 7'd16 && count <= 7'd126;
            v_bit <= v;
        end
    end

    // cascade of integrators
    assign first_next = first + (v_bit ? 8'sd1 : -8'sd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first  <= '0;
            second <= '0;
        end else if (count == 7'd15) begin
            first  <= '0;
            second <= '0;
        end else if (count >= 7'd16) begin
            first  <= first_next;
            second <= second + 14'(first_next);
        end
    end

    // fine gain as radix-4 digits of -2 to 2, least significant first, taken in
    // pairs from its canonical signed digits so that no pair holds two
    localparam int DIGITS = 9;

    function automatic logic [47:0] gain_digits(input bit remainder);
        int          rest;
        int          signed_digit;
        int          value;
        logic [47:0] digits;
        rest   = FINE_GAIN;
        digits = '0;
        for (int i = 0; i < DIGITS; i++) begin
            value = 0;
            for (int j = 0; j < 2; j++) begin
                signed_digit = 0;
                if (rest % 2 != 0)
                    signed_digit = rest % 4 == 3 ? -1 : 1;
                rest  = (rest - signed_digit) / 2;
                value += signed_digit * (j + 1);
            end
            digits[3 * i +: 3] = 3'(value);
        end
        return remainder ? 48'(rest) : digits;
    endfunction

    localparam logic [47:0] GAIN_DIGITS = gain_digits(1'b0);

    if (gain_digits(1'b1) != 48'd0 || FINE_GAIN <= 0 || FINE_SHIFT != 2 * (DIGITS - 1))
    begin : gain_check
        $error("FINE_GAIN must fit nine radix-4 digits and FINE_SHIFT be 16");
    end

    // output scaling, one digit a clock in clocks 0 to 8
    localparam logic signed [16:0] ROUNDING = 17'((1 << (FINE_SHIFT - 1)) - FINE_OFFSET);

    logic               scaling;
    logic signed [2:0]  digit;
    logic signed [16:0] multiple;
    logic signed [16:0] sum;
    logic signed [14:0] partial;
    logic signed [17:0] word;
    logic               above;
    logic               below;

    // the scaling runs in clocks 0 to 8 only; after it the digit is zero and
    // partial is cleared, so that no adder switches with the signal while the
    // modulator integrates
    assign scaling  = count <= 7'd8;
    assign digit    = scaling ? GAIN_DIGITS[3 * count[3:0] +: 3] : '0;
    assign multiple = digit[0] ? 17'(second) : digit[1] ? 17'(second) <<< 1 : '0;
    assign sum      = (count == 7'd0 ? ROUNDING : 17'(partial)) + (multiple ^ {17{digit[2]}})
                      + 17'(digit[2]);

    // Each sum is shifted down by one digit before the next is added, so the bits
    // that are already final leave the adder, and the sum of clock 8 is exactly
    // (fine * FINE_GAIN - FINE_OFFSET + 2^15) >> 16. Clock 0 starts from the
    // rounding constant, so partial may rest at zero from clock 9 on.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            partial <= '0;
        else
            partial <= scaling ? 15'(sum >>> 2) : '0;
    end

    // k of the frame, held for the scaling in the next
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            frame_k <= '0;
        else if (count == 7'd11)
            frame_k <= k;
    end

    // word, and over-range where k = 8 leaves a fine part above half a step or
    // k = -8 one below minus half a step
    assign word  = (18'(frame_k) <<< 12) + 18'(sum);
    assign above = frame_k == 5'sd8 && sum > 17'sd2047;
    assign below = frame_k == -5'sd8 && sum < -17'sd2048;

    // results of the frame before, new in clock 9
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code      <= '0;
            coarse    <= '0;
            fine      <= '0;
            ovr       <= 1'b0;
            valid     <= 1'b0;
            converted <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (count == 7'd127)
                converted <= 1'b1;

            if (count == 7'd8 && converted) begin
                if (above || word > 18'sd32767)
                    code <= 16'sh7fff;
                else if (below || word < -18'sd32768)
                    code <= 16'sh8000;
                else
                    code <= 16'(word);
                coarse <= frame_k;
                fine   <= second;
                ovr    <= above || below;
                valid  <= 1'b1;
            end
        end
    end

    // 13-bit result, rounded half up and saturated at the top
    assign code13 = code[15:3] == 13'h0fff && code[2] ? 13'sh0fff : code[15:3] + 13'(code[2]);

endmodule
