// ---------------------------------------------------------------------------
// survivor_bank.sv  unit pair bank and current comparator, real-number
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module survivor_bank #(
    parameter real SHIFT_DELAY    = 30.0,    // ns, level_up
    parameter real DECISION_DELAY = 150.0    // ns, decision latch and level_down
) (
    input  logic       clk_dem,
    input  logic       window,
    input  logic       cmp_en,
    input  logic [7:0] sel_a,
    input  logic [7:0] sel_b,
    input  logic       rev,
    output logic       cmp
);

    // ---------------------------------------------------------------------------
    // Bank
    // ---------------------------------------------------------------------------

    // Mirror error e = (I_D2 - I_D1) / I_D1 of each unit pair, and the
    // comparator's decision threshold, both in percent of I
    real pair_error [8];
    real threshold;

    task set_error(input int pair, input real value_pct);
        if (pair < 0 || pair > 7) $fatal(1, "survivor_bank: no pair %0d", pair);
        pair_error[pair] = value_pct;
    endtask

    task set_threshold(input real value_pct);
        threshold = value_pct;
    endtask

    // Pairs on one bus share its tail, so the bus carries their mean error.
    // A bus with no pair, or with an unknown select, has no defined current.
    function automatic bit bus_defined(input logic [7:0] select);
        return !$isunknown(select) && select != 8'd0;
    endfunction

    function automatic real bus_error(input logic [7:0] select);
        real total = 0.0;
        int  count = 0;
        for (int i = 0; i < 8; i++)
            if (select[i]) begin
                total += pair_error[i];
                count++;
            end
        return total / count;
    endfunction

    // ---------------------------------------------------------------------------
    // Level shifters
    // ---------------------------------------------------------------------------

    wire       clk_h;
    wire       window_h;
    wire       en_h;
    wire [7:0] sel_a_h;
    wire [7:0] sel_b_h;
    wire       rev_h;

    assign #(SHIFT_DELAY) clk_h    = clk_dem;
    assign #(SHIFT_DELAY) window_h = window;
    assign #(SHIFT_DELAY) en_h     = cmp_en;
    assign #(SHIFT_DELAY) sel_a_h  = sel_a;
    assign #(SHIFT_DELAY) sel_b_h  = sel_b;
    assign #(SHIFT_DELAY) rev_h    = rev;

    // ---------------------------------------------------------------------------
    // Timing block
    // ---------------------------------------------------------------------------

    // Twisted-ring counter, p = 0, 1, 2, 3 as (a, b) = 00, 10, 11, 01. The
    // integrator runs from the edge that ends p = 1 to the edge that ends
    // p = 3, where the latch strobes; the strobe is decoded from registered
    // states, so it never fires while the counter idles. The DEM state
    // changes on the falling edges inside the integration, which the model
    // leaves out. The clock stops while en is low.
    wire  clk_gated = clk_h & en_h;
    logic count_a   = 1'b0;
    logic count_b   = 1'b0;

    wire  releasing   = count_a & !count_b;
    wire  strobing    = !count_a & count_b;
    wire  integrating = count_b;

    always @(posedge clk_gated) begin
        count_a <= window_h & !count_b;
        count_b <= window_h & count_a;
    end

    // ---------------------------------------------------------------------------
    // Integrator and decision
    // ---------------------------------------------------------------------------

    // The bank holds still while the integrator runs, so the pairs are
    // taken once, at reset release.
    logic [7:0] held_a   = 8'd0;
    logic [7:0] held_b   = 8'd0;
    logic       held_rev = 1'b0;
    real        difference;
    logic       decision = 1'b0;

    always @(posedge clk_gated)
        if (releasing && window_h) begin
            held_a   <= sel_a_h;
            held_b   <= sel_b_h;
            held_rev <= rev_h;
        end

    // current into sum_p less sum_m, B reversed while rev is high
    always @(posedge clk_gated or negedge en_h)
        if (!en_h)
            decision <= 1'b0;
        else if (strobing) begin
            if (!bus_defined(held_a) || !bus_defined(held_b) || $isunknown(held_rev))
                decision <= 1'bx;
            else begin
                difference = bus_error(held_a) - (held_rev ? -bus_error(held_b) : bus_error(held_b));
                decision  <= difference > threshold;
            end
        end

    assign #(DECISION_DELAY) cmp = decision;

endmodule
