* written from the topology's description of C2X1 by reading each device in it (cells/C2X1.tcl, build_celement in generator/topology.tcl), not by the CDL writer
* C2X1: celement, inputs A and B both on both stacks, keeper on, not gated, drive 1
* sizes from generator/template.tcl: stack_n(2) 1 um, stack_p(2) 1.5 um, keeper 0.15 um, inverter 0.8 and 1.2 um, length 0.13 um
* ports: inputs, then Y, then the supplies; n bulks on VSS, p bulks on VDD
.SUBCKT C2X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* pull-down stack VSS - A - SN1 - B - X, pull-up stack VDD - A - SP1 - B - X; core node X
MNA SN1 A VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MNB X B SN1 VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MPA SP1 A VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=1
MPB X B SP1 VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=1
* keeper gated by Y: keeper_n(2) = 3 nMOS X - KN1 - KN2 - VSS, keeper_p(2) = 2 pMOS X - KP1 - VDD
MKN1 X Y KN1 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MKN2 KN1 Y KN2 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MKN3 KN2 Y VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MKP1 X Y KP1 VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MKP2 KP1 Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
* output inverter X to Y, one finger
MNI Y X VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MPI Y X VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
.ENDS C2X1
