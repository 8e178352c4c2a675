// ----------------------------------------------------------------------------
// osc_sar.sv    amplitude and frequency calibration searches
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module osc_sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        pd,
    input  logic        comp,
    input  logic        fll_en,
    input  logic        track,
    input  logic [11:0] target,
    input  logic [4:0]  bank_preset,
    input  logic        div,
    input  logic [2:0]  div_state,
    output logic [4:0]  tail,
    output logic        det_en,
    output logic        cal_done,
    output logic        clock_enable,
    output logic [4:0]  bank,
    output logic [5:0]  fine,
    output logic        count_en,
    output logic        window,
    output logic        locked
);

    typedef enum logic [2:0] {
        WAIT   = 3'd0,
        TRIAL  = 3'd1,
        ZERO   = 3'd2,
        POWER  = 3'd3,
        SEARCH = 3'd4,
        FINISH = 3'd5,
        DONE   = 3'd6
    } phase_t;

    // Counts within this many of the target after the fine search (1.25 MHz
    // at 32 periods) raise locked: one count of quantisation and half a fine
    // step, with a count to spare.
    localparam logic [11:0] LOCK_COUNTS  = 12'd2;
    localparam logic [5:0]  FINE_MIDDLE  = 6'd32;
    localparam logic [1:0]  POWER_CYCLES = 2'd2;

    phase_t      phase;
    logic [2:0]  bit_index;
    logic [1:0]  step;
    logic [4:0]  trial_mask;
    logic [4:0]  decided;
    logic [4:0]  above_code;
    logic        second_pass;
    logic        enable_clear_n;
    logic        enable_meta;
    logic        enable_sync;
    logic        search_clear_n;
    logic        bias_clear_n;
    logic [2:0]  bias_count;
    logic        bias_ready;

    logic        fine_pass;
    logic        neighbour;
    logic        neighbour_up;
    logic [2:0]  freq_bit;
    logic [5:0]  freq_code;
    logic [5:0]  freq_mask;
    logic [5:0]  freq_top;
    logic [5:0]  freq_kept;
    logic [5:0]  next_code;
    logic        search_end;
    logic [4:0]  bank_code;
    logic [5:0]  fine_code;
    logic        bank_own;
    logic [11:0] last_count;
    logic [11:0] scaled;
    logic [11:0] error_now;
    logic [11:0] error_last;
    logic        fast;
    logic        start;
    logic        ready;
    logic [11:0] count;
    logic        tracking;

    // ------------------------------------------------------------------------
    // Enable synchroniser
    // ------------------------------------------------------------------------
    // Both flops clear asynchronously while en is low or pd is high, so a
    // pulse shorter than a clock period, or one with clk stopped, still
    // abandons the search.
    assign enable_clear_n = rst_n & en & ~pd;

    always_ff @(posedge clk or negedge enable_clear_n) begin
        if (!enable_clear_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Bias settle
    // ------------------------------------------------------------------------
    // nbias may be at 0 V after a reset or a power-down, and a trial read on
    // its ramp keeps the wrong bits, so the first trial waits BIAS_CYCLES
    // clock edges after both have ended. Only bit 0 changes on the first
    // edge after the clear, so a release inside that edge's setup window
    // costs one cycle at most.
    localparam logic [2:0] BIAS_CYCLES = 3'd4;

    assign bias_clear_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge bias_clear_n) begin
        if (!bias_clear_n) begin
            bias_count <= 3'd0;
            bias_ready <= 1'b0;
        end else if (!bias_ready) begin
            bias_count <= bias_count + 3'd1;
            bias_ready <= (bias_count == BIAS_CYCLES - 3'd1);
        end
    end

    // ------------------------------------------------------------------------
    // Amplitude trial decision
    // ------------------------------------------------------------------------
    // comp = 1 means the amplitude is above target, so the trial bit is dropped.
    assign trial_mask = 5'b00001 << bit_index;
    assign decided    = comp ? (tail & ~trial_mask) : tail;
    assign above_code = (&decided) ? decided : decided + 5'd1;

    // ------------------------------------------------------------------------
    // Window counter
    // ------------------------------------------------------------------------
    osc_count counter (
        .clk         (clk),
        .clear_n     (search_clear_n),
        .div_clear_n (rst_n),
        .start       (start),
        .wide        (fine_pass),
        .div         (div),
        .div_state   (div_state),
        .window      (window),
        .ready       (ready),
        .count       (count)
    );

    // ------------------------------------------------------------------------
    // Frequency trial decision
    // ------------------------------------------------------------------------
    // The bank search counts 8 periods and the fine search 32, so a bank
    // count is scaled to the target's 32 periods. A higher code adds
    // capacitance, so a count above the target keeps the trial bit.
    assign scaled     = fine_pass ? count : {count[9:0], 2'b00};
    assign fast       = scaled > target;
    assign error_now  = fast ? scaled - target : target - scaled;
    assign error_last = (last_count > target) ? last_count - target : target - last_count;
    assign freq_mask  = 6'b000001 << freq_bit;
    assign freq_top   = fine_pass ? 6'd63 : 6'd31;
    assign freq_code  = fine_pass ? fine_code : {1'b0, bank_code};
    assign freq_kept  = fast ? freq_code : (freq_code & ~freq_mask);

    // Successive approximation from the top bit, then one window at the
    // neighbour of the result that the last trial did not count, and the
    // nearer of the two is kept.
    always_comb begin
        next_code  = freq_code;
        search_end = 1'b0;
        if (!neighbour) begin
            if (freq_bit != 3'd0)
                next_code = freq_kept | (freq_mask >> 1);
            else if (fast && freq_code == freq_top)
                search_end = 1'b1;
            else
                next_code = fast ? freq_code + 6'd1 : freq_kept;
        end else begin
            if (error_last < error_now)
                next_code = neighbour_up ? freq_code - 6'd1 : freq_code + 6'd1;
            search_end = 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Window starts
    // ------------------------------------------------------------------------
    // The first window opens when the limiter's power-up wait ends, and
    // each reading that leaves the search open starts the next one at the
    // same edge. Tracking counts back to back.
    assign tracking = fll_en & track & enable_sync;

    always_comb begin
        case (phase)
            POWER:   start = (step == POWER_CYCLES);
            SEARCH:  start = ready && !search_end;
            DONE:    start = tracking && count_en && !window;
            default: start = 1'b0;
        endcase
    end

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------
    // enable_sync is the asynchronous clear of the search, released on a
    // clock edge, so a falling en resets the codes and lowers det_en at
    // once. cal_done masks it, so en no longer touches the stored codes.
    // An en fall inside the setup window of the FINISH edge can still set
    // cal_done over cleared codes, and only rst_n recovers from that.
    assign search_clear_n = enable_sync | cal_done;

    always_ff @(posedge clk or negedge search_clear_n) begin
        if (!search_clear_n) begin
            phase        <= WAIT;
            tail         <= 5'd0;
            bit_index    <= 3'd4;
            step         <= 2'd0;
            det_en       <= 1'b0;
            second_pass  <= 1'b0;
            fine_pass    <= 1'b0;
            neighbour    <= 1'b0;
            neighbour_up <= 1'b0;
            freq_bit     <= 3'd0;
            last_count   <= 12'd0;
            bank_code    <= 5'd0;
            bank_own     <= 1'b0;
            fine_code    <= FINE_MIDDLE;
            count_en     <= 1'b0;
            locked       <= 1'b0;
        end else begin
            case (phase)
                WAIT: begin
                    if (bias_ready) begin
                        det_en    <= 1'b1;
                        tail      <= 5'b10000;
                        bit_index <= 3'd4;
                        step      <= 2'd0;
                        phase     <= TRIAL;
                    end
                end

                // An amplitude trial is read on the third edge after its
                // code is set, where comp holds the comparator's decision of
                // the edge before, 100 ns after the code change. In whole at
                // tt the amplitude was then within 1 % of its value at the
                // trial's end.
                TRIAL: begin
                    step <= (step == 2'd2) ? 2'd0 : step + 2'd1;
                    if (step == 2'd2) begin
                        if (bit_index != 3'd0) begin
                            tail      <= decided | (trial_mask >> 1);
                            bit_index <= bit_index - 3'd1;
                        end else if (decided == 5'd0) begin
                            tail  <= 5'd0;
                            phase <= ZERO;
                        end else begin
                            tail      <= above_code;
                            det_en    <= det_en & ~fll_en;
                            count_en  <= fll_en;
                            fine_pass <= second_pass;
                            if (fll_en)
                                phase <= POWER;
                            else
                                phase <= FINISH;
                        end
                    end
                end

                // Every trial saw the target, so code 0 gets a trial of its own
                ZERO: begin
                    step <= (step == 2'd2) ? 2'd0 : step + 2'd1;
                    if (step == 2'd2) begin
                        tail      <= comp ? 5'd0 : 5'd1;
                        det_en    <= det_en & ~fll_en;
                        count_en  <= fll_en;
                        fine_pass <= second_pass;
                        if (fll_en)
                            phase <= POWER;
                        else
                            phase <= FINISH;
                    end
                end

                // The limiter is powered at least two periods before the
                // first window. The first pass searches the bank at fine code 32,
                // the second the fine code at the bank code found.
                POWER: begin
                    step <= step + 2'd1;
                    if (step == POWER_CYCLES) begin
                        step      <= 2'd0;
                        neighbour <= 1'b0;
                        freq_bit  <= second_pass ? 3'd5 : 3'd4;
                        if (second_pass)
                            fine_code <= 6'b100000;
                        else begin
                            bank_code <= 5'b10000;
                            bank_own  <= 1'b1;
                        end
                        phase <= SEARCH;
                    end
                end

                SEARCH: begin
                    if (ready) begin
                        if (fine_pass)
                            fine_code <= next_code;
                        else
                            bank_code <= next_code[4:0];
                        if (!neighbour) begin
                            last_count <= scaled;
                            if (freq_bit != 3'd0)
                                freq_bit <= freq_bit - 3'd1;
                            else if (!search_end) begin
                                neighbour    <= 1'b1;
                                neighbour_up <= fast;
                            end
                        end
                        if (search_end) begin
                            locked <= ((neighbour && error_last < error_now) ? error_last
                                                                            : error_now)
                                      <= LOCK_COUNTS;
                            if (second_pass)
                                phase <= FINISH;
                            else begin
                                second_pass <= 1'b1;
                                count_en    <= 1'b0;
                                phase       <= WAIT;
                            end
                        end
                    end
                end

                FINISH: begin
                    det_en   <= 1'b0;
                    count_en <= tracking;
                    phase    <= DONE;
                end

                // Tracking steps the fine code by one when a window's count
                // is off the target by more than one.
                DONE: begin
                    count_en <= tracking;
                    if (ready && tracking) begin
                        locked <= error_now <= LOCK_COUNTS;
                        if (scaled > target + 12'd1 && fine_code != 6'd63)
                            fine_code <= fine_code + 6'd1;
                        else if (scaled + 12'd1 < target && fine_code != 6'd0)
                            fine_code <= fine_code - 6'd1;
                    end
                end

                default: phase <= DONE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Completion, clock gate and code outputs
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cal_done <= 1'b0;
        else if (phase == FINISH)
            cal_done <= 1'b1;
    end

    assign clock_enable = ~cal_done | (fll_en & track);
    assign bank         = (fll_en & bank_own) ? bank_code : bank_preset;
    assign fine         = fll_en ? fine_code : FINE_MIDDLE;

endmodule
