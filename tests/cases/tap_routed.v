// A routed row as write_verilog gives it, with the taps and a filler that the flow adds around a cell.
module tap_routed (a, y);
  input a;
  output y;

  yolt_inv_1 invert (.A(a),
    .Y(y));
  yolt_tap_1 tap_0 ();
  yolt_tap_1 tap_1 ();
  yolt_fill_2 FILLER_0_3 ();
endmodule
