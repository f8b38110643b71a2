// -----------------------------------------------------------------------------
// power_inverter.v : one kit inverter for the power reader tests
// -----------------------------------------------------------------------------

module power_inverter (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 inverter (.A(a), .Y(y));
endmodule
