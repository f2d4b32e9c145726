+timescale+1ns/1ps
tests/icarus/adder.v
verilog/yolt_inv_1.v
verilog/yolt_th22_1.v
verilog/yolt_th22n_1.v
verilog/yolt_th23_1.v
verilog/yolt_th34w2_1.v
macro/yolt_central.v
