// ---------------------------------------------------------------------------
// controller.sv  Survivor pair search sequencer
// ---------------------------------------------------------------------------

module controller (
    input  logic       clk_dem,
    input  logic       clk_phase,
    input  logic       en,
    input  logic       ready,
    input  logic       cmp,
    input  logic       \force ,
    input  logic [2:0] force_code,
    input  logic       force_swap,
    output logic [8:0] sel_s,
    output logic [7:0] sel_a,
    output logic [7:0] sel_b,
    output logic       rev,
    output logic       swap,
    output logic       window,
    output logic       cmp_en,
    output logic       done,
    output logic [2:0] code
);

    typedef enum logic [1:0] {P4, P1, P2, P3} phase_t;
    typedef enum logic [2:0] {HOLD, SEARCH, RELEASE, CONNECT, FINISHED} mode_t;

    function automatic logic [7:0] onehot(input logic [2:0] index);
        onehot = 8'd1 << index;
    endfunction

    // The force pins are static test inputs. They feed the output registers
    // without a synchroniser so that force mode acts within one clk_dem period.
    logic force_request;
    assign force_request = \force ;

    // ---------------------------------------------------------------------------
    // Reset and synchronisers
    // ---------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_dem or negedge en)
        if (!en) reset_sync <= 2'b00;
        else     reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    logic [1:0] ready_sync;
    logic       ready_ok;

    always_ff @(posedge clk_dem or negedge reset_n)
        if (!reset_n) ready_sync <= 2'b00;
        else          ready_sync <= {ready_sync[0], ready};

    assign ready_ok = ready_sync[1];

    // ---------------------------------------------------------------------------
    // Phase boundaries
    // ---------------------------------------------------------------------------

    logic phase_sampled;
    logic phase_seen;
    logic after_boundary;
    logic boundary;
    logic boundary_next;

    always_ff @(negedge clk_dem or negedge reset_n)
        if (!reset_n) phase_sampled <= 1'b0;
        else          phase_sampled <= clk_phase;

    // phase_seen resets high so that a clk_phase already high at reset
    // release is not taken as a boundary
    always_ff @(posedge clk_dem or negedge reset_n)
        if (!reset_n) begin
            phase_seen     <= 1'b1;
            after_boundary <= 1'b0;
        end else begin
            phase_seen     <= phase_sampled;
            after_boundary <= boundary;
        end

    assign boundary      = phase_sampled & ~phase_seen;
    assign boundary_next = clk_phase & ~phase_sampled;

    // ---------------------------------------------------------------------------
    // Sequencer state
    // ---------------------------------------------------------------------------

    mode_t      mode,        mode_next;
    phase_t     phase,       phase_next;
    logic [1:0] ready_count, ready_count_next;
    logic       ltch1,       ltch1_next;
    logic       ltch2,       ltch2_next;
    logic       step,        step_next;
    logic [2:0] dec_a,       dec_a_next;
    logic [2:0] dec_b,       dec_b_next;
    logic [2:0] survivor,    survivor_next;
    logic [2:0] counter;

    logic [7:0] sel_pair,    sel_pair_next;
    logic       boot_off,    boot_off_next;
    logic [7:0] sel_a_next;
    logic [7:0] sel_b_next;
    logic       rev_next;
    logic       swap_next;
    logic       cmp_en_next;
    logic       done_next;
    logic [2:0] code_next;

    // Next state
    always_comb begin
        mode_next        = mode;
        phase_next       = phase;
        ready_count_next = ready_count;
        ltch1_next       = ltch1;
        ltch2_next       = ltch2;
        step_next        = 1'b0;
        dec_a_next       = dec_a;
        dec_b_next       = dec_b;
        survivor_next    = survivor;

        case (mode)
            HOLD: begin
                phase_next    = P4;
                ltch2_next    = 1'b1;
                dec_a_next    = 3'd0;
                survivor_next = 3'd0;

                if (!ready_ok)
                    ready_count_next = 2'd0;
                else if (boundary && ready_count == 2'd2) begin
                    mode_next  = SEARCH;
                    dec_b_next = counter;
                end else if (boundary)
                    ready_count_next = ready_count + 2'd1;
            end

            SEARCH: begin
                // cmp is steady for a full period before these edges, so it
                // needs no synchroniser
                if (after_boundary && phase == P2)
                    ltch1_next = cmp;

                if (after_boundary && phase == P3) begin
                    ltch2_next = cmp ^ ltch1;
                    step_next  = 1'b1;
                end

                if (boundary) begin
                    case (phase)
                        P4: phase_next = P1;
                        P1: phase_next = P2;
                        P2: phase_next = P3;
                        P3: begin
                            survivor_next = ltch2 ? dec_a : dec_b;

                            // counter wraps to 0 after code 7 is compared
                            if (counter == 3'd0)
                                mode_next = RELEASE;
                            else begin
                                phase_next = P4;
                                if (ltch2) dec_b_next = counter;
                                else       dec_a_next = counter;
                            end
                        end
                    endcase
                end
            end

            RELEASE:  mode_next = CONNECT;
            CONNECT:  mode_next = FINISHED;
            FINISHED: ;
            default:  mode_next = HOLD;
        endcase

        // Force abandons an unfinished search, which restarts from HOLD
        if (force_request && mode != FINISHED) begin
            mode_next        = HOLD;
            ready_count_next = 2'd0;
        end
    end

    // Outputs from the next state
    always_comb begin
        sel_a_next    = (mode_next == SEARCH) ? onehot(dec_a_next) : 8'd0;
        sel_b_next    = (mode_next == SEARCH) ? onehot(dec_b_next) : 8'd0;
        rev_next      = (mode_next == SEARCH) && (phase_next == P2);
        sel_pair_next = (mode_next == CONNECT || mode_next == FINISHED) ? onehot(survivor_next) : 8'd0;
        boot_off_next = (mode_next == FINISHED);
        swap_next     = 1'b0;
        cmp_en_next   = (mode_next == SEARCH);
        done_next     = (mode_next == FINISHED);
        code_next     = survivor_next;

        if (force_request) begin
            sel_a_next    = 8'd0;
            sel_b_next    = 8'd0;
            rev_next      = 1'b0;
            sel_pair_next = onehot(force_code);
            boot_off_next = 1'b1;
            swap_next     = force_swap;
            cmp_en_next   = 1'b0;
            done_next     = 1'b1;
            code_next     = force_code;
        end
    end

    // ---------------------------------------------------------------------------
    // Registers on the rising edge
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk_dem or negedge reset_n)
        if (!reset_n) begin
            mode        <= HOLD;
            phase       <= P4;
            ready_count <= 2'd0;
            ltch1       <= 1'b0;
            ltch2       <= 1'b1;
            step        <= 1'b0;
            dec_a       <= 3'd0;
            dec_b       <= 3'd0;
            survivor    <= 3'd0;
            sel_pair    <= 8'd0;
            boot_off    <= 1'b0;
            sel_a       <= 8'd0;
            sel_b       <= 8'd0;
            rev         <= 1'b0;
            swap        <= 1'b0;
            cmp_en      <= 1'b0;
            done        <= 1'b0;
            code        <= 3'd0;
        end else begin
            mode        <= mode_next;
            phase       <= phase_next;
            ready_count <= ready_count_next;
            ltch1       <= ltch1_next;
            ltch2       <= ltch2_next;
            step        <= step_next;
            dec_a       <= dec_a_next;
            dec_b       <= dec_b_next;
            survivor    <= survivor_next;
            sel_pair    <= sel_pair_next;
            boot_off    <= boot_off_next;
            sel_a       <= sel_a_next;
            sel_b       <= sel_b_next;
            rev         <= rev_next;
            swap        <= swap_next;
            cmp_en      <= cmp_en_next;
            done        <= done_next;
            code        <= code_next;
        end

    // The boot pair is stored as boot_off so that every output register
    // resets to 0, which is also the power-up state of a Verilator model
    assign sel_s = {~boot_off, sel_pair};

    // ---------------------------------------------------------------------------
    // Registers on the falling edge
    // ---------------------------------------------------------------------------

    always_ff @(negedge clk_dem or negedge reset_n)
        if (!reset_n)
            counter <= 3'd1;
        else if (mode == HOLD)
            counter <= 3'd1;
        else if (step)
            counter <= counter + 3'd1;

    // window moves only on falling edges so that the comparator, clocked by
    // the shifted rising edge, never samples it in transition
    always_ff @(negedge clk_dem or negedge reset_n)
        if (!reset_n)
            window <= 1'b0;
        else if (force_request || mode != SEARCH)
            window <= 1'b0;
        else if (boundary_next && phase == P4)
            window <= 1'b1;
        else if (boundary_next && phase == P2)
            window <= 1'b0;

endmodule
