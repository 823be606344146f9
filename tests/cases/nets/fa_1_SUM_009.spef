// Written by abceff nets -seed 1
// Case net fa_1_SUM_009: fa_1 SUM driving a comb of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_009"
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

*D_NET fa_1_SUM_009 98.337788
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand3_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_009:1 0.409740783
2 fa_1_SUM_009:2 0.819481566
3 fa_1_SUM_009:3 0.819481566
4 fa_1_SUM_009:4 0.819481566
5 fa_1_SUM_009:5 0.819481566
6 fa_1_SUM_009:6 1.22922235
7 fa_1_SUM_009:7 0.819481566
8 fa_1_SUM_009:8 0.819481566
9 fa_1_SUM_009:9 0.819481566
10 fa_1_SUM_009:10 0.819481566
11 fa_1_SUM_009:11 0.819481566
12 fa_1_SUM_009:12 0.819481566
13 fa_1_SUM_009:13 0.819481566
14 fa_1_SUM_009:14 0.819481566
15 fa_1_SUM_009:15 0.819481566
16 fa_1_SUM_009:16 0.409740783
17 fa_1_SUM_009:17 0.819481566
18 fa_1_SUM_009:18 0.819481566
19 fa_1_SUM_009:19 0.819481566
20 fa_1_SUM_009:20 0.819481566
21 fa_1_SUM_009:21 1.22922235
22 fa_1_SUM_009:22 0.819481566
23 fa_1_SUM_009:23 0.819481566
24 fa_1_SUM_009:24 0.819481566
25 fa_1_SUM_009:25 0.819481566
26 fa_1_SUM_009:26 0.819481566
27 fa_1_SUM_009:27 0.819481566
28 fa_1_SUM_009:28 0.819481566
29 fa_1_SUM_009:29 0.819481566
30 fa_1_SUM_009:30 0.819481566
31 fa_1_SUM_009:31 0.409740783
32 fa_1_SUM_009:32 0.819481566
33 fa_1_SUM_009:33 0.819481566
34 fa_1_SUM_009:34 0.819481566
35 fa_1_SUM_009:35 0.819481566
36 fa_1_SUM_009:36 1.22922235
37 fa_1_SUM_009:37 0.819481566
38 fa_1_SUM_009:38 0.819481566
39 fa_1_SUM_009:39 0.819481566
40 fa_1_SUM_009:40 0.819481566
41 fa_1_SUM_009:41 0.819481566
42 fa_1_SUM_009:42 0.819481566
43 fa_1_SUM_009:43 0.819481566
44 fa_1_SUM_009:44 0.819481566
45 fa_1_SUM_009:45 0.819481566
46 fa_1_SUM_009:46 0.409740783
47 fa_1_SUM_009:47 0.819481566
48 fa_1_SUM_009:48 0.819481566
49 fa_1_SUM_009:49 0.819481566
50 fa_1_SUM_009:50 0.819481566
51 fa_1_SUM_009:51 1.22922235
52 fa_1_SUM_009:52 0.819481566
53 fa_1_SUM_009:53 0.819481566
54 fa_1_SUM_009:54 0.819481566
55 fa_1_SUM_009:55 0.819481566
56 fa_1_SUM_009:56 0.819481566
57 fa_1_SUM_009:57 0.819481566
58 fa_1_SUM_009:58 0.819481566
59 fa_1_SUM_009:59 0.819481566
60 fa_1_SUM_009:60 0.819481566
61 fa_1_SUM_009:61 0.409740783
62 fa_1_SUM_009:62 0.819481566
63 fa_1_SUM_009:63 0.819481566
64 fa_1_SUM_009:64 0.819481566
65 fa_1_SUM_009:65 0.819481566
66 fa_1_SUM_009:66 1.22922235
67 fa_1_SUM_009:67 0.819481566
68 fa_1_SUM_009:68 0.819481566
69 fa_1_SUM_009:69 0.819481566
70 fa_1_SUM_009:70 0.819481566
71 fa_1_SUM_009:71 0.819481566
72 fa_1_SUM_009:72 0.819481566
73 fa_1_SUM_009:73 0.819481566
74 fa_1_SUM_009:74 0.819481566
75 fa_1_SUM_009:75 0.819481566
76 fa_1_SUM_009:76 0.409740783
77 fa_1_SUM_009:77 0.819481566
78 fa_1_SUM_009:78 0.819481566
79 fa_1_SUM_009:79 0.819481566
80 fa_1_SUM_009:80 0.819481566
81 fa_1_SUM_009:81 1.22922235
82 fa_1_SUM_009:82 0.819481566
83 fa_1_SUM_009:83 0.819481566
84 fa_1_SUM_009:84 0.819481566
85 fa_1_SUM_009:85 0.819481566
86 fa_1_SUM_009:86 0.819481566
87 fa_1_SUM_009:87 0.819481566
88 fa_1_SUM_009:88 0.819481566
89 fa_1_SUM_009:89 0.819481566
90 fa_1_SUM_009:90 0.819481566
91 fa_1_SUM_009:91 0.409740783
92 fa_1_SUM_009:92 0.819481566
93 fa_1_SUM_009:93 0.819481566
94 fa_1_SUM_009:94 0.819481566
95 fa_1_SUM_009:95 0.819481566
96 fa_1_SUM_009:96 1.22922235
97 fa_1_SUM_009:97 0.819481566
98 fa_1_SUM_009:98 0.819481566
99 fa_1_SUM_009:99 0.819481566
100 fa_1_SUM_009:100 0.819481566
101 fa_1_SUM_009:101 0.819481566
102 fa_1_SUM_009:102 0.819481566
103 fa_1_SUM_009:103 0.819481566
104 fa_1_SUM_009:104 0.819481566
105 fa_1_SUM_009:105 0.819481566
106 fa_1_SUM_009:106 0.409740783
107 fa_1_SUM_009:107 0.819481566
108 fa_1_SUM_009:108 0.819481566
109 fa_1_SUM_009:109 0.819481566
110 fa_1_SUM_009:110 0.819481566
111 fa_1_SUM_009:111 0.819481566
112 fa_1_SUM_009:112 0.819481566
113 fa_1_SUM_009:113 0.819481566
114 fa_1_SUM_009:114 0.819481566
115 fa_1_SUM_009:115 0.819481566
116 fa_1_SUM_009:116 0.819481566
117 fa_1_SUM_009:117 0.819481566
118 fa_1_SUM_009:118 0.819481566
119 fa_1_SUM_009:119 0.819481566
120 fa_1_SUM_009:120 0.819481566
121 fa_1_SUM_009:121 0.409740783
*RES
1 u0:SUM fa_1_SUM_009:1 0
2 fa_1_SUM_009:1 fa_1_SUM_009:2 703.705859
3 fa_1_SUM_009:2 fa_1_SUM_009:3 703.705859
4 fa_1_SUM_009:3 fa_1_SUM_009:4 703.705859
5 fa_1_SUM_009:4 fa_1_SUM_009:5 703.705859
6 fa_1_SUM_009:5 fa_1_SUM_009:6 703.705859
7 fa_1_SUM_009:6 fa_1_SUM_009:7 703.705859
8 fa_1_SUM_009:7 fa_1_SUM_009:8 703.705859
9 fa_1_SUM_009:8 fa_1_SUM_009:9 703.705859
10 fa_1_SUM_009:9 fa_1_SUM_009:10 703.705859
11 fa_1_SUM_009:10 fa_1_SUM_009:11 703.705859
12 fa_1_SUM_009:11 fa_1_SUM_009:12 703.705859
13 fa_1_SUM_009:12 fa_1_SUM_009:13 703.705859
14 fa_1_SUM_009:13 fa_1_SUM_009:14 703.705859
15 fa_1_SUM_009:14 fa_1_SUM_009:15 703.705859
16 fa_1_SUM_009:15 fa_1_SUM_009:16 703.705859
17 fa_1_SUM_009:16 u1:B 0
18 fa_1_SUM_009:6 fa_1_SUM_009:17 703.705859
19 fa_1_SUM_009:17 fa_1_SUM_009:18 703.705859
20 fa_1_SUM_009:18 fa_1_SUM_009:19 703.705859
21 fa_1_SUM_009:19 fa_1_SUM_009:20 703.705859
22 fa_1_SUM_009:20 fa_1_SUM_009:21 703.705859
23 fa_1_SUM_009:21 fa_1_SUM_009:22 703.705859
24 fa_1_SUM_009:22 fa_1_SUM_009:23 703.705859
25 fa_1_SUM_009:23 fa_1_SUM_009:24 703.705859
26 fa_1_SUM_009:24 fa_1_SUM_009:25 703.705859
27 fa_1_SUM_009:25 fa_1_SUM_009:26 703.705859
28 fa_1_SUM_009:26 fa_1_SUM_009:27 703.705859
29 fa_1_SUM_009:27 fa_1_SUM_009:28 703.705859
30 fa_1_SUM_009:28 fa_1_SUM_009:29 703.705859
31 fa_1_SUM_009:29 fa_1_SUM_009:30 703.705859
32 fa_1_SUM_009:30 fa_1_SUM_009:31 703.705859
33 fa_1_SUM_009:31 u2:A 0
34 fa_1_SUM_009:21 fa_1_SUM_009:32 703.705859
35 fa_1_SUM_009:32 fa_1_SUM_009:33 703.705859
36 fa_1_SUM_009:33 fa_1_SUM_009:34 703.705859
37 fa_1_SUM_009:34 fa_1_SUM_009:35 703.705859
38 fa_1_SUM_009:35 fa_1_SUM_009:36 703.705859
39 fa_1_SUM_009:36 fa_1_SUM_009:37 703.705859
40 fa_1_SUM_009:37 fa_1_SUM_009:38 703.705859
41 fa_1_SUM_009:38 fa_1_SUM_009:39 703.705859
42 fa_1_SUM_009:39 fa_1_SUM_009:40 703.705859
43 fa_1_SUM_009:40 fa_1_SUM_009:41 703.705859
44 fa_1_SUM_009:41 fa_1_SUM_009:42 703.705859
45 fa_1_SUM_009:42 fa_1_SUM_009:43 703.705859
46 fa_1_SUM_009:43 fa_1_SUM_009:44 703.705859
47 fa_1_SUM_009:44 fa_1_SUM_009:45 703.705859
48 fa_1_SUM_009:45 fa_1_SUM_009:46 703.705859
49 fa_1_SUM_009:46 u3:B 0
50 fa_1_SUM_009:36 fa_1_SUM_009:47 703.705859
51 fa_1_SUM_009:47 fa_1_SUM_009:48 703.705859
52 fa_1_SUM_009:48 fa_1_SUM_009:49 703.705859
53 fa_1_SUM_009:49 fa_1_SUM_009:50 703.705859
54 fa_1_SUM_009:50 fa_1_SUM_009:51 703.705859
55 fa_1_SUM_009:51 fa_1_SUM_009:52 703.705859
56 fa_1_SUM_009:52 fa_1_SUM_009:53 703.705859
57 fa_1_SUM_009:53 fa_1_SUM_009:54 703.705859
58 fa_1_SUM_009:54 fa_1_SUM_009:55 703.705859
59 fa_1_SUM_009:55 fa_1_SUM_009:56 703.705859
60 fa_1_SUM_009:56 fa_1_SUM_009:57 703.705859
61 fa_1_SUM_009:57 fa_1_SUM_009:58 703.705859
62 fa_1_SUM_009:58 fa_1_SUM_009:59 703.705859
63 fa_1_SUM_009:59 fa_1_SUM_009:60 703.705859
64 fa_1_SUM_009:60 fa_1_SUM_009:61 703.705859
65 fa_1_SUM_009:61 u4:B 0
66 fa_1_SUM_009:51 fa_1_SUM_009:62 703.705859
67 fa_1_SUM_009:62 fa_1_SUM_009:63 703.705859
68 fa_1_SUM_009:63 fa_1_SUM_009:64 703.705859
69 fa_1_SUM_009:64 fa_1_SUM_009:65 703.705859
70 fa_1_SUM_009:65 fa_1_SUM_009:66 703.705859
71 fa_1_SUM_009:66 fa_1_SUM_009:67 703.705859
72 fa_1_SUM_009:67 fa_1_SUM_009:68 703.705859
73 fa_1_SUM_009:68 fa_1_SUM_009:69 703.705859
74 fa_1_SUM_009:69 fa_1_SUM_009:70 703.705859
75 fa_1_SUM_009:70 fa_1_SUM_009:71 703.705859
76 fa_1_SUM_009:71 fa_1_SUM_009:72 703.705859
77 fa_1_SUM_009:72 fa_1_SUM_009:73 703.705859
78 fa_1_SUM_009:73 fa_1_SUM_009:74 703.705859
79 fa_1_SUM_009:74 fa_1_SUM_009:75 703.705859
80 fa_1_SUM_009:75 fa_1_SUM_009:76 703.705859
81 fa_1_SUM_009:76 u5:A 0
82 fa_1_SUM_009:66 fa_1_SUM_009:77 703.705859
83 fa_1_SUM_009:77 fa_1_SUM_009:78 703.705859
84 fa_1_SUM_009:78 fa_1_SUM_009:79 703.705859
85 fa_1_SUM_009:79 fa_1_SUM_009:80 703.705859
86 fa_1_SUM_009:80 fa_1_SUM_009:81 703.705859
87 fa_1_SUM_009:81 fa_1_SUM_009:82 703.705859
88 fa_1_SUM_009:82 fa_1_SUM_009:83 703.705859
89 fa_1_SUM_009:83 fa_1_SUM_009:84 703.705859
90 fa_1_SUM_009:84 fa_1_SUM_009:85 703.705859
91 fa_1_SUM_009:85 fa_1_SUM_009:86 703.705859
92 fa_1_SUM_009:86 fa_1_SUM_009:87 703.705859
93 fa_1_SUM_009:87 fa_1_SUM_009:88 703.705859
94 fa_1_SUM_009:88 fa_1_SUM_009:89 703.705859
95 fa_1_SUM_009:89 fa_1_SUM_009:90 703.705859
96 fa_1_SUM_009:90 fa_1_SUM_009:91 703.705859
97 fa_1_SUM_009:91 u6:A 0
98 fa_1_SUM_009:81 fa_1_SUM_009:92 703.705859
99 fa_1_SUM_009:92 fa_1_SUM_009:93 703.705859
100 fa_1_SUM_009:93 fa_1_SUM_009:94 703.705859
101 fa_1_SUM_009:94 fa_1_SUM_009:95 703.705859
102 fa_1_SUM_009:95 fa_1_SUM_009:96 703.705859
103 fa_1_SUM_009:96 fa_1_SUM_009:97 703.705859
104 fa_1_SUM_009:97 fa_1_SUM_009:98 703.705859
105 fa_1_SUM_009:98 fa_1_SUM_009:99 703.705859
106 fa_1_SUM_009:99 fa_1_SUM_009:100 703.705859
107 fa_1_SUM_009:100 fa_1_SUM_009:101 703.705859
108 fa_1_SUM_009:101 fa_1_SUM_009:102 703.705859
109 fa_1_SUM_009:102 fa_1_SUM_009:103 703.705859
110 fa_1_SUM_009:103 fa_1_SUM_009:104 703.705859
111 fa_1_SUM_009:104 fa_1_SUM_009:105 703.705859
112 fa_1_SUM_009:105 fa_1_SUM_009:106 703.705859
113 fa_1_SUM_009:106 u7:B 0
114 fa_1_SUM_009:96 fa_1_SUM_009:107 703.705859
115 fa_1_SUM_009:107 fa_1_SUM_009:108 703.705859
116 fa_1_SUM_009:108 fa_1_SUM_009:109 703.705859
117 fa_1_SUM_009:109 fa_1_SUM_009:110 703.705859
118 fa_1_SUM_009:110 fa_1_SUM_009:111 703.705859
119 fa_1_SUM_009:111 fa_1_SUM_009:112 703.705859
120 fa_1_SUM_009:112 fa_1_SUM_009:113 703.705859
121 fa_1_SUM_009:113 fa_1_SUM_009:114 703.705859
122 fa_1_SUM_009:114 fa_1_SUM_009:115 703.705859
123 fa_1_SUM_009:115 fa_1_SUM_009:116 703.705859
124 fa_1_SUM_009:116 fa_1_SUM_009:117 703.705859
125 fa_1_SUM_009:117 fa_1_SUM_009:118 703.705859
126 fa_1_SUM_009:118 fa_1_SUM_009:119 703.705859
127 fa_1_SUM_009:119 fa_1_SUM_009:120 703.705859
128 fa_1_SUM_009:120 fa_1_SUM_009:121 703.705859
129 fa_1_SUM_009:121 u8:B 0
*END
