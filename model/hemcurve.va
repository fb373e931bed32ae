`include "constants.vams"
`include "disciplines.vams"

module hemcurve_model(vbg, vref, vss);

inout vbg, vref, vss;
electrical vbg, vref, vss;

// unit npn13G2, vbic form
parameter real ln_is = -38.95;
parameter real ea = 1.066;
parameter real xis = 2.2;
parameter real nf = 1.023;
parameter real tnf = 1.8e-4;
parameter real beta_0 = 6.6;
parameter real beta_current = 0.12;
parameter real beta_current2 = 0.0;
parameter real beta_temperature = 0.0;
parameter real beta_cross = 0.0;

// core delta vbe over vt ln 8
parameter real gain = 1.023;
parameter real gain_tc = 2e-4;

// resistors at 27 C
parameter real r2 = 54.6e3 from (0:inf);
parameter real r2_tc1 = 170e-6;
parameter real r2_tc2 = 0.4e-6;
parameter real r34 = 1.36e3 from (0:inf);
parameter real r34_tc1 = 170e-6;
parameter real r34_tc2 = 0.4e-6;
parameter real r8 = 227e3 from (0:inf);
parameter real r8_tc1 = 170e-6;
parameter real r8_tc2 = 0.4e-6;
parameter real r5 = 30.1e3 from (0:inf);
parameter real r5_tc1 = 170e-6;
parameter real r5_tc2 = 0.4e-6;
parameter real r6 = 862e3 from (0:inf);
parameter real r6_tc1 = 170e-6;
parameter real r6_tc2 = 0.4e-6;
parameter real r7 = 1.44e6 from (0:inf);
parameter real r7_tc1 = -2300e-6;
parameter real r7_tc2 = 0.0;

// buffer's divider from vbg to vss at 27 C, its units and those below the tap
parameter real rd = 4.0e6 from (0:inf);
parameter real rd_tc1 = 170e-6;
parameter real rd_tc2 = 0.4e-6;
parameter integer divider_units = 5 from [1:inf);
parameter integer tap_units = 3 from [1:inf);

// trim ladder at 27 C: its resistance with every segment shorted, and what each
// segment adds when its switch opens (segment b holds 2^b units)
parameter real shorted = 50 from [0:inf);
parameter real segment0 = 850;
parameter real segment1 = 1700;
parameter real segment2 = 3400;
parameter real segment3 = 6800;
parameter real segment4 = 13600;

// mirror ratios to ic2, or to i_c for the _c sinks: cubic in t - 27 C and a leakage
// term that grows e-fold every leakage_kelvin up to 125 C
parameter real leakage_kelvin = 12 from (0:inf);
parameter real feed1_0 = 0.5, feed1_1 = 0, feed1_2 = 0, feed1_3 = 0, feed1_hot = 0;
parameter real feed2_0 = 0.5, feed2_1 = 0, feed2_2 = 0, feed2_3 = 0, feed2_hot = 0;
parameter real feed3_0 = 0.5, feed3_1 = 0, feed3_2 = 0, feed3_3 = 0, feed3_hot = 0;
parameter real pedestal_0 = 0.5, pedestal_1 = 0, pedestal_2 = 0, pedestal_3 = 0, pedestal_hot = 0;
parameter real sink1p_0 = 0.875, sink1p_1 = 0, sink1p_2 = 0, sink1p_3 = 0, sink1p_hot = 0;
parameter real sink2p_0 = 0.875, sink2p_1 = 0, sink2p_2 = 0, sink2p_3 = 0, sink2p_hot = 0;
parameter real sink3p_0 = 2.375, sink3p_1 = 0, sink3p_2 = 0, sink3p_3 = 0, sink3p_hot = 0;
parameter real sink1c_0 = 0.25, sink1c_1 = 0, sink1c_2 = 0, sink1c_3 = 0, sink1c_hot = 0;
parameter real sink2c_0 = 0.25, sink2c_1 = 0, sink2c_2 = 0, sink2c_3 = 0, sink2c_hot = 0;
parameter real sink3c_0 = 0.25, sink3c_1 = 0, sink3c_2 = 0, sink3c_3 = 0, sink3c_hot = 0;
parameter real sink_e3_0 = 1.0, sink_e3_1 = 0, sink_e3_2 = 0, sink_e3_3 = 0, sink_e3_hot = 0;
parameter real feed13_0 = 0.25, feed13_1 = 0, feed13_2 = 0, feed13_3 = 0, feed13_hot = 0;

