// ============================================================================
// sar_unknown_outputs.sv  -  Logic with known unknown outputs, for tests
// ============================================================================
// Without SYNC_RESET the code bus is never driven, so its five bits float at
// every sample. With SYNC_RESET every output is a register that the reset
// clears only on a rising edge, so all 59 bits are unknown until the first one.

`timescale 1ns/1ps

module fencol_sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] in_word,
    input  logic        wen,
    input  logic [15:0] wsel,
    input  logic        wdata,
    input  logic        dec,
    input  logic        trip,
    output logic [4:0]  code,
    output logic        done,
    output logic        err,
    output logic        busy,
    output logic        pre_b,
    output logic        rfsh,
    output logic        eval,
    output logic        samp,
    output logic [5:0]  pos,
    output logic [5:0]  neg,
    output logic        cmp_clk,
    output logic        wen_c,
    output logic [15:0] wsel_c,
    output logic        wdata_c,
    output logic [15:0] in_c
);

`ifdef SYNC_RESET
    always_ff @(posedge clk)
        if (!rst_n)
            {code, done, err, busy, pre_b, rfsh, eval, samp, pos, neg,
             cmp_clk, wen_c, wsel_c, wdata_c, in_c} <= '0;
`else
    assign {done, err, busy, pre_b, rfsh, eval, samp, pos, neg,
            cmp_clk, wen_c, wsel_c, wdata_c, in_c} = '0;
`endif

endmodule
