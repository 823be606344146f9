// Written by abceff nets -seed 1
// Case net mux2i_4_Y_028: mux2i_4 Y driving a chain of fanout 35 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_028"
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

*D_NET mux2i_4_Y_028 6.38634776
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__nand2_1
*I u17:A I *D sky130_fd_sc_hd__nand2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__nand2_1
*I u20:A I *D sky130_fd_sc_hd__xnor2_1
*I u21:A I *D sky130_fd_sc_hd__xnor2_1
*I u22:A I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__xnor2_1
*I u24:B I *D sky130_fd_sc_hd__nand2_1
*I u25:A I *D sky130_fd_sc_hd__xnor2_1
*I u26:C I *D sky130_fd_sc_hd__nand3_1
*I u27:B I *D sky130_fd_sc_hd__nand2_1
*I u28:A I *D sky130_fd_sc_hd__nand2_1
*I u29:B I *D sky130_fd_sc_hd__xnor2_1
*I u30:B I *D sky130_fd_sc_hd__nand2_1
*I u31:B I *D sky130_fd_sc_hd__xnor2_1
*I u32:B I *D sky130_fd_sc_hd__nand2_1
*I u33:A I *D sky130_fd_sc_hd__xnor2_1
*I u34:A I *D sky130_fd_sc_hd__nand2_1
*I u35:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_028:1 0.0912335394
2 mux2i_4_Y_028:2 0.182467079
3 mux2i_4_Y_028:3 0.182467079
4 mux2i_4_Y_028:4 0.182467079
5 mux2i_4_Y_028:5 0.182467079
6 mux2i_4_Y_028:6 0.182467079
7 mux2i_4_Y_028:7 0.182467079
8 mux2i_4_Y_028:8 0.182467079
9 mux2i_4_Y_028:9 0.182467079
10 mux2i_4_Y_028:10 0.182467079
11 mux2i_4_Y_028:11 0.182467079
12 mux2i_4_Y_028:12 0.182467079
13 mux2i_4_Y_028:13 0.182467079
14 mux2i_4_Y_028:14 0.182467079
15 mux2i_4_Y_028:15 0.182467079
16 mux2i_4_Y_028:16 0.182467079
17 mux2i_4_Y_028:17 0.182467079
18 mux2i_4_Y_028:18 0.182467079
19 mux2i_4_Y_028:19 0.182467079
20 mux2i_4_Y_028:20 0.182467079
21 mux2i_4_Y_028:21 0.182467079
22 mux2i_4_Y_028:22 0.182467079
23 mux2i_4_Y_028:23 0.182467079
24 mux2i_4_Y_028:24 0.182467079
25 mux2i_4_Y_028:25 0.182467079
26 mux2i_4_Y_028:26 0.182467079
27 mux2i_4_Y_028:27 0.182467079
28 mux2i_4_Y_028:28 0.182467079
29 mux2i_4_Y_028:29 0.182467079
30 mux2i_4_Y_028:30 0.182467079
31 mux2i_4_Y_028:31 0.182467079
32 mux2i_4_Y_028:32 0.182467079
33 mux2i_4_Y_028:33 0.182467079
34 mux2i_4_Y_028:34 0.182467079
35 mux2i_4_Y_028:35 0.182467079
36 mux2i_4_Y_028:36 0.0912335394
*RES
1 u0:Y mux2i_4_Y_028:1 0
2 mux2i_4_Y_028:1 mux2i_4_Y_028:2 156.688274
3 mux2i_4_Y_028:2 u1:A 0
4 mux2i_4_Y_028:2 mux2i_4_Y_028:3 156.688274
5 mux2i_4_Y_028:3 u2:B 0
6 mux2i_4_Y_028:3 mux2i_4_Y_028:4 156.688274
7 mux2i_4_Y_028:4 u3:A 0
8 mux2i_4_Y_028:4 mux2i_4_Y_028:5 156.688274
9 mux2i_4_Y_028:5 u4:B 0
10 mux2i_4_Y_028:5 mux2i_4_Y_028:6 156.688274
11 mux2i_4_Y_028:6 u5:B 0
12 mux2i_4_Y_028:6 mux2i_4_Y_028:7 156.688274
13 mux2i_4_Y_028:7 u6:A 0
14 mux2i_4_Y_028:7 mux2i_4_Y_028:8 156.688274
15 mux2i_4_Y_028:8 u7:A 0
16 mux2i_4_Y_028:8 mux2i_4_Y_028:9 156.688274
17 mux2i_4_Y_028:9 u8:A 0
18 mux2i_4_Y_028:9 mux2i_4_Y_028:10 156.688274
19 mux2i_4_Y_028:10 u9:B 0
20 mux2i_4_Y_028:10 mux2i_4_Y_028:11 156.688274
21 mux2i_4_Y_028:11 u10:B 0
22 mux2i_4_Y_028:11 mux2i_4_Y_028:12 156.688274
23 mux2i_4_Y_028:12 u11:B 0
24 mux2i_4_Y_028:12 mux2i_4_Y_028:13 156.688274
25 mux2i_4_Y_028:13 u12:A 0
26 mux2i_4_Y_028:13 mux2i_4_Y_028:14 156.688274
27 mux2i_4_Y_028:14 u13:A 0
28 mux2i_4_Y_028:14 mux2i_4_Y_028:15 156.688274
29 mux2i_4_Y_028:15 u14:B 0
30 mux2i_4_Y_028:15 mux2i_4_Y_028:16 156.688274
31 mux2i_4_Y_028:16 u15:B 0
32 mux2i_4_Y_028:16 mux2i_4_Y_028:17 156.688274
33 mux2i_4_Y_028:17 u16:A 0
34 mux2i_4_Y_028:17 mux2i_4_Y_028:18 156.688274
35 mux2i_4_Y_028:18 u17:A 0
36 mux2i_4_Y_028:18 mux2i_4_Y_028:19 156.688274
37 mux2i_4_Y_028:19 u18:A 0
38 mux2i_4_Y_028:19 mux2i_4_Y_028:20 156.688274
39 mux2i_4_Y_028:20 u19:B 0
40 mux2i_4_Y_028:20 mux2i_4_Y_028:21 156.688274
41 mux2i_4_Y_028:21 u20:A 0
42 mux2i_4_Y_028:21 mux2i_4_Y_028:22 156.688274
43 mux2i_4_Y_028:22 u21:A 0
44 mux2i_4_Y_028:22 mux2i_4_Y_028:23 156.688274
45 mux2i_4_Y_028:23 u22:A 0
46 mux2i_4_Y_028:23 mux2i_4_Y_028:24 156.688274
47 mux2i_4_Y_028:24 u23:B 0
48 mux2i_4_Y_028:24 mux2i_4_Y_028:25 156.688274
49 mux2i_4_Y_028:25 u24:B 0
50 mux2i_4_Y_028:25 mux2i_4_Y_028:26 156.688274
51 mux2i_4_Y_028:26 u25:A 0
52 mux2i_4_Y_028:26 mux2i_4_Y_028:27 156.688274
53 mux2i_4_Y_028:27 u26:C 0
54 mux2i_4_Y_028:27 mux2i_4_Y_028:28 156.688274
55 mux2i_4_Y_028:28 u27:B 0
56 mux2i_4_Y_028:28 mux2i_4_Y_028:29 156.688274
57 mux2i_4_Y_028:29 u28:A 0
58 mux2i_4_Y_028:29 mux2i_4_Y_028:30 156.688274
59 mux2i_4_Y_028:30 u29:B 0
60 mux2i_4_Y_028:30 mux2i_4_Y_028:31 156.688274
61 mux2i_4_Y_028:31 u30:B 0
62 mux2i_4_Y_028:31 mux2i_4_Y_028:32 156.688274
63 mux2i_4_Y_028:32 u31:B 0
64 mux2i_4_Y_028:32 mux2i_4_Y_028:33 156.688274
65 mux2i_4_Y_028:33 u32:B 0
66 mux2i_4_Y_028:33 mux2i_4_Y_028:34 156.688274
67 mux2i_4_Y_028:34 u33:A 0
68 mux2i_4_Y_028:34 mux2i_4_Y_028:35 156.688274
69 mux2i_4_Y_028:35 u34:A 0
70 mux2i_4_Y_028:35 mux2i_4_Y_028:36 156.688274
71 mux2i_4_Y_028:36 u35:B 0
*END
