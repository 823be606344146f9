// Written by abceff nets -seed 1
// Case net mux2i_4_Y_037: mux2i_4 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_037"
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

*D_NET mux2i_4_Y_037 98.0243797
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_037:1 0.875217676
2 mux2i_4_Y_037:2 0.875217676
3 mux2i_4_Y_037:3 0.875217676
4 mux2i_4_Y_037:4 0.875217676
5 mux2i_4_Y_037:5 0.875217676
6 mux2i_4_Y_037:6 0.875217676
7 mux2i_4_Y_037:7 0.875217676
8 mux2i_4_Y_037:8 0.875217676
9 mux2i_4_Y_037:9 0.875217676
10 mux2i_4_Y_037:10 0.875217676
11 mux2i_4_Y_037:11 0.875217676
12 mux2i_4_Y_037:12 0.875217676
13 mux2i_4_Y_037:13 0.875217676
14 mux2i_4_Y_037:14 0.875217676
15 mux2i_4_Y_037:15 0.875217676
16 mux2i_4_Y_037:16 0.875217676
17 mux2i_4_Y_037:17 0.875217676
18 mux2i_4_Y_037:18 0.875217676
19 mux2i_4_Y_037:19 0.875217676
20 mux2i_4_Y_037:20 0.875217676
21 mux2i_4_Y_037:21 0.875217676
22 mux2i_4_Y_037:22 0.875217676
23 mux2i_4_Y_037:23 0.875217676
24 mux2i_4_Y_037:24 0.875217676
25 mux2i_4_Y_037:25 0.875217676
26 mux2i_4_Y_037:26 0.875217676
27 mux2i_4_Y_037:27 0.875217676
28 mux2i_4_Y_037:28 0.875217676
29 mux2i_4_Y_037:29 0.875217676
30 mux2i_4_Y_037:30 0.875217676
31 mux2i_4_Y_037:31 0.875217676
32 mux2i_4_Y_037:32 0.875217676
33 mux2i_4_Y_037:33 0.875217676
34 mux2i_4_Y_037:34 0.875217676
35 mux2i_4_Y_037:35 0.875217676
36 mux2i_4_Y_037:36 0.875217676
37 mux2i_4_Y_037:37 0.875217676
38 mux2i_4_Y_037:38 0.875217676
39 mux2i_4_Y_037:39 0.875217676
40 mux2i_4_Y_037:40 0.875217676
41 mux2i_4_Y_037:41 0.875217676
42 mux2i_4_Y_037:42 0.875217676
43 mux2i_4_Y_037:43 0.875217676
44 mux2i_4_Y_037:44 0.875217676
45 mux2i_4_Y_037:45 0.875217676
46 mux2i_4_Y_037:46 0.875217676
47 mux2i_4_Y_037:47 0.875217676
48 mux2i_4_Y_037:48 0.875217676
49 mux2i_4_Y_037:49 0.875217676
50 mux2i_4_Y_037:50 0.875217676
51 mux2i_4_Y_037:51 0.875217676
52 mux2i_4_Y_037:52 0.875217676
53 mux2i_4_Y_037:53 0.875217676
54 mux2i_4_Y_037:54 0.875217676
55 mux2i_4_Y_037:55 0.875217676
56 mux2i_4_Y_037:56 0.875217676
57 mux2i_4_Y_037:57 0.437608838
58 mux2i_4_Y_037:58 0.875217676
59 mux2i_4_Y_037:59 0.875217676
60 mux2i_4_Y_037:60 0.875217676
61 mux2i_4_Y_037:61 0.875217676
62 mux2i_4_Y_037:62 0.875217676
63 mux2i_4_Y_037:63 0.875217676
64 mux2i_4_Y_037:64 0.875217676
65 mux2i_4_Y_037:65 0.875217676
66 mux2i_4_Y_037:66 0.875217676
67 mux2i_4_Y_037:67 0.875217676
68 mux2i_4_Y_037:68 0.875217676
69 mux2i_4_Y_037:69 0.875217676
70 mux2i_4_Y_037:70 0.875217676
71 mux2i_4_Y_037:71 0.875217676
72 mux2i_4_Y_037:72 0.875217676
73 mux2i_4_Y_037:73 0.875217676
74 mux2i_4_Y_037:74 0.875217676
75 mux2i_4_Y_037:75 0.875217676
76 mux2i_4_Y_037:76 0.875217676
77 mux2i_4_Y_037:77 0.875217676
78 mux2i_4_Y_037:78 0.875217676
79 mux2i_4_Y_037:79 0.875217676
80 mux2i_4_Y_037:80 0.875217676
81 mux2i_4_Y_037:81 0.875217676
82 mux2i_4_Y_037:82 0.875217676
83 mux2i_4_Y_037:83 0.875217676
84 mux2i_4_Y_037:84 0.875217676
85 mux2i_4_Y_037:85 0.875217676
86 mux2i_4_Y_037:86 0.875217676
87 mux2i_4_Y_037:87 0.875217676
88 mux2i_4_Y_037:88 0.875217676
89 mux2i_4_Y_037:89 0.875217676
90 mux2i_4_Y_037:90 0.875217676
91 mux2i_4_Y_037:91 0.875217676
92 mux2i_4_Y_037:92 0.875217676
93 mux2i_4_Y_037:93 0.875217676
94 mux2i_4_Y_037:94 0.875217676
95 mux2i_4_Y_037:95 0.875217676
96 mux2i_4_Y_037:96 0.875217676
97 mux2i_4_Y_037:97 0.875217676
98 mux2i_4_Y_037:98 0.875217676
99 mux2i_4_Y_037:99 0.875217676
100 mux2i_4_Y_037:100 0.875217676
101 mux2i_4_Y_037:101 0.875217676
102 mux2i_4_Y_037:102 0.875217676
103 mux2i_4_Y_037:103 0.875217676
104 mux2i_4_Y_037:104 0.875217676
105 mux2i_4_Y_037:105 0.875217676
106 mux2i_4_Y_037:106 0.875217676
107 mux2i_4_Y_037:107 0.875217676
108 mux2i_4_Y_037:108 0.875217676
109 mux2i_4_Y_037:109 0.875217676
110 mux2i_4_Y_037:110 0.875217676
111 mux2i_4_Y_037:111 0.875217676
112 mux2i_4_Y_037:112 0.875217676
113 mux2i_4_Y_037:113 0.437608838
*RES
1 u0:Y mux2i_4_Y_037:1 0
2 mux2i_4_Y_037:1 mux2i_4_Y_037:2 751.567615
3 mux2i_4_Y_037:2 mux2i_4_Y_037:3 751.567615
4 mux2i_4_Y_037:3 mux2i_4_Y_037:4 751.567615
5 mux2i_4_Y_037:4 mux2i_4_Y_037:5 751.567615
6 mux2i_4_Y_037:5 mux2i_4_Y_037:6 751.567615
7 mux2i_4_Y_037:6 mux2i_4_Y_037:7 751.567615
8 mux2i_4_Y_037:7 mux2i_4_Y_037:8 751.567615
9 mux2i_4_Y_037:8 mux2i_4_Y_037:9 751.567615
10 mux2i_4_Y_037:9 mux2i_4_Y_037:10 751.567615
11 mux2i_4_Y_037:10 mux2i_4_Y_037:11 751.567615
12 mux2i_4_Y_037:11 mux2i_4_Y_037:12 751.567615
13 mux2i_4_Y_037:12 mux2i_4_Y_037:13 751.567615
14 mux2i_4_Y_037:13 mux2i_4_Y_037:14 751.567615
15 mux2i_4_Y_037:14 mux2i_4_Y_037:15 751.567615
16 mux2i_4_Y_037:15 mux2i_4_Y_037:16 751.567615
17 mux2i_4_Y_037:16 mux2i_4_Y_037:17 751.567615
18 mux2i_4_Y_037:17 mux2i_4_Y_037:18 751.567615
19 mux2i_4_Y_037:18 mux2i_4_Y_037:19 751.567615
20 mux2i_4_Y_037:19 mux2i_4_Y_037:20 751.567615
21 mux2i_4_Y_037:20 mux2i_4_Y_037:21 751.567615
22 mux2i_4_Y_037:21 mux2i_4_Y_037:22 751.567615
23 mux2i_4_Y_037:22 mux2i_4_Y_037:23 751.567615
24 mux2i_4_Y_037:23 mux2i_4_Y_037:24 751.567615
25 mux2i_4_Y_037:24 mux2i_4_Y_037:25 751.567615
26 mux2i_4_Y_037:25 mux2i_4_Y_037:26 751.567615
27 mux2i_4_Y_037:26 mux2i_4_Y_037:27 751.567615
28 mux2i_4_Y_037:27 mux2i_4_Y_037:28 751.567615
29 mux2i_4_Y_037:28 mux2i_4_Y_037:29 751.567615
30 mux2i_4_Y_037:29 mux2i_4_Y_037:30 751.567615
31 mux2i_4_Y_037:30 mux2i_4_Y_037:31 751.567615
32 mux2i_4_Y_037:31 mux2i_4_Y_037:32 751.567615
33 mux2i_4_Y_037:32 mux2i_4_Y_037:33 751.567615
34 mux2i_4_Y_037:33 mux2i_4_Y_037:34 751.567615
35 mux2i_4_Y_037:34 mux2i_4_Y_037:35 751.567615
36 mux2i_4_Y_037:35 mux2i_4_Y_037:36 751.567615
37 mux2i_4_Y_037:36 mux2i_4_Y_037:37 751.567615
38 mux2i_4_Y_037:37 mux2i_4_Y_037:38 751.567615
39 mux2i_4_Y_037:38 mux2i_4_Y_037:39 751.567615
40 mux2i_4_Y_037:39 mux2i_4_Y_037:40 751.567615
41 mux2i_4_Y_037:40 mux2i_4_Y_037:41 751.567615
42 mux2i_4_Y_037:41 mux2i_4_Y_037:42 751.567615
43 mux2i_4_Y_037:42 mux2i_4_Y_037:43 751.567615
44 mux2i_4_Y_037:43 mux2i_4_Y_037:44 751.567615
45 mux2i_4_Y_037:44 mux2i_4_Y_037:45 751.567615
46 mux2i_4_Y_037:45 mux2i_4_Y_037:46 751.567615
47 mux2i_4_Y_037:46 mux2i_4_Y_037:47 751.567615
48 mux2i_4_Y_037:47 mux2i_4_Y_037:48 751.567615
49 mux2i_4_Y_037:48 mux2i_4_Y_037:49 751.567615
50 mux2i_4_Y_037:49 mux2i_4_Y_037:50 751.567615
51 mux2i_4_Y_037:50 mux2i_4_Y_037:51 751.567615
52 mux2i_4_Y_037:51 mux2i_4_Y_037:52 751.567615
53 mux2i_4_Y_037:52 mux2i_4_Y_037:53 751.567615
54 mux2i_4_Y_037:53 mux2i_4_Y_037:54 751.567615
55 mux2i_4_Y_037:54 mux2i_4_Y_037:55 751.567615
56 mux2i_4_Y_037:55 mux2i_4_Y_037:56 751.567615
57 mux2i_4_Y_037:56 mux2i_4_Y_037:57 751.567615
58 mux2i_4_Y_037:57 u1:B 0
59 mux2i_4_Y_037:1 mux2i_4_Y_037:58 751.567615
60 mux2i_4_Y_037:58 mux2i_4_Y_037:59 751.567615
61 mux2i_4_Y_037:59 mux2i_4_Y_037:60 751.567615
62 mux2i_4_Y_037:60 mux2i_4_Y_037:61 751.567615
63 mux2i_4_Y_037:61 mux2i_4_Y_037:62 751.567615
64 mux2i_4_Y_037:62 mux2i_4_Y_037:63 751.567615
65 mux2i_4_Y_037:63 mux2i_4_Y_037:64 751.567615
66 mux2i_4_Y_037:64 mux2i_4_Y_037:65 751.567615
67 mux2i_4_Y_037:65 mux2i_4_Y_037:66 751.567615
68 mux2i_4_Y_037:66 mux2i_4_Y_037:67 751.567615
69 mux2i_4_Y_037:67 mux2i_4_Y_037:68 751.567615
70 mux2i_4_Y_037:68 mux2i_4_Y_037:69 751.567615
71 mux2i_4_Y_037:69 mux2i_4_Y_037:70 751.567615
72 mux2i_4_Y_037:70 mux2i_4_Y_037:71 751.567615
73 mux2i_4_Y_037:71 mux2i_4_Y_037:72 751.567615
74 mux2i_4_Y_037:72 mux2i_4_Y_037:73 751.567615
75 mux2i_4_Y_037:73 mux2i_4_Y_037:74 751.567615
76 mux2i_4_Y_037:74 mux2i_4_Y_037:75 751.567615
77 mux2i_4_Y_037:75 mux2i_4_Y_037:76 751.567615
78 mux2i_4_Y_037:76 mux2i_4_Y_037:77 751.567615
79 mux2i_4_Y_037:77 mux2i_4_Y_037:78 751.567615
80 mux2i_4_Y_037:78 mux2i_4_Y_037:79 751.567615
81 mux2i_4_Y_037:79 mux2i_4_Y_037:80 751.567615
82 mux2i_4_Y_037:80 mux2i_4_Y_037:81 751.567615
83 mux2i_4_Y_037:81 mux2i_4_Y_037:82 751.567615
84 mux2i_4_Y_037:82 mux2i_4_Y_037:83 751.567615
85 mux2i_4_Y_037:83 mux2i_4_Y_037:84 751.567615
86 mux2i_4_Y_037:84 mux2i_4_Y_037:85 751.567615
87 mux2i_4_Y_037:85 mux2i_4_Y_037:86 751.567615
88 mux2i_4_Y_037:86 mux2i_4_Y_037:87 751.567615
89 mux2i_4_Y_037:87 mux2i_4_Y_037:88 751.567615
90 mux2i_4_Y_037:88 mux2i_4_Y_037:89 751.567615
91 mux2i_4_Y_037:89 mux2i_4_Y_037:90 751.567615
92 mux2i_4_Y_037:90 mux2i_4_Y_037:91 751.567615
93 mux2i_4_Y_037:91 mux2i_4_Y_037:92 751.567615
94 mux2i_4_Y_037:92 mux2i_4_Y_037:93 751.567615
95 mux2i_4_Y_037:93 mux2i_4_Y_037:94 751.567615
96 mux2i_4_Y_037:94 mux2i_4_Y_037:95 751.567615
97 mux2i_4_Y_037:95 mux2i_4_Y_037:96 751.567615
98 mux2i_4_Y_037:96 mux2i_4_Y_037:97 751.567615
99 mux2i_4_Y_037:97 mux2i_4_Y_037:98 751.567615
100 mux2i_4_Y_037:98 mux2i_4_Y_037:99 751.567615
101 mux2i_4_Y_037:99 mux2i_4_Y_037:100 751.567615
102 mux2i_4_Y_037:100 mux2i_4_Y_037:101 751.567615
103 mux2i_4_Y_037:101 mux2i_4_Y_037:102 751.567615
104 mux2i_4_Y_037:102 mux2i_4_Y_037:103 751.567615
105 mux2i_4_Y_037:103 mux2i_4_Y_037:104 751.567615
106 mux2i_4_Y_037:104 mux2i_4_Y_037:105 751.567615
107 mux2i_4_Y_037:105 mux2i_4_Y_037:106 751.567615
108 mux2i_4_Y_037:106 mux2i_4_Y_037:107 751.567615
109 mux2i_4_Y_037:107 mux2i_4_Y_037:108 751.567615
110 mux2i_4_Y_037:108 mux2i_4_Y_037:109 751.567615
111 mux2i_4_Y_037:109 mux2i_4_Y_037:110 751.567615
112 mux2i_4_Y_037:110 mux2i_4_Y_037:111 751.567615
113 mux2i_4_Y_037:111 mux2i_4_Y_037:112 751.567615
114 mux2i_4_Y_037:112 mux2i_4_Y_037:113 751.567615
115 mux2i_4_Y_037:113 u2:B 0
*END
