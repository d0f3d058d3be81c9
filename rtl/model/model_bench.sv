`timescale 1ns / 1ps

module model_bench;

    localparam real PI = 3.141592653589793;
    localparam real HALF_PERIOD = 250.0;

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
    // the bench records code, from which code13 follows
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [12:0] code13;
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [4:0]  coarse;
    logic signed [13:0] fine;
    logic               ovr;
    logic               valid;

    real inp;
    real inn;

    sequencer dut (.*);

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
        .cmp   (cmp),
        .v     (v)
    );

    always #(HALF_PERIOD) clk = !clk;

    // input: dc, a staircase ramp of one value a frame, or a sine
    string shape;
    string codes_path;
    int    frames;
    real   common;
    real   start_mv;
    real   stop_mv;
    real   amplitude_mv;
    real   frequency_hz;
    real   vin;
    real   ended_vin;
    int    applied;

    function automatic real staircase(input int frame);
        if (shape == "dc" || frames == 1)
            return start_mv * 1e-3;
        return (start_mv + (stop_mv - start_mv) * frame / (frames - 1)) * 1e-3;
    endfunction

    task automatic drive(input real value);
        vin = value;
        inp = common + value / 2.0;
        inn = common - value / 2.0;
    endtask

    // the sine is set half a phase ahead, to its value at the next clock edge
    bit sine;

    always @(clk)
        if (sine)
            #(HALF_PERIOD / 2.0) drive(amplitude_mv * 1e-3 * $sin(2.0 * PI * frequency_hz * ($realtime + HALF_PERIOD / 2.0) * 1e-9));

    always @(posedge frst) begin
        ended_vin <= vin;
        applied   <= applied + 1;
        if (!sine)
            drive(staircase(applied + 1));
    end

    // results: the code of each frame arrives in clock 9 of the next
    int file;
    int written;

    always @(posedge clk)
        if (valid) begin
            $fdisplay(file, "%0d %0d %0d %0d %0d %.6f", written, coarse, fine, code, ovr, ended_vin * 1e3);
            written <= written + 1;
            if (written + 1 == frames) begin
                $fclose(file);
                $finish;
            end
        end

    initial begin
        clk   = 1'b0;
        rst_n = 1'b0;
        if (!$value$plusargs("input=%s", shape) || (shape != "dc" && shape != "ramp" && shape != "sine"))
            $fatal(1, "bench: no +input=dc, ramp or sine");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "bench: no +codes=FILE");
        if (!$value$plusargs("frames=%d", frames) || frames < 1)
            $fatal(1, "bench: no +frames=N");
        if (!$value$plusargs("common_v=%f", common))
            $fatal(1, "bench: no +common_v=V");
        if (shape == "sine") begin
            if (!$value$plusargs("amplitude_mv=%f", amplitude_mv) || !$value$plusargs("frequency_hz=%f", frequency_hz))
                $fatal(1, "bench: a sine needs +amplitude_mv and +frequency_hz");
        end else if (!$value$plusargs("start_mv=%f", start_mv)
                     || (shape == "ramp" && !$value$plusargs("stop_mv=%f", stop_mv)))
            $fatal(1, "bench: dc needs +start_mv, a ramp +start_mv and +stop_mv");

        sine = shape == "sine";
        file = $fopen(codes_path, "w");
        if (file == 0)
            $fatal(1, "bench: cannot write %s", codes_path);
        written = 0;
        applied = 0;
        drive(sine ? 0.0 : staircase(0));
        ended_vin = vin;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // a result a frame, and two frames for the pipeline
        repeat ((frames + 2) * 128) @(posedge clk);
        $fatal(1, "bench: %0d of %0d results after %0d frames", written, frames, frames + 2);
    end

endmodule
