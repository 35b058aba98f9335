// ============================================================================
// fencol_reset_tb.sv  -  Unknown outputs of the SAR logic after reset
// ============================================================================

`timescale 1ns/1ps

module fencol_reset_tb;

    // ------------------------------------------------------------------------
    // Logic and column
    // ------------------------------------------------------------------------

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b1;
    logic        start   = 1'b0;
    logic [15:0] in_word = 16'h0000;
    logic        wen     = 1'b0;
    logic [15:0] wsel    = 16'h0000;
    logic        wdata   = 1'b0;

    wire  [4:0]  code;
    wire         done, err, busy;
    wire         pre_b, rfsh, eval, samp;
    wire  [5:0]  pos, neg;
    wire         cmp_clk, wen_c;
    wire  [15:0] wsel_c;
    wire         wdata_c;
    wire  [15:0] in_c;
    wire         dec, trip;

    fencol_sar dut (.*);

    fencol_column column (
        .pre_b   (pre_b),
        .rfsh    (rfsh),
        .eval    (eval),
        .samp    (samp),
        .pos     (pos),
        .neg     (neg),
        .cmp_clk (cmp_clk),
        .wen_c   (wen_c),
        .wsel_c  (wsel_c),
        .wdata_c (wdata_c),
        .in_c    (in_c),
        .dec     (dec),
        .trip    (trip)
    );

    always #5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Output sampler
    // ------------------------------------------------------------------------

    wire [58:0] all_outputs = {code, done, err, busy, pre_b, rfsh, eval, samp, pos, neg,
                               cmp_clk, wen_c, wsel_c, wdata_c, in_c};

    int unknown_outputs = 0;
    int samples         = 0;
    bit watching        = 1'b0;

    // Every bit that is neither 0 nor 1 counts once a sample
    task automatic sample(input string where);
        int unknown;
        unknown = 0;
        for (int i = 0; i < $bits(all_outputs); i++)
            if (all_outputs[i] !== 1'b0 && all_outputs[i] !== 1'b1)
                unknown++;
        samples++;
        unknown_outputs += unknown;
        if (unknown != 0)
            $display("ERROR %0t ps: %0d unknown output bits %s: %b", $time, unknown, where,
                     all_outputs);
    endtask

    always @(clk)
        if (watching) begin
            #0.1;
            sample(clk ? "after a rising edge" : "after a falling edge");
        end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        // Reset from power-up, released in the low half of the clock
        #0.5 rst_n = 1'b0;
        #0.1 sample("right after reset");
        watching = 1'b1;
        repeat (2) @(posedge clk);
        #7 rst_n = 1'b1;
        #0.1 sample("right after release");

        // Idle, one write, one operation, idle
        repeat (3) @(posedge clk);
        #2;
        wen   = 1'b1;
        wsel  = 16'h0010;
        wdata = 1'b1;
        @(posedge clk) #2;
        wen   = 1'b0;
        wsel  = 16'h0000;
        wdata = 1'b0;
        repeat (2) @(posedge clk);
        #2;
        start   = 1'b1;
        in_word = 16'hffff;
        @(posedge clk) #2;
        start = 1'b0;
        repeat (14) @(posedge clk);

        // Reset again in step 3 of an operation
        #2;
        start = 1'b1;
        @(posedge clk) #2;
        start = 1'b0;
        repeat (6) @(posedge clk);
        #3 rst_n = 1'b0;
        #0.1 sample("right after reset in an operation");
        @(posedge clk) #7 rst_n = 1'b1;
        #0.1 sample("right after release");

        // Operation after reset
        @(posedge clk) #2;
        start = 1'b1;
        @(posedge clk) #2;
        start = 1'b0;
        repeat (12) @(posedge clk);
        #1;

        watching = 1'b0;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #5000;
        $fatal(1, "reset sequence did not finish");
    end

endmodule
