// ============================================================================
// edelna_seq.sv  --  LNA wake-up and DAC code sequencer
// ============================================================================

`timescale 1ns / 1ps

module edelna_seq #(
    parameter int FAST_CHARGE = 16,
    parameter int CHARGE_TAIL = 4,
    parameter int SETTLE      = 24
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

    // ------------------------------------------------------------------------
    // Parameter limits
    // ------------------------------------------------------------------------

    if (FAST_CHARGE < 1 || SETTLE < 1 || CHARGE_TAIL < 0 || CHARGE_TAIL > FAST_CHARGE) begin : bad_timing
        $error("edelna_seq: need FAST_CHARGE >= 1, SETTLE >= 1 and 0 <= CHARGE_TAIL <= FAST_CHARGE");
    end

    localparam int COUNT_TOP  = ((FAST_CHARGE > SETTLE) ? FAST_CHARGE : SETTLE) - 1;
    localparam int COUNT_BITS = (COUNT_TOP > 0) ? $clog2(COUNT_TOP + 1) : 1;

    localparam logic [COUNT_BITS-1:0] CHARGE_LOAD = COUNT_BITS'(FAST_CHARGE - 1);
    localparam logic [COUNT_BITS-1:0] SETTLE_LOAD = COUNT_BITS'(SETTLE - 1);

    typedef enum logic [1:0] {
        ST_SLEEP,
        ST_CHARGE,
        ST_SETTLE,
        ST_READY
    } state_t;

    // ------------------------------------------------------------------------
    // Sleep request
    // ------------------------------------------------------------------------

    // awake clears every register and also gates the outputs directly, so
    // the sleep state holds at power-up and with the clock stopped, before
    // any register has been cleared. Its rise is released without regard to
    // clk. That is safe because every register other than wake_sync[0]
    // reloads its clear value until wake_sync[1] rises.
    logic awake;

    assign awake = en & rst_n;

    // ------------------------------------------------------------------------
    // Wake synchronizer
    // ------------------------------------------------------------------------

    logic [1:0] wake_sync;

    always_ff @(posedge clk or negedge awake) begin
        if (!awake) wake_sync <= 2'b00;
        else        wake_sync <= {wake_sync[0], 1'b1};
    end

    // ------------------------------------------------------------------------
    // Sequence state
    // ------------------------------------------------------------------------

    state_t                state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic [3:0]            code_reg;
    logic                  restart;

    // code is compared without a synchronizer, so it must meet setup and
    // hold to clk. Code bits that land on two successive edges only restart
    // the sequence a second time with the complete code.
    assign restart = (state == ST_SLEEP) ? wake_sync[1] : (code != code_reg);

    always_comb begin
        state_next = state;
        count_next = count;

        if (restart) begin
            state_next = ST_CHARGE;
            count_next = CHARGE_LOAD;
        end else begin
            case (state)
                ST_CHARGE: begin
                    if (count != '0) begin
                        count_next = count - 1'b1;
                    end else begin
                        state_next = ST_SETTLE;
                        count_next = SETTLE_LOAD;
                    end
                end

                ST_SETTLE: begin
                    if (count != '0) count_next = count - 1'b1;
                    else             state_next = ST_READY;
                end

                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic pd_q, fc_q, charge_all_q, ready_q;

    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            state        <= ST_SLEEP;
            count        <= '0;
            code_reg     <= 4'b0000;
            pd_q         <= 1'b1;
            fc_q         <= 1'b0;
            charge_all_q <= 1'b0;
            ready_q      <= 1'b0;
        end else begin
            state        <= state_next;
            count        <= count_next;
            if (restart) code_reg <= code;
            pd_q         <= (state_next == ST_SLEEP);
            fc_q         <= (state_next == ST_CHARGE);
            charge_all_q <= (state_next == ST_CHARGE) && (int'(count_next) >= CHARGE_TAIL);
            ready_q      <= (state_next == ST_READY);
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign pd         = pd_q | ~awake;
    assign fc         = fc_q & awake;
    assign charge_all = charge_all_q & awake;
    assign ready      = ready_q & awake;
    assign code_q     = code_reg & {4{awake}};

endmodule
