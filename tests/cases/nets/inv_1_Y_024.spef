// Written by abceff nets -seed 1
// Case net inv_1_Y_024: inv_1 Y driving a chain of fanout 32 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_024"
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

*D_NET inv_1_Y_024 13.3735211
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*I u17:B I *D sky130_fd_sc_hd__nand2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:A I *D sky130_fd_sc_hd__xnor2_1
*I u21:A I *D sky130_fd_sc_hd__nand3_1
*I u22:B I *D sky130_fd_sc_hd__nand2_1
*I u23:B I *D sky130_fd_sc_hd__xnor2_1
*I u24:A I *D sky130_fd_sc_hd__xnor2_1
*I u25:B I *D sky130_fd_sc_hd__xnor2_1
*I u26:C I *D sky130_fd_sc_hd__nand3_1
*I u27:B I *D sky130_fd_sc_hd__xnor2_1
*I u28:C I *D sky130_fd_sc_hd__nand3_1
*I u29:B I *D sky130_fd_sc_hd__nand2_1
*I u30:A I *D sky130_fd_sc_hd__nand3_1
*I u31:A I *D sky130_fd_sc_hd__xnor2_1
*I u32:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_024:1 0.208961266
2 inv_1_Y_024:2 0.417922533
3 inv_1_Y_024:3 0.417922533
4 inv_1_Y_024:4 0.417922533
5 inv_1_Y_024:5 0.417922533
6 inv_1_Y_024:6 0.417922533
7 inv_1_Y_024:7 0.417922533
8 inv_1_Y_024:8 0.417922533
9 inv_1_Y_024:9 0.417922533
10 inv_1_Y_024:10 0.417922533
11 inv_1_Y_024:11 0.417922533
12 inv_1_Y_024:12 0.417922533
13 inv_1_Y_024:13 0.417922533
14 inv_1_Y_024:14 0.417922533
15 inv_1_Y_024:15 0.417922533
16 inv_1_Y_024:16 0.417922533
17 inv_1_Y_024:17 0.417922533
18 inv_1_Y_024:18 0.417922533
19 inv_1_Y_024:19 0.417922533
20 inv_1_Y_024:20 0.417922533
21 inv_1_Y_024:21 0.417922533
22 inv_1_Y_024:22 0.417922533
23 inv_1_Y_024:23 0.417922533
24 inv_1_Y_024:24 0.417922533
25 inv_1_Y_024:25 0.417922533
26 inv_1_Y_024:26 0.417922533
27 inv_1_Y_024:27 0.417922533
28 inv_1_Y_024:28 0.417922533
29 inv_1_Y_024:29 0.417922533
30 inv_1_Y_024:30 0.417922533
31 inv_1_Y_024:31 0.417922533
32 inv_1_Y_024:32 0.417922533
33 inv_1_Y_024:33 0.208961266
*RES
1 u0:Y inv_1_Y_024:1 0
2 inv_1_Y_024:1 inv_1_Y_024:2 4.79067265
3 inv_1_Y_024:2 u1:A 0
4 inv_1_Y_024:2 inv_1_Y_024:3 4.79067265
5 inv_1_Y_024:3 u2:B 0
6 inv_1_Y_024:3 inv_1_Y_024:4 4.79067265
7 inv_1_Y_024:4 u3:B 0
8 inv_1_Y_024:4 inv_1_Y_024:5 4.79067265
9 inv_1_Y_024:5 u4:A 0
10 inv_1_Y_024:5 inv_1_Y_024:6 4.79067265
11 inv_1_Y_024:6 u5:B 0
12 inv_1_Y_024:6 inv_1_Y_024:7 4.79067265
13 inv_1_Y_024:7 u6:B 0
14 inv_1_Y_024:7 inv_1_Y_024:8 4.79067265
15 inv_1_Y_024:8 u7:B 0
16 inv_1_Y_024:8 inv_1_Y_024:9 4.79067265
17 inv_1_Y_024:9 u8:B 0
18 inv_1_Y_024:9 inv_1_Y_024:10 4.79067265
19 inv_1_Y_024:10 u9:A 0
20 inv_1_Y_024:10 inv_1_Y_024:11 4.79067265
21 inv_1_Y_024:11 u10:A 0
22 inv_1_Y_024:11 inv_1_Y_024:12 4.79067265
23 inv_1_Y_024:12 u11:A 0
24 inv_1_Y_024:12 inv_1_Y_024:13 4.79067265
25 inv_1_Y_024:13 u12:A 0
26 inv_1_Y_024:13 inv_1_Y_024:14 4.79067265
27 inv_1_Y_024:14 u13:B 0
28 inv_1_Y_024:14 inv_1_Y_024:15 4.79067265
29 inv_1_Y_024:15 u14:B 0
30 inv_1_Y_024:15 inv_1_Y_024:16 4.79067265
31 inv_1_Y_024:16 u15:B 0
32 inv_1_Y_024:16 inv_1_Y_024:17 4.79067265
33 inv_1_Y_024:17 u16:B 0
34 inv_1_Y_024:17 inv_1_Y_024:18 4.79067265
35 inv_1_Y_024:18 u17:B 0
36 inv_1_Y_024:18 inv_1_Y_024:19 4.79067265
37 inv_1_Y_024:19 u18:A 0
38 inv_1_Y_024:19 inv_1_Y_024:20 4.79067265
39 inv_1_Y_024:20 u19:B 0
40 inv_1_Y_024:20 inv_1_Y_024:21 4.79067265
41 inv_1_Y_024:21 u20:A 0
42 inv_1_Y_024:21 inv_1_Y_024:22 4.79067265
43 inv_1_Y_024:22 u21:A 0
44 inv_1_Y_024:22 inv_1_Y_024:23 4.79067265
45 inv_1_Y_024:23 u22:B 0
46 inv_1_Y_024:23 inv_1_Y_024:24 4.79067265
47 inv_1_Y_024:24 u23:B 0
48 inv_1_Y_024:24 inv_1_Y_024:25 4.79067265
49 inv_1_Y_024:25 u24:A 0
50 inv_1_Y_024:25 inv_1_Y_024:26 4.79067265
51 inv_1_Y_024:26 u25:B 0
52 inv_1_Y_024:26 inv_1_Y_024:27 4.79067265
53 inv_1_Y_024:27 u26:C 0
54 inv_1_Y_024:27 inv_1_Y_024:28 4.79067265
55 inv_1_Y_024:28 u27:B 0
56 inv_1_Y_024:28 inv_1_Y_024:29 4.79067265
57 inv_1_Y_024:29 u28:C 0
58 inv_1_Y_024:29 inv_1_Y_024:30 4.79067265
59 inv_1_Y_024:30 u29:B 0
60 inv_1_Y_024:30 inv_1_Y_024:31 4.79067265
61 inv_1_Y_024:31 u30:A 0
62 inv_1_Y_024:31 inv_1_Y_024:32 4.79067265
63 inv_1_Y_024:32 u31:A 0
64 inv_1_Y_024:32 inv_1_Y_024:33 4.79067265
65 inv_1_Y_024:33 u32:B 0
*END
