// Written by abceff nets -seed 1
// Case net nand3_1_Y_020: nand3_1 Y driving a chain of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_020"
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

*D_NET nand3_1_Y_020 7.95408064
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__nand3_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_020:1 0.24856502
2 nand3_1_Y_020:2 0.49713004
3 nand3_1_Y_020:3 0.49713004
4 nand3_1_Y_020:4 0.49713004
5 nand3_1_Y_020:5 0.49713004
6 nand3_1_Y_020:6 0.49713004
7 nand3_1_Y_020:7 0.49713004
8 nand3_1_Y_020:8 0.49713004
9 nand3_1_Y_020:9 0.49713004
10 nand3_1_Y_020:10 0.49713004
11 nand3_1_Y_020:11 0.49713004
12 nand3_1_Y_020:12 0.49713004
13 nand3_1_Y_020:13 0.49713004
14 nand3_1_Y_020:14 0.49713004
15 nand3_1_Y_020:15 0.49713004
16 nand3_1_Y_020:16 0.49713004
17 nand3_1_Y_020:17 0.24856502
*RES
1 u0:Y nand3_1_Y_020:1 0
2 nand3_1_Y_020:1 nand3_1_Y_020:2 426.895901
3 nand3_1_Y_020:2 u1:A 0
4 nand3_1_Y_020:2 nand3_1_Y_020:3 426.895901
5 nand3_1_Y_020:3 u2:B 0
6 nand3_1_Y_020:3 nand3_1_Y_020:4 426.895901
7 nand3_1_Y_020:4 u3:B 0
8 nand3_1_Y_020:4 nand3_1_Y_020:5 426.895901
9 nand3_1_Y_020:5 u4:A 0
10 nand3_1_Y_020:5 nand3_1_Y_020:6 426.895901
11 nand3_1_Y_020:6 u5:A 0
12 nand3_1_Y_020:6 nand3_1_Y_020:7 426.895901
13 nand3_1_Y_020:7 u6:A 0
14 nand3_1_Y_020:7 nand3_1_Y_020:8 426.895901
15 nand3_1_Y_020:8 u7:A 0
16 nand3_1_Y_020:8 nand3_1_Y_020:9 426.895901
17 nand3_1_Y_020:9 u8:B 0
18 nand3_1_Y_020:9 nand3_1_Y_020:10 426.895901
19 nand3_1_Y_020:10 u9:A 0
20 nand3_1_Y_020:10 nand3_1_Y_020:11 426.895901
21 nand3_1_Y_020:11 u10:B 0
22 nand3_1_Y_020:11 nand3_1_Y_020:12 426.895901
23 nand3_1_Y_020:12 u11:B 0
24 nand3_1_Y_020:12 nand3_1_Y_020:13 426.895901
25 nand3_1_Y_020:13 u12:A 0
26 nand3_1_Y_020:13 nand3_1_Y_020:14 426.895901
27 nand3_1_Y_020:14 u13:A 0
28 nand3_1_Y_020:14 nand3_1_Y_020:15 426.895901
29 nand3_1_Y_020:15 u14:A 0
30 nand3_1_Y_020:15 nand3_1_Y_020:16 426.895901
31 nand3_1_Y_020:16 u15:B 0
32 nand3_1_Y_020:16 nand3_1_Y_020:17 426.895901
33 nand3_1_Y_020:17 u16:A 0
*END
