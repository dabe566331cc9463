// -----------------------------------------------------------------------------
// majvref.va   Behavioural model of the majvref core
// -----------------------------------------------------------------------------
// Resistorless ultra-low-power voltage reference with exceptional PSRR,
// section Method, equations (9) to (11). The parameters carry the names of
// the equations. model/bench.py fits them from block runs at each corner.

`include "constants.vams"
`include "disciplines.vams"

module majvref_model(vdd, vss, trim3, trim2, trim1, trim0, vref);
    inout  vdd, vss, vref;
    input  trim3, trim2, trim1, trim0;
    electrical vdd, vss, trim3, trim2, trim1, trim0, vref;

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

    real vt, t, code, k2, i_mn2, i_mp4, i_sqp, i_f, sqrt_f, vthp, vsg, r_out;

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

        // Supply current of the three branches
        I(vdd, vss) <+ (1 + k1) * i_mn2 + i_mp4;
    end
endmodule
