// block_stage.v with both BUF_2 outputs wired as Y, a pin that the cell lacks.
module block_stage (a0, a1, b0, b1, ki, rst, z0, z1, ko);
  input a0, a1, b0, b1, ki, rst;
  output z0, z1, ko;
  wire a0_held, a1_held, b0_held, b1_held, y0, y1, z0_held, z1_held, done, request;

  yolt_th22n_1 take_a0 (.A(a0), .B(request), .RST(rst), .Y(a0_held));
  yolt_th22n_1 take_a1 (.A(a1), .B(request), .RST(rst), .Y(a1_held));
  yolt_th22n_1 take_b0 (.A(b0), .B(request), .RST(rst), .Y(b0_held));
  yolt_th22n_1 take_b1 (.A(b1), .B(request), .RST(rst), .Y(b1_held));
  yolt_th12_1 either (.A(a0_held), .B(b0_held), .Y(y0));
  yolt_th22_1 both (.A(a1_held), .B(b1_held), .Y(y1));
  yolt_th22_1 give_z0 (.A(y0), .B(ki), .Y(z0_held));
  yolt_th22_1 give_z1 (.A(y1), .B(ki), .Y(z1_held));
  yolt_th12_1 complete (.A(z0_held), .B(z1_held), .Y(done));
  yolt_inv_1 ask (.A(done), .Y(request));
  yolt_buf_2 drive_z0 (.A(z0_held), .Y(z0));
  yolt_buf_2 drive_z1 (.A(z1_held), .Y(z1));
  yolt_inv_4 drive_ko (.A(done), .Y(ko));
endmodule
