// Written by abceff nets -seed 1
// Case net nand3_1_Y_014: nand3_1 Y driving a comb of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_014"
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

*D_NET nand3_1_Y_014 110.526722
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_014:1 0.431745007
2 nand3_1_Y_014:2 0.863490013
3 nand3_1_Y_014:3 0.863490013
4 nand3_1_Y_014:4 0.863490013
5 nand3_1_Y_014:5 0.863490013
6 nand3_1_Y_014:6 0.863490013
7 nand3_1_Y_014:7 0.863490013
8 nand3_1_Y_014:8 0.863490013
9 nand3_1_Y_014:9 0.863490013
10 nand3_1_Y_014:10 0.863490013
11 nand3_1_Y_014:11 0.863490013
12 nand3_1_Y_014:12 0.863490013
13 nand3_1_Y_014:13 0.863490013
14 nand3_1_Y_014:14 0.863490013
15 nand3_1_Y_014:15 0.863490013
16 nand3_1_Y_014:16 0.863490013
17 nand3_1_Y_014:17 1.29523502
18 nand3_1_Y_014:18 0.863490013
19 nand3_1_Y_014:19 0.863490013
20 nand3_1_Y_014:20 0.863490013
21 nand3_1_Y_014:21 0.863490013
22 nand3_1_Y_014:22 0.863490013
23 nand3_1_Y_014:23 0.863490013
24 nand3_1_Y_014:24 0.863490013
25 nand3_1_Y_014:25 0.863490013
26 nand3_1_Y_014:26 0.863490013
27 nand3_1_Y_014:27 0.863490013
28 nand3_1_Y_014:28 0.863490013
29 nand3_1_Y_014:29 0.863490013
30 nand3_1_Y_014:30 0.863490013
31 nand3_1_Y_014:31 0.863490013
32 nand3_1_Y_014:32 0.863490013
33 nand3_1_Y_014:33 0.431745007
34 nand3_1_Y_014:34 0.863490013
35 nand3_1_Y_014:35 0.863490013
36 nand3_1_Y_014:36 0.863490013
37 nand3_1_Y_014:37 0.863490013
38 nand3_1_Y_014:38 0.863490013
39 nand3_1_Y_014:39 0.863490013
40 nand3_1_Y_014:40 0.863490013
41 nand3_1_Y_014:41 0.863490013
42 nand3_1_Y_014:42 0.863490013
43 nand3_1_Y_014:43 0.863490013
44 nand3_1_Y_014:44 0.863490013
45 nand3_1_Y_014:45 0.863490013
46 nand3_1_Y_014:46 0.863490013
47 nand3_1_Y_014:47 0.863490013
48 nand3_1_Y_014:48 0.863490013
49 nand3_1_Y_014:49 1.29523502
50 nand3_1_Y_014:50 0.863490013
51 nand3_1_Y_014:51 0.863490013
52 nand3_1_Y_014:52 0.863490013
53 nand3_1_Y_014:53 0.863490013
54 nand3_1_Y_014:54 0.863490013
55 nand3_1_Y_014:55 0.863490013
56 nand3_1_Y_014:56 0.863490013
57 nand3_1_Y_014:57 0.863490013
58 nand3_1_Y_014:58 0.863490013
59 nand3_1_Y_014:59 0.863490013
60 nand3_1_Y_014:60 0.863490013
61 nand3_1_Y_014:61 0.863490013
62 nand3_1_Y_014:62 0.863490013
63 nand3_1_Y_014:63 0.863490013
64 nand3_1_Y_014:64 0.863490013
65 nand3_1_Y_014:65 0.431745007
66 nand3_1_Y_014:66 0.863490013
67 nand3_1_Y_014:67 0.863490013
68 nand3_1_Y_014:68 0.863490013
69 nand3_1_Y_014:69 0.863490013
70 nand3_1_Y_014:70 0.863490013
71 nand3_1_Y_014:71 0.863490013
72 nand3_1_Y_014:72 0.863490013
73 nand3_1_Y_014:73 0.863490013
74 nand3_1_Y_014:74 0.863490013
75 nand3_1_Y_014:75 0.863490013
76 nand3_1_Y_014:76 0.863490013
77 nand3_1_Y_014:77 0.863490013
78 nand3_1_Y_014:78 0.863490013
79 nand3_1_Y_014:79 0.863490013
80 nand3_1_Y_014:80 0.863490013
81 nand3_1_Y_014:81 1.29523502
82 nand3_1_Y_014:82 0.863490013
83 nand3_1_Y_014:83 0.863490013
84 nand3_1_Y_014:84 0.863490013
85 nand3_1_Y_014:85 0.863490013
86 nand3_1_Y_014:86 0.863490013
87 nand3_1_Y_014:87 0.863490013
88 nand3_1_Y_014:88 0.863490013
89 nand3_1_Y_014:89 0.863490013
90 nand3_1_Y_014:90 0.863490013
91 nand3_1_Y_014:91 0.863490013
92 nand3_1_Y_014:92 0.863490013
93 nand3_1_Y_014:93 0.863490013
94 nand3_1_Y_014:94 0.863490013
95 nand3_1_Y_014:95 0.863490013
96 nand3_1_Y_014:96 0.863490013
97 nand3_1_Y_014:97 0.431745007
98 nand3_1_Y_014:98 0.863490013
99 nand3_1_Y_014:99 0.863490013
100 nand3_1_Y_014:100 0.863490013
101 nand3_1_Y_014:101 0.863490013
102 nand3_1_Y_014:102 0.863490013
103 nand3_1_Y_014:103 0.863490013
104 nand3_1_Y_014:104 0.863490013
105 nand3_1_Y_014:105 0.863490013
106 nand3_1_Y_014:106 0.863490013
107 nand3_1_Y_014:107 0.863490013
108 nand3_1_Y_014:108 0.863490013
109 nand3_1_Y_014:109 0.863490013
110 nand3_1_Y_014:110 0.863490013
111 nand3_1_Y_014:111 0.863490013
112 nand3_1_Y_014:112 0.863490013
113 nand3_1_Y_014:113 0.863490013
114 nand3_1_Y_014:114 0.863490013
115 nand3_1_Y_014:115 0.863490013
116 nand3_1_Y_014:116 0.863490013
117 nand3_1_Y_014:117 0.863490013
118 nand3_1_Y_014:118 0.863490013
119 nand3_1_Y_014:119 0.863490013
120 nand3_1_Y_014:120 0.863490013
121 nand3_1_Y_014:121 0.863490013
122 nand3_1_Y_014:122 0.863490013
123 nand3_1_Y_014:123 0.863490013
124 nand3_1_Y_014:124 0.863490013
125 nand3_1_Y_014:125 0.863490013
126 nand3_1_Y_014:126 0.863490013
127 nand3_1_Y_014:127 0.863490013
128 nand3_1_Y_014:128 0.863490013
129 nand3_1_Y_014:129 0.431745007
*RES
1 u0:Y nand3_1_Y_014:1 0
2 nand3_1_Y_014:1 nand3_1_Y_014:2 741.496827
3 nand3_1_Y_014:2 nand3_1_Y_014:3 741.496827
4 nand3_1_Y_014:3 nand3_1_Y_014:4 741.496827
5 nand3_1_Y_014:4 nand3_1_Y_014:5 741.496827
6 nand3_1_Y_014:5 nand3_1_Y_014:6 741.496827
7 nand3_1_Y_014:6 nand3_1_Y_014:7 741.496827
8 nand3_1_Y_014:7 nand3_1_Y_014:8 741.496827
9 nand3_1_Y_014:8 nand3_1_Y_014:9 741.496827
10 nand3_1_Y_014:9 nand3_1_Y_014:10 741.496827
11 nand3_1_Y_014:10 nand3_1_Y_014:11 741.496827
12 nand3_1_Y_014:11 nand3_1_Y_014:12 741.496827
13 nand3_1_Y_014:12 nand3_1_Y_014:13 741.496827
14 nand3_1_Y_014:13 nand3_1_Y_014:14 741.496827
15 nand3_1_Y_014:14 nand3_1_Y_014:15 741.496827
16 nand3_1_Y_014:15 nand3_1_Y_014:16 741.496827
17 nand3_1_Y_014:16 nand3_1_Y_014:17 741.496827
18 nand3_1_Y_014:17 nand3_1_Y_014:18 741.496827
19 nand3_1_Y_014:18 nand3_1_Y_014:19 741.496827
20 nand3_1_Y_014:19 nand3_1_Y_014:20 741.496827
21 nand3_1_Y_014:20 nand3_1_Y_014:21 741.496827
22 nand3_1_Y_014:21 nand3_1_Y_014:22 741.496827
23 nand3_1_Y_014:22 nand3_1_Y_014:23 741.496827
24 nand3_1_Y_014:23 nand3_1_Y_014:24 741.496827
25 nand3_1_Y_014:24 nand3_1_Y_014:25 741.496827
26 nand3_1_Y_014:25 nand3_1_Y_014:26 741.496827
27 nand3_1_Y_014:26 nand3_1_Y_014:27 741.496827
28 nand3_1_Y_014:27 nand3_1_Y_014:28 741.496827
29 nand3_1_Y_014:28 nand3_1_Y_014:29 741.496827
30 nand3_1_Y_014:29 nand3_1_Y_014:30 741.496827
31 nand3_1_Y_014:30 nand3_1_Y_014:31 741.496827
32 nand3_1_Y_014:31 nand3_1_Y_014:32 741.496827
33 nand3_1_Y_014:32 nand3_1_Y_014:33 741.496827
34 nand3_1_Y_014:33 u1:B 0
35 nand3_1_Y_014:17 nand3_1_Y_014:34 741.496827
36 nand3_1_Y_014:34 nand3_1_Y_014:35 741.496827
37 nand3_1_Y_014:35 nand3_1_Y_014:36 741.496827
38 nand3_1_Y_014:36 nand3_1_Y_014:37 741.496827
39 nand3_1_Y_014:37 nand3_1_Y_014:38 741.496827
40 nand3_1_Y_014:38 nand3_1_Y_014:39 741.496827
41 nand3_1_Y_014:39 nand3_1_Y_014:40 741.496827
42 nand3_1_Y_014:40 nand3_1_Y_014:41 741.496827
43 nand3_1_Y_014:41 nand3_1_Y_014:42 741.496827
44 nand3_1_Y_014:42 nand3_1_Y_014:43 741.496827
45 nand3_1_Y_014:43 nand3_1_Y_014:44 741.496827
46 nand3_1_Y_014:44 nand3_1_Y_014:45 741.496827
47 nand3_1_Y_014:45 nand3_1_Y_014:46 741.496827
48 nand3_1_Y_014:46 nand3_1_Y_014:47 741.496827
49 nand3_1_Y_014:47 nand3_1_Y_014:48 741.496827
50 nand3_1_Y_014:48 nand3_1_Y_014:49 741.496827
51 nand3_1_Y_014:49 nand3_1_Y_014:50 741.496827
52 nand3_1_Y_014:50 nand3_1_Y_014:51 741.496827
53 nand3_1_Y_014:51 nand3_1_Y_014:52 741.496827
54 nand3_1_Y_014:52 nand3_1_Y_014:53 741.496827
55 nand3_1_Y_014:53 nand3_1_Y_014:54 741.496827
56 nand3_1_Y_014:54 nand3_1_Y_014:55 741.496827
57 nand3_1_Y_014:55 nand3_1_Y_014:56 741.496827
58 nand3_1_Y_014:56 nand3_1_Y_014:57 741.496827
59 nand3_1_Y_014:57 nand3_1_Y_014:58 741.496827
60 nand3_1_Y_014:58 nand3_1_Y_014:59 741.496827
61 nand3_1_Y_014:59 nand3_1_Y_014:60 741.496827
62 nand3_1_Y_014:60 nand3_1_Y_014:61 741.496827
63 nand3_1_Y_014:61 nand3_1_Y_014:62 741.496827
64 nand3_1_Y_014:62 nand3_1_Y_014:63 741.496827
65 nand3_1_Y_014:63 nand3_1_Y_014:64 741.496827
66 nand3_1_Y_014:64 nand3_1_Y_014:65 741.496827
67 nand3_1_Y_014:65 u2:B 0
68 nand3_1_Y_014:49 nand3_1_Y_014:66 741.496827
69 nand3_1_Y_014:66 nand3_1_Y_014:67 741.496827
70 nand3_1_Y_014:67 nand3_1_Y_014:68 741.496827
71 nand3_1_Y_014:68 nand3_1_Y_014:69 741.496827
72 nand3_1_Y_014:69 nand3_1_Y_014:70 741.496827
73 nand3_1_Y_014:70 nand3_1_Y_014:71 741.496827
74 nand3_1_Y_014:71 nand3_1_Y_014:72 741.496827
75 nand3_1_Y_014:72 nand3_1_Y_014:73 741.496827
76 nand3_1_Y_014:73 nand3_1_Y_014:74 741.496827
77 nand3_1_Y_014:74 nand3_1_Y_014:75 741.496827
78 nand3_1_Y_014:75 nand3_1_Y_014:76 741.496827
79 nand3_1_Y_014:76 nand3_1_Y_014:77 741.496827
80 nand3_1_Y_014:77 nand3_1_Y_014:78 741.496827
81 nand3_1_Y_014:78 nand3_1_Y_014:79 741.496827
82 nand3_1_Y_014:79 nand3_1_Y_014:80 741.496827
83 nand3_1_Y_014:80 nand3_1_Y_014:81 741.496827
84 nand3_1_Y_014:81 nand3_1_Y_014:82 741.496827
85 nand3_1_Y_014:82 nand3_1_Y_014:83 741.496827
86 nand3_1_Y_014:83 nand3_1_Y_014:84 741.496827
87 nand3_1_Y_014:84 nand3_1_Y_014:85 741.496827
88 nand3_1_Y_014:85 nand3_1_Y_014:86 741.496827
89 nand3_1_Y_014:86 nand3_1_Y_014:87 741.496827
90 nand3_1_Y_014:87 nand3_1_Y_014:88 741.496827
91 nand3_1_Y_014:88 nand3_1_Y_014:89 741.496827
92 nand3_1_Y_014:89 nand3_1_Y_014:90 741.496827
93 nand3_1_Y_014:90 nand3_1_Y_014:91 741.496827
94 nand3_1_Y_014:91 nand3_1_Y_014:92 741.496827
95 nand3_1_Y_014:92 nand3_1_Y_014:93 741.496827
96 nand3_1_Y_014:93 nand3_1_Y_014:94 741.496827
97 nand3_1_Y_014:94 nand3_1_Y_014:95 741.496827
98 nand3_1_Y_014:95 nand3_1_Y_014:96 741.496827
99 nand3_1_Y_014:96 nand3_1_Y_014:97 741.496827
100 nand3_1_Y_014:97 u3:A 0
101 nand3_1_Y_014:81 nand3_1_Y_014:98 741.496827
102 nand3_1_Y_014:98 nand3_1_Y_014:99 741.496827
103 nand3_1_Y_014:99 nand3_1_Y_014:100 741.496827
104 nand3_1_Y_014:100 nand3_1_Y_014:101 741.496827
105 nand3_1_Y_014:101 nand3_1_Y_014:102 741.496827
106 nand3_1_Y_014:102 nand3_1_Y_014:103 741.496827
107 nand3_1_Y_014:103 nand3_1_Y_014:104 741.496827
108 nand3_1_Y_014:104 nand3_1_Y_014:105 741.496827
109 nand3_1_Y_014:105 nand3_1_Y_014:106 741.496827
110 nand3_1_Y_014:106 nand3_1_Y_014:107 741.496827
111 nand3_1_Y_014:107 nand3_1_Y_014:108 741.496827
112 nand3_1_Y_014:108 nand3_1_Y_014:109 741.496827
113 nand3_1_Y_014:109 nand3_1_Y_014:110 741.496827
114 nand3_1_Y_014:110 nand3_1_Y_014:111 741.496827
115 nand3_1_Y_014:111 nand3_1_Y_014:112 741.496827
116 nand3_1_Y_014:112 nand3_1_Y_014:113 741.496827
117 nand3_1_Y_014:113 nand3_1_Y_014:114 741.496827
118 nand3_1_Y_014:114 nand3_1_Y_014:115 741.496827
119 nand3_1_Y_014:115 nand3_1_Y_014:116 741.496827
120 nand3_1_Y_014:116 nand3_1_Y_014:117 741.496827
121 nand3_1_Y_014:117 nand3_1_Y_014:118 741.496827
122 nand3_1_Y_014:118 nand3_1_Y_014:119 741.496827
123 nand3_1_Y_014:119 nand3_1_Y_014:120 741.496827
124 nand3_1_Y_014:120 nand3_1_Y_014:121 741.496827
125 nand3_1_Y_014:121 nand3_1_Y_014:122 741.496827
126 nand3_1_Y_014:122 nand3_1_Y_014:123 741.496827
127 nand3_1_Y_014:123 nand3_1_Y_014:124 741.496827
128 nand3_1_Y_014:124 nand3_1_Y_014:125 741.496827
129 nand3_1_Y_014:125 nand3_1_Y_014:126 741.496827
130 nand3_1_Y_014:126 nand3_1_Y_014:127 741.496827
131 nand3_1_Y_014:127 nand3_1_Y_014:128 741.496827
132 nand3_1_Y_014:128 nand3_1_Y_014:129 741.496827
133 nand3_1_Y_014:129 u4:A 0
*END
