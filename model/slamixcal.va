// ============================================================================
// slamixcal.va: behavioural model of the mixer's analog path
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

// Logic level of a node, 0 to 1 about vdd/2. Written as 0.5 + 0.5 tanh(), the
// sum of the six bit levels read one code low once compiled by OpenVAF, so the
// logistic form is used.
`define HIGH(node) (1.0 / (1.0 + exp(-(V(node) - vdd / 2.0) / (0.01 * vdd))))

// ----------------------------------------------------------------------------
// RF and LO to the IF pins, with offset trim
// ----------------------------------------------------------------------------

// Differential IF behind the followers, from the RF source's open-circuit voltage x:
//   v_if = gain * (pi/2) * s(lo) * (x - (4/3) x^3 / a_ip3^2)  through one IF pole
//        + (off_p - off_n) - dac_step * (code - dac_center)
// s(lo) is a smooth sign of the LO, so the 45 MHz term of v_if is gain * x and
// a two-tone of open-circuit amplitude a_ip3 a tone gives equal IF and IM3 lines.
// a_ip3 follows from the IIP3 as available power of the 100 Ohm source,
// P = a^2 / (8 * 100 Ohm).
//
// Each IF pin is a follower linearised at its operating point: a source of
// if_level plus its share of v_if behind r_out, which also delivers i_level,
// the current of the next stage at if_level. gain, the offsets and dac_step are
// therefore open-circuit figures, and the next stage divides them by
// 1 + r_out / R_load.

module slamixcal_path (rf_p, rf_n, lo_p, lo_n, d5, d4, d3, d2, d1, d0, if_p, if_n);
    inout rf_p, rf_n, lo_p, lo_n, d5, d4, d3, d2, d1, d0, if_p, if_n;
    electrical rf_p, rf_n, lo_p, lo_n, d5, d4, d3, d2, d1, d0, if_p, if_n;
    electrical if_diff;

    // conversion
    parameter real gain       = 4.0      from (0:inf);    // V/V, RF source to IF pins
    parameter real iip3_dbm   = -8.0;                     // dBm, available power a tone
    parameter real f_pole     = 300e6    from (0:inf);    // Hz, IF pole
    parameter real v_switch   = 10e-3    from (0:inf);    // V, LO width of the quad's switch-over

    // output
    parameter real if_level   = 0.28;                     // V, IF common mode
    parameter real off_p      = 0.0;                      // V, offset of if_p
    parameter real off_n      = 0.0;                      // V, offset of if_n
    parameter real r_out      = 50.0     from (0:inf);    // Ohm, follower output
    parameter real i_level    = 0.0;                      // A, next stage's current at if_level

    // trim DAC
    parameter real dac_step   = 0.9e-3   from [0:inf);    // V differential per code
    parameter real dac_center = 31.5;                     // code of zero DAC offset
    parameter real vdd        = 1.2      from (0:inf);    // V, logic high of d5..d0

    real a_ip3, x, s, y, code, v_target;

    analog begin
        a_ip3 = sqrt(8.0 * 100.0 * pow(10.0, iip3_dbm / 10.0) * 1e-3);

        // mixing
        x = V(rf_p, rf_n);
        s = tanh(V(lo_p, lo_n) / v_switch);
        y = gain * `M_PI / 2.0 * s * (x - 4.0 / 3.0 * x * x * x / (a_ip3 * a_ip3));

        // IF pole
        I(if_diff) <+ V(if_diff) - y;
        I(if_diff) <+ ddt(V(if_diff)) / (2.0 * `M_PI * f_pole);

        // code from the bit levels
        code = 32.0 * `HIGH(d5) + 16.0 * `HIGH(d4) + 8.0 * `HIGH(d3)
             +  4.0 * `HIGH(d2) +  2.0 * `HIGH(d1) +       `HIGH(d0);

        // IF pins
        v_target = V(if_diff) - dac_step * (code - dac_center);
        I(if_p) <+ (V(if_p) - (if_level + off_p + v_target / 2.0)) / r_out - i_level;
        I(if_n) <+ (V(if_n) - (if_level + off_n - v_target / 2.0)) / r_out - i_level;
    end
endmodule

// ----------------------------------------------------------------------------
// Comparator at the IF pins
// ----------------------------------------------------------------------------

// The StrongARM latch and its SR latch are clocked. Here q follows the filtered
// input difference continuously, and the SAR samples it on its own clock edge.

module slamixcal_cmp (inp, inn, en, q);
    inout inp, inn, en, q;
    electrical inp, inn, en, q;
    electrical filtered;

    parameter real offset     = 0.0;                      // V, input-referred
    parameter real f_input    = 30e6     from (0:inf);    // Hz, input low-pass
    parameter real resolution = 20e-6    from (0:inf);    // V, width of the decision
    parameter real vdd        = 1.2      from (0:inf);    // V, logic high of q and en

    real enabled;

    analog begin
        I(filtered) <+ V(filtered) - V(inp, inn);
        I(filtered) <+ ddt(V(filtered)) / (2.0 * `M_PI * f_input);

        enabled = `HIGH(en);
        V(q) <+ enabled * vdd * (0.5 + 0.5 * tanh((V(filtered) - offset) / resolution));
    end
endmodule
