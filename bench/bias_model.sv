// ----------------------------------------------------------------------------
// bias_model.sv : first-order collector current of the bias network
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module edelna_bias_model (
    input logic       pd,
    input logic       fc,
    input logic       charge_all,
    input logic [3:0] code_q
);

    // ========================================================================
    // Settling constants
    // ========================================================================

    // TAU_CHARGE reads the 0.15 us fast-charge budget as 2% settling (3.9
    // time constants). TAU_FILTER is R_f (C_f + Cs + Cin) at its slowest
    // estimate. TAU_SLEEP is the R_iso (Cs + Cin) bound on base settling.
    localparam real TAU_CHARGE = 38.0;     // ns, fc high
    localparam real TAU_FILTER = 350.0;    // ns, fc low, through R_f
    localparam real TAU_SLEEP  = 100.0;    // ns, pd high
    localparam real IC_ZERO    = 0.5;      // mA at code 0
    localparam real IC_STEP    = 0.1;      // mA per code step
    localparam real IC_ALL     = 2.0;      // mA with all twenty units

    // ========================================================================
    // Piecewise exponential
    // ========================================================================

    // Each input change starts a new exponential from the present value, so
    // ic_at() is exact between changes. Unknown inputs make the target NaN,
    // which fails every band check until pd is asserted again.
    real start_ma  = 0.0;
    real start_ns  = 0.0;
    real target_ma = 0.0;
    real tau_ns    = TAU_SLEEP;
    real ic_ma;

    function automatic real code_ma(logic [3:0] code);
        return IC_ZERO + IC_STEP * code;
    endfunction

    function automatic real ic_at(real time_ns);
        return target_ma + (start_ma - target_ma) * $exp(-(time_ns - start_ns) / tau_ns);
    endfunction

    function automatic real final_ma();
        return target_ma;
    endfunction

    always @(pd, fc, charge_all, code_q) begin
        start_ma = ic_at($realtime);
        start_ns = $realtime;

        if (pd === 1'b1) begin
            if (start_ma != start_ma) start_ma = 0.0;
            target_ma = 0.0;
            tau_ns    = TAU_SLEEP;
        end else if (pd !== 1'b0 || fc === 1'bx || fc === 1'bz
                     || charge_all === 1'bx || charge_all === 1'bz
                     || $isunknown(code_q)) begin
            target_ma = 0.0 / 0.0;
            tau_ns    = TAU_SLEEP;
        end else begin
            target_ma = charge_all ? IC_ALL : code_ma(code_q);
            tau_ns    = fc ? TAU_CHARGE : TAU_FILTER;
        end
    end

    // waveform copy for a dump
    always #1 ic_ma = ic_at($realtime);

endmodule
