// Written by abceff nets -seed 1
// Case net fa_1_COUT_020: fa_1 COUT driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_020"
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

*D_NET fa_1_COUT_020 79.0317713
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand3_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:C I *D sky130_fd_sc_hd__nand3_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_020:1 0.395158857
2 fa_1_COUT_020:2 0.790317713
3 fa_1_COUT_020:3 0.790317713
4 fa_1_COUT_020:4 0.790317713
5 fa_1_COUT_020:5 0.790317713
6 fa_1_COUT_020:6 0.790317713
7 fa_1_COUT_020:7 0.790317713
8 fa_1_COUT_020:8 0.790317713
9 fa_1_COUT_020:9 0.790317713
10 fa_1_COUT_020:10 0.790317713
11 fa_1_COUT_020:11 1.18547657
12 fa_1_COUT_020:12 0.790317713
13 fa_1_COUT_020:13 0.790317713
14 fa_1_COUT_020:14 0.790317713
15 fa_1_COUT_020:15 0.790317713
16 fa_1_COUT_020:16 1.18547657
17 fa_1_COUT_020:17 0.790317713
18 fa_1_COUT_020:18 0.790317713
19 fa_1_COUT_020:19 0.790317713
20 fa_1_COUT_020:20 0.790317713
21 fa_1_COUT_020:21 1.05375695
22 fa_1_COUT_020:22 0.658598094
23 fa_1_COUT_020:23 0.658598094
24 fa_1_COUT_020:24 0.987897142
25 fa_1_COUT_020:25 0.658598094
26 fa_1_COUT_020:26 0.658598094
27 fa_1_COUT_020:27 0.329299047
28 fa_1_COUT_020:28 0.658598094
29 fa_1_COUT_020:29 0.658598094
30 fa_1_COUT_020:30 0.329299047
31 fa_1_COUT_020:31 0.658598094
32 fa_1_COUT_020:32 0.658598094
33 fa_1_COUT_020:33 0.987897142
34 fa_1_COUT_020:34 0.658598094
35 fa_1_COUT_020:35 0.658598094
36 fa_1_COUT_020:36 0.329299047
37 fa_1_COUT_020:37 0.658598094
38 fa_1_COUT_020:38 0.658598094
39 fa_1_COUT_020:39 0.329299047
40 fa_1_COUT_020:40 0.790317713
41 fa_1_COUT_020:41 0.790317713
42 fa_1_COUT_020:42 0.790317713
43 fa_1_COUT_020:43 0.790317713
44 fa_1_COUT_020:44 1.05375695
45 fa_1_COUT_020:45 0.658598094
46 fa_1_COUT_020:46 0.658598094
47 fa_1_COUT_020:47 0.987897142
48 fa_1_COUT_020:48 0.658598094
49 fa_1_COUT_020:49 0.658598094
50 fa_1_COUT_020:50 0.329299047
51 fa_1_COUT_020:51 0.658598094
52 fa_1_COUT_020:52 0.658598094
53 fa_1_COUT_020:53 0.329299047
54 fa_1_COUT_020:54 0.658598094
55 fa_1_COUT_020:55 0.658598094
56 fa_1_COUT_020:56 0.987897142
57 fa_1_COUT_020:57 0.658598094
58 fa_1_COUT_020:58 0.658598094
59 fa_1_COUT_020:59 0.329299047
60 fa_1_COUT_020:60 0.658598094
61 fa_1_COUT_020:61 0.658598094
62 fa_1_COUT_020:62 0.329299047
63 fa_1_COUT_020:63 0.790317713
64 fa_1_COUT_020:64 0.790317713
65 fa_1_COUT_020:65 0.790317713
66 fa_1_COUT_020:66 0.790317713
67 fa_1_COUT_020:67 1.18547657
68 fa_1_COUT_020:68 0.790317713
69 fa_1_COUT_020:69 0.790317713
70 fa_1_COUT_020:70 0.790317713
71 fa_1_COUT_020:71 0.790317713
72 fa_1_COUT_020:72 1.05375695
73 fa_1_COUT_020:73 0.658598094
74 fa_1_COUT_020:74 0.658598094
75 fa_1_COUT_020:75 0.987897142
76 fa_1_COUT_020:76 0.658598094
77 fa_1_COUT_020:77 0.658598094
78 fa_1_COUT_020:78 0.329299047
79 fa_1_COUT_020:79 0.658598094
80 fa_1_COUT_020:80 0.658598094
81 fa_1_COUT_020:81 0.329299047
82 fa_1_COUT_020:82 0.658598094
83 fa_1_COUT_020:83 0.658598094
84 fa_1_COUT_020:84 0.987897142
85 fa_1_COUT_020:85 0.658598094
86 fa_1_COUT_020:86 0.658598094
87 fa_1_COUT_020:87 0.329299047
88 fa_1_COUT_020:88 0.658598094
89 fa_1_COUT_020:89 0.658598094
90 fa_1_COUT_020:90 0.329299047
91 fa_1_COUT_020:91 0.790317713
92 fa_1_COUT_020:92 0.790317713
93 fa_1_COUT_020:93 0.790317713
94 fa_1_COUT_020:94 0.790317713
95 fa_1_COUT_020:95 1.05375695
96 fa_1_COUT_020:96 0.658598094
97 fa_1_COUT_020:97 0.658598094
98 fa_1_COUT_020:98 0.987897142
99 fa_1_COUT_020:99 0.658598094
100 fa_1_COUT_020:100 0.658598094
101 fa_1_COUT_020:101 0.329299047
102 fa_1_COUT_020:102 0.658598094
103 fa_1_COUT_020:103 0.658598094
104 fa_1_COUT_020:104 0.329299047
105 fa_1_COUT_020:105 0.658598094
106 fa_1_COUT_020:106 0.658598094
107 fa_1_COUT_020:107 0.987897142
108 fa_1_COUT_020:108 0.658598094
109 fa_1_COUT_020:109 0.658598094
110 fa_1_COUT_020:110 0.329299047
111 fa_1_COUT_020:111 0.658598094
112 fa_1_COUT_020:112 0.658598094
113 fa_1_COUT_020:113 0.329299047
*RES
1 u0:COUT fa_1_COUT_020:1 0
2 fa_1_COUT_020:1 fa_1_COUT_020:2 678.662252
3 fa_1_COUT_020:2 fa_1_COUT_020:3 678.662252
4 fa_1_COUT_020:3 fa_1_COUT_020:4 678.662252
5 fa_1_COUT_020:4 fa_1_COUT_020:5 678.662252
6 fa_1_COUT_020:5 fa_1_COUT_020:6 678.662252
7 fa_1_COUT_020:6 fa_1_COUT_020:7 678.662252
8 fa_1_COUT_020:7 fa_1_COUT_020:8 678.662252
9 fa_1_COUT_020:8 fa_1_COUT_020:9 678.662252
10 fa_1_COUT_020:9 fa_1_COUT_020:10 678.662252
11 fa_1_COUT_020:10 fa_1_COUT_020:11 678.662252
12 fa_1_COUT_020:11 fa_1_COUT_020:12 678.662252
13 fa_1_COUT_020:12 fa_1_COUT_020:13 678.662252
14 fa_1_COUT_020:13 fa_1_COUT_020:14 678.662252
15 fa_1_COUT_020:14 fa_1_COUT_020:15 678.662252
16 fa_1_COUT_020:15 fa_1_COUT_020:16 678.662252
17 fa_1_COUT_020:16 fa_1_COUT_020:17 678.662252
18 fa_1_COUT_020:17 fa_1_COUT_020:18 678.662252
19 fa_1_COUT_020:18 fa_1_COUT_020:19 678.662252
20 fa_1_COUT_020:19 fa_1_COUT_020:20 678.662252
21 fa_1_COUT_020:20 fa_1_COUT_020:21 678.662252
22 fa_1_COUT_020:21 fa_1_COUT_020:22 565.551876
23 fa_1_COUT_020:22 fa_1_COUT_020:23 565.551876
24 fa_1_COUT_020:23 fa_1_COUT_020:24 565.551876
25 fa_1_COUT_020:24 fa_1_COUT_020:25 565.551876
26 fa_1_COUT_020:25 fa_1_COUT_020:26 565.551876
27 fa_1_COUT_020:26 fa_1_COUT_020:27 565.551876
28 fa_1_COUT_020:27 u1:C 0
29 fa_1_COUT_020:24 fa_1_COUT_020:28 565.551876
30 fa_1_COUT_020:28 fa_1_COUT_020:29 565.551876
31 fa_1_COUT_020:29 fa_1_COUT_020:30 565.551876
32 fa_1_COUT_020:30 u2:B 0
33 fa_1_COUT_020:21 fa_1_COUT_020:31 565.551876
34 fa_1_COUT_020:31 fa_1_COUT_020:32 565.551876
35 fa_1_COUT_020:32 fa_1_COUT_020:33 565.551876
36 fa_1_COUT_020:33 fa_1_COUT_020:34 565.551876
37 fa_1_COUT_020:34 fa_1_COUT_020:35 565.551876
38 fa_1_COUT_020:35 fa_1_COUT_020:36 565.551876
39 fa_1_COUT_020:36 u3:A 0
40 fa_1_COUT_020:33 fa_1_COUT_020:37 565.551876
41 fa_1_COUT_020:37 fa_1_COUT_020:38 565.551876
42 fa_1_COUT_020:38 fa_1_COUT_020:39 565.551876
43 fa_1_COUT_020:39 u4:B 0
44 fa_1_COUT_020:16 fa_1_COUT_020:40 678.662252
45 fa_1_COUT_020:40 fa_1_COUT_020:41 678.662252
46 fa_1_COUT_020:41 fa_1_COUT_020:42 678.662252
47 fa_1_COUT_020:42 fa_1_COUT_020:43 678.662252
48 fa_1_COUT_020:43 fa_1_COUT_020:44 678.662252
49 fa_1_COUT_020:44 fa_1_COUT_020:45 565.551876
50 fa_1_COUT_020:45 fa_1_COUT_020:46 565.551876
51 fa_1_COUT_020:46 fa_1_COUT_020:47 565.551876
52 fa_1_COUT_020:47 fa_1_COUT_020:48 565.551876
53 fa_1_COUT_020:48 fa_1_COUT_020:49 565.551876
54 fa_1_COUT_020:49 fa_1_COUT_020:50 565.551876
55 fa_1_COUT_020:50 u5:A 0
56 fa_1_COUT_020:47 fa_1_COUT_020:51 565.551876
57 fa_1_COUT_020:51 fa_1_COUT_020:52 565.551876
58 fa_1_COUT_020:52 fa_1_COUT_020:53 565.551876
59 fa_1_COUT_020:53 u6:B 0
60 fa_1_COUT_020:44 fa_1_COUT_020:54 565.551876
61 fa_1_COUT_020:54 fa_1_COUT_020:55 565.551876
62 fa_1_COUT_020:55 fa_1_COUT_020:56 565.551876
63 fa_1_COUT_020:56 fa_1_COUT_020:57 565.551876
64 fa_1_COUT_020:57 fa_1_COUT_020:58 565.551876
65 fa_1_COUT_020:58 fa_1_COUT_020:59 565.551876
66 fa_1_COUT_020:59 u7:B 0
67 fa_1_COUT_020:56 fa_1_COUT_020:60 565.551876
68 fa_1_COUT_020:60 fa_1_COUT_020:61 565.551876
69 fa_1_COUT_020:61 fa_1_COUT_020:62 565.551876
70 fa_1_COUT_020:62 u8:A 0
71 fa_1_COUT_020:11 fa_1_COUT_020:63 678.662252
72 fa_1_COUT_020:63 fa_1_COUT_020:64 678.662252
73 fa_1_COUT_020:64 fa_1_COUT_020:65 678.662252
74 fa_1_COUT_020:65 fa_1_COUT_020:66 678.662252
75 fa_1_COUT_020:66 fa_1_COUT_020:67 678.662252
76 fa_1_COUT_020:67 fa_1_COUT_020:68 678.662252
77 fa_1_COUT_020:68 fa_1_COUT_020:69 678.662252
78 fa_1_COUT_020:69 fa_1_COUT_020:70 678.662252
79 fa_1_COUT_020:70 fa_1_COUT_020:71 678.662252
80 fa_1_COUT_020:71 fa_1_COUT_020:72 678.662252
81 fa_1_COUT_020:72 fa_1_COUT_020:73 565.551876
82 fa_1_COUT_020:73 fa_1_COUT_020:74 565.551876
83 fa_1_COUT_020:74 fa_1_COUT_020:75 565.551876
84 fa_1_COUT_020:75 fa_1_COUT_020:76 565.551876
85 fa_1_COUT_020:76 fa_1_COUT_020:77 565.551876
86 fa_1_COUT_020:77 fa_1_COUT_020:78 565.551876
87 fa_1_COUT_020:78 u9:B 0
88 fa_1_COUT_020:75 fa_1_COUT_020:79 565.551876
89 fa_1_COUT_020:79 fa_1_COUT_020:80 565.551876
90 fa_1_COUT_020:80 fa_1_COUT_020:81 565.551876
91 fa_1_COUT_020:81 u10:A 0
92 fa_1_COUT_020:72 fa_1_COUT_020:82 565.551876
93 fa_1_COUT_020:82 fa_1_COUT_020:83 565.551876
94 fa_1_COUT_020:83 fa_1_COUT_020:84 565.551876
95 fa_1_COUT_020:84 fa_1_COUT_020:85 565.551876
96 fa_1_COUT_020:85 fa_1_COUT_020:86 565.551876
97 fa_1_COUT_020:86 fa_1_COUT_020:87 565.551876
98 fa_1_COUT_020:87 u11:B 0
99 fa_1_COUT_020:84 fa_1_COUT_020:88 565.551876
100 fa_1_COUT_020:88 fa_1_COUT_020:89 565.551876
101 fa_1_COUT_020:89 fa_1_COUT_020:90 565.551876
102 fa_1_COUT_020:90 u12:A 0
103 fa_1_COUT_020:67 fa_1_COUT_020:91 678.662252
104 fa_1_COUT_020:91 fa_1_COUT_020:92 678.662252
105 fa_1_COUT_020:92 fa_1_COUT_020:93 678.662252
106 fa_1_COUT_020:93 fa_1_COUT_020:94 678.662252
107 fa_1_COUT_020:94 fa_1_COUT_020:95 678.662252
108 fa_1_COUT_020:95 fa_1_COUT_020:96 565.551876
109 fa_1_COUT_020:96 fa_1_COUT_020:97 565.551876
110 fa_1_COUT_020:97 fa_1_COUT_020:98 565.551876
111 fa_1_COUT_020:98 fa_1_COUT_020:99 565.551876
112 fa_1_COUT_020:99 fa_1_COUT_020:100 565.551876
113 fa_1_COUT_020:100 fa_1_COUT_020:101 565.551876
114 fa_1_COUT_020:101 u13:A 0
115 fa_1_COUT_020:98 fa_1_COUT_020:102 565.551876
116 fa_1_COUT_020:102 fa_1_COUT_020:103 565.551876
117 fa_1_COUT_020:103 fa_1_COUT_020:104 565.551876
118 fa_1_COUT_020:104 u14:C 0
119 fa_1_COUT_020:95 fa_1_COUT_020:105 565.551876
120 fa_1_COUT_020:105 fa_1_COUT_020:106 565.551876
121 fa_1_COUT_020:106 fa_1_COUT_020:107 565.551876
122 fa_1_COUT_020:107 fa_1_COUT_020:108 565.551876
123 fa_1_COUT_020:108 fa_1_COUT_020:109 565.551876
124 fa_1_COUT_020:109 fa_1_COUT_020:110 565.551876
125 fa_1_COUT_020:110 u15:B 0
126 fa_1_COUT_020:107 fa_1_COUT_020:111 565.551876
127 fa_1_COUT_020:111 fa_1_COUT_020:112 565.551876
128 fa_1_COUT_020:112 fa_1_COUT_020:113 565.551876
129 fa_1_COUT_020:113 u16:A 0
*END
