// ============================================================================
// fencol_column_standin.sv  -  Ideal column for the SAR logic bench
// ============================================================================

`timescale 1ns/1ps

module fencol_column (
    input  logic        pre_b,
    input  logic        rfsh,
    input  logic        eval,
    input  logic        samp,
    input  logic [5:0]  pos,
    input  logic [5:0]  neg,
    input  logic        cmp_clk,
    input  logic        wen_c,
    input  logic [15:0] wsel_c,
    input  logic        wdata_c,
    input  logic [15:0] in_c,
    output logic        dec,
    output logic        trip
);

    logic [15:0] stored     = 16'h0000;
    real         pulse_time = 2.0e-9;

    initial begin
        dec  = 1'b0;
        trip = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Write port
    // ------------------------------------------------------------------------

    // A row takes the data when its wordline closes
    wire  [15:0] wordline = wsel_c & {16{wen_c}};
    logic [15:0] wordline_before = 16'h0000;

    always @(wordline) begin
        for (int row = 0; row < 16; row++)
            if (wordline_before[row] && !wordline[row])
                stored[row] = wdata_c;
        wordline_before = wordline;
    end

    // ------------------------------------------------------------------------
    // Pulse and comparator
    // ------------------------------------------------------------------------

    // Threshold in half counts
    function automatic int threshold(input logic [5:0] p, input logic [5:0] n);
        threshold = 16 * (int'(p[0]) - int'(n[0])) + 8 * (int'(p[1]) - int'(n[1]))
                  +  4 * (int'(p[2]) - int'(n[2])) + 2 * (int'(p[3]) - int'(n[3]))
                  +  2 * (int'(p[4]) - int'(n[4])) +     (int'(p[5]) - int'(n[5]));
    endfunction

    // Eval falling first ends the pulse, and trip stays low
    always @(posedge eval) begin
        #(pulse_time * 1.0e9);
        if (eval)
            trip = 1'b1;
    end

    always @(negedge pre_b) trip <= 1'b0;

    always @(posedge cmp_clk)
        dec <= #1 (2 * $countones(stored & in_c) > threshold(pos, neg));

endmodule
