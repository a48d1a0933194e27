verilog tests/cases/block_float.v
top block_float
site SicleSite
die {0 0 19.20 15.12}
core {1.92 5.04 17.28 10.08}
