// =============================================================================
// reset_tb.sv  unknown outputs of mdc_logic after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUT_BITS = 32;
    localparam int RUN_CLOCKS  = 2 * 65536 + 400;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        bit_in;
    logic [7:0]  trim_in;
    logic        tm_bitstream;
    logic        tm_shift;
    logic [1:0]  osr;
    logic        pd;
    logic        spin;
    logic [17:0] code;
    logic        code_valid;
    logic        code_ready;
    logic        int_rst;
    logic [7:0]  trim_out;
    logic        test_out;
    logic        s;
    logic        hold;

    mdc_logic dut (.*);

    always #500 clk = ~clk;

    wire [OUTPUT_BITS-1:0] outputs = {hold, s, code, code_valid, code_ready, int_rst, trim_out, test_out};

    // ---------------------------------------------------------------------------
    // Unknown bits, each counted once
    // ---------------------------------------------------------------------------
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int checks = 0;
    int strays = 0;
    int seed   = 20261223;

    // code_ready must also be low while rst_n is low or int_rst is high
    task automatic look();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
        if ((rst_n !== 1'b1 || int_rst !== 1'b0) && code_ready !== 1'b0)
            strays++;
        checks++;
    endtask

    task automatic random_pins();
        bit_in       = $urandom_range(1);
        trim_in      = $urandom_range(255);
        tm_bitstream = $urandom_range(1);
        tm_shift     = $urandom_range(1);
        osr          = $urandom_range(3);
        pd           = 1'b0;
        spin         = 1'b1;
    endtask

    task automatic unknown_pins();
        bit_in       = 1'bx;
        trim_in      = 8'bx;
        tm_bitstream = 1'bx;
        tm_shift     = 1'bx;
        osr          = 2'bx;
        pd           = 1'bx;
        spin         = 1'bx;
    endtask

    // ---------------------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------------------
    initial begin
        void'($urandom(seed));
        rst_n = 1'bx;
        unknown_pins();
        repeat (3) @(posedge clk);

        // Reset under unknown pins, checked before the first edge and after each
        #300 rst_n = 1'b0;
        #1 look();
        repeat (4) begin
            @(posedge clk) #5 look();
        end

        // Release under known pins, then conversions with random decisions, new trims in the
        // integrator reset and after the conversions, new lengths and a power-down between them,
        // with spin on except between clocks 50000 and 80000
        random_pins();
        #200 rst_n = 1'b1;
        for (int clock = 0; clock < RUN_CLOCKS; clock++) begin
            @(posedge clk) #5 look();
            bit_in = $urandom_range(1);
            if (clock == 20 || clock == 40 || clock == RUN_CLOCKS - 200) begin
                trim_in  = $urandom_range(255);
                tm_shift = $urandom_range(1);
            end
            if (clock % 3000 == 2999)
                tm_bitstream = $urandom_range(1);
            if (clock == 60000 || clock == 90000)
                osr = $urandom_range(3);
            if (clock == 50000)
                spin = 1'b0;
            if (clock == 80000)
                spin = 1'b1;
            if (clock == 70000)
                pd = 1'b1;
            if (clock == 70500)
                pd = 1'b0;
        end

        // A second reset in the middle of a conversion, again under unknown pins
        unknown_pins();
        #300 rst_n = 1'b0;
        #1 look();
        repeat (3) begin
            @(posedge clk) #5 look();
        end
        random_pins();
        #200 rst_n = 1'b1;
        repeat (200) begin
            @(posedge clk) #5 look();
            bit_in = $urandom_range(1);
        end

        for (int i = 0; i < OUTPUT_BITS; i++)
            if (unknown[i])
                $display("reset_tb: output bit %0d unknown", i);
        $display("reset_tb: code_ready high under rst_n or int_rst at %0d looks", strays);
        $display("reset_tb: %0d looks, unknown bits %0d", checks, $countones(unknown));
        $finish;
    end

endmodule
