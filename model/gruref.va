// gruref_model: behavioural model of the gruref current-mode bandgap reference.
// The core current is I = VBE1/R1 + (VT ln N + g_os vos)/R0, mirrored into the output string,
// and VREF is that current times the string resistance below the selected tap, trim switches
// included. A start-up state, released above a supply threshold, gates VREF and most of the
// supply current, so the model draws nothing and gives 0 V at VDD = 0. PD high resets it and
// leaves a leakage current, and after PD falls it starts again with its own time constant.
// The defaults are the model bench's fit at the typical corner (tt, 1.2 V, 27 C).

`include "constants.vams"
`include "disciplines.vams"

module gruref_model(vdd, vss, range, vref,
    code050_6, code050_5, code050_4, code050_3, code050_2, code050_1, code050_0,
    code080_6, code080_5, code080_4, code080_3, code080_2, code080_1, code080_0, pd);

inout vdd, vss, range, vref;
inout code050_6, code050_5, code050_4, code050_3, code050_2, code050_1, code050_0;
inout code080_6, code080_5, code080_4, code080_3, code080_2, code080_1, code080_0;
inout pd;
electrical vdd, vss, range, vref;
electrical code050_6, code050_5, code050_4, code050_3, code050_2, code050_1, code050_0;
electrical code080_6, code080_5, code080_4, code080_3, code080_2, code080_1, code080_0;
electrical pd;

// start-up states and the memory of a power-down, in volts from 0 to 1
electrical start1, start2, woke;

// VBE1 at 27 C, its slope and curvature
parameter real vbe0 = 0.5986797 from (0:1.2);
parameter real vbe_slope = -0.001486961;
parameter real vbe_curv = 1.504374;

// PTAT term: ln of the density ratio and the amplifier offset V(nb) - V(na) referred to it
parameter real ln_ratio = 2.128468 from (0:inf);
parameter real ln_tc = 0.0001660859;
parameter real vos = 6.721675e-05;
parameter real vos_tc = 3.196825e-07;
parameter real g_os = 1.264875;

// resistors in rhigh units, the trim sections b0 to b6 below both taps
parameter real n0 = 16 from (0:inf);
parameter real n1 = 123 from (0:inf);
parameter real n_top = 88 from (0:inf);
parameter real n_t050 = 52 from (0:inf);
parameter real weight_b0 = 0.125 from [0:inf);
parameter real weight_b1 = 0.25 from [0:inf);
parameter real weight_b2 = 0.5 from [0:inf);
parameter real weight_b3 = 1 from [0:inf);
parameter real weight_b4 = 2 from [0:inf);
parameter real weight_b5 = 4 from [0:inf);
parameter real weight_b6 = 8 from [0:inf);
parameter real r_unit = 5333.603 from (0:inf);
parameter real r_tc1 = -0.002299891;
parameter real r_tc2 = 2.098484e-06;

// closed trim switches, b0 to b5 and the narrower b6
parameter real r_sw = 4.121183 from [0:inf);
parameter real r_sw6 = 49.48696 from [0:inf);
parameter real sw_tc1 = 0.003130171;

// M3/M1 ratio and its slope
parameter real mirror = 0.999881 from (0:inf);
parameter real mirror_tc = -8.78676e-07;

// VREF against supply, relative to its value at vdd0
parameter real vdd0 = 1.2 from (0:inf);
parameter real psr = 0.00175921;
parameter real v_head = 0.9450971;
parameter real k_head = 0.8664712 from (0:inf);
parameter real w_head = 0.03065203 from (0:inf);

// start-up release and delay
parameter real v_release = 0.753234 from (0:inf);
parameter real w_release = 0.01 from (0:inf);
parameter real tau_start = 2.05068e-06 from (0:inf);

// power-down: start-up time constant after PD falls, the time for which a power-down is
// remembered, how much faster than they rise the states reset, and the VREF pull-down
parameter real tau_wake = 6e-6 from (0:inf);
parameter real tau_memory = 1e-3 from (0:inf);
parameter real reset_speed = 1000 from (1:inf);
parameter real r_off = 20e3 from (0:inf);

// supply current: share proportional to the core current, the rest, and the pre-release draw
parameter real idd_gain = 4.25 from [0:inf);
parameter real idd_fixed = 1.70575e-06;
parameter real idd_slope = 3.326804e-06;
parameter real idd_pre = 4.984213e-07 from [0:inf);
parameter real v_pre = 0.1294961 from (0:inf);
parameter real w_supply = 0.05 from (0:inf);
parameter real idd_off = 10e-9 from [0:inf);

// logic threshold width
parameter real w_logic = 0.02 from (0:inf);

real supply, t_kelvin, dt, vt, vbe1, r, core_current, out_current;
real sel, b6, b5, b4, b3, b2, b1, b0;
real tap_units, r_switches, r_tap, gate, state, shape, vref_target, offset, ratio;
real down, released, after_pd, tau;
real idd_work, idd;

