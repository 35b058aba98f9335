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
    logic       load_word;
    logic       status_clk;

    assign load_word = start & (cycle == IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= IDLE;
            cmp_enable <= 1'b0;
        end else begin
            case (cycle)
                IDLE:
                    if (start)
                        cycle <= REFRESH;

                REFRESH, SETTLE, EVAL, STEP1, STEP1 + 4'd1, STEP1 + 4'd2, STEP1 + 4'd3:
                    cycle <= cycle + 4'd1;

                GUARD: begin
                    cycle      <= STEP1;
                    cmp_enable <= 1'b1;
                end

                STEP5: begin
                    cycle      <= IDLE;
                    cmp_enable <= 1'b0;
                end

                default: cycle <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Status and phase outputs
    // ------------------------------------------------------------------------

    fencol_register_gate status_gate (
        .clk    (clk),
        .enable (load_word | (cycle == REFRESH) | (cycle == SETTLE) | (cycle == EVAL)
                 | (cycle == STEP5) | ~rst_n),
        .gated  (status_clk)
    );

    // The idle branch is clocked only when start is taken
    always_ff @(posedge status_clk or negedge rst_n) begin
        if (!rst_n) begin
            busy       <= 1'b0;
            done       <= 1'b0;
            err        <= 1'b0;
            pre_b      <= 1'b0;
            rfsh       <= 1'b0;
            eval       <= 1'b0;
            samp_early <= 1'b1;
        end else begin
            case (cycle)
                IDLE: begin
                    busy <= 1'b1;
                    done <= 1'b0;
                    err  <= 1'b0;
                    rfsh <= 1'b1;
                end

                REFRESH:
                    rfsh <= 1'b0;

                SETTLE: begin
                    pre_b <= 1'b1;
                    eval  <= 1'b1;
                end

                EVAL: begin
                    eval       <= 1'b0;
                    err        <= ~trip;
                    samp_early <= 1'b0;
                end

                STEP5: begin
                    done       <= 1'b1;
                    busy       <= 1'b0;
                    pre_b      <= 1'b0;
                    samp_early <= 1'b1;
                end

                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Input word
    // ------------------------------------------------------------------------

    logic word_clk;

    fencol_register_gate word_gate (
        .clk    (clk),
        .enable (load_word | ~rst_n),
        .gated  (word_clk)
    );

    always_ff @(posedge word_clk or negedge rst_n) begin
        if (!rst_n)
            in_c <= 16'h0000;
        else
            in_c <= in_word;
    end

    // ------------------------------------------------------------------------
    // Decisions
    // ------------------------------------------------------------------------

    // Capacitor 0 joins at the guard edge and leaves at the end, exactly as
    // cmp_enable does, so its polarity bits are that register. Capacitor 5
    // is never connected with positive polarity, nor capacitor 0 with negative.
    logic [4:1] pos_steps;
    logic [4:1] neg_steps;
    logic       step_clk;

    assign pos = {1'b0, pos_steps, cmp_enable};
    assign neg = {cmp_enable, neg_steps, 1'b0};

    fencol_register_gate step_gate (
        .clk    (clk),
        .enable (cmp_enable | ~rst_n),
        .gated  (step_clk)
    );

    // Steps 1 to 4 hand their decision to capacitor 1 to 4
    always_ff @(posedge step_clk or negedge rst_n) begin
        if (!rst_n) begin
            pos_steps <= 4'b0000;
            neg_steps <= 4'b0000;
        end else if (cycle == STEP5) begin
            pos_steps <= 4'b0000;
            neg_steps <= 4'b0000;
        end else begin
            for (int k = 1; k <= 4; k++) begin
                if (cycle == STEP1 + 4'(k - 1)) begin
                    pos_steps[k] <= dec;
                    neg_steps[k] <= ~dec;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Code
    // ------------------------------------------------------------------------

    // The weights of d1 to d4 are even and settle a cycle before the last
    // decision, so dec only picks between two codes computed in advance.
    // This keeps the adder out of the comparator's half cycle.
    logic [4:0] held_sum;
    logic [4:0] code_low;
    logic       code_clk;

    assign held_sum = {1'b0, pos_steps[1], pos_steps[2], 2'b00}
                    + {3'b000, pos_steps[3], 1'b0} + {3'b000, pos_steps[4], 1'b0};
    assign code_low = (held_sum == 5'd0) ? 5'd0 : held_sum - 5'd1;

    fencol_register_gate code_gate (
        .clk    (clk),
        .enable ((cycle == STEP5) | ~rst_n),
        .gated  (code_clk)
    );

    always_ff @(posedge code_clk or negedge rst_n) begin
        if (!rst_n)
            code <= 5'd0;
        else
            code <= dec ? held_sum : code_low;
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

    // cmp_clk and wen_c run in the low phase of clk, so their gates take the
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
    logic        write_clk;
    logic        wen_q;
    logic [15:0] wsel_q;
    logic        wdata_q;

    assign write_accept = wen & ~start & (cycle == IDLE);

    // The registers are clocked while a write is taken and once more to
    // clear it. Outside those edges wsel_q and wdata_q are zero already.
    fencol_register_gate accept_gate (
        .clk    (clk),
        .enable (write_accept | wen_q | ~rst_n),
        .gated  (write_clk)
    );

    always_ff @(posedge write_clk or negedge rst_n) begin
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
    // data into the current row. wen_w follows wen_q, so the falling edges
    // run while either is high, which covers the edge that copies the clear.
    logic        hold_clk;
    logic        wen_w;
    logic [15:0] wsel_w;
    logic        wdata_w;

    // rst_n is left out of this enable because it would have only half a
    // cycle to reach the gate. wen_w is unknown until reset, so in simulation
    // the gate passes an unknown edge, which resets these registers too.
    fencol_register_gate hold_gate (
        .clk    (clk_n),
        .enable (wen_q | wen_w),
        .gated  (hold_clk)
    );

    always_ff @(posedge hold_clk or negedge rst_n) begin
        if (!rst_n) begin
            wen_w   <= 1'b0;
            wsel_w  <= 16'h0000;
            wdata_w <= 1'b0;
        end else begin
            wen_w   <= wen_q;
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


// ----------------------------------------------------------------------------
// Register clock gate
// ----------------------------------------------------------------------------

// Same latch and AND as fencol_clock_gate, without the reset AND. The
// registers behind it reset on their own, and a reset AND would give them a
// clock edge when rst_n rises in the high phase with the enable latched.
// Most enables are also high during reset instead, so the registers see the
// same edges in reset as ungated ones. A reset held low from time zero is no
// event in Icarus, and they would otherwise stay unknown until enabled.

module fencol_register_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_2 latch_gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched <= enable;

    assign gated = clk & enable_latched;
`endif

endmodule
