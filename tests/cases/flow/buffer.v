//------------------------------------------------------------------------------
// buffer.v
// One buffer between two ports
//------------------------------------------------------------------------------

module buffer (input a, output y);
    sky130_fd_sc_hd__buf_1 stage (.A(a), .X(y));
endmodule
