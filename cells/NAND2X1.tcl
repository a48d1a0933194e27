cell NAND2X1 nand inputs 2
