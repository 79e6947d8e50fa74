//------------------------------------------------------------------------------
// nanobias_ctrl_reset_tb.sv
// Reset test of the code register from unknown inputs
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module nanobias_ctrl_reset_tb;

    //--------------------------------------------------------------------------
    // Settings
    //--------------------------------------------------------------------------
    // Times in ns. Samples fall 5 ns past every multiple of 20, where no
    // input moves.
    localparam int PERIOD       = 80;
    localparam int DRIVE        = 20;
    localparam int RESET_MOVE   = 30;
    localparam int SAMPLE_FIRST = 5;
    localparam int SAMPLE_STEP  = 20;
    localparam int SAMPLES      = 128;
    localparam int REPORTED     = 10;

    //--------------------------------------------------------------------------
    // Register under test
    //--------------------------------------------------------------------------
    logic       clk;
    logic       rst_n;
    logic       busy;
    logic       adc_valid;
    logic [3:0] adc;
    logic [3:0] k;

    nanobias_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .busy      (busy),
        .adc_valid (adc_valid),
        .adc       (adc),
        .k         (k)
    );

    //--------------------------------------------------------------------------
    // Sampling of k
    //--------------------------------------------------------------------------
    int samples         = 0;
    int unknown_outputs = 0;

    initial begin
        #(SAMPLE_FIRST);
        repeat (SAMPLES) begin
            samples++;
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                if (k[bit_index] !== 1'b0 && k[bit_index] !== 1'b1) begin
                    unknown_outputs++;
                    if (unknown_outputs <= REPORTED)
                        $display("unknown k[%0d] = %b at %0t ns", bit_index, k[bit_index], $time);
                end
            end
            #(SAMPLE_STEP);
        end

        $display("samples %0d", samples);
        $display("unknown_outputs %0d", unknown_outputs);
        $finish;
    end

    //--------------------------------------------------------------------------
    // Converter
    //--------------------------------------------------------------------------
    task automatic period_from_drive(input logic next_busy, input logic next_valid, input logic [3:0] next_adc);
        @(posedge clk);
        #(DRIVE);
        busy      = next_busy;
        adc_valid = next_valid;
        adc       = next_adc;
    endtask

    initial begin
        // Every input but rst_n is left unknown. The reset is nonblocking, so
        // that the register's process already waits for its falling edge.
        rst_n <= 1'b0;

        // reset held, no clock yet
        #(4 * PERIOD);
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none

        // clock running, converter outputs still unknown
        repeat (4) @(posedge clk);
        period_from_drive(1'b0, 1'b0, 4'bx);
        repeat (3) @(posedge clk);

        // release between edges, with the ADC output still unknown
        #(RESET_MOVE);
        rst_n = 1'b1;
        repeat (4) period_from_drive(1'b0, 1'b0, 4'bx);

        // conversions offered during an on-time
        repeat (3) period_from_drive(1'b1, 1'b1, 4'bx);
        period_from_drive(1'b0, 1'b0, 4'bx);

        // first valid conversion, then the ADC goes unknown again
        period_from_drive(1'b0, 1'b1, 4'd9);
        period_from_drive(1'b0, 1'b0, 4'bx);
    end

endmodule
