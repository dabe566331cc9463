// -----------------------------------------------------------------------------
// majvref.va   Behavioural model of the majvref core
// -----------------------------------------------------------------------------
// Resistorless ultra-low-power voltage reference with exceptional PSRR,
// section Method, equations (9) to (11). The parameters carry the names of
// the equations. model/bench.py fits them from block runs at each corner.

`include "constants.vams"
`include "disciplines.vams"

module majvref_model(vdd, vss, trim3, trim2, trim1, trim0, trimb3, trimb2, trimb1, trimb0, vref, vbor);
    inout  vdd, vss, vref, vbor;
    input  trim3, trim2, trim1, trim0, trimb3, trimb2, trimb1, trimb0;
    electrical vdd, vss, trim3, trim2, trim1, trim0, trimb3, trimb2, trimb1, trimb0, vref, vbor;

    // Divider current, eq. (9)
    // V_THN = V_THN0 - beta_N*T leaves exp(beta_N/(m k/q)) as a constant
    // factor, which a carries, so beta_N does not appear.
    parameter real a      = 1.0e-12 from (0:inf);    // A/K^(2-n1), with exp(beta_N q/(m k))
    parameter real b      = 4.8866;                  // ln(K1 S_MN2/S_MN1) = ln(2*530/8)
    parameter real n1     = 1.5;                     // mobility exponent of T
    parameter real vthn0  = 0.45;                    // V_THN at 0 K
    parameter real m      = 1.3 from (1:inf);        // NMOS slope factor, eq. (7)
    parameter real lambda = 0.0;                     // divider current against supply, 1/V
    parameter real vdd0   = 1.8 from (0:inf);        // supply at which a is fitted

    // Output diode MP4, eq. (10)
    // MP4 reaches moderate inversion at the highest codes and temperatures,
    // so eq. (10) is taken in its ACM form, F(i_f) in place of ln(i_f)
    // (Design of a self-biased current source, section 2.1, eq. (2.2) and
    // (2.3)). Its weak-inversion limit is eq. (10).
    parameter real s_mp4  = 1258 from (0:inf);       // 34 fingers of 18.5/0.5
    parameter real isqp   = 1e-9 from (0:inf);       // specific current at tnom
    parameter real n2     = 1.5;                     // exponent of T in I_SQP
    parameter real vthp0  = 0.8;                     // |V_THP| at 0 K
    parameter real betap  = 1.0e-3;                  // |V_THP| fall, V/K
    parameter real mp     = 1.3 from (1:inf);        // PMOS slope factor
    parameter real tnom   = 300.15 from (0:inf);     // K

    // K1 and K2 mirrors, binary-weighted trim legs over MP2's two units
    parameter real k1      = 2.0 from (0:inf);
    parameter real k2_base = 2.0 from (0:inf);       // base leg, four units
    parameter real k2_lsb  = 0.25 from (0:inf);      // leg 0, half a unit

    // VBOR mirror of narrow units, each diode MP4's law at its own size
    // A narrow unit passes far more than its quarter of a full unit's current
    // in weak inversion, and falls back toward the quarter as the unit nears
    // moderate inversion. The series legs behave alike against one narrow
    // unit, so they share one knee.
    parameter real s_bor      = 296 from (0:inf);          // each diode, 8 fingers of 18.5/0.5
    parameter real bor_base   = 2.0 from (0:inf);          // base leg, narrow units
    parameter real share      = 0.75 from (0.25:inf);      // narrow over full unit, weak inversion, tnom and i_share
    parameter real share_tc   = 0.0;                       // share excess against temperature, 1/K
    parameter real share_exp  = 0.0;                       // share excess against unit current, power
    parameter real i_share    = 10e-9 from (0:inf);        // unit current of share, A
    parameter real i_knee     = 200e-9 from (0:inf);       // unit current where the excess halves, A
    parameter real bor_leg0   = 0.35 from (0:inf);         // four in series, weak inversion, narrow units
    parameter real bor_leg1   = 0.6 from (0:inf);          // two in series, weak inversion, narrow units
    parameter real bor_leg2   = 1.0 from (0:inf);          // one, narrow units
    parameter real bor_leg3   = 2.0 from (0:inf);          // two in parallel, narrow units
    parameter real i_stack    = 10e-9 from (0:inf);        // unit current where the series legs' excess halves, A

    real vt, t, code, k2, i_mn2, i_mp4, i_sqp, i_f, sqrt_f, vthp, vsg, r_out;
    real i_unit, share_now, stack, k_bor, i_bor, i_fb, sqrt_fb, vbor_target, r_bor;

    analog begin
        t  = $temperature;
        vt = `P_K * t / `P_Q;

        // Trim code
        code = (V(trim0, vss) > 0.5 * V(vdd, vss) ? 1 : 0)
             + (V(trim1, vss) > 0.5 * V(vdd, vss) ? 2 : 0)
             + (V(trim2, vss) > 0.5 * V(vdd, vss) ? 4 : 0)
             + (V(trim3, vss) > 0.5 * V(vdd, vss) ? 8 : 0);
        k2 = k2_base + k2_lsb * code;

        // Eq. (9)
        i_mn2 = a * pow(t, 2 - n1) * exp(b - vthn0 / (m * vt))
              * (1 + lambda * (V(vdd, vss) - vdd0));

        // Eq. (10) solved for |V_GS_MP4| at I_D_MP4 = K2 I_D_MN2, eq. (11)
        i_mp4 = k2 * i_mn2;
        i_sqp = isqp * pow(t / tnom, 2 - n2);
        i_f   = i_mp4 / (s_mp4 * i_sqp);
        sqrt_f  = sqrt(1 + i_f);
        vthp  = vthp0 - betap * t;
        vsg   = vthp + mp * vt * (sqrt_f - 2 + ln(sqrt_f - 1));

        // Output through MP4's own resistance, m VT (1 + sqrt(1 + i_f)) / 2 I
        r_out = mp * vt * (1 + sqrt_f) / (2 * i_mp4);
        I(vref, vss) <+ (V(vref, vss) - vsg) / r_out;

        // VBOR mirror in narrow units
        i_unit    = i_mn2 / 2;
        share_now = 0.25 + (share - 0.25) * exp(share_tc * (t - tnom))
                  * pow(i_unit / i_share, share_exp) / (1 + i_unit / i_knee);
        stack = 1 / (1 + i_unit / i_stack);
        k_bor = bor_base
              + (V(trimb0, vss) > 0.5 * V(vdd, vss) ? 0.25 + (bor_leg0 - 0.25) * stack : 0)
              + (V(trimb1, vss) > 0.5 * V(vdd, vss) ? 0.5 + (bor_leg1 - 0.5) * stack : 0)
              + (V(trimb2, vss) > 0.5 * V(vdd, vss) ? bor_leg2 : 0)
              + (V(trimb3, vss) > 0.5 * V(vdd, vss) ? bor_leg3 : 0);
        i_bor = k_bor * share_now * i_unit;

        // Two stacked diodes, each eq. (10) at I_bor
        i_fb    = i_bor / (s_bor * i_sqp);
        sqrt_fb = sqrt(1 + i_fb);
        vbor_target = 2 * (vthp + mp * vt * (sqrt_fb - 2 + ln(sqrt_fb - 1)));
        r_bor = 2 * mp * vt * (1 + sqrt_fb) / (2 * i_bor);
        I(vbor, vss) <+ (V(vbor, vss) - vbor_target) / r_bor;

        // Supply current of the four branches
        I(vdd, vss) <+ (1 + k1) * i_mn2 + i_mp4 + i_bor;
    end
endmodule
