// =============================================================================
// latency_tb.sv  clocks from reset, pin change and pd to each code
// =============================================================================
`timescale 1ns/1ps

module latency_tb #(
    parameter int SAMPLES = 4096,
    parameter logic [1:0] OSR = 2'b00,
    parameter logic SPIN = 1'b0
);
    logic        clk = 1'b0, rst_n = 1'b0, bit_in = 1'b0, pd = 1'b0;
    logic [7:0]  trim_in = 8'd128;
    logic [1:0]  osr = OSR;
    logic [17:0] code;
    logic [7:0]  trim_out;
    logic        code_valid, code_ready, int_rst, test_out;
    int          edges = 0, start;

    mdc_logic #(.SAMPLES(SAMPLES)) dut (.clk, .rst_n, .bit_in, .trim_in, .tm_bitstream(1'b0), .tm_shift(1'b0), .osr, .pd,
                                        .spin(SPIN), .code, .code_valid, .code_ready, .int_rst, .trim_out, .test_out,
                                        .s(), .hold());

    always #500 clk = ~clk;

    always @(posedge clk) begin
        edges <= edges + 1;
        bit_in <= ~bit_in;
    end

    task automatic report(string event_name);
        start = edges;
        @(negedge int_rst);
        $display("latency: %s int_rst %0d", event_name, edges - start);
        @(posedge code_ready);
        $display("latency: %s code_ready %0d", event_name, edges - start);
        @(posedge code_ready);
        $display("latency: %s next %0d", event_name, edges - start);
    endtask

    // Pin changes land mid-way between edges
    initial begin
        #3750 rst_n = 1'b1;
        report("reset");
        #250 trim_in = 8'd100;
        report("trim");
        #250 pd = 1'b1;
        #20000 pd = 1'b0;
        report("pd");
        $finish;
    end
endmodule
