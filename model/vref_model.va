`include "constants.vams"
`include "disciplines.vams"

// passes of the diode fixed point, each of which shrinks its error about fivefold at the code corners
`define PASSES 12

// temperature polynomial about tnom, c0 + c1 dT + c2 dT^2 + c3 dT^3
`define poly(c0, c1, c2, c3) ((c0) + dt * ((c1) + dt * ((c2) + dt * (c3))))

module vref_model(VDD, VSS, VREF, SLOPE0, SLOPE1, SLOPE2, SLOPE3, MAG0, MAG1, MAG2, MAG3, MAG4);
    inout VDD, VSS, VREF;
    input SLOPE0, SLOPE1, SLOPE2, SLOPE3, MAG0, MAG1, MAG2, MAG3, MAG4;
    electrical VDD, VSS, VREF, SLOPE0, SLOPE1, SLOPE2, SLOPE3, MAG0, MAG1, MAG2, MAG3, MAG4;

    parameter real tnom = 300.15 from (0:inf);
    parameter real vdd_fit = 1.2 from (0:inf);

    // diode M1 and the 1:8 pair at their own currents, at the fitted slope code
    parameter real slope_fit = 8 from [0:15];
    parameter real vgs1_0 = 0.2615;
    parameter real vgs1_1 = -0.3e-3;
    parameter real vgs1_2 = 0;
    parameter real vgs1_3 = 0;
    parameter real dvgs_0 = 0.0958;
    parameter real dvgs_1 = 0.38e-3;
    parameter real dvgs_2 = 0;
    parameter real dvgs_3 = 0;
    // diode laws of M1 and of the eight M2 about the fitted currents, VGS - VGS0 = VT (n x + k x^2) with
    // x = ln(I/I0), n and k each quadratic in dT. M1 sits in moderate inversion, where the slope codes
    // move n by 0.17 across their range, so a log slope alone missed the code corners at tt by up to 5.7 mV.
    parameter real n_m1_0 = 1.3 from (0:inf);
    parameter real n_m1_1 = 0;
    parameter real n_m1_2 = 0;
    parameter real k_m1_0 = 0;
    parameter real k_m1_1 = 0;
    parameter real k_m1_2 = 0;
    parameter real n_m2_0 = 1.3 from (0:inf);
    parameter real n_m2_1 = 0;
    parameter real n_m2_2 = 0;
    parameter real k_m2_0 = 0;
    parameter real k_m2_1 = 0;
    parameter real k_m2_2 = 0;

    // strings: R1a and R1b, R2 below tap 0 and one slope step, R3 below tap 0 and one magnitude step
    parameter real r1_0 = 336e3 from (0:inf);
    parameter real r1_tc1 = 170e-6;
    parameter real r1_tc2 = 0.4e-6;
    parameter real r2_base_0 = 433e3 from (0:inf);
    parameter real r2_base_tc1 = 170e-6;
    parameter real r2_base_tc2 = 0.4e-6;
    parameter real r2_step_0 = 4.41e3 from (0:inf);
    parameter real r2_step_tc1 = 170e-6;
    parameter real r2_step_tc2 = 0.4e-6;
    parameter real r3_base_0 = 380e3 from (0:inf);
    parameter real r3_base_tc1 = 170e-6;
    parameter real r3_base_tc2 = 0.4e-6;
    parameter real r3_step_0 = 5.02e3 from (0:inf);
    parameter real r3_step_tc1 = 170e-6;
    parameter real r3_step_tc2 = 0.4e-6;

    // output branch current over the R1b branch current, and its change with e above f
    parameter real mirror_0 = 1.0 from (0:inf);
    parameter real mirror_1 = 0;
    parameter real mirror_2 = 0;
    parameter real mirror_3 = 0;
    parameter real mirror_cascode = 0;

    // input offsets of vref_ota_p (tap above a) and vref_ota_n (e above f) in the loops
    parameter real offset_p_0 = 0;
    parameter real offset_p_1 = 0;
    parameter real offset_p_2 = 0;
    parameter real offset_p_3 = 0;
    parameter real offset_p_supply = 0;
    parameter real offset_n_0 = 0;
    parameter real offset_n_1 = 0;
    parameter real offset_n_2 = 0;
    parameter real offset_n_3 = 0;

    // supply gain of the core with ideal loops
    parameter real core_supply_gain = 0;

    // supply current
    parameter real idd_0 = 11e-6 from [0:inf);
    parameter real idd_1 = 0;
    parameter real idd_2 = 0;
    parameter real idd_3 = 0;
    parameter real idd_supply = 0;

    // output: sense tree resistance in series with the string below the tap, and the filter
    parameter real r_sense = 10e3 from [0:inf);
    parameter real c_out = 15e-12 from [0:inf);

    // start-up: lowest regulating supply, injector release level on node a and its current
    parameter real vdd_min = 0.8 from (0:inf);
    parameter real release_a = 0.15 from (0:inf);
    parameter real i_inject = 1e-6 from [0:inf);
    parameter real i_start = 0.3e-6 from [0:inf);
    // transition width of the pins, the supply enable and the release
    parameter real width = 0.01 from (0:inf);

    real dt, vdd, slope, mag, on, released;
    real r1, r2_step, r2_below, r_above, r2_below_fit, r3_below;
    real offset_p, offset_n, gain, gain_fit;
    real dvgs_fit, vgs1_fit, dvgs, vgs1, vgs2, i2, i1, i1_fit, i2_fit, i_branch, ratio_out, v_core;
    real n1, k1, n2, k2, x1, x2;
    integer pass;

    analog function real bit;
        input pin, supply, width;
        real pin, supply, width;
        begin
            bit = 0.5 * (1 + tanh((pin - 0.5 * supply) / width));
        end
    endfunction

    analog begin
        dt = $temperature - tnom;
        vdd = V(VDD, VSS);

        // trim codes, read against half the supply
        slope = bit(V(SLOPE0, VSS), vdd, width) + 2 * bit(V(SLOPE1, VSS), vdd, width)
              + 4 * bit(V(SLOPE2, VSS), vdd, width) + 8 * bit(V(SLOPE3, VSS), vdd, width);
        mag = bit(V(MAG0, VSS), vdd, width) + 2 * bit(V(MAG1, VSS), vdd, width) + 4 * bit(V(MAG2, VSS), vdd, width)
            + 8 * bit(V(MAG3, VSS), vdd, width) + 16 * bit(V(MAG4, VSS), vdd, width);

        // strings, SLOPE s selects tap 15 - s
        r1 = r1_0 * (1 + r1_tc1 * dt + r1_tc2 * dt * dt);
        r2_step = r2_step_0 * (1 + r2_step_tc1 * dt + r2_step_tc2 * dt * dt);
        r2_below = r2_base_0 * (1 + r2_base_tc1 * dt + r2_base_tc2 * dt * dt) + (15 - slope) * r2_step;
        r2_below_fit = r2_below + (slope - slope_fit) * r2_step;
        r_above = slope * r2_step;
        r3_below = r3_base_0 * (1 + r3_base_tc1 * dt + r3_base_tc2 * dt * dt)
                 + mag * r3_step_0 * (1 + r3_step_tc1 * dt + r3_step_tc2 * dt * dt);

        offset_p = `poly(offset_p_0, offset_p_1, offset_p_2, offset_p_3) + offset_p_supply * (vdd - vdd_fit);
        offset_n = `poly(offset_n_0, offset_n_1, offset_n_2, offset_n_3);

        // R1b carries tap/R1 and the part of R2 above the tap, so M1 takes (1 + R2 above/R1) of the R2 current
        gain = 1 + r_above / r1;
        gain_fit = 1 + slope_fit * r2_step / r1;
        vgs1_fit = `poly(vgs1_0, vgs1_1, vgs1_2, vgs1_3);
        dvgs_fit = `poly(dvgs_0, dvgs_1, dvgs_2, dvgs_3);
        i2_fit = dvgs_fit / r2_below_fit;
        i1_fit = gain_fit * i2_fit;

        // the offset and the slope code move both diodes from their fitted currents, solved by fixed point
        n1 = `poly(n_m1_0, n_m1_1, n_m1_2, 0);
        k1 = `poly(k_m1_0, k_m1_1, k_m1_2, 0);
        n2 = `poly(n_m2_0, n_m2_1, n_m2_2, 0);
        k2 = `poly(k_m2_0, k_m2_1, k_m2_2, 0);
        dvgs = dvgs_fit;
        vgs1 = vgs1_fit;
        for (pass = 0; pass < `PASSES; pass = pass + 1) begin
            i2 = (dvgs + offset_p) / r2_below;
            i1 = offset_p / r1 + gain * i2;
            x1 = ln(i1 / i1_fit);
            x2 = ln(i2 / i2_fit);
            vgs1 = vgs1_fit + $vt * x1 * (n1 + k1 * x1);
            vgs2 = vgs1_fit - dvgs_fit + $vt * x2 * (n2 + k2 * x2);
            dvgs = vgs1 - vgs2;
        end

        // ctat and ptat parts of the branch current, then the output mirror into R3
        i_branch = (vgs1 + offset_p) / r1 + gain * i2;
        ratio_out = `poly(mirror_0, mirror_1, mirror_2, mirror_3) * (1 + mirror_cascode * offset_n);
        v_core = ratio_out * i_branch * r3_below + core_supply_gain * (vdd - vdd_fit);

        // the injector holds until node a reaches its release level
        on = 0.5 * (1 + tanh((vdd - vdd_min) / width));
        released = 0.5 * (1 + tanh((on * vgs1 - release_a) / width));

        I(VREF, VSS) <+ (V(VREF, VSS) - on * v_core) / (r3_below + r_sense) + c_out * ddt(V(VREF, VSS));
        I(VDD, VSS) <+ on * (`poly(idd_0, idd_1, idd_2, idd_3) + idd_supply * (vdd - vdd_fit))
                     + (1 - released) * i_inject + released * i_start;
    end
endmodule
