// ============================================================================
// wurl_ramp_afe.va  -  behavioural model of the analog front end
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module wurl_ramp_afe(VDDA, VDDD, VSS, rst, trim0, trim1, trim2, trim3, trim4, cmp);
    inout VDDA, VDDD, VSS, rst, trim0, trim1, trim2, trim3, trim4, cmp;
    electrical VDDA, VDDD, VSS, rst, trim0, trim1, trim2, trim3, trim4, cmp;
    electrical ramp, lag;

    // ------------------------------------------------------------------------
    // Instance
    // ------------------------------------------------------------------------
    // dtemp moves one instance off the circuit temperature, so that one run
    // can hold a whole temperature sweep.

    (*type="instance"*) parameter real dtemp = 0.0 from [-200:200];

    // ------------------------------------------------------------------------
    // Fitted coefficients, polynomials in T - tref
    // ------------------------------------------------------------------------

    parameter real tref        = 300.15  from (0:inf);

    parameter real iramp0      = 0.5e-6  from (0:inf);
    parameter real iramp1      = 0.0;
    parameter real iramp2      = 0.0;
    parameter real iramp3      = 0.0;
    parameter real iramp4      = 0.0;

    parameter real vbe0        = 0.65    from (0:inf);
    parameter real vbe1        = 0.0;
    parameter real vbe2        = 0.0;
    parameter real vbe3        = 0.0;
    parameter real vbe4        = 0.0;

    parameter real cap0        = 5.6e-12 from (0:inf);
    parameter real cap_bit0    = 0.16e-12;
    parameter real cap_bit1    = 0.32e-12;
    parameter real cap_bit2    = 0.64e-12;
    parameter real cap_bit3    = 1.28e-12;
    parameter real cap_bit4    = 2.56e-12;

    // ramp capacitance over the swing, less its value at the hold level and
    // the corner temperature: swingP_Q multiplies V^P (T - tref)^Q
    parameter real swing0_0    = 0.0;
    parameter real swing0_1    = 0.0;
    parameter real swing0_2    = 0.0;
    parameter real swing1_0    = 0.0;
    parameter real swing1_1    = 0.0;
    parameter real swing1_2    = 0.0;
    parameter real swing2_0    = 0.0;
    parameter real swing2_1    = 0.0;
    parameter real swing2_2    = 0.0;
    parameter real swing3_0    = 0.0;
    parameter real swing3_1    = 0.0;
    parameter real swing3_2    = 0.0;
    parameter real swing4_0    = 0.0;
    parameter real swing4_1    = 0.0;
    parameter real swing4_2    = 0.0;
    parameter real swing5_0    = 0.0;
    parameter real swing5_1    = 0.0;
    parameter real swing5_2    = 0.0;
    parameter real swing_top   = 0.9     from (0:inf);

    parameter real offset0     = 0.0;
    parameter real offset1     = 0.0;
    parameter real offset2     = 0.0;

    parameter real width0      = 1e-3    from (0:inf);
    parameter real width1      = 0.0;
    parameter real width2      = 0.0;

    parameter real tau0        = 40e-9   from (0:inf);
    parameter real tau1        = 0.0;
    parameter real tau2        = 0.0;

    // ------------------------------------------------------------------------
    // Switches and pins
    // ------------------------------------------------------------------------

    parameter real ron         = 1.0     from (0:inf);
    parameter real rout        = 100.0   from (0:inf);
    parameter real logic_width = 0.05    from (0:inf);

    real temp, dt, iramp, vbe, offset, width, tau, half;
    real bit0, bit1, bit2, bit3, bit4, cap, closed;
    real level, swing_level, excess, charge, drive;
    real swing0, swing1, swing2, swing3, swing4, swing5;

    analog begin
        temp = $temperature + dtemp;
        dt   = temp - tref;
        half = 0.5 * V(VDDD, VSS);

        // block laws
        iramp  = iramp0 + dt * (iramp1 + dt * (iramp2 + dt * (iramp3 + dt * iramp4)));
        vbe    = vbe0   + dt * (vbe1   + dt * (vbe2   + dt * (vbe3   + dt * vbe4)));
        offset = offset0 + dt * (offset1 + dt * offset2);
        width  = width0  + dt * (width1  + dt * width2);
        tau    = tau0    + dt * (tau1    + dt * tau2);
        swing0 = swing0_0 + dt * (swing0_1 + dt * swing0_2);
        swing1 = swing1_0 + dt * (swing1_1 + dt * swing1_2);
        swing2 = swing2_0 + dt * (swing2_1 + dt * swing2_2);
        swing3 = swing3_0 + dt * (swing3_1 + dt * swing3_2);
        swing4 = swing4_0 + dt * (swing4_1 + dt * swing4_2);
        swing5 = swing5_0 + dt * (swing5_1 + dt * swing5_2);

        // trim code and reset as logic levels against VDDD
        bit0   = 0.5 * (1 + tanh((V(trim0, VSS) - half) / logic_width));
        bit1   = 0.5 * (1 + tanh((V(trim1, VSS) - half) / logic_width));
        bit2   = 0.5 * (1 + tanh((V(trim2, VSS) - half) / logic_width));
        bit3   = 0.5 * (1 + tanh((V(trim3, VSS) - half) / logic_width));
        bit4   = 0.5 * (1 + tanh((V(trim4, VSS) - half) / logic_width));
        closed = 0.5 * (1 + tanh((V(rst, VSS) - half) / logic_width));
        cap    = cap0 + bit0 * cap_bit0 + bit1 * cap_bit1 + bit2 * cap_bit2
                      + bit3 * cap_bit3 + bit4 * cap_bit4;

        // Above swing_top the excess is held at its last value, because the
        // polynomial is fitted from 0 V to there only.
        level = V(ramp, VSS);
        swing_level = min(max(level, 0.0), swing_top);
        excess = swing_level * (swing0 + swing_level * (swing1 / 2 + swing_level * (swing2 / 3
                 + swing_level * (swing3 / 4 + swing_level * (swing4 / 5 + swing_level * swing5 / 6)))));
        excess = excess + (level - swing_level) * (swing0 + swing_level * (swing1 + swing_level * (swing2
                 + swing_level * (swing3 + swing_level * (swing4 + swing_level * swing5)))));
        charge = cap * level + excess;

        // ramp: PTAT current into C(code), reset switch to VSS
        I(VDDA, ramp) <+ iramp;
        I(ramp, VSS)  <+ ddt(charge);
        I(ramp, VSS)  <+ closed * V(ramp, VSS) / ron;

        // comparator: tanh of the overdrive, then a first-order lag
        drive = 0.5 * (1 + tanh((level - vbe - offset) / width));
        I(lag, VSS) <+ V(lag, VSS) - drive;
        I(lag, VSS) <+ ddt(tau * V(lag, VSS));
        I(cmp, VSS) <+ (V(cmp, VSS) - V(lag, VSS) * V(VDDD, VSS)) / rout;
    end
endmodule
