// ----------------------------------------------------------------------------
// osc_sar.sv    tail-code successive-approximation calibration
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module osc_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       pd,
    input  logic       comp,
    output logic [4:0] tail,
    output logic       det_en,
    output logic       cal_done,
    output logic       clock_enable
);

    typedef enum logic [2:0] {
        WAIT   = 3'd0,
        TRIAL  = 3'd1,
        ZERO   = 3'd2,
        FINISH = 3'd3,
        DONE   = 3'd4
    } phase_t;

    phase_t     phase;
    logic [2:0] bit_index;
    logic [1:0] step;
    logic [4:0] trial_mask;
    logic [4:0] decided;
    logic [4:0] above_code;
    logic       enable_clear_n;
    logic       enable_meta;
    logic       enable_sync;
    logic       search_clear_n;
    logic       bias_clear_n;
    logic [2:0] bias_count;
    logic       bias_ready;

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
    // Trial decision
    // ------------------------------------------------------------------------
    // comp = 1 means the amplitude is above target, so the trial bit is dropped.
    assign trial_mask = 5'b00001 << bit_index;
    assign decided    = comp ? (tail & ~trial_mask) : tail;
    assign above_code = (&decided) ? decided : decided + 5'd1;

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------
    // enable_sync is the asynchronous clear of the search, released on a
    // clock edge, so a falling en resets the code to 0 and lowers det_en at
    // once. cal_done masks it, so en no longer touches the stored code.
    // An en fall inside the setup window of the FINISH edge can still set
    // cal_done over a cleared code, and only rst_n recovers from that.
    assign search_clear_n = enable_sync | cal_done;

    always_ff @(posedge clk or negedge search_clear_n) begin
        if (!search_clear_n) begin
            phase     <= WAIT;
            tail      <= 5'd0;
            bit_index <= 3'd4;
            step      <= 2'd0;
            det_en    <= 1'b0;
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

                // A trial is read on the third edge after its code is set,
                // where comp holds the comparator's decision of the edge
                // before, 100 ns after the code change. In whole at tt the
                // amplitude was then within 1 % of its value at the trial's end.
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
                            tail  <= above_code;
                            phase <= FINISH;
                        end
                    end
                end

                // Every trial saw the target, so code 0 gets a trial of its own
                ZERO: begin
                    step <= (step == 2'd2) ? 2'd0 : step + 2'd1;
                    if (step == 2'd2) begin
                        tail  <= comp ? 5'd0 : 5'd1;
                        phase <= FINISH;
                    end
                end

                FINISH: begin
                    det_en <= 1'b0;
                    phase  <= DONE;
                end

                default: phase <= DONE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Completion and clock gate
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cal_done <= 1'b0;
        else if (phase == FINISH)
            cal_done <= 1'b1;
    end

    assign clock_enable = ~cal_done;

endmodule
