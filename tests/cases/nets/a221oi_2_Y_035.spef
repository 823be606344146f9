// Written by abceff nets -seed 1
// Case net a221oi_2_Y_035: a221oi_2 Y driving a chain of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_035"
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

*D_NET a221oi_2_Y_035 9.75231799
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_035:1 0.304759937
2 a221oi_2_Y_035:2 0.609519874
3 a221oi_2_Y_035:3 0.609519874
4 a221oi_2_Y_035:4 0.609519874
5 a221oi_2_Y_035:5 0.609519874
6 a221oi_2_Y_035:6 0.609519874
7 a221oi_2_Y_035:7 0.609519874
8 a221oi_2_Y_035:8 0.609519874
9 a221oi_2_Y_035:9 0.609519874
10 a221oi_2_Y_035:10 0.609519874
11 a221oi_2_Y_035:11 0.609519874
12 a221oi_2_Y_035:12 0.609519874
13 a221oi_2_Y_035:13 0.609519874
14 a221oi_2_Y_035:14 0.609519874
15 a221oi_2_Y_035:15 0.609519874
16 a221oi_2_Y_035:16 0.609519874
17 a221oi_2_Y_035:17 0.304759937
*RES
1 u0:Y a221oi_2_Y_035:1 0
2 a221oi_2_Y_035:1 a221oi_2_Y_035:2 523.407389
3 a221oi_2_Y_035:2 u1:B 0
4 a221oi_2_Y_035:2 a221oi_2_Y_035:3 523.407389
5 a221oi_2_Y_035:3 u2:A 0
6 a221oi_2_Y_035:3 a221oi_2_Y_035:4 523.407389
7 a221oi_2_Y_035:4 u3:A 0
8 a221oi_2_Y_035:4 a221oi_2_Y_035:5 523.407389
9 a221oi_2_Y_035:5 u4:B 0
10 a221oi_2_Y_035:5 a221oi_2_Y_035:6 523.407389
11 a221oi_2_Y_035:6 u5:A 0
12 a221oi_2_Y_035:6 a221oi_2_Y_035:7 523.407389
13 a221oi_2_Y_035:7 u6:A 0
14 a221oi_2_Y_035:7 a221oi_2_Y_035:8 523.407389
15 a221oi_2_Y_035:8 u7:A 0
16 a221oi_2_Y_035:8 a221oi_2_Y_035:9 523.407389
17 a221oi_2_Y_035:9 u8:B 0
18 a221oi_2_Y_035:9 a221oi_2_Y_035:10 523.407389
19 a221oi_2_Y_035:10 u9:A 0
20 a221oi_2_Y_035:10 a221oi_2_Y_035:11 523.407389
21 a221oi_2_Y_035:11 u10:B 0
22 a221oi_2_Y_035:11 a221oi_2_Y_035:12 523.407389
23 a221oi_2_Y_035:12 u11:A 0
24 a221oi_2_Y_035:12 a221oi_2_Y_035:13 523.407389
25 a221oi_2_Y_035:13 u12:B 0
26 a221oi_2_Y_035:13 a221oi_2_Y_035:14 523.407389
27 a221oi_2_Y_035:14 u13:B 0
28 a221oi_2_Y_035:14 a221oi_2_Y_035:15 523.407389
29 a221oi_2_Y_035:15 u14:A 0
30 a221oi_2_Y_035:15 a221oi_2_Y_035:16 523.407389
31 a221oi_2_Y_035:16 u15:A 0
32 a221oi_2_Y_035:16 a221oi_2_Y_035:17 523.407389
33 a221oi_2_Y_035:17 u16:B 0
*END
