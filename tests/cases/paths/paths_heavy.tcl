# net n1 of paths.v with 3 pF at the far end, twice the 1.5 pF limit of sg13g2_inv_1
sta::set_pi_model drv/Y 0.004 0.25 3.0
sta::set_elmore drv/Y ld1/A 0.75
