// Test-mode sequencer of sucrect, on the tester's supply VDDT and clocked by TCK.
// While TMS is high, TDI is shifted in LSB first (JTAG order), and the switch closes on the TCK
// edge that samples the eighth bit of the key 0xA5; the key reads the same in either bit order,
// so a tester sending MSB first enters it too. PG is brought into the TCK domain by two flops and
// returned as PGT; once the synchronised PG has been high on two edges the switch opens and the
// sequencer rests in DONE until TMS falls or TRST_N is asserted.

`timescale 1ns / 1ps

module test_sequencer (
    input  logic TCK,
    input  logic TMS,
    input  logic TDI,
    input  logic TRST_N,
    input  logic PG,
    output logic SW_EN,
    output logic PGT
);

    localparam logic [7:0] KEY = 8'hA5;

    logic [6:0] history;
    logic [7:0] window;
    logic       pg_meta;
    logic       pg_sync;
    logic       pg_held;
    logic       done;

    // Key register: the seven stored bits and TDI form the 8-bit window, oldest bit in bit 0,
    // so the match is seen on the edge that samples the last key bit.
    assign window = {TDI, history};

    always_ff @(posedge TCK or negedge TRST_N) begin
        if (!TRST_N)
            history <= '0;
        else if (!TMS)
            history <= '0;
        else
            history <= window[7:1];
    end

    // PG synchroniser
    always_ff @(posedge TCK or negedge TRST_N) begin
        if (!TRST_N) begin
            pg_meta <= 1'b0;
            pg_sync <= 1'b0;
            pg_held <= 1'b0;
        end else begin
            pg_meta <= PG;
            pg_sync <= pg_meta;
            pg_held <= pg_sync;
        end
    end

    assign PGT = pg_sync;

    // states: IDLE (both low), SW_EN (switch closed), DONE
    always_ff @(posedge TCK or negedge TRST_N) begin
        if (!TRST_N) begin
            SW_EN <= 1'b0;
            done  <= 1'b0;
        end else if (!TMS) begin
            SW_EN <= 1'b0;
            done  <= 1'b0;
        end else if (SW_EN) begin
            if (pg_sync && pg_held) begin
                SW_EN <= 1'b0;
                done  <= 1'b1;
            end
        end else if (!done && window == KEY) begin
            SW_EN <= 1'b1;
        end
    end

endmodule
