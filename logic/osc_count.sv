// ----------------------------------------------------------------------------
// osc_count.sv    LO cycle count over a window of clk_ref
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module osc_count (
    input  logic        clk,
    input  logic        clear_n,
    input  logic        div_clear_n,
    input  logic        start,
    input  logic        wide,
    input  logic        div,
    input  logic [2:0]  div_state,
    output logic        window,
    output logic        ready,
    output logic [11:0] count
);

    logic [8:0] div_count;
    logic [8:0] start_count;
    logic [2:0] start_phase;
    logic [2:0] phase;
    logic [4:0] periods_left;

    // ------------------------------------------------------------------------
    // Prescaler output counter
    // ------------------------------------------------------------------------
    // div rises when the prescaler steps from 3 to 4, so the count of its
    // edges and the state with its top bit inverted form one binary number.
    always_ff @(posedge div or negedge div_clear_n) begin
        if (!div_clear_n)
            div_count <= 9'd0;
        else
            div_count <= div_count + 9'd1;
    end

    assign phase = {~div_state[2], div_state[1:0]};

    // ------------------------------------------------------------------------
    // Window
    // ------------------------------------------------------------------------
    // The window is high for 8 or 32 periods. The prescaler's gate closes a
    // few LO cycles after it falls, so one period later the counter and the
    // prescaler stand still, and ready marks the edge at which count is read.
    // The next window may open at that same edge, because the prescaler's
    // retiming passes no LO cycle within a nanosecond of it.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            window       <= 1'b0;
            ready        <= 1'b0;
            periods_left <= 5'd0;
            start_count  <= 9'd0;
            start_phase  <= 3'd0;
        end else begin
            ready <= 1'b0;
            if (start) begin
                window       <= 1'b1;
                periods_left <= wide ? 5'd31 : 5'd7;
                start_count  <= div_count;
                start_phase  <= phase;
            end else if (window) begin
                if (periods_left == 5'd0) begin
                    window <= 1'b0;
                    ready  <= 1'b1;
                end else begin
                    periods_left <= periods_left - 5'd1;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------------
    // Read while the prescaler stands still; the 9-bit counter's wrap is
    // harmless, because the difference is taken modulo 4096.
    assign count = {div_count - start_count, 3'b000} + {9'd0, phase} - {9'd0, start_phase};

endmodule
