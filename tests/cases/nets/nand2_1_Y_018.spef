// Written by abceff nets -seed 1
// Case net nand2_1_Y_018: nand2_1 Y driving a chain of fanout 35 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_018"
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

*D_NET nand2_1_Y_018 20.5635656
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand3_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:B I *D sky130_fd_sc_hd__nand2_1
*I u18:B I *D sky130_fd_sc_hd__xnor2_1
*I u19:A I *D sky130_fd_sc_hd__nand2_1
*I u20:B I *D sky130_fd_sc_hd__nand2_1
*I u21:A I *D sky130_fd_sc_hd__nand2_1
*I u22:A I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__xnor2_1
*I u24:A I *D sky130_fd_sc_hd__xnor2_1
*I u25:A I *D sky130_fd_sc_hd__nand2_1
*I u26:B I *D sky130_fd_sc_hd__xnor2_1
*I u27:B I *D sky130_fd_sc_hd__nand2_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__xnor2_1
*I u30:A I *D sky130_fd_sc_hd__nand2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:B I *D sky130_fd_sc_hd__nand2_1
*I u33:A I *D sky130_fd_sc_hd__xnor2_1
*I u34:B I *D sky130_fd_sc_hd__xnor2_1
*I u35:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_018:1 0.293765223
2 nand2_1_Y_018:2 0.587530445
3 nand2_1_Y_018:3 0.587530445
4 nand2_1_Y_018:4 0.587530445
5 nand2_1_Y_018:5 0.587530445
6 nand2_1_Y_018:6 0.587530445
7 nand2_1_Y_018:7 0.587530445
8 nand2_1_Y_018:8 0.587530445
9 nand2_1_Y_018:9 0.587530445
10 nand2_1_Y_018:10 0.587530445
11 nand2_1_Y_018:11 0.587530445
12 nand2_1_Y_018:12 0.587530445
13 nand2_1_Y_018:13 0.587530445
14 nand2_1_Y_018:14 0.587530445
15 nand2_1_Y_018:15 0.587530445
16 nand2_1_Y_018:16 0.587530445
17 nand2_1_Y_018:17 0.587530445
18 nand2_1_Y_018:18 0.587530445
19 nand2_1_Y_018:19 0.587530445
20 nand2_1_Y_018:20 0.587530445
21 nand2_1_Y_018:21 0.587530445
22 nand2_1_Y_018:22 0.587530445
23 nand2_1_Y_018:23 0.587530445
24 nand2_1_Y_018:24 0.587530445
25 nand2_1_Y_018:25 0.587530445
26 nand2_1_Y_018:26 0.587530445
27 nand2_1_Y_018:27 0.587530445
28 nand2_1_Y_018:28 0.587530445
29 nand2_1_Y_018:29 0.587530445
30 nand2_1_Y_018:30 0.587530445
31 nand2_1_Y_018:31 0.587530445
32 nand2_1_Y_018:32 0.587530445
33 nand2_1_Y_018:33 0.587530445
34 nand2_1_Y_018:34 0.587530445
35 nand2_1_Y_018:35 0.587530445
36 nand2_1_Y_018:36 0.293765223
*RES
1 u0:Y nand2_1_Y_018:1 0
2 nand2_1_Y_018:1 nand2_1_Y_018:2 504.524609
3 nand2_1_Y_018:2 u1:A 0
4 nand2_1_Y_018:2 nand2_1_Y_018:3 504.524609
5 nand2_1_Y_018:3 u2:A 0
6 nand2_1_Y_018:3 nand2_1_Y_018:4 504.524609
7 nand2_1_Y_018:4 u3:A 0
8 nand2_1_Y_018:4 nand2_1_Y_018:5 504.524609
9 nand2_1_Y_018:5 u4:A 0
10 nand2_1_Y_018:5 nand2_1_Y_018:6 504.524609
11 nand2_1_Y_018:6 u5:B 0
12 nand2_1_Y_018:6 nand2_1_Y_018:7 504.524609
13 nand2_1_Y_018:7 u6:A 0
14 nand2_1_Y_018:7 nand2_1_Y_018:8 504.524609
15 nand2_1_Y_018:8 u7:B 0
16 nand2_1_Y_018:8 nand2_1_Y_018:9 504.524609
17 nand2_1_Y_018:9 u8:A 0
18 nand2_1_Y_018:9 nand2_1_Y_018:10 504.524609
19 nand2_1_Y_018:10 u9:A 0
20 nand2_1_Y_018:10 nand2_1_Y_018:11 504.524609
21 nand2_1_Y_018:11 u10:A 0
22 nand2_1_Y_018:11 nand2_1_Y_018:12 504.524609
23 nand2_1_Y_018:12 u11:B 0
24 nand2_1_Y_018:12 nand2_1_Y_018:13 504.524609
25 nand2_1_Y_018:13 u12:A 0
26 nand2_1_Y_018:13 nand2_1_Y_018:14 504.524609
27 nand2_1_Y_018:14 u13:B 0
28 nand2_1_Y_018:14 nand2_1_Y_018:15 504.524609
29 nand2_1_Y_018:15 u14:A 0
30 nand2_1_Y_018:15 nand2_1_Y_018:16 504.524609
31 nand2_1_Y_018:16 u15:B 0
32 nand2_1_Y_018:16 nand2_1_Y_018:17 504.524609
33 nand2_1_Y_018:17 u16:B 0
34 nand2_1_Y_018:17 nand2_1_Y_018:18 504.524609
35 nand2_1_Y_018:18 u17:B 0
36 nand2_1_Y_018:18 nand2_1_Y_018:19 504.524609
37 nand2_1_Y_018:19 u18:B 0
38 nand2_1_Y_018:19 nand2_1_Y_018:20 504.524609
39 nand2_1_Y_018:20 u19:A 0
40 nand2_1_Y_018:20 nand2_1_Y_018:21 504.524609
41 nand2_1_Y_018:21 u20:B 0
42 nand2_1_Y_018:21 nand2_1_Y_018:22 504.524609
43 nand2_1_Y_018:22 u21:A 0
44 nand2_1_Y_018:22 nand2_1_Y_018:23 504.524609
45 nand2_1_Y_018:23 u22:A 0
46 nand2_1_Y_018:23 nand2_1_Y_018:24 504.524609
47 nand2_1_Y_018:24 u23:B 0
48 nand2_1_Y_018:24 nand2_1_Y_018:25 504.524609
49 nand2_1_Y_018:25 u24:A 0
50 nand2_1_Y_018:25 nand2_1_Y_018:26 504.524609
51 nand2_1_Y_018:26 u25:A 0
52 nand2_1_Y_018:26 nand2_1_Y_018:27 504.524609
53 nand2_1_Y_018:27 u26:B 0
54 nand2_1_Y_018:27 nand2_1_Y_018:28 504.524609
55 nand2_1_Y_018:28 u27:B 0
56 nand2_1_Y_018:28 nand2_1_Y_018:29 504.524609
57 nand2_1_Y_018:29 u28:A 0
58 nand2_1_Y_018:29 nand2_1_Y_018:30 504.524609
59 nand2_1_Y_018:30 u29:A 0
60 nand2_1_Y_018:30 nand2_1_Y_018:31 504.524609
61 nand2_1_Y_018:31 u30:A 0
62 nand2_1_Y_018:31 nand2_1_Y_018:32 504.524609
63 nand2_1_Y_018:32 u31:A 0
64 nand2_1_Y_018:32 nand2_1_Y_018:33 504.524609
65 nand2_1_Y_018:33 u32:B 0
66 nand2_1_Y_018:33 nand2_1_Y_018:34 504.524609
67 nand2_1_Y_018:34 u33:A 0
68 nand2_1_Y_018:34 nand2_1_Y_018:35 504.524609
69 nand2_1_Y_018:35 u34:B 0
70 nand2_1_Y_018:35 nand2_1_Y_018:36 504.524609
71 nand2_1_Y_018:36 u35:B 0
*END