analog function real bit;
    input level, threshold, width;
    real level, threshold, width;
    bit = 0.5 * (1 + tanh((level - threshold) / width));
endfunction

// soft minimum of a and b, exact to w exp(-|a - b| / w)
analog function real smooth_min;
    input a, b, w;
    real a, b, w;
    smooth_min = min(a, b) - w * ln(1 + exp(-abs(a - b) / w));
endfunction

analog function real smooth_max;
    input a, b, w;
    real a, b, w;
    smooth_max = max(a, b) + w * ln(1 + exp(-abs(a - b) / w));
endfunction

analog begin
    supply = V(vdd, vss);
    t_kelvin = $temperature;
    dt = t_kelvin - 300.15;
    vt = $vt;

    // core
    vbe1 = vbe0 + vbe_slope * dt + vbe_curv * `P_K / `P_Q * (dt - t_kelvin * ln(t_kelvin / 300.15));
    r = r_unit * (1 + r_tc1 * dt + r_tc2 * dt * dt);
    ratio = ln_ratio * (1 + ln_tc * dt);
    offset = vos + vos_tc * dt;
    core_current = (vbe1 / n1 + (vt * ratio + g_os * offset) / n0) / r;
    out_current = core_current * mirror * (1 + mirror_tc * dt);

    // code bits of the selected range
    sel = bit(V(range, vss), supply / 2, w_logic);
    b6 = sel * bit(V(code080_6, vss), supply / 2, w_logic) + (1 - sel) * bit(V(code050_6, vss), supply / 2, w_logic);
    b5 = sel * bit(V(code080_5, vss), supply / 2, w_logic) + (1 - sel) * bit(V(code050_5, vss), supply / 2, w_logic);
    b4 = sel * bit(V(code080_4, vss), supply / 2, w_logic) + (1 - sel) * bit(V(code050_4, vss), supply / 2, w_logic);
    b3 = sel * bit(V(code080_3, vss), supply / 2, w_logic) + (1 - sel) * bit(V(code050_3, vss), supply / 2, w_logic);
    b2 = sel * bit(V(code080_2, vss), supply / 2, w_logic) + (1 - sel) * bit(V(code050_2, vss), supply / 2, w_logic);
    b1 = sel * bit(V(code080_1, vss), supply / 2, w_logic) + (1 - sel) * bit(V(code050_1, vss), supply / 2, w_logic);
    b0 = sel * bit(V(code080_0, vss), supply / 2, w_logic) + (1 - sel) * bit(V(code050_0, vss), supply / 2, w_logic);

    // string below the tap
    tap_units = sel * n_top + (1 - sel) * n_t050
        + weight_b6 * b6 + weight_b5 * b5 + weight_b4 * b4 + weight_b3 * b3
        + weight_b2 * b2 + weight_b1 * b1 + weight_b0 * b0;
    r_switches = (r_sw6 * (1 - b6) + r_sw * (6 - b5 - b4 - b3 - b2 - b1 - b0)) * (1 + sw_tc1 * dt);
    r_tap = tap_units * r + r_switches;

    // power-down resets everything at once; it counts only above the release supply, so a
    // supply ramp from zero is never taken for a restart after PD
    released = bit(supply, v_release, w_release);
    down = released * bit(V(pd, vss), supply / 2, w_logic);

    // a power-down is remembered for about tau_memory, so the restart after it takes tau_wake
    I(woke, vss) <+ ddt(tau_memory * V(woke, vss));
    I(woke, vss) <+ V(woke, vss) + reset_speed * down * (V(woke, vss) - 1);
    after_pd = bit(V(woke, vss), 0.5, 0.05);
    tau = tau_start + (tau_wake - tau_start) * after_pd;

    // start-up: two first-order stages after the release threshold
    gate = released * (1 - down);
    I(start1, vss) <+ (1 + reset_speed * down) * V(start1, vss) - gate;
    I(start1, vss) <+ tau * ddt(V(start1, vss));
    I(start2, vss) <+ (1 + reset_speed * down) * V(start2, vss) - V(start1, vss);
    I(start2, vss) <+ tau * ddt(V(start2, vss));
    state = V(start2, vss);

    // headroom of the mirror and the string at low supply
    shape = smooth_min(1 + psr * (supply - vdd0), 1 + k_head * (supply - v_head), w_head);
    shape = smooth_max(shape, 0, 0.01);
    vref_target = state * shape * out_current * r_tap;
    I(vref, vss) <+ (V(vref, vss) - vref_target) / r_tap;
    I(vref, vss) <+ down * V(vref, vss) / r_off;

    // supply current, zero at zero supply
    idd_work = idd_gain * core_current + idd_fixed + idd_slope * (supply - vdd0);
    idd = state * idd_work
        + (1 - state) * (down * idd_off + (1 - down) * idd_pre * exp(min((supply - v_release) / v_pre, 5)));
    I(vdd, vss) <+ idd * pow(tanh(supply / w_supply), 2);
end

endmodule
