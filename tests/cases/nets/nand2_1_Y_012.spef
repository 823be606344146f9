// Written by abceff nets -seed 1
// Case net nand2_1_Y_012: nand2_1 Y driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_012"
*DATE ""
*VENDOR "abceff"
*PROGRAM "abceff"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET nand2_1_Y_012 12.7887137
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_012:1 0.426290457
2 nand2_1_Y_012:2 0.852580913
3 nand2_1_Y_012:3 0.852580913
4 nand2_1_Y_012:4 0.852580913
5 nand2_1_Y_012:5 0.852580913
6 nand2_1_Y_012:6 0.852580913
7 nand2_1_Y_012:7 0.852580913
8 nand2_1_Y_012:8 0.852580913
9 nand2_1_Y_012:9 0.852580913
10 nand2_1_Y_012:10 0.852580913
11 nand2_1_Y_012:11 0.852580913
12 nand2_1_Y_012:12 0.852580913
13 nand2_1_Y_012:13 0.852580913
14 nand2_1_Y_012:14 0.852580913
15 nand2_1_Y_012:15 0.852580913
16 nand2_1_Y_012:16 0.426290457
*RES
1 u0:Y nand2_1_Y_012:1 0
2 nand2_1_Y_012:1 nand2_1_Y_012:2 732.128956
3 nand2_1_Y_012:2 nand2_1_Y_012:3 732.128956
4 nand2_1_Y_012:3 nand2_1_Y_012:4 732.128956
5 nand2_1_Y_012:4 nand2_1_Y_012:5 732.128956
6 nand2_1_Y_012:5 nand2_1_Y_012:6 732.128956
7 nand2_1_Y_012:6 nand2_1_Y_012:7 732.128956
8 nand2_1_Y_012:7 nand2_1_Y_012:8 732.128956
9 nand2_1_Y_012:8 nand2_1_Y_012:9 732.128956
10 nand2_1_Y_012:9 nand2_1_Y_012:10 732.128956
11 nand2_1_Y_012:10 nand2_1_Y_012:11 732.128956
12 nand2_1_Y_012:11 nand2_1_Y_012:12 732.128956
13 nand2_1_Y_012:12 nand2_1_Y_012:13 732.128956
14 nand2_1_Y_012:13 nand2_1_Y_012:14 732.128956
15 nand2_1_Y_012:14 nand2_1_Y_012:15 732.128956
16 nand2_1_Y_012:15 nand2_1_Y_012:16 732.128956
17 nand2_1_Y_012:16 u1:A 0
*END
