// Written by abceff nets -seed 1
// Case net fa_1_SUM_002: fa_1 SUM driving a chain of fanout 16 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_002"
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

*D_NET fa_1_SUM_002 89.0327994
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__nand3_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_002:1 0.397467854
2 fa_1_SUM_002:2 0.794935709
3 fa_1_SUM_002:3 0.794935709
4 fa_1_SUM_002:4 0.794935709
5 fa_1_SUM_002:5 0.794935709
6 fa_1_SUM_002:6 0.794935709
7 fa_1_SUM_002:7 0.794935709
8 fa_1_SUM_002:8 0.794935709
9 fa_1_SUM_002:9 0.794935709
10 fa_1_SUM_002:10 0.794935709
11 fa_1_SUM_002:11 0.794935709
12 fa_1_SUM_002:12 0.794935709
13 fa_1_SUM_002:13 0.794935709
14 fa_1_SUM_002:14 0.794935709
15 fa_1_SUM_002:15 0.794935709
16 fa_1_SUM_002:16 0.794935709
17 fa_1_SUM_002:17 0.794935709
18 fa_1_SUM_002:18 0.794935709
19 fa_1_SUM_002:19 0.794935709
20 fa_1_SUM_002:20 0.794935709
21 fa_1_SUM_002:21 0.794935709
22 fa_1_SUM_002:22 0.794935709
23 fa_1_SUM_002:23 0.794935709
24 fa_1_SUM_002:24 0.794935709
25 fa_1_SUM_002:25 0.794935709
26 fa_1_SUM_002:26 0.794935709
27 fa_1_SUM_002:27 0.794935709
28 fa_1_SUM_002:28 0.794935709
29 fa_1_SUM_002:29 0.794935709
30 fa_1_SUM_002:30 0.794935709
31 fa_1_SUM_002:31 0.794935709
32 fa_1_SUM_002:32 0.794935709
33 fa_1_SUM_002:33 0.794935709
34 fa_1_SUM_002:34 0.794935709
35 fa_1_SUM_002:35 0.794935709
36 fa_1_SUM_002:36 0.794935709
37 fa_1_SUM_002:37 0.794935709
38 fa_1_SUM_002:38 0.794935709
39 fa_1_SUM_002:39 0.794935709
40 fa_1_SUM_002:40 0.794935709
41 fa_1_SUM_002:41 0.794935709
42 fa_1_SUM_002:42 0.794935709
43 fa_1_SUM_002:43 0.794935709
44 fa_1_SUM_002:44 0.794935709
45 fa_1_SUM_002:45 0.794935709
46 fa_1_SUM_002:46 0.794935709
47 fa_1_SUM_002:47 0.794935709
48 fa_1_SUM_002:48 0.794935709
49 fa_1_SUM_002:49 0.794935709
50 fa_1_SUM_002:50 0.794935709
51 fa_1_SUM_002:51 0.794935709
52 fa_1_SUM_002:52 0.794935709
53 fa_1_SUM_002:53 0.794935709
54 fa_1_SUM_002:54 0.794935709
55 fa_1_SUM_002:55 0.794935709
56 fa_1_SUM_002:56 0.794935709
57 fa_1_SUM_002:57 0.794935709
58 fa_1_SUM_002:58 0.794935709
59 fa_1_SUM_002:59 0.794935709
60 fa_1_SUM_002:60 0.794935709
61 fa_1_SUM_002:61 0.794935709
62 fa_1_SUM_002:62 0.794935709
63 fa_1_SUM_002:63 0.794935709
64 fa_1_SUM_002:64 0.794935709
65 fa_1_SUM_002:65 0.794935709
66 fa_1_SUM_002:66 0.794935709
67 fa_1_SUM_002:67 0.794935709
68 fa_1_SUM_002:68 0.794935709
69 fa_1_SUM_002:69 0.794935709
70 fa_1_SUM_002:70 0.794935709
71 fa_1_SUM_002:71 0.794935709
72 fa_1_SUM_002:72 0.794935709
73 fa_1_SUM_002:73 0.794935709
74 fa_1_SUM_002:74 0.794935709
75 fa_1_SUM_002:75 0.794935709
76 fa_1_SUM_002:76 0.794935709
77 fa_1_SUM_002:77 0.794935709
78 fa_1_SUM_002:78 0.794935709
79 fa_1_SUM_002:79 0.794935709
80 fa_1_SUM_002:80 0.794935709
81 fa_1_SUM_002:81 0.794935709
82 fa_1_SUM_002:82 0.794935709
83 fa_1_SUM_002:83 0.794935709
84 fa_1_SUM_002:84 0.794935709
85 fa_1_SUM_002:85 0.794935709
86 fa_1_SUM_002:86 0.794935709
87 fa_1_SUM_002:87 0.794935709
88 fa_1_SUM_002:88 0.794935709
89 fa_1_SUM_002:89 0.794935709
90 fa_1_SUM_002:90 0.794935709
91 fa_1_SUM_002:91 0.794935709
92 fa_1_SUM_002:92 0.794935709
93 fa_1_SUM_002:93 0.794935709
94 fa_1_SUM_002:94 0.794935709
95 fa_1_SUM_002:95 0.794935709
96 fa_1_SUM_002:96 0.794935709
97 fa_1_SUM_002:97 0.794935709
98 fa_1_SUM_002:98 0.794935709
99 fa_1_SUM_002:99 0.794935709
100 fa_1_SUM_002:100 0.794935709
101 fa_1_SUM_002:101 0.794935709
102 fa_1_SUM_002:102 0.794935709
103 fa_1_SUM_002:103 0.794935709
104 fa_1_SUM_002:104 0.794935709
105 fa_1_SUM_002:105 0.794935709
106 fa_1_SUM_002:106 0.794935709
107 fa_1_SUM_002:107 0.794935709
108 fa_1_SUM_002:108 0.794935709
109 fa_1_SUM_002:109 0.794935709
110 fa_1_SUM_002:110 0.794935709
111 fa_1_SUM_002:111 0.794935709
112 fa_1_SUM_002:112 0.794935709
113 fa_1_SUM_002:113 0.397467854
*RES
1 u0:SUM fa_1_SUM_002:1 0
2 fa_1_SUM_002:1 fa_1_SUM_002:2 8.37549092
3 fa_1_SUM_002:2 fa_1_SUM_002:3 8.37549092
4 fa_1_SUM_002:3 fa_1_SUM_002:4 8.37549092
5 fa_1_SUM_002:4 fa_1_SUM_002:5 8.37549092
6 fa_1_SUM_002:5 fa_1_SUM_002:6 8.37549092
7 fa_1_SUM_002:6 fa_1_SUM_002:7 8.37549092
8 fa_1_SUM_002:7 fa_1_SUM_002:8 8.37549092
9 fa_1_SUM_002:8 u1:A 0
10 fa_1_SUM_002:8 fa_1_SUM_002:9 8.37549092
11 fa_1_SUM_002:9 fa_1_SUM_002:10 8.37549092
12 fa_1_SUM_002:10 fa_1_SUM_002:11 8.37549092
13 fa_1_SUM_002:11 fa_1_SUM_002:12 8.37549092
14 fa_1_SUM_002:12 fa_1_SUM_002:13 8.37549092
15 fa_1_SUM_002:13 fa_1_SUM_002:14 8.37549092
16 fa_1_SUM_002:14 fa_1_SUM_002:15 8.37549092
17 fa_1_SUM_002:15 u2:A 0
18 fa_1_SUM_002:15 fa_1_SUM_002:16 8.37549092
19 fa_1_SUM_002:16 fa_1_SUM_002:17 8.37549092
20 fa_1_SUM_002:17 fa_1_SUM_002:18 8.37549092
21 fa_1_SUM_002:18 fa_1_SUM_002:19 8.37549092
22 fa_1_SUM_002:19 fa_1_SUM_002:20 8.37549092
23 fa_1_SUM_002:20 fa_1_SUM_002:21 8.37549092
24 fa_1_SUM_002:21 fa_1_SUM_002:22 8.37549092
25 fa_1_SUM_002:22 u3:B 0
26 fa_1_SUM_002:22 fa_1_SUM_002:23 8.37549092
27 fa_1_SUM_002:23 fa_1_SUM_002:24 8.37549092
28 fa_1_SUM_002:24 fa_1_SUM_002:25 8.37549092
29 fa_1_SUM_002:25 fa_1_SUM_002:26 8.37549092
30 fa_1_SUM_002:26 fa_1_SUM_002:27 8.37549092
31 fa_1_SUM_002:27 fa_1_SUM_002:28 8.37549092
32 fa_1_SUM_002:28 fa_1_SUM_002:29 8.37549092
33 fa_1_SUM_002:29 u4:A 0
34 fa_1_SUM_002:29 fa_1_SUM_002:30 8.37549092
35 fa_1_SUM_002:30 fa_1_SUM_002:31 8.37549092
36 fa_1_SUM_002:31 fa_1_SUM_002:32 8.37549092
37 fa_1_SUM_002:32 fa_1_SUM_002:33 8.37549092
38 fa_1_SUM_002:33 fa_1_SUM_002:34 8.37549092
39 fa_1_SUM_002:34 fa_1_SUM_002:35 8.37549092
40 fa_1_SUM_002:35 fa_1_SUM_002:36 8.37549092
41 fa_1_SUM_002:36 u5:B 0
42 fa_1_SUM_002:36 fa_1_SUM_002:37 8.37549092
43 fa_1_SUM_002:37 fa_1_SUM_002:38 8.37549092
44 fa_1_SUM_002:38 fa_1_SUM_002:39 8.37549092
45 fa_1_SUM_002:39 fa_1_SUM_002:40 8.37549092
46 fa_1_SUM_002:40 fa_1_SUM_002:41 8.37549092
47 fa_1_SUM_002:41 fa_1_SUM_002:42 8.37549092
48 fa_1_SUM_002:42 fa_1_SUM_002:43 8.37549092
49 fa_1_SUM_002:43 u6:B 0
50 fa_1_SUM_002:43 fa_1_SUM_002:44 8.37549092
51 fa_1_SUM_002:44 fa_1_SUM_002:45 8.37549092
52 fa_1_SUM_002:45 fa_1_SUM_002:46 8.37549092
53 fa_1_SUM_002:46 fa_1_SUM_002:47 8.37549092
54 fa_1_SUM_002:47 fa_1_SUM_002:48 8.37549092
55 fa_1_SUM_002:48 fa_1_SUM_002:49 8.37549092
56 fa_1_SUM_002:49 fa_1_SUM_002:50 8.37549092
57 fa_1_SUM_002:50 u7:B 0
58 fa_1_SUM_002:50 fa_1_SUM_002:51 8.37549092
59 fa_1_SUM_002:51 fa_1_SUM_002:52 8.37549092
60 fa_1_SUM_002:52 fa_1_SUM_002:53 8.37549092
61 fa_1_SUM_002:53 fa_1_SUM_002:54 8.37549092
62 fa_1_SUM_002:54 fa_1_SUM_002:55 8.37549092
63 fa_1_SUM_002:55 fa_1_SUM_002:56 8.37549092
64 fa_1_SUM_002:56 fa_1_SUM_002:57 8.37549092
65 fa_1_SUM_002:57 u8:B 0
66 fa_1_SUM_002:57 fa_1_SUM_002:58 8.37549092
67 fa_1_SUM_002:58 fa_1_SUM_002:59 8.37549092
68 fa_1_SUM_002:59 fa_1_SUM_002:60 8.37549092
69 fa_1_SUM_002:60 fa_1_SUM_002:61 8.37549092
70 fa_1_SUM_002:61 fa_1_SUM_002:62 8.37549092
71 fa_1_SUM_002:62 fa_1_SUM_002:63 8.37549092
72 fa_1_SUM_002:63 fa_1_SUM_002:64 8.37549092
73 fa_1_SUM_002:64 u9:B 0
74 fa_1_SUM_002:64 fa_1_SUM_002:65 8.37549092
75 fa_1_SUM_002:65 fa_1_SUM_002:66 8.37549092
76 fa_1_SUM_002:66 fa_1_SUM_002:67 8.37549092
77 fa_1_SUM_002:67 fa_1_SUM_002:68 8.37549092
78 fa_1_SUM_002:68 fa_1_SUM_002:69 8.37549092
79 fa_1_SUM_002:69 fa_1_SUM_002:70 8.37549092
80 fa_1_SUM_002:70 fa_1_SUM_002:71 8.37549092
81 fa_1_SUM_002:71 u10:A 0
82 fa_1_SUM_002:71 fa_1_SUM_002:72 8.37549092
83 fa_1_SUM_002:72 fa_1_SUM_002:73 8.37549092
84 fa_1_SUM_002:73 fa_1_SUM_002:74 8.37549092
85 fa_1_SUM_002:74 fa_1_SUM_002:75 8.37549092
86 fa_1_SUM_002:75 fa_1_SUM_002:76 8.37549092
87 fa_1_SUM_002:76 fa_1_SUM_002:77 8.37549092
88 fa_1_SUM_002:77 fa_1_SUM_002:78 8.37549092
89 fa_1_SUM_002:78 u11:B 0
90 fa_1_SUM_002:78 fa_1_SUM_002:79 8.37549092
91 fa_1_SUM_002:79 fa_1_SUM_002:80 8.37549092
92 fa_1_SUM_002:80 fa_1_SUM_002:81 8.37549092
93 fa_1_SUM_002:81 fa_1_SUM_002:82 8.37549092
94 fa_1_SUM_002:82 fa_1_SUM_002:83 8.37549092
95 fa_1_SUM_002:83 fa_1_SUM_002:84 8.37549092
96 fa_1_SUM_002:84 fa_1_SUM_002:85 8.37549092
97 fa_1_SUM_002:85 u12:A 0
98 fa_1_SUM_002:85 fa_1_SUM_002:86 8.37549092
99 fa_1_SUM_002:86 fa_1_SUM_002:87 8.37549092
100 fa_1_SUM_002:87 fa_1_SUM_002:88 8.37549092
101 fa_1_SUM_002:88 fa_1_SUM_002:89 8.37549092
102 fa_1_SUM_002:89 fa_1_SUM_002:90 8.37549092
103 fa_1_SUM_002:90 fa_1_SUM_002:91 8.37549092
104 fa_1_SUM_002:91 fa_1_SUM_002:92 8.37549092
105 fa_1_SUM_002:92 u13:A 0
106 fa_1_SUM_002:92 fa_1_SUM_002:93 8.37549092
107 fa_1_SUM_002:93 fa_1_SUM_002:94 8.37549092
108 fa_1_SUM_002:94 fa_1_SUM_002:95 8.37549092
109 fa_1_SUM_002:95 fa_1_SUM_002:96 8.37549092
110 fa_1_SUM_002:96 fa_1_SUM_002:97 8.37549092
111 fa_1_SUM_002:97 fa_1_SUM_002:98 8.37549092
112 fa_1_SUM_002:98 fa_1_SUM_002:99 8.37549092
113 fa_1_SUM_002:99 u14:A 0
114 fa_1_SUM_002:99 fa_1_SUM_002:100 8.37549092
115 fa_1_SUM_002:100 fa_1_SUM_002:101 8.37549092
116 fa_1_SUM_002:101 fa_1_SUM_002:102 8.37549092
117 fa_1_SUM_002:102 fa_1_SUM_002:103 8.37549092
118 fa_1_SUM_002:103 fa_1_SUM_002:104 8.37549092
119 fa_1_SUM_002:104 fa_1_SUM_002:105 8.37549092
120 fa_1_SUM_002:105 fa_1_SUM_002:106 8.37549092
121 fa_1_SUM_002:106 u15:B 0
122 fa_1_SUM_002:106 fa_1_SUM_002:107 8.37549092
123 fa_1_SUM_002:107 fa_1_SUM_002:108 8.37549092
124 fa_1_SUM_002:108 fa_1_SUM_002:109 8.37549092
125 fa_1_SUM_002:109 fa_1_SUM_002:110 8.37549092
126 fa_1_SUM_002:110 fa_1_SUM_002:111 8.37549092
127 fa_1_SUM_002:111 fa_1_SUM_002:112 8.37549092
128 fa_1_SUM_002:112 fa_1_SUM_002:113 8.37549092
129 fa_1_SUM_002:113 u16:A 0
*END
