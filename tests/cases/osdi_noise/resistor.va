// Resistor with its thermal noise and an extra white noise current, for the OSDI noise test.
`include "constants.vams"
`include "disciplines.vams"

module noisy_resistor(a, b);
    inout a, b;
    electrical a, b;
    parameter real r = 1k;
    parameter real extra = 0;   // A^2/Hz

    analog begin
        I(a, b) <+ V(a, b) / r;
        I(a, b) <+ white_noise(4 * `P_K * $temperature / r, "thermal");
        I(a, b) <+ white_noise(extra, "extra");
    end
endmodule
