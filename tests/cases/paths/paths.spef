// net n1 of paths.v as a pi and Elmore, matching paths_pi.tcl
*SPEF "IEEE 1481-1998"
*DESIGN "paths"
*DATE ""
*VENDOR "avtrunc tests"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*R_NET n1 0.01
*DRIVER drv:Y
*CELL sg13g2_inv_1
*C2_R1_C1 0.004 0.25 0.006
*LOADS
*RC ld1:A 0.002
*END
