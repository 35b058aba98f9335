// ============================================================================
// fencol_sar.sv  -  FENCOL column sequencer and SAR logic
// ============================================================================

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

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] REFRESH = 4'd1;
    localparam logic [3:0] SETTLE  = 4'd2;
    localparam logic [3:0] EVAL    = 4'd3;
    localparam logic [3:0] GUARD   = 4'd4;
    localparam logic [3:0] STEP1   = 4'd5;
    localparam logic [3:0] STEP5   = 4'd9;

    logic [3:0] cycle;
    logic       cmp_enable;
    logic       samp_early;
    logic       samp_late;
    logic [4:0] decision_sum;

    // Decisions d1..d4 are the polarities already held in pos[4:1]
    assign decision_sum = {pos[1], 3'b000} + {2'b00, pos[2], 2'b00}
                        + {3'b000, pos[3], 1'b0} + {3'b000, pos[4], 1'b0}
                        + {4'b0000, dec};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= IDLE;
            busy       <= 1'b0;
            done       <= 1'b0;
            err        <= 1'b0;
            code       <= 5'd0;
            in_c       <= 16'h0000;
            pre_b      <= 1'b0;
            rfsh       <= 1'b0;
            eval       <= 1'b0;
            samp_early <= 1'b1;
            pos        <= 6'b000000;
            neg        <= 6'b000000;
            cmp_enable <= 1'b0;
        end else begin
            case (cycle)
                IDLE: begin
                    if (start) begin
                        cycle <= REFRESH;
                        busy  <= 1'b1;
                        done  <= 1'b0;
                        err   <= 1'b0;
                        in_c  <= in_word;
                        rfsh  <= 1'b1;
                    end
                end

                REFRESH: begin
                    cycle <= SETTLE;
                    rfsh  <= 1'b0;
                end

                SETTLE: begin
                    cycle <= EVAL;
                    pre_b <= 1'b1;
                    eval  <= 1'b1;
                end

                EVAL: begin
                    cycle      <= GUARD;
                    eval       <= 1'b0;
                    err        <= ~trip;
                    samp_early <= 1'b0;
                end

                GUARD: begin
                    cycle      <= STEP1;
                    pos[0]     <= 1'b1;
                    neg[5]     <= 1'b1;
                    cmp_enable <= 1'b1;
                end

                // Steps 1 to 4 hand their decision to capacitor 1 to 4
                STEP1, STEP1 + 4'd1, STEP1 + 4'd2, STEP1 + 4'd3: begin
                    cycle <= cycle + 4'd1;
                    for (int k = 1; k <= 4; k++) begin
                        if (cycle == STEP1 + 4'(k - 1)) begin
                            pos[k] <= dec;
                            neg[k] <= ~dec;
                        end
                    end
                end

                STEP5: begin
                    cycle      <= IDLE;
                    code       <= (decision_sum == 5'd0) ? 5'd0 : decision_sum - 5'd1;
                    done       <= 1'b1;
                    busy       <= 1'b0;
                    pre_b      <= 1'b0;
                    samp_early <= 1'b1;
                    pos        <= 6'b000000;
                    neg        <= 6'b000000;
                    cmp_enable <= 1'b0;
                end

                default: cycle <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Sampling switch and comparator clock
    // ------------------------------------------------------------------------

    // samp drops on the falling edge in the guard cycle, half a cycle after
    // eval, but must return on the rising edge that ends the operation. The
    // OR of a rising-edge flop and its half-cycle copy does both, and only
    // one of the two inputs moves at a time.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            samp_late <= 1'b1;
        else
            samp_late <= samp_early;
    end

    assign samp = samp_early | samp_late;

    // ------------------------------------------------------------------------
    // Gated clocks
    // ------------------------------------------------------------------------

    // Both gated clocks run in the low phase of clk, so the gates take the
    // inverted clock.
    logic clk_n;

    assign clk_n = ~clk;

    fencol_clock_gate comparator_gate (
        .clk     (clk_n),
        .enable  (cmp_enable),
        .reset_n (rst_n),
        .gated   (cmp_clk)
    );

    // ------------------------------------------------------------------------
    // Write port
    // ------------------------------------------------------------------------

    logic        write_accept;
    logic        wen_q;
    logic [15:0] wsel_q;
    logic        wdata_q;
    logic [15:0] wsel_w;
    logic        wdata_w;

    assign write_accept = wen & ~start & (cycle == IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wen_q   <= 1'b0;
            wsel_q  <= 16'h0000;
            wdata_q <= 1'b0;
        end else begin
            wen_q   <= write_accept;
            wsel_q  <= write_accept ? wsel : 16'h0000;
            wdata_q <= write_accept & wdata;
        end
    end

    // Select and data move on the falling edge, so the wordline that closes
    // on the next rising edge still sees the row and data it was opened with
    // for half a cycle. This keeps a held wen from writing the next row's
    // data into the current row.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wsel_w  <= 16'h0000;
            wdata_w <= 1'b0;
        end else begin
            wsel_w  <= wsel_q;
            wdata_w <= wdata_q;
        end
    end

    fencol_clock_gate write_gate (
        .clk     (clk_n),
        .enable  (wen_q),
        .reset_n (rst_n),
        .gated   (wen_c)
    );

    assign wsel_c  = wsel_q & wsel_w;
    assign wdata_c = wdata_w;

endmodule


// ----------------------------------------------------------------------------
// Clock gate
// ----------------------------------------------------------------------------

// The enable latch is open while clk is low, and gated follows clk while the
// latched enable is high. The latch has no reset and is unknown until clk
// first goes low, so reset_n holds gated low. The AND is a strong cell
// because it drives the port into the core.

module fencol_clock_gate (
    input  logic clk,
    input  logic enable,
    input  logic reset_n,
    output logic gated
);

`ifdef SYNTHESIS
    logic ungated;

    sky130_fd_sc_hd__dlclkp_1 latch_gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (ungated)
    );

    sky130_fd_sc_hd__and2_4 reset_gate (
        .A (ungated),
        .B (reset_n),
        .X (gated)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched <= enable;

    assign gated = clk & enable_latched & reset_n;
`endif

endmodule
