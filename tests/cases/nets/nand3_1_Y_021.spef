// Written by abceff nets -seed 1
// Case net nand3_1_Y_021: nand3_1 Y driving a chain of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_021"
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

*D_NET nand3_1_Y_021 10.3745711
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_021:1 0.432273796
2 nand3_1_Y_021:2 0.864547592
3 nand3_1_Y_021:3 0.864547592
4 nand3_1_Y_021:4 0.864547592
5 nand3_1_Y_021:5 0.864547592
6 nand3_1_Y_021:6 0.864547592
7 nand3_1_Y_021:7 0.864547592
8 nand3_1_Y_021:8 0.864547592
9 nand3_1_Y_021:9 0.864547592
10 nand3_1_Y_021:10 0.864547592
11 nand3_1_Y_021:11 0.864547592
12 nand3_1_Y_021:12 0.864547592
13 nand3_1_Y_021:13 0.432273796
*RES
1 u0:Y nand3_1_Y_021:1 0
2 nand3_1_Y_021:1 nand3_1_Y_021:2 742.404992
3 nand3_1_Y_021:2 nand3_1_Y_021:3 742.404992
4 nand3_1_Y_021:3 nand3_1_Y_021:4 742.404992
5 nand3_1_Y_021:4 u1:A 0
6 nand3_1_Y_021:4 nand3_1_Y_021:5 742.404992
7 nand3_1_Y_021:5 nand3_1_Y_021:6 742.404992
8 nand3_1_Y_021:6 nand3_1_Y_021:7 742.404992
9 nand3_1_Y_021:7 u2:B 0
10 nand3_1_Y_021:7 nand3_1_Y_021:8 742.404992
11 nand3_1_Y_021:8 nand3_1_Y_021:9 742.404992
12 nand3_1_Y_021:9 nand3_1_Y_021:10 742.404992
13 nand3_1_Y_021:10 u3:A 0
14 nand3_1_Y_021:10 nand3_1_Y_021:11 742.404992
15 nand3_1_Y_021:11 nand3_1_Y_021:12 742.404992
16 nand3_1_Y_021:12 nand3_1_Y_021:13 742.404992
17 nand3_1_Y_021:13 u4:B 0
*END
