// Behavioural model of lna at the centre frequency, each half a lumped network of its input pair, cascode and load.
`include "constants.vams"
`include "disciplines.vams"

module lna(INP, INN, EP, EN, OUTP, OUTN, VDD, VSS, PD);
    inout INP, INN, EP, EN, OUTP, OUTN, VDD, VSS, PD;
    electrical INP, INN, EP, EN, OUTP, OUTN, VDD, VSS, PD;
    electrical base_p, base_n, middle_p, middle_n;   // internal base and collector of Q1

    `include "lna_params.va"

    parameter real pd_threshold = 0.6;   // V, half the 1.2 V logic level of PD
    parameter real pd_width = 50m;       // V
    parameter real pd_resistance = 1M;   // ohm, PD to VSS

    real on, pin, thermal_feed, thermal_base, thermal_load;

    analog begin
        on = 0.5 * (1 - tanh((V(PD, VSS) - pd_threshold) / pd_width));
        pin = feed_capacitance + pin_wiring + pin_trim;
        thermal_feed = 4 * `P_K * $temperature / feed_resistance;
        thermal_base = 4 * `P_K * $temperature / base_resistance;
        thermal_load = 4 * `P_K * $temperature / load_resistance;

        // SUPPLY AND POWER-DOWN
        I(VDD, VSS) <+ shutdown_current + on * (supply_current - shutdown_current);
        I(PD, VSS) <+ V(PD, VSS) / pd_resistance;

        // Every branch of the pair is written about its quiescent point, and the base feed returns
        // to the emitter pin, so that no DC flows in the signal path whatever the benches put
        // around the block.

        // POSITIVE HALF
        I(INP, EP) <+ (V(INP, EP) - base_voltage) / feed_resistance;
        I(INP, EP) <+ white_noise(thermal_feed, "feed_p");
        I(INP, VSS) <+ pin * ddt(V(INP, VSS));
        I(INP, base_p) <+ V(INP, base_p) / base_resistance;
        I(INP, base_p) <+ white_noise(thermal_base, "rbb_p");
        I(base_p, EP) <+ gpi * (V(base_p, EP) - base_voltage) + cpi * ddt(V(base_p, EP));
        I(base_p, middle_p) <+ cmu * ddt(V(base_p, middle_p));
        I(middle_p, EP) <+ on * (gm * (V(base_p, EP) - base_voltage) + cm * ddt(V(base_p, EP)));
        I(middle_p, VSS) <+ (gcs + cascode_conductance) * V(middle_p, VSS) + (ccs + cascode_capacitance) * ddt(V(middle_p, VSS));
        I(EP, VSS) <+ emitter_wiring * ddt(V(EP, VSS));
        I(base_p, EP) <+ white_noise(on * 2 * `P_Q * base_current, "ib_p");
        I(middle_p, EP) <+ white_noise(on * 2 * `P_Q * collector_current, "ic_p");
        I(OUTP, VSS) <+ on * output_scale * (forward_conductance * V(middle_p, VSS) + forward_capacitance * ddt(V(middle_p, VSS)));
        I(OUTP, middle_p) <+ white_noise(on * 2 * `P_Q * cascode_current, "ic2_p");
        I(VSS, middle_p) <+ white_noise(on * 2 * `P_Q * cascode_base_current, "ib2_p");
        I(VDD, OUTP) <+ V(VDD, OUTP) / load_resistance;
        I(VDD, OUTP) <+ white_noise(thermal_load, "load_p");
        I(OUTP, VSS) <+ load_capacitance * ddt(V(OUTP, VSS));
        I(OUTP, VSS) <+ white_noise(on * output_noise, "excess_p");

        // NEGATIVE HALF
        I(INN, EN) <+ (V(INN, EN) - base_voltage) / feed_resistance;
        I(INN, EN) <+ white_noise(thermal_feed, "feed_n");
        I(INN, VSS) <+ pin * ddt(V(INN, VSS));
        I(INN, base_n) <+ V(INN, base_n) / base_resistance;
        I(INN, base_n) <+ white_noise(thermal_base, "rbb_n");
        I(base_n, EN) <+ gpi * (V(base_n, EN) - base_voltage) + cpi * ddt(V(base_n, EN));
        I(base_n, middle_n) <+ cmu * ddt(V(base_n, middle_n));
        I(middle_n, EN) <+ on * (gm * (V(base_n, EN) - base_voltage) + cm * ddt(V(base_n, EN)));
        I(middle_n, VSS) <+ (gcs + cascode_conductance) * V(middle_n, VSS) + (ccs + cascode_capacitance) * ddt(V(middle_n, VSS));
        I(EN, VSS) <+ emitter_wiring * ddt(V(EN, VSS));
        I(base_n, EN) <+ white_noise(on * 2 * `P_Q * base_current, "ib_n");
        I(middle_n, EN) <+ white_noise(on * 2 * `P_Q * collector_current, "ic_n");
        I(OUTN, VSS) <+ on * output_scale * (forward_conductance * V(middle_n, VSS) + forward_capacitance * ddt(V(middle_n, VSS)));
        I(OUTN, middle_n) <+ white_noise(on * 2 * `P_Q * cascode_current, "ic2_n");
        I(VSS, middle_n) <+ white_noise(on * 2 * `P_Q * cascode_base_current, "ib2_n");
        I(VDD, OUTN) <+ V(VDD, OUTN) / load_resistance;
        I(VDD, OUTN) <+ white_noise(thermal_load, "load_n");
        I(OUTN, VSS) <+ load_capacitance * ddt(V(OUTN, VSS));
        I(OUTN, VSS) <+ white_noise(on * output_noise, "excess_n");
    end
endmodule
