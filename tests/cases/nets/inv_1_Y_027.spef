// Written by abceff nets -seed 1
// Case net inv_1_Y_027: inv_1 Y driving a chain of fanout 35 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_027"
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

*D_NET inv_1_Y_027 4.57825049
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand3_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:C I *D sky130_fd_sc_hd__nand3_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:B I *D sky130_fd_sc_hd__nand2_1
*I u21:B I *D sky130_fd_sc_hd__xnor2_1
*I u22:A I *D sky130_fd_sc_hd__nand2_1
*I u23:B I *D sky130_fd_sc_hd__xnor2_1
*I u24:B I *D sky130_fd_sc_hd__nand2_1
*I u25:B I *D sky130_fd_sc_hd__nand2_1
*I u26:A I *D sky130_fd_sc_hd__nand2_1
*I u27:B I *D sky130_fd_sc_hd__xnor2_1
*I u28:B I *D sky130_fd_sc_hd__nand2_1
*I u29:B I *D sky130_fd_sc_hd__nand2_1
*I u30:B I *D sky130_fd_sc_hd__nand2_1
*I u31:A I *D sky130_fd_sc_hd__nand3_1
*I u32:B I *D sky130_fd_sc_hd__nand2_1
*I u33:B I *D sky130_fd_sc_hd__nand2_1
*I u34:B I *D sky130_fd_sc_hd__nand2_1
*I u35:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_027:1 0.0654035784
2 inv_1_Y_027:2 0.130807157
3 inv_1_Y_027:3 0.130807157
4 inv_1_Y_027:4 0.130807157
5 inv_1_Y_027:5 0.130807157
6 inv_1_Y_027:6 0.130807157
7 inv_1_Y_027:7 0.130807157
8 inv_1_Y_027:8 0.130807157
9 inv_1_Y_027:9 0.130807157
10 inv_1_Y_027:10 0.130807157
11 inv_1_Y_027:11 0.130807157
12 inv_1_Y_027:12 0.130807157
13 inv_1_Y_027:13 0.130807157
14 inv_1_Y_027:14 0.130807157
15 inv_1_Y_027:15 0.130807157
16 inv_1_Y_027:16 0.130807157
17 inv_1_Y_027:17 0.130807157
18 inv_1_Y_027:18 0.130807157
19 inv_1_Y_027:19 0.130807157
20 inv_1_Y_027:20 0.130807157
21 inv_1_Y_027:21 0.130807157
22 inv_1_Y_027:22 0.130807157
23 inv_1_Y_027:23 0.130807157
24 inv_1_Y_027:24 0.130807157
25 inv_1_Y_027:25 0.130807157
26 inv_1_Y_027:26 0.130807157
27 inv_1_Y_027:27 0.130807157
28 inv_1_Y_027:28 0.130807157
29 inv_1_Y_027:29 0.130807157
30 inv_1_Y_027:30 0.130807157
31 inv_1_Y_027:31 0.130807157
32 inv_1_Y_027:32 0.130807157
33 inv_1_Y_027:33 0.130807157
34 inv_1_Y_027:34 0.130807157
35 inv_1_Y_027:35 0.130807157
36 inv_1_Y_027:36 0.0654035784
*RES
1 u0:Y inv_1_Y_027:1 0
2 inv_1_Y_027:1 inv_1_Y_027:2 112.326825
3 inv_1_Y_027:2 u1:C 0
4 inv_1_Y_027:2 inv_1_Y_027:3 112.326825
5 inv_1_Y_027:3 u2:A 0
6 inv_1_Y_027:3 inv_1_Y_027:4 112.326825
7 inv_1_Y_027:4 u3:A 0
8 inv_1_Y_027:4 inv_1_Y_027:5 112.326825
9 inv_1_Y_027:5 u4:B 0
10 inv_1_Y_027:5 inv_1_Y_027:6 112.326825
11 inv_1_Y_027:6 u5:A 0
12 inv_1_Y_027:6 inv_1_Y_027:7 112.326825
13 inv_1_Y_027:7 u6:A 0
14 inv_1_Y_027:7 inv_1_Y_027:8 112.326825
15 inv_1_Y_027:8 u7:B 0
16 inv_1_Y_027:8 inv_1_Y_027:9 112.326825
17 inv_1_Y_027:9 u8:C 0
18 inv_1_Y_027:9 inv_1_Y_027:10 112.326825
19 inv_1_Y_027:10 u9:B 0
20 inv_1_Y_027:10 inv_1_Y_027:11 112.326825
21 inv_1_Y_027:11 u10:A 0
22 inv_1_Y_027:11 inv_1_Y_027:12 112.326825
23 inv_1_Y_027:12 u11:B 0
24 inv_1_Y_027:12 inv_1_Y_027:13 112.326825
25 inv_1_Y_027:13 u12:B 0
26 inv_1_Y_027:13 inv_1_Y_027:14 112.326825
27 inv_1_Y_027:14 u13:B 0
28 inv_1_Y_027:14 inv_1_Y_027:15 112.326825
29 inv_1_Y_027:15 u14:B 0
30 inv_1_Y_027:15 inv_1_Y_027:16 112.326825
31 inv_1_Y_027:16 u15:A 0
32 inv_1_Y_027:16 inv_1_Y_027:17 112.326825
33 inv_1_Y_027:17 u16:B 0
34 inv_1_Y_027:17 inv_1_Y_027:18 112.326825
35 inv_1_Y_027:18 u17:B 0
36 inv_1_Y_027:18 inv_1_Y_027:19 112.326825
37 inv_1_Y_027:19 u18:A 0
38 inv_1_Y_027:19 inv_1_Y_027:20 112.326825
39 inv_1_Y_027:20 u19:B 0
40 inv_1_Y_027:20 inv_1_Y_027:21 112.326825
41 inv_1_Y_027:21 u20:B 0
42 inv_1_Y_027:21 inv_1_Y_027:22 112.326825
43 inv_1_Y_027:22 u21:B 0
44 inv_1_Y_027:22 inv_1_Y_027:23 112.326825
45 inv_1_Y_027:23 u22:A 0
46 inv_1_Y_027:23 inv_1_Y_027:24 112.326825
47 inv_1_Y_027:24 u23:B 0
48 inv_1_Y_027:24 inv_1_Y_027:25 112.326825
49 inv_1_Y_027:25 u24:B 0
50 inv_1_Y_027:25 inv_1_Y_027:26 112.326825
51 inv_1_Y_027:26 u25:B 0
52 inv_1_Y_027:26 inv_1_Y_027:27 112.326825
53 inv_1_Y_027:27 u26:A 0
54 inv_1_Y_027:27 inv_1_Y_027:28 112.326825
55 inv_1_Y_027:28 u27:B 0
56 inv_1_Y_027:28 inv_1_Y_027:29 112.326825
57 inv_1_Y_027:29 u28:B 0
58 inv_1_Y_027:29 inv_1_Y_027:30 112.326825
59 inv_1_Y_027:30 u29:B 0
60 inv_1_Y_027:30 inv_1_Y_027:31 112.326825
61 inv_1_Y_027:31 u30:B 0
62 inv_1_Y_027:31 inv_1_Y_027:32 112.326825
63 inv_1_Y_027:32 u31:A 0
64 inv_1_Y_027:32 inv_1_Y_027:33 112.326825
65 inv_1_Y_027:33 u32:B 0
66 inv_1_Y_027:33 inv_1_Y_027:34 112.326825
67 inv_1_Y_027:34 u33:B 0
68 inv_1_Y_027:34 inv_1_Y_027:35 112.326825
69 inv_1_Y_027:35 u34:B 0
70 inv_1_Y_027:35 inv_1_Y_027:36 112.326825
71 inv_1_Y_027:36 u35:A 0
*END
