[library]
cells = ["sg13g2_inv_1", "sg13g2_nand3_1"]
