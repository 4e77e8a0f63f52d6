// ---------------------------------------------------------------------------
// controller_reset_tb.sv  unknown outputs through and after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module controller_reset_tb;

    localparam int DEM_PERIOD   = 1000;   // ns
    localparam int PHASE_PERIOD = 4 * DEM_PERIOD;
    localparam int RESET_TIME   = 5 * DEM_PERIOD;
    localparam int RUN_TIME     = 60 * DEM_PERIOD;

    // ---------------------------------------------------------------------------
    // Device under test
    // ---------------------------------------------------------------------------

    logic       clk_dem    = 1'b0;
    logic       clk_phase  = 1'b0;
    logic       en;
    logic       ready      = 1'b0;
    logic       cmp        = 1'b0;
    logic       force_on   = 1'b0;
    logic [2:0] force_code = 3'd0;
    logic       force_swap = 1'b0;

    wire  [8:0] sel_s;
    wire  [7:0] sel_a;
    wire  [7:0] sel_b;
    wire        rev;
    wire        swap;
    wire        window;
    wire        cmp_en;
    wire        done;
    wire  [2:0] code;

    controller dut (
        .clk_dem    (clk_dem),
        .clk_phase  (clk_phase),
        .en         (en),
        .ready      (ready),
        .cmp        (cmp),
        .\force     (force_on),
        .force_code (force_code),
        .force_swap (force_swap),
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

    always #(DEM_PERIOD / 2) clk_dem = ~clk_dem;

    initial begin
        #(DEM_PERIOD / 2 + 10);
        forever begin
            clk_phase = 1'b1;
            #(PHASE_PERIOD / 2);
            clk_phase = 1'b0;
            #(PHASE_PERIOD / 2);
        end
    end

    // ---------------------------------------------------------------------------
    // Unknown output bits
    // ---------------------------------------------------------------------------

    wire [34:0] outputs = {sel_s, sel_a, sel_b, rev, swap, window, cmp_en, done, code};

    logic [34:0] unknown = '0;
    bit          sampling = 1'b0;
    int          count;

    // en is asserted before the first clock edge, so the flops are cleared
    // by the asynchronous reset alone
    always @(clk_dem) begin
        #1;
        if (sampling)
            for (int i = 0; i < 35; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    end

    initial begin
        #100;
        en = 1'b0;
        #10;
        sampling = 1'b1;

        #(RESET_TIME);
        en = 1'b1;
        ready <= #(10 * DEM_PERIOD) 1'b1;
        #(RUN_TIME);

        count = 0;
        for (int i = 0; i < 35; i++)
            if (unknown[i]) count++;

        $display("unknown_outputs = %0d", count);
        if (count != 0) $fatal(1, "unknown outputs after reset: %b", unknown);
        $finish;
    end

endmodule