// gm/id of the mirror devices, a (300.15 K / t) + b, in 1/V
parameter real gmid_p_a = 25, gmid_p_b = 0;
parameter real gmid_n_a = 25, gmid_n_b = 0;
parameter real gmid_pc_a = 25, gmid_pc_b = 0;
parameter real gmid_nc_a = 25, gmid_nc_b = 0;

// trim code and one mismatch sample
(* type="instance" *) parameter integer code = 0 from [-16:15];
(* type="instance" *) parameter real area_q1 = 1 from (0:inf);
(* type="instance" *) parameter real area_q2 = 1 from (0:inf);
(* type="instance" *) parameter real area_dense1 = 1 from (0:inf);
(* type="instance" *) parameter real area_dense2 = 1 from (0:inf);
(* type="instance" *) parameter real area_dense3 = 1 from (0:inf);
(* type="instance" *) parameter real area_sparse1 = 1 from (0:inf);
(* type="instance" *) parameter real area_sparse2 = 1 from (0:inf);
(* type="instance" *) parameter real area_sparse3 = 1 from (0:inf);
(* type="instance" *) parameter real area_q3 = 1 from (0:inf);
(* type="instance" *) parameter real area_q13 = 1 from (0:inf);
(* type="instance" *) parameter real vt_mp5 = 0;
(* type="instance" *) parameter real vt_mp7 = 0;
(* type="instance" *) parameter real vt_feed1 = 0;
(* type="instance" *) parameter real vt_feed2 = 0;
(* type="instance" *) parameter real vt_feed3 = 0;
(* type="instance" *) parameter real vt_pedestal = 0;
(* type="instance" *) parameter real vt_mpr = 0;
(* type="instance" *) parameter real vt_mnrp = 0;
(* type="instance" *) parameter real vt_sink1p = 0;
(* type="instance" *) parameter real vt_sink2p = 0;
(* type="instance" *) parameter real vt_sink3p = 0;
(* type="instance" *) parameter real vt_mp12 = 0;
(* type="instance" *) parameter real vt_mpq = 0;
(* type="instance" *) parameter real vt_mnrc = 0;
(* type="instance" *) parameter real vt_sink1c = 0;
(* type="instance" *) parameter real vt_sink2c = 0;
(* type="instance" *) parameter real vt_sink3c = 0;
(* type="instance" *) parameter real vt_mpo = 0;
(* type="instance" *) parameter real vt_mnro = 0;
(* type="instance" *) parameter real vt_mnso = 0;
(* type="instance" *) parameter real vt_mp11 = 0;
(* type="instance" *) parameter real error_r2 = 0 from (-1:inf);
(* type="instance" *) parameter real error_r34 = 0 from (-1:inf);
(* type="instance" *) parameter real error_r8 = 0 from (-1:inf);
(* type="instance" *) parameter real error_r5 = 0 from (-1:inf);
(* type="instance" *) parameter real error_r6 = 0 from (-1:inf);
(* type="instance" *) parameter real error_r7 = 0 from (-1:inf);
(* type="instance" *) parameter real error_rd = 0 from (-1:inf);
(* type="instance" *) parameter real error_segment0 = 0 from (-1:inf);
(* type="instance" *) parameter real error_segment1 = 0 from (-1:inf);
(* type="instance" *) parameter real error_segment2 = 0 from (-1:inf);
(* type="instance" *) parameter real error_segment3 = 0 from (-1:inf);
(* type="instance" *) parameter real error_segment4 = 0 from (-1:inf);

