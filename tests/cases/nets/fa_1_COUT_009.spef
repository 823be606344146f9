// Written by abceff nets -seed 1
// Case net fa_1_COUT_009: fa_1 COUT driving a chain of fanout 35 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_009"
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

*D_NET fa_1_COUT_009 13.5612073
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__nand3_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:B I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:B I *D sky130_fd_sc_hd__xnor2_1
*I u21:A I *D sky130_fd_sc_hd__xnor2_1
*I u22:A I *D sky130_fd_sc_hd__nand2_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:C I *D sky130_fd_sc_hd__nand3_1
*I u25:B I *D sky130_fd_sc_hd__nand2_1
*I u26:B I *D sky130_fd_sc_hd__xnor2_1
*I u27:A I *D sky130_fd_sc_hd__nand3_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__xnor2_1
*I u30:B I *D sky130_fd_sc_hd__xnor2_1
*I u31:A I *D sky130_fd_sc_hd__xnor2_1
*I u32:A I *D sky130_fd_sc_hd__xnor2_1
*I u33:B I *D sky130_fd_sc_hd__nand2_1
*I u34:B I *D sky130_fd_sc_hd__nand3_1
*I u35:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_009:1 0.193731533
2 fa_1_COUT_009:2 0.387463066
3 fa_1_COUT_009:3 0.387463066
4 fa_1_COUT_009:4 0.387463066
5 fa_1_COUT_009:5 0.387463066
6 fa_1_COUT_009:6 0.387463066
7 fa_1_COUT_009:7 0.387463066
8 fa_1_COUT_009:8 0.387463066
9 fa_1_COUT_009:9 0.387463066
10 fa_1_COUT_009:10 0.387463066
11 fa_1_COUT_009:11 0.387463066
12 fa_1_COUT_009:12 0.387463066
13 fa_1_COUT_009:13 0.387463066
14 fa_1_COUT_009:14 0.387463066
15 fa_1_COUT_009:15 0.387463066
16 fa_1_COUT_009:16 0.387463066
17 fa_1_COUT_009:17 0.387463066
18 fa_1_COUT_009:18 0.387463066
19 fa_1_COUT_009:19 0.387463066
20 fa_1_COUT_009:20 0.387463066
21 fa_1_COUT_009:21 0.387463066
22 fa_1_COUT_009:22 0.387463066
23 fa_1_COUT_009:23 0.387463066
24 fa_1_COUT_009:24 0.387463066
25 fa_1_COUT_009:25 0.387463066
26 fa_1_COUT_009:26 0.387463066
27 fa_1_COUT_009:27 0.387463066
28 fa_1_COUT_009:28 0.387463066
29 fa_1_COUT_009:29 0.387463066
30 fa_1_COUT_009:30 0.387463066
31 fa_1_COUT_009:31 0.387463066
32 fa_1_COUT_009:32 0.387463066
33 fa_1_COUT_009:33 0.387463066
34 fa_1_COUT_009:34 0.387463066
35 fa_1_COUT_009:35 0.387463066
36 fa_1_COUT_009:36 0.193731533
*RES
1 u0:COUT fa_1_COUT_009:1 0
2 fa_1_COUT_009:1 fa_1_COUT_009:2 332.72259
3 fa_1_COUT_009:2 u1:B 0
4 fa_1_COUT_009:2 fa_1_COUT_009:3 332.72259
5 fa_1_COUT_009:3 u2:A 0
6 fa_1_COUT_009:3 fa_1_COUT_009:4 332.72259
7 fa_1_COUT_009:4 u3:A 0
8 fa_1_COUT_009:4 fa_1_COUT_009:5 332.72259
9 fa_1_COUT_009:5 u4:B 0
10 fa_1_COUT_009:5 fa_1_COUT_009:6 332.72259
11 fa_1_COUT_009:6 u5:B 0
12 fa_1_COUT_009:6 fa_1_COUT_009:7 332.72259
13 fa_1_COUT_009:7 u6:A 0
14 fa_1_COUT_009:7 fa_1_COUT_009:8 332.72259
15 fa_1_COUT_009:8 u7:B 0
16 fa_1_COUT_009:8 fa_1_COUT_009:9 332.72259
17 fa_1_COUT_009:9 u8:B 0
18 fa_1_COUT_009:9 fa_1_COUT_009:10 332.72259
19 fa_1_COUT_009:10 u9:A 0
20 fa_1_COUT_009:10 fa_1_COUT_009:11 332.72259
21 fa_1_COUT_009:11 u10:B 0
22 fa_1_COUT_009:11 fa_1_COUT_009:12 332.72259
23 fa_1_COUT_009:12 u11:B 0
24 fa_1_COUT_009:12 fa_1_COUT_009:13 332.72259
25 fa_1_COUT_009:13 u12:A 0
26 fa_1_COUT_009:13 fa_1_COUT_009:14 332.72259
27 fa_1_COUT_009:14 u13:A 0
28 fa_1_COUT_009:14 fa_1_COUT_009:15 332.72259
29 fa_1_COUT_009:15 u14:B 0
30 fa_1_COUT_009:15 fa_1_COUT_009:16 332.72259
31 fa_1_COUT_009:16 u15:A 0
32 fa_1_COUT_009:16 fa_1_COUT_009:17 332.72259
33 fa_1_COUT_009:17 u16:B 0
34 fa_1_COUT_009:17 fa_1_COUT_009:18 332.72259
35 fa_1_COUT_009:18 u17:B 0
36 fa_1_COUT_009:18 fa_1_COUT_009:19 332.72259
37 fa_1_COUT_009:19 u18:B 0
38 fa_1_COUT_009:19 fa_1_COUT_009:20 332.72259
39 fa_1_COUT_009:20 u19:B 0
40 fa_1_COUT_009:20 fa_1_COUT_009:21 332.72259
41 fa_1_COUT_009:21 u20:B 0
42 fa_1_COUT_009:21 fa_1_COUT_009:22 332.72259
43 fa_1_COUT_009:22 u21:A 0
44 fa_1_COUT_009:22 fa_1_COUT_009:23 332.72259
45 fa_1_COUT_009:23 u22:A 0
46 fa_1_COUT_009:23 fa_1_COUT_009:24 332.72259
47 fa_1_COUT_009:24 u23:A 0
48 fa_1_COUT_009:24 fa_1_COUT_009:25 332.72259
49 fa_1_COUT_009:25 u24:C 0
50 fa_1_COUT_009:25 fa_1_COUT_009:26 332.72259
51 fa_1_COUT_009:26 u25:B 0
52 fa_1_COUT_009:26 fa_1_COUT_009:27 332.72259
53 fa_1_COUT_009:27 u26:B 0
54 fa_1_COUT_009:27 fa_1_COUT_009:28 332.72259
55 fa_1_COUT_009:28 u27:A 0
56 fa_1_COUT_009:28 fa_1_COUT_009:29 332.72259
57 fa_1_COUT_009:29 u28:A 0
58 fa_1_COUT_009:29 fa_1_COUT_009:30 332.72259
59 fa_1_COUT_009:30 u29:B 0
60 fa_1_COUT_009:30 fa_1_COUT_009:31 332.72259
61 fa_1_COUT_009:31 u30:B 0
62 fa_1_COUT_009:31 fa_1_COUT_009:32 332.72259
63 fa_1_COUT_009:32 u31:A 0
64 fa_1_COUT_009:32 fa_1_COUT_009:33 332.72259
65 fa_1_COUT_009:33 u32:A 0
66 fa_1_COUT_009:33 fa_1_COUT_009:34 332.72259
67 fa_1_COUT_009:34 u33:B 0
68 fa_1_COUT_009:34 fa_1_COUT_009:35 332.72259
69 fa_1_COUT_009:35 u34:B 0
70 fa_1_COUT_009:35 fa_1_COUT_009:36 332.72259
71 fa_1_COUT_009:36 u35:B 0
*END
