// Written by abceff nets -seed 1
// Case net inv_1_Y_005: inv_1 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_005"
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

*D_NET inv_1_Y_005 112.362976
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_005:1 1.70246933
2 inv_1_Y_005:2 0.851234666
3 inv_1_Y_005:3 0.851234666
4 inv_1_Y_005:4 0.851234666
5 inv_1_Y_005:5 0.851234666
6 inv_1_Y_005:6 0.851234666
7 inv_1_Y_005:7 0.851234666
8 inv_1_Y_005:8 0.851234666
9 inv_1_Y_005:9 0.851234666
10 inv_1_Y_005:10 0.851234666
11 inv_1_Y_005:11 0.851234666
12 inv_1_Y_005:12 0.851234666
13 inv_1_Y_005:13 0.851234666
14 inv_1_Y_005:14 0.851234666
15 inv_1_Y_005:15 0.851234666
16 inv_1_Y_005:16 0.851234666
17 inv_1_Y_005:17 0.851234666
18 inv_1_Y_005:18 0.851234666
19 inv_1_Y_005:19 0.851234666
20 inv_1_Y_005:20 0.851234666
21 inv_1_Y_005:21 0.851234666
22 inv_1_Y_005:22 0.851234666
23 inv_1_Y_005:23 0.851234666
24 inv_1_Y_005:24 0.851234666
25 inv_1_Y_005:25 0.851234666
26 inv_1_Y_005:26 0.851234666
27 inv_1_Y_005:27 0.851234666
28 inv_1_Y_005:28 0.851234666
29 inv_1_Y_005:29 0.851234666
30 inv_1_Y_005:30 0.851234666
31 inv_1_Y_005:31 0.851234666
32 inv_1_Y_005:32 0.851234666
33 inv_1_Y_005:33 0.851234666
34 inv_1_Y_005:34 0.425617333
35 inv_1_Y_005:35 0.851234666
36 inv_1_Y_005:36 0.851234666
37 inv_1_Y_005:37 0.851234666
38 inv_1_Y_005:38 0.851234666
39 inv_1_Y_005:39 0.851234666
40 inv_1_Y_005:40 0.851234666
41 inv_1_Y_005:41 0.851234666
42 inv_1_Y_005:42 0.851234666
43 inv_1_Y_005:43 0.851234666
44 inv_1_Y_005:44 0.851234666
45 inv_1_Y_005:45 0.851234666
46 inv_1_Y_005:46 0.851234666
47 inv_1_Y_005:47 0.851234666
48 inv_1_Y_005:48 0.851234666
49 inv_1_Y_005:49 0.851234666
50 inv_1_Y_005:50 0.851234666
51 inv_1_Y_005:51 0.851234666
52 inv_1_Y_005:52 0.851234666
53 inv_1_Y_005:53 0.851234666
54 inv_1_Y_005:54 0.851234666
55 inv_1_Y_005:55 0.851234666
56 inv_1_Y_005:56 0.851234666
57 inv_1_Y_005:57 0.851234666
58 inv_1_Y_005:58 0.851234666
59 inv_1_Y_005:59 0.851234666
60 inv_1_Y_005:60 0.851234666
61 inv_1_Y_005:61 0.851234666
62 inv_1_Y_005:62 0.851234666
63 inv_1_Y_005:63 0.851234666
64 inv_1_Y_005:64 0.851234666
65 inv_1_Y_005:65 0.851234666
66 inv_1_Y_005:66 0.851234666
67 inv_1_Y_005:67 0.425617333
68 inv_1_Y_005:68 0.851234666
69 inv_1_Y_005:69 0.851234666
70 inv_1_Y_005:70 0.851234666
71 inv_1_Y_005:71 0.851234666
72 inv_1_Y_005:72 0.851234666
73 inv_1_Y_005:73 0.851234666
74 inv_1_Y_005:74 0.851234666
75 inv_1_Y_005:75 0.851234666
76 inv_1_Y_005:76 0.851234666
77 inv_1_Y_005:77 0.851234666
78 inv_1_Y_005:78 0.851234666
79 inv_1_Y_005:79 0.851234666
80 inv_1_Y_005:80 0.851234666
81 inv_1_Y_005:81 0.851234666
82 inv_1_Y_005:82 0.851234666
83 inv_1_Y_005:83 0.851234666
84 inv_1_Y_005:84 0.851234666
85 inv_1_Y_005:85 0.851234666
86 inv_1_Y_005:86 0.851234666
87 inv_1_Y_005:87 0.851234666
88 inv_1_Y_005:88 0.851234666
89 inv_1_Y_005:89 0.851234666
90 inv_1_Y_005:90 0.851234666
91 inv_1_Y_005:91 0.851234666
92 inv_1_Y_005:92 0.851234666
93 inv_1_Y_005:93 0.851234666
94 inv_1_Y_005:94 0.851234666
95 inv_1_Y_005:95 0.851234666
96 inv_1_Y_005:96 0.851234666
97 inv_1_Y_005:97 0.851234666
98 inv_1_Y_005:98 0.851234666
99 inv_1_Y_005:99 0.851234666
100 inv_1_Y_005:100 0.425617333
101 inv_1_Y_005:101 0.851234666
102 inv_1_Y_005:102 0.851234666
103 inv_1_Y_005:103 0.851234666
104 inv_1_Y_005:104 0.851234666
105 inv_1_Y_005:105 0.851234666
106 inv_1_Y_005:106 0.851234666
107 inv_1_Y_005:107 0.851234666
108 inv_1_Y_005:108 0.851234666
109 inv_1_Y_005:109 0.851234666
110 inv_1_Y_005:110 0.851234666
111 inv_1_Y_005:111 0.851234666
112 inv_1_Y_005:112 0.851234666
113 inv_1_Y_005:113 0.851234666
114 inv_1_Y_005:114 0.851234666
115 inv_1_Y_005:115 0.851234666
116 inv_1_Y_005:116 0.851234666
117 inv_1_Y_005:117 0.851234666
118 inv_1_Y_005:118 0.851234666
119 inv_1_Y_005:119 0.851234666
120 inv_1_Y_005:120 0.851234666
121 inv_1_Y_005:121 0.851234666
122 inv_1_Y_005:122 0.851234666
123 inv_1_Y_005:123 0.851234666
124 inv_1_Y_005:124 0.851234666
125 inv_1_Y_005:125 0.851234666
126 inv_1_Y_005:126 0.851234666
127 inv_1_Y_005:127 0.851234666
128 inv_1_Y_005:128 0.851234666
129 inv_1_Y_005:129 0.851234666
130 inv_1_Y_005:130 0.851234666
131 inv_1_Y_005:131 0.851234666
132 inv_1_Y_005:132 0.851234666
133 inv_1_Y_005:133 0.425617333
*RES
1 u0:Y inv_1_Y_005:1 0
2 inv_1_Y_005:1 inv_1_Y_005:2 730.972906
3 inv_1_Y_005:2 inv_1_Y_005:3 730.972906
4 inv_1_Y_005:3 inv_1_Y_005:4 730.972906
5 inv_1_Y_005:4 inv_1_Y_005:5 730.972906
6 inv_1_Y_005:5 inv_1_Y_005:6 730.972906
7 inv_1_Y_005:6 inv_1_Y_005:7 730.972906
8 inv_1_Y_005:7 inv_1_Y_005:8 730.972906
9 inv_1_Y_005:8 inv_1_Y_005:9 730.972906
10 inv_1_Y_005:9 inv_1_Y_005:10 730.972906
11 inv_1_Y_005:10 inv_1_Y_005:11 730.972906
12 inv_1_Y_005:11 inv_1_Y_005:12 730.972906
13 inv_1_Y_005:12 inv_1_Y_005:13 730.972906
14 inv_1_Y_005:13 inv_1_Y_005:14 730.972906
15 inv_1_Y_005:14 inv_1_Y_005:15 730.972906
16 inv_1_Y_005:15 inv_1_Y_005:16 730.972906
17 inv_1_Y_005:16 inv_1_Y_005:17 730.972906
18 inv_1_Y_005:17 inv_1_Y_005:18 730.972906
19 inv_1_Y_005:18 inv_1_Y_005:19 730.972906
20 inv_1_Y_005:19 inv_1_Y_005:20 730.972906
21 inv_1_Y_005:20 inv_1_Y_005:21 730.972906
22 inv_1_Y_005:21 inv_1_Y_005:22 730.972906
23 inv_1_Y_005:22 inv_1_Y_005:23 730.972906
24 inv_1_Y_005:23 inv_1_Y_005:24 730.972906
25 inv_1_Y_005:24 inv_1_Y_005:25 730.972906
26 inv_1_Y_005:25 inv_1_Y_005:26 730.972906
27 inv_1_Y_005:26 inv_1_Y_005:27 730.972906
28 inv_1_Y_005:27 inv_1_Y_005:28 730.972906
29 inv_1_Y_005:28 inv_1_Y_005:29 730.972906
30 inv_1_Y_005:29 inv_1_Y_005:30 730.972906
31 inv_1_Y_005:30 inv_1_Y_005:31 730.972906
32 inv_1_Y_005:31 inv_1_Y_005:32 730.972906
33 inv_1_Y_005:32 inv_1_Y_005:33 730.972906
34 inv_1_Y_005:33 inv_1_Y_005:34 730.972906
35 inv_1_Y_005:34 u1:A 0
36 inv_1_Y_005:1 inv_1_Y_005:35 730.972906
37 inv_1_Y_005:35 inv_1_Y_005:36 730.972906
38 inv_1_Y_005:36 inv_1_Y_005:37 730.972906
39 inv_1_Y_005:37 inv_1_Y_005:38 730.972906
40 inv_1_Y_005:38 inv_1_Y_005:39 730.972906
41 inv_1_Y_005:39 inv_1_Y_005:40 730.972906
42 inv_1_Y_005:40 inv_1_Y_005:41 730.972906
43 inv_1_Y_005:41 inv_1_Y_005:42 730.972906
44 inv_1_Y_005:42 inv_1_Y_005:43 730.972906
45 inv_1_Y_005:43 inv_1_Y_005:44 730.972906
46 inv_1_Y_005:44 inv_1_Y_005:45 730.972906
47 inv_1_Y_005:45 inv_1_Y_005:46 730.972906
48 inv_1_Y_005:46 inv_1_Y_005:47 730.972906
49 inv_1_Y_005:47 inv_1_Y_005:48 730.972906
50 inv_1_Y_005:48 inv_1_Y_005:49 730.972906
51 inv_1_Y_005:49 inv_1_Y_005:50 730.972906
52 inv_1_Y_005:50 inv_1_Y_005:51 730.972906
53 inv_1_Y_005:51 inv_1_Y_005:52 730.972906
54 inv_1_Y_005:52 inv_1_Y_005:53 730.972906
55 inv_1_Y_005:53 inv_1_Y_005:54 730.972906
56 inv_1_Y_005:54 inv_1_Y_005:55 730.972906
57 inv_1_Y_005:55 inv_1_Y_005:56 730.972906
58 inv_1_Y_005:56 inv_1_Y_005:57 730.972906
59 inv_1_Y_005:57 inv_1_Y_005:58 730.972906
60 inv_1_Y_005:58 inv_1_Y_005:59 730.972906
61 inv_1_Y_005:59 inv_1_Y_005:60 730.972906
62 inv_1_Y_005:60 inv_1_Y_005:61 730.972906
63 inv_1_Y_005:61 inv_1_Y_005:62 730.972906
64 inv_1_Y_005:62 inv_1_Y_005:63 730.972906
65 inv_1_Y_005:63 inv_1_Y_005:64 730.972906
66 inv_1_Y_005:64 inv_1_Y_005:65 730.972906
67 inv_1_Y_005:65 inv_1_Y_005:66 730.972906
68 inv_1_Y_005:66 inv_1_Y_005:67 730.972906
69 inv_1_Y_005:67 u2:A 0
70 inv_1_Y_005:1 inv_1_Y_005:68 730.972906
71 inv_1_Y_005:68 inv_1_Y_005:69 730.972906
72 inv_1_Y_005:69 inv_1_Y_005:70 730.972906
73 inv_1_Y_005:70 inv_1_Y_005:71 730.972906
74 inv_1_Y_005:71 inv_1_Y_005:72 730.972906
75 inv_1_Y_005:72 inv_1_Y_005:73 730.972906
76 inv_1_Y_005:73 inv_1_Y_005:74 730.972906
77 inv_1_Y_005:74 inv_1_Y_005:75 730.972906
78 inv_1_Y_005:75 inv_1_Y_005:76 730.972906
79 inv_1_Y_005:76 inv_1_Y_005:77 730.972906
80 inv_1_Y_005:77 inv_1_Y_005:78 730.972906
81 inv_1_Y_005:78 inv_1_Y_005:79 730.972906
82 inv_1_Y_005:79 inv_1_Y_005:80 730.972906
83 inv_1_Y_005:80 inv_1_Y_005:81 730.972906
84 inv_1_Y_005:81 inv_1_Y_005:82 730.972906
85 inv_1_Y_005:82 inv_1_Y_005:83 730.972906
86 inv_1_Y_005:83 inv_1_Y_005:84 730.972906
87 inv_1_Y_005:84 inv_1_Y_005:85 730.972906
88 inv_1_Y_005:85 inv_1_Y_005:86 730.972906
89 inv_1_Y_005:86 inv_1_Y_005:87 730.972906
90 inv_1_Y_005:87 inv_1_Y_005:88 730.972906
91 inv_1_Y_005:88 inv_1_Y_005:89 730.972906
92 inv_1_Y_005:89 inv_1_Y_005:90 730.972906
93 inv_1_Y_005:90 inv_1_Y_005:91 730.972906
94 inv_1_Y_005:91 inv_1_Y_005:92 730.972906
95 inv_1_Y_005:92 inv_1_Y_005:93 730.972906
96 inv_1_Y_005:93 inv_1_Y_005:94 730.972906
97 inv_1_Y_005:94 inv_1_Y_005:95 730.972906
98 inv_1_Y_005:95 inv_1_Y_005:96 730.972906
99 inv_1_Y_005:96 inv_1_Y_005:97 730.972906
100 inv_1_Y_005:97 inv_1_Y_005:98 730.972906
101 inv_1_Y_005:98 inv_1_Y_005:99 730.972906
102 inv_1_Y_005:99 inv_1_Y_005:100 730.972906
103 inv_1_Y_005:100 u3:A 0
104 inv_1_Y_005:1 inv_1_Y_005:101 730.972906
105 inv_1_Y_005:101 inv_1_Y_005:102 730.972906
106 inv_1_Y_005:102 inv_1_Y_005:103 730.972906
107 inv_1_Y_005:103 inv_1_Y_005:104 730.972906
108 inv_1_Y_005:104 inv_1_Y_005:105 730.972906
109 inv_1_Y_005:105 inv_1_Y_005:106 730.972906
110 inv_1_Y_005:106 inv_1_Y_005:107 730.972906
111 inv_1_Y_005:107 inv_1_Y_005:108 730.972906
112 inv_1_Y_005:108 inv_1_Y_005:109 730.972906
113 inv_1_Y_005:109 inv_1_Y_005:110 730.972906
114 inv_1_Y_005:110 inv_1_Y_005:111 730.972906
115 inv_1_Y_005:111 inv_1_Y_005:112 730.972906
116 inv_1_Y_005:112 inv_1_Y_005:113 730.972906
117 inv_1_Y_005:113 inv_1_Y_005:114 730.972906
118 inv_1_Y_005:114 inv_1_Y_005:115 730.972906
119 inv_1_Y_005:115 inv_1_Y_005:116 730.972906
120 inv_1_Y_005:116 inv_1_Y_005:117 730.972906
121 inv_1_Y_005:117 inv_1_Y_005:118 730.972906
122 inv_1_Y_005:118 inv_1_Y_005:119 730.972906
123 inv_1_Y_005:119 inv_1_Y_005:120 730.972906
124 inv_1_Y_005:120 inv_1_Y_005:121 730.972906
125 inv_1_Y_005:121 inv_1_Y_005:122 730.972906
126 inv_1_Y_005:122 inv_1_Y_005:123 730.972906
127 inv_1_Y_005:123 inv_1_Y_005:124 730.972906
128 inv_1_Y_005:124 inv_1_Y_005:125 730.972906
129 inv_1_Y_005:125 inv_1_Y_005:126 730.972906
130 inv_1_Y_005:126 inv_1_Y_005:127 730.972906
131 inv_1_Y_005:127 inv_1_Y_005:128 730.972906
132 inv_1_Y_005:128 inv_1_Y_005:129 730.972906
133 inv_1_Y_005:129 inv_1_Y_005:130 730.972906
134 inv_1_Y_005:130 inv_1_Y_005:131 730.972906
135 inv_1_Y_005:131 inv_1_Y_005:132 730.972906
136 inv_1_Y_005:132 inv_1_Y_005:133 730.972906
137 inv_1_Y_005:133 u4:A 0
*END
