// ============================================================================
// sar_tb.sv  -  Self-checking testbench for fencol_sar
// ============================================================================

`timescale 1ns/1ps

module sar_tb;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b1;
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

    int failures        = 0;
    int unknown_samples = 0;

    task automatic fail(input string what);
        failures++;
        $display("ERROR %0t ps: %s", $time, what);
    endtask

    // ------------------------------------------------------------------------
    // Core stand-in
    // ------------------------------------------------------------------------

    logic [15:0] stored       = 16'h0000;
    logic        trip_enabled = 1'b1;
    logic        wrong_last   = 1'b0;
    logic [5:1]  decision     = 5'b00000;
    int          step         = 0;

    // Threshold in half counts from the connected reference capacitors
    function automatic int threshold(input logic [5:0] p, input logic [5:0] n);
        threshold = 16 * (int'(p[0]) - int'(n[0])) + 8 * (int'(p[1]) - int'(n[1]))
                  +  4 * (int'(p[2]) - int'(n[2])) + 2 * (int'(p[3]) - int'(n[3]))
                  +  2 * (int'(p[4]) - int'(n[4])) +     (int'(p[5]) - int'(n[5]));
    endfunction

    always @(posedge rfsh) step = 0;

    always @(posedge cmp_clk) begin
        logic above;
        step++;
        above = 2 * $countones(stored & in_c) > threshold(pos, neg);
        if (wrong_last && step == 5)
            above = ~above;
        if (step >= 1 && step <= 5)
            decision[step] = above;
        dec <= #1 above;
    end

    always @(posedge eval)
        if (trip_enabled)
            trip <= #2 1'b1;

    always @(negedge pre_b) trip <= 1'b0;

    // ------------------------------------------------------------------------
    // Reference sequence
    // ------------------------------------------------------------------------

    int          ref_cycle = 0;
    int          starts    = 0;
    logic [15:0] ref_word  = 16'h0000;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_cycle <= 0;
            ref_word  <= 16'h0000;
        end else if (ref_cycle == 0) begin
            if (start) begin
                ref_cycle <= 1;
                ref_word  <= in_word;
                starts++;
            end
        end else begin
            ref_cycle <= (ref_cycle == 9) ? 0 : ref_cycle + 1;
        end
    end

    function automatic logic [11:0] expected_caps(input int cycle);
        logic [5:0] p, n;
        p = 6'b000000;
        n = 6'b000000;
        if (cycle >= 5 && cycle <= 9) begin
            p[0] = 1'b1;
            n[5] = 1'b1;
            for (int k = 1; k <= cycle - 5; k++) begin
                p[k] = decision[k];
                n[k] = ~decision[k];
            end
        end
        return {p, n};
    endfunction

    task automatic check_controls(input bit second_half);
        logic expected_samp;
        expected_samp = (ref_cycle <= 3) || (ref_cycle == 4 && !second_half);
        if (pre_b !== (ref_cycle >= 3))
            fail($sformatf("pre_b=%b in cycle %0d", pre_b, ref_cycle));
        if (rfsh !== (ref_cycle == 1))
            fail($sformatf("rfsh=%b in cycle %0d", rfsh, ref_cycle));
        if (eval !== (ref_cycle == 3))
            fail($sformatf("eval=%b in cycle %0d", eval, ref_cycle));
        if (samp !== expected_samp)
            fail($sformatf("samp=%b in cycle %0d half %0d", samp, ref_cycle, second_half + 1));
        if (cmp_clk !== (ref_cycle >= 5 && second_half))
            fail($sformatf("cmp_clk=%b in cycle %0d half %0d", cmp_clk, ref_cycle, second_half + 1));
        if (busy !== (ref_cycle != 0))
            fail($sformatf("busy=%b in cycle %0d", busy, ref_cycle));
        if ({pos, neg} !== expected_caps(ref_cycle))
            fail($sformatf("pos=%b neg=%b in cycle %0d, expected %b", pos, neg, ref_cycle,
                           expected_caps(ref_cycle)));
        if (in_c !== ref_word)
            fail($sformatf("in_c=%h in cycle %0d", in_c, ref_cycle));
    endtask

    always @(posedge clk) begin
        #2.5;
        if (rst_n) check_controls(1'b0);
    end

    always @(negedge clk) begin
        #2.5;
        if (rst_n) check_controls(1'b1);
    end

    // ------------------------------------------------------------------------
    // Wordline and unknown-output monitor
    // ------------------------------------------------------------------------

    wire  [15:0] wordline = wsel_c & {16{wen_c}};
    logic [15:0] wordline_before = 16'h0000;
    logic        wdata_before    = 1'b0;
    logic [15:0] rows_opened     = 16'h0000;
    int          opens           = 0;

    wire  [58:0] all_outputs = {code, done, err, busy, pre_b, rfsh, eval, samp, pos, neg,
                                cmp_clk, wen_c, wsel_c, wdata_c, in_c};

    always @(wordline)
        if ($countones(wordline) > 1)
            fail($sformatf("two wordlines open: %b", wordline));

    // Outputs move only on clock and reset edges, so a sample just after each
    // edge sees every settled state.
    always @(clk) begin
        #0.1;
        if ($isunknown(all_outputs)) begin
            unknown_samples++;
            fail($sformatf("unknown output: %b", all_outputs));
        end

        if (clk && wen_c)
            fail("wen_c high in the high half of the clock");
        if (wordline_before != 0 && wdata_c !== wdata_before)
            fail("wdata_c changed while a wordline was open");
        if (wordline_before != 0 && wordline != 0 && wordline != wordline_before)
            fail("wsel_c changed while a wordline was open");

        for (int i = 0; i < 16; i++) begin
            if (wordline_before[i] && !wordline[i])
                stored[i] = wdata_before;
            if (wordline[i] && !wordline_before[i]) begin
                opens++;
                rows_opened[i] = 1'b1;
            end
        end

        wordline_before = wordline;
        wdata_before    = wdata_c;
    end

    // ------------------------------------------------------------------------
    // Stimulus tasks
    // ------------------------------------------------------------------------

    function automatic logic [15:0] ones(input int n);
        return (n >= 16) ? 16'hffff : 16'((32'd1 << n) - 1);
    endfunction

    task automatic write_rows(input logic [15:0] pattern, input bit descending);
        int opens_at_start;
        opens_at_start = opens;
        rows_opened    = 16'h0000;
        for (int i = 0; i < 16; i++) begin
            int row;
            row = descending ? 15 - i : i;
            @(posedge clk) #2;
            wen   = 1'b1;
            wsel  = 16'h0001 << row;
            wdata = pattern[row];
        end
        @(posedge clk) #2;
        wen   = 1'b0;
        wsel  = 16'h0000;
        wdata = 1'b0;
        repeat (2) @(posedge clk);
        #2;
        if (opens - opens_at_start != 16 || rows_opened != 16'hffff)
            fail($sformatf("%0d wordline openings over rows %b, expected 16", opens - opens_at_start,
                           rows_opened));
        if (stored !== pattern)
            fail($sformatf("template %h after writing %h", stored, pattern));
    endtask

    // Called 2 ns after a rising edge while idle. Returns 2 ns after the edge
    // that raises done.
    task automatic run_op(input logic [15:0] word, output logic [4:0] result,
                          output logic error_flag);
        start   = 1'b1;
        in_word = word;
        @(posedge clk) #2;
        start   = 1'b0;
        in_word = ~word;
        repeat (8) @(posedge clk);
        if (done !== 1'b0)
            fail("done high before the last step");
        @(posedge clk) #2;
        if (done !== 1'b1 || busy !== 1'b0)
            fail($sformatf("done=%b busy=%b after the last step", done, busy));
        result     = code;
        error_flag = err;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    logic [4:0] result;
    logic       error_flag;
    int         count_misses = 0;

    initial begin
        #0.5 rst_n = 1'b0;
        #0.5;
        if ($isunknown(all_outputs))
            fail($sformatf("unknown output in reset: %b", all_outputs));
        if (all_outputs !== {5'd0, 3'b000, 4'b0001, 12'd0, 2'b00, 16'd0, 1'b0, 16'd0})
            fail($sformatf("outputs in reset: %b", all_outputs));
        #11 rst_n = 1'b1;
        @(posedge clk) #2;

        // All-ones template, then every count
        write_rows(16'hffff, 1'b0);
        for (int n = 0; n <= 16; n++) begin
            run_op(ones(n), result, error_flag);
            if (result !== 5'(n) || error_flag !== 1'b0) begin
                count_misses++;
                fail($sformatf("count %0d gave code %0d err %b", n, result, error_flag));
            end
        end

        // Forced wrong last decision at zero
        wrong_last = 1'b1;
        run_op(16'h0000, result, error_flag);
        wrong_last = 1'b0;
        if (decision[5] !== 1'b0)
            fail("last decision was not forced low");
        if (result !== 5'd0)
            fail($sformatf("clamp: code %0d at count 0 with the last decision low", result));

        // No pulse end
        trip_enabled = 1'b0;
        run_op(ones(5), result, error_flag);
        trip_enabled = 1'b1;
        if (error_flag !== 1'b1)
            fail("err stayed low without trip");
        if (result !== 5'd5)
            fail($sformatf("code %0d at count 5 without trip", result));
        run_op(ones(5), result, error_flag);
        if (error_flag !== 1'b0)
            fail("err not cleared by the next operation");

        // Back to back, start held high
        start   = 1'b1;
        in_word = ones(3);
        for (int i = 0; i < 3; i++) begin
            @(posedge clk) #2;
            if (busy !== 1'b1)
                fail("back-to-back start not taken");
            if (done !== 1'b0)
                fail("done not cleared by the start");
            in_word = ones(6 + 3 * i);
            if (i == 2)
                start = 1'b0;
            repeat (9) @(posedge clk);
            #2;
            if (done !== 1'b1 || busy !== 1'b0 || code !== 5'(3 + 3 * i))
                fail($sformatf("back to back %0d: done=%b busy=%b code=%0d", i, done, busy, code));
        end
        @(posedge clk) #2;

        // Held wen over alternating data, both row orders
        write_rows(16'h5555, 1'b0);
        run_op(16'hffff, result, error_flag);
        if (result !== 5'd8)
            fail($sformatf("code %0d on template 5555", result));
        write_rows(16'h5555 ^ 16'hffff, 1'b1);
        run_op(16'h00ff, result, error_flag);
        if (result !== 5'd4)
            fail($sformatf("code %0d on template aaaa, word 00ff", result));

        // Write with start on the same edge, then held through the operation
        begin
            int opens_at_start;
            logic [15:0] template;
            opens_at_start = opens;
            template       = stored;
            wen   = 1'b1;
            wsel  = 16'h0008;
            wdata = ~stored[3];
            run_op(16'hffff, result, error_flag);
            wen   = 1'b0;
            wsel  = 16'h0000;
            repeat (2) @(posedge clk);
            #2;
            if (opens != opens_at_start || stored !== template)
                fail("write taken while starting or busy");
            if (result !== 5'd8)
                fail($sformatf("code %0d after dropped write", result));
        end

        // Reset in the middle of an operation
        start   = 1'b1;
        in_word = 16'hffff;
        @(posedge clk) #2;
        start = 1'b0;
        repeat (5) @(posedge clk);
        #3 rst_n = 1'b0;
        #0.1;
        if (all_outputs !== {5'd0, 3'b000, 4'b0001, 12'd0, 2'b00, 16'd0, 1'b0, 16'd0})
            fail($sformatf("outputs after reset in step 2: %b", all_outputs));
        @(posedge clk) #7 rst_n = 1'b1;
        @(posedge clk) #2;
        run_op(16'h0f0f, result, error_flag);
        if (result !== 5'd4 || error_flag !== 1'b0)
            fail($sformatf("code %0d err %b after reset", result, error_flag));

        repeat (2) @(posedge clk);
        $display("operations = %0d", starts);
        $display("count_misses = %0d", count_misses);
        $display("unknown_samples = %0d", unknown_samples);
        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS sar_tb: counts 0 to 16, clamp, err, back to back, writes, reset");
        else
            $display("FAIL sar_tb: %0d failures", failures);
        $finish;
    end

    // Simulated-time limit, about three times the sequence
    initial begin
        #10000;
        fail("sequence did not finish");
        $display("FAIL sar_tb: %0d failures", failures);
        $finish;
    end

endmodule
