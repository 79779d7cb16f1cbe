// -----------------------------------------------------------------------------
// rxamp.va  behavioural model of the receive amplifier
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module rxamp_model(vdd, vss, inp, inn, outp, outn, pd, trim3, trim2, trim1, trim0);

    inout  vdd, vss;
    input  inp, inn;
    output outp, outn;
    input  pd, trim3, trim2, trim1, trim0;
    electrical vdd, vss, inp, inn, outp, outn, pd, trim3, trim2, trim1, trim0;

    // Internal nodes hold differential signals referred to vss
    electrical low_in, x1, a1, low_c, x2, a2, low_b;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    // Each law quantity is given at 27 C and code 8. Its _a is the exponent of
    // the trim scale, _b1 and _b2 the linear and square temperature terms.

    // trim
    parameter real n0       = 10.5      from (0:inf);   // code offset of the trim scale

    // stage 1
    parameter real gm1      = 5e-3      from (0:inf);   // S    pair transconductance
    parameter real gm1_a    = 0;                        //      trim exponent
    parameter real gm1_b1   = 0;                        // 1/K
    parameter real gm1_b2   = 0;                        // 1/K2
    parameter real gmp1     = 6e-4      from [0:inf);   // S    active-inductor PMOS
    parameter real gmp1_a   = 0;
    parameter real gmp1_b1  = 0;
    parameter real gmp1_b2  = 0;
    parameter real go1      = 2e-4      from [0:inf);   // S    output conductance
    parameter real go1_a    = 0;
    parameter real go1_b1   = 0;
    parameter real go1_b2   = 0;
    parameter real cl1      = 150e-15   from [0:inf);   // F    output node
    parameter real cl1_a    = 0;
    parameter real cl1_b1   = 0;
    parameter real cl1_b2   = 0;
    parameter real cg1      = 30e-15    from (0:inf);   // F    active-inductor gate
    parameter real cg1_a    = 0;
    parameter real cg1_b1   = 0;
    parameter real cg1_b2   = 0;
    parameter real imd1     = 3e-6      from (0:inf);   // A    Md current
    parameter real imd1_a   = 0;
    parameter real imd1_b1  = 0;
    parameter real imd1_b2  = 0;
    parameter real it1      = 6e-4      from (0:inf);   // A    differential current limit
    parameter real it1_a    = 0;
    parameter real it1_b1   = 0;
    parameter real it1_b2   = 0;

    // stage 2
    parameter real gm2      = 3.2e-3    from (0:inf);   // S
    parameter real gm2_a    = 0;
    parameter real gm2_b1   = 0;
    parameter real gm2_b2   = 0;
    parameter real gmp2     = 4e-4      from [0:inf);   // S
    parameter real gmp2_a   = 0;
    parameter real gmp2_b1  = 0;
    parameter real gmp2_b2  = 0;
    parameter real go2      = 1.5e-4    from [0:inf);   // S
    parameter real go2_a    = 0;
    parameter real go2_b1   = 0;
    parameter real go2_b2   = 0;
    parameter real cl2      = 120e-15   from [0:inf);   // F
    parameter real cl2_a    = 0;
    parameter real cl2_b1   = 0;
    parameter real cl2_b2   = 0;
    parameter real cg2      = 15e-15    from (0:inf);   // F
    parameter real cg2_a    = 0;
    parameter real cg2_b1   = 0;
    parameter real cg2_b2   = 0;
    parameter real imd2     = 2.5e-6    from (0:inf);   // A
    parameter real imd2_a   = 0;
    parameter real imd2_b1  = 0;
    parameter real imd2_b2  = 0;
    parameter real it2      = 4e-4      from (0:inf);   // A
    parameter real it2_a    = 0;
    parameter real it2_b1   = 0;
    parameter real it2_b2   = 0;

    // buffer and supply
    parameter real gf       = 4e-3      from (0:inf);   // S    follower output conductance
    parameter real gf_a     = 0;
    parameter real gf_b1    = 0;
    parameter real gf_b2    = 0;
    parameter real isup     = 1.5e-3    from [0:inf);   // A    enabled supply current
    parameter real isup_a   = 0;
    parameter real isup_b1  = 0;
    parameter real isup_b2  = 0;
    parameter real ipd      = 2e-7      from [0:inf);   // A    power-down supply current
    parameter real ipd_a    = 0;
    parameter real ipd_b1   = 0;
    parameter real ipd_b2   = 0;

    // gyrator resistors
    parameter real kr1      = 1.57      from (0:inf);   //      Mr to Md conductance ratio
    parameter real kr2      = 1.17      from (0:inf);
    parameter real cax1     = 6e-15     from [0:inf);   // F    bridge across Mr, output to inductor gate
    parameter real cax2     = 1e-15     from [0:inf);

    // couplings
    parameter real kin      = 0.9       from (0:inf);   //      input divider
    parameter real tin      = 60e-9     from (0:inf);   // s    input high-pass
    parameter real kc       = 0.9       from (0:inf);   //      interstage divider
    parameter real tc       = 40e-9     from (0:inf);   // s    interstage high-pass
    parameter real kf       = 0.8       from (0:inf);   //      follower gain
    parameter real tb       = 40e-9     from (0:inf);   // s    follower high-pass

    // pins
    parameter real co       = 40e-15    from [0:inf);   // F    per output
    parameter real voc      = 0.45;                     // V    output common mode
    parameter real cin      = 20e-15    from [0:inf);   // F    per input

    // -------------------------------------------------------------------------
    // Variables
    // -------------------------------------------------------------------------

    // operating-point outputs
    (* desc = "trim code", units = "" *)                   real code;
    (* desc = "enable", units = "" *)                      real en;
    (* desc = "stage 1 gyrator resistor", units = "Ohm" *) real r1;
    (* desc = "stage 2 gyrator resistor", units = "Ohm" *) real r2;

    // laws and signals
    real dt, scale, half;
    real gm1_t, gmp1_t, go1_t, cl1_t, cg1_t, imd1_t, it1_t;
    real gm2_t, gmp2_t, go2_t, cl2_t, cg2_t, imd2_t, it2_t;
    real gf_t, isup_t, ipd_t;
    real v_in1, v_in2, v_b, di1, di2;

    analog function real logistic;
        input x;
        real x;
        begin
            logistic = 1 / (1 + exp(-x));
        end
    endfunction

    analog function real law;
        input q, a, b1, b2, s, dtemp;
        real q, a, b1, b2, s, dtemp;
        begin
            law = q * pow(s, a) * exp(b1 * dtemp + b2 * dtemp * dtemp);
        end
    endfunction

    analog begin

        // Trim and enable
        half = 0.5 * V(vdd, vss);
        code = 8 * logistic((V(trim3, vss) - half) / 0.02)
             + 4 * logistic((V(trim2, vss) - half) / 0.02)
             + 2 * logistic((V(trim1, vss) - half) / 0.02)
             +     logistic((V(trim0, vss) - half) / 0.02);
        en = logistic(-(V(pd, vss) - half) / 0.02);
        scale = (n0 + code) / (n0 + 8);
        dt = $temperature - 300.15;

        // Laws
        gm1_t  = law(gm1,  gm1_a,  gm1_b1,  gm1_b2,  scale, dt);
        gmp1_t = law(gmp1, gmp1_a, gmp1_b1, gmp1_b2, scale, dt);
        go1_t  = law(go1,  go1_a,  go1_b1,  go1_b2,  scale, dt);
        cl1_t  = law(cl1,  cl1_a,  cl1_b1,  cl1_b2,  scale, dt);
        cg1_t  = law(cg1,  cg1_a,  cg1_b1,  cg1_b2,  scale, dt);
        imd1_t = law(imd1, imd1_a, imd1_b1, imd1_b2, scale, dt);
        it1_t  = law(it1,  it1_a,  it1_b1,  it1_b2,  scale, dt);
        gm2_t  = law(gm2,  gm2_a,  gm2_b1,  gm2_b2,  scale, dt);
        gmp2_t = law(gmp2, gmp2_a, gmp2_b1, gmp2_b2, scale, dt);
        go2_t  = law(go2,  go2_a,  go2_b1,  go2_b2,  scale, dt);
        cl2_t  = law(cl2,  cl2_a,  cl2_b1,  cl2_b2,  scale, dt);
        cg2_t  = law(cg2,  cg2_a,  cg2_b1,  cg2_b2,  scale, dt);
        imd2_t = law(imd2, imd2_a, imd2_b1, imd2_b2, scale, dt);
        it2_t  = law(it2,  it2_a,  it2_b1,  it2_b2,  scale, dt);
        gf_t   = law(gf,   gf_a,   gf_b1,   gf_b2,   scale, dt);
        isup_t = law(isup, isup_a, isup_b1, isup_b2, scale, dt);
        ipd_t  = law(ipd,  ipd_a,  ipd_b1,  ipd_b2,  scale, dt);

        // Mr in weak inversion follows the current of its matched Md
        r1 = $vt / (kr1 * imd1_t);
        r2 = $vt / (kr2 * imd2_t);

        // Input pins and coupling
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));
        I(low_in, vss) <+ V(low_in, vss) - V(inp, inn) + ddt(tin * V(low_in, vss));
        v_in1 = kin * (V(inp, inn) - V(low_in, vss));

        // Stage 1
        di1 = en * it1_t * tanh(gm1_t * v_in1 / it1_t);
        I(x1, vss) <+ -di1 + go1_t * V(x1, vss) + ddt(cl1_t * V(x1, vss))
                     + gmp1_t * V(a1, vss) + V(x1, a1) / r1 + ddt(cax1 * V(x1, a1));
        I(a1, vss) <+ V(a1, x1) / r1 + ddt(cax1 * V(a1, x1)) + ddt(cg1_t * V(a1, vss));

        // Interstage coupling
        I(low_c, vss) <+ V(low_c, vss) - V(x1, vss) + ddt(tc * V(low_c, vss));
        v_in2 = kc * (V(x1, vss) - V(low_c, vss));

        // Stage 2
        di2 = en * it2_t * tanh(gm2_t * v_in2 / it2_t);
        I(x2, vss) <+ -di2 + go2_t * V(x2, vss) + ddt(cl2_t * V(x2, vss))
                     + gmp2_t * V(a2, vss) + V(x2, a2) / r2 + ddt(cax2 * V(x2, a2));
        I(a2, vss) <+ V(a2, x2) / r2 + ddt(cax2 * V(a2, x2)) + ddt(cg2_t * V(a2, vss));

        // Follower
        I(low_b, vss) <+ V(low_b, vss) - V(x2, vss) + ddt(tb * V(low_b, vss));
        v_b = kf * (V(x2, vss) - V(low_b, vss));
        I(outp, vss) <+ gf_t * (V(outp, vss) - en * voc - 0.5 * v_b) + ddt(co * V(outp, vss));
        I(outn, vss) <+ gf_t * (V(outn, vss) - en * voc + 0.5 * v_b) + ddt(co * V(outn, vss));

        // Supply
        I(vdd, vss) <+ en * isup_t + (1 - en) * ipd_t;
    end

endmodule
