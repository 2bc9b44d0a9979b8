// the nets of flops.v, written by hand for the reduce and OpenSTA tests
*SPEF "IEEE 1481-1998"
*DESIGN "flops"
*DATE "unknown"
*VENDOR "avtrunc tests"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 clk
*2 rst_n
*3 d[0]
*4 d[1]
*5 out
*6 y
*7 u\.count\[3\]\$_DFFE_PP_
*8 count\[3\]
*9 blk\/u2
*10 u3
*11 n3
*12 p\{q

*PORTS
*1 I
*2 I
*3 I
*4 I
*5 O
*6 O

*D_NET *1 0.003
*CONN
*P *1 I
*I *7:CLK I *D sg13g2_dfrbp_1
*CAP
1 *1:1 0.002
2 *7:CLK 0.001
*RES
1 *1 *1:1 15.0
2 *1:1 *7:CLK 22.5
*END

*D_NET *4 0.0015
*CONN
*P *4 I
*I *10:A I *D sg13g2_nand2_1
*CAP
1 *4:1 0.0015
*RES
1 *4 *4:1 10
2 *4:1 *10:A 12
*END

*D_NET *8 0.014
*CONN
*I *7:Q O *D sg13g2_dfrbp_1
*I *9:A I *D sg13g2_inv_1
*I *10:B I *D sg13g2_nand2_1
*CAP
1 *8:1 0.004
2 *8:2 0.006
3 *8:3 0.003
4 *8:2 *5:1 0.001
*RES
1 *7:Q *8:1 40
2 *8:1 *8:2 120
3 *8:2 *9:A 30
4 *8:2 *8:3 90
5 *8:3 *10:B 25
*END

*D_NET *5 0.006
*CONN
*I *9:Y O *D sg13g2_inv_1
*P *5 O
*CAP
1 *5:1 0.005
2 *8:2 *5:1 0.001
*RES
1 *9:Y *5:1 60
2 *5:1 *5 45
*END

*D_NET *11 0.002
*CONN
*I *10:Y O *D sg13g2_nand2_1
*I *12:A I *D sg13g2_inv_1
*CAP
1 *11:1 0.002
*RES
1 *10:Y *11:1 20
2 *11:1 *12:A 20
*END

*D_NET *6 0.003
*CONN
*I *12:Y O *D sg13g2_inv_1
*P *6 O
*CAP
1 *6:1 0.003
*RES
1 *12:Y *6:1 35
2 *6:1 *6 35
*END
