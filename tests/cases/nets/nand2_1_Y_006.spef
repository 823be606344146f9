// Written by abceff nets -seed 1
// Case net nand2_1_Y_006: nand2_1 Y driving a htree of fanout 32 in li1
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

*D_NET nand2_1_Y_006 27.8724141
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__nand3_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:A I *D sky130_fd_sc_hd__nand2_1
*I u18:B I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__nand2_1
*I u20:A I *D sky130_fd_sc_hd__xnor2_1
*I u21:B I *D sky130_fd_sc_hd__xnor2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__nand2_1
*I u24:A I *D sky130_fd_sc_hd__xnor2_1
*I u25:A I *D sky130_fd_sc_hd__xnor2_1
*I u26:B I *D sky130_fd_sc_hd__xnor2_1
*I u27:B I *D sky130_fd_sc_hd__nand3_1
*I u28:B I *D sky130_fd_sc_hd__nand2_1
*I u29:A I *D sky130_fd_sc_hd__xnor2_1
*I u30:A I *D sky130_fd_sc_hd__nand2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_006:1 0.331814454
2 nand2_1_Y_006:2 0.663628907
3 nand2_1_Y_006:3 0.663628907
4 nand2_1_Y_006:4 0.829536134
5 nand2_1_Y_006:5 0.49772168
6 nand2_1_Y_006:6 0.74658252
7 nand2_1_Y_006:7 0.49772168
8 nand2_1_Y_006:8 0.74658252
9 nand2_1_Y_006:9 0.74658252
10 nand2_1_Y_006:10 0.49772168
11 nand2_1_Y_006:11 0.12443042
12 nand2_1_Y_006:12 0.12443042
13 nand2_1_Y_006:13 0.49772168
14 nand2_1_Y_006:14 0.12443042
15 nand2_1_Y_006:15 0.12443042
16 nand2_1_Y_006:16 0.74658252
17 nand2_1_Y_006:17 0.49772168
18 nand2_1_Y_006:18 0.12443042
19 nand2_1_Y_006:19 0.12443042
20 nand2_1_Y_006:20 0.49772168
21 nand2_1_Y_006:21 0.12443042
22 nand2_1_Y_006:22 0.12443042
23 nand2_1_Y_006:23 0.49772168
24 nand2_1_Y_006:24 0.74658252
25 nand2_1_Y_006:25 0.74658252
26 nand2_1_Y_006:26 0.49772168
27 nand2_1_Y_006:27 0.12443042
28 nand2_1_Y_006:28 0.12443042
29 nand2_1_Y_006:29 0.49772168
30 nand2_1_Y_006:30 0.12443042
31 nand2_1_Y_006:31 0.12443042
32 nand2_1_Y_006:32 0.74658252
33 nand2_1_Y_006:33 0.49772168
34 nand2_1_Y_006:34 0.12443042
35 nand2_1_Y_006:35 0.12443042
36 nand2_1_Y_006:36 0.49772168
37 nand2_1_Y_006:37 0.12443042
38 nand2_1_Y_006:38 0.12443042
39 nand2_1_Y_006:39 0.49772168
40 nand2_1_Y_006:40 0.74658252
41 nand2_1_Y_006:41 0.49772168
42 nand2_1_Y_006:42 0.74658252
43 nand2_1_Y_006:43 0.74658252
44 nand2_1_Y_006:44 0.49772168
45 nand2_1_Y_006:45 0.12443042
46 nand2_1_Y_006:46 0.12443042
47 nand2_1_Y_006:47 0.49772168
48 nand2_1_Y_006:48 0.12443042
49 nand2_1_Y_006:49 0.12443042
50 nand2_1_Y_006:50 0.74658252
51 nand2_1_Y_006:51 0.49772168
52 nand2_1_Y_006:52 0.12443042
53 nand2_1_Y_006:53 0.12443042
54 nand2_1_Y_006:54 0.49772168
55 nand2_1_Y_006:55 0.12443042
56 nand2_1_Y_006:56 0.12443042
57 nand2_1_Y_006:57 0.49772168
58 nand2_1_Y_006:58 0.74658252
59 nand2_1_Y_006:59 0.74658252
60 nand2_1_Y_006:60 0.49772168
61 nand2_1_Y_006:61 0.12443042
62 nand2_1_Y_006:62 0.12443042
63 nand2_1_Y_006:63 0.49772168
64 nand2_1_Y_006:64 0.12443042
65 nand2_1_Y_006:65 0.12443042
66 nand2_1_Y_006:66 0.74658252
67 nand2_1_Y_006:67 0.49772168
68 nand2_1_Y_006:68 0.12443042
69 nand2_1_Y_006:69 0.12443042
70 nand2_1_Y_006:70 0.49772168
71 nand2_1_Y_006:71 0.12443042
72 nand2_1_Y_006:72 0.12443042
*RES
1 u0:Y nand2_1_Y_006:1 0
2 nand2_1_Y_006:1 nand2_1_Y_006:2 569.87194
3 nand2_1_Y_006:2 nand2_1_Y_006:3 569.87194
4 nand2_1_Y_006:3 nand2_1_Y_006:4 569.87194
5 nand2_1_Y_006:4 nand2_1_Y_006:5 427.403955
6 nand2_1_Y_006:5 nand2_1_Y_006:6 427.403955
7 nand2_1_Y_006:6 nand2_1_Y_006:7 427.403955
8 nand2_1_Y_006:7 nand2_1_Y_006:8 427.403955
9 nand2_1_Y_006:8 nand2_1_Y_006:9 427.403955
10 nand2_1_Y_006:9 nand2_1_Y_006:10 427.403955
11 nand2_1_Y_006:10 nand2_1_Y_006:11 213.701977
12 nand2_1_Y_006:11 u1:A 0
13 nand2_1_Y_006:10 nand2_1_Y_006:12 213.701977
14 nand2_1_Y_006:12 u2:A 0
15 nand2_1_Y_006:9 nand2_1_Y_006:13 427.403955
16 nand2_1_Y_006:13 nand2_1_Y_006:14 213.701977
17 nand2_1_Y_006:14 u3:B 0
18 nand2_1_Y_006:13 nand2_1_Y_006:15 213.701977
19 nand2_1_Y_006:15 u4:B 0
20 nand2_1_Y_006:8 nand2_1_Y_006:16 427.403955
21 nand2_1_Y_006:16 nand2_1_Y_006:17 427.403955
22 nand2_1_Y_006:17 nand2_1_Y_006:18 213.701977
23 nand2_1_Y_006:18 u5:B 0
24 nand2_1_Y_006:17 nand2_1_Y_006:19 213.701977
25 nand2_1_Y_006:19 u6:A 0
26 nand2_1_Y_006:16 nand2_1_Y_006:20 427.403955
27 nand2_1_Y_006:20 nand2_1_Y_006:21 213.701977
28 nand2_1_Y_006:21 u7:A 0
29 nand2_1_Y_006:20 nand2_1_Y_006:22 213.701977
30 nand2_1_Y_006:22 u8:B 0
31 nand2_1_Y_006:6 nand2_1_Y_006:23 427.403955
32 nand2_1_Y_006:23 nand2_1_Y_006:24 427.403955
33 nand2_1_Y_006:24 nand2_1_Y_006:25 427.403955
34 nand2_1_Y_006:25 nand2_1_Y_006:26 427.403955
35 nand2_1_Y_006:26 nand2_1_Y_006:27 213.701977
36 nand2_1_Y_006:27 u9:B 0
37 nand2_1_Y_006:26 nand2_1_Y_006:28 213.701977
38 nand2_1_Y_006:28 u10:B 0
39 nand2_1_Y_006:25 nand2_1_Y_006:29 427.403955
40 nand2_1_Y_006:29 nand2_1_Y_006:30 213.701977
41 nand2_1_Y_006:30 u11:A 0
42 nand2_1_Y_006:29 nand2_1_Y_006:31 213.701977
43 nand2_1_Y_006:31 u12:B 0
44 nand2_1_Y_006:24 nand2_1_Y_006:32 427.403955
45 nand2_1_Y_006:32 nand2_1_Y_006:33 427.403955
46 nand2_1_Y_006:33 nand2_1_Y_006:34 213.701977
47 nand2_1_Y_006:34 u13:A 0
48 nand2_1_Y_006:33 nand2_1_Y_006:35 213.701977
49 nand2_1_Y_006:35 u14:A 0
50 nand2_1_Y_006:32 nand2_1_Y_006:36 427.403955
51 nand2_1_Y_006:36 nand2_1_Y_006:37 213.701977
52 nand2_1_Y_006:37 u15:A 0
53 nand2_1_Y_006:36 nand2_1_Y_006:38 213.701977
54 nand2_1_Y_006:38 u16:B 0
55 nand2_1_Y_006:4 nand2_1_Y_006:39 427.403955
56 nand2_1_Y_006:39 nand2_1_Y_006:40 427.403955
57 nand2_1_Y_006:40 nand2_1_Y_006:41 427.403955
58 nand2_1_Y_006:41 nand2_1_Y_006:42 427.403955
59 nand2_1_Y_006:42 nand2_1_Y_006:43 427.403955
60 nand2_1_Y_006:43 nand2_1_Y_006:44 427.403955
61 nand2_1_Y_006:44 nand2_1_Y_006:45 213.701977
62 nand2_1_Y_006:45 u17:A 0
63 nand2_1_Y_006:44 nand2_1_Y_006:46 213.701977
64 nand2_1_Y_006:46 u18:B 0
65 nand2_1_Y_006:43 nand2_1_Y_006:47 427.403955
66 nand2_1_Y_006:47 nand2_1_Y_006:48 213.701977
67 nand2_1_Y_006:48 u19:B 0
68 nand2_1_Y_006:47 nand2_1_Y_006:49 213.701977
69 nand2_1_Y_006:49 u20:A 0
70 nand2_1_Y_006:42 nand2_1_Y_006:50 427.403955
71 nand2_1_Y_006:50 nand2_1_Y_006:51 427.403955
72 nand2_1_Y_006:51 nand2_1_Y_006:52 213.701977
73 nand2_1_Y_006:52 u21:B 0
74 nand2_1_Y_006:51 nand2_1_Y_006:53 213.701977
75 nand2_1_Y_006:53 u22:B 0
76 nand2_1_Y_006:50 nand2_1_Y_006:54 427.403955
77 nand2_1_Y_006:54 nand2_1_Y_006:55 213.701977
78 nand2_1_Y_006:55 u23:B 0
79 nand2_1_Y_006:54 nand2_1_Y_006:56 213.701977
80 nand2_1_Y_006:56 u24:A 0
81 nand2_1_Y_006:40 nand2_1_Y_006:57 427.403955
82 nand2_1_Y_006:57 nand2_1_Y_006:58 427.403955
83 nand2_1_Y_006:58 nand2_1_Y_006:59 427.403955
84 nand2_1_Y_006:59 nand2_1_Y_006:60 427.403955
85 nand2_1_Y_006:60 nand2_1_Y_006:61 213.701977
86 nand2_1_Y_006:61 u25:A 0
87 nand2_1_Y_006:60 nand2_1_Y_006:62 213.701977
88 nand2_1_Y_006:62 u26:B 0
89 nand2_1_Y_006:59 nand2_1_Y_006:63 427.403955
90 nand2_1_Y_006:63 nand2_1_Y_006:64 213.701977
91 nand2_1_Y_006:64 u27:B 0
92 nand2_1_Y_006:63 nand2_1_Y_006:65 213.701977
93 nand2_1_Y_006:65 u28:B 0
94 nand2_1_Y_006:58 nand2_1_Y_006:66 427.403955
95 nand2_1_Y_006:66 nand2_1_Y_006:67 427.403955
96 nand2_1_Y_006:67 nand2_1_Y_006:68 213.701977
97 nand2_1_Y_006:68 u29:A 0
98 nand2_1_Y_006:67 nand2_1_Y_006:69 213.701977
99 nand2_1_Y_006:69 u30:A 0
100 nand2_1_Y_006:66 nand2_1_Y_006:70 427.403955
101 nand2_1_Y_006:70 nand2_1_Y_006:71 213.701977
102 nand2_1_Y_006:71 u31:A 0
103 nand2_1_Y_006:70 nand2_1_Y_006:72 213.701977
104 nand2_1_Y_006:72 u32:A 0
*END
