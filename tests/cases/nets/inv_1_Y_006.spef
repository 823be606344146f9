// Written by abceff nets -seed 1
// Case net inv_1_Y_006: inv_1 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_006"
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

*D_NET inv_1_Y_006 105.948709
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_006:1 1.70885014
2 inv_1_Y_006:2 0.854425072
3 inv_1_Y_006:3 0.854425072
4 inv_1_Y_006:4 0.854425072
5 inv_1_Y_006:5 0.854425072
6 inv_1_Y_006:6 0.854425072
7 inv_1_Y_006:7 0.854425072
8 inv_1_Y_006:8 0.854425072
9 inv_1_Y_006:9 0.854425072
10 inv_1_Y_006:10 0.854425072
11 inv_1_Y_006:11 0.854425072
12 inv_1_Y_006:12 0.854425072
13 inv_1_Y_006:13 0.854425072
14 inv_1_Y_006:14 0.854425072
15 inv_1_Y_006:15 0.854425072
16 inv_1_Y_006:16 0.854425072
17 inv_1_Y_006:17 0.854425072
18 inv_1_Y_006:18 0.854425072
19 inv_1_Y_006:19 0.854425072
20 inv_1_Y_006:20 0.854425072
21 inv_1_Y_006:21 0.854425072
22 inv_1_Y_006:22 0.854425072
23 inv_1_Y_006:23 0.854425072
24 inv_1_Y_006:24 0.854425072
25 inv_1_Y_006:25 0.854425072
26 inv_1_Y_006:26 0.854425072
27 inv_1_Y_006:27 0.854425072
28 inv_1_Y_006:28 0.854425072
29 inv_1_Y_006:29 0.854425072
30 inv_1_Y_006:30 0.854425072
31 inv_1_Y_006:31 0.854425072
32 inv_1_Y_006:32 0.427212536
33 inv_1_Y_006:33 0.854425072
34 inv_1_Y_006:34 0.854425072
35 inv_1_Y_006:35 0.854425072
36 inv_1_Y_006:36 0.854425072
37 inv_1_Y_006:37 0.854425072
38 inv_1_Y_006:38 0.854425072
39 inv_1_Y_006:39 0.854425072
40 inv_1_Y_006:40 0.854425072
41 inv_1_Y_006:41 0.854425072
42 inv_1_Y_006:42 0.854425072
43 inv_1_Y_006:43 0.854425072
44 inv_1_Y_006:44 0.854425072
45 inv_1_Y_006:45 0.854425072
46 inv_1_Y_006:46 0.854425072
47 inv_1_Y_006:47 0.854425072
48 inv_1_Y_006:48 0.854425072
49 inv_1_Y_006:49 0.854425072
50 inv_1_Y_006:50 0.854425072
51 inv_1_Y_006:51 0.854425072
52 inv_1_Y_006:52 0.854425072
53 inv_1_Y_006:53 0.854425072
54 inv_1_Y_006:54 0.854425072
55 inv_1_Y_006:55 0.854425072
56 inv_1_Y_006:56 0.854425072
57 inv_1_Y_006:57 0.854425072
58 inv_1_Y_006:58 0.854425072
59 inv_1_Y_006:59 0.854425072
60 inv_1_Y_006:60 0.854425072
61 inv_1_Y_006:61 0.854425072
62 inv_1_Y_006:62 0.854425072
63 inv_1_Y_006:63 0.427212536
64 inv_1_Y_006:64 0.854425072
65 inv_1_Y_006:65 0.854425072
66 inv_1_Y_006:66 0.854425072
67 inv_1_Y_006:67 0.854425072
68 inv_1_Y_006:68 0.854425072
69 inv_1_Y_006:69 0.854425072
70 inv_1_Y_006:70 0.854425072
71 inv_1_Y_006:71 0.854425072
72 inv_1_Y_006:72 0.854425072
73 inv_1_Y_006:73 0.854425072
74 inv_1_Y_006:74 0.854425072
75 inv_1_Y_006:75 0.854425072
76 inv_1_Y_006:76 0.854425072
77 inv_1_Y_006:77 0.854425072
78 inv_1_Y_006:78 0.854425072
79 inv_1_Y_006:79 0.854425072
80 inv_1_Y_006:80 0.854425072
81 inv_1_Y_006:81 0.854425072
82 inv_1_Y_006:82 0.854425072
83 inv_1_Y_006:83 0.854425072
84 inv_1_Y_006:84 0.854425072
85 inv_1_Y_006:85 0.854425072
86 inv_1_Y_006:86 0.854425072
87 inv_1_Y_006:87 0.854425072
88 inv_1_Y_006:88 0.854425072
89 inv_1_Y_006:89 0.854425072
90 inv_1_Y_006:90 0.854425072
91 inv_1_Y_006:91 0.854425072
92 inv_1_Y_006:92 0.854425072
93 inv_1_Y_006:93 0.854425072
94 inv_1_Y_006:94 0.427212536
95 inv_1_Y_006:95 0.854425072
96 inv_1_Y_006:96 0.854425072
97 inv_1_Y_006:97 0.854425072
98 inv_1_Y_006:98 0.854425072
99 inv_1_Y_006:99 0.854425072
100 inv_1_Y_006:100 0.854425072
101 inv_1_Y_006:101 0.854425072
102 inv_1_Y_006:102 0.854425072
103 inv_1_Y_006:103 0.854425072
104 inv_1_Y_006:104 0.854425072
105 inv_1_Y_006:105 0.854425072
106 inv_1_Y_006:106 0.854425072
107 inv_1_Y_006:107 0.854425072
108 inv_1_Y_006:108 0.854425072
109 inv_1_Y_006:109 0.854425072
110 inv_1_Y_006:110 0.854425072
111 inv_1_Y_006:111 0.854425072
112 inv_1_Y_006:112 0.854425072
113 inv_1_Y_006:113 0.854425072
114 inv_1_Y_006:114 0.854425072
115 inv_1_Y_006:115 0.854425072
116 inv_1_Y_006:116 0.854425072
117 inv_1_Y_006:117 0.854425072
118 inv_1_Y_006:118 0.854425072
119 inv_1_Y_006:119 0.854425072
120 inv_1_Y_006:120 0.854425072
121 inv_1_Y_006:121 0.854425072
122 inv_1_Y_006:122 0.854425072
123 inv_1_Y_006:123 0.854425072
124 inv_1_Y_006:124 0.854425072
125 inv_1_Y_006:125 0.427212536
*RES
1 u0:Y inv_1_Y_006:1 0
2 inv_1_Y_006:1 inv_1_Y_006:2 733.712573
3 inv_1_Y_006:2 inv_1_Y_006:3 733.712573
4 inv_1_Y_006:3 inv_1_Y_006:4 733.712573
5 inv_1_Y_006:4 inv_1_Y_006:5 733.712573
6 inv_1_Y_006:5 inv_1_Y_006:6 733.712573
7 inv_1_Y_006:6 inv_1_Y_006:7 733.712573
8 inv_1_Y_006:7 inv_1_Y_006:8 733.712573
9 inv_1_Y_006:8 inv_1_Y_006:9 733.712573
10 inv_1_Y_006:9 inv_1_Y_006:10 733.712573
11 inv_1_Y_006:10 inv_1_Y_006:11 733.712573
12 inv_1_Y_006:11 inv_1_Y_006:12 733.712573
13 inv_1_Y_006:12 inv_1_Y_006:13 733.712573
14 inv_1_Y_006:13 inv_1_Y_006:14 733.712573
15 inv_1_Y_006:14 inv_1_Y_006:15 733.712573
16 inv_1_Y_006:15 inv_1_Y_006:16 733.712573
17 inv_1_Y_006:16 inv_1_Y_006:17 733.712573
18 inv_1_Y_006:17 inv_1_Y_006:18 733.712573
19 inv_1_Y_006:18 inv_1_Y_006:19 733.712573
20 inv_1_Y_006:19 inv_1_Y_006:20 733.712573
21 inv_1_Y_006:20 inv_1_Y_006:21 733.712573
22 inv_1_Y_006:21 inv_1_Y_006:22 733.712573
23 inv_1_Y_006:22 inv_1_Y_006:23 733.712573
24 inv_1_Y_006:23 inv_1_Y_006:24 733.712573
25 inv_1_Y_006:24 inv_1_Y_006:25 733.712573
26 inv_1_Y_006:25 inv_1_Y_006:26 733.712573
27 inv_1_Y_006:26 inv_1_Y_006:27 733.712573
28 inv_1_Y_006:27 inv_1_Y_006:28 733.712573
29 inv_1_Y_006:28 inv_1_Y_006:29 733.712573
30 inv_1_Y_006:29 inv_1_Y_006:30 733.712573
31 inv_1_Y_006:30 inv_1_Y_006:31 733.712573
32 inv_1_Y_006:31 inv_1_Y_006:32 733.712573
33 inv_1_Y_006:32 u1:B 0
34 inv_1_Y_006:1 inv_1_Y_006:33 733.712573
35 inv_1_Y_006:33 inv_1_Y_006:34 733.712573
36 inv_1_Y_006:34 inv_1_Y_006:35 733.712573
37 inv_1_Y_006:35 inv_1_Y_006:36 733.712573
38 inv_1_Y_006:36 inv_1_Y_006:37 733.712573
39 inv_1_Y_006:37 inv_1_Y_006:38 733.712573
40 inv_1_Y_006:38 inv_1_Y_006:39 733.712573
41 inv_1_Y_006:39 inv_1_Y_006:40 733.712573
42 inv_1_Y_006:40 inv_1_Y_006:41 733.712573
43 inv_1_Y_006:41 inv_1_Y_006:42 733.712573
44 inv_1_Y_006:42 inv_1_Y_006:43 733.712573
45 inv_1_Y_006:43 inv_1_Y_006:44 733.712573
46 inv_1_Y_006:44 inv_1_Y_006:45 733.712573
47 inv_1_Y_006:45 inv_1_Y_006:46 733.712573
48 inv_1_Y_006:46 inv_1_Y_006:47 733.712573
49 inv_1_Y_006:47 inv_1_Y_006:48 733.712573
50 inv_1_Y_006:48 inv_1_Y_006:49 733.712573
51 inv_1_Y_006:49 inv_1_Y_006:50 733.712573
52 inv_1_Y_006:50 inv_1_Y_006:51 733.712573
53 inv_1_Y_006:51 inv_1_Y_006:52 733.712573
54 inv_1_Y_006:52 inv_1_Y_006:53 733.712573
55 inv_1_Y_006:53 inv_1_Y_006:54 733.712573
56 inv_1_Y_006:54 inv_1_Y_006:55 733.712573
57 inv_1_Y_006:55 inv_1_Y_006:56 733.712573
58 inv_1_Y_006:56 inv_1_Y_006:57 733.712573
59 inv_1_Y_006:57 inv_1_Y_006:58 733.712573
60 inv_1_Y_006:58 inv_1_Y_006:59 733.712573
61 inv_1_Y_006:59 inv_1_Y_006:60 733.712573
62 inv_1_Y_006:60 inv_1_Y_006:61 733.712573
63 inv_1_Y_006:61 inv_1_Y_006:62 733.712573
64 inv_1_Y_006:62 inv_1_Y_006:63 733.712573
65 inv_1_Y_006:63 u2:A 0
66 inv_1_Y_006:1 inv_1_Y_006:64 733.712573
67 inv_1_Y_006:64 inv_1_Y_006:65 733.712573
68 inv_1_Y_006:65 inv_1_Y_006:66 733.712573
69 inv_1_Y_006:66 inv_1_Y_006:67 733.712573
70 inv_1_Y_006:67 inv_1_Y_006:68 733.712573
71 inv_1_Y_006:68 inv_1_Y_006:69 733.712573
72 inv_1_Y_006:69 inv_1_Y_006:70 733.712573
73 inv_1_Y_006:70 inv_1_Y_006:71 733.712573
74 inv_1_Y_006:71 inv_1_Y_006:72 733.712573
75 inv_1_Y_006:72 inv_1_Y_006:73 733.712573
76 inv_1_Y_006:73 inv_1_Y_006:74 733.712573
77 inv_1_Y_006:74 inv_1_Y_006:75 733.712573
78 inv_1_Y_006:75 inv_1_Y_006:76 733.712573
79 inv_1_Y_006:76 inv_1_Y_006:77 733.712573
80 inv_1_Y_006:77 inv_1_Y_006:78 733.712573
81 inv_1_Y_006:78 inv_1_Y_006:79 733.712573
82 inv_1_Y_006:79 inv_1_Y_006:80 733.712573
83 inv_1_Y_006:80 inv_1_Y_006:81 733.712573
84 inv_1_Y_006:81 inv_1_Y_006:82 733.712573
85 inv_1_Y_006:82 inv_1_Y_006:83 733.712573
86 inv_1_Y_006:83 inv_1_Y_006:84 733.712573
87 inv_1_Y_006:84 inv_1_Y_006:85 733.712573
88 inv_1_Y_006:85 inv_1_Y_006:86 733.712573
89 inv_1_Y_006:86 inv_1_Y_006:87 733.712573
90 inv_1_Y_006:87 inv_1_Y_006:88 733.712573
91 inv_1_Y_006:88 inv_1_Y_006:89 733.712573
92 inv_1_Y_006:89 inv_1_Y_006:90 733.712573
93 inv_1_Y_006:90 inv_1_Y_006:91 733.712573
94 inv_1_Y_006:91 inv_1_Y_006:92 733.712573
95 inv_1_Y_006:92 inv_1_Y_006:93 733.712573
96 inv_1_Y_006:93 inv_1_Y_006:94 733.712573
97 inv_1_Y_006:94 u3:B 0
98 inv_1_Y_006:1 inv_1_Y_006:95 733.712573
99 inv_1_Y_006:95 inv_1_Y_006:96 733.712573
100 inv_1_Y_006:96 inv_1_Y_006:97 733.712573
101 inv_1_Y_006:97 inv_1_Y_006:98 733.712573
102 inv_1_Y_006:98 inv_1_Y_006:99 733.712573
103 inv_1_Y_006:99 inv_1_Y_006:100 733.712573
104 inv_1_Y_006:100 inv_1_Y_006:101 733.712573
105 inv_1_Y_006:101 inv_1_Y_006:102 733.712573
106 inv_1_Y_006:102 inv_1_Y_006:103 733.712573
107 inv_1_Y_006:103 inv_1_Y_006:104 733.712573
108 inv_1_Y_006:104 inv_1_Y_006:105 733.712573
109 inv_1_Y_006:105 inv_1_Y_006:106 733.712573
110 inv_1_Y_006:106 inv_1_Y_006:107 733.712573
111 inv_1_Y_006:107 inv_1_Y_006:108 733.712573
112 inv_1_Y_006:108 inv_1_Y_006:109 733.712573
113 inv_1_Y_006:109 inv_1_Y_006:110 733.712573
114 inv_1_Y_006:110 inv_1_Y_006:111 733.712573
115 inv_1_Y_006:111 inv_1_Y_006:112 733.712573
116 inv_1_Y_006:112 inv_1_Y_006:113 733.712573
117 inv_1_Y_006:113 inv_1_Y_006:114 733.712573
118 inv_1_Y_006:114 inv_1_Y_006:115 733.712573
119 inv_1_Y_006:115 inv_1_Y_006:116 733.712573
120 inv_1_Y_006:116 inv_1_Y_006:117 733.712573
121 inv_1_Y_006:117 inv_1_Y_006:118 733.712573
122 inv_1_Y_006:118 inv_1_Y_006:119 733.712573
123 inv_1_Y_006:119 inv_1_Y_006:120 733.712573
124 inv_1_Y_006:120 inv_1_Y_006:121 733.712573
125 inv_1_Y_006:121 inv_1_Y_006:122 733.712573
126 inv_1_Y_006:122 inv_1_Y_006:123 733.712573
127 inv_1_Y_006:123 inv_1_Y_006:124 733.712573
128 inv_1_Y_006:124 inv_1_Y_006:125 733.712573
129 inv_1_Y_006:125 u4:A 0
*END
