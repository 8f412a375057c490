// =============================================================================
// mdc_logic_cosim.sv  mdc_logic with vector ports for d_cosim
// =============================================================================

// d_cosim maps its two node lists onto the top module's ports in order, most significant bit
// first, so the logic's pins are gathered into one input vector and one output vector.
`timescale 1ns / 1ps

module mdc_logic_cosim #(
    parameter int SAMPLES      = 65536,
    parameter int RESET_CLOCKS = 64
) (
    input  logic [15:0] pins,
    output logic [29:0] outs
);

    mdc_logic #(
        .SAMPLES      (SAMPLES),
        .RESET_CLOCKS (RESET_CLOCKS)
    ) core (
        .clk          (pins[15]),
        .rst_n        (pins[14]),
        .bit_in       (pins[13]),
        .trim_in      (pins[12:5]),
        .tm_bitstream (pins[4]),
        .tm_shift     (pins[3]),
        .osr          (pins[2:1]),
        .pd           (pins[0]),
        .code         (outs[29:12]),
        .code_valid   (outs[11]),
        .code_ready   (outs[10]),
        .int_rst      (outs[9]),
        .trim_out     (outs[8:1]),
        .test_out     (outs[0])
    );

endmodule
