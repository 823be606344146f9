// Written by abceff nets -seed 1
// Case net nand3_1_Y_005: nand3_1 Y driving a chain of fanout 35 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_005"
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

*D_NET nand3_1_Y_005 2.75928222
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__nand2_1
*I u17:A I *D sky130_fd_sc_hd__xnor2_1
*I u18:A I *D sky130_fd_sc_hd__nand3_1
*I u19:A I *D sky130_fd_sc_hd__nand2_1
*I u20:B I *D sky130_fd_sc_hd__xnor2_1
*I u21:A I *D sky130_fd_sc_hd__nand2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__nand2_1
*I u24:A I *D sky130_fd_sc_hd__nand2_1
*I u25:B I *D sky130_fd_sc_hd__nand2_1
*I u26:A I *D sky130_fd_sc_hd__xnor2_1
*I u27:A I *D sky130_fd_sc_hd__xnor2_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__nand2_1
*I u30:B I *D sky130_fd_sc_hd__nand2_1
*I u31:A I *D sky130_fd_sc_hd__xnor2_1
*I u32:A I *D sky130_fd_sc_hd__xnor2_1
*I u33:B I *D sky130_fd_sc_hd__nand2_1
*I u34:B I *D sky130_fd_sc_hd__xnor2_1
*I u35:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_005:1 0.0394183174
2 nand3_1_Y_005:2 0.0788366347
3 nand3_1_Y_005:3 0.0788366347
4 nand3_1_Y_005:4 0.0788366347
5 nand3_1_Y_005:5 0.0788366347
6 nand3_1_Y_005:6 0.0788366347
7 nand3_1_Y_005:7 0.0788366347
8 nand3_1_Y_005:8 0.0788366347
9 nand3_1_Y_005:9 0.0788366347
10 nand3_1_Y_005:10 0.0788366347
11 nand3_1_Y_005:11 0.0788366347
12 nand3_1_Y_005:12 0.0788366347
13 nand3_1_Y_005:13 0.0788366347
14 nand3_1_Y_005:14 0.0788366347
15 nand3_1_Y_005:15 0.0788366347
16 nand3_1_Y_005:16 0.0788366347
17 nand3_1_Y_005:17 0.0788366347
18 nand3_1_Y_005:18 0.0788366347
19 nand3_1_Y_005:19 0.0788366347
20 nand3_1_Y_005:20 0.0788366347
21 nand3_1_Y_005:21 0.0788366347
22 nand3_1_Y_005:22 0.0788366347
23 nand3_1_Y_005:23 0.0788366347
24 nand3_1_Y_005:24 0.0788366347
25 nand3_1_Y_005:25 0.0788366347
26 nand3_1_Y_005:26 0.0788366347
27 nand3_1_Y_005:27 0.0788366347
28 nand3_1_Y_005:28 0.0788366347
29 nand3_1_Y_005:29 0.0788366347
30 nand3_1_Y_005:30 0.0788366347
31 nand3_1_Y_005:31 0.0788366347
32 nand3_1_Y_005:32 0.0788366347
33 nand3_1_Y_005:33 0.0788366347
34 nand3_1_Y_005:34 0.0788366347
35 nand3_1_Y_005:35 0.0788366347
36 nand3_1_Y_005:36 0.0394183174
*RES
1 u0:Y nand3_1_Y_005:1 0
2 nand3_1_Y_005:1 nand3_1_Y_005:2 67.6986573
3 nand3_1_Y_005:2 u1:B 0
4 nand3_1_Y_005:2 nand3_1_Y_005:3 67.6986573
5 nand3_1_Y_005:3 u2:B 0
6 nand3_1_Y_005:3 nand3_1_Y_005:4 67.6986573
7 nand3_1_Y_005:4 u3:B 0
8 nand3_1_Y_005:4 nand3_1_Y_005:5 67.6986573
9 nand3_1_Y_005:5 u4:B 0
10 nand3_1_Y_005:5 nand3_1_Y_005:6 67.6986573
11 nand3_1_Y_005:6 u5:B 0
12 nand3_1_Y_005:6 nand3_1_Y_005:7 67.6986573
13 nand3_1_Y_005:7 u6:B 0
14 nand3_1_Y_005:7 nand3_1_Y_005:8 67.6986573
15 nand3_1_Y_005:8 u7:A 0
16 nand3_1_Y_005:8 nand3_1_Y_005:9 67.6986573
17 nand3_1_Y_005:9 u8:A 0
18 nand3_1_Y_005:9 nand3_1_Y_005:10 67.6986573
19 nand3_1_Y_005:10 u9:A 0
20 nand3_1_Y_005:10 nand3_1_Y_005:11 67.6986573
21 nand3_1_Y_005:11 u10:B 0
22 nand3_1_Y_005:11 nand3_1_Y_005:12 67.6986573
23 nand3_1_Y_005:12 u11:B 0
24 nand3_1_Y_005:12 nand3_1_Y_005:13 67.6986573
25 nand3_1_Y_005:13 u12:A 0
26 nand3_1_Y_005:13 nand3_1_Y_005:14 67.6986573
27 nand3_1_Y_005:14 u13:B 0
28 nand3_1_Y_005:14 nand3_1_Y_005:15 67.6986573
29 nand3_1_Y_005:15 u14:B 0
30 nand3_1_Y_005:15 nand3_1_Y_005:16 67.6986573
31 nand3_1_Y_005:16 u15:A 0
32 nand3_1_Y_005:16 nand3_1_Y_005:17 67.6986573
33 nand3_1_Y_005:17 u16:A 0
34 nand3_1_Y_005:17 nand3_1_Y_005:18 67.6986573
35 nand3_1_Y_005:18 u17:A 0
36 nand3_1_Y_005:18 nand3_1_Y_005:19 67.6986573
37 nand3_1_Y_005:19 u18:A 0
38 nand3_1_Y_005:19 nand3_1_Y_005:20 67.6986573
39 nand3_1_Y_005:20 u19:A 0
40 nand3_1_Y_005:20 nand3_1_Y_005:21 67.6986573
41 nand3_1_Y_005:21 u20:B 0
42 nand3_1_Y_005:21 nand3_1_Y_005:22 67.6986573
43 nand3_1_Y_005:22 u21:A 0
44 nand3_1_Y_005:22 nand3_1_Y_005:23 67.6986573
45 nand3_1_Y_005:23 u22:B 0
46 nand3_1_Y_005:23 nand3_1_Y_005:24 67.6986573
47 nand3_1_Y_005:24 u23:B 0
48 nand3_1_Y_005:24 nand3_1_Y_005:25 67.6986573
49 nand3_1_Y_005:25 u24:A 0
50 nand3_1_Y_005:25 nand3_1_Y_005:26 67.6986573
51 nand3_1_Y_005:26 u25:B 0
52 nand3_1_Y_005:26 nand3_1_Y_005:27 67.6986573
53 nand3_1_Y_005:27 u26:A 0
54 nand3_1_Y_005:27 nand3_1_Y_005:28 67.6986573
55 nand3_1_Y_005:28 u27:A 0
56 nand3_1_Y_005:28 nand3_1_Y_005:29 67.6986573
57 nand3_1_Y_005:29 u28:A 0
58 nand3_1_Y_005:29 nand3_1_Y_005:30 67.6986573
59 nand3_1_Y_005:30 u29:B 0
60 nand3_1_Y_005:30 nand3_1_Y_005:31 67.6986573
61 nand3_1_Y_005:31 u30:B 0
62 nand3_1_Y_005:31 nand3_1_Y_005:32 67.6986573
63 nand3_1_Y_005:32 u31:A 0
64 nand3_1_Y_005:32 nand3_1_Y_005:33 67.6986573
65 nand3_1_Y_005:33 u32:A 0
66 nand3_1_Y_005:33 nand3_1_Y_005:34 67.6986573
67 nand3_1_Y_005:34 u33:B 0
68 nand3_1_Y_005:34 nand3_1_Y_005:35 67.6986573
69 nand3_1_Y_005:35 u34:B 0
70 nand3_1_Y_005:35 nand3_1_Y_005:36 67.6986573
71 nand3_1_Y_005:36 u35:A 0
*END
