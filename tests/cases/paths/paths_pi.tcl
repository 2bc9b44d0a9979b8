# net n1 of paths.v as in paths.spef (pF, kOhm, ns)
sta::set_pi_model drv/Y 0.004 0.25 0.006
sta::set_elmore drv/Y ld1/A 0.002
