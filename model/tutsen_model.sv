// ---------------------------------------------------------------------------
// tutsen_model.sv  real-number model of the whole sensor
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tutsen_model;

    // ---------------------------------------------------------------------------
    // Constants and timing
    // ---------------------------------------------------------------------------

    localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;   // V/K
    localparam real ZERO_CELSIUS     = 273.15;
    localparam real EMITTER_RATIO    = 8.0;
    localparam int  POINTS           = 3;
    localparam int  PAIRS            = 8;

    localparam real DEM_PERIOD       = 1000.0;           // ns
    localparam real PHASE_PERIOD     = 4000.0;
    localparam real CLOCK_START      = 500.0;
    localparam real PHASE_DELAY      = 10.0;
    localparam real ENABLE_TIME      = 1000.0;
    localparam real READY_DELAY      = 20000.0;           // core start and ready, est.
    localparam real TIMEOUT          = 400000.0;

    // ---------------------------------------------------------------------------
    // Block-run parameters, loaded from the generated include
    // ---------------------------------------------------------------------------

    real point_celsius [POINTS];
    real nf            [POINTS];    // ΔVbe / (Vt ln 8), core straight and crossed
    real alpha         [POINTS];    // Ic2 / Ie2 of the core
    real r1            [POINTS];    // Ohm
    real ratio         [POINTS];    // Rout / R1
    real mirror        [POINTS];    // Mo / Mr current ratio
    real offset        [POINTS];    // buffer, V
    real pair_error_at [POINTS][PAIRS];   // percent
    real search_error  [PAIRS];           // percent, at the search temperature
    real search_celsius;
    real threshold;                       // percent of I
    real curve_a0;
    real curve_a1;
    real curve_a2;

    // ---------------------------------------------------------------------------
    // Equations
    // ---------------------------------------------------------------------------

    // second-order interpolation through the three block-run temperatures
    function automatic real at_temperature(input real cold, input real room, input real hot,
                                           input real celsius);
        real t0 = point_celsius[0];
        real t1 = point_celsius[1];
        real t2 = point_celsius[2];
        return cold * (celsius - t1) * (celsius - t2) / ((t0 - t1) * (t0 - t2))
             + room * (celsius - t0) * (celsius - t2) / ((t1 - t0) * (t1 - t2))
             + hot  * (celsius - t0) * (celsius - t1) / ((t2 - t0) * (t2 - t1));
    endfunction

    function automatic real thermal_voltage(input real celsius);
        return BOLTZMANN_OVER_Q * (celsius + ZERO_CELSIUS);
    endfunction

    // Straight connection: the diode side feeds Q2, so Ic1/Ic2 = 1/(1 + e)
    function automatic real collector_ratio(input real error_pct);
        return 1.0 / (1.0 + error_pct / 100.0);
    endfunction

    // ΔVbe = nf(T) kT/q ln(8 Ic1/Ic2)
    function automatic real delta_vbe(input real celsius, input real error_pct);
        return at_temperature(nf[0], nf[1], nf[2], celsius) * thermal_voltage(celsius)
             * $ln(EMITTER_RATIO * collector_ratio(error_pct));
    endfunction

    // Ie2 = ΔVbe / R1
    function automatic real core_current(input real celsius, input real error_pct);
        return delta_vbe(celsius, error_pct) / at_temperature(r1[0], r1[1], r1[2], celsius);
    endfunction

    // Mr carries Ic1 + Ic2, and Mo copies it into Rout
    function automatic real output_current(input real celsius, input real error_pct);
        real collector2 = at_temperature(alpha[0], alpha[1], alpha[2], celsius)
                        * core_current(celsius, error_pct);
        return at_temperature(mirror[0], mirror[1], mirror[2], celsius)
             * collector2 * (1.0 + collector_ratio(error_pct));
    endfunction

    function automatic real output_voltage(input real celsius, input real error_pct);
        real rout = at_temperature(ratio[0], ratio[1], ratio[2], celsius)
                  * at_temperature(r1[0], r1[1], r1[2], celsius);
        return output_current(celsius, error_pct) * rout
             + at_temperature(offset[0], offset[1], offset[2], celsius);
    endfunction

    // datasheet curve
    function automatic real read_temperature(input real vout);
        return curve_a0 + curve_a1 * vout + curve_a2 * vout * vout;
    endfunction

    // ---------------------------------------------------------------------------
    // Clocks, enable and ready
    // ---------------------------------------------------------------------------

    logic clk_dem   = 1'b0;
    logic clk_phase = 1'b0;
    logic en        = 1'b0;
    logic ready     = 1'b0;

    initial begin
        #(CLOCK_START);
        forever begin
            clk_dem = 1'b1;
            #(DEM_PERIOD / 2);
            clk_dem = 1'b0;
            #(DEM_PERIOD / 2);
        end
    end

    // clk_phase rises 10 ns after a clk_dem rising edge, as at the IP, so the
    // controller never sees the two edges in one time step
    initial begin
        #(CLOCK_START + PHASE_DELAY);
        forever begin
            clk_phase = 1'b1;
            #(PHASE_PERIOD / 2);
            clk_phase = 1'b0;
            #(PHASE_PERIOD / 2);
        end
    end

    initial begin
        #(ENABLE_TIME) en = 1'b1;
        #(READY_DELAY) ready = 1'b1;
    end

    // ---------------------------------------------------------------------------
    // Controller and bank
    // ---------------------------------------------------------------------------

    wire       cmp;
    wire [8:0] sel_s;
    wire [7:0] sel_a;
    wire [7:0] sel_b;
    wire       rev;
    wire       swap;
    wire       window;
    wire       cmp_en;
    wire       done;
    wire [2:0] code;

    controller search (
        .clk_dem    (clk_dem),
        .clk_phase  (clk_phase),
        .en         (en),
        .ready      (ready),
        .cmp        (cmp),
        .\force     (1'b0),
        .force_code (3'd0),
        .force_swap (1'b0),
        .sel_s      (sel_s),
        .sel_a      (sel_a),
        .sel_b      (sel_b),
        .rev        (rev),
        .swap       (swap),
        .window     (window),
        .cmp_en     (cmp_en),
        .done       (done),
        .code       (code)
    );

    survivor_bank bank (
        .clk_dem (clk_dem),
        .window  (window),
        .cmp_en  (cmp_en),
        .sel_a   (sel_a),
        .sel_b   (sel_b),
        .rev     (rev),
        .cmp     (cmp)
    );

    // ---------------------------------------------------------------------------
    // Search, then the output with the chosen pair
    // ---------------------------------------------------------------------------

    int  chosen;
    real error_pct;
    real vout;

    initial begin
        `include "model_parameters.svh"

        for (int pair = 0; pair < PAIRS; pair++)
            bank.set_error(pair, search_error[pair]);
        bank.set_threshold(threshold);

        fork
            begin
                wait (done === 1'b1);
            end
            begin
                #(TIMEOUT);
                $fatal(1, "tutsen_model: no done by %0.0f us", TIMEOUT / 1000.0);
            end
        join_any
        disable fork;

        // done and the boot pair's release land on one edge, so let it pass
        #(DEM_PERIOD / 10);

        if ($isunknown(code) || $isunknown(sel_s))
            $fatal(1, "tutsen_model: unknown code or selection after done");
        if (sel_s != (9'd1 << code))
            $fatal(1, "tutsen_model: S selection %b does not match code %0d", sel_s, code);
        if (swap !== 1'b0)
            $fatal(1, "tutsen_model: the survivor is connected crossed");

        chosen = code;
        $display("model_code = %0d", chosen);
        $display("model_done_us = %0.3f", $realtime / 1000.0);
        $display("model_search_celsius = %0.1f", search_celsius);
        $display("model_search_error_pct = %0.6e", search_error[chosen]);

        for (int index = 0; index < POINTS; index++) begin
            error_pct = pair_error_at[index][chosen];
            vout      = output_voltage(point_celsius[index], error_pct);
            $display("model_dvbe_v@%0.0f = %0.9e", point_celsius[index],
                     delta_vbe(point_celsius[index], error_pct));
            $display("model_iout_a@%0.0f = %0.9e", point_celsius[index],
                     output_current(point_celsius[index], error_pct));
            $display("model_vout_v@%0.0f = %0.9e", point_celsius[index], vout);
            $display("model_read_c@%0.0f = %0.6f", point_celsius[index], read_temperature(vout));
        end
        $finish;
    end

endmodule
