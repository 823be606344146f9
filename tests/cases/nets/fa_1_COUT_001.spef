// Written by abceff nets -seed 1
// Case net fa_1_COUT_001: fa_1 COUT driving a star of fanout 4 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_001"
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

*D_NET fa_1_COUT_001 128.971455
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:C I *D sky130_fd_sc_hd__nand3_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_001:1 1.65348019
2 fa_1_COUT_001:2 0.826740097
3 fa_1_COUT_001:3 0.826740097
4 fa_1_COUT_001:4 0.826740097
5 fa_1_COUT_001:5 0.826740097
6 fa_1_COUT_001:6 0.826740097
7 fa_1_COUT_001:7 0.826740097
8 fa_1_COUT_001:8 0.826740097
9 fa_1_COUT_001:9 0.826740097
10 fa_1_COUT_001:10 0.826740097
11 fa_1_COUT_001:11 0.826740097
12 fa_1_COUT_001:12 0.826740097
13 fa_1_COUT_001:13 0.826740097
14 fa_1_COUT_001:14 0.826740097
15 fa_1_COUT_001:15 0.826740097
16 fa_1_COUT_001:16 0.826740097
17 fa_1_COUT_001:17 0.826740097
18 fa_1_COUT_001:18 0.826740097
19 fa_1_COUT_001:19 0.826740097
20 fa_1_COUT_001:20 0.826740097
21 fa_1_COUT_001:21 0.826740097
22 fa_1_COUT_001:22 0.826740097
23 fa_1_COUT_001:23 0.826740097
24 fa_1_COUT_001:24 0.826740097
25 fa_1_COUT_001:25 0.826740097
26 fa_1_COUT_001:26 0.826740097
27 fa_1_COUT_001:27 0.826740097
28 fa_1_COUT_001:28 0.826740097
29 fa_1_COUT_001:29 0.826740097
30 fa_1_COUT_001:30 0.826740097
31 fa_1_COUT_001:31 0.826740097
32 fa_1_COUT_001:32 0.826740097
33 fa_1_COUT_001:33 0.826740097
34 fa_1_COUT_001:34 0.826740097
35 fa_1_COUT_001:35 0.826740097
36 fa_1_COUT_001:36 0.826740097
37 fa_1_COUT_001:37 0.826740097
38 fa_1_COUT_001:38 0.826740097
39 fa_1_COUT_001:39 0.826740097
40 fa_1_COUT_001:40 0.413370049
41 fa_1_COUT_001:41 0.826740097
42 fa_1_COUT_001:42 0.826740097
43 fa_1_COUT_001:43 0.826740097
44 fa_1_COUT_001:44 0.826740097
45 fa_1_COUT_001:45 0.826740097
46 fa_1_COUT_001:46 0.826740097
47 fa_1_COUT_001:47 0.826740097
48 fa_1_COUT_001:48 0.826740097
49 fa_1_COUT_001:49 0.826740097
50 fa_1_COUT_001:50 0.826740097
51 fa_1_COUT_001:51 0.826740097
52 fa_1_COUT_001:52 0.826740097
53 fa_1_COUT_001:53 0.826740097
54 fa_1_COUT_001:54 0.826740097
55 fa_1_COUT_001:55 0.826740097
56 fa_1_COUT_001:56 0.826740097
57 fa_1_COUT_001:57 0.826740097
58 fa_1_COUT_001:58 0.826740097
59 fa_1_COUT_001:59 0.826740097
60 fa_1_COUT_001:60 0.826740097
61 fa_1_COUT_001:61 0.826740097
62 fa_1_COUT_001:62 0.826740097
63 fa_1_COUT_001:63 0.826740097
64 fa_1_COUT_001:64 0.826740097
65 fa_1_COUT_001:65 0.826740097
66 fa_1_COUT_001:66 0.826740097
67 fa_1_COUT_001:67 0.826740097
68 fa_1_COUT_001:68 0.826740097
69 fa_1_COUT_001:69 0.826740097
70 fa_1_COUT_001:70 0.826740097
71 fa_1_COUT_001:71 0.826740097
72 fa_1_COUT_001:72 0.826740097
73 fa_1_COUT_001:73 0.826740097
74 fa_1_COUT_001:74 0.826740097
75 fa_1_COUT_001:75 0.826740097
76 fa_1_COUT_001:76 0.826740097
77 fa_1_COUT_001:77 0.826740097
78 fa_1_COUT_001:78 0.826740097
79 fa_1_COUT_001:79 0.413370049
80 fa_1_COUT_001:80 0.826740097
81 fa_1_COUT_001:81 0.826740097
82 fa_1_COUT_001:82 0.826740097
83 fa_1_COUT_001:83 0.826740097
84 fa_1_COUT_001:84 0.826740097
85 fa_1_COUT_001:85 0.826740097
86 fa_1_COUT_001:86 0.826740097
87 fa_1_COUT_001:87 0.826740097
88 fa_1_COUT_001:88 0.826740097
89 fa_1_COUT_001:89 0.826740097
90 fa_1_COUT_001:90 0.826740097
91 fa_1_COUT_001:91 0.826740097
92 fa_1_COUT_001:92 0.826740097
93 fa_1_COUT_001:93 0.826740097
94 fa_1_COUT_001:94 0.826740097
95 fa_1_COUT_001:95 0.826740097
96 fa_1_COUT_001:96 0.826740097
97 fa_1_COUT_001:97 0.826740097
98 fa_1_COUT_001:98 0.826740097
99 fa_1_COUT_001:99 0.826740097
100 fa_1_COUT_001:100 0.826740097
101 fa_1_COUT_001:101 0.826740097
102 fa_1_COUT_001:102 0.826740097
103 fa_1_COUT_001:103 0.826740097
104 fa_1_COUT_001:104 0.826740097
105 fa_1_COUT_001:105 0.826740097
106 fa_1_COUT_001:106 0.826740097
107 fa_1_COUT_001:107 0.826740097
108 fa_1_COUT_001:108 0.826740097
109 fa_1_COUT_001:109 0.826740097
110 fa_1_COUT_001:110 0.826740097
111 fa_1_COUT_001:111 0.826740097
112 fa_1_COUT_001:112 0.826740097
113 fa_1_COUT_001:113 0.826740097
114 fa_1_COUT_001:114 0.826740097
115 fa_1_COUT_001:115 0.826740097
116 fa_1_COUT_001:116 0.826740097
117 fa_1_COUT_001:117 0.826740097
118 fa_1_COUT_001:118 0.413370049
119 fa_1_COUT_001:119 0.826740097
120 fa_1_COUT_001:120 0.826740097
121 fa_1_COUT_001:121 0.826740097
122 fa_1_COUT_001:122 0.826740097
123 fa_1_COUT_001:123 0.826740097
124 fa_1_COUT_001:124 0.826740097
125 fa_1_COUT_001:125 0.826740097
126 fa_1_COUT_001:126 0.826740097
127 fa_1_COUT_001:127 0.826740097
128 fa_1_COUT_001:128 0.826740097
129 fa_1_COUT_001:129 0.826740097
130 fa_1_COUT_001:130 0.826740097
131 fa_1_COUT_001:131 0.826740097
132 fa_1_COUT_001:132 0.826740097
133 fa_1_COUT_001:133 0.826740097
134 fa_1_COUT_001:134 0.826740097
135 fa_1_COUT_001:135 0.826740097
136 fa_1_COUT_001:136 0.826740097
137 fa_1_COUT_001:137 0.826740097
138 fa_1_COUT_001:138 0.826740097
139 fa_1_COUT_001:139 0.826740097
140 fa_1_COUT_001:140 0.826740097
141 fa_1_COUT_001:141 0.826740097
142 fa_1_COUT_001:142 0.826740097
143 fa_1_COUT_001:143 0.826740097
144 fa_1_COUT_001:144 0.826740097
145 fa_1_COUT_001:145 0.826740097
146 fa_1_COUT_001:146 0.826740097
147 fa_1_COUT_001:147 0.826740097
148 fa_1_COUT_001:148 0.826740097
149 fa_1_COUT_001:149 0.826740097
150 fa_1_COUT_001:150 0.826740097
151 fa_1_COUT_001:151 0.826740097
152 fa_1_COUT_001:152 0.826740097
153 fa_1_COUT_001:153 0.826740097
154 fa_1_COUT_001:154 0.826740097
155 fa_1_COUT_001:155 0.826740097
156 fa_1_COUT_001:156 0.826740097
157 fa_1_COUT_001:157 0.413370049
*RES
1 u0:COUT fa_1_COUT_001:1 0
2 fa_1_COUT_001:1 fa_1_COUT_001:2 8.71058389
3 fa_1_COUT_001:2 fa_1_COUT_001:3 8.71058389
4 fa_1_COUT_001:3 fa_1_COUT_001:4 8.71058389
5 fa_1_COUT_001:4 fa_1_COUT_001:5 8.71058389
6 fa_1_COUT_001:5 fa_1_COUT_001:6 8.71058389
7 fa_1_COUT_001:6 fa_1_COUT_001:7 8.71058389
8 fa_1_COUT_001:7 fa_1_COUT_001:8 8.71058389
9 fa_1_COUT_001:8 fa_1_COUT_001:9 8.71058389
10 fa_1_COUT_001:9 fa_1_COUT_001:10 8.71058389
11 fa_1_COUT_001:10 fa_1_COUT_001:11 8.71058389
12 fa_1_COUT_001:11 fa_1_COUT_001:12 8.71058389
13 fa_1_COUT_001:12 fa_1_COUT_001:13 8.71058389
14 fa_1_COUT_001:13 fa_1_COUT_001:14 8.71058389
15 fa_1_COUT_001:14 fa_1_COUT_001:15 8.71058389
16 fa_1_COUT_001:15 fa_1_COUT_001:16 8.71058389
17 fa_1_COUT_001:16 fa_1_COUT_001:17 8.71058389
18 fa_1_COUT_001:17 fa_1_COUT_001:18 8.71058389
19 fa_1_COUT_001:18 fa_1_COUT_001:19 8.71058389
20 fa_1_COUT_001:19 fa_1_COUT_001:20 8.71058389
21 fa_1_COUT_001:20 fa_1_COUT_001:21 8.71058389
22 fa_1_COUT_001:21 fa_1_COUT_001:22 8.71058389
23 fa_1_COUT_001:22 fa_1_COUT_001:23 8.71058389
24 fa_1_COUT_001:23 fa_1_COUT_001:24 8.71058389
25 fa_1_COUT_001:24 fa_1_COUT_001:25 8.71058389
26 fa_1_COUT_001:25 fa_1_COUT_001:26 8.71058389
27 fa_1_COUT_001:26 fa_1_COUT_001:27 8.71058389
28 fa_1_COUT_001:27 fa_1_COUT_001:28 8.71058389
29 fa_1_COUT_001:28 fa_1_COUT_001:29 8.71058389
30 fa_1_COUT_001:29 fa_1_COUT_001:30 8.71058389
31 fa_1_COUT_001:30 fa_1_COUT_001:31 8.71058389
32 fa_1_COUT_001:31 fa_1_COUT_001:32 8.71058389
33 fa_1_COUT_001:32 fa_1_COUT_001:33 8.71058389
34 fa_1_COUT_001:33 fa_1_COUT_001:34 8.71058389
35 fa_1_COUT_001:34 fa_1_COUT_001:35 8.71058389
36 fa_1_COUT_001:35 fa_1_COUT_001:36 8.71058389
37 fa_1_COUT_001:36 fa_1_COUT_001:37 8.71058389
38 fa_1_COUT_001:37 fa_1_COUT_001:38 8.71058389
39 fa_1_COUT_001:38 fa_1_COUT_001:39 8.71058389
40 fa_1_COUT_001:39 fa_1_COUT_001:40 8.71058389
41 fa_1_COUT_001:40 u1:B 0
42 fa_1_COUT_001:1 fa_1_COUT_001:41 8.71058389
43 fa_1_COUT_001:41 fa_1_COUT_001:42 8.71058389
44 fa_1_COUT_001:42 fa_1_COUT_001:43 8.71058389
45 fa_1_COUT_001:43 fa_1_COUT_001:44 8.71058389
46 fa_1_COUT_001:44 fa_1_COUT_001:45 8.71058389
47 fa_1_COUT_001:45 fa_1_COUT_001:46 8.71058389
48 fa_1_COUT_001:46 fa_1_COUT_001:47 8.71058389
49 fa_1_COUT_001:47 fa_1_COUT_001:48 8.71058389
50 fa_1_COUT_001:48 fa_1_COUT_001:49 8.71058389
51 fa_1_COUT_001:49 fa_1_COUT_001:50 8.71058389
52 fa_1_COUT_001:50 fa_1_COUT_001:51 8.71058389
53 fa_1_COUT_001:51 fa_1_COUT_001:52 8.71058389
54 fa_1_COUT_001:52 fa_1_COUT_001:53 8.71058389
55 fa_1_COUT_001:53 fa_1_COUT_001:54 8.71058389
56 fa_1_COUT_001:54 fa_1_COUT_001:55 8.71058389
57 fa_1_COUT_001:55 fa_1_COUT_001:56 8.71058389
58 fa_1_COUT_001:56 fa_1_COUT_001:57 8.71058389
59 fa_1_COUT_001:57 fa_1_COUT_001:58 8.71058389
60 fa_1_COUT_001:58 fa_1_COUT_001:59 8.71058389
61 fa_1_COUT_001:59 fa_1_COUT_001:60 8.71058389
62 fa_1_COUT_001:60 fa_1_COUT_001:61 8.71058389
63 fa_1_COUT_001:61 fa_1_COUT_001:62 8.71058389
64 fa_1_COUT_001:62 fa_1_COUT_001:63 8.71058389
65 fa_1_COUT_001:63 fa_1_COUT_001:64 8.71058389
66 fa_1_COUT_001:64 fa_1_COUT_001:65 8.71058389
67 fa_1_COUT_001:65 fa_1_COUT_001:66 8.71058389
68 fa_1_COUT_001:66 fa_1_COUT_001:67 8.71058389
69 fa_1_COUT_001:67 fa_1_COUT_001:68 8.71058389
70 fa_1_COUT_001:68 fa_1_COUT_001:69 8.71058389
71 fa_1_COUT_001:69 fa_1_COUT_001:70 8.71058389
72 fa_1_COUT_001:70 fa_1_COUT_001:71 8.71058389
73 fa_1_COUT_001:71 fa_1_COUT_001:72 8.71058389
74 fa_1_COUT_001:72 fa_1_COUT_001:73 8.71058389
75 fa_1_COUT_001:73 fa_1_COUT_001:74 8.71058389
76 fa_1_COUT_001:74 fa_1_COUT_001:75 8.71058389
77 fa_1_COUT_001:75 fa_1_COUT_001:76 8.71058389
78 fa_1_COUT_001:76 fa_1_COUT_001:77 8.71058389
79 fa_1_COUT_001:77 fa_1_COUT_001:78 8.71058389
80 fa_1_COUT_001:78 fa_1_COUT_001:79 8.71058389
81 fa_1_COUT_001:79 u2:B 0
82 fa_1_COUT_001:1 fa_1_COUT_001:80 8.71058389
83 fa_1_COUT_001:80 fa_1_COUT_001:81 8.71058389
84 fa_1_COUT_001:81 fa_1_COUT_001:82 8.71058389
85 fa_1_COUT_001:82 fa_1_COUT_001:83 8.71058389
86 fa_1_COUT_001:83 fa_1_COUT_001:84 8.71058389
87 fa_1_COUT_001:84 fa_1_COUT_001:85 8.71058389
88 fa_1_COUT_001:85 fa_1_COUT_001:86 8.71058389
89 fa_1_COUT_001:86 fa_1_COUT_001:87 8.71058389
90 fa_1_COUT_001:87 fa_1_COUT_001:88 8.71058389
91 fa_1_COUT_001:88 fa_1_COUT_001:89 8.71058389
92 fa_1_COUT_001:89 fa_1_COUT_001:90 8.71058389
93 fa_1_COUT_001:90 fa_1_COUT_001:91 8.71058389
94 fa_1_COUT_001:91 fa_1_COUT_001:92 8.71058389
95 fa_1_COUT_001:92 fa_1_COUT_001:93 8.71058389
96 fa_1_COUT_001:93 fa_1_COUT_001:94 8.71058389
97 fa_1_COUT_001:94 fa_1_COUT_001:95 8.71058389
98 fa_1_COUT_001:95 fa_1_COUT_001:96 8.71058389
99 fa_1_COUT_001:96 fa_1_COUT_001:97 8.71058389
100 fa_1_COUT_001:97 fa_1_COUT_001:98 8.71058389
101 fa_1_COUT_001:98 fa_1_COUT_001:99 8.71058389
102 fa_1_COUT_001:99 fa_1_COUT_001:100 8.71058389
103 fa_1_COUT_001:100 fa_1_COUT_001:101 8.71058389
104 fa_1_COUT_001:101 fa_1_COUT_001:102 8.71058389
105 fa_1_COUT_001:102 fa_1_COUT_001:103 8.71058389
106 fa_1_COUT_001:103 fa_1_COUT_001:104 8.71058389
107 fa_1_COUT_001:104 fa_1_COUT_001:105 8.71058389
108 fa_1_COUT_001:105 fa_1_COUT_001:106 8.71058389
109 fa_1_COUT_001:106 fa_1_COUT_001:107 8.71058389
110 fa_1_COUT_001:107 fa_1_COUT_001:108 8.71058389
111 fa_1_COUT_001:108 fa_1_COUT_001:109 8.71058389
112 fa_1_COUT_001:109 fa_1_COUT_001:110 8.71058389
113 fa_1_COUT_001:110 fa_1_COUT_001:111 8.71058389
114 fa_1_COUT_001:111 fa_1_COUT_001:112 8.71058389
115 fa_1_COUT_001:112 fa_1_COUT_001:113 8.71058389
116 fa_1_COUT_001:113 fa_1_COUT_001:114 8.71058389
117 fa_1_COUT_001:114 fa_1_COUT_001:115 8.71058389
118 fa_1_COUT_001:115 fa_1_COUT_001:116 8.71058389
119 fa_1_COUT_001:116 fa_1_COUT_001:117 8.71058389
120 fa_1_COUT_001:117 fa_1_COUT_001:118 8.71058389
121 fa_1_COUT_001:118 u3:C 0
122 fa_1_COUT_001:1 fa_1_COUT_001:119 8.71058389
123 fa_1_COUT_001:119 fa_1_COUT_001:120 8.71058389
124 fa_1_COUT_001:120 fa_1_COUT_001:121 8.71058389
125 fa_1_COUT_001:121 fa_1_COUT_001:122 8.71058389
126 fa_1_COUT_001:122 fa_1_COUT_001:123 8.71058389
127 fa_1_COUT_001:123 fa_1_COUT_001:124 8.71058389
128 fa_1_COUT_001:124 fa_1_COUT_001:125 8.71058389
129 fa_1_COUT_001:125 fa_1_COUT_001:126 8.71058389
130 fa_1_COUT_001:126 fa_1_COUT_001:127 8.71058389
131 fa_1_COUT_001:127 fa_1_COUT_001:128 8.71058389
132 fa_1_COUT_001:128 fa_1_COUT_001:129 8.71058389
133 fa_1_COUT_001:129 fa_1_COUT_001:130 8.71058389
134 fa_1_COUT_001:130 fa_1_COUT_001:131 8.71058389
135 fa_1_COUT_001:131 fa_1_COUT_001:132 8.71058389
136 fa_1_COUT_001:132 fa_1_COUT_001:133 8.71058389
137 fa_1_COUT_001:133 fa_1_COUT_001:134 8.71058389
138 fa_1_COUT_001:134 fa_1_COUT_001:135 8.71058389
139 fa_1_COUT_001:135 fa_1_COUT_001:136 8.71058389
140 fa_1_COUT_001:136 fa_1_COUT_001:137 8.71058389
141 fa_1_COUT_001:137 fa_1_COUT_001:138 8.71058389
142 fa_1_COUT_001:138 fa_1_COUT_001:139 8.71058389
143 fa_1_COUT_001:139 fa_1_COUT_001:140 8.71058389
144 fa_1_COUT_001:140 fa_1_COUT_001:141 8.71058389
145 fa_1_COUT_001:141 fa_1_COUT_001:142 8.71058389
146 fa_1_COUT_001:142 fa_1_COUT_001:143 8.71058389
147 fa_1_COUT_001:143 fa_1_COUT_001:144 8.71058389
148 fa_1_COUT_001:144 fa_1_COUT_001:145 8.71058389
149 fa_1_COUT_001:145 fa_1_COUT_001:146 8.71058389
150 fa_1_COUT_001:146 fa_1_COUT_001:147 8.71058389
151 fa_1_COUT_001:147 fa_1_COUT_001:148 8.71058389
152 fa_1_COUT_001:148 fa_1_COUT_001:149 8.71058389
153 fa_1_COUT_001:149 fa_1_COUT_001:150 8.71058389
154 fa_1_COUT_001:150 fa_1_COUT_001:151 8.71058389
155 fa_1_COUT_001:151 fa_1_COUT_001:152 8.71058389
156 fa_1_COUT_001:152 fa_1_COUT_001:153 8.71058389
157 fa_1_COUT_001:153 fa_1_COUT_001:154 8.71058389
158 fa_1_COUT_001:154 fa_1_COUT_001:155 8.71058389
159 fa_1_COUT_001:155 fa_1_COUT_001:156 8.71058389
160 fa_1_COUT_001:156 fa_1_COUT_001:157 8.71058389
161 fa_1_COUT_001:157 u4:A 0
*END
