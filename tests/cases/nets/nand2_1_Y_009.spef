// Written by abceff nets -seed 1
// Case net nand2_1_Y_009: nand2_1 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_009"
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

*D_NET nand2_1_Y_009 108.057522
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__nand3_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand2_1_Y_009:1 0.428799689
2 nand2_1_Y_009:2 0.857599377
3 nand2_1_Y_009:3 0.857599377
4 nand2_1_Y_009:4 0.857599377
5 nand2_1_Y_009:5 0.857599377
6 nand2_1_Y_009:6 0.857599377
7 nand2_1_Y_009:7 0.857599377
8 nand2_1_Y_009:8 0.857599377
9 nand2_1_Y_009:9 0.857599377
10 nand2_1_Y_009:10 0.857599377
11 nand2_1_Y_009:11 0.857599377
12 nand2_1_Y_009:12 0.857599377
13 nand2_1_Y_009:13 0.857599377
14 nand2_1_Y_009:14 0.857599377
15 nand2_1_Y_009:15 0.857599377
16 nand2_1_Y_009:16 0.857599377
17 nand2_1_Y_009:17 0.857599377
18 nand2_1_Y_009:18 0.857599377
19 nand2_1_Y_009:19 0.857599377
20 nand2_1_Y_009:20 0.857599377
21 nand2_1_Y_009:21 0.857599377
22 nand2_1_Y_009:22 1.24741728
23 nand2_1_Y_009:23 0.818617587
24 nand2_1_Y_009:24 0.818617587
25 nand2_1_Y_009:25 0.818617587
26 nand2_1_Y_009:26 0.818617587
27 nand2_1_Y_009:27 0.818617587
28 nand2_1_Y_009:28 0.818617587
29 nand2_1_Y_009:29 0.818617587
30 nand2_1_Y_009:30 0.818617587
31 nand2_1_Y_009:31 0.818617587
32 nand2_1_Y_009:32 0.818617587
33 nand2_1_Y_009:33 1.22792638
34 nand2_1_Y_009:34 0.818617587
35 nand2_1_Y_009:35 0.818617587
36 nand2_1_Y_009:36 0.818617587
37 nand2_1_Y_009:37 0.818617587
38 nand2_1_Y_009:38 0.818617587
39 nand2_1_Y_009:39 0.818617587
40 nand2_1_Y_009:40 0.818617587
41 nand2_1_Y_009:41 0.818617587
42 nand2_1_Y_009:42 0.818617587
43 nand2_1_Y_009:43 0.818617587
44 nand2_1_Y_009:44 1.15970825
45 nand2_1_Y_009:45 0.750399455
46 nand2_1_Y_009:46 0.750399455
47 nand2_1_Y_009:47 0.750399455
48 nand2_1_Y_009:48 0.750399455
49 nand2_1_Y_009:49 0.750399455
50 nand2_1_Y_009:50 0.375199728
51 nand2_1_Y_009:51 0.750399455
52 nand2_1_Y_009:52 0.750399455
53 nand2_1_Y_009:53 0.750399455
54 nand2_1_Y_009:54 0.750399455
55 nand2_1_Y_009:55 0.750399455
56 nand2_1_Y_009:56 0.375199728
57 nand2_1_Y_009:57 0.818617587
58 nand2_1_Y_009:58 0.818617587
59 nand2_1_Y_009:59 0.818617587
60 nand2_1_Y_009:60 0.818617587
61 nand2_1_Y_009:61 0.818617587
62 nand2_1_Y_009:62 0.818617587
63 nand2_1_Y_009:63 0.818617587
64 nand2_1_Y_009:64 0.818617587
65 nand2_1_Y_009:65 0.818617587
66 nand2_1_Y_009:66 0.818617587
67 nand2_1_Y_009:67 1.15970825
68 nand2_1_Y_009:68 0.750399455
69 nand2_1_Y_009:69 0.750399455
70 nand2_1_Y_009:70 0.750399455
71 nand2_1_Y_009:71 0.750399455
72 nand2_1_Y_009:72 0.750399455
73 nand2_1_Y_009:73 0.375199728
74 nand2_1_Y_009:74 0.750399455
75 nand2_1_Y_009:75 0.750399455
76 nand2_1_Y_009:76 0.750399455
77 nand2_1_Y_009:77 0.750399455
78 nand2_1_Y_009:78 0.750399455
79 nand2_1_Y_009:79 0.375199728
80 nand2_1_Y_009:80 0.818617587
81 nand2_1_Y_009:81 0.818617587
82 nand2_1_Y_009:82 0.818617587
83 nand2_1_Y_009:83 0.818617587
84 nand2_1_Y_009:84 0.818617587
85 nand2_1_Y_009:85 0.818617587
86 nand2_1_Y_009:86 0.818617587
87 nand2_1_Y_009:87 0.818617587
88 nand2_1_Y_009:88 0.818617587
89 nand2_1_Y_009:89 0.818617587
90 nand2_1_Y_009:90 1.22792638
91 nand2_1_Y_009:91 0.818617587
92 nand2_1_Y_009:92 0.818617587
93 nand2_1_Y_009:93 0.818617587
94 nand2_1_Y_009:94 0.818617587
95 nand2_1_Y_009:95 0.818617587
96 nand2_1_Y_009:96 0.818617587
97 nand2_1_Y_009:97 0.818617587
98 nand2_1_Y_009:98 0.818617587
99 nand2_1_Y_009:99 0.818617587
100 nand2_1_Y_009:100 0.818617587
101 nand2_1_Y_009:101 1.15970825
102 nand2_1_Y_009:102 0.750399455
103 nand2_1_Y_009:103 0.750399455
104 nand2_1_Y_009:104 0.750399455
105 nand2_1_Y_009:105 0.750399455
106 nand2_1_Y_009:106 0.750399455
107 nand2_1_Y_009:107 0.375199728
108 nand2_1_Y_009:108 0.750399455
109 nand2_1_Y_009:109 0.750399455
110 nand2_1_Y_009:110 0.750399455
111 nand2_1_Y_009:111 0.750399455
112 nand2_1_Y_009:112 0.750399455
113 nand2_1_Y_009:113 0.375199728
114 nand2_1_Y_009:114 0.818617587
115 nand2_1_Y_009:115 0.818617587
116 nand2_1_Y_009:116 0.818617587
117 nand2_1_Y_009:117 0.818617587
118 nand2_1_Y_009:118 0.818617587
119 nand2_1_Y_009:119 0.818617587
120 nand2_1_Y_009:120 0.818617587
121 nand2_1_Y_009:121 0.818617587
122 nand2_1_Y_009:122 0.818617587
123 nand2_1_Y_009:123 0.818617587
124 nand2_1_Y_009:124 1.15970825
125 nand2_1_Y_009:125 0.750399455
126 nand2_1_Y_009:126 0.750399455
127 nand2_1_Y_009:127 0.750399455
128 nand2_1_Y_009:128 0.750399455
129 nand2_1_Y_009:129 0.750399455
130 nand2_1_Y_009:130 0.375199728
131 nand2_1_Y_009:131 0.750399455
132 nand2_1_Y_009:132 0.750399455
133 nand2_1_Y_009:133 0.750399455
134 nand2_1_Y_009:134 0.750399455
135 nand2_1_Y_009:135 0.750399455
136 nand2_1_Y_009:136 0.375199728
*RES
1 u0:Y nand2_1_Y_009:1 0
2 nand2_1_Y_009:1 nand2_1_Y_009:2 736.438415
3 nand2_1_Y_009:2 nand2_1_Y_009:3 736.438415
4 nand2_1_Y_009:3 nand2_1_Y_009:4 736.438415
5 nand2_1_Y_009:4 nand2_1_Y_009:5 736.438415
6 nand2_1_Y_009:5 nand2_1_Y_009:6 736.438415
7 nand2_1_Y_009:6 nand2_1_Y_009:7 736.438415
8 nand2_1_Y_009:7 nand2_1_Y_009:8 736.438415
9 nand2_1_Y_009:8 nand2_1_Y_009:9 736.438415
10 nand2_1_Y_009:9 nand2_1_Y_009:10 736.438415
11 nand2_1_Y_009:10 nand2_1_Y_009:11 736.438415
12 nand2_1_Y_009:11 nand2_1_Y_009:12 736.438415
13 nand2_1_Y_009:12 nand2_1_Y_009:13 736.438415
14 nand2_1_Y_009:13 nand2_1_Y_009:14 736.438415
15 nand2_1_Y_009:14 nand2_1_Y_009:15 736.438415
16 nand2_1_Y_009:15 nand2_1_Y_009:16 736.438415
17 nand2_1_Y_009:16 nand2_1_Y_009:17 736.438415
18 nand2_1_Y_009:17 nand2_1_Y_009:18 736.438415
19 nand2_1_Y_009:18 nand2_1_Y_009:19 736.438415
20 nand2_1_Y_009:19 nand2_1_Y_009:20 736.438415
21 nand2_1_Y_009:20 nand2_1_Y_009:21 736.438415
22 nand2_1_Y_009:21 nand2_1_Y_009:22 736.438415
23 nand2_1_Y_009:22 nand2_1_Y_009:23 702.963942
24 nand2_1_Y_009:23 nand2_1_Y_009:24 702.963942
25 nand2_1_Y_009:24 nand2_1_Y_009:25 702.963942
26 nand2_1_Y_009:25 nand2_1_Y_009:26 702.963942
27 nand2_1_Y_009:26 nand2_1_Y_009:27 702.963942
28 nand2_1_Y_009:27 nand2_1_Y_009:28 702.963942
29 nand2_1_Y_009:28 nand2_1_Y_009:29 702.963942
30 nand2_1_Y_009:29 nand2_1_Y_009:30 702.963942
31 nand2_1_Y_009:30 nand2_1_Y_009:31 702.963942
32 nand2_1_Y_009:31 nand2_1_Y_009:32 702.963942
33 nand2_1_Y_009:32 nand2_1_Y_009:33 702.963942
34 nand2_1_Y_009:33 nand2_1_Y_009:34 702.963942
35 nand2_1_Y_009:34 nand2_1_Y_009:35 702.963942
36 nand2_1_Y_009:35 nand2_1_Y_009:36 702.963942
37 nand2_1_Y_009:36 nand2_1_Y_009:37 702.963942
38 nand2_1_Y_009:37 nand2_1_Y_009:38 702.963942
39 nand2_1_Y_009:38 nand2_1_Y_009:39 702.963942
40 nand2_1_Y_009:39 nand2_1_Y_009:40 702.963942
41 nand2_1_Y_009:40 nand2_1_Y_009:41 702.963942
42 nand2_1_Y_009:41 nand2_1_Y_009:42 702.963942
43 nand2_1_Y_009:42 nand2_1_Y_009:43 702.963942
44 nand2_1_Y_009:43 nand2_1_Y_009:44 702.963942
45 nand2_1_Y_009:44 nand2_1_Y_009:45 644.383613
46 nand2_1_Y_009:45 nand2_1_Y_009:46 644.383613
47 nand2_1_Y_009:46 nand2_1_Y_009:47 644.383613
48 nand2_1_Y_009:47 nand2_1_Y_009:48 644.383613
49 nand2_1_Y_009:48 nand2_1_Y_009:49 644.383613
50 nand2_1_Y_009:49 nand2_1_Y_009:50 644.383613
51 nand2_1_Y_009:50 u1:A 0
52 nand2_1_Y_009:44 nand2_1_Y_009:51 644.383613
53 nand2_1_Y_009:51 nand2_1_Y_009:52 644.383613
54 nand2_1_Y_009:52 nand2_1_Y_009:53 644.383613
55 nand2_1_Y_009:53 nand2_1_Y_009:54 644.383613
56 nand2_1_Y_009:54 nand2_1_Y_009:55 644.383613
57 nand2_1_Y_009:55 nand2_1_Y_009:56 644.383613
58 nand2_1_Y_009:56 u2:B 0
59 nand2_1_Y_009:33 nand2_1_Y_009:57 702.963942
60 nand2_1_Y_009:57 nand2_1_Y_009:58 702.963942
61 nand2_1_Y_009:58 nand2_1_Y_009:59 702.963942
62 nand2_1_Y_009:59 nand2_1_Y_009:60 702.963942
63 nand2_1_Y_009:60 nand2_1_Y_009:61 702.963942
64 nand2_1_Y_009:61 nand2_1_Y_009:62 702.963942
65 nand2_1_Y_009:62 nand2_1_Y_009:63 702.963942
66 nand2_1_Y_009:63 nand2_1_Y_009:64 702.963942
67 nand2_1_Y_009:64 nand2_1_Y_009:65 702.963942
68 nand2_1_Y_009:65 nand2_1_Y_009:66 702.963942
69 nand2_1_Y_009:66 nand2_1_Y_009:67 702.963942
70 nand2_1_Y_009:67 nand2_1_Y_009:68 644.383613
71 nand2_1_Y_009:68 nand2_1_Y_009:69 644.383613
72 nand2_1_Y_009:69 nand2_1_Y_009:70 644.383613
73 nand2_1_Y_009:70 nand2_1_Y_009:71 644.383613
74 nand2_1_Y_009:71 nand2_1_Y_009:72 644.383613
75 nand2_1_Y_009:72 nand2_1_Y_009:73 644.383613
76 nand2_1_Y_009:73 u3:A 0
77 nand2_1_Y_009:67 nand2_1_Y_009:74 644.383613
78 nand2_1_Y_009:74 nand2_1_Y_009:75 644.383613
79 nand2_1_Y_009:75 nand2_1_Y_009:76 644.383613
80 nand2_1_Y_009:76 nand2_1_Y_009:77 644.383613
81 nand2_1_Y_009:77 nand2_1_Y_009:78 644.383613
82 nand2_1_Y_009:78 nand2_1_Y_009:79 644.383613
83 nand2_1_Y_009:79 u4:B 0
84 nand2_1_Y_009:22 nand2_1_Y_009:80 702.963942
85 nand2_1_Y_009:80 nand2_1_Y_009:81 702.963942
86 nand2_1_Y_009:81 nand2_1_Y_009:82 702.963942
87 nand2_1_Y_009:82 nand2_1_Y_009:83 702.963942
88 nand2_1_Y_009:83 nand2_1_Y_009:84 702.963942
89 nand2_1_Y_009:84 nand2_1_Y_009:85 702.963942
90 nand2_1_Y_009:85 nand2_1_Y_009:86 702.963942
91 nand2_1_Y_009:86 nand2_1_Y_009:87 702.963942
92 nand2_1_Y_009:87 nand2_1_Y_009:88 702.963942
93 nand2_1_Y_009:88 nand2_1_Y_009:89 702.963942
94 nand2_1_Y_009:89 nand2_1_Y_009:90 702.963942
95 nand2_1_Y_009:90 nand2_1_Y_009:91 702.963942
96 nand2_1_Y_009:91 nand2_1_Y_009:92 702.963942
97 nand2_1_Y_009:92 nand2_1_Y_009:93 702.963942
98 nand2_1_Y_009:93 nand2_1_Y_009:94 702.963942
99 nand2_1_Y_009:94 nand2_1_Y_009:95 702.963942
100 nand2_1_Y_009:95 nand2_1_Y_009:96 702.963942
101 nand2_1_Y_009:96 nand2_1_Y_009:97 702.963942
102 nand2_1_Y_009:97 nand2_1_Y_009:98 702.963942
103 nand2_1_Y_009:98 nand2_1_Y_009:99 702.963942
104 nand2_1_Y_009:99 nand2_1_Y_009:100 702.963942
105 nand2_1_Y_009:100 nand2_1_Y_009:101 702.963942
106 nand2_1_Y_009:101 nand2_1_Y_009:102 644.383613
107 nand2_1_Y_009:102 nand2_1_Y_009:103 644.383613
108 nand2_1_Y_009:103 nand2_1_Y_009:104 644.383613
109 nand2_1_Y_009:104 nand2_1_Y_009:105 644.383613
110 nand2_1_Y_009:105 nand2_1_Y_009:106 644.383613
111 nand2_1_Y_009:106 nand2_1_Y_009:107 644.383613
112 nand2_1_Y_009:107 u5:A 0
113 nand2_1_Y_009:101 nand2_1_Y_009:108 644.383613
114 nand2_1_Y_009:108 nand2_1_Y_009:109 644.383613
115 nand2_1_Y_009:109 nand2_1_Y_009:110 644.383613
116 nand2_1_Y_009:110 nand2_1_Y_009:111 644.383613
117 nand2_1_Y_009:111 nand2_1_Y_009:112 644.383613
118 nand2_1_Y_009:112 nand2_1_Y_009:113 644.383613
119 nand2_1_Y_009:113 u6:A 0
120 nand2_1_Y_009:90 nand2_1_Y_009:114 702.963942
121 nand2_1_Y_009:114 nand2_1_Y_009:115 702.963942
122 nand2_1_Y_009:115 nand2_1_Y_009:116 702.963942
123 nand2_1_Y_009:116 nand2_1_Y_009:117 702.963942
124 nand2_1_Y_009:117 nand2_1_Y_009:118 702.963942
125 nand2_1_Y_009:118 nand2_1_Y_009:119 702.963942
126 nand2_1_Y_009:119 nand2_1_Y_009:120 702.963942
127 nand2_1_Y_009:120 nand2_1_Y_009:121 702.963942
128 nand2_1_Y_009:121 nand2_1_Y_009:122 702.963942
129 nand2_1_Y_009:122 nand2_1_Y_009:123 702.963942
130 nand2_1_Y_009:123 nand2_1_Y_009:124 702.963942
131 nand2_1_Y_009:124 nand2_1_Y_009:125 644.383613
132 nand2_1_Y_009:125 nand2_1_Y_009:126 644.383613
133 nand2_1_Y_009:126 nand2_1_Y_009:127 644.383613
134 nand2_1_Y_009:127 nand2_1_Y_009:128 644.383613
135 nand2_1_Y_009:128 nand2_1_Y_009:129 644.383613
136 nand2_1_Y_009:129 nand2_1_Y_009:130 644.383613
137 nand2_1_Y_009:130 u7:A 0
138 nand2_1_Y_009:124 nand2_1_Y_009:131 644.383613
139 nand2_1_Y_009:131 nand2_1_Y_009:132 644.383613
140 nand2_1_Y_009:132 nand2_1_Y_009:133 644.383613
141 nand2_1_Y_009:133 nand2_1_Y_009:134 644.383613
142 nand2_1_Y_009:134 nand2_1_Y_009:135 644.383613
143 nand2_1_Y_009:135 nand2_1_Y_009:136 644.383613
144 nand2_1_Y_009:136 u8:B 0
*END
