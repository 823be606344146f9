// Written by abceff nets -seed 1
// Case net fa_1_COUT_005: fa_1 COUT driving a chain of fanout 35 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_005"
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

*D_NET fa_1_COUT_005 4.41766644
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:A I *D sky130_fd_sc_hd__nand2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:A I *D sky130_fd_sc_hd__nand2_1
*I u21:A I *D sky130_fd_sc_hd__xnor2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__nand2_1
*I u24:B I *D sky130_fd_sc_hd__nand2_1
*I u25:A I *D sky130_fd_sc_hd__nand2_1
*I u26:B I *D sky130_fd_sc_hd__nand2_1
*I u27:B I *D sky130_fd_sc_hd__nand2_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__nand2_1
*I u30:B I *D sky130_fd_sc_hd__nand2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:A I *D sky130_fd_sc_hd__xnor2_1
*I u33:B I *D sky130_fd_sc_hd__xnor2_1
*I u34:B I *D sky130_fd_sc_hd__nand2_1
*I u35:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_005:1 0.0631095206
2 fa_1_COUT_005:2 0.126219041
3 fa_1_COUT_005:3 0.126219041
4 fa_1_COUT_005:4 0.126219041
5 fa_1_COUT_005:5 0.126219041
6 fa_1_COUT_005:6 0.126219041
7 fa_1_COUT_005:7 0.126219041
8 fa_1_COUT_005:8 0.126219041
9 fa_1_COUT_005:9 0.126219041
10 fa_1_COUT_005:10 0.126219041
11 fa_1_COUT_005:11 0.126219041
12 fa_1_COUT_005:12 0.126219041
13 fa_1_COUT_005:13 0.126219041
14 fa_1_COUT_005:14 0.126219041
15 fa_1_COUT_005:15 0.126219041
16 fa_1_COUT_005:16 0.126219041
17 fa_1_COUT_005:17 0.126219041
18 fa_1_COUT_005:18 0.126219041
19 fa_1_COUT_005:19 0.126219041
20 fa_1_COUT_005:20 0.126219041
21 fa_1_COUT_005:21 0.126219041
22 fa_1_COUT_005:22 0.126219041
23 fa_1_COUT_005:23 0.126219041
24 fa_1_COUT_005:24 0.126219041
25 fa_1_COUT_005:25 0.126219041
26 fa_1_COUT_005:26 0.126219041
27 fa_1_COUT_005:27 0.126219041
28 fa_1_COUT_005:28 0.126219041
29 fa_1_COUT_005:29 0.126219041
30 fa_1_COUT_005:30 0.126219041
31 fa_1_COUT_005:31 0.126219041
32 fa_1_COUT_005:32 0.126219041
33 fa_1_COUT_005:33 0.126219041
34 fa_1_COUT_005:34 0.126219041
35 fa_1_COUT_005:35 0.126219041
36 fa_1_COUT_005:36 0.0631095206
*RES
1 u0:COUT fa_1_COUT_005:1 0
2 fa_1_COUT_005:1 fa_1_COUT_005:2 108.386915
3 fa_1_COUT_005:2 u1:A 0
4 fa_1_COUT_005:2 fa_1_COUT_005:3 108.386915
5 fa_1_COUT_005:3 u2:A 0
6 fa_1_COUT_005:3 fa_1_COUT_005:4 108.386915
7 fa_1_COUT_005:4 u3:A 0
8 fa_1_COUT_005:4 fa_1_COUT_005:5 108.386915
9 fa_1_COUT_005:5 u4:A 0
10 fa_1_COUT_005:5 fa_1_COUT_005:6 108.386915
11 fa_1_COUT_005:6 u5:A 0
12 fa_1_COUT_005:6 fa_1_COUT_005:7 108.386915
13 fa_1_COUT_005:7 u6:B 0
14 fa_1_COUT_005:7 fa_1_COUT_005:8 108.386915
15 fa_1_COUT_005:8 u7:A 0
16 fa_1_COUT_005:8 fa_1_COUT_005:9 108.386915
17 fa_1_COUT_005:9 u8:A 0
18 fa_1_COUT_005:9 fa_1_COUT_005:10 108.386915
19 fa_1_COUT_005:10 u9:B 0
20 fa_1_COUT_005:10 fa_1_COUT_005:11 108.386915
21 fa_1_COUT_005:11 u10:B 0
22 fa_1_COUT_005:11 fa_1_COUT_005:12 108.386915
23 fa_1_COUT_005:12 u11:A 0
24 fa_1_COUT_005:12 fa_1_COUT_005:13 108.386915
25 fa_1_COUT_005:13 u12:B 0
26 fa_1_COUT_005:13 fa_1_COUT_005:14 108.386915
27 fa_1_COUT_005:14 u13:B 0
28 fa_1_COUT_005:14 fa_1_COUT_005:15 108.386915
29 fa_1_COUT_005:15 u14:B 0
30 fa_1_COUT_005:15 fa_1_COUT_005:16 108.386915
31 fa_1_COUT_005:16 u15:A 0
32 fa_1_COUT_005:16 fa_1_COUT_005:17 108.386915
33 fa_1_COUT_005:17 u16:B 0
34 fa_1_COUT_005:17 fa_1_COUT_005:18 108.386915
35 fa_1_COUT_005:18 u17:A 0
36 fa_1_COUT_005:18 fa_1_COUT_005:19 108.386915
37 fa_1_COUT_005:19 u18:A 0
38 fa_1_COUT_005:19 fa_1_COUT_005:20 108.386915
39 fa_1_COUT_005:20 u19:B 0
40 fa_1_COUT_005:20 fa_1_COUT_005:21 108.386915
41 fa_1_COUT_005:21 u20:A 0
42 fa_1_COUT_005:21 fa_1_COUT_005:22 108.386915
43 fa_1_COUT_005:22 u21:A 0
44 fa_1_COUT_005:22 fa_1_COUT_005:23 108.386915
45 fa_1_COUT_005:23 u22:B 0
46 fa_1_COUT_005:23 fa_1_COUT_005:24 108.386915
47 fa_1_COUT_005:24 u23:B 0
48 fa_1_COUT_005:24 fa_1_COUT_005:25 108.386915
49 fa_1_COUT_005:25 u24:B 0
50 fa_1_COUT_005:25 fa_1_COUT_005:26 108.386915
51 fa_1_COUT_005:26 u25:A 0
52 fa_1_COUT_005:26 fa_1_COUT_005:27 108.386915
53 fa_1_COUT_005:27 u26:B 0
54 fa_1_COUT_005:27 fa_1_COUT_005:28 108.386915
55 fa_1_COUT_005:28 u27:B 0
56 fa_1_COUT_005:28 fa_1_COUT_005:29 108.386915
57 fa_1_COUT_005:29 u28:A 0
58 fa_1_COUT_005:29 fa_1_COUT_005:30 108.386915
59 fa_1_COUT_005:30 u29:A 0
60 fa_1_COUT_005:30 fa_1_COUT_005:31 108.386915
61 fa_1_COUT_005:31 u30:B 0
62 fa_1_COUT_005:31 fa_1_COUT_005:32 108.386915
63 fa_1_COUT_005:32 u31:A 0
64 fa_1_COUT_005:32 fa_1_COUT_005:33 108.386915
65 fa_1_COUT_005:33 u32:A 0
66 fa_1_COUT_005:33 fa_1_COUT_005:34 108.386915
67 fa_1_COUT_005:34 u33:B 0
68 fa_1_COUT_005:34 fa_1_COUT_005:35 108.386915
69 fa_1_COUT_005:35 u34:B 0
70 fa_1_COUT_005:35 fa_1_COUT_005:36 108.386915
71 fa_1_COUT_005:36 u35:A 0
*END
