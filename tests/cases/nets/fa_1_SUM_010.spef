// Written by abceff nets -seed 1
// Case net fa_1_SUM_010: fa_1 SUM driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_010"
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

*D_NET fa_1_SUM_010 79.827928
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__nand3_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:C I *D sky130_fd_sc_hd__nand3_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_010:1 0.39913964
2 fa_1_SUM_010:2 0.79827928
3 fa_1_SUM_010:3 0.79827928
4 fa_1_SUM_010:4 0.79827928
5 fa_1_SUM_010:5 0.79827928
6 fa_1_SUM_010:6 0.79827928
7 fa_1_SUM_010:7 0.79827928
8 fa_1_SUM_010:8 0.79827928
9 fa_1_SUM_010:9 0.79827928
10 fa_1_SUM_010:10 0.79827928
11 fa_1_SUM_010:11 1.19741892
12 fa_1_SUM_010:12 0.79827928
13 fa_1_SUM_010:13 0.79827928
14 fa_1_SUM_010:14 0.79827928
15 fa_1_SUM_010:15 0.79827928
16 fa_1_SUM_010:16 1.19741892
17 fa_1_SUM_010:17 0.79827928
18 fa_1_SUM_010:18 0.79827928
19 fa_1_SUM_010:19 0.79827928
20 fa_1_SUM_010:20 0.79827928
21 fa_1_SUM_010:21 1.06437237
22 fa_1_SUM_010:22 0.665232734
23 fa_1_SUM_010:23 0.665232734
24 fa_1_SUM_010:24 0.997849101
25 fa_1_SUM_010:25 0.665232734
26 fa_1_SUM_010:26 0.665232734
27 fa_1_SUM_010:27 0.332616367
28 fa_1_SUM_010:28 0.665232734
29 fa_1_SUM_010:29 0.665232734
30 fa_1_SUM_010:30 0.332616367
31 fa_1_SUM_010:31 0.665232734
32 fa_1_SUM_010:32 0.665232734
33 fa_1_SUM_010:33 0.997849101
34 fa_1_SUM_010:34 0.665232734
35 fa_1_SUM_010:35 0.665232734
36 fa_1_SUM_010:36 0.332616367
37 fa_1_SUM_010:37 0.665232734
38 fa_1_SUM_010:38 0.665232734
39 fa_1_SUM_010:39 0.332616367
40 fa_1_SUM_010:40 0.79827928
41 fa_1_SUM_010:41 0.79827928
42 fa_1_SUM_010:42 0.79827928
43 fa_1_SUM_010:43 0.79827928
44 fa_1_SUM_010:44 1.06437237
45 fa_1_SUM_010:45 0.665232734
46 fa_1_SUM_010:46 0.665232734
47 fa_1_SUM_010:47 0.997849101
48 fa_1_SUM_010:48 0.665232734
49 fa_1_SUM_010:49 0.665232734
50 fa_1_SUM_010:50 0.332616367
51 fa_1_SUM_010:51 0.665232734
52 fa_1_SUM_010:52 0.665232734
53 fa_1_SUM_010:53 0.332616367
54 fa_1_SUM_010:54 0.665232734
55 fa_1_SUM_010:55 0.665232734
56 fa_1_SUM_010:56 0.997849101
57 fa_1_SUM_010:57 0.665232734
58 fa_1_SUM_010:58 0.665232734
59 fa_1_SUM_010:59 0.332616367
60 fa_1_SUM_010:60 0.665232734
61 fa_1_SUM_010:61 0.665232734
62 fa_1_SUM_010:62 0.332616367
63 fa_1_SUM_010:63 0.79827928
64 fa_1_SUM_010:64 0.79827928
65 fa_1_SUM_010:65 0.79827928
66 fa_1_SUM_010:66 0.79827928
67 fa_1_SUM_010:67 1.19741892
68 fa_1_SUM_010:68 0.79827928
69 fa_1_SUM_010:69 0.79827928
70 fa_1_SUM_010:70 0.79827928
71 fa_1_SUM_010:71 0.79827928
72 fa_1_SUM_010:72 1.06437237
73 fa_1_SUM_010:73 0.665232734
74 fa_1_SUM_010:74 0.665232734
75 fa_1_SUM_010:75 0.997849101
76 fa_1_SUM_010:76 0.665232734
77 fa_1_SUM_010:77 0.665232734
78 fa_1_SUM_010:78 0.332616367
79 fa_1_SUM_010:79 0.665232734
80 fa_1_SUM_010:80 0.665232734
81 fa_1_SUM_010:81 0.332616367
82 fa_1_SUM_010:82 0.665232734
83 fa_1_SUM_010:83 0.665232734
84 fa_1_SUM_010:84 0.997849101
85 fa_1_SUM_010:85 0.665232734
86 fa_1_SUM_010:86 0.665232734
87 fa_1_SUM_010:87 0.332616367
88 fa_1_SUM_010:88 0.665232734
89 fa_1_SUM_010:89 0.665232734
90 fa_1_SUM_010:90 0.332616367
91 fa_1_SUM_010:91 0.79827928
92 fa_1_SUM_010:92 0.79827928
93 fa_1_SUM_010:93 0.79827928
94 fa_1_SUM_010:94 0.79827928
95 fa_1_SUM_010:95 1.06437237
96 fa_1_SUM_010:96 0.665232734
97 fa_1_SUM_010:97 0.665232734
98 fa_1_SUM_010:98 0.997849101
99 fa_1_SUM_010:99 0.665232734
100 fa_1_SUM_010:100 0.665232734
101 fa_1_SUM_010:101 0.332616367
102 fa_1_SUM_010:102 0.665232734
103 fa_1_SUM_010:103 0.665232734
104 fa_1_SUM_010:104 0.332616367
105 fa_1_SUM_010:105 0.665232734
106 fa_1_SUM_010:106 0.665232734
107 fa_1_SUM_010:107 0.997849101
108 fa_1_SUM_010:108 0.665232734
109 fa_1_SUM_010:109 0.665232734
110 fa_1_SUM_010:110 0.332616367
111 fa_1_SUM_010:111 0.665232734
112 fa_1_SUM_010:112 0.665232734
113 fa_1_SUM_010:113 0.332616367
*RES
1 u0:SUM fa_1_SUM_010:1 0
2 fa_1_SUM_010:1 fa_1_SUM_010:2 685.499015
3 fa_1_SUM_010:2 fa_1_SUM_010:3 685.499015
4 fa_1_SUM_010:3 fa_1_SUM_010:4 685.499015
5 fa_1_SUM_010:4 fa_1_SUM_010:5 685.499015
6 fa_1_SUM_010:5 fa_1_SUM_010:6 685.499015
7 fa_1_SUM_010:6 fa_1_SUM_010:7 685.499015
8 fa_1_SUM_010:7 fa_1_SUM_010:8 685.499015
9 fa_1_SUM_010:8 fa_1_SUM_010:9 685.499015
10 fa_1_SUM_010:9 fa_1_SUM_010:10 685.499015
11 fa_1_SUM_010:10 fa_1_SUM_010:11 685.499015
12 fa_1_SUM_010:11 fa_1_SUM_010:12 685.499015
13 fa_1_SUM_010:12 fa_1_SUM_010:13 685.499015
14 fa_1_SUM_010:13 fa_1_SUM_010:14 685.499015
15 fa_1_SUM_010:14 fa_1_SUM_010:15 685.499015
16 fa_1_SUM_010:15 fa_1_SUM_010:16 685.499015
17 fa_1_SUM_010:16 fa_1_SUM_010:17 685.499015
18 fa_1_SUM_010:17 fa_1_SUM_010:18 685.499015
19 fa_1_SUM_010:18 fa_1_SUM_010:19 685.499015
20 fa_1_SUM_010:19 fa_1_SUM_010:20 685.499015
21 fa_1_SUM_010:20 fa_1_SUM_010:21 685.499015
22 fa_1_SUM_010:21 fa_1_SUM_010:22 571.249179
23 fa_1_SUM_010:22 fa_1_SUM_010:23 571.249179
24 fa_1_SUM_010:23 fa_1_SUM_010:24 571.249179
25 fa_1_SUM_010:24 fa_1_SUM_010:25 571.249179
26 fa_1_SUM_010:25 fa_1_SUM_010:26 571.249179
27 fa_1_SUM_010:26 fa_1_SUM_010:27 571.249179
28 fa_1_SUM_010:27 u1:B 0
29 fa_1_SUM_010:24 fa_1_SUM_010:28 571.249179
30 fa_1_SUM_010:28 fa_1_SUM_010:29 571.249179
31 fa_1_SUM_010:29 fa_1_SUM_010:30 571.249179
32 fa_1_SUM_010:30 u2:B 0
33 fa_1_SUM_010:21 fa_1_SUM_010:31 571.249179
34 fa_1_SUM_010:31 fa_1_SUM_010:32 571.249179
35 fa_1_SUM_010:32 fa_1_SUM_010:33 571.249179
36 fa_1_SUM_010:33 fa_1_SUM_010:34 571.249179
37 fa_1_SUM_010:34 fa_1_SUM_010:35 571.249179
38 fa_1_SUM_010:35 fa_1_SUM_010:36 571.249179
39 fa_1_SUM_010:36 u3:A 0
40 fa_1_SUM_010:33 fa_1_SUM_010:37 571.249179
41 fa_1_SUM_010:37 fa_1_SUM_010:38 571.249179
42 fa_1_SUM_010:38 fa_1_SUM_010:39 571.249179
43 fa_1_SUM_010:39 u4:A 0
44 fa_1_SUM_010:16 fa_1_SUM_010:40 685.499015
45 fa_1_SUM_010:40 fa_1_SUM_010:41 685.499015
46 fa_1_SUM_010:41 fa_1_SUM_010:42 685.499015
47 fa_1_SUM_010:42 fa_1_SUM_010:43 685.499015
48 fa_1_SUM_010:43 fa_1_SUM_010:44 685.499015
49 fa_1_SUM_010:44 fa_1_SUM_010:45 571.249179
50 fa_1_SUM_010:45 fa_1_SUM_010:46 571.249179
51 fa_1_SUM_010:46 fa_1_SUM_010:47 571.249179
52 fa_1_SUM_010:47 fa_1_SUM_010:48 571.249179
53 fa_1_SUM_010:48 fa_1_SUM_010:49 571.249179
54 fa_1_SUM_010:49 fa_1_SUM_010:50 571.249179
55 fa_1_SUM_010:50 u5:A 0
56 fa_1_SUM_010:47 fa_1_SUM_010:51 571.249179
57 fa_1_SUM_010:51 fa_1_SUM_010:52 571.249179
58 fa_1_SUM_010:52 fa_1_SUM_010:53 571.249179
59 fa_1_SUM_010:53 u6:A 0
60 fa_1_SUM_010:44 fa_1_SUM_010:54 571.249179
61 fa_1_SUM_010:54 fa_1_SUM_010:55 571.249179
62 fa_1_SUM_010:55 fa_1_SUM_010:56 571.249179
63 fa_1_SUM_010:56 fa_1_SUM_010:57 571.249179
64 fa_1_SUM_010:57 fa_1_SUM_010:58 571.249179
65 fa_1_SUM_010:58 fa_1_SUM_010:59 571.249179
66 fa_1_SUM_010:59 u7:A 0
67 fa_1_SUM_010:56 fa_1_SUM_010:60 571.249179
68 fa_1_SUM_010:60 fa_1_SUM_010:61 571.249179
69 fa_1_SUM_010:61 fa_1_SUM_010:62 571.249179
70 fa_1_SUM_010:62 u8:A 0
71 fa_1_SUM_010:11 fa_1_SUM_010:63 685.499015
72 fa_1_SUM_010:63 fa_1_SUM_010:64 685.499015
73 fa_1_SUM_010:64 fa_1_SUM_010:65 685.499015
74 fa_1_SUM_010:65 fa_1_SUM_010:66 685.499015
75 fa_1_SUM_010:66 fa_1_SUM_010:67 685.499015
76 fa_1_SUM_010:67 fa_1_SUM_010:68 685.499015
77 fa_1_SUM_010:68 fa_1_SUM_010:69 685.499015
78 fa_1_SUM_010:69 fa_1_SUM_010:70 685.499015
79 fa_1_SUM_010:70 fa_1_SUM_010:71 685.499015
80 fa_1_SUM_010:71 fa_1_SUM_010:72 685.499015
81 fa_1_SUM_010:72 fa_1_SUM_010:73 571.249179
82 fa_1_SUM_010:73 fa_1_SUM_010:74 571.249179
83 fa_1_SUM_010:74 fa_1_SUM_010:75 571.249179
84 fa_1_SUM_010:75 fa_1_SUM_010:76 571.249179
85 fa_1_SUM_010:76 fa_1_SUM_010:77 571.249179
86 fa_1_SUM_010:77 fa_1_SUM_010:78 571.249179
87 fa_1_SUM_010:78 u9:A 0
88 fa_1_SUM_010:75 fa_1_SUM_010:79 571.249179
89 fa_1_SUM_010:79 fa_1_SUM_010:80 571.249179
90 fa_1_SUM_010:80 fa_1_SUM_010:81 571.249179
91 fa_1_SUM_010:81 u10:B 0
92 fa_1_SUM_010:72 fa_1_SUM_010:82 571.249179
93 fa_1_SUM_010:82 fa_1_SUM_010:83 571.249179
94 fa_1_SUM_010:83 fa_1_SUM_010:84 571.249179
95 fa_1_SUM_010:84 fa_1_SUM_010:85 571.249179
96 fa_1_SUM_010:85 fa_1_SUM_010:86 571.249179
97 fa_1_SUM_010:86 fa_1_SUM_010:87 571.249179
98 fa_1_SUM_010:87 u11:A 0
99 fa_1_SUM_010:84 fa_1_SUM_010:88 571.249179
100 fa_1_SUM_010:88 fa_1_SUM_010:89 571.249179
101 fa_1_SUM_010:89 fa_1_SUM_010:90 571.249179
102 fa_1_SUM_010:90 u12:B 0
103 fa_1_SUM_010:67 fa_1_SUM_010:91 685.499015
104 fa_1_SUM_010:91 fa_1_SUM_010:92 685.499015
105 fa_1_SUM_010:92 fa_1_SUM_010:93 685.499015
106 fa_1_SUM_010:93 fa_1_SUM_010:94 685.499015
107 fa_1_SUM_010:94 fa_1_SUM_010:95 685.499015
108 fa_1_SUM_010:95 fa_1_SUM_010:96 571.249179
109 fa_1_SUM_010:96 fa_1_SUM_010:97 571.249179
110 fa_1_SUM_010:97 fa_1_SUM_010:98 571.249179
111 fa_1_SUM_010:98 fa_1_SUM_010:99 571.249179
112 fa_1_SUM_010:99 fa_1_SUM_010:100 571.249179
113 fa_1_SUM_010:100 fa_1_SUM_010:101 571.249179
114 fa_1_SUM_010:101 u13:B 0
115 fa_1_SUM_010:98 fa_1_SUM_010:102 571.249179
116 fa_1_SUM_010:102 fa_1_SUM_010:103 571.249179
117 fa_1_SUM_010:103 fa_1_SUM_010:104 571.249179
118 fa_1_SUM_010:104 u14:C 0
119 fa_1_SUM_010:95 fa_1_SUM_010:105 571.249179
120 fa_1_SUM_010:105 fa_1_SUM_010:106 571.249179
121 fa_1_SUM_010:106 fa_1_SUM_010:107 571.249179
122 fa_1_SUM_010:107 fa_1_SUM_010:108 571.249179
123 fa_1_SUM_010:108 fa_1_SUM_010:109 571.249179
124 fa_1_SUM_010:109 fa_1_SUM_010:110 571.249179
125 fa_1_SUM_010:110 u15:A 0
126 fa_1_SUM_010:107 fa_1_SUM_010:111 571.249179
127 fa_1_SUM_010:111 fa_1_SUM_010:112 571.249179
128 fa_1_SUM_010:112 fa_1_SUM_010:113 571.249179
129 fa_1_SUM_010:113 u16:A 0
*END
