// ============================================================================
// column_tb.sv  -  Every count through the SAR logic and model
// ============================================================================

`timescale 1ns/1ps

module column_tb;

    localparam int ROWS   = 16;
    localparam int STEPS  = 5;
    localparam real PERIOD = 10.0;

    // ------------------------------------------------------------------------
    // Logic and model
    // ------------------------------------------------------------------------

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic [15:0] in_word = '0;
    logic        wen     = 1'b0;
    logic [15:0] wsel    = '0;
    logic        wdata   = 1'b0;
    logic        trip;
    logic        dec;
    logic        dec_to_logic;

    wire  [4:0]  code;
    wire         done, err, busy;
    wire         pre_b, rfsh, eval, samp;
    wire  [5:0]  pos, neg;
    wire         cmp_clk, wen_c;
    wire  [15:0] wsel_c;
    wire         wdata_c;
    wire  [15:0] in_c;

    fencol_sar logic_block (.*, .dec(dec_to_logic));
    fencol_column column (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Decisions from the transistor run
    // ------------------------------------------------------------------------
    // With +decisions=PATH the logic takes, at each count, the decisions that
    // the transistor column made, one line "count d1 d2 d3 d4 d5" a count, so
    // that the model shares the same capacitors. The model's own DEC is still
    // printed.

    bit   forced = 1'b0;
    logic forced_bits[0:ROWS][1:STEPS];
    logic forced_dec = 1'b0;
    int   count_now  = 0;
    int   step_now   = 0;

    initial begin : read_decisions
        string  path, line;
        integer file, count, value, d[1:STEPS];
        bit     seen[0:ROWS];
        for (int n = 0; n <= ROWS; n++)
            seen[n] = 1'b0;
        if ($value$plusargs("decisions=%s", path)) begin
            forced = 1'b1;
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "column_tb: cannot read %s", path);
            while ($fgets(line, file)) begin
                if ($sscanf(line, "%d %d %d %d %d %d", value, d[1], d[2], d[3], d[4], d[5]) != 6
                    || value < 0 || value > ROWS)
                    $fatal(1, "column_tb: %s holds a line that is not a count and five decisions", path);
                for (int k = 1; k <= STEPS; k++) begin
                    if (d[k] != 0 && d[k] != 1)
                        $fatal(1, "column_tb: %s gives a decision that is not 0 or 1", path);
                    forced_bits[value][k] = d[k][0];
                end
                seen[value] = 1'b1;
            end
            $fclose(file);
            for (int n = 0; n <= ROWS; n++)
                if (!seen[n])
                    $fatal(1, "column_tb: %s has no decisions for count %0d", path, n);
        end
    end

    // The forced decision follows the comparator's own delay.
    always @(posedge cmp_clk) begin
        step_now++;
        if (forced && step_now <= STEPS)
            forced_dec <= #(column.decision_time * 1.0e9) forced_bits[count_now][step_now];
    end

    assign dec_to_logic = forced ? forced_dec : dec;

    // ------------------------------------------------------------------------
    // Decision levels
    // ------------------------------------------------------------------------
    // A minus B as the comparator clock rises, with the model's own decision.

    always @(posedge cmp_clk)
        #(column.decision_time * 1.0e9 + 0.01)
            $display("decision %0d %0d a_minus_b %.9e dec %0d", count_now, step_now,
                     column.decided_a - column.decided_b, dec);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    function automatic logic [15:0] spread_word(input int count);
        logic [15:0] word;
        word = '0;
        for (int k = 0; k < count; k++)
            word[(k * ROWS) / count] = 1'b1;
        return word;
    endfunction

    task automatic cycle_wait(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    initial begin
        cycle_wait(2);
        rst_n = 1'b1;
        cycle_wait(1);

        // template of all ones
        for (int i = 0; i < ROWS; i++) begin
            wen   = 1'b1;
            wsel  = 16'(1) << i;
            wdata = 1'b1;
            cycle_wait(1);
        end
        wen  = 1'b0;
        wsel = '0;
        cycle_wait(2);

        // every count
        for (int n = 0; n <= ROWS; n++) begin
            count_now = n;
            step_now  = 0;
            in_word   = spread_word(n);
            start     = 1'b1;
            cycle_wait(1);
            start     = 1'b0;
            wait (done === 1'b1);
            $display("operation %0d code %0d err %0d", n, code, err);
            cycle_wait(1);
        end
        $finish;
    end

endmodule
