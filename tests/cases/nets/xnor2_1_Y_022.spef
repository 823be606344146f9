// Written by abceff nets -seed 1
// Case net xnor2_1_Y_022: xnor2_1 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_022"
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

*D_NET xnor2_1_Y_022 20.4151787
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_022:1 0.425316222
2 xnor2_1_Y_022:2 0.850632445
3 xnor2_1_Y_022:3 0.850632445
4 xnor2_1_Y_022:4 0.850632445
5 xnor2_1_Y_022:5 1.27594867
6 xnor2_1_Y_022:6 0.850632445
7 xnor2_1_Y_022:7 1.27594867
8 xnor2_1_Y_022:8 0.850632445
9 xnor2_1_Y_022:9 1.27594867
10 xnor2_1_Y_022:10 0.425316222
11 xnor2_1_Y_022:11 0.425316222
12 xnor2_1_Y_022:12 0.850632445
13 xnor2_1_Y_022:13 1.27594867
14 xnor2_1_Y_022:14 0.425316222
15 xnor2_1_Y_022:15 0.425316222
16 xnor2_1_Y_022:16 0.850632445
17 xnor2_1_Y_022:17 1.27594867
18 xnor2_1_Y_022:18 0.850632445
19 xnor2_1_Y_022:19 1.27594867
20 xnor2_1_Y_022:20 0.425316222
21 xnor2_1_Y_022:21 0.425316222
22 xnor2_1_Y_022:22 0.850632445
23 xnor2_1_Y_022:23 1.27594867
24 xnor2_1_Y_022:24 0.425316222
25 xnor2_1_Y_022:25 0.425316222
*RES
1 u0:Y xnor2_1_Y_022:1 0
2 xnor2_1_Y_022:1 xnor2_1_Y_022:2 730.455765
3 xnor2_1_Y_022:2 xnor2_1_Y_022:3 730.455765
4 xnor2_1_Y_022:3 xnor2_1_Y_022:4 730.455765
5 xnor2_1_Y_022:4 xnor2_1_Y_022:5 730.455765
6 xnor2_1_Y_022:5 xnor2_1_Y_022:6 730.455765
7 xnor2_1_Y_022:6 xnor2_1_Y_022:7 730.455765
8 xnor2_1_Y_022:7 xnor2_1_Y_022:8 730.455765
9 xnor2_1_Y_022:8 xnor2_1_Y_022:9 730.455765
10 xnor2_1_Y_022:9 xnor2_1_Y_022:10 730.455765
11 xnor2_1_Y_022:10 u1:A 0
12 xnor2_1_Y_022:9 xnor2_1_Y_022:11 730.455765
13 xnor2_1_Y_022:11 u2:A 0
14 xnor2_1_Y_022:7 xnor2_1_Y_022:12 730.455765
15 xnor2_1_Y_022:12 xnor2_1_Y_022:13 730.455765
16 xnor2_1_Y_022:13 xnor2_1_Y_022:14 730.455765
17 xnor2_1_Y_022:14 u3:B 0
18 xnor2_1_Y_022:13 xnor2_1_Y_022:15 730.455765
19 xnor2_1_Y_022:15 u4:B 0
20 xnor2_1_Y_022:5 xnor2_1_Y_022:16 730.455765
21 xnor2_1_Y_022:16 xnor2_1_Y_022:17 730.455765
22 xnor2_1_Y_022:17 xnor2_1_Y_022:18 730.455765
23 xnor2_1_Y_022:18 xnor2_1_Y_022:19 730.455765
24 xnor2_1_Y_022:19 xnor2_1_Y_022:20 730.455765
25 xnor2_1_Y_022:20 u5:B 0
26 xnor2_1_Y_022:19 xnor2_1_Y_022:21 730.455765
27 xnor2_1_Y_022:21 u6:B 0
28 xnor2_1_Y_022:17 xnor2_1_Y_022:22 730.455765
29 xnor2_1_Y_022:22 xnor2_1_Y_022:23 730.455765
30 xnor2_1_Y_022:23 xnor2_1_Y_022:24 730.455765
31 xnor2_1_Y_022:24 u7:A 0
32 xnor2_1_Y_022:23 xnor2_1_Y_022:25 730.455765
33 xnor2_1_Y_022:25 u8:B 0
*END
