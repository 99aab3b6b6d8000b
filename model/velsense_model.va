// velsense channel model

`include "constants.vams"
`include "disciplines.vams"

module velsense_model(VDD, VSS, INP, INN, VREF, IBIAS, EN, OUT, RUN);
    inout VDD, VSS, INP, INN, VREF, IBIAS, EN, OUT, RUN;
    electrical VDD, VSS, INP, INN, VREF, IBIAS, EN, OUT, RUN;
    electrical enable, dominant, delayed, kicked, lifted, fading, trailing;

    // closed-loop transfer
    parameter real gain = 8.0 from (0:inf);
    parameter real offset = 0.0;
    parameter real crossover = 2.0e6 from (0:inf);
    parameter real phase_margin = 70.0 from (0:90);
    parameter real level_pos = 0.48 from (0:inf);
    parameter real level_neg = -0.48 from (-inf:0);
    parameter real crossover_pos = crossover from (0:inf);
    parameter real crossover_neg = crossover from (0:inf);
    parameter real phase_margin_pos = phase_margin from (0:90);
    parameter real phase_margin_neg = phase_margin from (0:90);
    parameter real slew_rise = 10e6 from (0:inf);
    parameter real slew_fall = 10e6 from (0:inf);
    parameter real rout = 1.0 from (0:inf);

    // loop against the output current at zero input
    parameter real load_probe = 80e-6 from (0:inf);
    parameter real load_scale = 1.0 from [0:inf);
    parameter real crossover_source = crossover from (0:inf);
    parameter real crossover_sink = crossover from (0:inf);
    parameter real phase_margin_source = phase_margin from (0:90);
    parameter real phase_margin_sink = phase_margin from (0:90);

    // release
    parameter real kick = 0.0;
    parameter real kick_gain = 0.0;
    parameter real slow_kick = 0.0;
    parameter real slow_time = 50e-9 from (0:inf);
    parameter real tail_kick = 0.0;
    parameter real tail_time = 100e-9 from (0:inf);

    // wake-up and reference
    parameter real warmup = 200e-9 from (0:inf);
    parameter real run_level = 0.9 from (0:1);
    parameter real run_width = 0.005 from (0:inf);
    parameter real en_width = 0.05 from (0:inf);
    parameter real hold_time = 5e-9 from (0:inf);
    parameter real iref = 10e-6 from (0:inf);
    parameter real ibias_v = 0.65;
    parameter real ibias_r = 5e3 from (0:inf);
    parameter real run_r = 1e3 from (0:inf);

    real cnorm, tau_enable, level, weight_pos, weight_zero, weight_neg;
    real loop_gain, margin, tau_pass, load, weight_source, weight_sink;
    real en, b, iref_pin, present, run, target, error, rate, x, z, lift, m, k, drift, tail;

    analog begin
        // Charge the internal states on a 1 pF scale, so that their
        // currents stay in the range of the circuit's own.
        cnorm = 1e-12;

        tau_enable = warmup / ln(1.0 / (1.0 - run_level));

        // enable state b: a first-order lag of EN
        en = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / en_width));
        b = V(enable, VSS);
        I(enable, VSS) <+ cnorm * (ddt(b) - (en - b) / tau_enable);

        // reference pin: the bias diode, connected while EN is high
        iref_pin = en * (ibias_v + iref * ibias_r - V(IBIAS, VSS)) / ibias_r;
        I(VDD, IBIAS) <+ iref_pin;
        // Keep the detector sharp. A run left 5e-5 short of 1 leaks the dominant
        // node toward VREF through the hold term and pulls the final value in by 0.3 mV.
        present = 0.5 * (1 + tanh((iref_pin - 0.5 * iref) / (0.02 * iref)));

        // RUN: warm-up ended and reference present
        run = present * 0.5 * (1 + tanh((b - run_level) / run_width));
        I(RUN, VSS) <+ (V(RUN, VSS) - run * V(VDD, VSS)) / run_r;

        // loop at the output level, interpolated through the three measured levels
        level = min(max(V(OUT, VREF), level_neg), level_pos);
        weight_pos = level * (level - level_neg) / (level_pos * (level_pos - level_neg));
        weight_neg = level * (level - level_pos) / (level_neg * (level_neg - level_pos));
        weight_zero = 1 - weight_pos - weight_neg;

        // shift with the load current, through the three measured currents
        load = load_scale * min(max((2 * V(delayed, VSS) - V(dominant, VSS) + V(lifted, VSS)
            - V(OUT, VSS)) / rout, -load_probe), load_probe);
        weight_source = load * (load + load_probe) / (2 * load_probe * load_probe);
        weight_sink = load * (load - load_probe) / (2 * load_probe * load_probe);

        loop_gain = 2 * `M_PI * (weight_pos * crossover_pos + weight_zero * crossover
            + weight_neg * crossover_neg + weight_source * (crossover_source - crossover)
            + weight_sink * (crossover_sink - crossover));
        margin = weight_pos * phase_margin_pos + weight_zero * phase_margin
            + weight_neg * phase_margin_neg + weight_source * (phase_margin_source - phase_margin)
            + weight_sink * (phase_margin_sink - phase_margin);
        tau_pass = tan((90 - margin) * `M_PI / 360) / loop_gain;

        // slow part of the release, an input offset that fades after RUN.
        // The offset at RUN is slow_kick, and its part tail_kick fades with tail_time.
        tail = V(trailing, VSS);
        I(trailing, VSS) <+ cnorm * (ddt(tail) + run * tail / tail_time
            - (1 - run) * (tail_kick - tail) / hold_time);
        drift = V(fading, VSS) + tail;
        I(fading, VSS) <+ cnorm * (ddt(V(fading, VSS)) + run * (drift - tail) / slow_time
            - (1 - run) * (slow_kick - drift) / hold_time);

        // dominant pole, held at VREF until RUN
        target = V(VREF, VSS) + gain * (V(INP, INN) + offset);
        error = loop_gain * (target + drift - V(OUT, VSS));
        x = V(dominant, VSS);
        I(dominant, VSS) <+ cnorm * (ddt(x) - run * error
            - (1 - run) * (V(VREF, VSS) - x) / hold_time);

        // non-dominant poles lumped into a delay, a first-order all-pass.
        // The slew limit sits here, on the output side, so the dominant node
        // keeps integrating while OUT is limited and makes up the lag later.
        z = V(delayed, VSS);
        if (x >= z)
            rate = slew_rise * tanh((x - z) / (tau_pass * slew_rise));
        else
            rate = slew_fall * tanh((x - z) / (tau_pass * slew_fall));
        I(delayed, VSS) <+ cnorm * (ddt(z) - rate);

        // release kick: OUT is lifted over the loop's delay after RUN, and the
        // loop then takes the lift back out through the dominant pole. The
        // lift grows with the step, since the pair sees the input during the warm-up.
        lift = kick + kick_gain * (target - V(VREF, VSS));
        m = V(kicked, VSS);
        I(kicked, VSS) <+ cnorm * (ddt(m) + run * m / (2 * tau_pass)
            - (1 - run) * (lift - m) / hold_time);
        k = V(lifted, VSS);
        I(lifted, VSS) <+ cnorm * (ddt(k) - run * m / (2 * tau_pass) + (1 - run) * k / hold_time);

        I(OUT, VSS) <+ (V(OUT, VSS) - (2 * z - x + k)) / rout;
    end
endmodule
