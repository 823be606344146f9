// Written by abceff nets -seed 1
// Case net xnor2_1_Y_011: xnor2_1 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_011"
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

*D_NET xnor2_1_Y_011 16.5298912
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_011:1 0.413247279
2 xnor2_1_Y_011:2 0.826494559
3 xnor2_1_Y_011:3 0.826494559
4 xnor2_1_Y_011:4 0.826494559
5 xnor2_1_Y_011:5 0.826494559
6 xnor2_1_Y_011:6 0.826494559
7 xnor2_1_Y_011:7 0.826494559
8 xnor2_1_Y_011:8 0.826494559
9 xnor2_1_Y_011:9 0.826494559
10 xnor2_1_Y_011:10 0.826494559
11 xnor2_1_Y_011:11 0.826494559
12 xnor2_1_Y_011:12 0.826494559
13 xnor2_1_Y_011:13 0.826494559
14 xnor2_1_Y_011:14 0.826494559
15 xnor2_1_Y_011:15 0.826494559
16 xnor2_1_Y_011:16 0.826494559
17 xnor2_1_Y_011:17 0.826494559
18 xnor2_1_Y_011:18 0.826494559
19 xnor2_1_Y_011:19 0.826494559
20 xnor2_1_Y_011:20 0.826494559
21 xnor2_1_Y_011:21 0.413247279
*RES
1 u0:Y xnor2_1_Y_011:1 0
2 xnor2_1_Y_011:1 xnor2_1_Y_011:2 709.728061
3 xnor2_1_Y_011:2 xnor2_1_Y_011:3 709.728061
4 xnor2_1_Y_011:3 xnor2_1_Y_011:4 709.728061
5 xnor2_1_Y_011:4 xnor2_1_Y_011:5 709.728061
6 xnor2_1_Y_011:5 xnor2_1_Y_011:6 709.728061
7 xnor2_1_Y_011:6 xnor2_1_Y_011:7 709.728061
8 xnor2_1_Y_011:7 xnor2_1_Y_011:8 709.728061
9 xnor2_1_Y_011:8 xnor2_1_Y_011:9 709.728061
10 xnor2_1_Y_011:9 xnor2_1_Y_011:10 709.728061
11 xnor2_1_Y_011:10 xnor2_1_Y_011:11 709.728061
12 xnor2_1_Y_011:11 u1:B 0
13 xnor2_1_Y_011:11 xnor2_1_Y_011:12 709.728061
14 xnor2_1_Y_011:12 xnor2_1_Y_011:13 709.728061
15 xnor2_1_Y_011:13 xnor2_1_Y_011:14 709.728061
16 xnor2_1_Y_011:14 xnor2_1_Y_011:15 709.728061
17 xnor2_1_Y_011:15 xnor2_1_Y_011:16 709.728061
18 xnor2_1_Y_011:16 xnor2_1_Y_011:17 709.728061
19 xnor2_1_Y_011:17 xnor2_1_Y_011:18 709.728061
20 xnor2_1_Y_011:18 xnor2_1_Y_011:19 709.728061
21 xnor2_1_Y_011:19 xnor2_1_Y_011:20 709.728061
22 xnor2_1_Y_011:20 xnor2_1_Y_011:21 709.728061
23 xnor2_1_Y_011:21 u2:A 0
*END
