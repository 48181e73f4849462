// ----------------------------------------------------------------------------
// interpolation.v : one probe_inv between two ports
// ----------------------------------------------------------------------------
module interpolation (A, Y);
  input  A;
  output Y;

  probe_inv u1 (.A(A), .Y(Y));
endmodule
