// the two_nets case in FF, OHM and HENRY units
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
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 in
*2 out
*3 u1
*4 u2
*5 n1

*PORTS
*1 I
*2 O *C 0.0 10.5

*D_NET *1 5.5
*CONN
*P *1 I
*I *3:A I *L 3 *D sg13g2_inv_1
*CAP
1 *1:1 1.5
2 *1:1 *5:2 4  // coupling to n1, this net first
*RES
1 *1 *1:1 20
2 *1:1 *3:A 30
*END

*D_NET *5 36
*CONN
*I *3:Y O *C 1.0 2.0 *D sg13g2_inv_1
*I *4:A I *L 3.25
*I buf\[0\]:A I
*CAP
1 *5:1 10
2 *5:2 20
3 *3:Y 2
4 *1:1 *5:2 4 // coupling to net in, other net first
*RES
1 *3:Y *5:1 100
2 *5:1 *5:3 250
3 *5:2 *4:A 50
4 *5:2 buf\[0\]:A 75
*INDUC
1 *5:3 *5:2 1.5e-9
*END
