// Written by abceff nets -seed 1
// Case net nand3_1_Y_006: nand3_1 Y driving a htree of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_006"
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

*D_NET nand3_1_Y_006 34.2418137
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__nand3_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:B I *D sky130_fd_sc_hd__nand2_1
*I u19:A I *D sky130_fd_sc_hd__xnor2_1
*I u20:A I *D sky130_fd_sc_hd__nand2_1
*I u21:A I *D sky130_fd_sc_hd__nand2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__nand3_1
*I u24:A I *D sky130_fd_sc_hd__nand2_1
*I u25:C I *D sky130_fd_sc_hd__nand3_1
*I u26:A I *D sky130_fd_sc_hd__xnor2_1
*I u27:A I *D sky130_fd_sc_hd__nand2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__xnor2_1
*I u30:C I *D sky130_fd_sc_hd__nand3_1
*I u31:B I *D sky130_fd_sc_hd__nand2_1
*I u32:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_006:1 0.407640639
2 nand3_1_Y_006:2 0.815281279
3 nand3_1_Y_006:3 0.815281279
4 nand3_1_Y_006:4 1.0191016
5 nand3_1_Y_006:5 0.611460959
6 nand3_1_Y_006:6 0.917191439
7 nand3_1_Y_006:7 0.611460959
8 nand3_1_Y_006:8 0.917191439
9 nand3_1_Y_006:9 0.917191439
10 nand3_1_Y_006:10 0.611460959
11 nand3_1_Y_006:11 0.15286524
12 nand3_1_Y_006:12 0.15286524
13 nand3_1_Y_006:13 0.611460959
14 nand3_1_Y_006:14 0.15286524
15 nand3_1_Y_006:15 0.15286524
16 nand3_1_Y_006:16 0.917191439
17 nand3_1_Y_006:17 0.611460959
18 nand3_1_Y_006:18 0.15286524
19 nand3_1_Y_006:19 0.15286524
20 nand3_1_Y_006:20 0.611460959
21 nand3_1_Y_006:21 0.15286524
22 nand3_1_Y_006:22 0.15286524
23 nand3_1_Y_006:23 0.611460959
24 nand3_1_Y_006:24 0.917191439
25 nand3_1_Y_006:25 0.917191439
26 nand3_1_Y_006:26 0.611460959
27 nand3_1_Y_006:27 0.15286524
28 nand3_1_Y_006:28 0.15286524
29 nand3_1_Y_006:29 0.611460959
30 nand3_1_Y_006:30 0.15286524
31 nand3_1_Y_006:31 0.15286524
32 nand3_1_Y_006:32 0.917191439
33 nand3_1_Y_006:33 0.611460959
34 nand3_1_Y_006:34 0.15286524
35 nand3_1_Y_006:35 0.15286524
36 nand3_1_Y_006:36 0.611460959
37 nand3_1_Y_006:37 0.15286524
38 nand3_1_Y_006:38 0.15286524
39 nand3_1_Y_006:39 0.611460959
40 nand3_1_Y_006:40 0.917191439
41 nand3_1_Y_006:41 0.611460959
42 nand3_1_Y_006:42 0.917191439
43 nand3_1_Y_006:43 0.917191439
44 nand3_1_Y_006:44 0.611460959
45 nand3_1_Y_006:45 0.15286524
46 nand3_1_Y_006:46 0.15286524
47 nand3_1_Y_006:47 0.611460959
48 nand3_1_Y_006:48 0.15286524
49 nand3_1_Y_006:49 0.15286524
50 nand3_1_Y_006:50 0.917191439
51 nand3_1_Y_006:51 0.611460959
52 nand3_1_Y_006:52 0.15286524
53 nand3_1_Y_006:53 0.15286524
54 nand3_1_Y_006:54 0.611460959
55 nand3_1_Y_006:55 0.15286524
56 nand3_1_Y_006:56 0.15286524
57 nand3_1_Y_006:57 0.611460959
58 nand3_1_Y_006:58 0.917191439
59 nand3_1_Y_006:59 0.917191439
60 nand3_1_Y_006:60 0.611460959
61 nand3_1_Y_006:61 0.15286524
62 nand3_1_Y_006:62 0.15286524
63 nand3_1_Y_006:63 0.611460959
64 nand3_1_Y_006:64 0.15286524
65 nand3_1_Y_006:65 0.15286524
66 nand3_1_Y_006:66 0.917191439
67 nand3_1_Y_006:67 0.611460959
68 nand3_1_Y_006:68 0.15286524
69 nand3_1_Y_006:69 0.15286524
70 nand3_1_Y_006:70 0.611460959
71 nand3_1_Y_006:71 0.15286524
72 nand3_1_Y_006:72 0.15286524
*RES
1 u0:Y nand3_1_Y_006:1 0
2 nand3_1_Y_006:1 nand3_1_Y_006:2 700.098984
3 nand3_1_Y_006:2 nand3_1_Y_006:3 700.098984
4 nand3_1_Y_006:3 nand3_1_Y_006:4 700.098984
5 nand3_1_Y_006:4 nand3_1_Y_006:5 525.074238
6 nand3_1_Y_006:5 nand3_1_Y_006:6 525.074238
7 nand3_1_Y_006:6 nand3_1_Y_006:7 525.074238
8 nand3_1_Y_006:7 nand3_1_Y_006:8 525.074238
9 nand3_1_Y_006:8 nand3_1_Y_006:9 525.074238
10 nand3_1_Y_006:9 nand3_1_Y_006:10 525.074238
11 nand3_1_Y_006:10 nand3_1_Y_006:11 262.537119
12 nand3_1_Y_006:11 u1:A 0
13 nand3_1_Y_006:10 nand3_1_Y_006:12 262.537119
14 nand3_1_Y_006:12 u2:B 0
15 nand3_1_Y_006:9 nand3_1_Y_006:13 525.074238
16 nand3_1_Y_006:13 nand3_1_Y_006:14 262.537119
17 nand3_1_Y_006:14 u3:A 0
18 nand3_1_Y_006:13 nand3_1_Y_006:15 262.537119
19 nand3_1_Y_006:15 u4:B 0
20 nand3_1_Y_006:8 nand3_1_Y_006:16 525.074238
21 nand3_1_Y_006:16 nand3_1_Y_006:17 525.074238
22 nand3_1_Y_006:17 nand3_1_Y_006:18 262.537119
23 nand3_1_Y_006:18 u5:A 0
24 nand3_1_Y_006:17 nand3_1_Y_006:19 262.537119
25 nand3_1_Y_006:19 u6:A 0
26 nand3_1_Y_006:16 nand3_1_Y_006:20 525.074238
27 nand3_1_Y_006:20 nand3_1_Y_006:21 262.537119
28 nand3_1_Y_006:21 u7:A 0
29 nand3_1_Y_006:20 nand3_1_Y_006:22 262.537119
30 nand3_1_Y_006:22 u8:B 0
31 nand3_1_Y_006:6 nand3_1_Y_006:23 525.074238
32 nand3_1_Y_006:23 nand3_1_Y_006:24 525.074238
33 nand3_1_Y_006:24 nand3_1_Y_006:25 525.074238
34 nand3_1_Y_006:25 nand3_1_Y_006:26 525.074238
35 nand3_1_Y_006:26 nand3_1_Y_006:27 262.537119
36 nand3_1_Y_006:27 u9:A 0
37 nand3_1_Y_006:26 nand3_1_Y_006:28 262.537119
38 nand3_1_Y_006:28 u10:A 0
39 nand3_1_Y_006:25 nand3_1_Y_006:29 525.074238
40 nand3_1_Y_006:29 nand3_1_Y_006:30 262.537119
41 nand3_1_Y_006:30 u11:A 0
42 nand3_1_Y_006:29 nand3_1_Y_006:31 262.537119
43 nand3_1_Y_006:31 u12:A 0
44 nand3_1_Y_006:24 nand3_1_Y_006:32 525.074238
45 nand3_1_Y_006:32 nand3_1_Y_006:33 525.074238
46 nand3_1_Y_006:33 nand3_1_Y_006:34 262.537119
47 nand3_1_Y_006:34 u13:B 0
48 nand3_1_Y_006:33 nand3_1_Y_006:35 262.537119
49 nand3_1_Y_006:35 u14:B 0
50 nand3_1_Y_006:32 nand3_1_Y_006:36 525.074238
51 nand3_1_Y_006:36 nand3_1_Y_006:37 262.537119
52 nand3_1_Y_006:37 u15:B 0
53 nand3_1_Y_006:36 nand3_1_Y_006:38 262.537119
54 nand3_1_Y_006:38 u16:A 0
55 nand3_1_Y_006:4 nand3_1_Y_006:39 525.074238
56 nand3_1_Y_006:39 nand3_1_Y_006:40 525.074238
57 nand3_1_Y_006:40 nand3_1_Y_006:41 525.074238
58 nand3_1_Y_006:41 nand3_1_Y_006:42 525.074238
59 nand3_1_Y_006:42 nand3_1_Y_006:43 525.074238
60 nand3_1_Y_006:43 nand3_1_Y_006:44 525.074238
61 nand3_1_Y_006:44 nand3_1_Y_006:45 262.537119
62 nand3_1_Y_006:45 u17:B 0
63 nand3_1_Y_006:44 nand3_1_Y_006:46 262.537119
64 nand3_1_Y_006:46 u18:B 0
65 nand3_1_Y_006:43 nand3_1_Y_006:47 525.074238
66 nand3_1_Y_006:47 nand3_1_Y_006:48 262.537119
67 nand3_1_Y_006:48 u19:A 0
68 nand3_1_Y_006:47 nand3_1_Y_006:49 262.537119
69 nand3_1_Y_006:49 u20:A 0
70 nand3_1_Y_006:42 nand3_1_Y_006:50 525.074238
71 nand3_1_Y_006:50 nand3_1_Y_006:51 525.074238
72 nand3_1_Y_006:51 nand3_1_Y_006:52 262.537119
73 nand3_1_Y_006:52 u21:A 0
74 nand3_1_Y_006:51 nand3_1_Y_006:53 262.537119
75 nand3_1_Y_006:53 u22:B 0
76 nand3_1_Y_006:50 nand3_1_Y_006:54 525.074238
77 nand3_1_Y_006:54 nand3_1_Y_006:55 262.537119
78 nand3_1_Y_006:55 u23:B 0
79 nand3_1_Y_006:54 nand3_1_Y_006:56 262.537119
80 nand3_1_Y_006:56 u24:A 0
81 nand3_1_Y_006:40 nand3_1_Y_006:57 525.074238
82 nand3_1_Y_006:57 nand3_1_Y_006:58 525.074238
83 nand3_1_Y_006:58 nand3_1_Y_006:59 525.074238
84 nand3_1_Y_006:59 nand3_1_Y_006:60 525.074238
85 nand3_1_Y_006:60 nand3_1_Y_006:61 262.537119
86 nand3_1_Y_006:61 u25:C 0
87 nand3_1_Y_006:60 nand3_1_Y_006:62 262.537119
88 nand3_1_Y_006:62 u26:A 0
89 nand3_1_Y_006:59 nand3_1_Y_006:63 525.074238
90 nand3_1_Y_006:63 nand3_1_Y_006:64 262.537119
91 nand3_1_Y_006:64 u27:A 0
92 nand3_1_Y_006:63 nand3_1_Y_006:65 262.537119
93 nand3_1_Y_006:65 u28:B 0
94 nand3_1_Y_006:58 nand3_1_Y_006:66 525.074238
95 nand3_1_Y_006:66 nand3_1_Y_006:67 525.074238
96 nand3_1_Y_006:67 nand3_1_Y_006:68 262.537119
97 nand3_1_Y_006:68 u29:A 0
98 nand3_1_Y_006:67 nand3_1_Y_006:69 262.537119
99 nand3_1_Y_006:69 u30:C 0
100 nand3_1_Y_006:66 nand3_1_Y_006:70 525.074238
101 nand3_1_Y_006:70 nand3_1_Y_006:71 262.537119
102 nand3_1_Y_006:71 u31:B 0
103 nand3_1_Y_006:70 nand3_1_Y_006:72 262.537119
104 nand3_1_Y_006:72 u32:A 0
*END