real t, vt, dt, nf_t, ln_is_t;
real gmid_p, gmid_n, gmid_pc, gmid_nc;
real rr2, rr34, rr8, rr5, rr6, rr7, rrd, rppd_scale, rtrim;
real ratio_core, delta_vbe, ip, ic2, ic1, ie1, irpt;
real ic13, vbe13, ic;
real feed1, feed2, feed3, pedestal, sink1, sink2, sink3, sink_e3;
real ie_sparse1, ie_sparse2, ie_sparse3, ie_dense1, ie_dense2, ie_dense3;
real vptat, emit2, base2, vbe1, vbe3, low, high, ie3;
real rsource, loading, vbg_loaded, divider_ratio;
integer word, bit0, bit1, bit2, bit3, bit4, step;

// vbe of a group of units at collector current i, summed area a
analog function real vbe;
    input i, a, nf_t, vt, ln_is_t;
    real i, a, nf_t, vt, ln_is_t;
    vbe = nf_t * vt * (ln(i / a) - ln_is_t);
endfunction

// beta of a unit at collector current i
analog function real beta;
    input i, t, b0, b1, b2, b3, b4;
    real i, t, b0, b1, b2, b3, b4, x, y;
    begin
        x = ln(i / 100e-9);
        y = 300.15 / t - 1;
        beta = exp(b0 + b1 * x + b2 * x * x + b3 * y + b4 * x * y);
    end
endfunction

analog function real share;
    input dt, scale, c0, c1, c2, c3, hot;
    real dt, scale, c0, c1, c2, c3, hot;
    share = c0 + dt * (c1 + dt * (c2 + dt * c3)) + hot * exp((dt + 300.15 - 398.15) / scale);
endfunction

analog function real collector;
    input ie, area, t, b0, b1, b2, b3, b4;
    real ie, area, t, b0, b1, b2, b3, b4, b;
    begin
        b = beta(ie / area, t, b0, b1, b2, b3, b4);
        collector = ie * b / (1 + b);
    end
endfunction

