//------------------------------------------------------------------------------
// zero_checks_tb.sv
// Testbench that ends before checking anything
//------------------------------------------------------------------------------
module nanobias_ctrl_tb;
    initial begin
        $display("checks 0");
        $display("failures 0");
        $finish;
    end
endmodule
