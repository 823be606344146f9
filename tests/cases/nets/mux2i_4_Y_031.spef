// Written by abceff nets -seed 1
// Case net mux2i_4_Y_031: mux2i_4 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_031"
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

*D_NET mux2i_4_Y_031 97.0102935
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_031:1 0.436983304
2 mux2i_4_Y_031:2 0.873966608
3 mux2i_4_Y_031:3 0.873966608
4 mux2i_4_Y_031:4 0.873966608
5 mux2i_4_Y_031:5 0.873966608
6 mux2i_4_Y_031:6 0.873966608
7 mux2i_4_Y_031:7 0.873966608
8 mux2i_4_Y_031:8 0.873966608
9 mux2i_4_Y_031:9 0.873966608
10 mux2i_4_Y_031:10 0.873966608
11 mux2i_4_Y_031:11 0.873966608
12 mux2i_4_Y_031:12 0.873966608
13 mux2i_4_Y_031:13 0.873966608
14 mux2i_4_Y_031:14 0.873966608
15 mux2i_4_Y_031:15 0.873966608
16 mux2i_4_Y_031:16 0.873966608
17 mux2i_4_Y_031:17 0.873966608
18 mux2i_4_Y_031:18 0.873966608
19 mux2i_4_Y_031:19 0.873966608
20 mux2i_4_Y_031:20 0.873966608
21 mux2i_4_Y_031:21 0.873966608
22 mux2i_4_Y_031:22 0.873966608
23 mux2i_4_Y_031:23 0.873966608
24 mux2i_4_Y_031:24 0.873966608
25 mux2i_4_Y_031:25 0.873966608
26 mux2i_4_Y_031:26 0.873966608
27 mux2i_4_Y_031:27 0.873966608
28 mux2i_4_Y_031:28 0.873966608
29 mux2i_4_Y_031:29 0.873966608
30 mux2i_4_Y_031:30 0.873966608
31 mux2i_4_Y_031:31 0.873966608
32 mux2i_4_Y_031:32 0.873966608
33 mux2i_4_Y_031:33 0.873966608
34 mux2i_4_Y_031:34 0.873966608
35 mux2i_4_Y_031:35 0.873966608
36 mux2i_4_Y_031:36 0.873966608
37 mux2i_4_Y_031:37 0.873966608
38 mux2i_4_Y_031:38 0.873966608
39 mux2i_4_Y_031:39 0.873966608
40 mux2i_4_Y_031:40 0.873966608
41 mux2i_4_Y_031:41 0.873966608
42 mux2i_4_Y_031:42 0.873966608
43 mux2i_4_Y_031:43 0.873966608
44 mux2i_4_Y_031:44 0.873966608
45 mux2i_4_Y_031:45 0.873966608
46 mux2i_4_Y_031:46 0.873966608
47 mux2i_4_Y_031:47 0.873966608
48 mux2i_4_Y_031:48 0.873966608
49 mux2i_4_Y_031:49 0.873966608
50 mux2i_4_Y_031:50 0.873966608
51 mux2i_4_Y_031:51 0.873966608
52 mux2i_4_Y_031:52 0.873966608
53 mux2i_4_Y_031:53 0.873966608
54 mux2i_4_Y_031:54 0.873966608
55 mux2i_4_Y_031:55 0.873966608
56 mux2i_4_Y_031:56 0.873966608
57 mux2i_4_Y_031:57 0.873966608
58 mux2i_4_Y_031:58 0.873966608
59 mux2i_4_Y_031:59 0.873966608
60 mux2i_4_Y_031:60 0.873966608
61 mux2i_4_Y_031:61 0.873966608
62 mux2i_4_Y_031:62 0.873966608
63 mux2i_4_Y_031:63 0.873966608
64 mux2i_4_Y_031:64 0.873966608
65 mux2i_4_Y_031:65 0.873966608
66 mux2i_4_Y_031:66 0.873966608
67 mux2i_4_Y_031:67 0.873966608
68 mux2i_4_Y_031:68 0.873966608
69 mux2i_4_Y_031:69 0.873966608
70 mux2i_4_Y_031:70 0.873966608
71 mux2i_4_Y_031:71 0.873966608
72 mux2i_4_Y_031:72 0.873966608
73 mux2i_4_Y_031:73 0.873966608
74 mux2i_4_Y_031:74 0.873966608
75 mux2i_4_Y_031:75 0.873966608
76 mux2i_4_Y_031:76 0.873966608
77 mux2i_4_Y_031:77 0.873966608
78 mux2i_4_Y_031:78 0.873966608
79 mux2i_4_Y_031:79 0.873966608
80 mux2i_4_Y_031:80 0.873966608
81 mux2i_4_Y_031:81 0.873966608
82 mux2i_4_Y_031:82 0.873966608
83 mux2i_4_Y_031:83 0.873966608
84 mux2i_4_Y_031:84 0.873966608
85 mux2i_4_Y_031:85 0.873966608
86 mux2i_4_Y_031:86 0.873966608
87 mux2i_4_Y_031:87 0.873966608
88 mux2i_4_Y_031:88 0.873966608
89 mux2i_4_Y_031:89 0.873966608
90 mux2i_4_Y_031:90 0.873966608
91 mux2i_4_Y_031:91 0.873966608
92 mux2i_4_Y_031:92 0.873966608
93 mux2i_4_Y_031:93 0.873966608
94 mux2i_4_Y_031:94 0.873966608
95 mux2i_4_Y_031:95 0.873966608
96 mux2i_4_Y_031:96 0.873966608
97 mux2i_4_Y_031:97 0.873966608
98 mux2i_4_Y_031:98 0.873966608
99 mux2i_4_Y_031:99 0.873966608
100 mux2i_4_Y_031:100 0.873966608
101 mux2i_4_Y_031:101 0.873966608
102 mux2i_4_Y_031:102 0.873966608
103 mux2i_4_Y_031:103 0.873966608
104 mux2i_4_Y_031:104 0.873966608
105 mux2i_4_Y_031:105 0.873966608
106 mux2i_4_Y_031:106 0.873966608
107 mux2i_4_Y_031:107 0.873966608
108 mux2i_4_Y_031:108 0.873966608
109 mux2i_4_Y_031:109 0.873966608
110 mux2i_4_Y_031:110 0.873966608
111 mux2i_4_Y_031:111 0.873966608
112 mux2i_4_Y_031:112 0.436983304
*RES
1 u0:Y mux2i_4_Y_031:1 0
2 mux2i_4_Y_031:1 mux2i_4_Y_031:2 750.493297
3 mux2i_4_Y_031:2 mux2i_4_Y_031:3 750.493297
4 mux2i_4_Y_031:3 mux2i_4_Y_031:4 750.493297
5 mux2i_4_Y_031:4 mux2i_4_Y_031:5 750.493297
6 mux2i_4_Y_031:5 mux2i_4_Y_031:6 750.493297
7 mux2i_4_Y_031:6 mux2i_4_Y_031:7 750.493297
8 mux2i_4_Y_031:7 mux2i_4_Y_031:8 750.493297
9 mux2i_4_Y_031:8 mux2i_4_Y_031:9 750.493297
10 mux2i_4_Y_031:9 mux2i_4_Y_031:10 750.493297
11 mux2i_4_Y_031:10 mux2i_4_Y_031:11 750.493297
12 mux2i_4_Y_031:11 mux2i_4_Y_031:12 750.493297
13 mux2i_4_Y_031:12 mux2i_4_Y_031:13 750.493297
14 mux2i_4_Y_031:13 mux2i_4_Y_031:14 750.493297
15 mux2i_4_Y_031:14 mux2i_4_Y_031:15 750.493297
16 mux2i_4_Y_031:15 mux2i_4_Y_031:16 750.493297
17 mux2i_4_Y_031:16 mux2i_4_Y_031:17 750.493297
18 mux2i_4_Y_031:17 mux2i_4_Y_031:18 750.493297
19 mux2i_4_Y_031:18 mux2i_4_Y_031:19 750.493297
20 mux2i_4_Y_031:19 mux2i_4_Y_031:20 750.493297
21 mux2i_4_Y_031:20 mux2i_4_Y_031:21 750.493297
22 mux2i_4_Y_031:21 mux2i_4_Y_031:22 750.493297
23 mux2i_4_Y_031:22 mux2i_4_Y_031:23 750.493297
24 mux2i_4_Y_031:23 mux2i_4_Y_031:24 750.493297
25 mux2i_4_Y_031:24 mux2i_4_Y_031:25 750.493297
26 mux2i_4_Y_031:25 mux2i_4_Y_031:26 750.493297
27 mux2i_4_Y_031:26 mux2i_4_Y_031:27 750.493297
28 mux2i_4_Y_031:27 mux2i_4_Y_031:28 750.493297
29 mux2i_4_Y_031:28 mux2i_4_Y_031:29 750.493297
30 mux2i_4_Y_031:29 mux2i_4_Y_031:30 750.493297
31 mux2i_4_Y_031:30 mux2i_4_Y_031:31 750.493297
32 mux2i_4_Y_031:31 mux2i_4_Y_031:32 750.493297
33 mux2i_4_Y_031:32 mux2i_4_Y_031:33 750.493297
34 mux2i_4_Y_031:33 mux2i_4_Y_031:34 750.493297
35 mux2i_4_Y_031:34 mux2i_4_Y_031:35 750.493297
36 mux2i_4_Y_031:35 mux2i_4_Y_031:36 750.493297
37 mux2i_4_Y_031:36 mux2i_4_Y_031:37 750.493297
38 mux2i_4_Y_031:37 mux2i_4_Y_031:38 750.493297
39 mux2i_4_Y_031:38 mux2i_4_Y_031:39 750.493297
40 mux2i_4_Y_031:39 mux2i_4_Y_031:40 750.493297
41 mux2i_4_Y_031:40 mux2i_4_Y_031:41 750.493297
42 mux2i_4_Y_031:41 mux2i_4_Y_031:42 750.493297
43 mux2i_4_Y_031:42 mux2i_4_Y_031:43 750.493297
44 mux2i_4_Y_031:43 mux2i_4_Y_031:44 750.493297
45 mux2i_4_Y_031:44 mux2i_4_Y_031:45 750.493297
46 mux2i_4_Y_031:45 mux2i_4_Y_031:46 750.493297
47 mux2i_4_Y_031:46 mux2i_4_Y_031:47 750.493297
48 mux2i_4_Y_031:47 mux2i_4_Y_031:48 750.493297
49 mux2i_4_Y_031:48 mux2i_4_Y_031:49 750.493297
50 mux2i_4_Y_031:49 mux2i_4_Y_031:50 750.493297
51 mux2i_4_Y_031:50 mux2i_4_Y_031:51 750.493297
52 mux2i_4_Y_031:51 mux2i_4_Y_031:52 750.493297
53 mux2i_4_Y_031:52 mux2i_4_Y_031:53 750.493297
54 mux2i_4_Y_031:53 mux2i_4_Y_031:54 750.493297
55 mux2i_4_Y_031:54 mux2i_4_Y_031:55 750.493297
56 mux2i_4_Y_031:55 mux2i_4_Y_031:56 750.493297
57 mux2i_4_Y_031:56 mux2i_4_Y_031:57 750.493297
58 mux2i_4_Y_031:57 mux2i_4_Y_031:58 750.493297
59 mux2i_4_Y_031:58 mux2i_4_Y_031:59 750.493297
60 mux2i_4_Y_031:59 mux2i_4_Y_031:60 750.493297
61 mux2i_4_Y_031:60 mux2i_4_Y_031:61 750.493297
62 mux2i_4_Y_031:61 mux2i_4_Y_031:62 750.493297
63 mux2i_4_Y_031:62 mux2i_4_Y_031:63 750.493297
64 mux2i_4_Y_031:63 mux2i_4_Y_031:64 750.493297
65 mux2i_4_Y_031:64 mux2i_4_Y_031:65 750.493297
66 mux2i_4_Y_031:65 mux2i_4_Y_031:66 750.493297
67 mux2i_4_Y_031:66 mux2i_4_Y_031:67 750.493297
68 mux2i_4_Y_031:67 mux2i_4_Y_031:68 750.493297
69 mux2i_4_Y_031:68 mux2i_4_Y_031:69 750.493297
70 mux2i_4_Y_031:69 mux2i_4_Y_031:70 750.493297
71 mux2i_4_Y_031:70 mux2i_4_Y_031:71 750.493297
72 mux2i_4_Y_031:71 mux2i_4_Y_031:72 750.493297
73 mux2i_4_Y_031:72 mux2i_4_Y_031:73 750.493297
74 mux2i_4_Y_031:73 mux2i_4_Y_031:74 750.493297
75 mux2i_4_Y_031:74 mux2i_4_Y_031:75 750.493297
76 mux2i_4_Y_031:75 mux2i_4_Y_031:76 750.493297
77 mux2i_4_Y_031:76 mux2i_4_Y_031:77 750.493297
78 mux2i_4_Y_031:77 mux2i_4_Y_031:78 750.493297
79 mux2i_4_Y_031:78 mux2i_4_Y_031:79 750.493297
80 mux2i_4_Y_031:79 mux2i_4_Y_031:80 750.493297
81 mux2i_4_Y_031:80 mux2i_4_Y_031:81 750.493297
82 mux2i_4_Y_031:81 mux2i_4_Y_031:82 750.493297
83 mux2i_4_Y_031:82 mux2i_4_Y_031:83 750.493297
84 mux2i_4_Y_031:83 mux2i_4_Y_031:84 750.493297
85 mux2i_4_Y_031:84 mux2i_4_Y_031:85 750.493297
86 mux2i_4_Y_031:85 mux2i_4_Y_031:86 750.493297
87 mux2i_4_Y_031:86 mux2i_4_Y_031:87 750.493297
88 mux2i_4_Y_031:87 mux2i_4_Y_031:88 750.493297
89 mux2i_4_Y_031:88 mux2i_4_Y_031:89 750.493297
90 mux2i_4_Y_031:89 mux2i_4_Y_031:90 750.493297
91 mux2i_4_Y_031:90 mux2i_4_Y_031:91 750.493297
92 mux2i_4_Y_031:91 mux2i_4_Y_031:92 750.493297
93 mux2i_4_Y_031:92 mux2i_4_Y_031:93 750.493297
94 mux2i_4_Y_031:93 mux2i_4_Y_031:94 750.493297
95 mux2i_4_Y_031:94 mux2i_4_Y_031:95 750.493297
96 mux2i_4_Y_031:95 mux2i_4_Y_031:96 750.493297
97 mux2i_4_Y_031:96 mux2i_4_Y_031:97 750.493297
98 mux2i_4_Y_031:97 mux2i_4_Y_031:98 750.493297
99 mux2i_4_Y_031:98 mux2i_4_Y_031:99 750.493297
100 mux2i_4_Y_031:99 mux2i_4_Y_031:100 750.493297
101 mux2i_4_Y_031:100 mux2i_4_Y_031:101 750.493297
102 mux2i_4_Y_031:101 mux2i_4_Y_031:102 750.493297
103 mux2i_4_Y_031:102 mux2i_4_Y_031:103 750.493297
104 mux2i_4_Y_031:103 mux2i_4_Y_031:104 750.493297
105 mux2i_4_Y_031:104 mux2i_4_Y_031:105 750.493297
106 mux2i_4_Y_031:105 mux2i_4_Y_031:106 750.493297
107 mux2i_4_Y_031:106 mux2i_4_Y_031:107 750.493297
108 mux2i_4_Y_031:107 mux2i_4_Y_031:108 750.493297
109 mux2i_4_Y_031:108 mux2i_4_Y_031:109 750.493297
110 mux2i_4_Y_031:109 mux2i_4_Y_031:110 750.493297
111 mux2i_4_Y_031:110 mux2i_4_Y_031:111 750.493297
112 mux2i_4_Y_031:111 mux2i_4_Y_031:112 750.493297
113 mux2i_4_Y_031:112 u1:A 0
*END
