// Written by abceff nets -seed 1
// Case net xnor2_1_Y_012: xnor2_1 Y driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_012"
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

*D_NET xnor2_1_Y_012 14.777926
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_012:1 0.434644884
2 xnor2_1_Y_012:2 0.869289767
3 xnor2_1_Y_012:3 0.869289767
4 xnor2_1_Y_012:4 0.869289767
5 xnor2_1_Y_012:5 0.869289767
6 xnor2_1_Y_012:6 0.869289767
7 xnor2_1_Y_012:7 0.869289767
8 xnor2_1_Y_012:8 0.869289767
9 xnor2_1_Y_012:9 0.869289767
10 xnor2_1_Y_012:10 0.869289767
11 xnor2_1_Y_012:11 0.869289767
12 xnor2_1_Y_012:12 0.869289767
13 xnor2_1_Y_012:13 0.869289767
14 xnor2_1_Y_012:14 0.869289767
15 xnor2_1_Y_012:15 0.869289767
16 xnor2_1_Y_012:16 0.869289767
17 xnor2_1_Y_012:17 0.869289767
18 xnor2_1_Y_012:18 0.434644884
*RES
1 u0:Y xnor2_1_Y_012:1 0
2 xnor2_1_Y_012:1 xnor2_1_Y_012:2 746.477196
3 xnor2_1_Y_012:2 xnor2_1_Y_012:3 746.477196
4 xnor2_1_Y_012:3 xnor2_1_Y_012:4 746.477196
5 xnor2_1_Y_012:4 xnor2_1_Y_012:5 746.477196
6 xnor2_1_Y_012:5 xnor2_1_Y_012:6 746.477196
7 xnor2_1_Y_012:6 xnor2_1_Y_012:7 746.477196
8 xnor2_1_Y_012:7 xnor2_1_Y_012:8 746.477196
9 xnor2_1_Y_012:8 xnor2_1_Y_012:9 746.477196
10 xnor2_1_Y_012:9 xnor2_1_Y_012:10 746.477196
11 xnor2_1_Y_012:10 xnor2_1_Y_012:11 746.477196
12 xnor2_1_Y_012:11 xnor2_1_Y_012:12 746.477196
13 xnor2_1_Y_012:12 xnor2_1_Y_012:13 746.477196
14 xnor2_1_Y_012:13 xnor2_1_Y_012:14 746.477196
15 xnor2_1_Y_012:14 xnor2_1_Y_012:15 746.477196
16 xnor2_1_Y_012:15 xnor2_1_Y_012:16 746.477196
17 xnor2_1_Y_012:16 xnor2_1_Y_012:17 746.477196
18 xnor2_1_Y_012:17 xnor2_1_Y_012:18 746.477196
19 xnor2_1_Y_012:18 u1:A 0
*END
