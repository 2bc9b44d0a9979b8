// two nets behind sg13g2_inv_1, written by hand for the reader tests
*SPEF "IEEE 1481-1998"
*DESIGN "two_nets"
*DATE "unknown"
*VENDOR "avtrunc tests"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "EXTERNAL_LOADS" "EXTERNAL_SLEWS"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 NH

*NAME_MAP
*1 in
*2 out
*3 u1
*4 u2
*5 n1

*PORTS
*1 I
*2 O *C 0.0 10.5

*D_NET *1 0.0055
*CONN
*P *1 I
*I *3:A I *L 0.003 *D sg13g2_inv_1
*CAP
1 *1:1 0.0015
2 *1:1 *5:2 0.004  // coupling to n1, this net first
*RES
1 *1 *1:1 0.02
2 *1:1 *3:A 0.03
*END

*D_NET *5 0.036
*CONN
*I *3:Y O *C 1.0 2.0 *D sg13g2_inv_1
*I *4:A I *L 0.00325
*I buf\[0\]:A I
*CAP
1 *5:1 0.010
2 *5:2 0.020
3 *3:Y 0.002
4 *1:1 *5:2 0.004 // coupling to net in, other net first
*RES
1 *3:Y *5:1 0.1
2 *5:1 *5:3 0.25
3 *5:2 *4:A 0.05
4 *5:2 buf\[0\]:A 0.075
*INDUC
1 *5:3 *5:2 1.5
*END
