// Written by abceff nets -seed 1
// Case net inv_1_Y_004: inv_1 Y driving a htree of fanout 3 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_004"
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

*D_NET inv_1_Y_004 117.605322
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_004:1 0.384331119
2 inv_1_Y_004:2 0.768662238
3 inv_1_Y_004:3 0.768662238
4 inv_1_Y_004:4 0.768662238
5 inv_1_Y_004:5 0.768662238
6 inv_1_Y_004:6 0.768662238
7 inv_1_Y_004:7 0.768662238
8 inv_1_Y_004:8 0.768662238
9 inv_1_Y_004:9 0.768662238
10 inv_1_Y_004:10 0.768662238
11 inv_1_Y_004:11 0.768662238
12 inv_1_Y_004:12 0.768662238
13 inv_1_Y_004:13 0.768662238
14 inv_1_Y_004:14 0.768662238
15 inv_1_Y_004:15 0.768662238
16 inv_1_Y_004:16 0.768662238
17 inv_1_Y_004:17 0.768662238
18 inv_1_Y_004:18 0.768662238
19 inv_1_Y_004:19 0.768662238
20 inv_1_Y_004:20 0.768662238
21 inv_1_Y_004:21 0.768662238
22 inv_1_Y_004:22 0.768662238
23 inv_1_Y_004:23 0.768662238
24 inv_1_Y_004:24 0.768662238
25 inv_1_Y_004:25 0.768662238
26 inv_1_Y_004:26 0.768662238
27 inv_1_Y_004:27 0.768662238
28 inv_1_Y_004:28 0.768662238
29 inv_1_Y_004:29 0.768662238
30 inv_1_Y_004:30 0.768662238
31 inv_1_Y_004:31 0.768662238
32 inv_1_Y_004:32 0.768662238
33 inv_1_Y_004:33 0.768662238
34 inv_1_Y_004:34 0.768662238
35 inv_1_Y_004:35 0.768662238
36 inv_1_Y_004:36 0.768662238
37 inv_1_Y_004:37 0.768662238
38 inv_1_Y_004:38 0.768662238
39 inv_1_Y_004:39 0.768662238
40 inv_1_Y_004:40 0.768662238
41 inv_1_Y_004:41 0.768662238
42 inv_1_Y_004:42 0.768662238
43 inv_1_Y_004:43 0.768662238
44 inv_1_Y_004:44 0.768662238
45 inv_1_Y_004:45 0.768662238
46 inv_1_Y_004:46 0.768662238
47 inv_1_Y_004:47 0.768662238
48 inv_1_Y_004:48 0.768662238
49 inv_1_Y_004:49 0.768662238
50 inv_1_Y_004:50 0.768662238
51 inv_1_Y_004:51 0.768662238
52 inv_1_Y_004:52 1.13821139
53 inv_1_Y_004:53 0.753880272
54 inv_1_Y_004:54 0.753880272
55 inv_1_Y_004:55 0.753880272
56 inv_1_Y_004:56 0.753880272
57 inv_1_Y_004:57 0.753880272
58 inv_1_Y_004:58 0.753880272
59 inv_1_Y_004:59 0.753880272
60 inv_1_Y_004:60 0.753880272
61 inv_1_Y_004:61 0.753880272
62 inv_1_Y_004:62 0.753880272
63 inv_1_Y_004:63 0.753880272
64 inv_1_Y_004:64 0.753880272
65 inv_1_Y_004:65 0.753880272
66 inv_1_Y_004:66 0.753880272
67 inv_1_Y_004:67 0.753880272
68 inv_1_Y_004:68 0.753880272
69 inv_1_Y_004:69 0.753880272
70 inv_1_Y_004:70 0.753880272
71 inv_1_Y_004:71 0.753880272
72 inv_1_Y_004:72 0.753880272
73 inv_1_Y_004:73 0.753880272
74 inv_1_Y_004:74 0.753880272
75 inv_1_Y_004:75 0.753880272
76 inv_1_Y_004:76 0.753880272
77 inv_1_Y_004:77 0.753880272
78 inv_1_Y_004:78 1.13082041
79 inv_1_Y_004:79 0.753880272
80 inv_1_Y_004:80 0.753880272
81 inv_1_Y_004:81 0.753880272
82 inv_1_Y_004:82 0.753880272
83 inv_1_Y_004:83 0.753880272
84 inv_1_Y_004:84 0.753880272
85 inv_1_Y_004:85 0.753880272
86 inv_1_Y_004:86 0.753880272
87 inv_1_Y_004:87 0.753880272
88 inv_1_Y_004:88 0.753880272
89 inv_1_Y_004:89 0.753880272
90 inv_1_Y_004:90 0.753880272
91 inv_1_Y_004:91 0.753880272
92 inv_1_Y_004:92 0.753880272
93 inv_1_Y_004:93 0.753880272
94 inv_1_Y_004:94 0.753880272
95 inv_1_Y_004:95 0.753880272
96 inv_1_Y_004:96 0.753880272
97 inv_1_Y_004:97 0.753880272
98 inv_1_Y_004:98 0.753880272
99 inv_1_Y_004:99 0.753880272
100 inv_1_Y_004:100 0.753880272
101 inv_1_Y_004:101 0.753880272
102 inv_1_Y_004:102 0.753880272
103 inv_1_Y_004:103 0.753880272
104 inv_1_Y_004:104 0.376940136
105 inv_1_Y_004:105 0.753880272
106 inv_1_Y_004:106 0.753880272
107 inv_1_Y_004:107 0.753880272
108 inv_1_Y_004:108 0.753880272
109 inv_1_Y_004:109 0.753880272
110 inv_1_Y_004:110 0.753880272
111 inv_1_Y_004:111 0.753880272
112 inv_1_Y_004:112 0.753880272
113 inv_1_Y_004:113 0.753880272
114 inv_1_Y_004:114 0.753880272
115 inv_1_Y_004:115 0.753880272
116 inv_1_Y_004:116 0.753880272
117 inv_1_Y_004:117 0.753880272
118 inv_1_Y_004:118 0.753880272
119 inv_1_Y_004:119 0.753880272
120 inv_1_Y_004:120 0.753880272
121 inv_1_Y_004:121 0.753880272
122 inv_1_Y_004:122 0.753880272
123 inv_1_Y_004:123 0.753880272
124 inv_1_Y_004:124 0.753880272
125 inv_1_Y_004:125 0.753880272
126 inv_1_Y_004:126 0.753880272
127 inv_1_Y_004:127 0.753880272
128 inv_1_Y_004:128 0.753880272
129 inv_1_Y_004:129 0.753880272
130 inv_1_Y_004:130 0.376940136
131 inv_1_Y_004:131 0.753880272
132 inv_1_Y_004:132 0.753880272
133 inv_1_Y_004:133 0.753880272
134 inv_1_Y_004:134 0.753880272
135 inv_1_Y_004:135 0.753880272
136 inv_1_Y_004:136 0.753880272
137 inv_1_Y_004:137 0.753880272
138 inv_1_Y_004:138 0.753880272
139 inv_1_Y_004:139 0.753880272
140 inv_1_Y_004:140 0.753880272
141 inv_1_Y_004:141 0.753880272
142 inv_1_Y_004:142 0.753880272
143 inv_1_Y_004:143 0.753880272
144 inv_1_Y_004:144 0.753880272
145 inv_1_Y_004:145 0.753880272
146 inv_1_Y_004:146 0.753880272
147 inv_1_Y_004:147 0.753880272
148 inv_1_Y_004:148 0.753880272
149 inv_1_Y_004:149 0.753880272
150 inv_1_Y_004:150 0.753880272
151 inv_1_Y_004:151 0.753880272
152 inv_1_Y_004:152 0.753880272
153 inv_1_Y_004:153 0.753880272
154 inv_1_Y_004:154 0.753880272
155 inv_1_Y_004:155 0.753880272
156 inv_1_Y_004:156 0.376940136
*RES
1 u0:Y inv_1_Y_004:1 0
2 inv_1_Y_004:1 inv_1_Y_004:2 8.81122425
3 inv_1_Y_004:2 inv_1_Y_004:3 8.81122425
4 inv_1_Y_004:3 inv_1_Y_004:4 8.81122425
5 inv_1_Y_004:4 inv_1_Y_004:5 8.81122425
6 inv_1_Y_004:5 inv_1_Y_004:6 8.81122425
7 inv_1_Y_004:6 inv_1_Y_004:7 8.81122425
8 inv_1_Y_004:7 inv_1_Y_004:8 8.81122425
9 inv_1_Y_004:8 inv_1_Y_004:9 8.81122425
10 inv_1_Y_004:9 inv_1_Y_004:10 8.81122425
11 inv_1_Y_004:10 inv_1_Y_004:11 8.81122425
12 inv_1_Y_004:11 inv_1_Y_004:12 8.81122425
13 inv_1_Y_004:12 inv_1_Y_004:13 8.81122425
14 inv_1_Y_004:13 inv_1_Y_004:14 8.81122425
15 inv_1_Y_004:14 inv_1_Y_004:15 8.81122425
16 inv_1_Y_004:15 inv_1_Y_004:16 8.81122425
17 inv_1_Y_004:16 inv_1_Y_004:17 8.81122425
18 inv_1_Y_004:17 inv_1_Y_004:18 8.81122425
19 inv_1_Y_004:18 inv_1_Y_004:19 8.81122425
20 inv_1_Y_004:19 inv_1_Y_004:20 8.81122425
21 inv_1_Y_004:20 inv_1_Y_004:21 8.81122425
22 inv_1_Y_004:21 inv_1_Y_004:22 8.81122425
23 inv_1_Y_004:22 inv_1_Y_004:23 8.81122425
24 inv_1_Y_004:23 inv_1_Y_004:24 8.81122425
25 inv_1_Y_004:24 inv_1_Y_004:25 8.81122425
26 inv_1_Y_004:25 inv_1_Y_004:26 8.81122425
27 inv_1_Y_004:26 inv_1_Y_004:27 8.81122425
28 inv_1_Y_004:27 inv_1_Y_004:28 8.81122425
29 inv_1_Y_004:28 inv_1_Y_004:29 8.81122425
30 inv_1_Y_004:29 inv_1_Y_004:30 8.81122425
31 inv_1_Y_004:30 inv_1_Y_004:31 8.81122425
32 inv_1_Y_004:31 inv_1_Y_004:32 8.81122425
33 inv_1_Y_004:32 inv_1_Y_004:33 8.81122425
34 inv_1_Y_004:33 inv_1_Y_004:34 8.81122425
35 inv_1_Y_004:34 inv_1_Y_004:35 8.81122425
36 inv_1_Y_004:35 inv_1_Y_004:36 8.81122425
37 inv_1_Y_004:36 inv_1_Y_004:37 8.81122425
38 inv_1_Y_004:37 inv_1_Y_004:38 8.81122425
39 inv_1_Y_004:38 inv_1_Y_004:39 8.81122425
40 inv_1_Y_004:39 inv_1_Y_004:40 8.81122425
41 inv_1_Y_004:40 inv_1_Y_004:41 8.81122425
42 inv_1_Y_004:41 inv_1_Y_004:42 8.81122425
43 inv_1_Y_004:42 inv_1_Y_004:43 8.81122425
44 inv_1_Y_004:43 inv_1_Y_004:44 8.81122425
45 inv_1_Y_004:44 inv_1_Y_004:45 8.81122425
46 inv_1_Y_004:45 inv_1_Y_004:46 8.81122425
47 inv_1_Y_004:46 inv_1_Y_004:47 8.81122425
48 inv_1_Y_004:47 inv_1_Y_004:48 8.81122425
49 inv_1_Y_004:48 inv_1_Y_004:49 8.81122425
50 inv_1_Y_004:49 inv_1_Y_004:50 8.81122425
51 inv_1_Y_004:50 inv_1_Y_004:51 8.81122425
52 inv_1_Y_004:51 inv_1_Y_004:52 8.81122425
53 inv_1_Y_004:52 inv_1_Y_004:53 8.64177763
54 inv_1_Y_004:53 inv_1_Y_004:54 8.64177763
55 inv_1_Y_004:54 inv_1_Y_004:55 8.64177763
56 inv_1_Y_004:55 inv_1_Y_004:56 8.64177763
57 inv_1_Y_004:56 inv_1_Y_004:57 8.64177763
58 inv_1_Y_004:57 inv_1_Y_004:58 8.64177763
59 inv_1_Y_004:58 inv_1_Y_004:59 8.64177763
60 inv_1_Y_004:59 inv_1_Y_004:60 8.64177763
61 inv_1_Y_004:60 inv_1_Y_004:61 8.64177763
62 inv_1_Y_004:61 inv_1_Y_004:62 8.64177763
63 inv_1_Y_004:62 inv_1_Y_004:63 8.64177763
64 inv_1_Y_004:63 inv_1_Y_004:64 8.64177763
65 inv_1_Y_004:64 inv_1_Y_004:65 8.64177763
66 inv_1_Y_004:65 inv_1_Y_004:66 8.64177763
67 inv_1_Y_004:66 inv_1_Y_004:67 8.64177763
68 inv_1_Y_004:67 inv_1_Y_004:68 8.64177763
69 inv_1_Y_004:68 inv_1_Y_004:69 8.64177763
70 inv_1_Y_004:69 inv_1_Y_004:70 8.64177763
71 inv_1_Y_004:70 inv_1_Y_004:71 8.64177763
72 inv_1_Y_004:71 inv_1_Y_004:72 8.64177763
73 inv_1_Y_004:72 inv_1_Y_004:73 8.64177763
74 inv_1_Y_004:73 inv_1_Y_004:74 8.64177763
75 inv_1_Y_004:74 inv_1_Y_004:75 8.64177763
76 inv_1_Y_004:75 inv_1_Y_004:76 8.64177763
77 inv_1_Y_004:76 inv_1_Y_004:77 8.64177763
78 inv_1_Y_004:77 inv_1_Y_004:78 8.64177763
79 inv_1_Y_004:78 inv_1_Y_004:79 8.64177763
80 inv_1_Y_004:79 inv_1_Y_004:80 8.64177763
81 inv_1_Y_004:80 inv_1_Y_004:81 8.64177763
82 inv_1_Y_004:81 inv_1_Y_004:82 8.64177763
83 inv_1_Y_004:82 inv_1_Y_004:83 8.64177763
84 inv_1_Y_004:83 inv_1_Y_004:84 8.64177763
85 inv_1_Y_004:84 inv_1_Y_004:85 8.64177763
86 inv_1_Y_004:85 inv_1_Y_004:86 8.64177763
87 inv_1_Y_004:86 inv_1_Y_004:87 8.64177763
88 inv_1_Y_004:87 inv_1_Y_004:88 8.64177763
89 inv_1_Y_004:88 inv_1_Y_004:89 8.64177763
90 inv_1_Y_004:89 inv_1_Y_004:90 8.64177763
91 inv_1_Y_004:90 inv_1_Y_004:91 8.64177763
92 inv_1_Y_004:91 inv_1_Y_004:92 8.64177763
93 inv_1_Y_004:92 inv_1_Y_004:93 8.64177763
94 inv_1_Y_004:93 inv_1_Y_004:94 8.64177763
95 inv_1_Y_004:94 inv_1_Y_004:95 8.64177763
96 inv_1_Y_004:95 inv_1_Y_004:96 8.64177763
97 inv_1_Y_004:96 inv_1_Y_004:97 8.64177763
98 inv_1_Y_004:97 inv_1_Y_004:98 8.64177763
99 inv_1_Y_004:98 inv_1_Y_004:99 8.64177763
100 inv_1_Y_004:99 inv_1_Y_004:100 8.64177763
101 inv_1_Y_004:100 inv_1_Y_004:101 8.64177763
102 inv_1_Y_004:101 inv_1_Y_004:102 8.64177763
103 inv_1_Y_004:102 inv_1_Y_004:103 8.64177763
104 inv_1_Y_004:103 inv_1_Y_004:104 8.64177763
105 inv_1_Y_004:104 u1:A 0
106 inv_1_Y_004:78 inv_1_Y_004:105 8.64177763
107 inv_1_Y_004:105 inv_1_Y_004:106 8.64177763
108 inv_1_Y_004:106 inv_1_Y_004:107 8.64177763
109 inv_1_Y_004:107 inv_1_Y_004:108 8.64177763
110 inv_1_Y_004:108 inv_1_Y_004:109 8.64177763
111 inv_1_Y_004:109 inv_1_Y_004:110 8.64177763
112 inv_1_Y_004:110 inv_1_Y_004:111 8.64177763
113 inv_1_Y_004:111 inv_1_Y_004:112 8.64177763
114 inv_1_Y_004:112 inv_1_Y_004:113 8.64177763
115 inv_1_Y_004:113 inv_1_Y_004:114 8.64177763
116 inv_1_Y_004:114 inv_1_Y_004:115 8.64177763
117 inv_1_Y_004:115 inv_1_Y_004:116 8.64177763
118 inv_1_Y_004:116 inv_1_Y_004:117 8.64177763
119 inv_1_Y_004:117 inv_1_Y_004:118 8.64177763
120 inv_1_Y_004:118 inv_1_Y_004:119 8.64177763
121 inv_1_Y_004:119 inv_1_Y_004:120 8.64177763
122 inv_1_Y_004:120 inv_1_Y_004:121 8.64177763
123 inv_1_Y_004:121 inv_1_Y_004:122 8.64177763
124 inv_1_Y_004:122 inv_1_Y_004:123 8.64177763
125 inv_1_Y_004:123 inv_1_Y_004:124 8.64177763
126 inv_1_Y_004:124 inv_1_Y_004:125 8.64177763
127 inv_1_Y_004:125 inv_1_Y_004:126 8.64177763
128 inv_1_Y_004:126 inv_1_Y_004:127 8.64177763
129 inv_1_Y_004:127 inv_1_Y_004:128 8.64177763
130 inv_1_Y_004:128 inv_1_Y_004:129 8.64177763
131 inv_1_Y_004:129 inv_1_Y_004:130 8.64177763
132 inv_1_Y_004:130 u2:B 0
133 inv_1_Y_004:52 inv_1_Y_004:131 8.64177763
134 inv_1_Y_004:131 inv_1_Y_004:132 8.64177763
135 inv_1_Y_004:132 inv_1_Y_004:133 8.64177763
136 inv_1_Y_004:133 inv_1_Y_004:134 8.64177763
137 inv_1_Y_004:134 inv_1_Y_004:135 8.64177763
138 inv_1_Y_004:135 inv_1_Y_004:136 8.64177763
139 inv_1_Y_004:136 inv_1_Y_004:137 8.64177763
140 inv_1_Y_004:137 inv_1_Y_004:138 8.64177763
141 inv_1_Y_004:138 inv_1_Y_004:139 8.64177763
142 inv_1_Y_004:139 inv_1_Y_004:140 8.64177763
143 inv_1_Y_004:140 inv_1_Y_004:141 8.64177763
144 inv_1_Y_004:141 inv_1_Y_004:142 8.64177763
145 inv_1_Y_004:142 inv_1_Y_004:143 8.64177763
146 inv_1_Y_004:143 inv_1_Y_004:144 8.64177763
147 inv_1_Y_004:144 inv_1_Y_004:145 8.64177763
148 inv_1_Y_004:145 inv_1_Y_004:146 8.64177763
149 inv_1_Y_004:146 inv_1_Y_004:147 8.64177763
150 inv_1_Y_004:147 inv_1_Y_004:148 8.64177763
151 inv_1_Y_004:148 inv_1_Y_004:149 8.64177763
152 inv_1_Y_004:149 inv_1_Y_004:150 8.64177763
153 inv_1_Y_004:150 inv_1_Y_004:151 8.64177763
154 inv_1_Y_004:151 inv_1_Y_004:152 8.64177763
155 inv_1_Y_004:152 inv_1_Y_004:153 8.64177763
156 inv_1_Y_004:153 inv_1_Y_004:154 8.64177763
157 inv_1_Y_004:154 inv_1_Y_004:155 8.64177763
158 inv_1_Y_004:155 inv_1_Y_004:156 8.64177763
159 inv_1_Y_004:156 u3:A 0
*END
