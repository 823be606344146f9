// Written by abceff nets -seed 1
// Case net fa_1_SUM_013: fa_1 SUM driving a chain of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_013"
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

*D_NET fa_1_SUM_013 91.3843103
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_013:1 0.407965671
2 fa_1_SUM_013:2 0.815931342
3 fa_1_SUM_013:3 0.815931342
4 fa_1_SUM_013:4 0.815931342
5 fa_1_SUM_013:5 0.815931342
6 fa_1_SUM_013:6 0.815931342
7 fa_1_SUM_013:7 0.815931342
8 fa_1_SUM_013:8 0.815931342
9 fa_1_SUM_013:9 0.815931342
10 fa_1_SUM_013:10 0.815931342
11 fa_1_SUM_013:11 0.815931342
12 fa_1_SUM_013:12 0.815931342
13 fa_1_SUM_013:13 0.815931342
14 fa_1_SUM_013:14 0.815931342
15 fa_1_SUM_013:15 0.815931342
16 fa_1_SUM_013:16 0.815931342
17 fa_1_SUM_013:17 0.815931342
18 fa_1_SUM_013:18 0.815931342
19 fa_1_SUM_013:19 0.815931342
20 fa_1_SUM_013:20 0.815931342
21 fa_1_SUM_013:21 0.815931342
22 fa_1_SUM_013:22 0.815931342
23 fa_1_SUM_013:23 0.815931342
24 fa_1_SUM_013:24 0.815931342
25 fa_1_SUM_013:25 0.815931342
26 fa_1_SUM_013:26 0.815931342
27 fa_1_SUM_013:27 0.815931342
28 fa_1_SUM_013:28 0.815931342
29 fa_1_SUM_013:29 0.815931342
30 fa_1_SUM_013:30 0.815931342
31 fa_1_SUM_013:31 0.815931342
32 fa_1_SUM_013:32 0.815931342
33 fa_1_SUM_013:33 0.815931342
34 fa_1_SUM_013:34 0.815931342
35 fa_1_SUM_013:35 0.815931342
36 fa_1_SUM_013:36 0.815931342
37 fa_1_SUM_013:37 0.815931342
38 fa_1_SUM_013:38 0.815931342
39 fa_1_SUM_013:39 0.815931342
40 fa_1_SUM_013:40 0.815931342
41 fa_1_SUM_013:41 0.815931342
42 fa_1_SUM_013:42 0.815931342
43 fa_1_SUM_013:43 0.815931342
44 fa_1_SUM_013:44 0.815931342
45 fa_1_SUM_013:45 0.815931342
46 fa_1_SUM_013:46 0.815931342
47 fa_1_SUM_013:47 0.815931342
48 fa_1_SUM_013:48 0.815931342
49 fa_1_SUM_013:49 0.815931342
50 fa_1_SUM_013:50 0.815931342
51 fa_1_SUM_013:51 0.815931342
52 fa_1_SUM_013:52 0.815931342
53 fa_1_SUM_013:53 0.815931342
54 fa_1_SUM_013:54 0.815931342
55 fa_1_SUM_013:55 0.815931342
56 fa_1_SUM_013:56 0.815931342
57 fa_1_SUM_013:57 0.815931342
58 fa_1_SUM_013:58 0.815931342
59 fa_1_SUM_013:59 0.815931342
60 fa_1_SUM_013:60 0.815931342
61 fa_1_SUM_013:61 0.815931342
62 fa_1_SUM_013:62 0.815931342
63 fa_1_SUM_013:63 0.815931342
64 fa_1_SUM_013:64 0.815931342
65 fa_1_SUM_013:65 0.815931342
66 fa_1_SUM_013:66 0.815931342
67 fa_1_SUM_013:67 0.815931342
68 fa_1_SUM_013:68 0.815931342
69 fa_1_SUM_013:69 0.815931342
70 fa_1_SUM_013:70 0.815931342
71 fa_1_SUM_013:71 0.815931342
72 fa_1_SUM_013:72 0.815931342
73 fa_1_SUM_013:73 0.815931342
74 fa_1_SUM_013:74 0.815931342
75 fa_1_SUM_013:75 0.815931342
76 fa_1_SUM_013:76 0.815931342
77 fa_1_SUM_013:77 0.815931342
78 fa_1_SUM_013:78 0.815931342
79 fa_1_SUM_013:79 0.815931342
80 fa_1_SUM_013:80 0.815931342
81 fa_1_SUM_013:81 0.815931342
82 fa_1_SUM_013:82 0.815931342
83 fa_1_SUM_013:83 0.815931342
84 fa_1_SUM_013:84 0.815931342
85 fa_1_SUM_013:85 0.815931342
86 fa_1_SUM_013:86 0.815931342
87 fa_1_SUM_013:87 0.815931342
88 fa_1_SUM_013:88 0.815931342
89 fa_1_SUM_013:89 0.815931342
90 fa_1_SUM_013:90 0.815931342
91 fa_1_SUM_013:91 0.815931342
92 fa_1_SUM_013:92 0.815931342
93 fa_1_SUM_013:93 0.815931342
94 fa_1_SUM_013:94 0.815931342
95 fa_1_SUM_013:95 0.815931342
96 fa_1_SUM_013:96 0.815931342
97 fa_1_SUM_013:97 0.815931342
98 fa_1_SUM_013:98 0.815931342
99 fa_1_SUM_013:99 0.815931342
100 fa_1_SUM_013:100 0.815931342
101 fa_1_SUM_013:101 0.815931342
102 fa_1_SUM_013:102 0.815931342
103 fa_1_SUM_013:103 0.815931342
104 fa_1_SUM_013:104 0.815931342
105 fa_1_SUM_013:105 0.815931342
106 fa_1_SUM_013:106 0.815931342
107 fa_1_SUM_013:107 0.815931342
108 fa_1_SUM_013:108 0.815931342
109 fa_1_SUM_013:109 0.815931342
110 fa_1_SUM_013:110 0.815931342
111 fa_1_SUM_013:111 0.815931342
112 fa_1_SUM_013:112 0.815931342
113 fa_1_SUM_013:113 0.407965671
*RES
1 u0:SUM fa_1_SUM_013:1 0
2 fa_1_SUM_013:1 fa_1_SUM_013:2 700.657207
3 fa_1_SUM_013:2 fa_1_SUM_013:3 700.657207
4 fa_1_SUM_013:3 fa_1_SUM_013:4 700.657207
5 fa_1_SUM_013:4 fa_1_SUM_013:5 700.657207
6 fa_1_SUM_013:5 fa_1_SUM_013:6 700.657207
7 fa_1_SUM_013:6 fa_1_SUM_013:7 700.657207
8 fa_1_SUM_013:7 fa_1_SUM_013:8 700.657207
9 fa_1_SUM_013:8 fa_1_SUM_013:9 700.657207
10 fa_1_SUM_013:9 fa_1_SUM_013:10 700.657207
11 fa_1_SUM_013:10 fa_1_SUM_013:11 700.657207
12 fa_1_SUM_013:11 fa_1_SUM_013:12 700.657207
13 fa_1_SUM_013:12 fa_1_SUM_013:13 700.657207
14 fa_1_SUM_013:13 fa_1_SUM_013:14 700.657207
15 fa_1_SUM_013:14 fa_1_SUM_013:15 700.657207
16 fa_1_SUM_013:15 u1:B 0
17 fa_1_SUM_013:15 fa_1_SUM_013:16 700.657207
18 fa_1_SUM_013:16 fa_1_SUM_013:17 700.657207
19 fa_1_SUM_013:17 fa_1_SUM_013:18 700.657207
20 fa_1_SUM_013:18 fa_1_SUM_013:19 700.657207
21 fa_1_SUM_013:19 fa_1_SUM_013:20 700.657207
22 fa_1_SUM_013:20 fa_1_SUM_013:21 700.657207
23 fa_1_SUM_013:21 fa_1_SUM_013:22 700.657207
24 fa_1_SUM_013:22 fa_1_SUM_013:23 700.657207
25 fa_1_SUM_013:23 fa_1_SUM_013:24 700.657207
26 fa_1_SUM_013:24 fa_1_SUM_013:25 700.657207
27 fa_1_SUM_013:25 fa_1_SUM_013:26 700.657207
28 fa_1_SUM_013:26 fa_1_SUM_013:27 700.657207
29 fa_1_SUM_013:27 fa_1_SUM_013:28 700.657207
30 fa_1_SUM_013:28 fa_1_SUM_013:29 700.657207
31 fa_1_SUM_013:29 u2:A 0
32 fa_1_SUM_013:29 fa_1_SUM_013:30 700.657207
33 fa_1_SUM_013:30 fa_1_SUM_013:31 700.657207
34 fa_1_SUM_013:31 fa_1_SUM_013:32 700.657207
35 fa_1_SUM_013:32 fa_1_SUM_013:33 700.657207
36 fa_1_SUM_013:33 fa_1_SUM_013:34 700.657207
37 fa_1_SUM_013:34 fa_1_SUM_013:35 700.657207
38 fa_1_SUM_013:35 fa_1_SUM_013:36 700.657207
39 fa_1_SUM_013:36 fa_1_SUM_013:37 700.657207
40 fa_1_SUM_013:37 fa_1_SUM_013:38 700.657207
41 fa_1_SUM_013:38 fa_1_SUM_013:39 700.657207
42 fa_1_SUM_013:39 fa_1_SUM_013:40 700.657207
43 fa_1_SUM_013:40 fa_1_SUM_013:41 700.657207
44 fa_1_SUM_013:41 fa_1_SUM_013:42 700.657207
45 fa_1_SUM_013:42 fa_1_SUM_013:43 700.657207
46 fa_1_SUM_013:43 u3:B 0
47 fa_1_SUM_013:43 fa_1_SUM_013:44 700.657207
48 fa_1_SUM_013:44 fa_1_SUM_013:45 700.657207
49 fa_1_SUM_013:45 fa_1_SUM_013:46 700.657207
50 fa_1_SUM_013:46 fa_1_SUM_013:47 700.657207
51 fa_1_SUM_013:47 fa_1_SUM_013:48 700.657207
52 fa_1_SUM_013:48 fa_1_SUM_013:49 700.657207
53 fa_1_SUM_013:49 fa_1_SUM_013:50 700.657207
54 fa_1_SUM_013:50 fa_1_SUM_013:51 700.657207
55 fa_1_SUM_013:51 fa_1_SUM_013:52 700.657207
56 fa_1_SUM_013:52 fa_1_SUM_013:53 700.657207
57 fa_1_SUM_013:53 fa_1_SUM_013:54 700.657207
58 fa_1_SUM_013:54 fa_1_SUM_013:55 700.657207
59 fa_1_SUM_013:55 fa_1_SUM_013:56 700.657207
60 fa_1_SUM_013:56 fa_1_SUM_013:57 700.657207
61 fa_1_SUM_013:57 u4:B 0
62 fa_1_SUM_013:57 fa_1_SUM_013:58 700.657207
63 fa_1_SUM_013:58 fa_1_SUM_013:59 700.657207
64 fa_1_SUM_013:59 fa_1_SUM_013:60 700.657207
65 fa_1_SUM_013:60 fa_1_SUM_013:61 700.657207
66 fa_1_SUM_013:61 fa_1_SUM_013:62 700.657207
67 fa_1_SUM_013:62 fa_1_SUM_013:63 700.657207
68 fa_1_SUM_013:63 fa_1_SUM_013:64 700.657207
69 fa_1_SUM_013:64 fa_1_SUM_013:65 700.657207
70 fa_1_SUM_013:65 fa_1_SUM_013:66 700.657207
71 fa_1_SUM_013:66 fa_1_SUM_013:67 700.657207
72 fa_1_SUM_013:67 fa_1_SUM_013:68 700.657207
73 fa_1_SUM_013:68 fa_1_SUM_013:69 700.657207
74 fa_1_SUM_013:69 fa_1_SUM_013:70 700.657207
75 fa_1_SUM_013:70 fa_1_SUM_013:71 700.657207
76 fa_1_SUM_013:71 u5:A 0
77 fa_1_SUM_013:71 fa_1_SUM_013:72 700.657207
78 fa_1_SUM_013:72 fa_1_SUM_013:73 700.657207
79 fa_1_SUM_013:73 fa_1_SUM_013:74 700.657207
80 fa_1_SUM_013:74 fa_1_SUM_013:75 700.657207
81 fa_1_SUM_013:75 fa_1_SUM_013:76 700.657207
82 fa_1_SUM_013:76 fa_1_SUM_013:77 700.657207
83 fa_1_SUM_013:77 fa_1_SUM_013:78 700.657207
84 fa_1_SUM_013:78 fa_1_SUM_013:79 700.657207
85 fa_1_SUM_013:79 fa_1_SUM_013:80 700.657207
86 fa_1_SUM_013:80 fa_1_SUM_013:81 700.657207
87 fa_1_SUM_013:81 fa_1_SUM_013:82 700.657207
88 fa_1_SUM_013:82 fa_1_SUM_013:83 700.657207
89 fa_1_SUM_013:83 fa_1_SUM_013:84 700.657207
90 fa_1_SUM_013:84 fa_1_SUM_013:85 700.657207
91 fa_1_SUM_013:85 u6:A 0
92 fa_1_SUM_013:85 fa_1_SUM_013:86 700.657207
93 fa_1_SUM_013:86 fa_1_SUM_013:87 700.657207
94 fa_1_SUM_013:87 fa_1_SUM_013:88 700.657207
95 fa_1_SUM_013:88 fa_1_SUM_013:89 700.657207
96 fa_1_SUM_013:89 fa_1_SUM_013:90 700.657207
97 fa_1_SUM_013:90 fa_1_SUM_013:91 700.657207
98 fa_1_SUM_013:91 fa_1_SUM_013:92 700.657207
99 fa_1_SUM_013:92 fa_1_SUM_013:93 700.657207
100 fa_1_SUM_013:93 fa_1_SUM_013:94 700.657207
101 fa_1_SUM_013:94 fa_1_SUM_013:95 700.657207
102 fa_1_SUM_013:95 fa_1_SUM_013:96 700.657207
103 fa_1_SUM_013:96 fa_1_SUM_013:97 700.657207
104 fa_1_SUM_013:97 fa_1_SUM_013:98 700.657207
105 fa_1_SUM_013:98 fa_1_SUM_013:99 700.657207
106 fa_1_SUM_013:99 u7:A 0
107 fa_1_SUM_013:99 fa_1_SUM_013:100 700.657207
108 fa_1_SUM_013:100 fa_1_SUM_013:101 700.657207
109 fa_1_SUM_013:101 fa_1_SUM_013:102 700.657207
110 fa_1_SUM_013:102 fa_1_SUM_013:103 700.657207
111 fa_1_SUM_013:103 fa_1_SUM_013:104 700.657207
112 fa_1_SUM_013:104 fa_1_SUM_013:105 700.657207
113 fa_1_SUM_013:105 fa_1_SUM_013:106 700.657207
114 fa_1_SUM_013:106 fa_1_SUM_013:107 700.657207
115 fa_1_SUM_013:107 fa_1_SUM_013:108 700.657207
116 fa_1_SUM_013:108 fa_1_SUM_013:109 700.657207
117 fa_1_SUM_013:109 fa_1_SUM_013:110 700.657207
118 fa_1_SUM_013:110 fa_1_SUM_013:111 700.657207
119 fa_1_SUM_013:111 fa_1_SUM_013:112 700.657207
120 fa_1_SUM_013:112 fa_1_SUM_013:113 700.657207
121 fa_1_SUM_013:113 u8:A 0
*END
