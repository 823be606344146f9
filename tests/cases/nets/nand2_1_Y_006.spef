// Written by abceff nets -seed 1
// Case net nand2_1_Y_006: nand2_1 Y driving a comb of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_006"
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

*D_NET nand2_1_Y_006 23.4787426
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:C I *D sky130_fd_sc_hd__nand3_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand3_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:C I *D sky130_fd_sc_hd__nand3_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:A I *D sky130_fd_sc_hd__nand2_1
*I u17:B I *D sky130_fd_sc_hd__nand2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__nand2_1
*I u20:B I *D sky130_fd_sc_hd__nand2_1
*I u21:A I *D sky130_fd_sc_hd__xnor2_1
*I u22:C I *D sky130_fd_sc_hd__nand3_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:B I *D sky130_fd_sc_hd__xnor2_1
*I u25:A I *D sky130_fd_sc_hd__nand2_1
*I u26:A I *D sky130_fd_sc_hd__xnor2_1
*I u27:B I *D sky130_fd_sc_hd__nand2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__xnor2_1
*I u30:B I *D sky130_fd_sc_hd__xnor2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand2_1_Y_006:1 0.0407617059
2 nand2_1_Y_006:2 0.407617059
3 nand2_1_Y_006:3 0.326093648
4 nand2_1_Y_006:4 0.407617059
5 nand2_1_Y_006:5 0.326093648
6 nand2_1_Y_006:6 0.407617059
7 nand2_1_Y_006:7 0.326093648
8 nand2_1_Y_006:8 0.407617059
9 nand2_1_Y_006:9 0.326093648
10 nand2_1_Y_006:10 0.407617059
11 nand2_1_Y_006:11 0.326093648
12 nand2_1_Y_006:12 0.407617059
13 nand2_1_Y_006:13 0.326093648
14 nand2_1_Y_006:14 0.407617059
15 nand2_1_Y_006:15 0.326093648
16 nand2_1_Y_006:16 0.407617059
17 nand2_1_Y_006:17 0.326093648
18 nand2_1_Y_006:18 0.407617059
19 nand2_1_Y_006:19 0.326093648
20 nand2_1_Y_006:20 0.407617059
21 nand2_1_Y_006:21 0.326093648
22 nand2_1_Y_006:22 0.407617059
23 nand2_1_Y_006:23 0.326093648
24 nand2_1_Y_006:24 0.407617059
25 nand2_1_Y_006:25 0.326093648
26 nand2_1_Y_006:26 0.407617059
27 nand2_1_Y_006:27 0.326093648
28 nand2_1_Y_006:28 0.407617059
29 nand2_1_Y_006:29 0.326093648
30 nand2_1_Y_006:30 0.407617059
31 nand2_1_Y_006:31 0.326093648
32 nand2_1_Y_006:32 0.407617059
33 nand2_1_Y_006:33 0.326093648
34 nand2_1_Y_006:34 0.407617059
35 nand2_1_Y_006:35 0.326093648
36 nand2_1_Y_006:36 0.407617059
37 nand2_1_Y_006:37 0.326093648
38 nand2_1_Y_006:38 0.407617059
39 nand2_1_Y_006:39 0.326093648
40 nand2_1_Y_006:40 0.407617059
41 nand2_1_Y_006:41 0.326093648
42 nand2_1_Y_006:42 0.407617059
43 nand2_1_Y_006:43 0.326093648
44 nand2_1_Y_006:44 0.407617059
45 nand2_1_Y_006:45 0.326093648
46 nand2_1_Y_006:46 0.407617059
47 nand2_1_Y_006:47 0.326093648
48 nand2_1_Y_006:48 0.407617059
49 nand2_1_Y_006:49 0.326093648
50 nand2_1_Y_006:50 0.407617059
51 nand2_1_Y_006:51 0.326093648
52 nand2_1_Y_006:52 0.407617059
53 nand2_1_Y_006:53 0.326093648
54 nand2_1_Y_006:54 0.407617059
55 nand2_1_Y_006:55 0.326093648
56 nand2_1_Y_006:56 0.407617059
57 nand2_1_Y_006:57 0.326093648
58 nand2_1_Y_006:58 0.407617059
59 nand2_1_Y_006:59 0.326093648
60 nand2_1_Y_006:60 0.407617059
61 nand2_1_Y_006:61 0.326093648
62 nand2_1_Y_006:62 0.407617059
63 nand2_1_Y_006:63 0.326093648
64 nand2_1_Y_006:64 0.366855354
65 nand2_1_Y_006:65 0.326093648
*RES
1 u0:Y nand2_1_Y_006:1 0
2 nand2_1_Y_006:1 nand2_1_Y_006:2 70.0058487
3 nand2_1_Y_006:2 nand2_1_Y_006:3 560.04679
4 nand2_1_Y_006:3 u1:B 0
5 nand2_1_Y_006:2 nand2_1_Y_006:4 70.0058487
6 nand2_1_Y_006:4 nand2_1_Y_006:5 560.04679
7 nand2_1_Y_006:5 u2:A 0
8 nand2_1_Y_006:4 nand2_1_Y_006:6 70.0058487
9 nand2_1_Y_006:6 nand2_1_Y_006:7 560.04679
10 nand2_1_Y_006:7 u3:C 0
11 nand2_1_Y_006:6 nand2_1_Y_006:8 70.0058487
12 nand2_1_Y_006:8 nand2_1_Y_006:9 560.04679
13 nand2_1_Y_006:9 u4:A 0
14 nand2_1_Y_006:8 nand2_1_Y_006:10 70.0058487
15 nand2_1_Y_006:10 nand2_1_Y_006:11 560.04679
16 nand2_1_Y_006:11 u5:B 0
17 nand2_1_Y_006:10 nand2_1_Y_006:12 70.0058487
18 nand2_1_Y_006:12 nand2_1_Y_006:13 560.04679
19 nand2_1_Y_006:13 u6:B 0
20 nand2_1_Y_006:12 nand2_1_Y_006:14 70.0058487
21 nand2_1_Y_006:14 nand2_1_Y_006:15 560.04679
22 nand2_1_Y_006:15 u7:B 0
23 nand2_1_Y_006:14 nand2_1_Y_006:16 70.0058487
24 nand2_1_Y_006:16 nand2_1_Y_006:17 560.04679
25 nand2_1_Y_006:17 u8:A 0
26 nand2_1_Y_006:16 nand2_1_Y_006:18 70.0058487
27 nand2_1_Y_006:18 nand2_1_Y_006:19 560.04679
28 nand2_1_Y_006:19 u9:A 0
29 nand2_1_Y_006:18 nand2_1_Y_006:20 70.0058487
30 nand2_1_Y_006:20 nand2_1_Y_006:21 560.04679
31 nand2_1_Y_006:21 u10:B 0
32 nand2_1_Y_006:20 nand2_1_Y_006:22 70.0058487
33 nand2_1_Y_006:22 nand2_1_Y_006:23 560.04679
34 nand2_1_Y_006:23 u11:A 0
35 nand2_1_Y_006:22 nand2_1_Y_006:24 70.0058487
36 nand2_1_Y_006:24 nand2_1_Y_006:25 560.04679
37 nand2_1_Y_006:25 u12:C 0
38 nand2_1_Y_006:24 nand2_1_Y_006:26 70.0058487
39 nand2_1_Y_006:26 nand2_1_Y_006:27 560.04679
40 nand2_1_Y_006:27 u13:A 0
41 nand2_1_Y_006:26 nand2_1_Y_006:28 70.0058487
42 nand2_1_Y_006:28 nand2_1_Y_006:29 560.04679
43 nand2_1_Y_006:29 u14:B 0
44 nand2_1_Y_006:28 nand2_1_Y_006:30 70.0058487
45 nand2_1_Y_006:30 nand2_1_Y_006:31 560.04679
46 nand2_1_Y_006:31 u15:A 0
47 nand2_1_Y_006:30 nand2_1_Y_006:32 70.0058487
48 nand2_1_Y_006:32 nand2_1_Y_006:33 560.04679
49 nand2_1_Y_006:33 u16:A 0
50 nand2_1_Y_006:32 nand2_1_Y_006:34 70.0058487
51 nand2_1_Y_006:34 nand2_1_Y_006:35 560.04679
52 nand2_1_Y_006:35 u17:B 0
53 nand2_1_Y_006:34 nand2_1_Y_006:36 70.0058487
54 nand2_1_Y_006:36 nand2_1_Y_006:37 560.04679
55 nand2_1_Y_006:37 u18:A 0
56 nand2_1_Y_006:36 nand2_1_Y_006:38 70.0058487
57 nand2_1_Y_006:38 nand2_1_Y_006:39 560.04679
58 nand2_1_Y_006:39 u19:B 0
59 nand2_1_Y_006:38 nand2_1_Y_006:40 70.0058487
60 nand2_1_Y_006:40 nand2_1_Y_006:41 560.04679
61 nand2_1_Y_006:41 u20:B 0
62 nand2_1_Y_006:40 nand2_1_Y_006:42 70.0058487
63 nand2_1_Y_006:42 nand2_1_Y_006:43 560.04679
64 nand2_1_Y_006:43 u21:A 0
65 nand2_1_Y_006:42 nand2_1_Y_006:44 70.0058487
66 nand2_1_Y_006:44 nand2_1_Y_006:45 560.04679
67 nand2_1_Y_006:45 u22:C 0
68 nand2_1_Y_006:44 nand2_1_Y_006:46 70.0058487
69 nand2_1_Y_006:46 nand2_1_Y_006:47 560.04679
70 nand2_1_Y_006:47 u23:A 0
71 nand2_1_Y_006:46 nand2_1_Y_006:48 70.0058487
72 nand2_1_Y_006:48 nand2_1_Y_006:49 560.04679
73 nand2_1_Y_006:49 u24:B 0
74 nand2_1_Y_006:48 nand2_1_Y_006:50 70.0058487
75 nand2_1_Y_006:50 nand2_1_Y_006:51 560.04679
76 nand2_1_Y_006:51 u25:A 0
77 nand2_1_Y_006:50 nand2_1_Y_006:52 70.0058487
78 nand2_1_Y_006:52 nand2_1_Y_006:53 560.04679
79 nand2_1_Y_006:53 u26:A 0
80 nand2_1_Y_006:52 nand2_1_Y_006:54 70.0058487
81 nand2_1_Y_006:54 nand2_1_Y_006:55 560.04679
82 nand2_1_Y_006:55 u27:B 0
83 nand2_1_Y_006:54 nand2_1_Y_006:56 70.0058487
84 nand2_1_Y_006:56 nand2_1_Y_006:57 560.04679
85 nand2_1_Y_006:57 u28:B 0
86 nand2_1_Y_006:56 nand2_1_Y_006:58 70.0058487
87 nand2_1_Y_006:58 nand2_1_Y_006:59 560.04679
88 nand2_1_Y_006:59 u29:A 0
89 nand2_1_Y_006:58 nand2_1_Y_006:60 70.0058487
90 nand2_1_Y_006:60 nand2_1_Y_006:61 560.04679
91 nand2_1_Y_006:61 u30:B 0
92 nand2_1_Y_006:60 nand2_1_Y_006:62 70.0058487
93 nand2_1_Y_006:62 nand2_1_Y_006:63 560.04679
94 nand2_1_Y_006:63 u31:A 0
95 nand2_1_Y_006:62 nand2_1_Y_006:64 70.0058487
96 nand2_1_Y_006:64 nand2_1_Y_006:65 560.04679
97 nand2_1_Y_006:65 u32:C 0
*END
