// ----------------------------------------------------------------------------
// cacmar.va : behavioural model of the Cacmar channel
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module cacmar_model (vdd, vss, sense, outp, outn, iref, vtarget, clk,
                     code4, code3, code2, code1, code0, fast, cmp_enable, done,
                     hold, decision, overload);

    inout  vdd, vss, sense, outp, outn, iref;
    input  vtarget, clk, code4, code3, code2, code1, code0, fast, cmp_enable, done, hold;
    output decision, overload;
    electrical vdd, vss, sense, outp, outn, iref, vtarget, clk;
    electrical code4, code3, code2, code1, code0, fast, cmp_enable, done, hold, decision;
    electrical overload;
    electrical gate, vop, von, second, lagged;

    // ========================================================================
    // Parameters, from the block benches at one corner
    // ========================================================================

    // bias DAC, at 1 uA of reference and sense at 250 mV
    parameter real ibase      = 4.0e-6    from (0:inf);
    parameter real istep      = 0.75e-6   from (0:inf);
    parameter real iref_nom   = 1.0e-6    from (0:inf);
    parameter real vref_drop  = 0.9       from (0:inf);
    parameter real cdac       = 0.5e-12   from [0:inf);

    // coupling and gate
    parameter real c1         = 60e-12    from (0:inf);
    parameter real cbottom    = 1.2e-12   from [0:inf);
    parameter real cin        = 6e-12     from (0:inf);

    // input stage, exponential through gm1 and its second-order term
    parameter real gm1        = 5e-4      from (0:inf);
    parameter real gm1_2      = 0         from [0:inf);
    parameter real rout1      = 30e3      from (0:inf);
    parameter real cout1      = 0.5e-12   from (0:inf);
    parameter real vg0        = 0.6       ;
    parameter real vop0       = 1.0       ;

    // input noise at the gate, en^2 = enw^2 (1 + fcorner / f)
    parameter real enw        = 9e-9      from [0:inf);
    parameter real fcorner    = 1e3       from [0:inf);

    // servo OTA, normal and fast-settle
    parameter real gm_normal  = 2e-9      from (0:inf);
    parameter real fota       = 1e9       from (0:inf);
    parameter real gm_fast    = 5e-6      from (0:inf);
    parameter real imax_norm  = 1e-9      from (0:inf);
    parameter real imax_fast  = 2e-6      from (0:inf);
    parameter real vos_ota    = 0         ;
    parameter real inota      = 0         from [0:inf);
    parameter real fcorner_ota = 0        from [0:inf);
    parameter real von0       = 1.0       ;
    parameter real fvon       = 300       from (0:inf);

    // replica noise ahead of its filter, env^2 = envon^2 (1 + fcorner_von / f)
    parameter real envon      = 0         from [0:inf);
    parameter real fcorner_von = 0        from [0:inf);

    // second stage, inverting
    parameter real a2         = 7.0       from (0:inf);
    parameter real vsat2      = 0.5       from (0:inf);
    parameter real f2         = 5e6       from (0:inf);
    parameter real vcm2       = 1.0       ;
    parameter real rout2      = 1e3       from (0:inf);

    // comparator
    parameter real voff       = 0         ;
    parameter real vsteep     = 0.2e-3    from (0:inf);
    parameter real ctarget    = 8e-12     from [0:inf);
    parameter real rdecision  = 1e3       from (0:inf);

    // overload detector, on |vop - von|
    parameter real vtrip      = 38e-3     from (0:inf);
    parameter real vtrip_edge = 1e-3      from (0:inf);

    // logic levels
    parameter real vswitch    = 20e-3     from (0:inf);

    real supply, bit4, bit3, bit2, bit1, bit0, code, reference_ratio, idac;
    real fast_on, enabled, vgate, vslope, iinput, gm_ota, imax_ota, error, iota;
    real differential, settled;

    analog function real level;
        input v, vhalf, width;
        real v, vhalf, width;
        level = 0.5 * (1 + tanh((v - vhalf) / width));
    endfunction

    analog begin
        supply = V(vdd, vss);

        // ====================================================================
        // Bias DAC
        // ====================================================================

        bit4 = level(V(code4, vss), supply / 2, vswitch);
        bit3 = level(V(code3, vss), supply / 2, vswitch);
        bit2 = level(V(code2, vss), supply / 2, vswitch);
        bit1 = level(V(code1, vss), supply / 2, vswitch);
        bit0 = level(V(code0, vss), supply / 2, vswitch);
        code = 16 * bit4 + 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0;

        // reference diode as a resistor at its nominal drop
        I(vdd, iref) <+ V(vdd, iref) * iref_nom / vref_drop;
        reference_ratio = V(vdd, iref) / vref_drop;

        idac = (ibase + istep * code) * reference_ratio;
        I(vdd, sense) <+ idac;
        I(sense, vss) <+ ddt((cdac + cbottom) * V(sense, vss));

        // ====================================================================
        // Coupling capacitor and gate
        // ====================================================================

        I(sense, gate) <+ ddt(c1 * V(sense, gate));
        I(gate, vss)   <+ ddt(cin * V(gate, vss));

        // ====================================================================
        // Input stage, referred to its servoed operating point
        // ====================================================================

        vgate = V(gate, vss) - vg0;
        if (gm1_2 > 0) begin
            vslope = gm1 / (2 * gm1_2);
            iinput = gm1 * vslope * limexp(vgate / vslope) - gm1 * vslope;
        end else begin
            iinput = gm1 * vgate;
        end
        I(vop, vss) <+ iinput;
        I(vop, vss) <+ (V(vop, vss) - vop0) / rout1;
        I(vop, vss) <+ ddt(cout1 * V(vop, vss));
        I(vop, vss) <+ white_noise(gm1 * gm1 * enw * enw, "input_white");
        I(vop, vss) <+ flicker_noise(gm1 * gm1 * enw * enw * fcorner, 1, "input_flicker");

        // ====================================================================
        // Servo OTA and filtered replica
        // ====================================================================

        fast_on  = level(V(fast, vss), supply / 2, vswitch);
        gm_ota   = gm_normal + (gm_fast - gm_normal) * fast_on;
        imax_ota = imax_norm + (imax_fast - imax_norm) * fast_on;
        // the normal path lags with one pole at fota, the fast path not
        I(lagged, vss) <+ V(lagged, vss) - (V(vop, von) - vos_ota);
        I(lagged, vss) <+ ddt(V(lagged, vss) / (`M_TWO_PI * fota));
        error    = V(vop, von) - vos_ota + (1 - fast_on) * (V(lagged, vss) - V(vop, von) + vos_ota);
        iota     = imax_ota * tanh(gm_ota * error / imax_ota);
        I(gate, vss) <+ -iota;
        I(gate, vss) <+ white_noise(inota * inota, "servo_white");
        I(gate, vss) <+ flicker_noise(inota * inota * fcorner_ota, 1, "servo_flicker");

        I(von, vss) <+ V(von, vss) - von0;
        I(von, vss) <+ ddt(V(von, vss) / (`M_TWO_PI * fvon));
        I(von, vss) <+ white_noise(envon * envon, "replica_white");
        I(von, vss) <+ flicker_noise(envon * envon * fcorner_von, 1, "replica_flicker");

        // ====================================================================
        // Second stage, compressing, with one pole
        // ====================================================================

        differential = vsat2 * tanh(a2 * V(vop, von) / vsat2);
        I(second, vss) <+ V(second, vss) - differential;
        I(second, vss) <+ ddt(V(second, vss) / (`M_TWO_PI * f2));
        I(outp, vss) <+ (V(outp, vss) - vcm2 + V(second, vss) / 2) / rout2;
        I(outn, vss) <+ (V(outn, vss) - vcm2 - V(second, vss) / 2) / rout2;

        // ====================================================================
        // Comparator, high when sense is above vtarget
        // ====================================================================

        enabled = level(V(cmp_enable, vss), supply / 2, vswitch);
        settled = level(V(sense, vtarget), voff, vsteep);
        I(vtarget, vss)  <+ ddt(ctarget * V(vtarget, vss));
        I(decision, vss) <+ (V(decision, vss) - supply * enabled * settled) / rdecision;

        // ====================================================================
        // Overload detector, high outside the window
        // ====================================================================

        I(overload, vss) <+ (V(overload, vss)
                             - supply * level(abs(V(vop, von)), vtrip, vtrip_edge)) / rdecision;
    end

endmodule
