kind = "cells"
kit = "ihp-sg13g2"
name = "variants"

[library]
cells = ["C4TEST", "CGAP120", "C3TEST", "CPLUS", "CMINUS", "CGATED", "CNOKEEP", "CDRIVE2", "CDRIVE4", "INVD4", "BUFD2", "NAND3TEST", "MGAP120"]
layout = "build/variants/gds/{cell}.gds"
schematic = "build/variants/cdl/{cell}.cdl"
lef = ["build/variants/lef/{cell}.lef", "build/variants/lef/SicleSite.lef"]
