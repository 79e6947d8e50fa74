//------------------------------------------------------------------------------
// nanobias_ctrl.sv
// On-time code register of the nanobias macro
//------------------------------------------------------------------------------

module nanobias_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       busy,
    input  logic       adc_valid,
    input  logic [3:0] adc,
    output logic [3:0] k
);

    // Reset to the shortest on-time. A reset in the middle of a ramp can then
    // only raise the sink current and end that on-time early.
    localparam logic [3:0] K_RESET = 4'd15;

    logic       load;
    logic [3:0] code;

    // never k = 0, because a ramp with no sink current would never end
    assign code = (adc == 4'd0) ? 4'd1 : adc;

    // the sink current must not change during a ramp
    assign load = adc_valid && !busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            k <= K_RESET;
        else if (load)
            k <= code;
    end

endmodule
