// ----------------------------------------------------------------------------
// edelna_reset_tb.sv : unknown sequencer outputs after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module edelna_reset_tb;

    localparam real PERIOD    = 31.25;    // ns
    localparam int  WAKE_EDGE = 60;       // edges awake after reset

    // ========================================================================
    // Device
    // ========================================================================

    // Every input starts unknown. rst_n is the first to be driven, and en,
    // code and clk stay unknown through the reset.
    logic       clk, rst_n, en;
    logic [3:0] code;
    logic       pd, fc, charge_all, ready;
    logic [3:0] code_q;

    edelna_seq dut (
        .clk, .rst_n, .en, .code,
        .pd, .fc, .charge_all, .code_q, .ready
    );

    // ========================================================================
    // Unknown output bits
    // ========================================================================

    // A bit counts once, however often it is unknown after reset.
    logic [9:0] outputs;
    logic [9:0] unknown  = '0;
    bit         sampling = 1'b0;

    assign outputs = {pd, fc, charge_all, ready, code_q};

    always begin
        #1;
        if (sampling) begin
            for (int bit_index = 0; bit_index < 10; bit_index++) begin
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                    unknown[bit_index] = 1'b1;
            end
        end
    end

    // ========================================================================
    // Sequence
    // ========================================================================

    initial begin
        #0.3;
        rst_n = 1'b0;
        #0.5;
        sampling = 1'b1;

        // reset with en, code and clk unknown
        #100;
        en   = 1'b0;
        code = 4'd5;
        clk  = 1'b0;
        #20;
        rst_n = 1'b1;

        // clock on while asleep, then a wake-up and a code change
        repeat (8) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        #7 en = 1'b1;
        repeat (WAKE_EDGE) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        code = 4'd9;
        repeat (WAKE_EDGE) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        sampling = 1'b0;
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
