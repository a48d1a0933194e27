verilog blocks/ring5.v
top ring5
site SicleSite
die {0 0 19.20 28.56}
core {1.92 5.04 17.28 25.20}
