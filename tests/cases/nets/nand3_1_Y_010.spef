// Written by abceff nets -seed 1
// Case net nand3_1_Y_010: nand3_1 Y driving a chain of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_010"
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

*D_NET nand3_1_Y_010 24.1815211
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__nand3_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__nand2_1
*I u17:A I *D sky130_fd_sc_hd__xnor2_1
*I u18:B I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__nand2_1
*I u20:B I *D sky130_fd_sc_hd__xnor2_1
*I u21:C I *D sky130_fd_sc_hd__nand3_1
*I u22:A I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__xnor2_1
*I u24:A I *D sky130_fd_sc_hd__xnor2_1
*I u25:B I *D sky130_fd_sc_hd__xnor2_1
*I u26:A I *D sky130_fd_sc_hd__xnor2_1
*I u27:A I *D sky130_fd_sc_hd__xnor2_1
*I u28:B I *D sky130_fd_sc_hd__nand2_1
*I u29:A I *D sky130_fd_sc_hd__xnor2_1
*I u30:B I *D sky130_fd_sc_hd__xnor2_1
*I u31:B I *D sky130_fd_sc_hd__nand2_1
*I u32:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_010:1 0.377836267
2 nand3_1_Y_010:2 0.755672535
3 nand3_1_Y_010:3 0.755672535
4 nand3_1_Y_010:4 0.755672535
5 nand3_1_Y_010:5 0.755672535
6 nand3_1_Y_010:6 0.755672535
7 nand3_1_Y_010:7 0.755672535
8 nand3_1_Y_010:8 0.755672535
9 nand3_1_Y_010:9 0.755672535
10 nand3_1_Y_010:10 0.755672535
11 nand3_1_Y_010:11 0.755672535
12 nand3_1_Y_010:12 0.755672535
13 nand3_1_Y_010:13 0.755672535
14 nand3_1_Y_010:14 0.755672535
15 nand3_1_Y_010:15 0.755672535
16 nand3_1_Y_010:16 0.755672535
17 nand3_1_Y_010:17 0.755672535
18 nand3_1_Y_010:18 0.755672535
19 nand3_1_Y_010:19 0.755672535
20 nand3_1_Y_010:20 0.755672535
21 nand3_1_Y_010:21 0.755672535
22 nand3_1_Y_010:22 0.755672535
23 nand3_1_Y_010:23 0.755672535
24 nand3_1_Y_010:24 0.755672535
25 nand3_1_Y_010:25 0.755672535
26 nand3_1_Y_010:26 0.755672535
27 nand3_1_Y_010:27 0.755672535
28 nand3_1_Y_010:28 0.755672535
29 nand3_1_Y_010:29 0.755672535
30 nand3_1_Y_010:30 0.755672535
31 nand3_1_Y_010:31 0.755672535
32 nand3_1_Y_010:32 0.755672535
33 nand3_1_Y_010:33 0.377836267
*RES
1 u0:Y nand3_1_Y_010:1 0
2 nand3_1_Y_010:1 nand3_1_Y_010:2 648.911717
3 nand3_1_Y_010:2 u1:A 0
4 nand3_1_Y_010:2 nand3_1_Y_010:3 648.911717
5 nand3_1_Y_010:3 u2:A 0
6 nand3_1_Y_010:3 nand3_1_Y_010:4 648.911717
7 nand3_1_Y_010:4 u3:B 0
8 nand3_1_Y_010:4 nand3_1_Y_010:5 648.911717
9 nand3_1_Y_010:5 u4:B 0
10 nand3_1_Y_010:5 nand3_1_Y_010:6 648.911717
11 nand3_1_Y_010:6 u5:A 0
12 nand3_1_Y_010:6 nand3_1_Y_010:7 648.911717
13 nand3_1_Y_010:7 u6:A 0
14 nand3_1_Y_010:7 nand3_1_Y_010:8 648.911717
15 nand3_1_Y_010:8 u7:A 0
16 nand3_1_Y_010:8 nand3_1_Y_010:9 648.911717
17 nand3_1_Y_010:9 u8:A 0
18 nand3_1_Y_010:9 nand3_1_Y_010:10 648.911717
19 nand3_1_Y_010:10 u9:B 0
20 nand3_1_Y_010:10 nand3_1_Y_010:11 648.911717
21 nand3_1_Y_010:11 u10:B 0
22 nand3_1_Y_010:11 nand3_1_Y_010:12 648.911717
23 nand3_1_Y_010:12 u11:B 0
24 nand3_1_Y_010:12 nand3_1_Y_010:13 648.911717
25 nand3_1_Y_010:13 u12:B 0
26 nand3_1_Y_010:13 nand3_1_Y_010:14 648.911717
27 nand3_1_Y_010:14 u13:B 0
28 nand3_1_Y_010:14 nand3_1_Y_010:15 648.911717
29 nand3_1_Y_010:15 u14:A 0
30 nand3_1_Y_010:15 nand3_1_Y_010:16 648.911717
31 nand3_1_Y_010:16 u15:A 0
32 nand3_1_Y_010:16 nand3_1_Y_010:17 648.911717
33 nand3_1_Y_010:17 u16:A 0
34 nand3_1_Y_010:17 nand3_1_Y_010:18 648.911717
35 nand3_1_Y_010:18 u17:A 0
36 nand3_1_Y_010:18 nand3_1_Y_010:19 648.911717
37 nand3_1_Y_010:19 u18:B 0
38 nand3_1_Y_010:19 nand3_1_Y_010:20 648.911717
39 nand3_1_Y_010:20 u19:B 0
40 nand3_1_Y_010:20 nand3_1_Y_010:21 648.911717
41 nand3_1_Y_010:21 u20:B 0
42 nand3_1_Y_010:21 nand3_1_Y_010:22 648.911717
43 nand3_1_Y_010:22 u21:C 0
44 nand3_1_Y_010:22 nand3_1_Y_010:23 648.911717
45 nand3_1_Y_010:23 u22:A 0
46 nand3_1_Y_010:23 nand3_1_Y_010:24 648.911717
47 nand3_1_Y_010:24 u23:B 0
48 nand3_1_Y_010:24 nand3_1_Y_010:25 648.911717
49 nand3_1_Y_010:25 u24:A 0
50 nand3_1_Y_010:25 nand3_1_Y_010:26 648.911717
51 nand3_1_Y_010:26 u25:B 0
52 nand3_1_Y_010:26 nand3_1_Y_010:27 648.911717
53 nand3_1_Y_010:27 u26:A 0
54 nand3_1_Y_010:27 nand3_1_Y_010:28 648.911717
55 nand3_1_Y_010:28 u27:A 0
56 nand3_1_Y_010:28 nand3_1_Y_010:29 648.911717
57 nand3_1_Y_010:29 u28:B 0
58 nand3_1_Y_010:29 nand3_1_Y_010:30 648.911717
59 nand3_1_Y_010:30 u29:A 0
60 nand3_1_Y_010:30 nand3_1_Y_010:31 648.911717
61 nand3_1_Y_010:31 u30:B 0
62 nand3_1_Y_010:31 nand3_1_Y_010:32 648.911717
63 nand3_1_Y_010:32 u31:B 0
64 nand3_1_Y_010:32 nand3_1_Y_010:33 648.911717
65 nand3_1_Y_010:33 u32:A 0
*END
