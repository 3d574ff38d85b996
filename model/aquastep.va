// Aquastep as a small-signal two-port whose 32 gain codes come from the five gain pins.

`include "disciplines.vams"
`include "constants.vams"

module aquastep_model(rfin, rfout, g4, g3, g2, g1, g0, vdd, vss);
    inout rfin, rfout, g4, g3, g2, g1, g0, vdd, vss;
    electrical rfin, rfout, g4, g3, g2, g1, g0, vdd, vss;

    // LNA input, first tank, VGA1, second tank, VGA2, VGA2's output node, buffer
    electrical lna_in, lna_gate, lna_source, t1, gate1, a1, s1, t2, gate2, a2, s2, t3, buf_source, buf_drain;
    // supply branches of the first tank, VGA1's tank and dump, VGA2's feed and dump, the buffer's load
    electrical lna, v1, d1, v2, d2, vload, damp, supply_dc;
    // coil currents, one volt per ampere
    electrical i_lg, i_ls, i_tank1, i_tank2, i_feed, i_lm1, i_lm2;

    parameter real f0 = 2.44e9;
    parameter real idd = 13.3e-3;       // the IP's supply current at the corner

    // COILS
    parameter real coil_q = 10.0;
    parameter real coil_end = 1e-5;     // farad per henry at each end
    parameter real lg = 7.6e-9;
    parameter real ls = 1e-9;
    parameter real tank_l = 3e-9;
    parameter real feed_l = 5e-9;
    parameter real lm1 = 1e-9;
    parameter real lm2 = 0.75e-9;
    parameter real cw_a1 = 2.5e-15;     // wires from each core to its coil
    parameter real cw_s1 = 2.5e-15;
    parameter real cw_a2 = 2.5e-15;
    parameter real cw_s2 = 2.5e-15;

    // LNA
    // A complex value is realised at f0 as its real part and a quadrature part that scales with frequency.
    parameter real c_rfin = 30e-15;
    parameter real cin_lna = 3e-12;     // input MIM, after Lg
    parameter real gg_lna = 1e-4;       // gate node to VSS
    parameter real cg_lna = 50e-15;
    parameter real cgs_lna = 300e-15;   // input device with its MIM extension
    parameter real gm_lna_re = 0.05;
    parameter real gm_lna_im = 0.0;
    parameter real cs_lna = 50e-15;     // source node to VSS, besides Ls
    parameter real trans_lna_re = -0.05; // current into the first tank per volt of the input device's gate to source
    parameter real trans_lna_im = 0.0;
    parameter real g_lna_out = 0.0;     // cascode's own output admittance at the first tank
    parameter real c_lna_out = 0.0;

    // VGA1
    parameter integer cascode1 = 10;
    parameter integer dump1 = 1;
    parameter real gm1_re = 0.025;      // transconductor at the highest code
    parameter real gm1_im = 0.0;
    parameter real gamma1 = 0.0;        // it goes as (units conducting) ** gamma1
    parameter real cgd1 = 0.0;
    parameter real ca1 = 0.0;
    parameter real gtop1 = 0.02;        // every conducting unit together at the highest code, by the switch units' law
    parameter real ntop1 = 14;
    parameter real beta1 = 0.5;
    parameter real gctop1 = 0.0143;     // Mc at the highest code, as (n / ntop) ** betac1
    parameter real betac1 = -0.5;
    parameter real gdtop1 = 0.00143;    // Md with the rest of node A's load, as (n / ntop) ** betad1
    parameter real betad1 = -0.5;
    parameter real rho1 = 0.0;          // an on switch unit's pull from the output, per its own conductance
    parameter real rhoc1 = 0.0;         // the same for Mc
    parameter real cao1 = 0.0;          // node A to the output
    parameter real cso1 = 0.0;          // node S to the output
    parameter real cs0_1 = 0.0;
    parameter real csunit1 = 0.0;
    parameter real cc1 = 1e-12;         // coupling from the first tank
    parameter real cg1 = 0.0;
    parameter real gg1 = 0.0;
    parameter real gt1 = 0.01;          // first tank
    parameter real ct1 = 1e-12;
    parameter real etac1_re = 1.0;      // share of each path's current that leaves at the output
    parameter real etac1_im = 0.0;
    parameter real etas1_re = 1.0;
    parameter real etas1_im = 0.0;
    parameter real g_out1 = 0.0;        // the core's own output admittance with no switch on
    parameter real c_out1 = 0.0;
    parameter real g_out_unit1 = 0.0;   // added by each switch unit that is on
    parameter real c_out_unit1 = 0.0;
    parameter real etad1_re = 1.0;      // share of Md's current that reaches the dump's supply branch
    parameter real etad1_im = 0.0;

    // VGA2
    parameter integer cascode2 = 2;
    parameter integer dump2 = 22;
    parameter real gm2_re = 0.025;
    parameter real gm2_im = 0.0;
    parameter real gamma2 = 0.0;
    parameter real cgd2 = 0.0;
    parameter real ca2 = 0.0;
    parameter real gtop2 = 0.02;
    parameter real ntop2 = 52;
    parameter real beta2 = 0.5;
    parameter real gctop2 = 0.00077;
    parameter real betac2 = -0.5;
    parameter real gdtop2 = 0.00846;
    parameter real betad2 = -0.5;
    parameter real rho2 = 0.0;
    parameter real rhoc2 = 0.0;
    parameter real cao2 = 0.0;
    parameter real cso2 = 0.0;
    parameter real cs0_2 = 0.0;
    parameter real csunit2 = 0.0;
    parameter real cc2 = 1e-12;
    parameter real cg2 = 0.0;
    parameter real gg2 = 0.0;
    parameter real gt2 = 0.01;          // second tank
    parameter real ct2 = 1e-12;
    parameter real etac2_re = 1.0;
    parameter real etac2_im = 0.0;
    parameter real etas2_re = 1.0;
    parameter real etas2_im = 0.0;
    parameter real g_out2 = 0.0;
    parameter real c_out2 = 0.0;
    parameter real g_out_unit2 = 0.0;
    parameter real c_out_unit2 = 0.0;
    parameter real etad2_re = 1.0;
    parameter real etad2_im = 0.0;
    parameter real gload = 0.0;         // VGA2's output node to VSS, besides the buffer
    parameter real cload = 25e-15;

    // BUFFER
    parameter real cin_buf = 3e-12;     // from VGA2's output node to the common-gate source
    parameter real gs_buf = 1e-3;       // source node to VSS: the tail
    parameter real cs_buf = 50e-15;
    parameter real gm_buf_re = 0.02;
    parameter real gm_buf_im = 0.0;
    parameter real gl_buf = 0.02;       // load resistor to its branch
    parameter real cd_buf = 50e-15;
    parameter real cout_buf = 10e-12;   // drain to RFOUT
    parameter real c_rfout = 30e-15;

    // SUPPLY
    // Each branch is a resistor from VDD and a capacitor to VSS; the damping leg is in series.
    parameter real gbr_lna = 0.1;
    parameter real cbr_lna = 20e-12;
    parameter real gbr_v1 = 0.1;
    parameter real cbr_v1 = 10e-12;
    parameter real gbr_d1 = 0.1;
    parameter real cbr_d1 = 10e-12;
    parameter real gbr_v2 = 0.1;
    parameter real cbr_v2 = 10e-12;
    parameter real gbr_d2 = 0.1;
    parameter real cbr_d2 = 30e-12;
    parameter real gbr_buf = 0.1;
    parameter real cbr_buf = 20e-12;
    parameter real rdamp = 2.4;
    parameter real cdamp = 39e-12;
    // The branches see VDD less its own average over supply_tau, so no DC flows in them and
    // every internal node sits at 0 V. The supply current is idd alone.
    parameter real supply_tau = 1e-6;

    // GAIN PINS
    parameter real pin_slope = 0.02;    // volts; a pin reads high above half of VDD

    // A fitted conductance held at its bound of zero leaves its node reached only through
    // capacitors, with no DC level. Each such node has this leak to VSS, a millionth of a port's.
    parameter real g_leak = 1e-9;

    real w0, half, b0, b1, b2, b3, b4, ripple, vgs_lna;
    real on1, on2, unit1, unit2, gc1, gd1, gon1, gc2, gd2, gon2, gm_scale1, gm_scale2;

    analog begin
        w0 = 2 * `M_PI * f0;

        // CODE
        half = V(vdd, vss) / 2;
        b0 = 1 / (1 + limexp(-(V(g0, vss) - half) / pin_slope));
        b1 = 1 / (1 + limexp(-(V(g1, vss) - half) / pin_slope));
        b2 = 1 / (1 + limexp(-(V(g2, vss) - half) / pin_slope));
        b3 = 1 / (1 + limexp(-(V(g3, vss) - half) / pin_slope));
        b4 = 1 / (1 + limexp(-(V(g4, vss) - half) / pin_slope));

        // UNITS
        // The conducting units share the transconductor's current, so together they give
        // gtop * (n / ntop) ** beta.
        on1 = b0 + 2 * b1;
        on2 = 4 * b2 + 8 * b3 + 16 * b4;
        unit1 = gtop1 * pow((cascode1 + dump1 + on1) / ntop1, beta1) / (cascode1 + dump1 + on1);
        unit2 = gtop2 * pow((cascode2 + dump2 + on2) / ntop2, beta2) / (cascode2 + dump2 + on2);
        gon1 = on1 * unit1;
        gon2 = on2 * unit2;
        // Mc, and Md with the rest of node A's load, each follow a law of their own, and node A's
        // level moves the transconductor
        gc1 = gctop1 * pow((cascode1 + dump1 + on1) / ntop1, betac1);
        gd1 = gdtop1 * pow((cascode1 + dump1 + on1) / ntop1, betad1);
        gc2 = gctop2 * pow((cascode2 + dump2 + on2) / ntop2, betac2);
        gd2 = gdtop2 * pow((cascode2 + dump2 + on2) / ntop2, betad2);
        gm_scale1 = pow((cascode1 + dump1 + on1) / ntop1, gamma1);
        gm_scale2 = pow((cascode2 + dump2 + on2) / ntop2, gamma2);

        // SUPPLY CURRENT
        I(vdd, vss) <+ idd * tanh(V(vdd, vss) / 0.05);  // falls to zero with the supply below about 50 mV
        I(supply_dc, vss) <+ V(supply_dc, vss) - V(vdd, vss) + supply_tau * ddt(V(supply_dc, vss));
        ripple = V(vdd, vss) - V(supply_dc, vss);

        // INPUT MATCH: Lg, the input MIM, the input device and Ls
        I(rfin, vss) <+ (c_rfin + coil_end * lg) * ddt(V(rfin, vss));
        I(rfin, lna_in) <+ V(i_lg, vss);
        I(i_lg, vss) <+ -V(rfin, lna_in) + w0 * lg / coil_q * V(i_lg, vss) + lg * ddt(V(i_lg, vss));
        I(lna_in, vss) <+ coil_end * lg * ddt(V(lna_in, vss));
        I(lna_in, lna_gate) <+ cin_lna * ddt(V(lna_in, lna_gate));
        I(lna_gate, vss) <+ (gg_lna + g_leak) * V(lna_gate, vss) + cg_lna * ddt(V(lna_gate, vss));
        vgs_lna = V(lna_gate, lna_source);
        I(lna_gate, lna_source) <+ cgs_lna * ddt(vgs_lna);
        I(lna_source, vss) <+ -(gm_lna_re * vgs_lna + gm_lna_im / w0 * ddt(vgs_lna));
        I(lna_source, vss) <+ (cs_lna + coil_end * ls) * ddt(V(lna_source, vss));
        I(lna_source, vss) <+ V(i_ls, vss);
        I(i_ls, vss) <+ -V(lna_source, vss) + w0 * ls / coil_q * V(i_ls, vss) + ls * ddt(V(i_ls, vss));

        // LNA CASCODE INTO THE FIRST TANK
        I(t1, vss) <+ -(trans_lna_re * vgs_lna + trans_lna_im / w0 * ddt(vgs_lna));
        I(t1, vss) <+ g_lna_out * V(t1, vss) + c_lna_out * ddt(V(t1, vss));

        // FIRST TANK
        I(t1, lna) <+ gt1 * V(t1, lna);
        I(t1, vss) <+ (ct1 + coil_end * tank_l) * ddt(V(t1, vss));
        I(t1, lna) <+ V(i_tank1, vss);
        I(i_tank1, vss) <+ -V(t1, lna) + w0 * tank_l / coil_q * V(i_tank1, vss) + tank_l * ddt(V(i_tank1, vss));
        I(t1, gate1) <+ cc1 * ddt(V(t1, gate1));

        // VGA1: transconductor with its Miller capacitance, node A, LM1 to node S
        I(gate1, vss) <+ (gg1 + g_leak) * V(gate1, vss) + cg1 * ddt(V(gate1, vss));
        I(gate1, a1) <+ cgd1 * ddt(V(gate1, a1));
        I(a1, vss) <+ gm_scale1 * (gm1_re * V(gate1, vss) + gm1_im / w0 * ddt(V(gate1, vss))) + (gc1 + gd1) * V(a1, vss) + (ca1 + coil_end * lm1 + cw_a1) * ddt(V(a1, vss));
        I(a1, s1) <+ V(i_lm1, vss);
        I(i_lm1, vss) <+ -V(a1, s1) + w0 * lm1 / coil_q * V(i_lm1, vss) + lm1 * ddt(V(i_lm1, vss));
        I(a1, vss) <+ -rhoc1 * gc1 * V(t2, vss);
        I(a1, t2) <+ cao1 * ddt(V(a1, t2));
        I(s1, t2) <+ cso1 * ddt(V(s1, t2));
        I(s1, vss) <+ gon1 * V(s1, vss) - rho1 * gon1 * V(t2, vss) + (cs0_1 + on1 * csunit1 + coil_end * lm1 + cw_s1) * ddt(V(s1, vss));

        // VGA1's output current into the second tank
        I(t2, vss) <+ -etac1_re * gc1 * V(a1, vss) - etac1_im * gc1 / w0 * ddt(V(a1, vss));
        I(d1, vss) <+ -etad1_re * gd1 * V(a1, vss) - etad1_im * gd1 / w0 * ddt(V(a1, vss));
        I(t2, vss) <+ -etas1_re * gon1 * V(s1, vss) - etas1_im * gon1 / w0 * ddt(V(s1, vss));
        I(t2, vss) <+ (g_out1 + on1 * g_out_unit1) * V(t2, vss) + (c_out1 + on1 * c_out_unit1) * ddt(V(t2, vss));

        // SECOND TANK
        I(t2, v1) <+ gt2 * V(t2, v1);
        I(t2, vss) <+ (ct2 + coil_end * tank_l) * ddt(V(t2, vss));
        I(t2, v1) <+ V(i_tank2, vss);
        I(i_tank2, vss) <+ -V(t2, v1) + w0 * tank_l / coil_q * V(i_tank2, vss) + tank_l * ddt(V(i_tank2, vss));
        I(t2, gate2) <+ cc2 * ddt(V(t2, gate2));

        // VGA2
        I(gate2, vss) <+ (gg2 + g_leak) * V(gate2, vss) + cg2 * ddt(V(gate2, vss));
        I(gate2, a2) <+ cgd2 * ddt(V(gate2, a2));
        I(a2, vss) <+ gm_scale2 * (gm2_re * V(gate2, vss) + gm2_im / w0 * ddt(V(gate2, vss))) + (gc2 + gd2) * V(a2, vss) + (ca2 + coil_end * lm2 + cw_a2) * ddt(V(a2, vss));
        I(a2, s2) <+ V(i_lm2, vss);
        I(i_lm2, vss) <+ -V(a2, s2) + w0 * lm2 / coil_q * V(i_lm2, vss) + lm2 * ddt(V(i_lm2, vss));
        I(a2, vss) <+ -rhoc2 * gc2 * V(t3, vss);
        I(a2, t3) <+ cao2 * ddt(V(a2, t3));
        I(s2, t3) <+ cso2 * ddt(V(s2, t3));
        I(s2, vss) <+ gon2 * V(s2, vss) - rho2 * gon2 * V(t3, vss) + (cs0_2 + on2 * csunit2 + coil_end * lm2 + cw_s2) * ddt(V(s2, vss));

        I(t3, vss) <+ -etac2_re * gc2 * V(a2, vss) - etac2_im * gc2 / w0 * ddt(V(a2, vss));
        I(d2, vss) <+ -etad2_re * gd2 * V(a2, vss) - etad2_im * gd2 / w0 * ddt(V(a2, vss));
        I(t3, vss) <+ -etas2_re * gon2 * V(s2, vss) - etas2_im * gon2 / w0 * ddt(V(s2, vss));
        I(t3, vss) <+ (g_out2 + on2 * g_out_unit2) * V(t3, vss) + (c_out2 + on2 * c_out_unit2) * ddt(V(t3, vss));

        // VGA2'S OUTPUT NODE
        I(t3, vss) <+ gload * V(t3, vss) + (cload + coil_end * feed_l) * ddt(V(t3, vss));
        I(t3, v2) <+ V(i_feed, vss);
        I(i_feed, vss) <+ -V(t3, v2) + w0 * feed_l / coil_q * V(i_feed, vss) + feed_l * ddt(V(i_feed, vss));

        // BUFFER: common gate fed through its input MIM, load resistor to its branch, output MIM
        I(t3, buf_source) <+ cin_buf * ddt(V(t3, buf_source));
        I(buf_source, vss) <+ (gs_buf + g_leak) * V(buf_source, vss) + cs_buf * ddt(V(buf_source, vss));
        I(buf_drain, buf_source) <+ -gm_buf_re * V(buf_source, vss) - gm_buf_im / w0 * ddt(V(buf_source, vss));
        I(buf_drain, vload) <+ gl_buf * V(buf_drain, vload);
        I(buf_drain, vss) <+ g_leak * V(buf_drain, vss) + cd_buf * ddt(V(buf_drain, vss));
        I(buf_drain, rfout) <+ cout_buf * ddt(V(buf_drain, rfout));
        I(rfout, vss) <+ c_rfout * ddt(V(rfout, vss));

        // SUPPLY BRANCHES
        I(vdd, lna) <+ gbr_lna * (ripple - V(lna, vss));
        I(lna, vss) <+ cbr_lna * ddt(V(lna, vss));
        I(vdd, v1) <+ gbr_v1 * (ripple - V(v1, vss));
        I(v1, vss) <+ cbr_v1 * ddt(V(v1, vss));
        I(vdd, d1) <+ gbr_d1 * (ripple - V(d1, vss));
        I(d1, vss) <+ cbr_d1 * ddt(V(d1, vss));
        I(vdd, v2) <+ gbr_v2 * (ripple - V(v2, vss));
        I(v2, vss) <+ cbr_v2 * ddt(V(v2, vss));
        I(vdd, d2) <+ gbr_d2 * (ripple - V(d2, vss));
        I(d2, vss) <+ cbr_d2 * ddt(V(d2, vss));
        I(vdd, vload) <+ gbr_buf * (ripple - V(vload, vss));
        I(vload, vss) <+ cbr_buf * ddt(V(vload, vss));
        I(vdd, damp) <+ (ripple - V(damp, vss)) / rdamp;
        I(damp, vss) <+ cdamp * ddt(V(damp, vss));
    end
endmodule
