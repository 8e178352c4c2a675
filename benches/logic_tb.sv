// ----------------------------------------------------------------------------
// logic_tb.sv    self-checking bench of the calibration searches
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module logic_tb;

    localparam int PERIOD = 50;
    localparam int LIMIT  = 40;
    localparam int BIAS_RAMP = 5 * PERIOD;

    // 32 periods of 20 MHz at 1500 MHz, and the inductance 4 % either side
    localparam logic [11:0] TARGET_COUNT = 12'd2400;
    real inductance_scales [3] = '{1.0, 1.04, 0.96};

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
    logic        fll_en = 1'b0;
    logic        track = 1'b0;
    logic [11:0] target = TARGET_COUNT;
    logic [4:0]  bank_preset = 5'd16;
    logic [4:0]  bank;
    logic [5:0]  fine;
    logic        count_en;
    logic        window;
    logic        locked;
    logic        div;
    logic [2:0]  div_state = 3'd0;
    int         corner = 0;
    int         trip_uv;
    int         failures = 0;
    int         unknown = 0;
    int         edges = 0;
    int         start_edge = 0;
    int         expected;
    realtime    bias_ready_at = 0;

    `include "logic_model.svh"

    // resonance of the model's tank, pulled by the tail code
    function automatic real model_frequency_hz(input int corner, input int bank_code,
                                               input int fine_code, input int tail_code,
                                               input real inductance_scale);
        real capacitance;
        capacitance = model_c_fixed(corner) + model_c_bank0(corner)
                    + model_c_fine_step(corner) * (fine_code - 32);
        for (int position = 0; position < 5; position++)
            if (bank_code[position]) capacitance += model_c_bit(corner, position);
        return (1.0 + model_tail_pull(corner) * (tail_code - model_calibrated_code(corner)))
             / (2.0 * 3.14159265358979 * $sqrt(model_inductance(corner) * inductance_scale
                                               * capacitance));
    endfunction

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
        .fll_en       (fll_en),
        .track        (track),
        .target       (target),
        .bank_preset  (bank_preset),
        .div          (div),
        .div_state    (div_state),
        .tail         (tail),
        .det_en       (det_en),
        .cal_done     (cal_done),
        .clock_enable (clock_enable),
        .bank         (bank),
        .fine         (fine),
        .count_en     (count_en),
        .window       (window),
        .locked       (locked)
    );

    // ------------------------------------------------------------------------
    // LO and prescaler stand-in
    // ------------------------------------------------------------------------
    // The LO runs at the model's frequency for the codes and corner, with
    // the inductance scaled and the prescaler's pull while count_en is high.
    // Two flops on the LO retime the window, and the divider counts the LO
    // cycles that the retimed window passes, as the prescaler does. Edges
    // are placed on an absolute time line, so rounding does not accumulate.
    localparam real REFERENCE_HZ = 20.0e6;

    real        inductance_scale = 1.0;
    real        drift = 0.0;
    logic       lo = 1'b0;
    logic [1:0] gate_sync = 2'b00;
    realtime    lo_edge = 0;
    int         passed = 0;

    function automatic real lo_frequency();
        real f;
        f = model_frequency_hz(corner, bank, fine, tail, inductance_scale) * (1.0 + drift);
        return (count_en === 1'b1) ? f * (1.0 - model_prescaler_pull(corner)) : f;
    endfunction

    always begin
        lo_edge = lo_edge + 0.5e9 / lo_frequency();
        #(lo_edge - $realtime) lo = ~lo;
    end

    always @(posedge lo) begin
        gate_sync <= {gate_sync[0], window & count_en};
        if (gate_sync[1] && count_en) begin
            div_state <= div_state + 3'd1;
            passed++;
        end
    end
    assign div = div_state[2];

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

    // ------------------------------------------------------------------------
    // Frequency calibration checks
    // ------------------------------------------------------------------------
    // Each window's count against the LO cycles that the stand-in passed.
    localparam int FLL_LIMIT = 400;

    int  window_start = 0;
    int  windows = 0;
    real bank_residual_hz;
    real bank_allowed_hz;

    always @(posedge gated_clk) begin
        if (dut.ready) begin
            windows++;
            if (dut.count !== 12'(passed - window_start)) begin
                failures++;
                $display("FAIL window count: %0d against %0d LO cycles", dut.count,
                         passed - window_start);
            end
        end
        if (dut.start) window_start = passed;
    end

    function automatic real target_hz();
        return target * REFERENCE_HZ / 32.0;
    endfunction

    function automatic real frequency_at(input int bank_code, input int fine_code,
                                         input int tail_code);
        return model_frequency_hz(corner, bank_code, fine_code, tail_code, inductance_scale);
    endfunction

    // The bank search's result while it counted: prescaler on, fine code
    // 32, the first amplitude search's tail code. It may be off by half
    // the step to the neighbour on the target's side plus one count of an
    // 8-period window.
    always @(posedge dut.second_pass) begin
        real found;
        real neighbour;
        int  toward;
        found  = frequency_at(bank, 32, tail) * (1.0 - model_prescaler_pull(corner));
        toward = (found > target_hz()) ? bank + 1 : bank - 1;
        if (toward < 0 || toward > 31) toward = (found > target_hz()) ? bank - 1 : bank + 1;
        neighbour = frequency_at(toward, 32, tail) * (1.0 - model_prescaler_pull(corner));
        bank_residual_hz = (found > target_hz()) ? found - target_hz() : target_hz() - found;
        bank_allowed_hz  = 0.5 * ((found > neighbour) ? found - neighbour : neighbour - found)
                         + REFERENCE_HZ / 8.0;
    end

    task automatic require_lock(input string name);
        real final_hz;
        real error_pct;
        fork : wait_lock
            @(posedge cal_done);
            #(FLL_LIMIT * PERIOD * 2);
        join_any
        disable wait_lock;
        #1;
        check_known(name);
        require({name, " lock"}, cal_done === 1'b1 && locked === 1'b1);
        require({name, " cycles"}, edges - start_edge <= FLL_LIMIT);
        final_hz  = lo_frequency();
        error_pct = 100.0 * ((final_hz > target_hz()) ? final_hz - target_hz()
                                                      : target_hz() - final_hz) / target_hz();
        $display("fll %s: bank %0d fine %0d tail %0d, %0d cycles, %.3f MHz", name, bank, fine,
                 tail, edges - start_edge, final_hz / 1e6);
        $display("fll_error_pct = %.4f", error_pct);
        $display("bank_residual_ratio = %.4f", bank_residual_hz / bank_allowed_hz);
    endtask

    task automatic require_limit(input string name, input int bank_code, input int fine_code);
        fork : wait_limit
            @(posedge cal_done);
            #(FLL_LIMIT * PERIOD * 2);
        join_any
        disable wait_limit;
        #1;
        check_known(name);
        require(name, cal_done === 1'b1 && locked === 1'b0 && bank === bank_code[4:0]
                      && fine === fine_code[5:0]);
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

        // frequency calibration at each corner, with the inductance 4 %
        // either side of the model's
        fll_en = 1'b1;
        trip_uv = TRIP_UV;
        for (corner = 0; corner < MODEL_CORNERS; corner++) begin
            bank_preset = 5'(model_bank_code(corner));
            foreach (inductance_scales[index]) begin
                inductance_scale = inductance_scales[index];
                pulse_reset();
                require_lock($sformatf("%s at %.2f L", model_corner_name(corner),
                                       inductance_scale));
            end
        end
        corner = 0;
        inductance_scale = 1.0;
        bank_preset = 5'(model_bank_code(corner));

        // en low in the bank search abandons it, and the search runs again
        pulse_reset();
        @(posedge count_en);
        repeat (12) @(posedge clk);
        #10 en = 1'b0;
        #30;
        require("fll abandons", tail === 5'd0 && bank === bank_preset && fine === 6'd32
                                && !count_en && !window && !locked);
        en = 1'b1;
        start_edge = edges;
        require_lock("after en pulse");

        // codes held through a power-down and through en low
        #100 pd = 1'b1;
        #1000 pd = 1'b0;
        #100 en = 1'b0;
        #500 en = 1'b1;
        #300;
        require("fll codes held", bank === dut.bank_code && fine === dut.fine_code && locked
                                  && cal_done && !count_en);

        // fll_en low hands the bank back to its pins
        fll_en = 1'b0;
        #10;
        require("bank pins", bank === bank_preset && fine === 6'd32);
        fll_en = 1'b1;

        // tracking follows a drift of 0.1 % within ten windows
        track = 1'b1;
        pulse_reset();
        require_lock("tracking start");
        drift = 0.001;
        repeat (10 * 33) @(posedge clk);
        require("tracking follows", locked === 1'b1 && count_en === 1'b1
                && (lo_frequency() - target_hz()) < 0.002 * target_hz()
                && (target_hz() - lo_frequency()) < 0.002 * target_hz());
        drift = 0.0;
        track = 1'b0;

        // targets beyond the bank's range end at the limits, unlocked
        target = 12'd2800;
        pulse_reset();
        require_limit("target above range", 0, 0);
        target = 12'd2000;
        pulse_reset();
        require_limit("target below range", 31, 63);
        target = TARGET_COUNT;
        fll_en = 1'b0;

        $display("window_counts = %0d", windows);
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
