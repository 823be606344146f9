// Written by abceff nets -seed 1
// Case net fa_1_SUM_020: fa_1 SUM driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_020"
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

*D_NET fa_1_SUM_020 93.8977826
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_020:1 0.434711957
2 fa_1_SUM_020:2 0.869423913
3 fa_1_SUM_020:3 0.869423913
4 fa_1_SUM_020:4 0.869423913
5 fa_1_SUM_020:5 0.869423913
6 fa_1_SUM_020:6 0.869423913
7 fa_1_SUM_020:7 0.869423913
8 fa_1_SUM_020:8 0.869423913
9 fa_1_SUM_020:9 0.869423913
10 fa_1_SUM_020:10 0.869423913
11 fa_1_SUM_020:11 0.869423913
12 fa_1_SUM_020:12 0.869423913
13 fa_1_SUM_020:13 0.869423913
14 fa_1_SUM_020:14 0.869423913
15 fa_1_SUM_020:15 0.869423913
16 fa_1_SUM_020:16 0.869423913
17 fa_1_SUM_020:17 0.869423913
18 fa_1_SUM_020:18 0.869423913
19 fa_1_SUM_020:19 1.30413587
20 fa_1_SUM_020:20 0.869423913
21 fa_1_SUM_020:21 0.869423913
22 fa_1_SUM_020:22 0.869423913
23 fa_1_SUM_020:23 0.869423913
24 fa_1_SUM_020:24 0.869423913
25 fa_1_SUM_020:25 0.869423913
26 fa_1_SUM_020:26 0.869423913
27 fa_1_SUM_020:27 0.869423913
28 fa_1_SUM_020:28 1.30413587
29 fa_1_SUM_020:29 0.869423913
30 fa_1_SUM_020:30 0.869423913
31 fa_1_SUM_020:31 0.869423913
32 fa_1_SUM_020:32 0.869423913
33 fa_1_SUM_020:33 0.869423913
34 fa_1_SUM_020:34 0.869423913
35 fa_1_SUM_020:35 0.869423913
36 fa_1_SUM_020:36 0.869423913
37 fa_1_SUM_020:37 1.21719348
38 fa_1_SUM_020:38 0.782481522
39 fa_1_SUM_020:39 0.782481522
40 fa_1_SUM_020:40 0.782481522
41 fa_1_SUM_020:41 0.782481522
42 fa_1_SUM_020:42 0.391240761
43 fa_1_SUM_020:43 0.782481522
44 fa_1_SUM_020:44 0.782481522
45 fa_1_SUM_020:45 0.782481522
46 fa_1_SUM_020:46 0.782481522
47 fa_1_SUM_020:47 0.391240761
48 fa_1_SUM_020:48 0.869423913
49 fa_1_SUM_020:49 0.869423913
50 fa_1_SUM_020:50 0.869423913
51 fa_1_SUM_020:51 0.869423913
52 fa_1_SUM_020:52 0.869423913
53 fa_1_SUM_020:53 0.869423913
54 fa_1_SUM_020:54 0.869423913
55 fa_1_SUM_020:55 0.869423913
56 fa_1_SUM_020:56 1.21719348
57 fa_1_SUM_020:57 0.782481522
58 fa_1_SUM_020:58 0.782481522
59 fa_1_SUM_020:59 0.782481522
60 fa_1_SUM_020:60 0.782481522
61 fa_1_SUM_020:61 0.391240761
62 fa_1_SUM_020:62 0.782481522
63 fa_1_SUM_020:63 0.782481522
64 fa_1_SUM_020:64 0.782481522
65 fa_1_SUM_020:65 0.782481522
66 fa_1_SUM_020:66 0.391240761
67 fa_1_SUM_020:67 0.869423913
68 fa_1_SUM_020:68 0.869423913
69 fa_1_SUM_020:69 0.869423913
70 fa_1_SUM_020:70 0.869423913
71 fa_1_SUM_020:71 0.869423913
72 fa_1_SUM_020:72 0.869423913
73 fa_1_SUM_020:73 0.869423913
74 fa_1_SUM_020:74 0.869423913
75 fa_1_SUM_020:75 1.30413587
76 fa_1_SUM_020:76 0.869423913
77 fa_1_SUM_020:77 0.869423913
78 fa_1_SUM_020:78 0.869423913
79 fa_1_SUM_020:79 0.869423913
80 fa_1_SUM_020:80 0.869423913
81 fa_1_SUM_020:81 0.869423913
82 fa_1_SUM_020:82 0.869423913
83 fa_1_SUM_020:83 0.869423913
84 fa_1_SUM_020:84 1.21719348
85 fa_1_SUM_020:85 0.782481522
86 fa_1_SUM_020:86 0.782481522
87 fa_1_SUM_020:87 0.782481522
88 fa_1_SUM_020:88 0.782481522
89 fa_1_SUM_020:89 0.391240761
90 fa_1_SUM_020:90 0.782481522
91 fa_1_SUM_020:91 0.782481522
92 fa_1_SUM_020:92 0.782481522
93 fa_1_SUM_020:93 0.782481522
94 fa_1_SUM_020:94 0.391240761
95 fa_1_SUM_020:95 0.869423913
96 fa_1_SUM_020:96 0.869423913
97 fa_1_SUM_020:97 0.869423913
98 fa_1_SUM_020:98 0.869423913
99 fa_1_SUM_020:99 0.869423913
100 fa_1_SUM_020:100 0.869423913
101 fa_1_SUM_020:101 0.869423913
102 fa_1_SUM_020:102 0.869423913
103 fa_1_SUM_020:103 1.21719348
104 fa_1_SUM_020:104 0.782481522
105 fa_1_SUM_020:105 0.782481522
106 fa_1_SUM_020:106 0.782481522
107 fa_1_SUM_020:107 0.782481522
108 fa_1_SUM_020:108 0.391240761
109 fa_1_SUM_020:109 0.782481522
110 fa_1_SUM_020:110 0.782481522
111 fa_1_SUM_020:111 0.782481522
112 fa_1_SUM_020:112 0.782481522
113 fa_1_SUM_020:113 0.391240761
*RES
1 u0:SUM fa_1_SUM_020:1 0
2 fa_1_SUM_020:1 fa_1_SUM_020:2 746.59239
3 fa_1_SUM_020:2 fa_1_SUM_020:3 746.59239
4 fa_1_SUM_020:3 fa_1_SUM_020:4 746.59239
5 fa_1_SUM_020:4 fa_1_SUM_020:5 746.59239
6 fa_1_SUM_020:5 fa_1_SUM_020:6 746.59239
7 fa_1_SUM_020:6 fa_1_SUM_020:7 746.59239
8 fa_1_SUM_020:7 fa_1_SUM_020:8 746.59239
9 fa_1_SUM_020:8 fa_1_SUM_020:9 746.59239
10 fa_1_SUM_020:9 fa_1_SUM_020:10 746.59239
11 fa_1_SUM_020:10 fa_1_SUM_020:11 746.59239
12 fa_1_SUM_020:11 fa_1_SUM_020:12 746.59239
13 fa_1_SUM_020:12 fa_1_SUM_020:13 746.59239
14 fa_1_SUM_020:13 fa_1_SUM_020:14 746.59239
15 fa_1_SUM_020:14 fa_1_SUM_020:15 746.59239
16 fa_1_SUM_020:15 fa_1_SUM_020:16 746.59239
17 fa_1_SUM_020:16 fa_1_SUM_020:17 746.59239
18 fa_1_SUM_020:17 fa_1_SUM_020:18 746.59239
19 fa_1_SUM_020:18 fa_1_SUM_020:19 746.59239
20 fa_1_SUM_020:19 fa_1_SUM_020:20 746.59239
21 fa_1_SUM_020:20 fa_1_SUM_020:21 746.59239
22 fa_1_SUM_020:21 fa_1_SUM_020:22 746.59239
23 fa_1_SUM_020:22 fa_1_SUM_020:23 746.59239
24 fa_1_SUM_020:23 fa_1_SUM_020:24 746.59239
25 fa_1_SUM_020:24 fa_1_SUM_020:25 746.59239
26 fa_1_SUM_020:25 fa_1_SUM_020:26 746.59239
27 fa_1_SUM_020:26 fa_1_SUM_020:27 746.59239
28 fa_1_SUM_020:27 fa_1_SUM_020:28 746.59239
29 fa_1_SUM_020:28 fa_1_SUM_020:29 746.59239
30 fa_1_SUM_020:29 fa_1_SUM_020:30 746.59239
31 fa_1_SUM_020:30 fa_1_SUM_020:31 746.59239
32 fa_1_SUM_020:31 fa_1_SUM_020:32 746.59239
33 fa_1_SUM_020:32 fa_1_SUM_020:33 746.59239
34 fa_1_SUM_020:33 fa_1_SUM_020:34 746.59239
35 fa_1_SUM_020:34 fa_1_SUM_020:35 746.59239
36 fa_1_SUM_020:35 fa_1_SUM_020:36 746.59239
37 fa_1_SUM_020:36 fa_1_SUM_020:37 746.59239
38 fa_1_SUM_020:37 fa_1_SUM_020:38 671.933151
39 fa_1_SUM_020:38 fa_1_SUM_020:39 671.933151
40 fa_1_SUM_020:39 fa_1_SUM_020:40 671.933151
41 fa_1_SUM_020:40 fa_1_SUM_020:41 671.933151
42 fa_1_SUM_020:41 fa_1_SUM_020:42 671.933151
43 fa_1_SUM_020:42 u1:B 0
44 fa_1_SUM_020:37 fa_1_SUM_020:43 671.933151
45 fa_1_SUM_020:43 fa_1_SUM_020:44 671.933151
46 fa_1_SUM_020:44 fa_1_SUM_020:45 671.933151
47 fa_1_SUM_020:45 fa_1_SUM_020:46 671.933151
48 fa_1_SUM_020:46 fa_1_SUM_020:47 671.933151
49 fa_1_SUM_020:47 u2:B 0
50 fa_1_SUM_020:28 fa_1_SUM_020:48 746.59239
51 fa_1_SUM_020:48 fa_1_SUM_020:49 746.59239
52 fa_1_SUM_020:49 fa_1_SUM_020:50 746.59239
53 fa_1_SUM_020:50 fa_1_SUM_020:51 746.59239
54 fa_1_SUM_020:51 fa_1_SUM_020:52 746.59239
55 fa_1_SUM_020:52 fa_1_SUM_020:53 746.59239
56 fa_1_SUM_020:53 fa_1_SUM_020:54 746.59239
57 fa_1_SUM_020:54 fa_1_SUM_020:55 746.59239
58 fa_1_SUM_020:55 fa_1_SUM_020:56 746.59239
59 fa_1_SUM_020:56 fa_1_SUM_020:57 671.933151
60 fa_1_SUM_020:57 fa_1_SUM_020:58 671.933151
61 fa_1_SUM_020:58 fa_1_SUM_020:59 671.933151
62 fa_1_SUM_020:59 fa_1_SUM_020:60 671.933151
63 fa_1_SUM_020:60 fa_1_SUM_020:61 671.933151
64 fa_1_SUM_020:61 u3:B 0
65 fa_1_SUM_020:56 fa_1_SUM_020:62 671.933151
66 fa_1_SUM_020:62 fa_1_SUM_020:63 671.933151
67 fa_1_SUM_020:63 fa_1_SUM_020:64 671.933151
68 fa_1_SUM_020:64 fa_1_SUM_020:65 671.933151
69 fa_1_SUM_020:65 fa_1_SUM_020:66 671.933151
70 fa_1_SUM_020:66 u4:B 0
71 fa_1_SUM_020:19 fa_1_SUM_020:67 746.59239
72 fa_1_SUM_020:67 fa_1_SUM_020:68 746.59239
73 fa_1_SUM_020:68 fa_1_SUM_020:69 746.59239
74 fa_1_SUM_020:69 fa_1_SUM_020:70 746.59239
75 fa_1_SUM_020:70 fa_1_SUM_020:71 746.59239
76 fa_1_SUM_020:71 fa_1_SUM_020:72 746.59239
77 fa_1_SUM_020:72 fa_1_SUM_020:73 746.59239
78 fa_1_SUM_020:73 fa_1_SUM_020:74 746.59239
79 fa_1_SUM_020:74 fa_1_SUM_020:75 746.59239
80 fa_1_SUM_020:75 fa_1_SUM_020:76 746.59239
81 fa_1_SUM_020:76 fa_1_SUM_020:77 746.59239
82 fa_1_SUM_020:77 fa_1_SUM_020:78 746.59239
83 fa_1_SUM_020:78 fa_1_SUM_020:79 746.59239
84 fa_1_SUM_020:79 fa_1_SUM_020:80 746.59239
85 fa_1_SUM_020:80 fa_1_SUM_020:81 746.59239
86 fa_1_SUM_020:81 fa_1_SUM_020:82 746.59239
87 fa_1_SUM_020:82 fa_1_SUM_020:83 746.59239
88 fa_1_SUM_020:83 fa_1_SUM_020:84 746.59239
89 fa_1_SUM_020:84 fa_1_SUM_020:85 671.933151
90 fa_1_SUM_020:85 fa_1_SUM_020:86 671.933151
91 fa_1_SUM_020:86 fa_1_SUM_020:87 671.933151
92 fa_1_SUM_020:87 fa_1_SUM_020:88 671.933151
93 fa_1_SUM_020:88 fa_1_SUM_020:89 671.933151
94 fa_1_SUM_020:89 u5:B 0
95 fa_1_SUM_020:84 fa_1_SUM_020:90 671.933151
96 fa_1_SUM_020:90 fa_1_SUM_020:91 671.933151
97 fa_1_SUM_020:91 fa_1_SUM_020:92 671.933151
98 fa_1_SUM_020:92 fa_1_SUM_020:93 671.933151
99 fa_1_SUM_020:93 fa_1_SUM_020:94 671.933151
100 fa_1_SUM_020:94 u6:B 0
101 fa_1_SUM_020:75 fa_1_SUM_020:95 746.59239
102 fa_1_SUM_020:95 fa_1_SUM_020:96 746.59239
103 fa_1_SUM_020:96 fa_1_SUM_020:97 746.59239
104 fa_1_SUM_020:97 fa_1_SUM_020:98 746.59239
105 fa_1_SUM_020:98 fa_1_SUM_020:99 746.59239
106 fa_1_SUM_020:99 fa_1_SUM_020:100 746.59239
107 fa_1_SUM_020:100 fa_1_SUM_020:101 746.59239
108 fa_1_SUM_020:101 fa_1_SUM_020:102 746.59239
109 fa_1_SUM_020:102 fa_1_SUM_020:103 746.59239
110 fa_1_SUM_020:103 fa_1_SUM_020:104 671.933151
111 fa_1_SUM_020:104 fa_1_SUM_020:105 671.933151
112 fa_1_SUM_020:105 fa_1_SUM_020:106 671.933151
113 fa_1_SUM_020:106 fa_1_SUM_020:107 671.933151
114 fa_1_SUM_020:107 fa_1_SUM_020:108 671.933151
115 fa_1_SUM_020:108 u7:A 0
116 fa_1_SUM_020:103 fa_1_SUM_020:109 671.933151
117 fa_1_SUM_020:109 fa_1_SUM_020:110 671.933151
118 fa_1_SUM_020:110 fa_1_SUM_020:111 671.933151
119 fa_1_SUM_020:111 fa_1_SUM_020:112 671.933151
120 fa_1_SUM_020:112 fa_1_SUM_020:113 671.933151
121 fa_1_SUM_020:113 u8:B 0
*END
