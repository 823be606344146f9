// Written by abceff nets -seed 1
// Case net fa_1_SUM_010: fa_1 SUM driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_010"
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

*D_NET fa_1_SUM_010 96.7136833
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand3_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_010:1 0.424182822
2 fa_1_SUM_010:2 0.848365643
3 fa_1_SUM_010:3 0.848365643
4 fa_1_SUM_010:4 0.848365643
5 fa_1_SUM_010:5 0.848365643
6 fa_1_SUM_010:6 0.848365643
7 fa_1_SUM_010:7 0.848365643
8 fa_1_SUM_010:8 0.848365643
9 fa_1_SUM_010:9 0.848365643
10 fa_1_SUM_010:10 0.848365643
11 fa_1_SUM_010:11 0.848365643
12 fa_1_SUM_010:12 0.848365643
13 fa_1_SUM_010:13 0.848365643
14 fa_1_SUM_010:14 0.848365643
15 fa_1_SUM_010:15 0.848365643
16 fa_1_SUM_010:16 0.848365643
17 fa_1_SUM_010:17 0.848365643
18 fa_1_SUM_010:18 0.848365643
19 fa_1_SUM_010:19 0.848365643
20 fa_1_SUM_010:20 1.23013018
21 fa_1_SUM_010:21 0.805947361
22 fa_1_SUM_010:22 0.805947361
23 fa_1_SUM_010:23 0.805947361
24 fa_1_SUM_010:24 0.805947361
25 fa_1_SUM_010:25 0.805947361
26 fa_1_SUM_010:26 0.805947361
27 fa_1_SUM_010:27 0.805947361
28 fa_1_SUM_010:28 0.805947361
29 fa_1_SUM_010:29 0.805947361
30 fa_1_SUM_010:30 1.20892104
31 fa_1_SUM_010:31 0.805947361
32 fa_1_SUM_010:32 0.805947361
33 fa_1_SUM_010:33 0.805947361
34 fa_1_SUM_010:34 0.805947361
35 fa_1_SUM_010:35 0.805947361
36 fa_1_SUM_010:36 0.805947361
37 fa_1_SUM_010:37 0.805947361
38 fa_1_SUM_010:38 0.805947361
39 fa_1_SUM_010:39 0.805947361
40 fa_1_SUM_010:40 1.20892104
41 fa_1_SUM_010:41 0.805947361
42 fa_1_SUM_010:42 0.805947361
43 fa_1_SUM_010:43 0.805947361
44 fa_1_SUM_010:44 0.805947361
45 fa_1_SUM_010:45 0.402973681
46 fa_1_SUM_010:46 0.805947361
47 fa_1_SUM_010:47 0.805947361
48 fa_1_SUM_010:48 0.805947361
49 fa_1_SUM_010:49 0.805947361
50 fa_1_SUM_010:50 0.402973681
51 fa_1_SUM_010:51 0.805947361
52 fa_1_SUM_010:52 0.805947361
53 fa_1_SUM_010:53 0.805947361
54 fa_1_SUM_010:54 0.805947361
55 fa_1_SUM_010:55 0.805947361
56 fa_1_SUM_010:56 0.805947361
57 fa_1_SUM_010:57 0.805947361
58 fa_1_SUM_010:58 0.805947361
59 fa_1_SUM_010:59 0.805947361
60 fa_1_SUM_010:60 1.20892104
61 fa_1_SUM_010:61 0.805947361
62 fa_1_SUM_010:62 0.805947361
63 fa_1_SUM_010:63 0.805947361
64 fa_1_SUM_010:64 0.805947361
65 fa_1_SUM_010:65 0.402973681
66 fa_1_SUM_010:66 0.805947361
67 fa_1_SUM_010:67 0.805947361
68 fa_1_SUM_010:68 0.805947361
69 fa_1_SUM_010:69 0.805947361
70 fa_1_SUM_010:70 0.402973681
71 fa_1_SUM_010:71 0.805947361
72 fa_1_SUM_010:72 0.805947361
73 fa_1_SUM_010:73 0.805947361
74 fa_1_SUM_010:74 0.805947361
75 fa_1_SUM_010:75 0.805947361
76 fa_1_SUM_010:76 0.805947361
77 fa_1_SUM_010:77 0.805947361
78 fa_1_SUM_010:78 0.805947361
79 fa_1_SUM_010:79 0.805947361
80 fa_1_SUM_010:80 1.20892104
81 fa_1_SUM_010:81 0.805947361
82 fa_1_SUM_010:82 0.805947361
83 fa_1_SUM_010:83 0.805947361
84 fa_1_SUM_010:84 0.805947361
85 fa_1_SUM_010:85 0.805947361
86 fa_1_SUM_010:86 0.805947361
87 fa_1_SUM_010:87 0.805947361
88 fa_1_SUM_010:88 0.805947361
89 fa_1_SUM_010:89 0.805947361
90 fa_1_SUM_010:90 1.20892104
91 fa_1_SUM_010:91 0.805947361
92 fa_1_SUM_010:92 0.805947361
93 fa_1_SUM_010:93 0.805947361
94 fa_1_SUM_010:94 0.805947361
95 fa_1_SUM_010:95 0.402973681
96 fa_1_SUM_010:96 0.805947361
97 fa_1_SUM_010:97 0.805947361
98 fa_1_SUM_010:98 0.805947361
99 fa_1_SUM_010:99 0.805947361
100 fa_1_SUM_010:100 0.402973681
101 fa_1_SUM_010:101 0.805947361
102 fa_1_SUM_010:102 0.805947361
103 fa_1_SUM_010:103 0.805947361
104 fa_1_SUM_010:104 0.805947361
105 fa_1_SUM_010:105 0.805947361
106 fa_1_SUM_010:106 0.805947361
107 fa_1_SUM_010:107 0.805947361
108 fa_1_SUM_010:108 0.805947361
109 fa_1_SUM_010:109 0.805947361
110 fa_1_SUM_010:110 1.20892104
111 fa_1_SUM_010:111 0.805947361
112 fa_1_SUM_010:112 0.805947361
113 fa_1_SUM_010:113 0.805947361
114 fa_1_SUM_010:114 0.805947361
115 fa_1_SUM_010:115 0.402973681
116 fa_1_SUM_010:116 0.805947361
117 fa_1_SUM_010:117 0.805947361
118 fa_1_SUM_010:118 0.805947361
119 fa_1_SUM_010:119 0.805947361
120 fa_1_SUM_010:120 0.402973681
*RES
1 u0:SUM fa_1_SUM_010:1 0
2 fa_1_SUM_010:1 fa_1_SUM_010:2 728.509216
3 fa_1_SUM_010:2 fa_1_SUM_010:3 728.509216
4 fa_1_SUM_010:3 fa_1_SUM_010:4 728.509216
5 fa_1_SUM_010:4 fa_1_SUM_010:5 728.509216
6 fa_1_SUM_010:5 fa_1_SUM_010:6 728.509216
7 fa_1_SUM_010:6 fa_1_SUM_010:7 728.509216
8 fa_1_SUM_010:7 fa_1_SUM_010:8 728.509216
9 fa_1_SUM_010:8 fa_1_SUM_010:9 728.509216
10 fa_1_SUM_010:9 fa_1_SUM_010:10 728.509216
11 fa_1_SUM_010:10 fa_1_SUM_010:11 728.509216
12 fa_1_SUM_010:11 fa_1_SUM_010:12 728.509216
13 fa_1_SUM_010:12 fa_1_SUM_010:13 728.509216
14 fa_1_SUM_010:13 fa_1_SUM_010:14 728.509216
15 fa_1_SUM_010:14 fa_1_SUM_010:15 728.509216
16 fa_1_SUM_010:15 fa_1_SUM_010:16 728.509216
17 fa_1_SUM_010:16 fa_1_SUM_010:17 728.509216
18 fa_1_SUM_010:17 fa_1_SUM_010:18 728.509216
19 fa_1_SUM_010:18 fa_1_SUM_010:19 728.509216
20 fa_1_SUM_010:19 fa_1_SUM_010:20 728.509216
21 fa_1_SUM_010:20 fa_1_SUM_010:21 692.083755
22 fa_1_SUM_010:21 fa_1_SUM_010:22 692.083755
23 fa_1_SUM_010:22 fa_1_SUM_010:23 692.083755
24 fa_1_SUM_010:23 fa_1_SUM_010:24 692.083755
25 fa_1_SUM_010:24 fa_1_SUM_010:25 692.083755
26 fa_1_SUM_010:25 fa_1_SUM_010:26 692.083755
27 fa_1_SUM_010:26 fa_1_SUM_010:27 692.083755
28 fa_1_SUM_010:27 fa_1_SUM_010:28 692.083755
29 fa_1_SUM_010:28 fa_1_SUM_010:29 692.083755
30 fa_1_SUM_010:29 fa_1_SUM_010:30 692.083755
31 fa_1_SUM_010:30 fa_1_SUM_010:31 692.083755
32 fa_1_SUM_010:31 fa_1_SUM_010:32 692.083755
33 fa_1_SUM_010:32 fa_1_SUM_010:33 692.083755
34 fa_1_SUM_010:33 fa_1_SUM_010:34 692.083755
35 fa_1_SUM_010:34 fa_1_SUM_010:35 692.083755
36 fa_1_SUM_010:35 fa_1_SUM_010:36 692.083755
37 fa_1_SUM_010:36 fa_1_SUM_010:37 692.083755
38 fa_1_SUM_010:37 fa_1_SUM_010:38 692.083755
39 fa_1_SUM_010:38 fa_1_SUM_010:39 692.083755
40 fa_1_SUM_010:39 fa_1_SUM_010:40 692.083755
41 fa_1_SUM_010:40 fa_1_SUM_010:41 692.083755
42 fa_1_SUM_010:41 fa_1_SUM_010:42 692.083755
43 fa_1_SUM_010:42 fa_1_SUM_010:43 692.083755
44 fa_1_SUM_010:43 fa_1_SUM_010:44 692.083755
45 fa_1_SUM_010:44 fa_1_SUM_010:45 692.083755
46 fa_1_SUM_010:45 u1:A 0
47 fa_1_SUM_010:40 fa_1_SUM_010:46 692.083755
48 fa_1_SUM_010:46 fa_1_SUM_010:47 692.083755
49 fa_1_SUM_010:47 fa_1_SUM_010:48 692.083755
50 fa_1_SUM_010:48 fa_1_SUM_010:49 692.083755
51 fa_1_SUM_010:49 fa_1_SUM_010:50 692.083755
52 fa_1_SUM_010:50 u2:A 0
53 fa_1_SUM_010:30 fa_1_SUM_010:51 692.083755
54 fa_1_SUM_010:51 fa_1_SUM_010:52 692.083755
55 fa_1_SUM_010:52 fa_1_SUM_010:53 692.083755
56 fa_1_SUM_010:53 fa_1_SUM_010:54 692.083755
57 fa_1_SUM_010:54 fa_1_SUM_010:55 692.083755
58 fa_1_SUM_010:55 fa_1_SUM_010:56 692.083755
59 fa_1_SUM_010:56 fa_1_SUM_010:57 692.083755
60 fa_1_SUM_010:57 fa_1_SUM_010:58 692.083755
61 fa_1_SUM_010:58 fa_1_SUM_010:59 692.083755
62 fa_1_SUM_010:59 fa_1_SUM_010:60 692.083755
63 fa_1_SUM_010:60 fa_1_SUM_010:61 692.083755
64 fa_1_SUM_010:61 fa_1_SUM_010:62 692.083755
65 fa_1_SUM_010:62 fa_1_SUM_010:63 692.083755
66 fa_1_SUM_010:63 fa_1_SUM_010:64 692.083755
67 fa_1_SUM_010:64 fa_1_SUM_010:65 692.083755
68 fa_1_SUM_010:65 u3:B 0
69 fa_1_SUM_010:60 fa_1_SUM_010:66 692.083755
70 fa_1_SUM_010:66 fa_1_SUM_010:67 692.083755
71 fa_1_SUM_010:67 fa_1_SUM_010:68 692.083755
72 fa_1_SUM_010:68 fa_1_SUM_010:69 692.083755
73 fa_1_SUM_010:69 fa_1_SUM_010:70 692.083755
74 fa_1_SUM_010:70 u4:A 0
75 fa_1_SUM_010:20 fa_1_SUM_010:71 692.083755
76 fa_1_SUM_010:71 fa_1_SUM_010:72 692.083755
77 fa_1_SUM_010:72 fa_1_SUM_010:73 692.083755
78 fa_1_SUM_010:73 fa_1_SUM_010:74 692.083755
79 fa_1_SUM_010:74 fa_1_SUM_010:75 692.083755
80 fa_1_SUM_010:75 fa_1_SUM_010:76 692.083755
81 fa_1_SUM_010:76 fa_1_SUM_010:77 692.083755
82 fa_1_SUM_010:77 fa_1_SUM_010:78 692.083755
83 fa_1_SUM_010:78 fa_1_SUM_010:79 692.083755
84 fa_1_SUM_010:79 fa_1_SUM_010:80 692.083755
85 fa_1_SUM_010:80 fa_1_SUM_010:81 692.083755
86 fa_1_SUM_010:81 fa_1_SUM_010:82 692.083755
87 fa_1_SUM_010:82 fa_1_SUM_010:83 692.083755
88 fa_1_SUM_010:83 fa_1_SUM_010:84 692.083755
89 fa_1_SUM_010:84 fa_1_SUM_010:85 692.083755
90 fa_1_SUM_010:85 fa_1_SUM_010:86 692.083755
91 fa_1_SUM_010:86 fa_1_SUM_010:87 692.083755
92 fa_1_SUM_010:87 fa_1_SUM_010:88 692.083755
93 fa_1_SUM_010:88 fa_1_SUM_010:89 692.083755
94 fa_1_SUM_010:89 fa_1_SUM_010:90 692.083755
95 fa_1_SUM_010:90 fa_1_SUM_010:91 692.083755
96 fa_1_SUM_010:91 fa_1_SUM_010:92 692.083755
97 fa_1_SUM_010:92 fa_1_SUM_010:93 692.083755
98 fa_1_SUM_010:93 fa_1_SUM_010:94 692.083755
99 fa_1_SUM_010:94 fa_1_SUM_010:95 692.083755
100 fa_1_SUM_010:95 u5:B 0
101 fa_1_SUM_010:90 fa_1_SUM_010:96 692.083755
102 fa_1_SUM_010:96 fa_1_SUM_010:97 692.083755
103 fa_1_SUM_010:97 fa_1_SUM_010:98 692.083755
104 fa_1_SUM_010:98 fa_1_SUM_010:99 692.083755
105 fa_1_SUM_010:99 fa_1_SUM_010:100 692.083755
106 fa_1_SUM_010:100 u6:A 0
107 fa_1_SUM_010:80 fa_1_SUM_010:101 692.083755
108 fa_1_SUM_010:101 fa_1_SUM_010:102 692.083755
109 fa_1_SUM_010:102 fa_1_SUM_010:103 692.083755
110 fa_1_SUM_010:103 fa_1_SUM_010:104 692.083755
111 fa_1_SUM_010:104 fa_1_SUM_010:105 692.083755
112 fa_1_SUM_010:105 fa_1_SUM_010:106 692.083755
113 fa_1_SUM_010:106 fa_1_SUM_010:107 692.083755
114 fa_1_SUM_010:107 fa_1_SUM_010:108 692.083755
115 fa_1_SUM_010:108 fa_1_SUM_010:109 692.083755
116 fa_1_SUM_010:109 fa_1_SUM_010:110 692.083755
117 fa_1_SUM_010:110 fa_1_SUM_010:111 692.083755
118 fa_1_SUM_010:111 fa_1_SUM_010:112 692.083755
119 fa_1_SUM_010:112 fa_1_SUM_010:113 692.083755
120 fa_1_SUM_010:113 fa_1_SUM_010:114 692.083755
121 fa_1_SUM_010:114 fa_1_SUM_010:115 692.083755
122 fa_1_SUM_010:115 u7:B 0
123 fa_1_SUM_010:110 fa_1_SUM_010:116 692.083755
124 fa_1_SUM_010:116 fa_1_SUM_010:117 692.083755
125 fa_1_SUM_010:117 fa_1_SUM_010:118 692.083755
126 fa_1_SUM_010:118 fa_1_SUM_010:119 692.083755
127 fa_1_SUM_010:119 fa_1_SUM_010:120 692.083755
128 fa_1_SUM_010:120 u8:A 0
*END
