//------------------------------------------------------------------------------
// nanobias_ctrl_tb.sv
// Self-checking testbench of the on-time code register
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module nanobias_ctrl_tb;

    //--------------------------------------------------------------------------
    // Settings
    //--------------------------------------------------------------------------
    // Times in ns from each rising edge. The converter moves its outputs a
    // quarter period after its own rising edge, well clear of both edges.
    localparam int PERIOD        = 80;
    localparam int EARLY_CHECK   = 10;
    localparam int DRIVE         = 20;
    localparam int RESET_MOVE    = 30;
    localparam int LATE_CHECK    = 60;

    localparam int RANDOM_CYCLES = 4000;
    localparam int SEED          = 5;
    localparam int REPORTED      = 10;

    localparam logic [3:0] K_RESET = 4'd15;

    //--------------------------------------------------------------------------
    // Register under test
    //--------------------------------------------------------------------------
    logic       clk = 1'b0;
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

    always #(PERIOD / 2) clk = ~clk;

    //--------------------------------------------------------------------------
    // Reference model
    //--------------------------------------------------------------------------
    logic [3:0] expected;

    // A conversion of 0 is kept as the smallest code the sink can end a ramp with
    function automatic logic [3:0] stored(input logic [3:0] conversion);
        return (conversion > 4'd1) ? conversion : 4'd1;
    endfunction

    //--------------------------------------------------------------------------
    // Counters
    //--------------------------------------------------------------------------
    int checks           = 0;
    int failures         = 0;
    int loads            = 0;
    int zero_loads       = 0;
    int blocked_by_busy  = 0;
    int idle_edges       = 0;
    int held_in_reset    = 0;
    int resets_in_ontime = 0;

    task automatic compare(input string where);
        checks++;
        if (k !== expected) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch at %0t ns (%s): k = %b, model %0d", $time, where, k, expected);
        end
    endtask

    // Directed answer, held against the register and the model alike
    task automatic require(input logic [3:0] value, input string label);
        checks++;
        if (k !== value || expected !== value) begin
            failures++;
            if (failures <= REPORTED)
                $display("%s at %0t ns: k = %b, model %0d, wanted %0d", label, $time, k, expected, value);
        end
    endtask

    //--------------------------------------------------------------------------
    // One clock period
    //--------------------------------------------------------------------------
    // Starts at a drive point and ends at the next one. The inputs set here
    // are taken at the coming rising edge, and k is checked before the edge
    // and after it.
    task automatic cycle(input logic next_busy, input logic next_valid, input logic [3:0] next_adc,
                         input logic next_rst_n = 1'b1);
        busy      = next_busy;
        adc_valid = next_valid;
        adc       = next_adc;

        #(RESET_MOVE - DRIVE);
        if (!next_rst_n && rst_n === 1'b1) begin
            expected = K_RESET;
            if (busy)
                resets_in_ontime++;
        end
        rst_n = next_rst_n;

        #(LATE_CHECK - RESET_MOVE);
        compare("before the edge");

        @(posedge clk);
        if (!rst_n) begin
            if (adc_valid && !busy)
                held_in_reset++;
        end else if (!adc_valid) begin
            idle_edges++;
        end else if (busy) begin
            blocked_by_busy++;
        end else begin
            expected = stored(adc);
            loads++;
            if (adc == 4'd0)
                zero_loads++;
        end

        #(EARLY_CHECK);
        compare("after the edge");
        #(DRIVE - EARLY_CHECK);
    endtask

    task automatic cycles(input int count, input logic next_busy, input logic next_valid,
                          input logic [3:0] next_adc, input logic next_rst_n = 1'b1);
        repeat (count)
            cycle(next_busy, next_valid, next_adc, next_rst_n);
    endtask

    int random_state = SEED;

    function automatic int draw(input int range);
        return $unsigned($random(random_state)) % range;
    endfunction

    //--------------------------------------------------------------------------
    // Directed cases
    //--------------------------------------------------------------------------
    task automatic directed;

        // reset from power-up, with conversions offered while it is held
        cycles(3, 1'b0, 1'b1, 4'd7, 1'b0);
        require(K_RESET, "load while reset is held");

        // on-time straight after reset
        cycles(4, 1'b1, 1'b0, 4'd7);
        require(K_RESET, "k moved during the first on-time");
        cycles(2, 1'b1, 1'b1, 4'd6);
        require(K_RESET, "load during the first on-time");
        cycles(2, 1'b0, 1'b0, 4'd6);
        require(K_RESET, "load without a valid conversion");
        cycle(1'b0, 1'b1, 4'd6);
        require(4'd6, "first valid conversion");

        // ADC code 0
        cycle(1'b0, 1'b1, 4'd0);
        require(4'd1, "code 0 from 6");
        cycle(1'b0, 1'b1, 4'd0);
        require(4'd1, "code 0 from 1");
        cycle(1'b0, 1'b1, 4'd15);
        require(4'd15, "code 15");
        cycle(1'b0, 1'b1, 4'd0);
        require(4'd1, "code 0 from 15");
        cycle(1'b0, 1'b1, 4'd1);
        require(4'd1, "code 1");

        // busy across several conversions
        cycle(1'b0, 1'b1, 4'd9);
        require(4'd9, "code 9");
        for (int n = 0; n < 12; n++)
            cycle(1'b1, n % 3 == 2, (n % 2) ? 4'd0 : 4'd14);
        require(4'd9, "load while busy");

        // no valid conversion
        for (int code = 0; code < 16; code++)
            cycle(1'b0, 1'b0, code[3:0]);
        require(4'd9, "load without adc_valid");

        // load asked for during an on-time, then taken after it
        cycles(3, 1'b1, 1'b1, 4'd4);
        require(4'd9, "load during an on-time");
        cycle(1'b0, 1'b0, 4'd4);
        require(4'd9, "load after busy fell, without adc_valid");
        cycle(1'b0, 1'b1, 4'd11);
        require(4'd11, "first valid conversion after busy fell");
        cycle(1'b1, 1'b1, 4'd3);
        require(4'd11, "load with busy and adc_valid high");
        cycle(1'b0, 1'b1, 4'd3);
        require(4'd3, "load on the edge after busy fell");

        // reset during an on-time
        cycle(1'b0, 1'b1, 4'd2);
        require(4'd2, "code 2");
        cycle(1'b1, 1'b0, 4'd2);
        cycle(1'b1, 1'b0, 4'd2, 1'b0);
        require(K_RESET, "reset during an on-time");
        cycles(3, 1'b1, 1'b1, 4'd8, 1'b0);
        cycles(2, 1'b0, 1'b1, 4'd8, 1'b0);
        require(K_RESET, "load while reset is held");
        cycles(3, 1'b1, 1'b0, 4'd8);
        require(K_RESET, "k moved during the on-time after reset");
        cycles(2, 1'b0, 1'b0, 4'd8);
        require(K_RESET, "load after reset without a valid conversion");
        cycle(1'b0, 1'b1, 4'd5);
        require(4'd5, "first valid conversion after reset");

    endtask

    //--------------------------------------------------------------------------
    // Random converter
    //--------------------------------------------------------------------------
    // On-times of 1 to 12 periods with 1 to 6 periods between them, a valid
    // conversion in one period of three whether busy or not, codes 0 and 15
    // given an extra draw in eight each, and a reset of 1 to 4 periods at
    // one period in 150.
    task automatic random_run;
        int         ontime_left = 0;
        int         gap_left    = 0;
        int         reset_left  = 0;
        logic       next_valid;
        logic [3:0] next_adc;
        int         pick;

        repeat (RANDOM_CYCLES) begin
            if (ontime_left > 0) begin
                ontime_left--;
                if (ontime_left == 0)
                    gap_left = draw(6);
            end else if (gap_left > 0) begin
                gap_left--;
            end else begin
                ontime_left = 1 + draw(12);
            end

            if (reset_left > 0)
                reset_left--;
            else if (draw(150) == 0)
                reset_left = 1 + draw(4);

            pick = draw(8);
            if (pick == 0)
                next_adc = 4'd0;
            else if (pick == 1)
                next_adc = 4'd15;
            else
                next_adc = draw(16);
            next_valid = draw(3) == 0;

            cycle(ontime_left > 0, next_valid, next_adc, reset_left == 0);
        end
    endtask

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------
    initial begin
        busy      = 1'b0;
        adc_valid = 1'b0;
        adc       = 4'd0;
        expected  = K_RESET;

        // Nonblocking, so that the register's process already waits for the
        // falling edge that starts its reset.
        rst_n <= 1'b0;

        @(posedge clk);
        #(EARLY_CHECK);
        require(K_RESET, "reset from power-up");
        #(DRIVE - EARLY_CHECK);

        directed;
        random_run;

        // coverage of the random run and the directed cases
        if (loads == 0 || zero_loads == 0 || blocked_by_busy == 0 || idle_edges == 0 ||
            held_in_reset == 0 || resets_in_ontime < 2) begin
            failures++;
            $display("coverage hole");
        end

        $display("loads %0d", loads);
        $display("zero_loads %0d", zero_loads);
        $display("blocked_by_busy %0d", blocked_by_busy);
        $display("idle_edges %0d", idle_edges);
        $display("held_in_reset %0d", held_in_reset);
        $display("resets_in_ontime %0d", resets_in_ontime);
        $display("checks %0d", checks);
        $display("failures %0d", failures);
        $finish;
    end

endmodule
