// ---------------------------------------------------------------------------
// controller_tb.sv  self-checking search bench for the controller
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module controller_tb;

    // ---------------------------------------------------------------------------
    // Timing
    // ---------------------------------------------------------------------------

    localparam int DEM_PERIOD   = 1000;                  // ns
    localparam int PHASE_PERIOD = 4 * DEM_PERIOD;
    localparam int SEARCH_TIME  = 7 * 4 * PHASE_PERIOD;  // 112 us
    localparam int READY_HOLD   = 2 * PHASE_PERIOD;
    localparam int SHIFT_DELAY  = 30;                    // level_up
    localparam int CMP_DELAY    = 150;                   // decision latch and level_down
    localparam int HOLD_STILL   = 40000;
    localparam int TIMEOUT      = 400000;

    localparam int NONE         = 0;
    localparam int AFTER_DONE   = 1;
    localparam int MID_SEARCH   = 2;
    localparam int AT_ENABLE    = 3;

    // ---------------------------------------------------------------------------
    // Device under test
    // ---------------------------------------------------------------------------

    logic       clk_dem    = 1'b0;
    logic       clk_phase  = 1'b0;
    logic       en         = 1'b0;
    logic       ready      = 1'b0;
    wire        cmp;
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

    // clk_phase rises 10 ns after a clk_dem rising edge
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
    // Helpers
    // ---------------------------------------------------------------------------

    function automatic int ones(input logic [7:0] bits);
        int count = 0;
        for (int i = 0; i < 8; i++)
            if (bits[i] === 1'b1) count++;
        return count;
    endfunction

    // index of a one-hot selection, -1 when none or several
    function automatic int pair_of(input logic [7:0] bits);
        if (ones(bits) != 1) return -1;
        for (int i = 0; i < 8; i++)
            if (bits[i] === 1'b1) return i;
        return -1;
    endfunction

    function automatic int magnitude(input int value);
        return value < 0 ? -value : value;
    endfunction

    // ---------------------------------------------------------------------------
    // Reference model
    // ---------------------------------------------------------------------------

    // pair errors in units of 0.01
    int error_table [8];
    int model_winner [7];

    // B loses when its error is the larger, and the loser's slot takes the next code
    task automatic reference_model();
        int pair_a = 0;
        int pair_b = 1;
        for (int k = 1; k <= 7; k++) begin
            if (magnitude(error_table[pair_b]) > magnitude(error_table[pair_a])) begin
                model_winner[k - 1] = pair_a;
                pair_b = k + 1;
            end else begin
                model_winner[k - 1] = pair_b;
                pair_a = k + 1;
            end
        end
    endtask

    // ---------------------------------------------------------------------------
    // Bank and comparator model
    // ---------------------------------------------------------------------------

    // The second bank publishes its decisions one period late, on the edge
    // that closes the window.
    bit  late_decision = 1'b0;
    wire cmp_prompt;
    wire cmp_late;

    assign cmp = late_decision ? cmp_late : cmp_prompt;

    survivor_bank #(.SHIFT_DELAY(SHIFT_DELAY), .DECISION_DELAY(CMP_DELAY)) bank (
        .clk_dem (clk_dem),
        .window  (window),
        .cmp_en  (cmp_en),
        .sel_a   (sel_a),
        .sel_b   (sel_b),
        .rev     (rev),
        .cmp     (cmp_prompt)
    );

    survivor_bank #(.SHIFT_DELAY(SHIFT_DELAY), .DECISION_DELAY(DEM_PERIOD + CMP_DELAY)) late_bank (
        .clk_dem (clk_dem),
        .window  (window),
        .cmp_en  (cmp_en),
        .sel_a   (sel_a),
        .sel_b   (sel_b),
        .rev     (rev),
        .cmp     (cmp_late)
    );

    task automatic load_banks();
        for (int i = 0; i < 8; i++) begin
            bank.set_error(i, error_table[i] / 100.0);
            late_bank.set_error(i, error_table[i] / 100.0);
        end
    endtask

    // ---------------------------------------------------------------------------
    // Decision log
    // ---------------------------------------------------------------------------

    // Each strobe of the bank's comparator is logged with the pairs that it
    // held, straight then reversed.
    int held_a;
    int held_b;
    bit held_rev;
    int pending_a     = -1;
    int pending_b     = -1;
    int cycles        = 0;
    int cycle_a [16];
    int cycle_b [16];
    int config_moves  = 0;
    int bad_decisions = 0;

    always @(posedge bank.clk_gated)
        if (bank.strobing) begin
            held_a   = pair_of(bank.held_a);
            held_b   = pair_of(bank.held_b);
            held_rev = bank.held_rev;
            if (held_a < 0 || held_b < 0)
                bad_decisions++;

            if (!held_rev) begin
                if (pending_a >= 0) bad_decisions++;
                pending_a = held_a;
                pending_b = held_b;
            end else if (pending_a != held_a || pending_b != held_b) begin
                bad_decisions++;
                pending_a = -1;
            end else begin
                if (cycles < 16) begin
                    cycle_a[cycles] = held_a;
                    cycle_b[cycles] = held_b;
                end
                cycles++;
                pending_a = -1;
            end
        end

    always @(sel_a or sel_b or rev)
        if (bank.integrating) config_moves++;

    // ---------------------------------------------------------------------------
    // Monitors
    // ---------------------------------------------------------------------------

    int  overlaps         = 0;
    int  window_edges     = 0;
    int  ready_violations = 0;
    int  still_moves      = 0;
    bit  watch_still      = 1'b0;
    time ready_rise       = 0;
    time force_release    = 0;
    bit  searching        = 1'b0;
    time search_start     = 0;
    time search_end       = 0;
    int  sel_s_changes    = 0;
    time sel_s_changed    = 0;

    // no pair on two buses, checked after every clock edge
    always @(clk_dem) begin
        #1;
        if (en) begin
            if (ones(sel_a) > 1 || ones(sel_b) > 1 || ones(sel_s[7:0]) > 1 ||
                (sel_a & sel_b) != 8'd0 || (sel_s[7:0] & (sel_a | sel_b)) != 8'd0)
                overlaps++;

            if ((sel_a | sel_b) != 8'd0 && !searching) begin
                searching    = 1'b1;
                search_start = $time;
                if (ready !== 1'b1 || $time - ready_rise < READY_HOLD ||
                    (force_release > 0 && $time - force_release < READY_HOLD))
                    ready_violations++;
            end else if ((sel_a | sel_b) == 8'd0 && searching) begin
                searching  = 1'b0;
                search_end = $time;
            end
        end
    end

    // window is a falling-edge register
    always @(window)
        if (en && clk_dem !== 1'b0) window_edges++;

    always @(posedge ready) ready_rise = $time;

    // first load and every window wait for ready held two phase periods,
    // and for the same time after a forced pause
    always @(posedge window)
        if (ready !== 1'b1 || $time - ready_rise < READY_HOLD ||
            (force_release > 0 && $time - force_release < READY_HOLD))
            ready_violations++;

    always @(sel_s or sel_a or sel_b or rev or swap or window or cmp_en or done)
        if (watch_still) still_moves++;

    always @(sel_s)
        if ($time != sel_s_changed) begin
            sel_s_changes++;
            sel_s_changed = $time;
        end

    // ---------------------------------------------------------------------------
    // Force checks
    // ---------------------------------------------------------------------------

    int errors;

    task automatic expect_forced(input int pair, input bit crossed, input string step);
        if (sel_s !== {1'b0, 8'd1 << pair} || swap !== crossed || code !== pair[2:0] ||
            done !== 1'b1 || cmp_en !== 1'b0 || window !== 1'b0 ||
            sel_a !== 8'd0 || sel_b !== 8'd0 || rev !== 1'b0) begin
            $display("  %s: forced outputs wrong (sel_s %b swap %b code %0d done %b)",
                     step, sel_s, swap, code, done);
            errors++;
        end
    endtask

    // change the force inputs between edges and allow one clk_dem period
    task automatic force_step(input bit level, input int pair, input bit crossed,
                              input int expect_changes, input string step);
        @(posedge clk_dem);
        #(DEM_PERIOD / 4);
        force_on      = level;
        force_code    = pair[2:0];
        force_swap    = crossed;
        sel_s_changes = 0;
        if (!level) force_release = $time;
        #(DEM_PERIOD + 10);
        if (expect_changes >= 0 && sel_s_changes != expect_changes) begin
            $display("  %s: sel_s changed on %0d edges", step, sel_s_changes);
            errors++;
        end
    endtask

    // ---------------------------------------------------------------------------
    // One case
    // ---------------------------------------------------------------------------

    int  failures = 0;
    int  dut_winner [7];

    task automatic run_case(input string name, input int ready_delay, input bit ready_glitch,
                            input int force_mode, input int expected_final,
                            input bit published);
        time   enable_time;
        string winners;
        string table_text;
        int    survivor;
        int    carried;
        int    added;
        bit    finished;

        errors = 0;

        // reset
        en         = 1'b0;
        ready      = 1'b0;
        force_on   = (force_mode == AT_ENABLE);
        force_code = 3'd7;
        force_swap = 1'b1;
        repeat (3) @(posedge clk_dem);
        #(DEM_PERIOD / 4);

        reference_model();
        load_banks();
        cycles           = 0;
        pending_a        = -1;
        config_moves     = 0;
        bad_decisions    = 0;
        overlaps         = 0;
        window_edges     = 0;
        ready_violations = 0;
        still_moves      = 0;
        force_release    = 0;
        searching        = 1'b0;
        search_start     = 0;
        search_end       = 0;

        if (published) begin
            for (int i = 0; i < 7; i++)
                if (model_winner[i] != (i == 0 ? 0 : i == 1 ? 2 : i < 4 ? 3 : 5)) begin
                    $display("  reference model disagrees with the published winners");
                    errors++;
                    break;
                end
        end
        if (expected_final >= 0 && model_winner[6] != expected_final) begin
            $display("  reference model final %0d, expected %0d", model_winner[6], expected_final);
            errors++;
        end

        // enable and ready
        en          = 1'b1;
        enable_time = $time;
        if (ready_glitch) begin
            ready <= #5000 1'b1;
            ready <= #8000 1'b0;
        end
        ready <= #(ready_delay) 1'b1;

        // forced from enable, then released
        if (force_mode == AT_ENABLE) begin
            #(3 * DEM_PERIOD);
            expect_forced(7, 1'b1, "forced at enable");
            #(20 * DEM_PERIOD);
            expect_forced(7, 1'b1, "forced at enable, held");
            force_step(1'b0, 7, 1'b1, -1, "release at enable");
        end

        // forced in the third cycle, then released
        if (force_mode == MID_SEARCH) begin
            while (cycles < 2 && $time - enable_time < TIMEOUT) @(posedge clk_dem);
            repeat (6) @(posedge clk_dem);
            force_step(1'b1, 2, 1'b0, 1, "force in search");
            expect_forced(2, 1'b0, "force in search");
            #(10 * DEM_PERIOD);
            force_step(1'b0, 2, 1'b0, 1, "release in search");
            cycles    = 0;
            pending_a = -1;
        end

        // search
        finished = 1'b0;
        while (!finished && $time - enable_time < TIMEOUT) begin
            @(posedge clk_dem);
            #1;
            finished = (done === 1'b1);
        end

        // winners
        survivor = pair_of(sel_s[7:0]);
        winners  = "";
        if (!finished) begin
            $display("  no done within %0d us", TIMEOUT / 1000);
            errors++;
        end else if (cycles != 7) begin
            $display("  %0d comparisons instead of 7", cycles);
            errors++;
        end else begin
            if (cycle_a[0] != 0 || cycle_b[0] != 1) begin
                $display("  first comparison %0d against %0d", cycle_a[0], cycle_b[0]);
                errors++;
            end

            for (int i = 0; i < 6; i++) begin
                if (cycle_a[i + 1] == cycle_a[i]) begin
                    carried = cycle_a[i];
                    added   = cycle_b[i + 1];
                end else if (cycle_b[i + 1] == cycle_b[i]) begin
                    carried = cycle_b[i];
                    added   = cycle_a[i + 1];
                end else begin
                    carried = -1;
                    added   = -1;
                end
                dut_winner[i] = carried;
                if (added != i + 2) begin
                    $display("  cycle %0d brought pair %0d instead of %0d", i + 2, added, i + 2);
                    errors++;
                end
            end
            dut_winner[6] = survivor;

            for (int i = 0; i < 7; i++) begin
                winners = $sformatf("%s %0d", winners, dut_winner[i]);
                if (dut_winner[i] != model_winner[i]) begin
                    $display("  cycle %0d winner %0d, model %0d", i + 1, dut_winner[i], model_winner[i]);
                    errors++;
                end
            end
        end

        // end state
        if (finished) begin
            if (sel_s !== {1'b0, 8'd1 << model_winner[6]} || code !== model_winner[6] ||
                cmp_en !== 1'b0 || sel_a !== 8'd0 || sel_b !== 8'd0 || window !== 1'b0 ||
                swap !== 1'b0 || rev !== 1'b0) begin
                $display("  end state wrong (sel_s %b code %0d cmp_en %b)", sel_s, code, cmp_en);
                errors++;
            end
            if (search_end - search_start != SEARCH_TIME) begin
                $display("  search took %0d ns", search_end - search_start);
                errors++;
            end

            watch_still = 1'b1;
            #(HOLD_STILL);
            watch_still = 1'b0;
            if (still_moves != 0) begin
                $display("  %0d output changes after done", still_moves);
                errors++;
            end
        end

        // forced after a completed search
        if (finished && force_mode == AFTER_DONE) begin
            force_step(1'b1, 3, 1'b1, 1, "force 3 crossed");
            expect_forced(3, 1'b1, "force 3 crossed");
            force_step(1'b1, 6, 1'b0, 1, "force 6 straight");
            expect_forced(6, 1'b0, "force 6 straight");
            force_step(1'b0, 6, 1'b0, 1, "release");
            if (sel_s !== {1'b0, 8'd1 << model_winner[6]} || code !== model_winner[6] ||
                swap !== 1'b0 || done !== 1'b1 || cmp_en !== 1'b0) begin
                $display("  survivor not restored after force (sel_s %b)", sel_s);
                errors++;
            end
        end

        // monitors
        if (overlaps != 0)         begin $display("  pair on two buses at %0d edges", overlaps); errors++; end
        if (config_moves != 0)     begin $display("  bank moved %0d times in integration", config_moves); errors++; end
        if (bad_decisions != 0)    begin $display("  %0d decisions out of sequence", bad_decisions); errors++; end
        if (window_edges != 0)     begin $display("  window moved %0d times on a rising edge", window_edges); errors++; end
        if (ready_violations != 0) begin $display("  load or window before ready was held two phases"); errors++; end

        table_text = "";
        for (int i = 0; i < 8; i++)
            table_text = $sformatf("%s %6.2f", table_text, error_table[i] / 100.0);

        $display("%-18s table%s  winners%s  final %0d  search %5.1f us  %s",
                 name, table_text, winners, survivor, (search_end - search_start) / 1000.0,
                 errors == 0 ? "pass" : "FAIL");
        if (errors != 0) failures++;
    endtask

    // ---------------------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------------------

    task automatic load_published(input int rotation);
        int published [8];
        published = '{310, 420, 230, -150, -260, -100, 150, 280};
        for (int i = 0; i < 8; i++)
            error_table[i] = published[(i + rotation) % 8];
    endtask

    // distinct magnitudes so that every comparison has one answer
    task automatic load_random(input int seed_value);
        int seed;
        int value;
        bit clash;
        seed = seed_value;
        for (int i = 0; i < 8; i++) begin
            do begin
                value = $random(seed) % 400;
                clash = (value == 0);
                for (int j = 0; j < i; j++)
                    if (magnitude(error_table[j]) == magnitude(value)) clash = 1'b1;
            end while (clash);
            error_table[i] = value;
        end
    endtask

    initial begin
        #1;
        en = 1'b0;

        load_published(0);
        run_case("published",        20000, 1'b0, AFTER_DONE, 5, 1'b1);

        load_published(4);
        run_case("rotated",          25000, 1'b0, NONE,       1, 1'b0);

        load_published(0);
        run_case("ready_glitch",     30000, 1'b1, NONE,       5, 1'b1);

        load_published(0);
        run_case("force_mid_search", 12000, 1'b0, MID_SEARCH, 5, 1'b1);

        load_published(0);
        run_case("force_at_enable",  12000, 1'b0, AT_ENABLE,  5, 1'b1);

        for (int seed = 1; seed <= 4; seed++) begin
            load_random(seed * 7919);
            run_case($sformatf("random_%0d", seed), 8000 + 3000 * seed, 1'b0, NONE, -1, 1'b0);
        end

        // decision published one period late, on the edge that closes the window
        late_decision = 1'b1;
        load_published(0);
        run_case("late_decision",    20000, 1'b0, NONE,       5, 1'b1);

        // A failed case is the row's figure, so the bench still ends with
        // $finish and a zero exit. Only a bench that can't run exits non-zero.
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
