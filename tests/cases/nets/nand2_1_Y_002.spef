// Written by abceff nets -seed 1
// Case net nand2_1_Y_002: nand2_1 Y driving a star of fanout 35 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_002"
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

*D_NET nand2_1_Y_002 4.4215901
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:B I *D sky130_fd_sc_hd__nand2_1
*I u18:A I *D sky130_fd_sc_hd__nand2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:A I *D sky130_fd_sc_hd__xnor2_1
*I u21:B I *D sky130_fd_sc_hd__nand2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:B I *D sky130_fd_sc_hd__xnor2_1
*I u25:A I *D sky130_fd_sc_hd__xnor2_1
*I u26:B I *D sky130_fd_sc_hd__xnor2_1
*I u27:B I *D sky130_fd_sc_hd__nand2_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__nand2_1
*I u30:A I *D sky130_fd_sc_hd__xnor2_1
*I u31:A I *D sky130_fd_sc_hd__nand3_1
*I u32:B I *D sky130_fd_sc_hd__nand2_1
*I u33:A I *D sky130_fd_sc_hd__nand3_1
*I u34:A I *D sky130_fd_sc_hd__xnor2_1
*I u35:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand2_1_Y_002:1 2.21079505
2 nand2_1_Y_002:2 0.0631655728
3 nand2_1_Y_002:3 0.0631655728
4 nand2_1_Y_002:4 0.0631655728
5 nand2_1_Y_002:5 0.0631655728
6 nand2_1_Y_002:6 0.0631655728
7 nand2_1_Y_002:7 0.0631655728
8 nand2_1_Y_002:8 0.0631655728
9 nand2_1_Y_002:9 0.0631655728
10 nand2_1_Y_002:10 0.0631655728
11 nand2_1_Y_002:11 0.0631655728
12 nand2_1_Y_002:12 0.0631655728
13 nand2_1_Y_002:13 0.0631655728
14 nand2_1_Y_002:14 0.0631655728
15 nand2_1_Y_002:15 0.0631655728
16 nand2_1_Y_002:16 0.0631655728
17 nand2_1_Y_002:17 0.0631655728
18 nand2_1_Y_002:18 0.0631655728
19 nand2_1_Y_002:19 0.0631655728
20 nand2_1_Y_002:20 0.0631655728
21 nand2_1_Y_002:21 0.0631655728
22 nand2_1_Y_002:22 0.0631655728
23 nand2_1_Y_002:23 0.0631655728
24 nand2_1_Y_002:24 0.0631655728
25 nand2_1_Y_002:25 0.0631655728
26 nand2_1_Y_002:26 0.0631655728
27 nand2_1_Y_002:27 0.0631655728
28 nand2_1_Y_002:28 0.0631655728
29 nand2_1_Y_002:29 0.0631655728
30 nand2_1_Y_002:30 0.0631655728
31 nand2_1_Y_002:31 0.0631655728
32 nand2_1_Y_002:32 0.0631655728
33 nand2_1_Y_002:33 0.0631655728
34 nand2_1_Y_002:34 0.0631655728
35 nand2_1_Y_002:35 0.0631655728
36 nand2_1_Y_002:36 0.0631655728
*RES
1 u0:Y nand2_1_Y_002:1 0
2 nand2_1_Y_002:1 nand2_1_Y_002:2 1.33103262
3 nand2_1_Y_002:2 u1:B 0
4 nand2_1_Y_002:1 nand2_1_Y_002:3 1.33103262
5 nand2_1_Y_002:3 u2:B 0
6 nand2_1_Y_002:1 nand2_1_Y_002:4 1.33103262
7 nand2_1_Y_002:4 u3:A 0
8 nand2_1_Y_002:1 nand2_1_Y_002:5 1.33103262
9 nand2_1_Y_002:5 u4:B 0
10 nand2_1_Y_002:1 nand2_1_Y_002:6 1.33103262
11 nand2_1_Y_002:6 u5:A 0
12 nand2_1_Y_002:1 nand2_1_Y_002:7 1.33103262
13 nand2_1_Y_002:7 u6:A 0
14 nand2_1_Y_002:1 nand2_1_Y_002:8 1.33103262
15 nand2_1_Y_002:8 u7:B 0
16 nand2_1_Y_002:1 nand2_1_Y_002:9 1.33103262
17 nand2_1_Y_002:9 u8:B 0
18 nand2_1_Y_002:1 nand2_1_Y_002:10 1.33103262
19 nand2_1_Y_002:10 u9:B 0
20 nand2_1_Y_002:1 nand2_1_Y_002:11 1.33103262
21 nand2_1_Y_002:11 u10:A 0
22 nand2_1_Y_002:1 nand2_1_Y_002:12 1.33103262
23 nand2_1_Y_002:12 u11:A 0
24 nand2_1_Y_002:1 nand2_1_Y_002:13 1.33103262
25 nand2_1_Y_002:13 u12:A 0
26 nand2_1_Y_002:1 nand2_1_Y_002:14 1.33103262
27 nand2_1_Y_002:14 u13:B 0
28 nand2_1_Y_002:1 nand2_1_Y_002:15 1.33103262
29 nand2_1_Y_002:15 u14:A 0
30 nand2_1_Y_002:1 nand2_1_Y_002:16 1.33103262
31 nand2_1_Y_002:16 u15:B 0
32 nand2_1_Y_002:1 nand2_1_Y_002:17 1.33103262
33 nand2_1_Y_002:17 u16:B 0
34 nand2_1_Y_002:1 nand2_1_Y_002:18 1.33103262
35 nand2_1_Y_002:18 u17:B 0
36 nand2_1_Y_002:1 nand2_1_Y_002:19 1.33103262
37 nand2_1_Y_002:19 u18:A 0
38 nand2_1_Y_002:1 nand2_1_Y_002:20 1.33103262
39 nand2_1_Y_002:20 u19:B 0
40 nand2_1_Y_002:1 nand2_1_Y_002:21 1.33103262
41 nand2_1_Y_002:21 u20:A 0
42 nand2_1_Y_002:1 nand2_1_Y_002:22 1.33103262
43 nand2_1_Y_002:22 u21:B 0
44 nand2_1_Y_002:1 nand2_1_Y_002:23 1.33103262
45 nand2_1_Y_002:23 u22:B 0
46 nand2_1_Y_002:1 nand2_1_Y_002:24 1.33103262
47 nand2_1_Y_002:24 u23:A 0
48 nand2_1_Y_002:1 nand2_1_Y_002:25 1.33103262
49 nand2_1_Y_002:25 u24:B 0
50 nand2_1_Y_002:1 nand2_1_Y_002:26 1.33103262
51 nand2_1_Y_002:26 u25:A 0
52 nand2_1_Y_002:1 nand2_1_Y_002:27 1.33103262
53 nand2_1_Y_002:27 u26:B 0
54 nand2_1_Y_002:1 nand2_1_Y_002:28 1.33103262
55 nand2_1_Y_002:28 u27:B 0
56 nand2_1_Y_002:1 nand2_1_Y_002:29 1.33103262
57 nand2_1_Y_002:29 u28:A 0
58 nand2_1_Y_002:1 nand2_1_Y_002:30 1.33103262
59 nand2_1_Y_002:30 u29:B 0
60 nand2_1_Y_002:1 nand2_1_Y_002:31 1.33103262
61 nand2_1_Y_002:31 u30:A 0
62 nand2_1_Y_002:1 nand2_1_Y_002:32 1.33103262
63 nand2_1_Y_002:32 u31:A 0
64 nand2_1_Y_002:1 nand2_1_Y_002:33 1.33103262
65 nand2_1_Y_002:33 u32:B 0
66 nand2_1_Y_002:1 nand2_1_Y_002:34 1.33103262
67 nand2_1_Y_002:34 u33:A 0
68 nand2_1_Y_002:1 nand2_1_Y_002:35 1.33103262
69 nand2_1_Y_002:35 u34:A 0
70 nand2_1_Y_002:1 nand2_1_Y_002:36 1.33103262
71 nand2_1_Y_002:36 u35:A 0
*END
