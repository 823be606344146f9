// Written by abceff nets -seed 1
// Case net inv_1_Y_002: inv_1 Y driving a comb of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_002"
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

*D_NET inv_1_Y_002 111.691149
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_002:1 0.387816488
2 inv_1_Y_002:2 0.775632976
3 inv_1_Y_002:3 0.775632976
4 inv_1_Y_002:4 0.775632976
5 inv_1_Y_002:5 0.775632976
6 inv_1_Y_002:6 0.775632976
7 inv_1_Y_002:7 0.775632976
8 inv_1_Y_002:8 0.775632976
9 inv_1_Y_002:9 0.775632976
10 inv_1_Y_002:10 0.775632976
11 inv_1_Y_002:11 0.775632976
12 inv_1_Y_002:12 0.775632976
13 inv_1_Y_002:13 0.775632976
14 inv_1_Y_002:14 0.775632976
15 inv_1_Y_002:15 0.775632976
16 inv_1_Y_002:16 0.775632976
17 inv_1_Y_002:17 0.775632976
18 inv_1_Y_002:18 0.775632976
19 inv_1_Y_002:19 0.775632976
20 inv_1_Y_002:20 0.775632976
21 inv_1_Y_002:21 0.775632976
22 inv_1_Y_002:22 0.775632976
23 inv_1_Y_002:23 0.775632976
24 inv_1_Y_002:24 0.775632976
25 inv_1_Y_002:25 0.775632976
26 inv_1_Y_002:26 0.775632976
27 inv_1_Y_002:27 0.775632976
28 inv_1_Y_002:28 0.775632976
29 inv_1_Y_002:29 0.775632976
30 inv_1_Y_002:30 0.775632976
31 inv_1_Y_002:31 0.775632976
32 inv_1_Y_002:32 0.775632976
33 inv_1_Y_002:33 0.775632976
34 inv_1_Y_002:34 0.775632976
35 inv_1_Y_002:35 0.775632976
36 inv_1_Y_002:36 0.775632976
37 inv_1_Y_002:37 0.775632976
38 inv_1_Y_002:38 0.775632976
39 inv_1_Y_002:39 0.775632976
40 inv_1_Y_002:40 0.775632976
41 inv_1_Y_002:41 0.775632976
42 inv_1_Y_002:42 0.775632976
43 inv_1_Y_002:43 0.775632976
44 inv_1_Y_002:44 0.775632976
45 inv_1_Y_002:45 0.775632976
46 inv_1_Y_002:46 0.775632976
47 inv_1_Y_002:47 0.775632976
48 inv_1_Y_002:48 0.775632976
49 inv_1_Y_002:49 1.16344946
50 inv_1_Y_002:50 0.775632976
51 inv_1_Y_002:51 0.775632976
52 inv_1_Y_002:52 0.775632976
53 inv_1_Y_002:53 0.775632976
54 inv_1_Y_002:54 0.775632976
55 inv_1_Y_002:55 0.775632976
56 inv_1_Y_002:56 0.775632976
57 inv_1_Y_002:57 0.775632976
58 inv_1_Y_002:58 0.775632976
59 inv_1_Y_002:59 0.775632976
60 inv_1_Y_002:60 0.775632976
61 inv_1_Y_002:61 0.775632976
62 inv_1_Y_002:62 0.775632976
63 inv_1_Y_002:63 0.775632976
64 inv_1_Y_002:64 0.775632976
65 inv_1_Y_002:65 0.775632976
66 inv_1_Y_002:66 0.775632976
67 inv_1_Y_002:67 0.775632976
68 inv_1_Y_002:68 0.775632976
69 inv_1_Y_002:69 0.775632976
70 inv_1_Y_002:70 0.775632976
71 inv_1_Y_002:71 0.775632976
72 inv_1_Y_002:72 0.775632976
73 inv_1_Y_002:73 0.387816488
74 inv_1_Y_002:74 0.775632976
75 inv_1_Y_002:75 0.775632976
76 inv_1_Y_002:76 0.775632976
77 inv_1_Y_002:77 0.775632976
78 inv_1_Y_002:78 0.775632976
79 inv_1_Y_002:79 0.775632976
80 inv_1_Y_002:80 0.775632976
81 inv_1_Y_002:81 0.775632976
82 inv_1_Y_002:82 0.775632976
83 inv_1_Y_002:83 0.775632976
84 inv_1_Y_002:84 0.775632976
85 inv_1_Y_002:85 0.775632976
86 inv_1_Y_002:86 0.775632976
87 inv_1_Y_002:87 0.775632976
88 inv_1_Y_002:88 0.775632976
89 inv_1_Y_002:89 0.775632976
90 inv_1_Y_002:90 0.775632976
91 inv_1_Y_002:91 0.775632976
92 inv_1_Y_002:92 0.775632976
93 inv_1_Y_002:93 0.775632976
94 inv_1_Y_002:94 0.775632976
95 inv_1_Y_002:95 0.775632976
96 inv_1_Y_002:96 0.775632976
97 inv_1_Y_002:97 0.775632976
98 inv_1_Y_002:98 0.775632976
99 inv_1_Y_002:99 0.775632976
100 inv_1_Y_002:100 0.775632976
101 inv_1_Y_002:101 0.775632976
102 inv_1_Y_002:102 0.775632976
103 inv_1_Y_002:103 0.775632976
104 inv_1_Y_002:104 0.775632976
105 inv_1_Y_002:105 0.775632976
106 inv_1_Y_002:106 0.775632976
107 inv_1_Y_002:107 0.775632976
108 inv_1_Y_002:108 0.775632976
109 inv_1_Y_002:109 0.775632976
110 inv_1_Y_002:110 0.775632976
111 inv_1_Y_002:111 0.775632976
112 inv_1_Y_002:112 0.775632976
113 inv_1_Y_002:113 0.775632976
114 inv_1_Y_002:114 0.775632976
115 inv_1_Y_002:115 0.775632976
116 inv_1_Y_002:116 0.775632976
117 inv_1_Y_002:117 0.775632976
118 inv_1_Y_002:118 0.775632976
119 inv_1_Y_002:119 0.775632976
120 inv_1_Y_002:120 0.775632976
121 inv_1_Y_002:121 0.775632976
122 inv_1_Y_002:122 0.775632976
123 inv_1_Y_002:123 0.775632976
124 inv_1_Y_002:124 0.775632976
125 inv_1_Y_002:125 0.775632976
126 inv_1_Y_002:126 0.775632976
127 inv_1_Y_002:127 0.775632976
128 inv_1_Y_002:128 0.775632976
129 inv_1_Y_002:129 0.775632976
130 inv_1_Y_002:130 0.775632976
131 inv_1_Y_002:131 0.775632976
132 inv_1_Y_002:132 0.775632976
133 inv_1_Y_002:133 0.775632976
134 inv_1_Y_002:134 0.775632976
135 inv_1_Y_002:135 0.775632976
136 inv_1_Y_002:136 0.775632976
137 inv_1_Y_002:137 0.775632976
138 inv_1_Y_002:138 0.775632976
139 inv_1_Y_002:139 0.775632976
140 inv_1_Y_002:140 0.775632976
141 inv_1_Y_002:141 0.775632976
142 inv_1_Y_002:142 0.775632976
143 inv_1_Y_002:143 0.775632976
144 inv_1_Y_002:144 0.775632976
145 inv_1_Y_002:145 0.387816488
*RES
1 u0:Y inv_1_Y_002:1 0
2 inv_1_Y_002:1 inv_1_Y_002:2 8.89113027
3 inv_1_Y_002:2 inv_1_Y_002:3 8.89113027
4 inv_1_Y_002:3 inv_1_Y_002:4 8.89113027
5 inv_1_Y_002:4 inv_1_Y_002:5 8.89113027
6 inv_1_Y_002:5 inv_1_Y_002:6 8.89113027
7 inv_1_Y_002:6 inv_1_Y_002:7 8.89113027
8 inv_1_Y_002:7 inv_1_Y_002:8 8.89113027
9 inv_1_Y_002:8 inv_1_Y_002:9 8.89113027
10 inv_1_Y_002:9 inv_1_Y_002:10 8.89113027
11 inv_1_Y_002:10 inv_1_Y_002:11 8.89113027
12 inv_1_Y_002:11 inv_1_Y_002:12 8.89113027
13 inv_1_Y_002:12 inv_1_Y_002:13 8.89113027
14 inv_1_Y_002:13 inv_1_Y_002:14 8.89113027
15 inv_1_Y_002:14 inv_1_Y_002:15 8.89113027
16 inv_1_Y_002:15 inv_1_Y_002:16 8.89113027
17 inv_1_Y_002:16 inv_1_Y_002:17 8.89113027
18 inv_1_Y_002:17 inv_1_Y_002:18 8.89113027
19 inv_1_Y_002:18 inv_1_Y_002:19 8.89113027
20 inv_1_Y_002:19 inv_1_Y_002:20 8.89113027
21 inv_1_Y_002:20 inv_1_Y_002:21 8.89113027
22 inv_1_Y_002:21 inv_1_Y_002:22 8.89113027
23 inv_1_Y_002:22 inv_1_Y_002:23 8.89113027
24 inv_1_Y_002:23 inv_1_Y_002:24 8.89113027
25 inv_1_Y_002:24 inv_1_Y_002:25 8.89113027
26 inv_1_Y_002:25 inv_1_Y_002:26 8.89113027
27 inv_1_Y_002:26 inv_1_Y_002:27 8.89113027
28 inv_1_Y_002:27 inv_1_Y_002:28 8.89113027
29 inv_1_Y_002:28 inv_1_Y_002:29 8.89113027
30 inv_1_Y_002:29 inv_1_Y_002:30 8.89113027
31 inv_1_Y_002:30 inv_1_Y_002:31 8.89113027
32 inv_1_Y_002:31 inv_1_Y_002:32 8.89113027
33 inv_1_Y_002:32 inv_1_Y_002:33 8.89113027
34 inv_1_Y_002:33 inv_1_Y_002:34 8.89113027
35 inv_1_Y_002:34 inv_1_Y_002:35 8.89113027
36 inv_1_Y_002:35 inv_1_Y_002:36 8.89113027
37 inv_1_Y_002:36 inv_1_Y_002:37 8.89113027
38 inv_1_Y_002:37 inv_1_Y_002:38 8.89113027
39 inv_1_Y_002:38 inv_1_Y_002:39 8.89113027
40 inv_1_Y_002:39 inv_1_Y_002:40 8.89113027
41 inv_1_Y_002:40 inv_1_Y_002:41 8.89113027
42 inv_1_Y_002:41 inv_1_Y_002:42 8.89113027
43 inv_1_Y_002:42 inv_1_Y_002:43 8.89113027
44 inv_1_Y_002:43 inv_1_Y_002:44 8.89113027
45 inv_1_Y_002:44 inv_1_Y_002:45 8.89113027
46 inv_1_Y_002:45 inv_1_Y_002:46 8.89113027
47 inv_1_Y_002:46 inv_1_Y_002:47 8.89113027
48 inv_1_Y_002:47 inv_1_Y_002:48 8.89113027
49 inv_1_Y_002:48 inv_1_Y_002:49 8.89113027
50 inv_1_Y_002:49 inv_1_Y_002:50 8.89113027
51 inv_1_Y_002:50 inv_1_Y_002:51 8.89113027
52 inv_1_Y_002:51 inv_1_Y_002:52 8.89113027
53 inv_1_Y_002:52 inv_1_Y_002:53 8.89113027
54 inv_1_Y_002:53 inv_1_Y_002:54 8.89113027
55 inv_1_Y_002:54 inv_1_Y_002:55 8.89113027
56 inv_1_Y_002:55 inv_1_Y_002:56 8.89113027
57 inv_1_Y_002:56 inv_1_Y_002:57 8.89113027
58 inv_1_Y_002:57 inv_1_Y_002:58 8.89113027
59 inv_1_Y_002:58 inv_1_Y_002:59 8.89113027
60 inv_1_Y_002:59 inv_1_Y_002:60 8.89113027
61 inv_1_Y_002:60 inv_1_Y_002:61 8.89113027
62 inv_1_Y_002:61 inv_1_Y_002:62 8.89113027
63 inv_1_Y_002:62 inv_1_Y_002:63 8.89113027
64 inv_1_Y_002:63 inv_1_Y_002:64 8.89113027
65 inv_1_Y_002:64 inv_1_Y_002:65 8.89113027
66 inv_1_Y_002:65 inv_1_Y_002:66 8.89113027
67 inv_1_Y_002:66 inv_1_Y_002:67 8.89113027
68 inv_1_Y_002:67 inv_1_Y_002:68 8.89113027
69 inv_1_Y_002:68 inv_1_Y_002:69 8.89113027
70 inv_1_Y_002:69 inv_1_Y_002:70 8.89113027
71 inv_1_Y_002:70 inv_1_Y_002:71 8.89113027
72 inv_1_Y_002:71 inv_1_Y_002:72 8.89113027
73 inv_1_Y_002:72 inv_1_Y_002:73 8.89113027
74 inv_1_Y_002:73 u1:A 0
75 inv_1_Y_002:49 inv_1_Y_002:74 8.89113027
76 inv_1_Y_002:74 inv_1_Y_002:75 8.89113027
77 inv_1_Y_002:75 inv_1_Y_002:76 8.89113027
78 inv_1_Y_002:76 inv_1_Y_002:77 8.89113027
79 inv_1_Y_002:77 inv_1_Y_002:78 8.89113027
80 inv_1_Y_002:78 inv_1_Y_002:79 8.89113027
81 inv_1_Y_002:79 inv_1_Y_002:80 8.89113027
82 inv_1_Y_002:80 inv_1_Y_002:81 8.89113027
83 inv_1_Y_002:81 inv_1_Y_002:82 8.89113027
84 inv_1_Y_002:82 inv_1_Y_002:83 8.89113027
85 inv_1_Y_002:83 inv_1_Y_002:84 8.89113027
86 inv_1_Y_002:84 inv_1_Y_002:85 8.89113027
87 inv_1_Y_002:85 inv_1_Y_002:86 8.89113027
88 inv_1_Y_002:86 inv_1_Y_002:87 8.89113027
89 inv_1_Y_002:87 inv_1_Y_002:88 8.89113027
90 inv_1_Y_002:88 inv_1_Y_002:89 8.89113027
91 inv_1_Y_002:89 inv_1_Y_002:90 8.89113027
92 inv_1_Y_002:90 inv_1_Y_002:91 8.89113027
93 inv_1_Y_002:91 inv_1_Y_002:92 8.89113027
94 inv_1_Y_002:92 inv_1_Y_002:93 8.89113027
95 inv_1_Y_002:93 inv_1_Y_002:94 8.89113027
96 inv_1_Y_002:94 inv_1_Y_002:95 8.89113027
97 inv_1_Y_002:95 inv_1_Y_002:96 8.89113027
98 inv_1_Y_002:96 inv_1_Y_002:97 8.89113027
99 inv_1_Y_002:97 inv_1_Y_002:98 8.89113027
100 inv_1_Y_002:98 inv_1_Y_002:99 8.89113027
101 inv_1_Y_002:99 inv_1_Y_002:100 8.89113027
102 inv_1_Y_002:100 inv_1_Y_002:101 8.89113027
103 inv_1_Y_002:101 inv_1_Y_002:102 8.89113027
104 inv_1_Y_002:102 inv_1_Y_002:103 8.89113027
105 inv_1_Y_002:103 inv_1_Y_002:104 8.89113027
106 inv_1_Y_002:104 inv_1_Y_002:105 8.89113027
107 inv_1_Y_002:105 inv_1_Y_002:106 8.89113027
108 inv_1_Y_002:106 inv_1_Y_002:107 8.89113027
109 inv_1_Y_002:107 inv_1_Y_002:108 8.89113027
110 inv_1_Y_002:108 inv_1_Y_002:109 8.89113027
111 inv_1_Y_002:109 inv_1_Y_002:110 8.89113027
112 inv_1_Y_002:110 inv_1_Y_002:111 8.89113027
113 inv_1_Y_002:111 inv_1_Y_002:112 8.89113027
114 inv_1_Y_002:112 inv_1_Y_002:113 8.89113027
115 inv_1_Y_002:113 inv_1_Y_002:114 8.89113027
116 inv_1_Y_002:114 inv_1_Y_002:115 8.89113027
117 inv_1_Y_002:115 inv_1_Y_002:116 8.89113027
118 inv_1_Y_002:116 inv_1_Y_002:117 8.89113027
119 inv_1_Y_002:117 inv_1_Y_002:118 8.89113027
120 inv_1_Y_002:118 inv_1_Y_002:119 8.89113027
121 inv_1_Y_002:119 inv_1_Y_002:120 8.89113027
122 inv_1_Y_002:120 inv_1_Y_002:121 8.89113027
123 inv_1_Y_002:121 inv_1_Y_002:122 8.89113027
124 inv_1_Y_002:122 inv_1_Y_002:123 8.89113027
125 inv_1_Y_002:123 inv_1_Y_002:124 8.89113027
126 inv_1_Y_002:124 inv_1_Y_002:125 8.89113027
127 inv_1_Y_002:125 inv_1_Y_002:126 8.89113027
128 inv_1_Y_002:126 inv_1_Y_002:127 8.89113027
129 inv_1_Y_002:127 inv_1_Y_002:128 8.89113027
130 inv_1_Y_002:128 inv_1_Y_002:129 8.89113027
131 inv_1_Y_002:129 inv_1_Y_002:130 8.89113027
132 inv_1_Y_002:130 inv_1_Y_002:131 8.89113027
133 inv_1_Y_002:131 inv_1_Y_002:132 8.89113027
134 inv_1_Y_002:132 inv_1_Y_002:133 8.89113027
135 inv_1_Y_002:133 inv_1_Y_002:134 8.89113027
136 inv_1_Y_002:134 inv_1_Y_002:135 8.89113027
137 inv_1_Y_002:135 inv_1_Y_002:136 8.89113027
138 inv_1_Y_002:136 inv_1_Y_002:137 8.89113027
139 inv_1_Y_002:137 inv_1_Y_002:138 8.89113027
140 inv_1_Y_002:138 inv_1_Y_002:139 8.89113027
141 inv_1_Y_002:139 inv_1_Y_002:140 8.89113027
142 inv_1_Y_002:140 inv_1_Y_002:141 8.89113027
143 inv_1_Y_002:141 inv_1_Y_002:142 8.89113027
144 inv_1_Y_002:142 inv_1_Y_002:143 8.89113027
145 inv_1_Y_002:143 inv_1_Y_002:144 8.89113027
146 inv_1_Y_002:144 inv_1_Y_002:145 8.89113027
147 inv_1_Y_002:145 u2:B 0
*END
