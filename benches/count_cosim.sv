// ----------------------------------------------------------------------------
// count_cosim.sv    window counter driver for the count testbench
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Powers the limiter at the first edge after the reset, counts two 8-period
// windows with one idle edge between them, at which the testbench steps
// the reference edge, and then turns the limiter off. d_cosim connects
// ports by position.
module count_cosim (
    input  logic [5:0]  inputs,
    output logic [14:0] outputs
);

    logic        clk;
    logic        rst_n;
    logic        div;
    logic [2:0]  div_state;
    logic        count_en;
    logic        start;
    logic        window;
    logic        ready;
    logic [11:0] count;
    logic [11:0] reading;
    logic [4:0]  edges;

    assign {clk, rst_n, div, div_state} = inputs;
    assign outputs = {count_en, window, ready, reading};

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges    <= 5'd0;
            count_en <= 1'b0;
        end else begin
            if (edges != 5'd31) edges <= edges + 5'd1;
            if (edges == 5'd0)  count_en <= 1'b1;
            if (edges == 5'd20) count_en <= 1'b0;
        end
    end

    assign start = rst_n && (edges == 5'd1 || edges == 5'd11);

    // The count moves with the prescaler while a window is open, so the
    // testbench sees it only as taken at the reading edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reading <= 12'd0;
        else if (ready)
            reading <= count;
    end

    // ------------------------------------------------------------------------
    // Counter under test
    // ------------------------------------------------------------------------
    osc_count counter (
        .clk         (clk),
        .clear_n     (rst_n),
        .div_clear_n (rst_n),
        .start       (start),
        .wide        (1'b0),
        .div         (div),
        .div_state   (div_state),
        .window      (window),
        .ready       (ready),
        .count       (count)
    );

endmodule
