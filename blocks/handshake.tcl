verilog blocks/handshake.v
top handshake
site SicleSite
die {0 0 23.04 40.32}
core {1.92 5.04 21.12 35.28}
