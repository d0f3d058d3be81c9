`timescale 1ns / 1ps

module rakezoom_model (
    input  real        inp,
    input  real        inn,
    input  logic       clk,
    input  logic       track,
    input  logic       half,
    input  logic       sen,
    input  logic [7:0] up,
    input  logic [7:0] dn,
    input  logic [7:0] lvlp,
    input  logic [7:0] lvln,
    input  logic       frst,
    input  logic       smp,
    input  logic       len,
    input  logic       vset,
    output logic       cmp,
    output logic       v
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.141592653589793;
    localparam int  CYCLES = 112;
    localparam int  PARAMETERS = 68;

    // p2e rises 13.5 ns after the falling clock edge and falls 3.2 ns after the rising one,
    // and the level switches close 2.3 ns after p2e, so an integrator settles for 237 ns
    localparam real SETTLE_TIME = 237e-9;

    // parameters
    real temp_k;
    real vref;
    real vcm;
    real vcmi;
    real vocm;
    real sar_unit [8];
    real sar_half;
    real sar_top_par;
    real sar_cmp_offset;
    real sar_cmp_noise;
    real c11p [16];
    real c11n [16];
    real c12;
    real ci1;
    real c21;
    real c22;
    real ci2;
    real ota1_gain;
    real ota1_ugbw;
    real ota1_slew;
    real ota1_swing;
    real ota1_noise;
    real ota1_noise_bw;
    real ota2_gain;
    real ota2_ugbw;
    real ota2_slew;
    real ota2_swing;
    real ota2_noise;
    real ota2_noise_bw;
    real loop_cmp_offset;
    real loop_cmp_noise;

    // parameter file
    string names [PARAMETERS];
    real   values [PARAMETERS];
    bit    given [PARAMETERS];
    string estimated;

    function automatic string array_name(input string stem, input int index);
        return $sformatf("%s_%0d", stem, index);
    endfunction

    int listed;

    task automatic add_name(input string name);
        names[listed] = name;
        listed = listed + 1;
    endtask

    task automatic list_names();
        listed = 0;
        add_name("temp_k");
        add_name("vref");
        add_name("vcm");
        add_name("vcmi");
        add_name("vocm");
        for (int i = 0; i < 8; i++)
            add_name(array_name("sar_unit", i));
        add_name("sar_half");
        add_name("sar_top_par");
        add_name("sar_cmp_offset");
        add_name("sar_cmp_noise");
        for (int i = 0; i < 16; i++)
            add_name(array_name("c11p", i));
        for (int i = 0; i < 16; i++)
            add_name(array_name("c11n", i));
        add_name("c12");
        add_name("ci1");
        add_name("c21");
        add_name("c22");
        add_name("ci2");
        add_name("ota1_gain");
        add_name("ota1_ugbw");
        add_name("ota1_slew");
        add_name("ota1_swing");
        add_name("ota1_noise");
        add_name("ota1_noise_bw");
        add_name("ota2_gain");
        add_name("ota2_ugbw");
        add_name("ota2_slew");
        add_name("ota2_swing");
        add_name("ota2_noise");
        add_name("ota2_noise_bw");
        add_name("loop_cmp_offset");
        add_name("loop_cmp_noise");
        if (listed != PARAMETERS)
            $fatal(1, "model: %0d parameter names listed against %0d", listed, PARAMETERS);
    endtask

    function automatic int index_of(input string name);
        for (int i = 0; i < PARAMETERS; i++)
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    function automatic int first_mark(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
                return i;
        return -1;
    endfunction

    // lines of 'name = value'; '#' starts a comment and '# estimated: name' marks an estimate
    task automatic read_parameters(input string path);
        int    file;
        int    number;
        int    start;
        int    fields;
        int    index;
        string line;
        string name;
        string equals;
        string rest;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: no parameter file %s", path);
        number = 0;
        estimated = "";
        while ($fgets(line, file) != 0) begin
            number++;
            start = first_mark(line);
            if (start < 0)
                continue;
            if (line[start] == "#") begin
                if ($sscanf(line.substr(start, line.len() - 1), "# estimated: %s", name) == 1)
                    estimated = {estimated, " ", name};
                continue;
            end
            fields = $sscanf(line, "%s %s %f %s", name, equals, value, rest);
            if (fields == 4)
                $fatal(1, "model: %s line %0d: '%s' after the value", path, number, rest);
            if (fields != 3 || equals != "=")
                $fatal(1, "model: %s line %0d is not 'name = value': %s", path, number, line);
            index = index_of(name);
            if (index < 0)
                $fatal(1, "model: %s line %0d: unknown parameter %s", path, number, name);
            if (given[index])
                $fatal(1, "model: %s line %0d: %s given twice", path, number, name);
            values[index] = value;
            given[index]  = 1'b1;
        end
        $fclose(file);

        for (int i = 0; i < PARAMETERS; i++)
            if (!given[i])
                $fatal(1, "model: %s has no parameter %s", path, names[i]);
    endtask

    function automatic real value_of(input string name);
        return values[index_of(name)];
    endfunction

    function automatic bit signed_figure(input string name);
        return name == "sar_cmp_offset" || name == "loop_cmp_offset";
    endfunction

    // offsets, noise and the vx parasitic may be zero, every other figure is a size
    function automatic bit may_be_zero(input string name);
        return signed_figure(name) || name == "sar_cmp_noise" || name == "loop_cmp_noise"
               || name == "ota1_noise" || name == "ota2_noise" || name == "sar_top_par";
    endfunction

    task automatic take_parameters();
        temp_k = value_of("temp_k");
        vref   = value_of("vref");
        vcm    = value_of("vcm");
        vcmi   = value_of("vcmi");
        vocm   = value_of("vocm");
        for (int i = 0; i < 8; i++)
            sar_unit[i] = value_of(array_name("sar_unit", i));
        sar_half       = value_of("sar_half");
        sar_top_par    = value_of("sar_top_par");
        sar_cmp_offset = value_of("sar_cmp_offset");
        sar_cmp_noise  = value_of("sar_cmp_noise");
        for (int i = 0; i < 16; i++) begin
            c11p[i] = value_of(array_name("c11p", i));
            c11n[i] = value_of(array_name("c11n", i));
        end
        c12             = value_of("c12");
        ci1             = value_of("ci1");
        c21             = value_of("c21");
        c22             = value_of("c22");
        ci2             = value_of("ci2");
        ota1_gain       = value_of("ota1_gain");
        ota1_ugbw       = value_of("ota1_ugbw");
        ota1_slew       = value_of("ota1_slew");
        ota1_swing      = value_of("ota1_swing");
        ota1_noise      = value_of("ota1_noise");
        ota1_noise_bw   = value_of("ota1_noise_bw");
        ota2_gain       = value_of("ota2_gain");
        ota2_ugbw       = value_of("ota2_ugbw");
        ota2_slew       = value_of("ota2_slew");
        ota2_swing      = value_of("ota2_swing");
        ota2_noise      = value_of("ota2_noise");
        ota2_noise_bw   = value_of("ota2_noise_bw");
        loop_cmp_offset = value_of("loop_cmp_offset");
        loop_cmp_noise  = value_of("loop_cmp_noise");

        for (int i = 0; i < PARAMETERS; i++) begin
            if (values[i] < 0.0 && !signed_figure(names[i]))
                $fatal(1, "model: %s = %g is negative", names[i], values[i]);
            if (values[i] == 0.0 && !may_be_zero(names[i]))
                $fatal(1, "model: %s is zero", names[i]);
        end
    endtask

    // seeded noise from the standard $dist_normal, which takes an integer sigma, so it
    // draws at a sigma of 1e6 and scales back
    localparam int NORMAL_SCALE = 1000000;

    // lint does not see the seed used inside $dist_normal
    /* verilator lint_off UNUSEDSIGNAL */
    integer noise_seed;
    /* verilator lint_on UNUSEDSIGNAL */
    bit     noise_on;

    function real gaussian();
        if (!noise_on)
            return 0.0;
        return $dist_normal(noise_seed, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
    endfunction

    // sizes that follow from the parameters
    real kt;
    real c_units;
    real c_vx;
    real c_replica;
    real c_vr;
    real c11_p_total;
    real c11_n_total;
    real cs1;
    real cs2;
    real tau1;
    real tau2;
    real sigma_vx;
    real sigma_vr;
    real sigma_ktc1;
    real sigma_ota1;
    real sigma_q1;
    real sigma_q2;

    task automatic derive();
        kt = BOLTZMANN * temp_k;

        c_units = 0.0;
        for (int i = 0; i < 8; i++)
            c_units += sar_unit[i];
        c_vx      = c_units + sar_half + sar_top_par;
        c_replica = c_units + sar_half;
        c_vr      = c_replica + sar_top_par;

        c11_p_total = 0.0;
        c11_n_total = 0.0;
        for (int i = 0; i < 16; i++) begin
            c11_p_total += c11p[i];
            c11_n_total += c11n[i];
        end
        cs1 = (c11_p_total + c11_n_total) / 2.0 + 2.0 * c12;
        cs2 = c21 + 2.0 * c22;

        // closed-loop time constant, feedback factor ci / (ci + cs)
        tau1 = (ci1 + cs1) / (2.0 * PI * ota1_ugbw * ci1);
        tau2 = (ci2 + cs2) / (2.0 * PI * ota2_ugbw * ci2);

        // kT C of each sampling, both phases for the integrator inputs, and the amplifier's
        // input noise sampled at the end of p2, as charge on the summing node
        sigma_vx   = $sqrt(kt * c_vx);
        sigma_vr   = $sqrt(kt * c_vr);
        sigma_ktc1 = $sqrt(2.0 * kt * (c11_p_total + c11_n_total + 4.0 * c12));
        sigma_ota1 = cs1 * $sqrt(ota1_noise * ota1_noise_bw);
        sigma_q1   = $sqrt(sigma_ktc1 * sigma_ktc1 + sigma_ota1 * sigma_ota1);
        sigma_q2   = $sqrt(4.0 * kt * cs2 + cs2 * cs2 * ota2_noise * ota2_noise_bw);
    endtask

    task automatic report(input string path, input integer seed);
        real c11_side;
        real ktc_input;
        real ota1_input;
        real per_code;
        real coi_factor;

        c11_side   = (c11_p_total + c11_n_total) / 2.0;
        ktc_input  = sigma_ktc1 / c11_side;
        ota1_input = sigma_ota1 / c11_side;
        coi_factor = $sqrt(2.0 * (2.0 * CYCLES + 1) / (3.0 * CYCLES * (CYCLES + 1)));
        per_code   = coi_factor * $sqrt(ktc_input * ktc_input + ota1_input * ota1_input);

        if (estimated == "")
            estimated = " none";
        $display("model: parameters from %s, estimated there:%s", path, estimated);
        $display("model: vref %.4f V, vcm %.4f V, vcmi %.4f V, vocm %.4f V", vref, vcm, vcmi, vocm);
        if (noise_on) begin
            $display("model: noise drawn from seed %0d, sized from the parameters at %.1f K", seed, temp_k);
            $display("model: input-referred a cycle, kT/C of C11 and C12 %.2f uV, ota1 %.2f uV rms",
                     ktc_input * 1e6, ota1_input * 1e6);
            $display("model: estimated noise of a code, %.4f of a cycle's after the CoI, %.2f uV rms before the loop's quantisation",
                     coi_factor, per_code * 1e6);
            $display("model: comparators %.3f mV (SAR) and %.3f mV (loop) rms a decision",
                     sar_cmp_noise * 1e3, loop_cmp_noise * 1e3);
        end else
            $display("model: noise off");
    endtask

    // coarse array: charge held on vx and on the replica vr from the end of tracking
    real q_vx;
    real q_vr;

    always @(negedge track) begin
        q_vx <= c_units * (inn - inp) + sar_top_par * inn + sigma_vx * gaussian();
        q_vr <= sar_top_par * inn + sigma_vr * gaussian();
    end

    function automatic real vx_now();
        real charge;
        charge = q_vx + sar_half * (half ? vref : inn);
        for (int i = 0; i < 8; i++)
            charge += sar_unit[i] * (up[i] ? vref : dn[i] ? 0.0 : vcm);
        return charge / c_vx;
    endfunction

    function automatic real vr_now();
        return (q_vr + c_replica * vcm) / c_vr;
    endfunction

    // SAR comparator, clocked while clk is low and sen is high
    always @(negedge clk)
        if (sen)
            cmp <= vx_now() + sar_cmp_offset + sar_cmp_noise * gaussian() < vr_now();

    // C11 on vref in p2, with halves 8 to 15 resting even halves high; the levels move once
    // a frame, so the sums follow them
    real c11_p_high;
    real c11_n_high;

    task automatic sum_levels();
        c11_p_high = 0.0;
        c11_n_high = 0.0;
        for (int i = 0; i < 16; i++) begin
            if (i < 8 ? lvlp[i] : i % 2 == 0)
                c11_p_high += c11p[i];
            if (i < 8 ? lvln[i] : i % 2 == 0)
                c11_n_high += c11n[i];
        end
    endtask

    always @(lvlp or lvln)
        sum_levels();

    // split feedback unit: with v high the p side's low half rises to vref and the
    // n side's high half falls, so the differential charge is -2 c vref
    function automatic real feedback_charge(input real c_half, input logic bit_v);
        return bit_v ? -2.0 * c_half * vref : 2.0 * c_half * vref;
    endfunction

    // linear settling, after slewing where the step needs more than slew * tau
    function automatic real settle(input real start, input real target, input real tau, input real slew);
        real step;
        real size;
        real slewing;
        step = target - start;
        size = step < 0.0 ? -step : step;
        if (size <= slew * tau)
            return target - step * $exp(-SETTLE_TIME / tau);
        slewing = size / slew - tau;
        if (slewing >= SETTLE_TIME)
            return start + (step < 0.0 ? -slew : slew) * SETTLE_TIME;
        return target - (step < 0.0 ? -slew : slew) * tau * $exp(-(SETTLE_TIME - slewing) / tau);
    endfunction

    // one p2 of an integrator with finite gain: the summing node sits at -x/gain
    function automatic real integrate(input real start, input real charge, input real c_int, input real c_in,
                                      input real gain, input real tau, input real slew, input real swing);
        real held;
        real target;
        real settled;
        held    = c_int * (1.0 + 1.0 / gain);
        target  = (start * held + charge) / (held + c_in / gain);
        settled = settle(start, target, tau, slew);
        return settled > swing ? swing : settled < -swing ? -swing : settled;
    endfunction

    // integrators, differential outputs, stage 2 taking x1 as it stood through p1
    real x1;
    real x2;
    real peak_x1;
    real peak_x2;
    int  clipped;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    always @(negedge clk) begin : integrators
        real q1;
        real q2;
        real next_x1;
        real next_x2;
        if (frst) begin
            x1 <= 0.0;
            x2 <= 0.0;
        end else begin
            // without smp the input switches stay open and the bottoms keep their levels
            q1 = feedback_charge(c12, v) + sigma_q1 * gaussian();
            if (smp)
                q1 += c11_p_total * inp - c11_p_high * vref - (c11_n_total * inn - c11_n_high * vref);
            next_x1 = integrate(x1, q1, ci1, cs1, ota1_gain, tau1, ota1_slew, ota1_swing);

            q2 = c21 * x1 + feedback_charge(c22, v) + sigma_q2 * gaussian();
            next_x2 = integrate(x2, q2, ci2, cs2, ota2_gain, tau2, ota2_slew, ota2_swing);

            if (magnitude(next_x1) >= ota1_swing || magnitude(next_x2) >= ota2_swing)
                clipped <= clipped + 1;
            if (magnitude(next_x1) > peak_x1)
                peak_x1 <= magnitude(next_x1);
            if (magnitude(next_x2) > peak_x2)
                peak_x2 <= magnitude(next_x2);
            x1 <= next_x1;
            x2 <= next_x2;
        end
    end

    final
        $display("model: largest |x1| %.1f mV (swing %.1f), |x2| %.1f mV (swing %.1f), %0d cycles clipped",
                 peak_x1 * 1e3, ota1_swing * 1e3, peak_x2 * 1e3, ota2_swing * 1e3, clipped);

    // loop comparator at the start of p1; vset holds v high, and the latch keeps it so
    // until the first decision
    logic decision;

    always @(posedge clk)
        if (vset)
            decision <= 1'b1;
        else if (len)
            decision <= x2 + loop_cmp_offset + loop_cmp_noise * gaussian() >= 0.0;

    assign v = vset || decision;

    // parameters and noise are set before the first clock
    initial begin : setup
        string  path;
        integer seed;
        int     noise;

        cmp      = 1'b0;
        decision = 1'b1;
        x1       = 0.0;
        x2       = 0.0;
        peak_x1  = 0.0;
        peak_x2  = 0.0;
        clipped  = 0;
        q_vx     = 0.0;
        q_vr     = 0.0;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "model: no +model_params=FILE");
        if (!$value$plusargs("model_seed=%d", seed))
            $fatal(1, "model: no +model_seed=N");
        if (!$value$plusargs("model_noise=%d", noise) || (noise != 0 && noise != 1))
            $fatal(1, "model: no +model_noise=0 or 1");

        list_names();
        read_parameters(path);
        take_parameters();
        derive();

        // the first draws of $dist_normal follow its seed closely, so neighbouring seeds
        // are spread apart by a multiplicative hash
        noise_on   = noise == 1;
        noise_seed = seed * 32'h9e3779b1;
        sum_levels();
        report(path, seed);
    end

endmodule
