// ----------------------------------------------------------------------------
// osc_sar_cosim.sv    osc_sar with one input and one output vector
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim connects ports by position, so the pins are packed into two
// vectors in the order of the instance in osc_control.
module osc_sar_cosim (
    input  logic [27:0] inputs,
    output logic [21:0] outputs
);

    osc_sar logic_core (
        .clk          (inputs[27]),
        .rst_n        (inputs[26]),
        .en           (inputs[25]),
        .pd           (inputs[24]),
        .comp         (inputs[23]),
        .fll_en       (inputs[22]),
        .track        (inputs[21]),
        .target       (inputs[20:9]),
        .bank_preset  (inputs[8:4]),
        .div          (inputs[3]),
        .div_state    (inputs[2:0]),
        .tail         (outputs[21:17]),
        .det_en       (outputs[16]),
        .cal_done     (outputs[15]),
        .clock_enable (outputs[14]),
        .bank         (outputs[13:9]),
        .fine         (outputs[8:3]),
        .count_en     (outputs[2]),
        .window       (outputs[1]),
        .locked       (outputs[0])
    );

endmodule
