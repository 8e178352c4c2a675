// ----------------------------------------------------------------------------
// logic_tb.sv    self-checking bench of the tail-code search
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

    localparam int PERIOD = 50;
    localparam int LIMIT  = 40;
    localparam int BIAS_RAMP = 5 * PERIOD;

    logic       clk = 1'b0;
    logic       clk_run = 1'b1;
    logic       rst_n;
    logic       en;
    logic       pd;
    logic       comp = 1'b0;
    logic       gate_latch = 1'b1;
    logic [4:0] tail;
    logic       det_en;
    logic       cal_done;
    logic       clock_enable;
    int         corner = 0;
    int         trip_uv;
    int         failures = 0;
    int         unknown = 0;
    int         edges = 0;
    int         start_edge = 0;
    int         expected;
    realtime    bias_ready_at = 0;

    `include "logic_model.svh"

    // ------------------------------------------------------------------------
    // Clock, clock gate and amplitude stand-in
    // ------------------------------------------------------------------------
    // The gate latch is transparent while clk is low, as the kit's lgcp cell.
    // comp follows the comparator's timing: decided on a rising edge, valid
    // 3 ns later, and 1 when the model's amplitude at the code and corner
    // reaches the trip. Until bias_ready_at the bias is still rising, the
    // oscillation grows slowly and the comparator reads it below target.
    always #(PERIOD / 2) if (clk_run) clk = ~clk;
    always @(clk or clock_enable) if (!clk) gate_latch = clock_enable;
    wire gated_clk = clk & gate_latch;
    always @(posedge clk) edges++;
    always @(posedge clk)
        if (det_en) #3 comp = ($realtime >= bias_ready_at)
                            && (model_amplitude_uv(corner, tail) >= trip_uv);

    osc_sar dut (
        .clk          (gated_clk),
        .rst_n        (rst_n),
        .en           (en),
        .pd           (pd),
        .comp         (comp),
        .tail         (tail),
        .det_en       (det_en),
        .cal_done     (cal_done),
        .clock_enable (clock_enable)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic check_known(input string name);
        if ((^{tail, det_en, cal_done, clock_enable}) === 1'bx) begin
            unknown++;
            $display("unknown output %s: tail=%b det_en=%b cal_done=%b clock_enable=%b",
                     name, tail, det_en, cal_done, clock_enable);
        end
    endtask

    task automatic require(input string name, input bit condition);
        if (!condition) begin
            failures++;
            $display("FAIL %s: tail=%0d det_en=%b cal_done=%b", name, tail, det_en, cal_done);
        end
    endtask

    task automatic require_search(input string name, input int code);
        fork : wait_done
            @(posedge cal_done);
            #(LIMIT * PERIOD * 2);
        join_any
        disable wait_done;
        #1;
        check_known(name);
        require(name, cal_done === 1'b1 && tail === code[4:0]);
        require({name, " cycles"}, edges - start_edge <= LIMIT);
    endtask

    // lowest code at the trip, 31 if none
    function automatic int expected_code();
        for (int code = 0; code < 32; code++)
            if (model_amplitude_uv(corner, code) >= trip_uv) return code;
        return 31;
    endfunction

    task automatic pulse_reset();
        rst_n = 1'b0;
        #30;
        check_known("in reset");
        require("reset state", tail === 5'd0 && !det_en && !cal_done && clock_enable);
        rst_n = 1'b1;
        start_edge = edges;
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    initial begin
        rst_n = 1'bx;
        en    = 1'bx;
        pd    = 1'bx;
        #1;
        rst_n = 1'b0;
        en    = 1'b0;
        pd    = 1'b0;
        #11;
        check_known("after reset");
        trip_uv = TRIP_UV;
        expected = expected_code();

        // search from reset with en high
        en = 1'b1;
        #20;
        rst_n = 1'b1;
        start_edge = edges;
        require_search("normal", expected);

        // en after the search only gates the tail, the code is held
        #100 en = 1'b0;
        #200 en = 1'b1;
        #300;
        require("code held", tail === expected[4:0] && cal_done);

        // reset released with en low, en rising late
        en = 1'b0;
        pulse_reset();
        #1000;
        require("idle while en low", !cal_done && tail === 5'd0 && !det_en);
        #7 en = 1'b1;
        start_edge = edges;
        require_search("late en", expected);

        // low pulse on en shorter than a period, in the bit 4 trial
        pulse_reset();
        @(posedge det_en);
        @(posedge clk);
        #10 en = 1'b0;
        #30 en = 1'b1;
        start_edge = edges;
        require("pulse abandons", tail === 5'd0 && !det_en);
        require_search("pulse", expected);

        // en low while clk_ref is stopped
        pulse_reset();
        @(posedge det_en);
        repeat (6) @(posedge clk);
        #5 clk_run = 1'b0;
        #40 en = 1'b0;
        #100;
        require("stopped clock abandons", tail === 5'd0 && !det_en);
        en = 1'b1;
        #100 clk_run = 1'b1;
        start_edge = edges;
        require_search("stopped clock", expected);

        // bias from 0 V at power-up, rising for five periods after the reset
        pulse_reset();
        bias_ready_at = $realtime + BIAS_RAMP;
        require_search("cold bias at reset", expected);

        // power-down in a search abandons it, and the search after it
        // waits for the bias
        pulse_reset();
        @(posedge det_en);
        #10 pd = 1'b1;
        #5;
        require("power-down abandons", tail === 5'd0 && !det_en);
        #1000 pd = 1'b0;
        bias_ready_at = $realtime + BIAS_RAMP;
        start_edge = edges;
        require_search("cold bias after power-down", expected);

        // the code is held through a power-down after the search
        #100 pd = 1'b1;
        #1000 pd = 1'b0;
        #300;
        require("code held in power-down", tail === expected[4:0] && cal_done);

        // reset while powered down, then a cold bias when pd falls
        pd = 1'b1;
        pulse_reset();
        #1000;
        require("idle in power-down", !cal_done && tail === 5'd0 && !det_en);
        pd = 1'b0;
        bias_ready_at = $realtime + BIAS_RAMP;
        start_edge = edges;
        require_search("cold bias after reset in power-down", expected);
        bias_ready_at = 0;

        // each corner's amplitudes at the trip, against the model's own code
        for (corner = 0; corner < MODEL_CORNERS; corner++) begin
            pulse_reset();
            require_search(model_corner_name(corner), expected_code());
            require({model_corner_name(corner), " model code"},
                    expected_code() == model_calibrated_code(corner));
        end

        // every code, by trips at the tt amplitudes, then above code 31
        corner = 0;
        for (int code = 0; code < 32; code++) begin
            trip_uv = model_amplitude_uv(corner, code);
            pulse_reset();
            require_search($sformatf("trip at code %0d", code), code);
        end
        trip_uv = model_amplitude_uv(corner, 31) + 1;
        pulse_reset();
        require_search("trip above code 31", 31);

        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
