// Written by abceff nets -seed 1
// Case net fa_1_COUT_034: fa_1 COUT driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_034"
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

*D_NET fa_1_COUT_034 93.4460782
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_034:1 0.865241465
2 fa_1_COUT_034:2 0.865241465
3 fa_1_COUT_034:3 0.865241465
4 fa_1_COUT_034:4 0.865241465
5 fa_1_COUT_034:5 0.865241465
6 fa_1_COUT_034:6 0.865241465
7 fa_1_COUT_034:7 0.865241465
8 fa_1_COUT_034:8 0.865241465
9 fa_1_COUT_034:9 0.865241465
10 fa_1_COUT_034:10 0.865241465
11 fa_1_COUT_034:11 0.865241465
12 fa_1_COUT_034:12 0.865241465
13 fa_1_COUT_034:13 0.865241465
14 fa_1_COUT_034:14 0.865241465
15 fa_1_COUT_034:15 0.865241465
16 fa_1_COUT_034:16 0.865241465
17 fa_1_COUT_034:17 0.865241465
18 fa_1_COUT_034:18 0.865241465
19 fa_1_COUT_034:19 0.865241465
20 fa_1_COUT_034:20 0.865241465
21 fa_1_COUT_034:21 0.865241465
22 fa_1_COUT_034:22 0.865241465
23 fa_1_COUT_034:23 0.865241465
24 fa_1_COUT_034:24 0.865241465
25 fa_1_COUT_034:25 0.865241465
26 fa_1_COUT_034:26 0.865241465
27 fa_1_COUT_034:27 0.865241465
28 fa_1_COUT_034:28 0.865241465
29 fa_1_COUT_034:29 0.865241465
30 fa_1_COUT_034:30 0.865241465
31 fa_1_COUT_034:31 0.865241465
32 fa_1_COUT_034:32 0.865241465
33 fa_1_COUT_034:33 0.865241465
34 fa_1_COUT_034:34 0.865241465
35 fa_1_COUT_034:35 0.865241465
36 fa_1_COUT_034:36 0.865241465
37 fa_1_COUT_034:37 0.865241465
38 fa_1_COUT_034:38 0.865241465
39 fa_1_COUT_034:39 0.865241465
40 fa_1_COUT_034:40 0.865241465
41 fa_1_COUT_034:41 0.865241465
42 fa_1_COUT_034:42 0.865241465
43 fa_1_COUT_034:43 0.865241465
44 fa_1_COUT_034:44 0.865241465
45 fa_1_COUT_034:45 0.865241465
46 fa_1_COUT_034:46 0.865241465
47 fa_1_COUT_034:47 0.865241465
48 fa_1_COUT_034:48 0.865241465
49 fa_1_COUT_034:49 0.865241465
50 fa_1_COUT_034:50 0.865241465
51 fa_1_COUT_034:51 0.865241465
52 fa_1_COUT_034:52 0.865241465
53 fa_1_COUT_034:53 0.865241465
54 fa_1_COUT_034:54 0.865241465
55 fa_1_COUT_034:55 0.432620733
56 fa_1_COUT_034:56 0.865241465
57 fa_1_COUT_034:57 0.865241465
58 fa_1_COUT_034:58 0.865241465
59 fa_1_COUT_034:59 0.865241465
60 fa_1_COUT_034:60 0.865241465
61 fa_1_COUT_034:61 0.865241465
62 fa_1_COUT_034:62 0.865241465
63 fa_1_COUT_034:63 0.865241465
64 fa_1_COUT_034:64 0.865241465
65 fa_1_COUT_034:65 0.865241465
66 fa_1_COUT_034:66 0.865241465
67 fa_1_COUT_034:67 0.865241465
68 fa_1_COUT_034:68 0.865241465
69 fa_1_COUT_034:69 0.865241465
70 fa_1_COUT_034:70 0.865241465
71 fa_1_COUT_034:71 0.865241465
72 fa_1_COUT_034:72 0.865241465
73 fa_1_COUT_034:73 0.865241465
74 fa_1_COUT_034:74 0.865241465
75 fa_1_COUT_034:75 0.865241465
76 fa_1_COUT_034:76 0.865241465
77 fa_1_COUT_034:77 0.865241465
78 fa_1_COUT_034:78 0.865241465
79 fa_1_COUT_034:79 0.865241465
80 fa_1_COUT_034:80 0.865241465
81 fa_1_COUT_034:81 0.865241465
82 fa_1_COUT_034:82 0.865241465
83 fa_1_COUT_034:83 0.865241465
84 fa_1_COUT_034:84 0.865241465
85 fa_1_COUT_034:85 0.865241465
86 fa_1_COUT_034:86 0.865241465
87 fa_1_COUT_034:87 0.865241465
88 fa_1_COUT_034:88 0.865241465
89 fa_1_COUT_034:89 0.865241465
90 fa_1_COUT_034:90 0.865241465
91 fa_1_COUT_034:91 0.865241465
92 fa_1_COUT_034:92 0.865241465
93 fa_1_COUT_034:93 0.865241465
94 fa_1_COUT_034:94 0.865241465
95 fa_1_COUT_034:95 0.865241465
96 fa_1_COUT_034:96 0.865241465
97 fa_1_COUT_034:97 0.865241465
98 fa_1_COUT_034:98 0.865241465
99 fa_1_COUT_034:99 0.865241465
100 fa_1_COUT_034:100 0.865241465
101 fa_1_COUT_034:101 0.865241465
102 fa_1_COUT_034:102 0.865241465
103 fa_1_COUT_034:103 0.865241465
104 fa_1_COUT_034:104 0.865241465
105 fa_1_COUT_034:105 0.865241465
106 fa_1_COUT_034:106 0.865241465
107 fa_1_COUT_034:107 0.865241465
108 fa_1_COUT_034:108 0.865241465
109 fa_1_COUT_034:109 0.432620733
*RES
1 u0:COUT fa_1_COUT_034:1 0
2 fa_1_COUT_034:1 fa_1_COUT_034:2 743.000835
3 fa_1_COUT_034:2 fa_1_COUT_034:3 743.000835
4 fa_1_COUT_034:3 fa_1_COUT_034:4 743.000835
5 fa_1_COUT_034:4 fa_1_COUT_034:5 743.000835
6 fa_1_COUT_034:5 fa_1_COUT_034:6 743.000835
7 fa_1_COUT_034:6 fa_1_COUT_034:7 743.000835
8 fa_1_COUT_034:7 fa_1_COUT_034:8 743.000835
9 fa_1_COUT_034:8 fa_1_COUT_034:9 743.000835
10 fa_1_COUT_034:9 fa_1_COUT_034:10 743.000835
11 fa_1_COUT_034:10 fa_1_COUT_034:11 743.000835
12 fa_1_COUT_034:11 fa_1_COUT_034:12 743.000835
13 fa_1_COUT_034:12 fa_1_COUT_034:13 743.000835
14 fa_1_COUT_034:13 fa_1_COUT_034:14 743.000835
15 fa_1_COUT_034:14 fa_1_COUT_034:15 743.000835
16 fa_1_COUT_034:15 fa_1_COUT_034:16 743.000835
17 fa_1_COUT_034:16 fa_1_COUT_034:17 743.000835
18 fa_1_COUT_034:17 fa_1_COUT_034:18 743.000835
19 fa_1_COUT_034:18 fa_1_COUT_034:19 743.000835
20 fa_1_COUT_034:19 fa_1_COUT_034:20 743.000835
21 fa_1_COUT_034:20 fa_1_COUT_034:21 743.000835
22 fa_1_COUT_034:21 fa_1_COUT_034:22 743.000835
23 fa_1_COUT_034:22 fa_1_COUT_034:23 743.000835
24 fa_1_COUT_034:23 fa_1_COUT_034:24 743.000835
25 fa_1_COUT_034:24 fa_1_COUT_034:25 743.000835
26 fa_1_COUT_034:25 fa_1_COUT_034:26 743.000835
27 fa_1_COUT_034:26 fa_1_COUT_034:27 743.000835
28 fa_1_COUT_034:27 fa_1_COUT_034:28 743.000835
29 fa_1_COUT_034:28 fa_1_COUT_034:29 743.000835
30 fa_1_COUT_034:29 fa_1_COUT_034:30 743.000835
31 fa_1_COUT_034:30 fa_1_COUT_034:31 743.000835
32 fa_1_COUT_034:31 fa_1_COUT_034:32 743.000835
33 fa_1_COUT_034:32 fa_1_COUT_034:33 743.000835
34 fa_1_COUT_034:33 fa_1_COUT_034:34 743.000835
35 fa_1_COUT_034:34 fa_1_COUT_034:35 743.000835
36 fa_1_COUT_034:35 fa_1_COUT_034:36 743.000835
37 fa_1_COUT_034:36 fa_1_COUT_034:37 743.000835
38 fa_1_COUT_034:37 fa_1_COUT_034:38 743.000835
39 fa_1_COUT_034:38 fa_1_COUT_034:39 743.000835
40 fa_1_COUT_034:39 fa_1_COUT_034:40 743.000835
41 fa_1_COUT_034:40 fa_1_COUT_034:41 743.000835
42 fa_1_COUT_034:41 fa_1_COUT_034:42 743.000835
43 fa_1_COUT_034:42 fa_1_COUT_034:43 743.000835
44 fa_1_COUT_034:43 fa_1_COUT_034:44 743.000835
45 fa_1_COUT_034:44 fa_1_COUT_034:45 743.000835
46 fa_1_COUT_034:45 fa_1_COUT_034:46 743.000835
47 fa_1_COUT_034:46 fa_1_COUT_034:47 743.000835
48 fa_1_COUT_034:47 fa_1_COUT_034:48 743.000835
49 fa_1_COUT_034:48 fa_1_COUT_034:49 743.000835
50 fa_1_COUT_034:49 fa_1_COUT_034:50 743.000835
51 fa_1_COUT_034:50 fa_1_COUT_034:51 743.000835
52 fa_1_COUT_034:51 fa_1_COUT_034:52 743.000835
53 fa_1_COUT_034:52 fa_1_COUT_034:53 743.000835
54 fa_1_COUT_034:53 fa_1_COUT_034:54 743.000835
55 fa_1_COUT_034:54 fa_1_COUT_034:55 743.000835
56 fa_1_COUT_034:55 u1:B 0
57 fa_1_COUT_034:1 fa_1_COUT_034:56 743.000835
58 fa_1_COUT_034:56 fa_1_COUT_034:57 743.000835
59 fa_1_COUT_034:57 fa_1_COUT_034:58 743.000835
60 fa_1_COUT_034:58 fa_1_COUT_034:59 743.000835
61 fa_1_COUT_034:59 fa_1_COUT_034:60 743.000835
62 fa_1_COUT_034:60 fa_1_COUT_034:61 743.000835
63 fa_1_COUT_034:61 fa_1_COUT_034:62 743.000835
64 fa_1_COUT_034:62 fa_1_COUT_034:63 743.000835
65 fa_1_COUT_034:63 fa_1_COUT_034:64 743.000835
66 fa_1_COUT_034:64 fa_1_COUT_034:65 743.000835
67 fa_1_COUT_034:65 fa_1_COUT_034:66 743.000835
68 fa_1_COUT_034:66 fa_1_COUT_034:67 743.000835
69 fa_1_COUT_034:67 fa_1_COUT_034:68 743.000835
70 fa_1_COUT_034:68 fa_1_COUT_034:69 743.000835
71 fa_1_COUT_034:69 fa_1_COUT_034:70 743.000835
72 fa_1_COUT_034:70 fa_1_COUT_034:71 743.000835
73 fa_1_COUT_034:71 fa_1_COUT_034:72 743.000835
74 fa_1_COUT_034:72 fa_1_COUT_034:73 743.000835
75 fa_1_COUT_034:73 fa_1_COUT_034:74 743.000835
76 fa_1_COUT_034:74 fa_1_COUT_034:75 743.000835
77 fa_1_COUT_034:75 fa_1_COUT_034:76 743.000835
78 fa_1_COUT_034:76 fa_1_COUT_034:77 743.000835
79 fa_1_COUT_034:77 fa_1_COUT_034:78 743.000835
80 fa_1_COUT_034:78 fa_1_COUT_034:79 743.000835
81 fa_1_COUT_034:79 fa_1_COUT_034:80 743.000835
82 fa_1_COUT_034:80 fa_1_COUT_034:81 743.000835
83 fa_1_COUT_034:81 fa_1_COUT_034:82 743.000835
84 fa_1_COUT_034:82 fa_1_COUT_034:83 743.000835
85 fa_1_COUT_034:83 fa_1_COUT_034:84 743.000835
86 fa_1_COUT_034:84 fa_1_COUT_034:85 743.000835
87 fa_1_COUT_034:85 fa_1_COUT_034:86 743.000835
88 fa_1_COUT_034:86 fa_1_COUT_034:87 743.000835
89 fa_1_COUT_034:87 fa_1_COUT_034:88 743.000835
90 fa_1_COUT_034:88 fa_1_COUT_034:89 743.000835
91 fa_1_COUT_034:89 fa_1_COUT_034:90 743.000835
92 fa_1_COUT_034:90 fa_1_COUT_034:91 743.000835
93 fa_1_COUT_034:91 fa_1_COUT_034:92 743.000835
94 fa_1_COUT_034:92 fa_1_COUT_034:93 743.000835
95 fa_1_COUT_034:93 fa_1_COUT_034:94 743.000835
96 fa_1_COUT_034:94 fa_1_COUT_034:95 743.000835
97 fa_1_COUT_034:95 fa_1_COUT_034:96 743.000835
98 fa_1_COUT_034:96 fa_1_COUT_034:97 743.000835
99 fa_1_COUT_034:97 fa_1_COUT_034:98 743.000835
100 fa_1_COUT_034:98 fa_1_COUT_034:99 743.000835
101 fa_1_COUT_034:99 fa_1_COUT_034:100 743.000835
102 fa_1_COUT_034:100 fa_1_COUT_034:101 743.000835
103 fa_1_COUT_034:101 fa_1_COUT_034:102 743.000835
104 fa_1_COUT_034:102 fa_1_COUT_034:103 743.000835
105 fa_1_COUT_034:103 fa_1_COUT_034:104 743.000835
106 fa_1_COUT_034:104 fa_1_COUT_034:105 743.000835
107 fa_1_COUT_034:105 fa_1_COUT_034:106 743.000835
108 fa_1_COUT_034:106 fa_1_COUT_034:107 743.000835
109 fa_1_COUT_034:107 fa_1_COUT_034:108 743.000835
110 fa_1_COUT_034:108 fa_1_COUT_034:109 743.000835
111 fa_1_COUT_034:109 u2:A 0
*END
