// ----------------------------------------------------------------------------
// osc_sar_cosim.sv    osc_sar with one input and one output vector
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim connects ports by position, so the pins are packed into two
// vectors in the order of the instance in osc_control.
module osc_sar_cosim (
    input  logic [4:0] inputs,
    output logic [7:0] outputs
);

    osc_sar logic_core (
        .clk          (inputs[4]),
        .rst_n        (inputs[3]),
        .en           (inputs[2]),
        .pd           (inputs[1]),
        .comp         (inputs[0]),
        .tail         (outputs[7:3]),
        .det_en       (outputs[2]),
        .cal_done     (outputs[1]),
        .clock_enable (outputs[0])
    );

endmodule
