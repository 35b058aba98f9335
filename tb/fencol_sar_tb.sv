// ============================================================================
// fencol_sar_tb.sv  -  Self-checking bench of the SAR logic and column
// ============================================================================

`timescale 1ns/1ps

module fencol_sar_tb;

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
    wire         column_dec;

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
        .dec     (column_dec),
        .trip    (trip)
    );

    always #5 clk = ~clk;

    int failures   = 0;
    int operations = 0;

    task automatic fail(input string what);
        failures++;
        $display("ERROR %0t ps: %s", $time, what);
    endtask

    // ------------------------------------------------------------------------
    // Forced decision
    // ------------------------------------------------------------------------

    logic force_last_low = 1'b0;
    int   ref_cycle      = 0;

    assign dec = (force_last_low && ref_cycle == 9) ? 1'b0 : column_dec;

    // ------------------------------------------------------------------------
    // Reference sequence
    // ------------------------------------------------------------------------

    logic [15:0] ref_word = 16'h0000;
    logic [5:1]  decision = 5'b00000;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_cycle <= 0;
            ref_word  <= 16'h0000;
        end else if (ref_cycle == 0) begin
            if (start) begin
                ref_cycle <= 1;
                ref_word  <= in_word;
                decision  <= 5'bxxxxx;
                operations++;
            end
        end else begin
            if (ref_cycle >= 5)
                decision[ref_cycle - 4] <= dec;
            ref_cycle <= (ref_cycle == 9) ? 0 : ref_cycle + 1;
        end
    end

    // Non-restoring search, clamped at zero
    function automatic logic [4:0] code_of(input logic [5:1] d);
        int sum;
        sum = 8 * d[1] + 4 * d[2] + 2 * d[3] + 2 * d[4] + d[5];
        return (sum == 0) ? 5'd0 : 5'(sum - 1);
    endfunction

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
    // Write port monitor
    // ------------------------------------------------------------------------

    wire  [15:0] wordline = wsel_c & {16{wen_c}};
    logic [15:0] wordline_before = 16'h0000;
    logic        wdata_before    = 1'b0;
    logic [15:0] written         = 16'h0000;
    logic [15:0] rows_opened     = 16'h0000;
    int          opens           = 0;

    wire  [58:0] all_outputs = {code, done, err, busy, pre_b, rfsh, eval, samp, pos, neg,
                                cmp_clk, wen_c, wsel_c, wdata_c, in_c};
    localparam logic [58:0] RESET_OUTPUTS = {5'd0, 3'b000, 4'b0001, 12'd0, 2'b00, 16'd0,
                                             1'b0, 16'd0};

    always @(wordline)
        if ($countones(wordline) > 1)
            fail($sformatf("two wordlines open: %b", wordline));

    // Outputs move only on clock and reset edges, so a sample just after each
    // edge sees every settled state.
    always @(clk) begin
        #0.1;
        if ($isunknown(all_outputs))
            fail($sformatf("unknown output: %b", all_outputs));

        if (clk && wen_c)
            fail("wen_c high in the high half of the clock");
        if (wordline_before != 0 && wdata_c !== wdata_before)
            fail("wdata_c changed while a wordline was open");
        if (wordline_before != 0 && wordline != 0 && wordline != wordline_before)
            fail("wsel_c changed while a wordline was open");

        for (int i = 0; i < 16; i++) begin
            if (wordline_before[i] && !wordline[i])
                written[i] = wdata_before;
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

    logic [15:0] template  = 16'h0000;
    logic [16:0] counts_converted = 17'd0;

    // wen stays high over all sixteen rows
    task automatic write_template(input logic [15:0] pattern, input bit descending);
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
        template = pattern;
        if (opens - opens_at_start != 16 || rows_opened != 16'hffff)
            fail($sformatf("%0d wordline openings over rows %b, expected 16", opens - opens_at_start,
                           rows_opened));
        if (written !== pattern)
            fail($sformatf("wordlines wrote %h for template %h", written, pattern));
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
        if (code !== code_of(decision))
            fail($sformatf("code %0d from decisions %b", code, decision));
        result     = code;
        error_flag = err;
    endtask

    task automatic expect_count(input logic [15:0] word, input int count);
        logic [4:0] result;
        logic       error_flag;
        run_op(word, result, error_flag);
        if (result !== 5'(count) || error_flag !== 1'b0)
            fail($sformatf("template %h word %h: code %0d err %b, expected %0d", template, word,
                           result, error_flag, count));
        else
            counts_converted[count] = 1'b1;
    endtask

    // One-hot words through the compute path
    task automatic read_back();
        for (int row = 0; row < 16; row++)
            expect_count(16'h0001 << row, int'(template[row]));
    endtask

    // Matched rows are spread over the column, and every stored zero sees a one
    function automatic logic [15:0] word_for(input logic [15:0] pattern, input int count);
        logic [15:0] word;
        int          picked;
        word   = ~pattern;
        picked = 0;
        for (int i = 0; i < 16; i++) begin
            int row;
            row = (7 * i + 3) % 16;
            if (pattern[row] && picked < count) begin
                word[row] = 1'b1;
                picked++;
            end
        end
        return word;
    endfunction

    task automatic every_count();
        for (int n = 0; n <= $countones(template); n++)
            expect_count(word_for(template, n), n);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // The column's pulse time in seconds is moved past the fall of eval, so
    // eval ends the pulse and the timing bitline never trips.
    localparam real LATE_PULSE_TIME = 15.0e-9;

    logic [4:0]  result;
    logic        error_flag;
    logic [15:0] templates [3]      = '{16'hffff, 16'ha5c3, 16'h0001};
    int          intrude_cycles [3] = '{1, 5, 9};

    initial begin
        // Reset
        #0.5 rst_n = 1'b0;
        #0.5;
        if (all_outputs !== RESET_OUTPUTS)
            fail($sformatf("outputs in reset: %b", all_outputs));
        #11 rst_n = 1'b1;
        @(posedge clk) #2;

        // Alternating data, both row orders
        write_template(16'h5555, 1'b0);
        read_back();
        write_template(16'haaaa, 1'b1);
        read_back();

        // Templates and every count they allow
        for (int t = 0; t < 3; t++) begin
            write_template(templates[t], t % 2);
            read_back();
            every_count();
        end
        if (counts_converted !== 17'h1ffff)
            fail($sformatf("counts converted %b, expected all of 0 to 16", counts_converted));

        // Clamp at zero with a low fifth decision
        force_last_low = 1'b1;
        run_op(16'h0000, result, error_flag);
        force_last_low = 1'b0;
        if (decision !== 5'b00000)
            fail($sformatf("decisions %b at count 0 with the last forced low", decision));
        if (result !== 5'd0)
            fail($sformatf("clamp: code %0d at count 0 with the last decision low", result));

        // Late trip
        begin
            real pulse_time;
            pulse_time        = column.pulse_time;
            column.pulse_time = LATE_PULSE_TIME;
            run_op(word_for(template, 1), result, error_flag);
            column.pulse_time = pulse_time;
            if (error_flag !== 1'b1)
                fail("err stayed low with a late trip");
            if (result !== 5'd1)
                fail($sformatf("code %0d at count 1 with a late trip", result));
        end
        repeat (2) @(posedge clk);
        #2;
        expect_count(word_for(template, 1), 1);

        // Start pulses while running, with another word
        write_template(16'hffff, 1'b0);
        for (int i = 0; i < 3; i++) begin
            start   = 1'b1;
            in_word = 16'h00ff;
            @(posedge clk) #2;
            start   = 1'b0;
            in_word = 16'h0000;
            repeat (intrude_cycles[i] - 1) @(posedge clk);
            #2;
            start   = 1'b1;
            in_word = 16'h0f0f;
            @(posedge clk) #2;
            start   = 1'b0;
            in_word = 16'h0000;
            repeat (9 - intrude_cycles[i]) @(posedge clk);
            #2;
            if (done !== 1'b1 || busy !== 1'b0 || code !== 5'd8)
                fail($sformatf("start in cycle %0d: done=%b busy=%b code=%0d, expected 8",
                               intrude_cycles[i], done, busy, code));
            repeat (3) @(posedge clk);
            #2;
            if (busy !== 1'b0 || done !== 1'b1)
                fail($sformatf("start in cycle %0d began another operation", intrude_cycles[i]));
        end

        // Back to back, start held high
        start   = 1'b1;
        in_word = word_for(template, 3);
        for (int i = 0; i < 3; i++) begin
            @(posedge clk) #2;
            if (busy !== 1'b1)
                fail("back-to-back start not taken");
            if (done !== 1'b0)
                fail("done not cleared by the start");
            in_word = word_for(template, 6 + 3 * i);
            if (i == 2)
                start = 1'b0;
            repeat (9) @(posedge clk);
            #2;
            if (done !== 1'b1 || busy !== 1'b0 || code !== 5'(3 + 3 * i))
                fail($sformatf("back to back %0d: done=%b busy=%b code=%0d", i, done, busy, code));
        end
        @(posedge clk) #2;

        // Write with start on the same edge, then held through the operation
        begin
            int          opens_at_start;
            logic [15:0] kept;
            opens_at_start = opens;
            kept           = template;
            wen   = 1'b1;
            wsel  = 16'h0008;
            wdata = 1'b0;
            run_op(16'hffff, result, error_flag);
            wen   = 1'b0;
            wsel  = 16'h0000;
            repeat (2) @(posedge clk);
            #2;
            if (opens != opens_at_start)
                fail("write taken while starting or busy");
            if (result !== 5'd16)
                fail($sformatf("code %0d after a dropped write", result));
            expect_count(16'h0008, 1);
        end

        // Reset in the middle of an operation
        start   = 1'b1;
        in_word = 16'hffff;
        @(posedge clk) #2;
        start = 1'b0;
        repeat (5) @(posedge clk);
        #3 rst_n = 1'b0;
        #0.1;
        if (all_outputs !== RESET_OUTPUTS)
            fail($sformatf("outputs after reset in step 2: %b", all_outputs));
        @(posedge clk) #0.1;
        if (all_outputs !== RESET_OUTPUTS)
            fail($sformatf("outputs at a clock edge in reset: %b", all_outputs));
        #6.9 rst_n = 1'b1;
        @(posedge clk) #2;
        expect_count(16'h0f0f, 8);

        repeat (2) @(posedge clk);
        $display("operations = %0d", operations);
        $display("failures = %0d", failures);
        $finish;
    end

    // Simulated-time limit, about three times the sequence
    initial begin
        #60000;
        $fatal(1, "sequence did not finish, failures so far %0d", failures);
    end

endmodule
