// Written by abceff nets -seed 1
// Case net fa_1_COUT_021: fa_1 COUT driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_021"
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

*D_NET fa_1_COUT_021 101.311089
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_021:1 0.422129539
2 fa_1_COUT_021:2 0.844259078
3 fa_1_COUT_021:3 0.844259078
4 fa_1_COUT_021:4 0.844259078
5 fa_1_COUT_021:5 0.844259078
6 fa_1_COUT_021:6 0.844259078
7 fa_1_COUT_021:7 0.844259078
8 fa_1_COUT_021:8 0.844259078
9 fa_1_COUT_021:9 0.844259078
10 fa_1_COUT_021:10 0.844259078
11 fa_1_COUT_021:11 0.844259078
12 fa_1_COUT_021:12 0.844259078
13 fa_1_COUT_021:13 0.844259078
14 fa_1_COUT_021:14 0.844259078
15 fa_1_COUT_021:15 0.844259078
16 fa_1_COUT_021:16 0.844259078
17 fa_1_COUT_021:17 0.844259078
18 fa_1_COUT_021:18 0.844259078
19 fa_1_COUT_021:19 0.844259078
20 fa_1_COUT_021:20 0.844259078
21 fa_1_COUT_021:21 1.26638862
22 fa_1_COUT_021:22 0.844259078
23 fa_1_COUT_021:23 0.844259078
24 fa_1_COUT_021:24 0.844259078
25 fa_1_COUT_021:25 0.844259078
26 fa_1_COUT_021:26 0.844259078
27 fa_1_COUT_021:27 0.844259078
28 fa_1_COUT_021:28 0.844259078
29 fa_1_COUT_021:29 0.844259078
30 fa_1_COUT_021:30 0.844259078
31 fa_1_COUT_021:31 1.26638862
32 fa_1_COUT_021:32 0.844259078
33 fa_1_COUT_021:33 0.844259078
34 fa_1_COUT_021:34 0.844259078
35 fa_1_COUT_021:35 0.844259078
36 fa_1_COUT_021:36 0.844259078
37 fa_1_COUT_021:37 0.844259078
38 fa_1_COUT_021:38 0.844259078
39 fa_1_COUT_021:39 0.844259078
40 fa_1_COUT_021:40 0.844259078
41 fa_1_COUT_021:41 1.26638862
42 fa_1_COUT_021:42 0.844259078
43 fa_1_COUT_021:43 0.844259078
44 fa_1_COUT_021:44 0.844259078
45 fa_1_COUT_021:45 0.844259078
46 fa_1_COUT_021:46 0.422129539
47 fa_1_COUT_021:47 0.844259078
48 fa_1_COUT_021:48 0.844259078
49 fa_1_COUT_021:49 0.844259078
50 fa_1_COUT_021:50 0.844259078
51 fa_1_COUT_021:51 0.422129539
52 fa_1_COUT_021:52 0.844259078
53 fa_1_COUT_021:53 0.844259078
54 fa_1_COUT_021:54 0.844259078
55 fa_1_COUT_021:55 0.844259078
56 fa_1_COUT_021:56 0.844259078
57 fa_1_COUT_021:57 0.844259078
58 fa_1_COUT_021:58 0.844259078
59 fa_1_COUT_021:59 0.844259078
60 fa_1_COUT_021:60 0.844259078
61 fa_1_COUT_021:61 1.26638862
62 fa_1_COUT_021:62 0.844259078
63 fa_1_COUT_021:63 0.844259078
64 fa_1_COUT_021:64 0.844259078
65 fa_1_COUT_021:65 0.844259078
66 fa_1_COUT_021:66 0.422129539
67 fa_1_COUT_021:67 0.844259078
68 fa_1_COUT_021:68 0.844259078
69 fa_1_COUT_021:69 0.844259078
70 fa_1_COUT_021:70 0.844259078
71 fa_1_COUT_021:71 0.422129539
72 fa_1_COUT_021:72 0.844259078
73 fa_1_COUT_021:73 0.844259078
74 fa_1_COUT_021:74 0.844259078
75 fa_1_COUT_021:75 0.844259078
76 fa_1_COUT_021:76 0.844259078
77 fa_1_COUT_021:77 0.844259078
78 fa_1_COUT_021:78 0.844259078
79 fa_1_COUT_021:79 0.844259078
80 fa_1_COUT_021:80 0.844259078
81 fa_1_COUT_021:81 1.26638862
82 fa_1_COUT_021:82 0.844259078
83 fa_1_COUT_021:83 0.844259078
84 fa_1_COUT_021:84 0.844259078
85 fa_1_COUT_021:85 0.844259078
86 fa_1_COUT_021:86 0.844259078
87 fa_1_COUT_021:87 0.844259078
88 fa_1_COUT_021:88 0.844259078
89 fa_1_COUT_021:89 0.844259078
90 fa_1_COUT_021:90 0.844259078
91 fa_1_COUT_021:91 1.26638862
92 fa_1_COUT_021:92 0.844259078
93 fa_1_COUT_021:93 0.844259078
94 fa_1_COUT_021:94 0.844259078
95 fa_1_COUT_021:95 0.844259078
96 fa_1_COUT_021:96 0.422129539
97 fa_1_COUT_021:97 0.844259078
98 fa_1_COUT_021:98 0.844259078
99 fa_1_COUT_021:99 0.844259078
100 fa_1_COUT_021:100 0.844259078
101 fa_1_COUT_021:101 0.422129539
102 fa_1_COUT_021:102 0.844259078
103 fa_1_COUT_021:103 0.844259078
104 fa_1_COUT_021:104 0.844259078
105 fa_1_COUT_021:105 0.844259078
106 fa_1_COUT_021:106 0.844259078
107 fa_1_COUT_021:107 0.844259078
108 fa_1_COUT_021:108 0.844259078
109 fa_1_COUT_021:109 0.844259078
110 fa_1_COUT_021:110 0.844259078
111 fa_1_COUT_021:111 1.26638862
112 fa_1_COUT_021:112 0.844259078
113 fa_1_COUT_021:113 0.844259078
114 fa_1_COUT_021:114 0.844259078
115 fa_1_COUT_021:115 0.844259078
116 fa_1_COUT_021:116 0.422129539
117 fa_1_COUT_021:117 0.844259078
118 fa_1_COUT_021:118 0.844259078
119 fa_1_COUT_021:119 0.844259078
120 fa_1_COUT_021:120 0.844259078
121 fa_1_COUT_021:121 0.422129539
*RES
1 u0:COUT fa_1_COUT_021:1 0
2 fa_1_COUT_021:1 fa_1_COUT_021:2 724.982823
3 fa_1_COUT_021:2 fa_1_COUT_021:3 724.982823
4 fa_1_COUT_021:3 fa_1_COUT_021:4 724.982823
5 fa_1_COUT_021:4 fa_1_COUT_021:5 724.982823
6 fa_1_COUT_021:5 fa_1_COUT_021:6 724.982823
7 fa_1_COUT_021:6 fa_1_COUT_021:7 724.982823
8 fa_1_COUT_021:7 fa_1_COUT_021:8 724.982823
9 fa_1_COUT_021:8 fa_1_COUT_021:9 724.982823
10 fa_1_COUT_021:9 fa_1_COUT_021:10 724.982823
11 fa_1_COUT_021:10 fa_1_COUT_021:11 724.982823
12 fa_1_COUT_021:11 fa_1_COUT_021:12 724.982823
13 fa_1_COUT_021:12 fa_1_COUT_021:13 724.982823
14 fa_1_COUT_021:13 fa_1_COUT_021:14 724.982823
15 fa_1_COUT_021:14 fa_1_COUT_021:15 724.982823
16 fa_1_COUT_021:15 fa_1_COUT_021:16 724.982823
17 fa_1_COUT_021:16 fa_1_COUT_021:17 724.982823
18 fa_1_COUT_021:17 fa_1_COUT_021:18 724.982823
19 fa_1_COUT_021:18 fa_1_COUT_021:19 724.982823
20 fa_1_COUT_021:19 fa_1_COUT_021:20 724.982823
21 fa_1_COUT_021:20 fa_1_COUT_021:21 724.982823
22 fa_1_COUT_021:21 fa_1_COUT_021:22 724.982823
23 fa_1_COUT_021:22 fa_1_COUT_021:23 724.982823
24 fa_1_COUT_021:23 fa_1_COUT_021:24 724.982823
25 fa_1_COUT_021:24 fa_1_COUT_021:25 724.982823
26 fa_1_COUT_021:25 fa_1_COUT_021:26 724.982823
27 fa_1_COUT_021:26 fa_1_COUT_021:27 724.982823
28 fa_1_COUT_021:27 fa_1_COUT_021:28 724.982823
29 fa_1_COUT_021:28 fa_1_COUT_021:29 724.982823
30 fa_1_COUT_021:29 fa_1_COUT_021:30 724.982823
31 fa_1_COUT_021:30 fa_1_COUT_021:31 724.982823
32 fa_1_COUT_021:31 fa_1_COUT_021:32 724.982823
33 fa_1_COUT_021:32 fa_1_COUT_021:33 724.982823
34 fa_1_COUT_021:33 fa_1_COUT_021:34 724.982823
35 fa_1_COUT_021:34 fa_1_COUT_021:35 724.982823
36 fa_1_COUT_021:35 fa_1_COUT_021:36 724.982823
37 fa_1_COUT_021:36 fa_1_COUT_021:37 724.982823
38 fa_1_COUT_021:37 fa_1_COUT_021:38 724.982823
39 fa_1_COUT_021:38 fa_1_COUT_021:39 724.982823
40 fa_1_COUT_021:39 fa_1_COUT_021:40 724.982823
41 fa_1_COUT_021:40 fa_1_COUT_021:41 724.982823
42 fa_1_COUT_021:41 fa_1_COUT_021:42 724.982823
43 fa_1_COUT_021:42 fa_1_COUT_021:43 724.982823
44 fa_1_COUT_021:43 fa_1_COUT_021:44 724.982823
45 fa_1_COUT_021:44 fa_1_COUT_021:45 724.982823
46 fa_1_COUT_021:45 fa_1_COUT_021:46 724.982823
47 fa_1_COUT_021:46 u1:B 0
48 fa_1_COUT_021:41 fa_1_COUT_021:47 724.982823
49 fa_1_COUT_021:47 fa_1_COUT_021:48 724.982823
50 fa_1_COUT_021:48 fa_1_COUT_021:49 724.982823
51 fa_1_COUT_021:49 fa_1_COUT_021:50 724.982823
52 fa_1_COUT_021:50 fa_1_COUT_021:51 724.982823
53 fa_1_COUT_021:51 u2:B 0
54 fa_1_COUT_021:31 fa_1_COUT_021:52 724.982823
55 fa_1_COUT_021:52 fa_1_COUT_021:53 724.982823
56 fa_1_COUT_021:53 fa_1_COUT_021:54 724.982823
57 fa_1_COUT_021:54 fa_1_COUT_021:55 724.982823
58 fa_1_COUT_021:55 fa_1_COUT_021:56 724.982823
59 fa_1_COUT_021:56 fa_1_COUT_021:57 724.982823
60 fa_1_COUT_021:57 fa_1_COUT_021:58 724.982823
61 fa_1_COUT_021:58 fa_1_COUT_021:59 724.982823
62 fa_1_COUT_021:59 fa_1_COUT_021:60 724.982823
63 fa_1_COUT_021:60 fa_1_COUT_021:61 724.982823
64 fa_1_COUT_021:61 fa_1_COUT_021:62 724.982823
65 fa_1_COUT_021:62 fa_1_COUT_021:63 724.982823
66 fa_1_COUT_021:63 fa_1_COUT_021:64 724.982823
67 fa_1_COUT_021:64 fa_1_COUT_021:65 724.982823
68 fa_1_COUT_021:65 fa_1_COUT_021:66 724.982823
69 fa_1_COUT_021:66 u3:B 0
70 fa_1_COUT_021:61 fa_1_COUT_021:67 724.982823
71 fa_1_COUT_021:67 fa_1_COUT_021:68 724.982823
72 fa_1_COUT_021:68 fa_1_COUT_021:69 724.982823
73 fa_1_COUT_021:69 fa_1_COUT_021:70 724.982823
74 fa_1_COUT_021:70 fa_1_COUT_021:71 724.982823
75 fa_1_COUT_021:71 u4:A 0
76 fa_1_COUT_021:21 fa_1_COUT_021:72 724.982823
77 fa_1_COUT_021:72 fa_1_COUT_021:73 724.982823
78 fa_1_COUT_021:73 fa_1_COUT_021:74 724.982823
79 fa_1_COUT_021:74 fa_1_COUT_021:75 724.982823
80 fa_1_COUT_021:75 fa_1_COUT_021:76 724.982823
81 fa_1_COUT_021:76 fa_1_COUT_021:77 724.982823
82 fa_1_COUT_021:77 fa_1_COUT_021:78 724.982823
83 fa_1_COUT_021:78 fa_1_COUT_021:79 724.982823
84 fa_1_COUT_021:79 fa_1_COUT_021:80 724.982823
85 fa_1_COUT_021:80 fa_1_COUT_021:81 724.982823
86 fa_1_COUT_021:81 fa_1_COUT_021:82 724.982823
87 fa_1_COUT_021:82 fa_1_COUT_021:83 724.982823
88 fa_1_COUT_021:83 fa_1_COUT_021:84 724.982823
89 fa_1_COUT_021:84 fa_1_COUT_021:85 724.982823
90 fa_1_COUT_021:85 fa_1_COUT_021:86 724.982823
91 fa_1_COUT_021:86 fa_1_COUT_021:87 724.982823
92 fa_1_COUT_021:87 fa_1_COUT_021:88 724.982823
93 fa_1_COUT_021:88 fa_1_COUT_021:89 724.982823
94 fa_1_COUT_021:89 fa_1_COUT_021:90 724.982823
95 fa_1_COUT_021:90 fa_1_COUT_021:91 724.982823
96 fa_1_COUT_021:91 fa_1_COUT_021:92 724.982823
97 fa_1_COUT_021:92 fa_1_COUT_021:93 724.982823
98 fa_1_COUT_021:93 fa_1_COUT_021:94 724.982823
99 fa_1_COUT_021:94 fa_1_COUT_021:95 724.982823
100 fa_1_COUT_021:95 fa_1_COUT_021:96 724.982823
101 fa_1_COUT_021:96 u5:A 0
102 fa_1_COUT_021:91 fa_1_COUT_021:97 724.982823
103 fa_1_COUT_021:97 fa_1_COUT_021:98 724.982823
104 fa_1_COUT_021:98 fa_1_COUT_021:99 724.982823
105 fa_1_COUT_021:99 fa_1_COUT_021:100 724.982823
106 fa_1_COUT_021:100 fa_1_COUT_021:101 724.982823
107 fa_1_COUT_021:101 u6:B 0
108 fa_1_COUT_021:81 fa_1_COUT_021:102 724.982823
109 fa_1_COUT_021:102 fa_1_COUT_021:103 724.982823
110 fa_1_COUT_021:103 fa_1_COUT_021:104 724.982823
111 fa_1_COUT_021:104 fa_1_COUT_021:105 724.982823
112 fa_1_COUT_021:105 fa_1_COUT_021:106 724.982823
113 fa_1_COUT_021:106 fa_1_COUT_021:107 724.982823
114 fa_1_COUT_021:107 fa_1_COUT_021:108 724.982823
115 fa_1_COUT_021:108 fa_1_COUT_021:109 724.982823
116 fa_1_COUT_021:109 fa_1_COUT_021:110 724.982823
117 fa_1_COUT_021:110 fa_1_COUT_021:111 724.982823
118 fa_1_COUT_021:111 fa_1_COUT_021:112 724.982823
119 fa_1_COUT_021:112 fa_1_COUT_021:113 724.982823
120 fa_1_COUT_021:113 fa_1_COUT_021:114 724.982823
121 fa_1_COUT_021:114 fa_1_COUT_021:115 724.982823
122 fa_1_COUT_021:115 fa_1_COUT_021:116 724.982823
123 fa_1_COUT_021:116 u7:B 0
124 fa_1_COUT_021:111 fa_1_COUT_021:117 724.982823
125 fa_1_COUT_021:117 fa_1_COUT_021:118 724.982823
126 fa_1_COUT_021:118 fa_1_COUT_021:119 724.982823
127 fa_1_COUT_021:119 fa_1_COUT_021:120 724.982823
128 fa_1_COUT_021:120 fa_1_COUT_021:121 724.982823
129 fa_1_COUT_021:121 u8:A 0
*END
