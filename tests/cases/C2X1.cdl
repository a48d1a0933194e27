* written from the circuit for the CDL writer's test: stacks, keeper halves, output inverter
.SUBCKT C2X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA SN1 A VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MNB X B SN1 VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MPA SP1 A VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=1
MPB X B SP1 VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=1
MKN1 X Y KN1 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MKN2 KN1 Y KN2 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MKN3 KN2 Y VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MKP1 X Y KP1 VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MKP2 KP1 Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MNI Y X VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MPI Y X VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
.ENDS C2X1
