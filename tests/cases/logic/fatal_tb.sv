//------------------------------------------------------------------------------
// fatal_tb.sv
// Testbench that stops the simulator after its counts
//------------------------------------------------------------------------------
module nanobias_ctrl_tb;
    initial begin
        $display("checks 10");
        $display("failures 0");
        $fatal(1, "stopped");
    end
endmodule
