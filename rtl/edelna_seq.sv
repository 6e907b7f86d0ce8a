// ----------------------------------------------------------------------------
// edelna_seq.sv : LNA wake-up and DAC code sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module edelna_seq #(
    parameter int FAST_CHARGE = 16,
    parameter int CHARGE_TAIL = 9,
    parameter int SETTLE      = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] code,
    output logic       pd,
    output logic       fc,
    output logic       charge_all,
    output logic [3:0] code_q,
    output logic       ready
);

    // ========================================================================
    // Parameters and state encoding
    // ========================================================================

    if (FAST_CHARGE < 1 || SETTLE < 1 || CHARGE_TAIL < 0 || CHARGE_TAIL > FAST_CHARGE) begin : bad_timing
        $error("edelna_seq: need FAST_CHARGE >= 1, SETTLE >= 1 and 0 <= CHARGE_TAIL <= FAST_CHARGE");
    end

    localparam int COUNT_TOP  = ((FAST_CHARGE > SETTLE) ? FAST_CHARGE : SETTLE) - 1;
    localparam int COUNT_BITS = (COUNT_TOP > 0) ? $clog2(COUNT_TOP + 1) : 1;

    localparam logic [COUNT_BITS-1:0] CHARGE_LAST = COUNT_BITS'(FAST_CHARGE - 1);
    localparam logic [COUNT_BITS-1:0] SETTLE_LAST = COUNT_BITS'(SETTLE - 1);
    localparam logic [COUNT_BITS-1:0] ALL_LAST    = COUNT_BITS'(FAST_CHARGE - CHARGE_TAIL - 1);
    localparam logic                  WAKE_ALL    = (FAST_CHARGE > CHARGE_TAIL);

    // The outputs reach the analog switches through buffers, so a decode of
    // bits that change on the same edge could pulse pd or fc. The states are
    // Gray coded and every clocked move flips one bit, which is why a code
    // change in ST_READY passes through ST_SETTLE for one cycle before
    // ST_CHARGE. The clear to ST_SLEEP can move both bits, but awake masks
    // the outputs while it acts.
    typedef enum logic [1:0] {
        ST_SLEEP  = 2'b00,
        ST_CHARGE = 2'b01,
        ST_SETTLE = 2'b11,
        ST_READY  = 2'b10
    } state_t;

    // ========================================================================
    // Sleep request
    // ========================================================================

    // awake clears every register and gates pd, fc, charge_all and ready
    // directly, so sleep holds with the clock stopped, and at power-up while
    // en or rst_n is low. Its rise is released without regard to clk. That
    // is safe because every register other than wake_sync[0] reloads its
    // clear value until wake_sync[1] rises.
    logic awake;

    assign awake = en & rst_n;

    // ========================================================================
    // Wake synchronizer
    // ========================================================================

    logic [1:0] wake_sync;

    always_ff @(posedge clk or negedge awake) begin
        if (!awake) wake_sync <= 2'b00;
        else        wake_sync <= {wake_sync[0], 1'b1};
    end

    // ========================================================================
    // Sequence
    // ========================================================================

    state_t                state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic [3:0]            code_reg;
    logic                  wake_all, wake_all_next;
    logic                  code_changed, to_charge, to_settle;
    logic                  charge_done, settle_done, tail_done, count_clear;

    // code is compared without a synchronizer, so it must meet setup and
    // hold to clk. Bits that land on two successive edges restart the
    // sequence a second time with the complete code.
    assign code_changed = (code != code_reg);

    assign charge_done = (count == CHARGE_LAST);
    assign settle_done = (count == SETTLE_LAST);
    assign tail_done   = (count == ALL_LAST);

    // phase moves
    assign to_charge = (state == ST_SLEEP) ? wake_sync[1]
                     : (state == ST_READY) ? 1'b0
                     : code_changed;
    assign to_settle = (state == ST_CHARGE) & ~code_changed & charge_done;

    // count clears in ST_SLEEP and ST_READY
    assign count_clear = ~state[0] | to_charge | to_settle;

    always_comb begin
        state_next = state;
        if (to_charge)                              state_next = ST_CHARGE;
        else if (to_settle)                         state_next = ST_SETTLE;
        else if (state == ST_SETTLE && settle_done) state_next = ST_READY;
        else if (state == ST_READY && code_changed) state_next = ST_SETTLE;

        count_next = count_clear ? '0 : count + 1'b1;
    end

    // All twenty DAC units are driven only on a wake-up from sleep. The
    // flag stays set through a code change in the charge phase, which
    // restarts the count, and falls CHARGE_TAIL cycles before fc. It is a
    // register of its own, so charge_all cannot pulse as the count moves.
    assign wake_all_next = (state == ST_SLEEP) ? (wake_sync[1] & WAKE_ALL)
                         : wake_all & (code_changed | ~tail_done);

    // ========================================================================
    // Registers
    // ========================================================================

    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            state    <= ST_SLEEP;
            count    <= '0;
            code_reg <= 4'b0000;
            wake_all <= 1'b0;
        end else begin
            state    <= state_next;
            count    <= count_next;
            wake_all <= wake_all_next;
            if (to_charge) code_reg <= code;
        end
    end

    // ========================================================================
    // Outputs
    // ========================================================================

    assign pd         = ~awake | (state == ST_SLEEP);
    assign fc         = awake & (state == ST_CHARGE);
    assign charge_all = awake & wake_all;
    assign ready      = awake & (state == ST_READY);
    assign code_q     = code_reg;

endmodule
