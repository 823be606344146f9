// Written by abceff nets -seed 1
// Case net fa_1_COUT_002: fa_1 COUT driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_002"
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

*D_NET fa_1_COUT_002 113.13595
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_002:1 0.422149069
2 fa_1_COUT_002:2 0.844298138
3 fa_1_COUT_002:3 0.844298138
4 fa_1_COUT_002:4 0.844298138
5 fa_1_COUT_002:5 0.844298138
6 fa_1_COUT_002:6 0.844298138
7 fa_1_COUT_002:7 0.844298138
8 fa_1_COUT_002:8 0.844298138
9 fa_1_COUT_002:9 0.844298138
10 fa_1_COUT_002:10 0.844298138
11 fa_1_COUT_002:11 0.844298138
12 fa_1_COUT_002:12 0.844298138
13 fa_1_COUT_002:13 0.844298138
14 fa_1_COUT_002:14 0.844298138
15 fa_1_COUT_002:15 0.844298138
16 fa_1_COUT_002:16 0.844298138
17 fa_1_COUT_002:17 0.844298138
18 fa_1_COUT_002:18 0.844298138
19 fa_1_COUT_002:19 0.844298138
20 fa_1_COUT_002:20 0.844298138
21 fa_1_COUT_002:21 0.844298138
22 fa_1_COUT_002:22 0.844298138
23 fa_1_COUT_002:23 0.844298138
24 fa_1_COUT_002:24 0.844298138
25 fa_1_COUT_002:25 0.844298138
26 fa_1_COUT_002:26 0.844298138
27 fa_1_COUT_002:27 0.844298138
28 fa_1_COUT_002:28 0.844298138
29 fa_1_COUT_002:29 0.844298138
30 fa_1_COUT_002:30 0.844298138
31 fa_1_COUT_002:31 0.844298138
32 fa_1_COUT_002:32 0.844298138
33 fa_1_COUT_002:33 0.844298138
34 fa_1_COUT_002:34 0.844298138
35 fa_1_COUT_002:35 0.844298138
36 fa_1_COUT_002:36 0.844298138
37 fa_1_COUT_002:37 0.844298138
38 fa_1_COUT_002:38 0.844298138
39 fa_1_COUT_002:39 0.844298138
40 fa_1_COUT_002:40 0.844298138
41 fa_1_COUT_002:41 0.844298138
42 fa_1_COUT_002:42 0.844298138
43 fa_1_COUT_002:43 0.844298138
44 fa_1_COUT_002:44 0.844298138
45 fa_1_COUT_002:45 0.844298138
46 fa_1_COUT_002:46 0.844298138
47 fa_1_COUT_002:47 0.844298138
48 fa_1_COUT_002:48 0.844298138
49 fa_1_COUT_002:49 0.844298138
50 fa_1_COUT_002:50 0.844298138
51 fa_1_COUT_002:51 0.844298138
52 fa_1_COUT_002:52 0.844298138
53 fa_1_COUT_002:53 0.844298138
54 fa_1_COUT_002:54 0.844298138
55 fa_1_COUT_002:55 0.844298138
56 fa_1_COUT_002:56 0.844298138
57 fa_1_COUT_002:57 0.844298138
58 fa_1_COUT_002:58 0.844298138
59 fa_1_COUT_002:59 0.844298138
60 fa_1_COUT_002:60 0.844298138
61 fa_1_COUT_002:61 0.844298138
62 fa_1_COUT_002:62 0.844298138
63 fa_1_COUT_002:63 0.844298138
64 fa_1_COUT_002:64 0.844298138
65 fa_1_COUT_002:65 0.844298138
66 fa_1_COUT_002:66 0.844298138
67 fa_1_COUT_002:67 0.844298138
68 fa_1_COUT_002:68 1.25403106
69 fa_1_COUT_002:69 0.831881989
70 fa_1_COUT_002:70 0.831881989
71 fa_1_COUT_002:71 0.831881989
72 fa_1_COUT_002:72 0.831881989
73 fa_1_COUT_002:73 0.831881989
74 fa_1_COUT_002:74 0.831881989
75 fa_1_COUT_002:75 0.831881989
76 fa_1_COUT_002:76 0.831881989
77 fa_1_COUT_002:77 0.831881989
78 fa_1_COUT_002:78 0.831881989
79 fa_1_COUT_002:79 0.831881989
80 fa_1_COUT_002:80 0.831881989
81 fa_1_COUT_002:81 0.831881989
82 fa_1_COUT_002:82 0.831881989
83 fa_1_COUT_002:83 0.831881989
84 fa_1_COUT_002:84 0.831881989
85 fa_1_COUT_002:85 0.831881989
86 fa_1_COUT_002:86 0.831881989
87 fa_1_COUT_002:87 0.831881989
88 fa_1_COUT_002:88 0.831881989
89 fa_1_COUT_002:89 0.831881989
90 fa_1_COUT_002:90 0.831881989
91 fa_1_COUT_002:91 0.831881989
92 fa_1_COUT_002:92 0.831881989
93 fa_1_COUT_002:93 0.831881989
94 fa_1_COUT_002:94 0.831881989
95 fa_1_COUT_002:95 0.831881989
96 fa_1_COUT_002:96 0.831881989
97 fa_1_COUT_002:97 0.831881989
98 fa_1_COUT_002:98 0.831881989
99 fa_1_COUT_002:99 0.831881989
100 fa_1_COUT_002:100 0.831881989
101 fa_1_COUT_002:101 0.831881989
102 fa_1_COUT_002:102 0.415940994
103 fa_1_COUT_002:103 0.831881989
104 fa_1_COUT_002:104 0.831881989
105 fa_1_COUT_002:105 0.831881989
106 fa_1_COUT_002:106 0.831881989
107 fa_1_COUT_002:107 0.831881989
108 fa_1_COUT_002:108 0.831881989
109 fa_1_COUT_002:109 0.831881989
110 fa_1_COUT_002:110 0.831881989
111 fa_1_COUT_002:111 0.831881989
112 fa_1_COUT_002:112 0.831881989
113 fa_1_COUT_002:113 0.831881989
114 fa_1_COUT_002:114 0.831881989
115 fa_1_COUT_002:115 0.831881989
116 fa_1_COUT_002:116 0.831881989
117 fa_1_COUT_002:117 0.831881989
118 fa_1_COUT_002:118 0.831881989
119 fa_1_COUT_002:119 0.831881989
120 fa_1_COUT_002:120 0.831881989
121 fa_1_COUT_002:121 0.831881989
122 fa_1_COUT_002:122 0.831881989
123 fa_1_COUT_002:123 0.831881989
124 fa_1_COUT_002:124 0.831881989
125 fa_1_COUT_002:125 0.831881989
126 fa_1_COUT_002:126 0.831881989
127 fa_1_COUT_002:127 0.831881989
128 fa_1_COUT_002:128 0.831881989
129 fa_1_COUT_002:129 0.831881989
130 fa_1_COUT_002:130 0.831881989
131 fa_1_COUT_002:131 0.831881989
132 fa_1_COUT_002:132 0.831881989
133 fa_1_COUT_002:133 0.831881989
134 fa_1_COUT_002:134 0.831881989
135 fa_1_COUT_002:135 0.831881989
136 fa_1_COUT_002:136 0.415940994
*RES
1 u0:COUT fa_1_COUT_002:1 0
2 fa_1_COUT_002:1 fa_1_COUT_002:2 8.89557647
3 fa_1_COUT_002:2 fa_1_COUT_002:3 8.89557647
4 fa_1_COUT_002:3 fa_1_COUT_002:4 8.89557647
5 fa_1_COUT_002:4 fa_1_COUT_002:5 8.89557647
6 fa_1_COUT_002:5 fa_1_COUT_002:6 8.89557647
7 fa_1_COUT_002:6 fa_1_COUT_002:7 8.89557647
8 fa_1_COUT_002:7 fa_1_COUT_002:8 8.89557647
9 fa_1_COUT_002:8 fa_1_COUT_002:9 8.89557647
10 fa_1_COUT_002:9 fa_1_COUT_002:10 8.89557647
11 fa_1_COUT_002:10 fa_1_COUT_002:11 8.89557647
12 fa_1_COUT_002:11 fa_1_COUT_002:12 8.89557647
13 fa_1_COUT_002:12 fa_1_COUT_002:13 8.89557647
14 fa_1_COUT_002:13 fa_1_COUT_002:14 8.89557647
15 fa_1_COUT_002:14 fa_1_COUT_002:15 8.89557647
16 fa_1_COUT_002:15 fa_1_COUT_002:16 8.89557647
17 fa_1_COUT_002:16 fa_1_COUT_002:17 8.89557647
18 fa_1_COUT_002:17 fa_1_COUT_002:18 8.89557647
19 fa_1_COUT_002:18 fa_1_COUT_002:19 8.89557647
20 fa_1_COUT_002:19 fa_1_COUT_002:20 8.89557647
21 fa_1_COUT_002:20 fa_1_COUT_002:21 8.89557647
22 fa_1_COUT_002:21 fa_1_COUT_002:22 8.89557647
23 fa_1_COUT_002:22 fa_1_COUT_002:23 8.89557647
24 fa_1_COUT_002:23 fa_1_COUT_002:24 8.89557647
25 fa_1_COUT_002:24 fa_1_COUT_002:25 8.89557647
26 fa_1_COUT_002:25 fa_1_COUT_002:26 8.89557647
27 fa_1_COUT_002:26 fa_1_COUT_002:27 8.89557647
28 fa_1_COUT_002:27 fa_1_COUT_002:28 8.89557647
29 fa_1_COUT_002:28 fa_1_COUT_002:29 8.89557647
30 fa_1_COUT_002:29 fa_1_COUT_002:30 8.89557647
31 fa_1_COUT_002:30 fa_1_COUT_002:31 8.89557647
32 fa_1_COUT_002:31 fa_1_COUT_002:32 8.89557647
33 fa_1_COUT_002:32 fa_1_COUT_002:33 8.89557647
34 fa_1_COUT_002:33 fa_1_COUT_002:34 8.89557647
35 fa_1_COUT_002:34 fa_1_COUT_002:35 8.89557647
36 fa_1_COUT_002:35 fa_1_COUT_002:36 8.89557647
37 fa_1_COUT_002:36 fa_1_COUT_002:37 8.89557647
38 fa_1_COUT_002:37 fa_1_COUT_002:38 8.89557647
39 fa_1_COUT_002:38 fa_1_COUT_002:39 8.89557647
40 fa_1_COUT_002:39 fa_1_COUT_002:40 8.89557647
41 fa_1_COUT_002:40 fa_1_COUT_002:41 8.89557647
42 fa_1_COUT_002:41 fa_1_COUT_002:42 8.89557647
43 fa_1_COUT_002:42 fa_1_COUT_002:43 8.89557647
44 fa_1_COUT_002:43 fa_1_COUT_002:44 8.89557647
45 fa_1_COUT_002:44 fa_1_COUT_002:45 8.89557647
46 fa_1_COUT_002:45 fa_1_COUT_002:46 8.89557647
47 fa_1_COUT_002:46 fa_1_COUT_002:47 8.89557647
48 fa_1_COUT_002:47 fa_1_COUT_002:48 8.89557647
49 fa_1_COUT_002:48 fa_1_COUT_002:49 8.89557647
50 fa_1_COUT_002:49 fa_1_COUT_002:50 8.89557647
51 fa_1_COUT_002:50 fa_1_COUT_002:51 8.89557647
52 fa_1_COUT_002:51 fa_1_COUT_002:52 8.89557647
53 fa_1_COUT_002:52 fa_1_COUT_002:53 8.89557647
54 fa_1_COUT_002:53 fa_1_COUT_002:54 8.89557647
55 fa_1_COUT_002:54 fa_1_COUT_002:55 8.89557647
56 fa_1_COUT_002:55 fa_1_COUT_002:56 8.89557647
57 fa_1_COUT_002:56 fa_1_COUT_002:57 8.89557647
58 fa_1_COUT_002:57 fa_1_COUT_002:58 8.89557647
59 fa_1_COUT_002:58 fa_1_COUT_002:59 8.89557647
60 fa_1_COUT_002:59 fa_1_COUT_002:60 8.89557647
61 fa_1_COUT_002:60 fa_1_COUT_002:61 8.89557647
62 fa_1_COUT_002:61 fa_1_COUT_002:62 8.89557647
63 fa_1_COUT_002:62 fa_1_COUT_002:63 8.89557647
64 fa_1_COUT_002:63 fa_1_COUT_002:64 8.89557647
65 fa_1_COUT_002:64 fa_1_COUT_002:65 8.89557647
66 fa_1_COUT_002:65 fa_1_COUT_002:66 8.89557647
67 fa_1_COUT_002:66 fa_1_COUT_002:67 8.89557647
68 fa_1_COUT_002:67 fa_1_COUT_002:68 8.89557647
69 fa_1_COUT_002:68 fa_1_COUT_002:69 8.76475917
70 fa_1_COUT_002:69 fa_1_COUT_002:70 8.76475917
71 fa_1_COUT_002:70 fa_1_COUT_002:71 8.76475917
72 fa_1_COUT_002:71 fa_1_COUT_002:72 8.76475917
73 fa_1_COUT_002:72 fa_1_COUT_002:73 8.76475917
74 fa_1_COUT_002:73 fa_1_COUT_002:74 8.76475917
75 fa_1_COUT_002:74 fa_1_COUT_002:75 8.76475917
76 fa_1_COUT_002:75 fa_1_COUT_002:76 8.76475917
77 fa_1_COUT_002:76 fa_1_COUT_002:77 8.76475917
78 fa_1_COUT_002:77 fa_1_COUT_002:78 8.76475917
79 fa_1_COUT_002:78 fa_1_COUT_002:79 8.76475917
80 fa_1_COUT_002:79 fa_1_COUT_002:80 8.76475917
81 fa_1_COUT_002:80 fa_1_COUT_002:81 8.76475917
82 fa_1_COUT_002:81 fa_1_COUT_002:82 8.76475917
83 fa_1_COUT_002:82 fa_1_COUT_002:83 8.76475917
84 fa_1_COUT_002:83 fa_1_COUT_002:84 8.76475917
85 fa_1_COUT_002:84 fa_1_COUT_002:85 8.76475917
86 fa_1_COUT_002:85 fa_1_COUT_002:86 8.76475917
87 fa_1_COUT_002:86 fa_1_COUT_002:87 8.76475917
88 fa_1_COUT_002:87 fa_1_COUT_002:88 8.76475917
89 fa_1_COUT_002:88 fa_1_COUT_002:89 8.76475917
90 fa_1_COUT_002:89 fa_1_COUT_002:90 8.76475917
91 fa_1_COUT_002:90 fa_1_COUT_002:91 8.76475917
92 fa_1_COUT_002:91 fa_1_COUT_002:92 8.76475917
93 fa_1_COUT_002:92 fa_1_COUT_002:93 8.76475917
94 fa_1_COUT_002:93 fa_1_COUT_002:94 8.76475917
95 fa_1_COUT_002:94 fa_1_COUT_002:95 8.76475917
96 fa_1_COUT_002:95 fa_1_COUT_002:96 8.76475917
97 fa_1_COUT_002:96 fa_1_COUT_002:97 8.76475917
98 fa_1_COUT_002:97 fa_1_COUT_002:98 8.76475917
99 fa_1_COUT_002:98 fa_1_COUT_002:99 8.76475917
100 fa_1_COUT_002:99 fa_1_COUT_002:100 8.76475917
101 fa_1_COUT_002:100 fa_1_COUT_002:101 8.76475917
102 fa_1_COUT_002:101 fa_1_COUT_002:102 8.76475917
103 fa_1_COUT_002:102 u1:A 0
104 fa_1_COUT_002:68 fa_1_COUT_002:103 8.76475917
105 fa_1_COUT_002:103 fa_1_COUT_002:104 8.76475917
106 fa_1_COUT_002:104 fa_1_COUT_002:105 8.76475917
107 fa_1_COUT_002:105 fa_1_COUT_002:106 8.76475917
108 fa_1_COUT_002:106 fa_1_COUT_002:107 8.76475917
109 fa_1_COUT_002:107 fa_1_COUT_002:108 8.76475917
110 fa_1_COUT_002:108 fa_1_COUT_002:109 8.76475917
111 fa_1_COUT_002:109 fa_1_COUT_002:110 8.76475917
112 fa_1_COUT_002:110 fa_1_COUT_002:111 8.76475917
113 fa_1_COUT_002:111 fa_1_COUT_002:112 8.76475917
114 fa_1_COUT_002:112 fa_1_COUT_002:113 8.76475917
115 fa_1_COUT_002:113 fa_1_COUT_002:114 8.76475917
116 fa_1_COUT_002:114 fa_1_COUT_002:115 8.76475917
117 fa_1_COUT_002:115 fa_1_COUT_002:116 8.76475917
118 fa_1_COUT_002:116 fa_1_COUT_002:117 8.76475917
119 fa_1_COUT_002:117 fa_1_COUT_002:118 8.76475917
120 fa_1_COUT_002:118 fa_1_COUT_002:119 8.76475917
121 fa_1_COUT_002:119 fa_1_COUT_002:120 8.76475917
122 fa_1_COUT_002:120 fa_1_COUT_002:121 8.76475917
123 fa_1_COUT_002:121 fa_1_COUT_002:122 8.76475917
124 fa_1_COUT_002:122 fa_1_COUT_002:123 8.76475917
125 fa_1_COUT_002:123 fa_1_COUT_002:124 8.76475917
126 fa_1_COUT_002:124 fa_1_COUT_002:125 8.76475917
127 fa_1_COUT_002:125 fa_1_COUT_002:126 8.76475917
128 fa_1_COUT_002:126 fa_1_COUT_002:127 8.76475917
129 fa_1_COUT_002:127 fa_1_COUT_002:128 8.76475917
130 fa_1_COUT_002:128 fa_1_COUT_002:129 8.76475917
131 fa_1_COUT_002:129 fa_1_COUT_002:130 8.76475917
132 fa_1_COUT_002:130 fa_1_COUT_002:131 8.76475917
133 fa_1_COUT_002:131 fa_1_COUT_002:132 8.76475917
134 fa_1_COUT_002:132 fa_1_COUT_002:133 8.76475917
135 fa_1_COUT_002:133 fa_1_COUT_002:134 8.76475917
136 fa_1_COUT_002:134 fa_1_COUT_002:135 8.76475917
137 fa_1_COUT_002:135 fa_1_COUT_002:136 8.76475917
138 fa_1_COUT_002:136 u2:A 0
*END
