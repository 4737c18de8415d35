`include "disciplines.vams"
`include "constants.vams"

module eista(vdd, vss, in, out, vcm, iref, b0, b1, b2, b3, b4, b5, b6, b7, refsel, pd);
    inout vdd, vss, in, out, vcm, iref, b0, b1, b2, b3, b4, b5, b6, b7, refsel, pd;
    electrical vdd, vss, in, out, vcm, iref, b0, b1, b2, b3, b4, b5, b6, b7, refsel, pd;
    electrical y, dy, z;

    // response at node b
    parameter real f0_hz = 1e6 from (0:inf);
    parameter real q = 0.7071 from (0:inf);
    parameter real gain = 1.0 from (0:inf);
    parameter real alpha = 0.55 from (0:1];
    parameter real code_nominal = 64 from [1:255];
    parameter real iref_nominal_a = 10e-6 from (0:inf);

    // buffer and levels
    parameter real buffer_gain = 1.0 from (0:inf);
    parameter real buffer_pole_hz = 50e6 from (0:inf);
    parameter real out_offset_v = 0.0;
    parameter real out_ohm = 10 from (0:inf);
    parameter real vcm_ratio = 0.5 from (0:1);
    parameter real vcm_ohm = 50e3 from (0:inf);
    parameter real vcm_f = 0 from [0:inf);
    parameter real hold_ohm = 1e3 from (0:inf);

    // iref pin, reference, supply
    parameter real iref_pin_v = 1.0 from (0:inf);
    parameter real iref_reference_a = 10e-6 from [0:inf);
    parameter real idd_a = 200e-6 from [0:inf);
    parameter real idd_pd_a = 0 from [0:inf);

    // noise densities in V/sqrt(Hz)
    parameter real noise_in = 0 from [0:inf);
    parameter real noise_out = 0 from [0:inf);

    // internal states scaled by a 1 nF unit so that their conductances look like a circuit's
    localparam real unit_f = 1e-9;
    localparam real floor_hz = 1.0;

    real supply, threshold, code, on, select, current, omega, level, drive, pole;

    analog begin
        supply = V(vdd, vss);
        threshold = supply / 2;

        // static code and mode levels
        code = (V(b0, vss) > threshold) + 2 * (V(b1, vss) > threshold) + 4 * (V(b2, vss) > threshold)
             + 8 * (V(b3, vss) > threshold) + 16 * (V(b4, vss) > threshold) + 32 * (V(b5, vss) > threshold)
             + 64 * (V(b6, vss) > threshold) + 128 * (V(b7, vss) > threshold);
        on = V(pd, vss) > threshold ? 0 : 1;
        select = V(refsel, vss) > threshold ? 1 : 0;

        // dac reference current
        I(iref, vss) <+ on * (1 - select) * V(iref, vss) * iref_nominal_a / iref_pin_v;
        current = select ? iref_reference_a : max(V(iref, vss), 0) * iref_nominal_a / iref_pin_v;

        // f0 from code and current, floored so that code 0 still leaves a solvable circuit
        omega = `M_TWO_PI * max(f0_hz * pow(max(code * current, 0) / (code_nominal * iref_nominal_a), alpha), floor_hz);
        pole = `M_TWO_PI * buffer_pole_hz;
        level = vcm_ratio * supply;

        // biquad at node b, relative to the divider level
        I(y) <+ unit_f * ddt(V(y)) - unit_f * omega * V(dy);
        I(dy) <+ unit_f * ddt(V(dy)) - unit_f * omega * (gain * (V(in, vss) - level) - V(y) - V(dy) / q);
        I(dy) <+ white_noise(pow(unit_f * omega * gain * noise_in, 2), "core");

        // buffer pole
        I(z) <+ unit_f * ddt(V(z)) - unit_f * pole * (V(y) - V(z));

        // out and vcm, held at vss in power-down
        drive = on * (level + out_offset_v + buffer_gain * V(z));
        I(out, vss) <+ (V(out, vss) - drive) / (on ? out_ohm : hold_ohm);
        I(out, vss) <+ white_noise(on * pow(noise_out / out_ohm, 2), "buffer");
        I(vcm, vss) <+ (V(vcm, vss) - on * level) / (on ? vcm_ohm : hold_ohm) + vcm_f * ddt(V(vcm, vss));
        I(vcm, vss) <+ white_noise(on * 4 * `P_K * $temperature / vcm_ohm, "divider");

        I(vdd, vss) <+ on ? idd_a : idd_pd_a;
    end
endmodule
