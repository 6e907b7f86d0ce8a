// ----------------------------------------------------------------------------
// edelna.va : behavioural two-port of the Edelna LNA
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// Every code-dependent quantity is q + q_slope d + q_curve d^2 with
// d = code - 5, and the tank shunt adds gshunt for codes 8 to 15.
`define LAW(base, slope, curve) (base + slope * step + curve * step * step)

module edelna(rf_in, rf_out, vss);
    inout rf_in, rf_out, vss;
    electrical rf_in, rf_out, vss;
    electrical mid, gate, tank;
    branch (mid, gate)  input_coil;
    branch (tank, vss)  tank_coil;

    // ========================================================================
    // Parameters
    // ========================================================================

    (* type="instance" *) parameter integer code        = 5   from [0:15];
    (* type="instance" *) parameter real    compression = 1.0 from (0:1];

    // input impedance
    parameter real rin        = 50.0    from (0:inf);
    parameter real rin_slope  = 0.0;
    parameter real rin_curve  = 0.0;
    parameter real lin        = 26e-9   from (0:inf);
    parameter real lin_slope  = 0.0;
    parameter real lin_curve  = 0.0;
    parameter real cin        = 1.15e-12 from (0:inf);
    parameter real cin_slope  = 0.0;
    parameter real cin_curve  = 0.0;

    // gain and tank
    parameter real gm         = 0.02    from (0:inf);
    parameter real gm_slope   = 0.0;
    parameter real gm_curve   = 0.0;
    parameter real gtank      = 1.2e-3  from (0:inf);
    parameter real gtank_slope = 0.0;
    parameter real gtank_curve = 0.0;
    parameter real gshunt     = 1e-3    from [0:inf);
    parameter real ltank      = 16e-9   from (0:inf);
    parameter real ctank      = 0.7e-12 from [0:inf);
    parameter real ctap       = 1.4e-12 from (0:inf);
    parameter real cout       = 2.8e-12 from [0:inf);

    // input noise resistance
    parameter real rn         = 10.0    from [0:inf);
    parameter real rn_slope   = 0.0;
    parameter real rn_curve   = 0.0;

    // cubic term and tank swing limit
    parameter real vsat       = 0.1     from (0:inf);
    parameter real vsat_slope = 0.0;
    parameter real vsat_curve = 0.0;
    parameter real vlim       = 1.0     from (0:inf);
    parameter real glim       = 0.1     from (0:inf);
    parameter real softness   = 0.05    from (0:1);

    real step, r_in, l_in, c_in, g_m, g_tank, r_n, v_sat, v_soft;
    real v_gate, v_tank, over, under, i_limit;

    analog begin
        step   = code - 5;
        r_in   = `LAW(rin, rin_slope, rin_curve);
        l_in   = `LAW(lin, lin_slope, lin_curve);
        c_in   = `LAW(cin, cin_slope, cin_curve);
        g_m    = compression * `LAW(gm, gm_slope, gm_curve);
        g_tank = `LAW(gtank, gtank_slope, gtank_curve) + ((code >= 8) ? gshunt : 0.0);
        r_n    = max(`LAW(rn, rn_slope, rn_curve), 0.0);
        v_sat  = `LAW(vsat, vsat_slope, vsat_curve);
        v_soft = softness * vlim;

        // ====================================================================
        // Input impedance
        // ====================================================================
        // Series Rin, Lin and Cin from rf_in to vss
        // The input noise voltage sits in series with Rin and is written as
        // its Norton current, so that no branch current is needed there.
        I(rf_in, mid) <+ V(rf_in, mid) / r_in;
        I(rf_in, mid) <+ white_noise(4 * `P_K * $temperature * r_n / (r_in * r_in), "input");
        V(input_coil) <+ l_in * ddt(I(input_coil));
        I(gate, vss)  <+ c_in * ddt(V(gate, vss));

        // ====================================================================
        // Gain
        // ====================================================================
        // Transconductance from the Cin voltage into the tank
        // tanh gives the cubic term -g_m v^3 / (3 v_sat^2) and saturates
        v_gate = V(gate, vss);
        I(tank, vss) <+ g_m * v_sat * tanh(v_gate / v_sat);

        // tank, its loss noise and the capacitive tap
        v_tank = V(tank, vss);
        I(tank, vss)   <+ g_tank * v_tank + ctank * ddt(v_tank);
        I(tank, vss)   <+ white_noise(4 * `P_K * $temperature * g_tank, "tank");
        V(tank_coil)   <+ ltank * ddt(I(tank_coil));
        I(tank, rf_out) <+ ctap * ddt(V(tank, rf_out));
        I(rf_out, vss)  <+ cout * ddt(V(rf_out, vss));

        // ====================================================================
        // Tank swing limit
        // ====================================================================

        // Smooth clamp: softplus of the excess over +-vlim, exponentially
        // small inside the limit, a conductance glim beyond it.
        over  = (v_tank - vlim) / v_soft;
        under = (-v_tank - vlim) / v_soft;
        i_limit = glim * v_soft * (((over > 0) ? over + ln(1 + exp(-over)) : ln(1 + exp(over)))
                                 - ((under > 0) ? under + ln(1 + exp(-under)) : ln(1 + exp(under))));
        I(tank, vss) <+ i_limit;
    end
endmodule
