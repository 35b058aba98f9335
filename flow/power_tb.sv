// ============================================================================
// power_tb.sv  -  One operation of the routed netlist for power
// ============================================================================

`timescale 1ns/1ps

module power_tb;

    // ------------------------------------------------------------------------
    // Netlist
    // ------------------------------------------------------------------------

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic [15:0] in_word = 16'h0000;
    logic        wen     = 1'b0;
    logic [15:0] wsel    = 16'h0000;
    logic        wdata   = 1'b0;
    logic        dec     = 1'b0;
    logic        trip    = 1'b0;

    wire  [4:0]  code;
    wire         done, err, busy;
    wire         pre_b, rfsh, eval, samp;
    wire  [5:0]  pos, neg;
    wire         cmp_clk, wen_c;
    wire  [15:0] wsel_c;
    wire         wdata_c;
    wire  [15:0] in_c;

    fencol_sar dut (.*);

    always #5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Core stand-in
    // ------------------------------------------------------------------------
    // Every row stores a one, so the count is the number of ones in in_c.
    // The threshold is in half counts from the connected capacitors.

    function automatic int threshold(input logic [5:0] p, input logic [5:0] n);
        threshold = 16 * (int'(p[0]) - int'(n[0])) + 8 * (int'(p[1]) - int'(n[1]))
                  +  4 * (int'(p[2]) - int'(n[2])) + 2 * (int'(p[3]) - int'(n[3]))
                  +  2 * (int'(p[4]) - int'(n[4])) +     (int'(p[5]) - int'(n[5]));
    endfunction

    always @(posedge cmp_clk)
        #1.5 dec = 2 * $countones(in_c) > threshold(pos, neg);

    always @(posedge eval)
        #3 trip = 1'b1;

    always @(negedge pre_b)
        trip = 1'b0;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // A first operation sets in_c to the complement of the measured word, so
    // every input bit toggles. The dump spans the ten cycles of the second,
    // from half a nanosecond before the edge that takes start.

    logic window = 1'b0;

    initial begin
        repeat (2) @(posedge clk);
        #2 rst_n = 1'b1;

        @(negedge clk);
        start   = 1'b1;
        in_word = 16'h00ff;
        @(negedge clk);
        start = 1'b0;
        wait (done);

        @(negedge clk);
        start   = 1'b1;
        in_word = 16'hff00;
        #4.5;
        $dumpfile("power_tb.vcd");
        $dumpvars(0, power_tb);
        window = 1'b1;
        #1.5 start = 1'b0;
        #98.5 window = 1'b0;
        $dumpflush;

        if (done !== 1'b1 || code !== 5'd8 || err !== 1'b0) begin
            $display("FAIL power_tb: done=%b code=%0d err=%b", done, code, err);
            $fatal(1);
        end
        $display("PASS power_tb: code %0d", code);
        $finish;
    end

endmodule
