// =============================================================================
// mdc_logic.sv  decimating counter, trim and test mode of the converter
// =============================================================================

module mdc_logic #(
    parameter int SAMPLES      = 65536,
    parameter int RESET_CLOCKS = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    input  logic [7:0]  trim_in,
    input  logic        tm_bitstream,
    input  logic        tm_shift,
    output logic [17:0] code,
    output logic        code_valid,
    output logic        int_rst,
    output logic [7:0]  trim_out,
    output logic        test_out
);

    localparam int SAMPLE_BITS = $clog2(SAMPLES);
    localparam int RESET_BITS  = $clog2(RESET_CLOCKS + 1);
    localparam logic [7:0] MID_CODE = 8'd128;
    localparam logic [7:0] SHIFT    = 8'd16;

    // ---------------------------------------------------------------------------
    // Pin synchronisers
    // ---------------------------------------------------------------------------
    // Trim and test-mode pins come from the tester or fuses with no relation to clk.
    logic [9:0] pins_meta, pins_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pins_meta <= {2'b00, MID_CODE};
            pins_sync <= {2'b00, MID_CODE};
        end else begin
            pins_meta <= {tm_bitstream, tm_shift, trim_in};
            pins_sync <= pins_meta;
        end
    end

    logic [7:0] trim_pin;
    logic       shift_pin, bitstream_pin;

    assign {bitstream_pin, shift_pin, trim_pin} = pins_sync;

    // ---------------------------------------------------------------------------
    // Trim code
    // ---------------------------------------------------------------------------
    // The test-mode shift always moves toward mid-scale, so it never wraps.
    logic [7:0] trim_next;

    always_comb begin
        if (!shift_pin)
            trim_next = trim_pin;
        else if (trim_pin[7])
            trim_next = trim_pin - SHIFT;
        else
            trim_next = trim_pin + SHIFT;
    end

    wire restart = (trim_next != trim_out);

    // ---------------------------------------------------------------------------
    // Integrator reset and conversion
    // ---------------------------------------------------------------------------
    // Any new trim code restarts: the trim DAC and the MOP settle under int_rst, and no code
    // spans two trims. Back-to-back conversions keep the integrator running, so its residual
    // carries into the next count.
    logic [RESET_BITS-1:0]  reset_count;
    logic [SAMPLE_BITS-1:0] sample_count;
    logic signed [17:0]     sum;

    wire signed [17:0] step = bit_in ? 18'sd1 : -18'sd1;
    wire               last = (sample_count == SAMPLE_BITS'(SAMPLES - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_out     <= MID_CODE;
            int_rst      <= 1'b1;
            reset_count  <= '0;
            sample_count <= '0;
            sum          <= '0;
            code         <= '0;
            code_valid   <= 1'b0;
        end else if (restart) begin
            trim_out     <= trim_next;
            int_rst      <= 1'b1;
            reset_count  <= '0;
            sample_count <= '0;
            sum          <= '0;
            code_valid   <= 1'b0;
        end else if (int_rst) begin
            reset_count <= reset_count + 1'b1;
            if (reset_count == RESET_BITS'(RESET_CLOCKS - 1))
                int_rst <= 1'b0;
        end else begin
            // bit_in holds the decision made on the edge that released or last clocked the count
            if (last) begin
                code         <= sum + step;
                code_valid   <= 1'b1;
                sum          <= '0;
                sample_count <= '0;
            end else begin
                sum          <= sum + step;
                sample_count <= sample_count + 1'b1;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Test output
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            test_out <= 1'b0;
        else
            test_out <= bitstream_pin & bit_in;
    end

endmodule
