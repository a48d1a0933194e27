verilog tests/cases/block_pipe.v
top block_pipe
site SicleSite
utilisation 0.55
