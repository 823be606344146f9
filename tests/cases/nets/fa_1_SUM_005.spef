// Written by abceff nets -seed 1
// Case net fa_1_SUM_005: fa_1 SUM driving a chain of fanout 35 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_005"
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

*D_NET fa_1_SUM_005 3.28335685
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:C I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:C I *D sky130_fd_sc_hd__nand3_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:C I *D sky130_fd_sc_hd__nand3_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:B I *D sky130_fd_sc_hd__nand2_1
*I u19:B I *D sky130_fd_sc_hd__nand2_1
*I u20:A I *D sky130_fd_sc_hd__xnor2_1
*I u21:A I *D sky130_fd_sc_hd__xnor2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:A I *D sky130_fd_sc_hd__nand3_1
*I u25:B I *D sky130_fd_sc_hd__xnor2_1
*I u26:A I *D sky130_fd_sc_hd__xnor2_1
*I u27:A I *D sky130_fd_sc_hd__xnor2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__xnor2_1
*I u30:A I *D sky130_fd_sc_hd__nand2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:A I *D sky130_fd_sc_hd__nand2_1
*I u33:A I *D sky130_fd_sc_hd__xnor2_1
*I u34:A I *D sky130_fd_sc_hd__nand2_1
*I u35:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_005:1 0.0469050978
2 fa_1_SUM_005:2 0.0938101956
3 fa_1_SUM_005:3 0.0938101956
4 fa_1_SUM_005:4 0.0938101956
5 fa_1_SUM_005:5 0.0938101956
6 fa_1_SUM_005:6 0.0938101956
7 fa_1_SUM_005:7 0.0938101956
8 fa_1_SUM_005:8 0.0938101956
9 fa_1_SUM_005:9 0.0938101956
10 fa_1_SUM_005:10 0.0938101956
11 fa_1_SUM_005:11 0.0938101956
12 fa_1_SUM_005:12 0.0938101956
13 fa_1_SUM_005:13 0.0938101956
14 fa_1_SUM_005:14 0.0938101956
15 fa_1_SUM_005:15 0.0938101956
16 fa_1_SUM_005:16 0.0938101956
17 fa_1_SUM_005:17 0.0938101956
18 fa_1_SUM_005:18 0.0938101956
19 fa_1_SUM_005:19 0.0938101956
20 fa_1_SUM_005:20 0.0938101956
21 fa_1_SUM_005:21 0.0938101956
22 fa_1_SUM_005:22 0.0938101956
23 fa_1_SUM_005:23 0.0938101956
24 fa_1_SUM_005:24 0.0938101956
25 fa_1_SUM_005:25 0.0938101956
26 fa_1_SUM_005:26 0.0938101956
27 fa_1_SUM_005:27 0.0938101956
28 fa_1_SUM_005:28 0.0938101956
29 fa_1_SUM_005:29 0.0938101956
30 fa_1_SUM_005:30 0.0938101956
31 fa_1_SUM_005:31 0.0938101956
32 fa_1_SUM_005:32 0.0938101956
33 fa_1_SUM_005:33 0.0938101956
34 fa_1_SUM_005:34 0.0938101956
35 fa_1_SUM_005:35 0.0938101956
36 fa_1_SUM_005:36 0.0469050978
*RES
1 u0:SUM fa_1_SUM_005:1 0
2 fa_1_SUM_005:1 fa_1_SUM_005:2 80.5567653
3 fa_1_SUM_005:2 u1:A 0
4 fa_1_SUM_005:2 fa_1_SUM_005:3 80.5567653
5 fa_1_SUM_005:3 u2:A 0
6 fa_1_SUM_005:3 fa_1_SUM_005:4 80.5567653
7 fa_1_SUM_005:4 u3:C 0
8 fa_1_SUM_005:4 fa_1_SUM_005:5 80.5567653
9 fa_1_SUM_005:5 u4:B 0
10 fa_1_SUM_005:5 fa_1_SUM_005:6 80.5567653
11 fa_1_SUM_005:6 u5:B 0
12 fa_1_SUM_005:6 fa_1_SUM_005:7 80.5567653
13 fa_1_SUM_005:7 u6:A 0
14 fa_1_SUM_005:7 fa_1_SUM_005:8 80.5567653
15 fa_1_SUM_005:8 u7:C 0
16 fa_1_SUM_005:8 fa_1_SUM_005:9 80.5567653
17 fa_1_SUM_005:9 u8:B 0
18 fa_1_SUM_005:9 fa_1_SUM_005:10 80.5567653
19 fa_1_SUM_005:10 u9:B 0
20 fa_1_SUM_005:10 fa_1_SUM_005:11 80.5567653
21 fa_1_SUM_005:11 u10:A 0
22 fa_1_SUM_005:11 fa_1_SUM_005:12 80.5567653
23 fa_1_SUM_005:12 u11:B 0
24 fa_1_SUM_005:12 fa_1_SUM_005:13 80.5567653
25 fa_1_SUM_005:13 u12:A 0
26 fa_1_SUM_005:13 fa_1_SUM_005:14 80.5567653
27 fa_1_SUM_005:14 u13:A 0
28 fa_1_SUM_005:14 fa_1_SUM_005:15 80.5567653
29 fa_1_SUM_005:15 u14:A 0
30 fa_1_SUM_005:15 fa_1_SUM_005:16 80.5567653
31 fa_1_SUM_005:16 u15:C 0
32 fa_1_SUM_005:16 fa_1_SUM_005:17 80.5567653
33 fa_1_SUM_005:17 u16:B 0
34 fa_1_SUM_005:17 fa_1_SUM_005:18 80.5567653
35 fa_1_SUM_005:18 u17:B 0
36 fa_1_SUM_005:18 fa_1_SUM_005:19 80.5567653
37 fa_1_SUM_005:19 u18:B 0
38 fa_1_SUM_005:19 fa_1_SUM_005:20 80.5567653
39 fa_1_SUM_005:20 u19:B 0
40 fa_1_SUM_005:20 fa_1_SUM_005:21 80.5567653
41 fa_1_SUM_005:21 u20:A 0
42 fa_1_SUM_005:21 fa_1_SUM_005:22 80.5567653
43 fa_1_SUM_005:22 u21:A 0
44 fa_1_SUM_005:22 fa_1_SUM_005:23 80.5567653
45 fa_1_SUM_005:23 u22:B 0
46 fa_1_SUM_005:23 fa_1_SUM_005:24 80.5567653
47 fa_1_SUM_005:24 u23:A 0
48 fa_1_SUM_005:24 fa_1_SUM_005:25 80.5567653
49 fa_1_SUM_005:25 u24:A 0
50 fa_1_SUM_005:25 fa_1_SUM_005:26 80.5567653
51 fa_1_SUM_005:26 u25:B 0
52 fa_1_SUM_005:26 fa_1_SUM_005:27 80.5567653
53 fa_1_SUM_005:27 u26:A 0
54 fa_1_SUM_005:27 fa_1_SUM_005:28 80.5567653
55 fa_1_SUM_005:28 u27:A 0
56 fa_1_SUM_005:28 fa_1_SUM_005:29 80.5567653
57 fa_1_SUM_005:29 u28:B 0
58 fa_1_SUM_005:29 fa_1_SUM_005:30 80.5567653
59 fa_1_SUM_005:30 u29:B 0
60 fa_1_SUM_005:30 fa_1_SUM_005:31 80.5567653
61 fa_1_SUM_005:31 u30:A 0
62 fa_1_SUM_005:31 fa_1_SUM_005:32 80.5567653
63 fa_1_SUM_005:32 u31:A 0
64 fa_1_SUM_005:32 fa_1_SUM_005:33 80.5567653
65 fa_1_SUM_005:33 u32:A 0
66 fa_1_SUM_005:33 fa_1_SUM_005:34 80.5567653
67 fa_1_SUM_005:34 u33:A 0
68 fa_1_SUM_005:34 fa_1_SUM_005:35 80.5567653
69 fa_1_SUM_005:35 u34:A 0
70 fa_1_SUM_005:35 fa_1_SUM_005:36 80.5567653
71 fa_1_SUM_005:36 u35:A 0
*END
