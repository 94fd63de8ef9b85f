// PEWMOD real-number model: the Boser-Wooley loop with distributed feedback, clocked by phases made from
// CLK, with each integrator's finite gain, settling, clipping and noise, the comparator's offset and
// noise, the bias start-up delay and the wake-up sequencer's own RTL. Voltages are differential, in volts.
// Parameters are read from plusargs at time zero (+NAME=VALUE, the keys of the model's parameter set),
// with +seed=N for the noise and +ideal for the ideal loop.
`timescale 1ns / 1ps

// Phases: phi1 while CLK is high and phi2 while it is low, each starting after a non-overlap gap. Both
// lag CLK by one gate delay, so that an input changed at a clock edge is sampled after it changes.
module pewmod_phases (
    input  logic CLK,
    input  logic EN,
    input  real  gap1_ns,
    input  real  gap2_ns,
    output logic phi1,
    output logic phi2
);

    localparam real GATE_NS = 1.0;

    logic phi1_raw = 1'b0;
    logic phi2_raw = 1'b0;

    always @(posedge CLK) begin
        phi2_raw <= #(GATE_NS) 1'b0;
        phi1_raw <= #(GATE_NS + gap1_ns) 1'b1;
    end

    always @(negedge CLK) begin
        phi1_raw <= #(GATE_NS) 1'b0;
        phi2_raw <= #(GATE_NS + gap2_ns) 1'b1;
    end

    assign phi1 = phi1_raw & EN;
    assign phi2 = phi2_raw & EN;

endmodule


// Bias: BOK rises t_bok after EN rises and falls with EN.
module pewmod_bias (
    input  logic EN,
    input  real  t_bok_ns,
    output logic BOK
);

    initial BOK = 1'b0;

    always @(posedge EN) begin : start
        #(t_bok_ns) BOK = 1'b1;
    end

    always @(negedge EN) begin
        disable start;
        BOK = 1'b0;
    end

endmodule


// One switched-capacitor integrator. In phi1 it holds its output and samples its input x; in phi2 its
// sampling capacitors take the DAC level and their charge moves onto Ci. With finite gain A0 the held
// value leaks (pole 1 - a/A0) and each step is scaled by (1 + (1 + a)/A0)^-1, a being the ratio of all
// sampling capacitors to Ci. The output then slews and settles towards that value within phi2.
module pewmod_integrator #(
    parameter int STREAM = 1
) (
    input  logic phi1,
    input  logic phi2,
    input  logic RST,
    input  logic ideal,
    input  real  x,              // sampled input
    input  real  dac,            // DAC level, +-vref
    input  real  k_in,           // input capacitor over Ci
    input  real  k_dac,          // DAC capacitor over Ci
    input  real  ratio,          // all sampling capacitors over Ci
    input  real  ktc_v2,         // kT/C noise a transfer, referred to the output
    input  real  gain_db,
    input  real  ugf_hz,
    input  real  slew_pos_v_per_s,
    input  real  slew_neg_v_per_s,
    input  real  clip_v,
    input  real  noise_v2_per_hz,
    input  real  flicker_corner_hz,
    input  real  fclk_hz,
    input  real  t_settle_s,
    input  int   seed,
    output real  out
);

    localparam real PI = 3.141592653589793;
    localparam int  DECADES = 6;          // flicker bank: 0.1 Hz to 10 kHz, one filter a decade
    localparam real LOWEST_HZ = 0.1;
    localparam real NORMAL_SCALE = 1.0e6;

    real    state = 0.0;
    real    sampled = 0.0;
    logic   held = 1'b1;
    integer noise_seed;
    real    flicker [DECADES];
    real    pole [DECADES];
    real    drive [DECADES];
    logic   started = 1'b0;

    initial out = 0.0;

    function real normal();
        return $dist_normal(noise_seed, 0, NORMAL_SCALE) / NORMAL_SCALE;
    endfunction

    // A first-order filter a decade, corner f_k = 0.1 Hz * 10^k and low-frequency density K/f_k, sums
    // to K (pi/2) / ln(10) / f: K = S fc 2 ln(10) / pi gives S fc / f, and each filter's variance is
    // S fc ln(10). Each starts at its stationary variance, so there is no turn-on drift.
    task automatic start_noise();
        real corner_hz;
        real sigma;
        noise_seed = seed * 7919 + STREAM * 104729 + 1;
        sigma = $sqrt(noise_v2_per_hz * flicker_corner_hz * $ln(10.0));
        for (int k = 0; k < DECADES; k++) begin
            corner_hz = LOWEST_HZ * (10.0 ** k);
            pole[k] = $exp(-2.0 * PI * corner_hz / fclk_hz);
            drive[k] = sigma * $sqrt(1.0 - pole[k] * pole[k]);
            flicker[k] = ideal ? 0.0 : sigma * normal();
        end
        started = 1'b1;
    endtask

    function real flicker_sum();
        real sum;
        sum = 0.0;
        for (int k = 0; k < DECADES; k++) sum += flicker[k];
        return sum;
    endfunction

    function real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function real clipped(input real value);
        if (value > clip_v) return clip_v;
        if (value < -clip_v) return -clip_v;
        return value;
    endfunction

    // OTA input noise over the closed loop's noise bandwidth, (pi/2) ugf for a single pole
    function real white();
        return $sqrt(noise_v2_per_hz * PI / 2.0 * ugf_hz) * normal();
    endfunction

    // Slewing while the remaining step exceeds slew * tau, then exponential settling with tau.
    function real settled(input real start, input real target);
        real step, slew, tau, t_slew, linear;
        step = target - start;
        slew = step > 0.0 ? slew_pos_v_per_s : slew_neg_v_per_s;
        tau = 1.0 / (2.0 * PI * ugf_hz);
        linear = slew * tau;
        if (magnitude(step) <= linear) return start + step * (1.0 - $exp(-t_settle_s / tau));
        t_slew = (magnitude(step) - linear) / slew;
        if (t_slew >= t_settle_s) return start + (step > 0.0 ? 1.0 : -1.0) * slew * t_settle_s;
        return target - (step > 0.0 ? 1.0 : -1.0) * linear * $exp(-(t_settle_s - t_slew) / tau);
    endfunction

    // charge transfer
    function real transferred(input real value, input real charge);
        real a0, pole_value, gain;
        a0 = 10.0 ** (gain_db / 20.0);
        pole_value = 1.0 - ratio / a0;
        gain = 1.0 / (1.0 + (1.0 + ratio) / a0);
        return settled(value, pole_value * value + gain * charge);
    endfunction

    always @(posedge RST) begin
        state = 0.0;
        out = 0.0;
    end

    // sample in phi1
    always @(negedge phi1) sampled = x;

    always @(posedge phi2) begin
        held = RST;
        if (!started) start_noise();
    end

    // transfer in phi2: the charge of the sampled input and of the DAC, with the noise of both samples
    // (kT/C) and the OTA's noise at the moment the switches open, which Ci keeps as ratio * v_n. The
    // output then holds the stored value plus the OTA's present noise, at a noise gain near one.
    always @(negedge phi2) begin : transfer
        real charge, noise;
        if (held || RST) begin
            state = 0.0;
            out = 0.0;
        end else if (ideal) begin
            state = state + k_in * sampled - k_dac * dac;
            out = state;
        end else begin
            for (int k = 0; k < DECADES; k++)
                flicker[k] = pole[k] * flicker[k] + drive[k] * normal();
            charge = k_in * sampled - k_dac * dac;
            noise = $sqrt(ktc_v2) * normal() + ratio * (white() + flicker_sum());
            state = clipped(transferred(state, charge + noise));
            out = clipped(state + white() + flicker_sum());
        end
    end

endmodule


// Comparator: decides at phi1's start on v, with its offset (the input at which the decision flips)
// and noise, and the SR latch holds the decision through the clock. The latch rests at 0 while EN is low.
module pewmod_comparator (
    input  logic phi1,
    input  logic EN,
    input  logic ideal,
    input  real  v,
    input  real  sigma_v,
    input  real  offset_v,
    input  int   seed,
    output logic y
);

    localparam real NORMAL_SCALE = 1.0e6;

    integer noise_seed;
    logic   started = 1'b0;

    initial y = 1'b0;

    always @(posedge phi1) begin : decide
        real threshold;
        if (!started) begin
            noise_seed = seed * 7919 + 3 * 104729 + 1;
            started = 1'b1;
        end
        threshold = ideal ? 0.0 : offset_v + sigma_v * $dist_normal(noise_seed, 0, NORMAL_SCALE) / NORMAL_SCALE;
        y = v >= threshold;
    end

    always @(negedge EN) y = 1'b0;

endmodule


// The macro. Every parameter is required; a missing or unreadable one stops the run at time zero.
module pewmod_model (
    input  logic CLK,
    input  logic PD,
    input  real  INP,
    input  real  INN,
    input  real  REFP,
    input  real  REFN,
    input  real  VCM,
    output logic BS,
    output logic READY
);

    localparam real BOLTZMANN = 1.380649e-23;

    logic EN, RST, RSTB, BOK, phi1, phi2, y, ideal;
    int   seed;
    real  a1, c2, d2, cs1_f, cs2_f, cd2_f, temp_c, fclk_hz, t_phi1_s, t_phi2_s, t_bok_s;
    real  gain_db [1:2], ugf_hz [1:2], slew_pos [1:2], slew_neg [1:2], clip_v [1:2];
    real  noise_v2 [1:2], corner_hz [1:2];
    real  comp_sigma_v, comp_offset_v;
    real  gap1_ns, gap2_ns, t_bok_ns, ktc1_v2, ktc2_v2, kt;
    real  u, vref, dac, v1, v2;

    function real parameter_value(input string name);
        string text;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "pewmod_model: parameter %s is missing", name);
        if ($sscanf(text, "%g", value) != 1)
            $fatal(1, "pewmod_model: parameter %s is not a number: %s", name, text);
        return value;
    endfunction

    function void read_ota(input int stage);
        string prefix;
        prefix = $sformatf("ota%0d_", stage);
        gain_db[stage]   = parameter_value({prefix, "gain_db"});
        ugf_hz[stage]    = parameter_value({prefix, "ugf_hz"});
        slew_pos[stage]  = parameter_value({prefix, "slew_pos_v_per_s"});
        slew_neg[stage]  = parameter_value({prefix, "slew_neg_v_per_s"});
        clip_v[stage]    = parameter_value({prefix, "clip_v"});
        noise_v2[stage]  = parameter_value({prefix, "noise_v2_per_hz"});
        corner_hz[stage] = parameter_value({prefix, "flicker_corner_hz"});
        if (gain_db[stage] <= 0.0 || ugf_hz[stage] <= 0.0 || slew_pos[stage] <= 0.0 ||
            slew_neg[stage] <= 0.0 || clip_v[stage] <= 0.0 || noise_v2[stage] < 0.0 || corner_hz[stage] < 0.0)
            $fatal(1, "pewmod_model: OTA%0d parameters out of range", stage);
    endfunction

    initial begin
        ideal = $test$plusargs("ideal");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "pewmod_model: +seed is missing");

        a1 = parameter_value("a1");
        c2 = parameter_value("c2");
        d2 = parameter_value("d2");
        cs1_f = parameter_value("cs1_f");
        cs2_f = parameter_value("cs2_f");
        cd2_f = parameter_value("cd2_f");
        temp_c = parameter_value("temp_c");
        fclk_hz = parameter_value("fclk_hz");
        t_phi1_s = parameter_value("t_phi1_s");
        t_phi2_s = parameter_value("t_phi2_s");
        t_bok_s = parameter_value("t_bok_s");
        read_ota(1);
        read_ota(2);
        comp_sigma_v = parameter_value("comp_sigma_v");
        comp_offset_v = parameter_value("comp_offset_v");

        if (a1 <= 0.0 || c2 <= 0.0 || d2 <= 0.0 || cs1_f <= 0.0 || cs2_f <= 0.0 || cd2_f <= 0.0 ||
            fclk_hz <= 0.0 || t_bok_s < 0.0 || comp_sigma_v < 0.0 || temp_c < -273.15)
            $fatal(1, "pewmod_model: parameters out of range");

        // gaps from the phases' high times, CLK at 50 % duty
        gap1_ns = (0.5 / fclk_hz - t_phi1_s) * 1.0e9;
        gap2_ns = (0.5 / fclk_hz - t_phi2_s) * 1.0e9;
        if (t_phi1_s <= 0.0 || t_phi2_s <= 0.0 || gap1_ns < 0.0 || gap2_ns < 0.0)
            $fatal(1, "pewmod_model: phase high times must lie within half a clock");
        t_bok_ns = t_bok_s * 1.0e9;

        // kT/C: 2kT/C differential a sample, two samples a clock on each capacitor
        kt = BOLTZMANN * (temp_c + 273.15);
        ktc1_v2 = a1 * a1 * 2.0 * (2.0 * kt / cs1_f);
        ktc2_v2 = c2 * c2 * 2.0 * (2.0 * kt / cs2_f) + d2 * d2 * 2.0 * (2.0 * kt / cd2_f);

        if (ideal) begin
            a1 = 1.0 / 8.0;
            c2 = 1.0 / 2.0;
            d2 = 1.0 / 8.0;
        end
    end

    // loop signals
    assign u = INP - INN;
    assign vref = REFP - REFN;
    assign dac = y ? vref : -vref;

    pewmod_seq sequencer (.CLK(CLK & EN), .PD(PD), .BOK(BOK), .EN(EN), .RST(RST), .RSTB(RSTB), .READY(READY));

    pewmod_bias bias (.EN(EN), .t_bok_ns(t_bok_ns), .BOK(BOK));

    pewmod_phases phases (.CLK(CLK), .EN(EN), .gap1_ns(gap1_ns), .gap2_ns(gap2_ns), .phi1(phi1), .phi2(phi2));

    // v1[n+1] = v1[n] + a1 (u[n] - y[n])
    pewmod_integrator #(.STREAM(1)) integ1 (
        .phi1(phi1), .phi2(phi2), .RST(RST), .ideal(ideal), .x(u), .dac(dac),
        .k_in(a1), .k_dac(a1), .ratio(a1), .ktc_v2(ktc1_v2),
        .gain_db(gain_db[1]), .ugf_hz(ugf_hz[1]), .slew_pos_v_per_s(slew_pos[1]), .slew_neg_v_per_s(slew_neg[1]),
        .clip_v(clip_v[1]), .noise_v2_per_hz(noise_v2[1]), .flicker_corner_hz(corner_hz[1]),
        .fclk_hz(fclk_hz), .t_settle_s(t_phi2_s), .seed(seed), .out(v1));

    // v2[n+1] = v2[n] + c2 v1[n] - d2 y[n]
    pewmod_integrator #(.STREAM(2)) integ2 (
        .phi1(phi1), .phi2(phi2), .RST(RST), .ideal(ideal), .x(v1), .dac(dac),
        .k_in(c2), .k_dac(d2), .ratio(c2 + d2), .ktc_v2(ktc2_v2),
        .gain_db(gain_db[2]), .ugf_hz(ugf_hz[2]), .slew_pos_v_per_s(slew_pos[2]), .slew_neg_v_per_s(slew_neg[2]),
        .clip_v(clip_v[2]), .noise_v2_per_hz(noise_v2[2]), .flicker_corner_hz(corner_hz[2]),
        .fclk_hz(fclk_hz), .t_settle_s(t_phi2_s), .seed(seed), .out(v2));

    // y[n] = sgn(v2[n])
    pewmod_comparator comparator (
        .phi1(phi1), .EN(EN), .ideal(ideal), .v(v2), .sigma_v(comp_sigma_v), .offset_v(comp_offset_v),
        .seed(seed), .y(y));

    assign BS = y & EN;

endmodule
