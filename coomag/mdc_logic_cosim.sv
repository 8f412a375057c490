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
    input  logic [16:0] pins,
    output logic [31:0] outs
);

    mdc_logic #(
        .SAMPLES      (SAMPLES),
        .RESET_CLOCKS (RESET_CLOCKS)
    ) core (
        .clk          (pins[16]),
        .rst_n        (pins[15]),
        .bit_in       (pins[14]),
        .trim_in      (pins[13:6]),
        .tm_bitstream (pins[5]),
        .tm_shift     (pins[4]),
        .osr          (pins[3:2]),
        .pd           (pins[1]),
        .spin         (pins[0]),
        .code         (outs[31:14]),
        .code_valid   (outs[13]),
        .code_ready   (outs[12]),
        .int_rst      (outs[11]),
        .trim_out     (outs[10:3]),
        .test_out     (outs[2]),
        .s            (outs[1]),
        .hold         (outs[0])
    );

endmodule
