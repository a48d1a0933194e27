* two subcircuits, one with its ports on a continuation line
.SUBCKT inv A Y VDD VSS
XM1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XM2 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS inv
.subckt BUF A
+ Y VDD VSS
* a comment inside
x1 A mid VDD VSS inv
x2 mid Y VDD VSS inv
.ends
