// Written by abceff nets -seed 1
// Case net buf_1_X_020: buf_1 X driving a chain of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_020"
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

*D_NET buf_1_X_020 12.9939402
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand3_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:B I *D sky130_fd_sc_hd__nand2_1
*I u19:A I *D sky130_fd_sc_hd__xnor2_1
*I u20:A I *D sky130_fd_sc_hd__nand2_1
*I u21:B I *D sky130_fd_sc_hd__xnor2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:A I *D sky130_fd_sc_hd__nand2_1
*I u24:A I *D sky130_fd_sc_hd__nand2_1
*I u25:B I *D sky130_fd_sc_hd__xnor2_1
*I u26:C I *D sky130_fd_sc_hd__nand3_1
*I u27:B I *D sky130_fd_sc_hd__nand2_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__nand2_1
*I u30:B I *D sky130_fd_sc_hd__xnor2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_020:1 0.203030316
2 buf_1_X_020:2 0.406060633
3 buf_1_X_020:3 0.406060633
4 buf_1_X_020:4 0.406060633
5 buf_1_X_020:5 0.406060633
6 buf_1_X_020:6 0.406060633
7 buf_1_X_020:7 0.406060633
8 buf_1_X_020:8 0.406060633
9 buf_1_X_020:9 0.406060633
10 buf_1_X_020:10 0.406060633
11 buf_1_X_020:11 0.406060633
12 buf_1_X_020:12 0.406060633
13 buf_1_X_020:13 0.406060633
14 buf_1_X_020:14 0.406060633
15 buf_1_X_020:15 0.406060633
16 buf_1_X_020:16 0.406060633
17 buf_1_X_020:17 0.406060633
18 buf_1_X_020:18 0.406060633
19 buf_1_X_020:19 0.406060633
20 buf_1_X_020:20 0.406060633
21 buf_1_X_020:21 0.406060633
22 buf_1_X_020:22 0.406060633
23 buf_1_X_020:23 0.406060633
24 buf_1_X_020:24 0.406060633
25 buf_1_X_020:25 0.406060633
26 buf_1_X_020:26 0.406060633
27 buf_1_X_020:27 0.406060633
28 buf_1_X_020:28 0.406060633
29 buf_1_X_020:29 0.406060633
30 buf_1_X_020:30 0.406060633
31 buf_1_X_020:31 0.406060633
32 buf_1_X_020:32 0.406060633
33 buf_1_X_020:33 0.203030316
*RES
1 u0:X buf_1_X_020:1 0
2 buf_1_X_020:1 buf_1_X_020:2 348.692708
3 buf_1_X_020:2 u1:B 0
4 buf_1_X_020:2 buf_1_X_020:3 348.692708
5 buf_1_X_020:3 u2:B 0
6 buf_1_X_020:3 buf_1_X_020:4 348.692708
7 buf_1_X_020:4 u3:A 0
8 buf_1_X_020:4 buf_1_X_020:5 348.692708
9 buf_1_X_020:5 u4:A 0
10 buf_1_X_020:5 buf_1_X_020:6 348.692708
11 buf_1_X_020:6 u5:A 0
12 buf_1_X_020:6 buf_1_X_020:7 348.692708
13 buf_1_X_020:7 u6:B 0
14 buf_1_X_020:7 buf_1_X_020:8 348.692708
15 buf_1_X_020:8 u7:A 0
16 buf_1_X_020:8 buf_1_X_020:9 348.692708
17 buf_1_X_020:9 u8:B 0
18 buf_1_X_020:9 buf_1_X_020:10 348.692708
19 buf_1_X_020:10 u9:A 0
20 buf_1_X_020:10 buf_1_X_020:11 348.692708
21 buf_1_X_020:11 u10:B 0
22 buf_1_X_020:11 buf_1_X_020:12 348.692708
23 buf_1_X_020:12 u11:A 0
24 buf_1_X_020:12 buf_1_X_020:13 348.692708
25 buf_1_X_020:13 u12:B 0
26 buf_1_X_020:13 buf_1_X_020:14 348.692708
27 buf_1_X_020:14 u13:A 0
28 buf_1_X_020:14 buf_1_X_020:15 348.692708
29 buf_1_X_020:15 u14:A 0
30 buf_1_X_020:15 buf_1_X_020:16 348.692708
31 buf_1_X_020:16 u15:B 0
32 buf_1_X_020:16 buf_1_X_020:17 348.692708
33 buf_1_X_020:17 u16:B 0
34 buf_1_X_020:17 buf_1_X_020:18 348.692708
35 buf_1_X_020:18 u17:B 0
36 buf_1_X_020:18 buf_1_X_020:19 348.692708
37 buf_1_X_020:19 u18:B 0
38 buf_1_X_020:19 buf_1_X_020:20 348.692708
39 buf_1_X_020:20 u19:A 0
40 buf_1_X_020:20 buf_1_X_020:21 348.692708
41 buf_1_X_020:21 u20:A 0
42 buf_1_X_020:21 buf_1_X_020:22 348.692708
43 buf_1_X_020:22 u21:B 0
44 buf_1_X_020:22 buf_1_X_020:23 348.692708
45 buf_1_X_020:23 u22:B 0
46 buf_1_X_020:23 buf_1_X_020:24 348.692708
47 buf_1_X_020:24 u23:A 0
48 buf_1_X_020:24 buf_1_X_020:25 348.692708
49 buf_1_X_020:25 u24:A 0
50 buf_1_X_020:25 buf_1_X_020:26 348.692708
51 buf_1_X_020:26 u25:B 0
52 buf_1_X_020:26 buf_1_X_020:27 348.692708
53 buf_1_X_020:27 u26:C 0
54 buf_1_X_020:27 buf_1_X_020:28 348.692708
55 buf_1_X_020:28 u27:B 0
56 buf_1_X_020:28 buf_1_X_020:29 348.692708
57 buf_1_X_020:29 u28:A 0
58 buf_1_X_020:29 buf_1_X_020:30 348.692708
59 buf_1_X_020:30 u29:B 0
60 buf_1_X_020:30 buf_1_X_020:31 348.692708
61 buf_1_X_020:31 u30:B 0
62 buf_1_X_020:31 buf_1_X_020:32 348.692708
63 buf_1_X_020:32 u31:A 0
64 buf_1_X_020:32 buf_1_X_020:33 348.692708
65 buf_1_X_020:33 u32:B 0
*END
