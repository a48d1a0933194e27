verilog blocks/ring5_kit.v
top ring5_kit
site CoreSite
library kit
tap {}
fill {sg13g2_fill_2 sg13g2_fill_1}
die {0 0 26.88 22.68}
core {1.92 3.78 24.96 18.90}
strap_pitch 3.84
strap_offset 0.96
