// Written by abceff nets -seed 1
// Case net fa_1_COUT_006: fa_1 COUT driving a htree of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_006"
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

*D_NET fa_1_COUT_006 36.85413
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand3_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:B I *D sky130_fd_sc_hd__nand2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:A I *D sky130_fd_sc_hd__xnor2_1
*I u20:C I *D sky130_fd_sc_hd__nand3_1
*I u21:C I *D sky130_fd_sc_hd__nand3_1
*I u22:A I *D sky130_fd_sc_hd__xnor2_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:A I *D sky130_fd_sc_hd__nand2_1
*I u25:B I *D sky130_fd_sc_hd__nand2_1
*I u26:B I *D sky130_fd_sc_hd__nand2_1
*I u27:A I *D sky130_fd_sc_hd__xnor2_1
*I u28:A I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__xnor2_1
*I u30:B I *D sky130_fd_sc_hd__xnor2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_006:1 0.329054732
2 fa_1_COUT_006:2 0.658109463
3 fa_1_COUT_006:3 0.658109463
4 fa_1_COUT_006:4 0.658109463
5 fa_1_COUT_006:5 0.987164195
6 fa_1_COUT_006:6 0.658109463
7 fa_1_COUT_006:7 0.987164195
8 fa_1_COUT_006:8 0.658109463
9 fa_1_COUT_006:9 0.987164195
10 fa_1_COUT_006:10 0.987164195
11 fa_1_COUT_006:11 0.658109463
12 fa_1_COUT_006:12 0.164527366
13 fa_1_COUT_006:13 0.164527366
14 fa_1_COUT_006:14 0.658109463
15 fa_1_COUT_006:15 0.164527366
16 fa_1_COUT_006:16 0.164527366
17 fa_1_COUT_006:17 0.987164195
18 fa_1_COUT_006:18 0.658109463
19 fa_1_COUT_006:19 0.164527366
20 fa_1_COUT_006:20 0.164527366
21 fa_1_COUT_006:21 0.658109463
22 fa_1_COUT_006:22 0.164527366
23 fa_1_COUT_006:23 0.164527366
24 fa_1_COUT_006:24 0.658109463
25 fa_1_COUT_006:25 0.987164195
26 fa_1_COUT_006:26 0.987164195
27 fa_1_COUT_006:27 0.658109463
28 fa_1_COUT_006:28 0.164527366
29 fa_1_COUT_006:29 0.164527366
30 fa_1_COUT_006:30 0.658109463
31 fa_1_COUT_006:31 0.164527366
32 fa_1_COUT_006:32 0.164527366
33 fa_1_COUT_006:33 0.987164195
34 fa_1_COUT_006:34 0.658109463
35 fa_1_COUT_006:35 0.164527366
36 fa_1_COUT_006:36 0.164527366
37 fa_1_COUT_006:37 0.658109463
38 fa_1_COUT_006:38 0.164527366
39 fa_1_COUT_006:39 0.164527366
40 fa_1_COUT_006:40 0.658109463
41 fa_1_COUT_006:41 0.987164195
42 fa_1_COUT_006:42 0.658109463
43 fa_1_COUT_006:43 0.987164195
44 fa_1_COUT_006:44 0.987164195
45 fa_1_COUT_006:45 0.658109463
46 fa_1_COUT_006:46 0.164527366
47 fa_1_COUT_006:47 0.164527366
48 fa_1_COUT_006:48 0.658109463
49 fa_1_COUT_006:49 0.164527366
50 fa_1_COUT_006:50 0.164527366
51 fa_1_COUT_006:51 0.987164195
52 fa_1_COUT_006:52 0.658109463
53 fa_1_COUT_006:53 0.164527366
54 fa_1_COUT_006:54 0.164527366
55 fa_1_COUT_006:55 0.658109463
56 fa_1_COUT_006:56 0.164527366
57 fa_1_COUT_006:57 0.164527366
58 fa_1_COUT_006:58 0.658109463
59 fa_1_COUT_006:59 0.987164195
60 fa_1_COUT_006:60 0.987164195
61 fa_1_COUT_006:61 0.658109463
62 fa_1_COUT_006:62 0.164527366
63 fa_1_COUT_006:63 0.164527366
64 fa_1_COUT_006:64 0.658109463
65 fa_1_COUT_006:65 0.164527366
66 fa_1_COUT_006:66 0.164527366
67 fa_1_COUT_006:67 0.987164195
68 fa_1_COUT_006:68 0.658109463
69 fa_1_COUT_006:69 0.164527366
70 fa_1_COUT_006:70 0.164527366
71 fa_1_COUT_006:71 0.658109463
72 fa_1_COUT_006:72 0.164527366
73 fa_1_COUT_006:73 0.164527366
*RES
1 u0:COUT fa_1_COUT_006:1 0
2 fa_1_COUT_006:1 fa_1_COUT_006:2 565.132279
3 fa_1_COUT_006:2 fa_1_COUT_006:3 565.132279
4 fa_1_COUT_006:3 fa_1_COUT_006:4 565.132279
5 fa_1_COUT_006:4 fa_1_COUT_006:5 565.132279
6 fa_1_COUT_006:5 fa_1_COUT_006:6 565.132279
7 fa_1_COUT_006:6 fa_1_COUT_006:7 565.132279
8 fa_1_COUT_006:7 fa_1_COUT_006:8 565.132279
9 fa_1_COUT_006:8 fa_1_COUT_006:9 565.132279
10 fa_1_COUT_006:9 fa_1_COUT_006:10 565.132279
11 fa_1_COUT_006:10 fa_1_COUT_006:11 565.132279
12 fa_1_COUT_006:11 fa_1_COUT_006:12 282.566139
13 fa_1_COUT_006:12 u1:B 0
14 fa_1_COUT_006:11 fa_1_COUT_006:13 282.566139
15 fa_1_COUT_006:13 u2:A 0
16 fa_1_COUT_006:10 fa_1_COUT_006:14 565.132279
17 fa_1_COUT_006:14 fa_1_COUT_006:15 282.566139
18 fa_1_COUT_006:15 u3:A 0
19 fa_1_COUT_006:14 fa_1_COUT_006:16 282.566139
20 fa_1_COUT_006:16 u4:B 0
21 fa_1_COUT_006:9 fa_1_COUT_006:17 565.132279
22 fa_1_COUT_006:17 fa_1_COUT_006:18 565.132279
23 fa_1_COUT_006:18 fa_1_COUT_006:19 282.566139
24 fa_1_COUT_006:19 u5:A 0
25 fa_1_COUT_006:18 fa_1_COUT_006:20 282.566139
26 fa_1_COUT_006:20 u6:B 0
27 fa_1_COUT_006:17 fa_1_COUT_006:21 565.132279
28 fa_1_COUT_006:21 fa_1_COUT_006:22 282.566139
29 fa_1_COUT_006:22 u7:A 0
30 fa_1_COUT_006:21 fa_1_COUT_006:23 282.566139
31 fa_1_COUT_006:23 u8:A 0
32 fa_1_COUT_006:7 fa_1_COUT_006:24 565.132279
33 fa_1_COUT_006:24 fa_1_COUT_006:25 565.132279
34 fa_1_COUT_006:25 fa_1_COUT_006:26 565.132279
35 fa_1_COUT_006:26 fa_1_COUT_006:27 565.132279
36 fa_1_COUT_006:27 fa_1_COUT_006:28 282.566139
37 fa_1_COUT_006:28 u9:B 0
38 fa_1_COUT_006:27 fa_1_COUT_006:29 282.566139
39 fa_1_COUT_006:29 u10:B 0
40 fa_1_COUT_006:26 fa_1_COUT_006:30 565.132279
41 fa_1_COUT_006:30 fa_1_COUT_006:31 282.566139
42 fa_1_COUT_006:31 u11:B 0
43 fa_1_COUT_006:30 fa_1_COUT_006:32 282.566139
44 fa_1_COUT_006:32 u12:B 0
45 fa_1_COUT_006:25 fa_1_COUT_006:33 565.132279
46 fa_1_COUT_006:33 fa_1_COUT_006:34 565.132279
47 fa_1_COUT_006:34 fa_1_COUT_006:35 282.566139
48 fa_1_COUT_006:35 u13:A 0
49 fa_1_COUT_006:34 fa_1_COUT_006:36 282.566139
50 fa_1_COUT_006:36 u14:B 0
51 fa_1_COUT_006:33 fa_1_COUT_006:37 565.132279
52 fa_1_COUT_006:37 fa_1_COUT_006:38 282.566139
53 fa_1_COUT_006:38 u15:B 0
54 fa_1_COUT_006:37 fa_1_COUT_006:39 282.566139
55 fa_1_COUT_006:39 u16:B 0
56 fa_1_COUT_006:5 fa_1_COUT_006:40 565.132279
57 fa_1_COUT_006:40 fa_1_COUT_006:41 565.132279
58 fa_1_COUT_006:41 fa_1_COUT_006:42 565.132279
59 fa_1_COUT_006:42 fa_1_COUT_006:43 565.132279
60 fa_1_COUT_006:43 fa_1_COUT_006:44 565.132279
61 fa_1_COUT_006:44 fa_1_COUT_006:45 565.132279
62 fa_1_COUT_006:45 fa_1_COUT_006:46 282.566139
63 fa_1_COUT_006:46 u17:B 0
64 fa_1_COUT_006:45 fa_1_COUT_006:47 282.566139
65 fa_1_COUT_006:47 u18:A 0
66 fa_1_COUT_006:44 fa_1_COUT_006:48 565.132279
67 fa_1_COUT_006:48 fa_1_COUT_006:49 282.566139
68 fa_1_COUT_006:49 u19:A 0
69 fa_1_COUT_006:48 fa_1_COUT_006:50 282.566139
70 fa_1_COUT_006:50 u20:C 0
71 fa_1_COUT_006:43 fa_1_COUT_006:51 565.132279
72 fa_1_COUT_006:51 fa_1_COUT_006:52 565.132279
73 fa_1_COUT_006:52 fa_1_COUT_006:53 282.566139
74 fa_1_COUT_006:53 u21:C 0
75 fa_1_COUT_006:52 fa_1_COUT_006:54 282.566139
76 fa_1_COUT_006:54 u22:A 0
77 fa_1_COUT_006:51 fa_1_COUT_006:55 565.132279
78 fa_1_COUT_006:55 fa_1_COUT_006:56 282.566139
79 fa_1_COUT_006:56 u23:A 0
80 fa_1_COUT_006:55 fa_1_COUT_006:57 282.566139
81 fa_1_COUT_006:57 u24:A 0
82 fa_1_COUT_006:41 fa_1_COUT_006:58 565.132279
83 fa_1_COUT_006:58 fa_1_COUT_006:59 565.132279
84 fa_1_COUT_006:59 fa_1_COUT_006:60 565.132279
85 fa_1_COUT_006:60 fa_1_COUT_006:61 565.132279
86 fa_1_COUT_006:61 fa_1_COUT_006:62 282.566139
87 fa_1_COUT_006:62 u25:B 0
88 fa_1_COUT_006:61 fa_1_COUT_006:63 282.566139
89 fa_1_COUT_006:63 u26:B 0
90 fa_1_COUT_006:60 fa_1_COUT_006:64 565.132279
91 fa_1_COUT_006:64 fa_1_COUT_006:65 282.566139
92 fa_1_COUT_006:65 u27:A 0
93 fa_1_COUT_006:64 fa_1_COUT_006:66 282.566139
94 fa_1_COUT_006:66 u28:A 0
95 fa_1_COUT_006:59 fa_1_COUT_006:67 565.132279
96 fa_1_COUT_006:67 fa_1_COUT_006:68 565.132279
97 fa_1_COUT_006:68 fa_1_COUT_006:69 282.566139
98 fa_1_COUT_006:69 u29:B 0
99 fa_1_COUT_006:68 fa_1_COUT_006:70 282.566139
100 fa_1_COUT_006:70 u30:B 0
101 fa_1_COUT_006:67 fa_1_COUT_006:71 565.132279
102 fa_1_COUT_006:71 fa_1_COUT_006:72 282.566139
103 fa_1_COUT_006:72 u31:A 0
104 fa_1_COUT_006:71 fa_1_COUT_006:73 282.566139
105 fa_1_COUT_006:73 u32:A 0
*END
