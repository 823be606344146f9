// Written by abceff nets -seed 1
// Case net fa_1_SUM_006: fa_1 SUM driving a chain of fanout 35 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_006"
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

*D_NET fa_1_SUM_006 11.4756175
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand3_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand3_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:B I *D sky130_fd_sc_hd__nand3_1
*I u18:A I *D sky130_fd_sc_hd__nand2_1
*I u19:A I *D sky130_fd_sc_hd__nand2_1
*I u20:B I *D sky130_fd_sc_hd__nand2_1
*I u21:B I *D sky130_fd_sc_hd__nand2_1
*I u22:A I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__nand2_1
*I u24:A I *D sky130_fd_sc_hd__xnor2_1
*I u25:A I *D sky130_fd_sc_hd__nand3_1
*I u26:B I *D sky130_fd_sc_hd__xnor2_1
*I u27:A I *D sky130_fd_sc_hd__nand2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__xnor2_1
*I u30:B I *D sky130_fd_sc_hd__xnor2_1
*I u31:A I *D sky130_fd_sc_hd__xnor2_1
*I u32:B I *D sky130_fd_sc_hd__xnor2_1
*I u33:A I *D sky130_fd_sc_hd__xnor2_1
*I u34:B I *D sky130_fd_sc_hd__xnor2_1
*I u35:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_006:1 0.163937392
2 fa_1_SUM_006:2 0.327874785
3 fa_1_SUM_006:3 0.327874785
4 fa_1_SUM_006:4 0.327874785
5 fa_1_SUM_006:5 0.327874785
6 fa_1_SUM_006:6 0.327874785
7 fa_1_SUM_006:7 0.327874785
8 fa_1_SUM_006:8 0.327874785
9 fa_1_SUM_006:9 0.327874785
10 fa_1_SUM_006:10 0.327874785
11 fa_1_SUM_006:11 0.327874785
12 fa_1_SUM_006:12 0.327874785
13 fa_1_SUM_006:13 0.327874785
14 fa_1_SUM_006:14 0.327874785
15 fa_1_SUM_006:15 0.327874785
16 fa_1_SUM_006:16 0.327874785
17 fa_1_SUM_006:17 0.327874785
18 fa_1_SUM_006:18 0.327874785
19 fa_1_SUM_006:19 0.327874785
20 fa_1_SUM_006:20 0.327874785
21 fa_1_SUM_006:21 0.327874785
22 fa_1_SUM_006:22 0.327874785
23 fa_1_SUM_006:23 0.327874785
24 fa_1_SUM_006:24 0.327874785
25 fa_1_SUM_006:25 0.327874785
26 fa_1_SUM_006:26 0.327874785
27 fa_1_SUM_006:27 0.327874785
28 fa_1_SUM_006:28 0.327874785
29 fa_1_SUM_006:29 0.327874785
30 fa_1_SUM_006:30 0.327874785
31 fa_1_SUM_006:31 0.327874785
32 fa_1_SUM_006:32 0.327874785
33 fa_1_SUM_006:33 0.327874785
34 fa_1_SUM_006:34 0.327874785
35 fa_1_SUM_006:35 0.327874785
36 fa_1_SUM_006:36 0.163937392
*RES
1 u0:SUM fa_1_SUM_006:1 0
2 fa_1_SUM_006:1 fa_1_SUM_006:2 281.552895
3 fa_1_SUM_006:2 u1:A 0
4 fa_1_SUM_006:2 fa_1_SUM_006:3 281.552895
5 fa_1_SUM_006:3 u2:A 0
6 fa_1_SUM_006:3 fa_1_SUM_006:4 281.552895
7 fa_1_SUM_006:4 u3:A 0
8 fa_1_SUM_006:4 fa_1_SUM_006:5 281.552895
9 fa_1_SUM_006:5 u4:A 0
10 fa_1_SUM_006:5 fa_1_SUM_006:6 281.552895
11 fa_1_SUM_006:6 u5:A 0
12 fa_1_SUM_006:6 fa_1_SUM_006:7 281.552895
13 fa_1_SUM_006:7 u6:B 0
14 fa_1_SUM_006:7 fa_1_SUM_006:8 281.552895
15 fa_1_SUM_006:8 u7:B 0
16 fa_1_SUM_006:8 fa_1_SUM_006:9 281.552895
17 fa_1_SUM_006:9 u8:A 0
18 fa_1_SUM_006:9 fa_1_SUM_006:10 281.552895
19 fa_1_SUM_006:10 u9:A 0
20 fa_1_SUM_006:10 fa_1_SUM_006:11 281.552895
21 fa_1_SUM_006:11 u10:A 0
22 fa_1_SUM_006:11 fa_1_SUM_006:12 281.552895
23 fa_1_SUM_006:12 u11:A 0
24 fa_1_SUM_006:12 fa_1_SUM_006:13 281.552895
25 fa_1_SUM_006:13 u12:A 0
26 fa_1_SUM_006:13 fa_1_SUM_006:14 281.552895
27 fa_1_SUM_006:14 u13:A 0
28 fa_1_SUM_006:14 fa_1_SUM_006:15 281.552895
29 fa_1_SUM_006:15 u14:B 0
30 fa_1_SUM_006:15 fa_1_SUM_006:16 281.552895
31 fa_1_SUM_006:16 u15:A 0
32 fa_1_SUM_006:16 fa_1_SUM_006:17 281.552895
33 fa_1_SUM_006:17 u16:B 0
34 fa_1_SUM_006:17 fa_1_SUM_006:18 281.552895
35 fa_1_SUM_006:18 u17:B 0
36 fa_1_SUM_006:18 fa_1_SUM_006:19 281.552895
37 fa_1_SUM_006:19 u18:A 0
38 fa_1_SUM_006:19 fa_1_SUM_006:20 281.552895
39 fa_1_SUM_006:20 u19:A 0
40 fa_1_SUM_006:20 fa_1_SUM_006:21 281.552895
41 fa_1_SUM_006:21 u20:B 0
42 fa_1_SUM_006:21 fa_1_SUM_006:22 281.552895
43 fa_1_SUM_006:22 u21:B 0
44 fa_1_SUM_006:22 fa_1_SUM_006:23 281.552895
45 fa_1_SUM_006:23 u22:A 0
46 fa_1_SUM_006:23 fa_1_SUM_006:24 281.552895
47 fa_1_SUM_006:24 u23:B 0
48 fa_1_SUM_006:24 fa_1_SUM_006:25 281.552895
49 fa_1_SUM_006:25 u24:A 0
50 fa_1_SUM_006:25 fa_1_SUM_006:26 281.552895
51 fa_1_SUM_006:26 u25:A 0
52 fa_1_SUM_006:26 fa_1_SUM_006:27 281.552895
53 fa_1_SUM_006:27 u26:B 0
54 fa_1_SUM_006:27 fa_1_SUM_006:28 281.552895
55 fa_1_SUM_006:28 u27:A 0
56 fa_1_SUM_006:28 fa_1_SUM_006:29 281.552895
57 fa_1_SUM_006:29 u28:B 0
58 fa_1_SUM_006:29 fa_1_SUM_006:30 281.552895
59 fa_1_SUM_006:30 u29:A 0
60 fa_1_SUM_006:30 fa_1_SUM_006:31 281.552895
61 fa_1_SUM_006:31 u30:B 0
62 fa_1_SUM_006:31 fa_1_SUM_006:32 281.552895
63 fa_1_SUM_006:32 u31:A 0
64 fa_1_SUM_006:32 fa_1_SUM_006:33 281.552895
65 fa_1_SUM_006:33 u32:B 0
66 fa_1_SUM_006:33 fa_1_SUM_006:34 281.552895
67 fa_1_SUM_006:34 u33:A 0
68 fa_1_SUM_006:34 fa_1_SUM_006:35 281.552895
69 fa_1_SUM_006:35 u34:B 0
70 fa_1_SUM_006:35 fa_1_SUM_006:36 281.552895
71 fa_1_SUM_006:36 u35:A 0
*END
