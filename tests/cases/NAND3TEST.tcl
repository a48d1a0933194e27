cell NAND3TEST nand inputs 3
