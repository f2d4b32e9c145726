+timescale+1ns/1ps
verilog/yolt_buf_2.v
verilog/yolt_inv_1.v
verilog/yolt_inv_4.v
verilog/yolt_th12_1.v
verilog/yolt_th22_1.v
verilog/yolt_th22d_1.v
verilog/yolt_th22n_1.v
verilog/yolt_th23_1.v
verilog/yolt_th33_1.v
verilog/yolt_th34w2_1.v
verilog/yolt_tie_1.v
macro/yolt_macro.v
