* INVX1 with its ports in another order than the project's, so that pins are mapped by name
.subckt INVX1 Y A VDD VSS
X0 VSS A Y VSS sg13_lv_nmos w=0.8u l=0.13u
X1 VDD A Y VDD sg13_lv_pmos w=1.2u l=0.13u
.ends INVX1