analog begin
    t = $temperature;
    vt = `P_K * t / `P_Q;
    dt = t - 300.15;

    // unit npn
    nf_t = nf * (1 + tnf * dt);
    ln_is_t = ln_is + xis / nf * ln(t / 300.15) + (t / 300.15 - 1) * ea / (nf * vt);

    // mirror gm/id
    gmid_p = gmid_p_a * 300.15 / t + gmid_p_b;
    gmid_n = gmid_n_a * 300.15 / t + gmid_n_b;
    gmid_pc = gmid_pc_a * 300.15 / t + gmid_pc_b;
    gmid_nc = gmid_nc_a * 300.15 / t + gmid_nc_b;

    // resistors
    rr2 = r2 * (1 + r2_tc1 * dt + r2_tc2 * dt * dt) * (1 + error_r2);
    rr34 = r34 * (1 + r34_tc1 * dt + r34_tc2 * dt * dt) * (1 + error_r34);
    rr8 = r8 * (1 + r8_tc1 * dt + r8_tc2 * dt * dt) * (1 + error_r8);
    rr5 = r5 * (1 + r5_tc1 * dt + r5_tc2 * dt * dt) * (1 + error_r5);
    rr6 = r6 * (1 + r6_tc1 * dt + r6_tc2 * dt * dt) * (1 + error_r6);
    rr7 = r7 * (1 + r7_tc1 * dt + r7_tc2 * dt * dt) * (1 + error_r7);
    rrd = rd * (1 + rd_tc1 * dt + rd_tc2 * dt * dt) * (1 + error_rd);

    // ladder, segment b in when its switch is open: bits 0 to 3 high, bit 4 low
    word = code < 0 ? code + 32 : code;
    bit0 = word % 2;
    bit1 = (word / 2) % 2;
    bit2 = (word / 4) % 2;
    bit3 = (word / 8) % 2;
    bit4 = (word / 16) % 2;
    rppd_scale = 1 + r34_tc1 * dt + r34_tc2 * dt * dt;
    rtrim = shorted + rppd_scale * (bit0 * segment0 * (1 + error_segment0) + bit1 * segment1 * (1 + error_segment1)
                                  + bit2 * segment2 * (1 + error_segment2) + bit3 * segment3 * (1 + error_segment3)
                                  + (1 - bit4) * segment4 * (1 + error_segment4));

    // core, r2 carries q2's emitter current i_p
    ratio_core = exp(gmid_p * (vt_mp5 - vt_mp7));
    delta_vbe = (gain + gain_tc * dt) * vt * ln(8) + nf_t * vt * ln(area_q2 / area_q1 * ratio_core);
    ip = delta_vbe / rr2;
    ic2 = collector(ip, 128 * area_q2, t, beta_0, beta_current, beta_current2, beta_temperature, beta_cross);
    ic1 = ic2 * ratio_core;
    ie1 = ic1 * (1 + 1 / beta(ic1 / (16 * area_q1), t, beta_0, beta_current, beta_current2, beta_temperature,
                                   beta_cross));

    // r_pt carries both emitter currents
    irpt = ie1 + ip;

    // ictat, i_c = vbe13 / r7 plus q13's base current
    ic13 = ic2 * share(dt, leakage_kelvin, feed13_0, feed13_1, feed13_2, feed13_3, feed13_hot) * exp(gmid_p * (vt_mp5 - vt_mp11));
    vbe13 = vbe(ic13, 2 * area_q13, nf_t, vt, ln_is_t);
    ic = vbe13 / rr7 + ic13 / beta(ic13 / (2 * area_q13), t, beta_0, beta_current, beta_current2,
                                  beta_temperature, beta_cross);

    // mirrored currents
    feed1 = ic2 * share(dt, leakage_kelvin, feed1_0, feed1_1, feed1_2, feed1_3, feed1_hot) * exp(gmid_p * (vt_mp5 - vt_feed1));
    feed2 = ic2 * share(dt, leakage_kelvin, feed2_0, feed2_1, feed2_2, feed2_3, feed2_hot) * exp(gmid_p * (vt_mp5 - vt_feed2));
    feed3 = ic2 * share(dt, leakage_kelvin, feed3_0, feed3_1, feed3_2, feed3_3, feed3_hot) * exp(gmid_p * (vt_mp5 - vt_feed3));
    pedestal = ic2 * share(dt, leakage_kelvin, pedestal_0, pedestal_1, pedestal_2, pedestal_3, pedestal_hot) * exp(gmid_p * (vt_mp5 - vt_pedestal));
    sink1 = ic2 * share(dt, leakage_kelvin, sink1p_0, sink1p_1, sink1p_2, sink1p_3, sink1p_hot) * exp(gmid_p * (vt_mp5 - vt_mpr) + gmid_n * (vt_mnrp - vt_sink1p))
          + ic * share(dt, leakage_kelvin, sink1c_0, sink1c_1, sink1c_2, sink1c_3, sink1c_hot) * exp(gmid_pc * (vt_mp12 - vt_mpq) + gmid_nc * (vt_mnrc - vt_sink1c));
    sink2 = ic2 * share(dt, leakage_kelvin, sink2p_0, sink2p_1, sink2p_2, sink2p_3, sink2p_hot) * exp(gmid_p * (vt_mp5 - vt_mpr) + gmid_n * (vt_mnrp - vt_sink2p))
          + ic * share(dt, leakage_kelvin, sink2c_0, sink2c_1, sink2c_2, sink2c_3, sink2c_hot) * exp(gmid_pc * (vt_mp12 - vt_mpq) + gmid_nc * (vt_mnrc - vt_sink2c));
    sink3 = ic2 * share(dt, leakage_kelvin, sink3p_0, sink3p_1, sink3p_2, sink3p_3, sink3p_hot) * exp(gmid_p * (vt_mp5 - vt_mpr) + gmid_n * (vt_mnrp - vt_sink3p))
          + ic * share(dt, leakage_kelvin, sink3c_0, sink3c_1, sink3c_2, sink3c_3, sink3c_hot) * exp(gmid_pc * (vt_mp12 - vt_mpq) + gmid_nc * (vt_mnrc - vt_sink3c));
    sink_e3 = ic2 * share(dt, leakage_kelvin, sink_e3_0, sink_e3_1, sink_e3_2, sink_e3_3, sink_e3_hot) * exp(gmid_p * (vt_mp5 - vt_mpo) + gmid_n * (vt_mnro - vt_mnso));

    // stack from the top: each sink takes its sparse emitter and the next dense emitter,
    // the top one the r_pt current, and each dense feed also supplies its sparse bases
    ie_sparse3 = sink3 - irpt;
    ie_dense3 = feed3 - ie_sparse3 / (1 + beta(ie_sparse3 / (16 * area_sparse3), t, beta_0, beta_current, beta_current2,
                                                 beta_temperature, beta_cross));
    ie_sparse2 = sink2 - ie_dense3;
    ie_dense2 = feed2 - ie_sparse2 / (1 + beta(ie_sparse2 / (16 * area_sparse2), t, beta_0, beta_current, beta_current2,
                                                 beta_temperature, beta_cross));
    ie_sparse1 = sink1 - ie_dense2;
    ie_dense1 = feed1 - ie_sparse1 / (1 + beta(ie_sparse1 / (16 * area_sparse1), t, beta_0, beta_current, beta_current2,
                                                 beta_temperature, beta_cross));

    // pedestal and the three pairs
    vptat = rr8 * (pedestal + ie_dense1)
          + vbe(collector(ie_dense1, 2 * area_dense1, t, beta_0, beta_current, beta_current2, beta_temperature, beta_cross),
                2 * area_dense1, nf_t, vt, ln_is_t)
          - vbe(collector(ie_sparse1, 16 * area_sparse1, t, beta_0, beta_current, beta_current2, beta_temperature, beta_cross),
                16 * area_sparse1, nf_t, vt, ln_is_t)
          + vbe(collector(ie_dense2, 2 * area_dense2, t, beta_0, beta_current, beta_current2, beta_temperature, beta_cross),
                2 * area_dense2, nf_t, vt, ln_is_t)
          - vbe(collector(ie_sparse2, 16 * area_sparse2, t, beta_0, beta_current, beta_current2, beta_temperature, beta_cross),
                16 * area_sparse2, nf_t, vt, ln_is_t)
          + vbe(collector(ie_dense3, 2 * area_dense3, t, beta_0, beta_current, beta_current2, beta_temperature, beta_cross),
                2 * area_dense3, nf_t, vt, ln_is_t)
          - vbe(collector(ie_sparse3, 16 * area_sparse3, t, beta_0, beta_current, beta_current2, beta_temperature, beta_cross),
                16 * area_sparse3, nf_t, vt, ln_is_t);

    // r_pt and q1
    emit2 = vptat + (rr34 + rtrim) * irpt;
    vbe1 = vbe(ic1, 16 * area_q1, nf_t, vt, ln_is_t);
    base2 = emit2 + vbe1;

    // r5 and r6 seen from vbg with e3 held, against the buffer's divider
    rsource = rr5 * rr6 / (rr5 + rr6);
    loading = rrd / (rrd + rsource);

    // q3 carries the e3 sink less the r6 current; bisection, because at -40 C
    // r6 takes nearly all of the sink and a fixed-point step does not settle
    low = 0.1;
    high = 1.2;
    for (step = 0; step < 60; step = step + 1) begin
        vbe3 = (low + high) / 2;
        vbg_loaded = (base2 - rr5 / (rr5 + rr6) * vbe3) * loading;
        ie3 = sink_e3 - (vbg_loaded - base2 + vbe3) / rr6;
        if (ie3 <= 0)
            high = vbe3;
        else if (vbe(collector(ie3, 2 * area_q3, t, beta_0, beta_current, beta_current2, beta_temperature, beta_cross),
                     2 * area_q3, nf_t, vt, ln_is_t) > vbe3)
            low = vbe3;
        else
            high = vbe3;
    end

    vbg_loaded = (base2 - rr5 / (rr5 + rr6) * vbe3) * loading;
    V(vbg, vss) <+ vbg_loaded;

    // buffered output, the divider's tap; a quotient of the two integers would be zero
    divider_ratio = 1.0 * tap_units / divider_units;
    V(vref, vss) <+ divider_ratio * vbg_loaded;
end

endmodule
