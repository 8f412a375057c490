// =============================================================================
// mdc_logic.sv  decimating counter, trim and test mode of the converter
// =============================================================================

module mdc_logic #(
    parameter int SAMPLES      = 65536,
    parameter int RESET_CLOCKS = 64,
    parameter int PHASE_CLOCKS = 512,
    parameter int HOLD_CLOCKS  = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    input  logic [7:0]  trim_in,
    input  logic        tm_bitstream,
    input  logic        tm_shift,
    input  logic [1:0]  osr,
    input  logic        pd,
    input  logic        spin,
    output logic [17:0] code,
    output logic        code_valid,
    output logic        code_ready,
    output logic        int_rst,
    output logic [7:0]  trim_out,
    output logic        test_out,
    output logic        s,
    output logic        hold
);

    localparam int SAMPLE_BITS = $clog2(SAMPLES);
    localparam int RESET_BITS  = $clog2(RESET_CLOCKS + 1);
    localparam int HOLD_BITS   = $clog2(HOLD_CLOCKS);
    localparam logic [7:0] MID_CODE = 8'd128;
    localparam logic [7:0] SHIFT    = 8'd16;

    // ---------------------------------------------------------------------------
    // Pin synchronisers
    // ---------------------------------------------------------------------------
    // Trim, test-mode, length, spin and power-down pins come from the tester, fuses or the
    // motor controller with no relation to clk.
    localparam int PIN_BITS = 14;

    logic [PIN_BITS-1:0] pins_meta, pins_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pins_meta <= {6'b000000, MID_CODE};
            pins_sync <= {6'b000000, MID_CODE};
        end else begin
            pins_meta <= {spin, pd, osr, tm_bitstream, tm_shift, trim_in};
            pins_sync <= pins_meta;
        end
    end

    logic [7:0] trim_pin;
    logic [1:0] osr_pin;
    logic       shift_pin, bitstream_pin, pd_pin, spin_pin;

    assign {spin_pin, pd_pin, osr_pin, bitstream_pin, shift_pin, trim_pin} = pins_sync;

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

    // ---------------------------------------------------------------------------
    // Conversion length
    // ---------------------------------------------------------------------------
    // A short conversion counts SAMPLES >> 4, 6 or 8 decisions, and its sum is shifted back to
    // the full length's weight, so that one code step is the same field in every mode.
    logic [1:0] osr_run;
    logic [3:0] weight;

    always_comb begin
        case (osr_run)
            2'b01:   weight = 4'd4;
            2'b10:   weight = 4'd6;
            2'b11:   weight = 4'd8;
            default: weight = 4'd0;
        endcase
    end

    // ---------------------------------------------------------------------------
    // Spin mode
    // ---------------------------------------------------------------------------
    // tm_shift forces spin off, because the trim's shift belongs to the static offset that
    // spinning would cancel.
    logic spin_run;

    wire spin_next = spin_pin & ~shift_pin;

    wire restart = (trim_next != trim_out) || (osr_pin != osr_run) || (spin_next != spin_run);

    // ---------------------------------------------------------------------------
    // Integrator reset and conversion
    // ---------------------------------------------------------------------------
    // A new trim code, length or spin mode restarts: the trim DAC and the MOP settle under
    // int_rst, and no code spans two trims or mixes two lengths or modes. Power-down holds the
    // same state, so int_rst stays high for RESET_CLOCKS after pd falls while the bias and the
    // MOP wake up.
    // Back-to-back conversions keep the integrator running, so its residual carries into the
    // next count. code_ready rises on the edge that loads each new code and falls on the next
    // edge, so that equal codes of consecutive conversions can still be told apart.
    // In spin mode a phase is PHASE_CLOCKS decisions, or half the conversion where that is
    // shorter. s flips and hold rises on the edge that counts a phase's last decision, and the
    // HOLD_CLOCKS edges that follow count nothing. A code's last phase carries on into the next
    // code, so back-to-back codes have no phase change between them. step is the demodulated
    // decision, s (2 bit_in - 1).
    logic [RESET_BITS-1:0]  reset_count;
    logic [HOLD_BITS-1:0]   hold_count;
    logic [SAMPLE_BITS-1:0] sample_count;
    logic signed [17:0]     sum;

    wire signed [17:0]      step = (bit_in == s) ? 18'sd1 : -18'sd1;
    wire [SAMPLE_BITS-1:0]  last_count = SAMPLE_BITS'((SAMPLES >> weight) - 1);
    wire [SAMPLE_BITS-1:0]  phase_mask = (last_count >> 1) & SAMPLE_BITS'(PHASE_CLOCKS - 1);
    wire                    last = (sample_count == last_count);
    wire                    phase_end = ((sample_count & phase_mask) == phase_mask);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_out     <= MID_CODE;
            osr_run      <= 2'b00;
            spin_run     <= 1'b0;
            int_rst      <= 1'b1;
            reset_count  <= '0;
            hold_count   <= '0;
            sample_count <= '0;
            sum          <= '0;
            s            <= 1'b1;
            hold         <= 1'b0;
            code         <= '0;
            code_valid   <= 1'b0;
            code_ready   <= 1'b0;
        end else if (restart || pd_pin) begin
            trim_out     <= trim_next;
            osr_run      <= osr_pin;
            spin_run     <= spin_next;
            int_rst      <= 1'b1;
            reset_count  <= '0;
            sample_count <= '0;
            sum          <= '0;
            s            <= 1'b1;
            hold         <= 1'b0;
            code_valid   <= 1'b0;
            code_ready   <= 1'b0;
        end else if (int_rst) begin
            code_ready  <= 1'b0;
            reset_count <= reset_count + 1'b1;
            if (reset_count == RESET_BITS'(RESET_CLOCKS - 1))
                int_rst <= 1'b0;
        end else if (hold) begin
            hold_count <= hold_count + 1'b1;
            if (hold_count == HOLD_BITS'(HOLD_CLOCKS - 1))
                hold <= 1'b0;
        end else begin
            // bit_in holds the decision made on the edge that released or last clocked the count
            if (last) begin
                code         <= (sum + step) <<< weight;
                code_valid   <= 1'b1;
                code_ready   <= 1'b1;
                sum          <= '0;
                sample_count <= '0;
            end else begin
                code_ready   <= 1'b0;
                sum          <= sum + step;
                sample_count <= sample_count + 1'b1;
                if (spin_run && phase_end) begin
                    s          <= ~s;
                    hold       <= 1'b1;
                    hold_count <= '0;
                end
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
