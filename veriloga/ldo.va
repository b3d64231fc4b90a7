// ==============================================================================
// ldo.va  Behavioural model of the capacitor-less LDO
// ==============================================================================

// The model holds the two-node loop of rimtune/model.tcl with large-signal
// laws fitted to the cell: the weak-inversion input pair with its dynamic
// tail and its headroom, the pass device over saturation and triode, and the
// divider. It leaves out noise, mismatch, the start-up clamp, the beta
// multiplier's start-up and power-on reset (EN acts at once), the current
// mirror's pole, and temperature: each parameter set holds one corner, and
// only the thermal voltage ut carries that corner's temperature.

`include "constants.vams"
`include "disciplines.vams"

module ldo_va(VIN, VOUT, VSNS, VREF, EN, VSS);
    inout VIN, VOUT, VSNS, VREF, EN, VSS;
    electrical VIN, VOUT, VSNS, VREF, EN, VSS;
    electrical gate, rcc, fb, dtail;

    // ------------------------------------------------------------------------
    // Parameters, defaults of the tt set at 27 C
    // ------------------------------------------------------------------------

    // corner
    parameter real vin_ref            = 1.8        from (0:inf);
    parameter real ut                 = 25.86e-3   from (0:inf);

    // divider
    parameter real r1                 = 398.7e3    from (0:inf);
    parameter real r2                 = 398.9e3    from (0:inf);

    // error amplifier and dynamic tail
    parameter real gm                 = 7.207e-6   from (0:inf);
    parameter real gm_line            = 405.3e-9;
    parameter real itail              = 538.1e-9   from (0:inf);
    parameter real itail_line         = 31.36e-9;
    parameter real rt                 = 58.68e3    from (0:inf);
    parameter real vgs_tail           = 182.6e-3;
    parameter real vsg_mirror         = 1.107;

    // input-referred error against the pass device's VSG
    parameter real vsg_ref            = 826.2e-3;
    parameter real offset             = 663.3e-6;
    parameter real offset_line        = -88.77e-6;
    parameter real offset_drive       = -2.063e-3;
    parameter real offset_drive_line  = 133.2e-6;
    parameter real offset_drive2      = -1.165e-3;
    parameter real offset_drive2_line = 931.3e-6;

    // capacitances and compensation
    parameter real c1                 = 201.8e-15  from [0:inf);
    parameter real c1_drive           = 77.33e-15;
    parameter real cgd                = 29.62e-15  from [0:inf);
    parameter real c2                 = 6.593e-12  from [0:inf);
    parameter real ct                 = 10.45e-12  from [0:inf);
    parameter real cc                 = 3.996e-12  from [0:inf);
    parameter real ccw                = 179.9e-15  from [0:inf);
    parameter real rc                 = 132.6e3    from (0:inf);

    // pass device
    parameter real pass_is            = 295.6e-6   from (0:inf);
    parameter real pass_vt            = 1.066;
    parameter real pass_n             = 1.842      from (0:inf);
    parameter real pass_dibl          = 35.25e-3;
    parameter real pass_dibl_v        = 2.291      from (0:inf);
    parameter real pass_clm           = 76.70e-3;
    parameter real pass_theta         = 0.8876     from [0:inf);
    parameter real pass_reverse       = 0.3432     from (0:inf);

    // supply current and enable
    parameter real iq                 = 755.9e-9;
    parameter real iq_line            = 47.67e-9;
    parameter real ioff               = 27.44e-6;
    parameter real ioff_line          = 54.21e-6;
    parameter real ioff_line2         = 14.28e-6;
    parameter real ghold              = 100e-6     from (0:inf);
    parameter real en_width           = 50e-3      from (0:inf);

    // A pure exponential lets the first Newton iterates drive amperes through
    // the pair, so it turns linear 5 slopes above the operating point. The
    // load step pulls the tail down by at most 3.5 slopes in the tt, ss_cold
    // and ff_hot sets, below the knee.
    analog function real bounded_exp;
        input u;
        real u;
        begin
            if (u < 5)
                bounded_exp = exp(u);
            else
                bounded_exp = exp(5) * (u - 4);
        end
    endfunction

    // saturation of a device in weak inversion, linear below zero
    analog function real saturation;
        input v;
        real v;
        begin
            if (v > 0)
                saturation = 1 - exp(-v);
            else
                saturation = v;
        end
    endfunction

    real vin, line, en, tail, half, slope_input, slope_tail;
    real vsg, drive, error, common, current_a, current_b;
    real vsd, vsd_positive, pinch, forward, reverse, current_pass;

    analog begin
        vin  = V(VIN, VSS);
        line = vin - vin_ref;
        en   = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vin) / en_width));

        // --------------------------------------------------------------------
        // Error amplifier
        // --------------------------------------------------------------------

        // Each side of the pair is exponential in its gate and in the tail
        // node, so a tail pulled down through ct raises both currents, and
        // only the imbalance reaches the gate. Each side saturates on its
        // drain, the diode side at VIN less the mirror's VSG.
        tail        = max(itail + itail_line * line, 1e-12);
        half        = tail / 2;
        slope_input = half / max(gm + gm_line * line, 1e-12);
        slope_tail  = tail * rt;

        vsg   = V(VIN, gate);
        drive = vsg - vsg_ref;
        error = offset + offset_line * line + (offset_drive + offset_drive_line * line) * drive
                + (offset_drive2 + offset_drive2_line * line) * drive * drive;

        common    = bounded_exp((V(VREF, VSS) - vgs_tail - V(dtail, VSS)) / slope_tail);
        current_a = half * common * bounded_exp((V(fb, VSS) - error - V(VREF, VSS)) / slope_input)
                    * saturation((vin - vsg_mirror - V(dtail, VSS)) / ut);
        current_b = half * common * saturation(V(gate, dtail) / ut);

        // diode side, mirror into the gate, gate side
        I(VIN, dtail)  <+ current_a;
        I(VIN, gate)   <+ current_a * saturation(vsg / ut);
        I(gate, dtail) <+ current_b;

        // tail source, off with EN
        // A floor of 1e-4 of the tail keeps dtail defined while disabled.
        I(dtail, VSS) <+ tail * (en + 1e-4) * saturation(V(dtail, VSS) / ut);

        // gate hold while disabled
        I(VIN, gate) <+ (1 - en) * ghold * V(VIN, gate);

        // leakage of the internal nodes
        I(VIN, gate)  <+ 1e-11 * V(VIN, gate);
        I(dtail, VSS) <+ 1e-10 * V(dtail, VSS);

        // --------------------------------------------------------------------
        // Pass device
        // --------------------------------------------------------------------

        vsd          = V(VIN, VOUT);
        vsd_positive = 0.5 * (vsd + sqrt(vsd * vsd + 1e-6));
        pinch        = (vsg - pass_vt + pass_dibl * pass_dibl_v * ln(1 + vsd_positive / pass_dibl_v)) / pass_n;
        forward      = pow(ln(1 + limexp(pinch / (2 * ut))), 2);
        reverse      = pow(ln(1 + limexp((pinch - pass_reverse * vsd) / (2 * ut))), 2);
        current_pass = pass_is * (forward - reverse) * (1 + pass_clm * vsd_positive)
                       / (1 + pass_theta * sqrt(forward));
        I(VIN, VOUT) <+ current_pass;

        // --------------------------------------------------------------------
        // Capacitances and compensation
        // --------------------------------------------------------------------

        I(VIN, gate)   <+ ddt(c1 * vsg + 0.5 * c1_drive * drive * drive);
        I(gate, VOUT)  <+ ddt(cgd * V(gate, VOUT));
        I(gate, rcc)   <+ V(gate, rcc) / rc;
        I(rcc, VOUT)   <+ ddt((cc + ccw) * V(rcc, VOUT));
        I(VOUT, VSS)   <+ ddt(c2 * V(VOUT, VSS));
        I(VOUT, dtail) <+ ddt(ct * V(VOUT, dtail));

        // --------------------------------------------------------------------
        // Divider and supply current
        // --------------------------------------------------------------------

        I(VSNS, fb) <+ V(VSNS, fb) / r1;
        I(fb, VSS)  <+ V(fb, VSS) / r2;

        I(VIN, VSS) <+ en * (iq + iq_line * line)
                       + (1 - en) * (ioff + ioff_line * line + ioff_line2 * line * line);
    end
endmodule
