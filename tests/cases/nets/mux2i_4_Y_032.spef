// Written by abceff nets -seed 1
// Case net mux2i_4_Y_032: mux2i_4 Y driving a chain of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_032"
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

*D_NET mux2i_4_Y_032 94.7657403
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_032:1 0.423061341
2 mux2i_4_Y_032:2 0.846122682
3 mux2i_4_Y_032:3 0.846122682
4 mux2i_4_Y_032:4 0.846122682
5 mux2i_4_Y_032:5 0.846122682
6 mux2i_4_Y_032:6 0.846122682
7 mux2i_4_Y_032:7 0.846122682
8 mux2i_4_Y_032:8 0.846122682
9 mux2i_4_Y_032:9 0.846122682
10 mux2i_4_Y_032:10 0.846122682
11 mux2i_4_Y_032:11 0.846122682
12 mux2i_4_Y_032:12 0.846122682
13 mux2i_4_Y_032:13 0.846122682
14 mux2i_4_Y_032:14 0.846122682
15 mux2i_4_Y_032:15 0.846122682
16 mux2i_4_Y_032:16 0.846122682
17 mux2i_4_Y_032:17 0.846122682
18 mux2i_4_Y_032:18 0.846122682
19 mux2i_4_Y_032:19 0.846122682
20 mux2i_4_Y_032:20 0.846122682
21 mux2i_4_Y_032:21 0.846122682
22 mux2i_4_Y_032:22 0.846122682
23 mux2i_4_Y_032:23 0.846122682
24 mux2i_4_Y_032:24 0.846122682
25 mux2i_4_Y_032:25 0.846122682
26 mux2i_4_Y_032:26 0.846122682
27 mux2i_4_Y_032:27 0.846122682
28 mux2i_4_Y_032:28 0.846122682
29 mux2i_4_Y_032:29 0.846122682
30 mux2i_4_Y_032:30 0.846122682
31 mux2i_4_Y_032:31 0.846122682
32 mux2i_4_Y_032:32 0.846122682
33 mux2i_4_Y_032:33 0.846122682
34 mux2i_4_Y_032:34 0.846122682
35 mux2i_4_Y_032:35 0.846122682
36 mux2i_4_Y_032:36 0.846122682
37 mux2i_4_Y_032:37 0.846122682
38 mux2i_4_Y_032:38 0.846122682
39 mux2i_4_Y_032:39 0.846122682
40 mux2i_4_Y_032:40 0.846122682
41 mux2i_4_Y_032:41 0.846122682
42 mux2i_4_Y_032:42 0.846122682
43 mux2i_4_Y_032:43 0.846122682
44 mux2i_4_Y_032:44 0.846122682
45 mux2i_4_Y_032:45 0.846122682
46 mux2i_4_Y_032:46 0.846122682
47 mux2i_4_Y_032:47 0.846122682
48 mux2i_4_Y_032:48 0.846122682
49 mux2i_4_Y_032:49 0.846122682
50 mux2i_4_Y_032:50 0.846122682
51 mux2i_4_Y_032:51 0.846122682
52 mux2i_4_Y_032:52 0.846122682
53 mux2i_4_Y_032:53 0.846122682
54 mux2i_4_Y_032:54 0.846122682
55 mux2i_4_Y_032:55 0.846122682
56 mux2i_4_Y_032:56 0.846122682
57 mux2i_4_Y_032:57 0.846122682
58 mux2i_4_Y_032:58 0.846122682
59 mux2i_4_Y_032:59 0.846122682
60 mux2i_4_Y_032:60 0.846122682
61 mux2i_4_Y_032:61 0.846122682
62 mux2i_4_Y_032:62 0.846122682
63 mux2i_4_Y_032:63 0.846122682
64 mux2i_4_Y_032:64 0.846122682
65 mux2i_4_Y_032:65 0.846122682
66 mux2i_4_Y_032:66 0.846122682
67 mux2i_4_Y_032:67 0.846122682
68 mux2i_4_Y_032:68 0.846122682
69 mux2i_4_Y_032:69 0.846122682
70 mux2i_4_Y_032:70 0.846122682
71 mux2i_4_Y_032:71 0.846122682
72 mux2i_4_Y_032:72 0.846122682
73 mux2i_4_Y_032:73 0.846122682
74 mux2i_4_Y_032:74 0.846122682
75 mux2i_4_Y_032:75 0.846122682
76 mux2i_4_Y_032:76 0.846122682
77 mux2i_4_Y_032:77 0.846122682
78 mux2i_4_Y_032:78 0.846122682
79 mux2i_4_Y_032:79 0.846122682
80 mux2i_4_Y_032:80 0.846122682
81 mux2i_4_Y_032:81 0.846122682
82 mux2i_4_Y_032:82 0.846122682
83 mux2i_4_Y_032:83 0.846122682
84 mux2i_4_Y_032:84 0.846122682
85 mux2i_4_Y_032:85 0.846122682
86 mux2i_4_Y_032:86 0.846122682
87 mux2i_4_Y_032:87 0.846122682
88 mux2i_4_Y_032:88 0.846122682
89 mux2i_4_Y_032:89 0.846122682
90 mux2i_4_Y_032:90 0.846122682
91 mux2i_4_Y_032:91 0.846122682
92 mux2i_4_Y_032:92 0.846122682
93 mux2i_4_Y_032:93 0.846122682
94 mux2i_4_Y_032:94 0.846122682
95 mux2i_4_Y_032:95 0.846122682
96 mux2i_4_Y_032:96 0.846122682
97 mux2i_4_Y_032:97 0.846122682
98 mux2i_4_Y_032:98 0.846122682
99 mux2i_4_Y_032:99 0.846122682
100 mux2i_4_Y_032:100 0.846122682
101 mux2i_4_Y_032:101 0.846122682
102 mux2i_4_Y_032:102 0.846122682
103 mux2i_4_Y_032:103 0.846122682
104 mux2i_4_Y_032:104 0.846122682
105 mux2i_4_Y_032:105 0.846122682
106 mux2i_4_Y_032:106 0.846122682
107 mux2i_4_Y_032:107 0.846122682
108 mux2i_4_Y_032:108 0.846122682
109 mux2i_4_Y_032:109 0.846122682
110 mux2i_4_Y_032:110 0.846122682
111 mux2i_4_Y_032:111 0.846122682
112 mux2i_4_Y_032:112 0.846122682
113 mux2i_4_Y_032:113 0.423061341
*RES
1 u0:Y mux2i_4_Y_032:1 0
2 mux2i_4_Y_032:1 mux2i_4_Y_032:2 726.583138
3 mux2i_4_Y_032:2 mux2i_4_Y_032:3 726.583138
4 mux2i_4_Y_032:3 mux2i_4_Y_032:4 726.583138
5 mux2i_4_Y_032:4 mux2i_4_Y_032:5 726.583138
6 mux2i_4_Y_032:5 mux2i_4_Y_032:6 726.583138
7 mux2i_4_Y_032:6 mux2i_4_Y_032:7 726.583138
8 mux2i_4_Y_032:7 mux2i_4_Y_032:8 726.583138
9 mux2i_4_Y_032:8 mux2i_4_Y_032:9 726.583138
10 mux2i_4_Y_032:9 mux2i_4_Y_032:10 726.583138
11 mux2i_4_Y_032:10 mux2i_4_Y_032:11 726.583138
12 mux2i_4_Y_032:11 mux2i_4_Y_032:12 726.583138
13 mux2i_4_Y_032:12 mux2i_4_Y_032:13 726.583138
14 mux2i_4_Y_032:13 mux2i_4_Y_032:14 726.583138
15 mux2i_4_Y_032:14 mux2i_4_Y_032:15 726.583138
16 mux2i_4_Y_032:15 mux2i_4_Y_032:16 726.583138
17 mux2i_4_Y_032:16 mux2i_4_Y_032:17 726.583138
18 mux2i_4_Y_032:17 mux2i_4_Y_032:18 726.583138
19 mux2i_4_Y_032:18 mux2i_4_Y_032:19 726.583138
20 mux2i_4_Y_032:19 mux2i_4_Y_032:20 726.583138
21 mux2i_4_Y_032:20 mux2i_4_Y_032:21 726.583138
22 mux2i_4_Y_032:21 mux2i_4_Y_032:22 726.583138
23 mux2i_4_Y_032:22 mux2i_4_Y_032:23 726.583138
24 mux2i_4_Y_032:23 mux2i_4_Y_032:24 726.583138
25 mux2i_4_Y_032:24 mux2i_4_Y_032:25 726.583138
26 mux2i_4_Y_032:25 mux2i_4_Y_032:26 726.583138
27 mux2i_4_Y_032:26 mux2i_4_Y_032:27 726.583138
28 mux2i_4_Y_032:27 mux2i_4_Y_032:28 726.583138
29 mux2i_4_Y_032:28 mux2i_4_Y_032:29 726.583138
30 mux2i_4_Y_032:29 u1:A 0
31 mux2i_4_Y_032:29 mux2i_4_Y_032:30 726.583138
32 mux2i_4_Y_032:30 mux2i_4_Y_032:31 726.583138
33 mux2i_4_Y_032:31 mux2i_4_Y_032:32 726.583138
34 mux2i_4_Y_032:32 mux2i_4_Y_032:33 726.583138
35 mux2i_4_Y_032:33 mux2i_4_Y_032:34 726.583138
36 mux2i_4_Y_032:34 mux2i_4_Y_032:35 726.583138
37 mux2i_4_Y_032:35 mux2i_4_Y_032:36 726.583138
38 mux2i_4_Y_032:36 mux2i_4_Y_032:37 726.583138
39 mux2i_4_Y_032:37 mux2i_4_Y_032:38 726.583138
40 mux2i_4_Y_032:38 mux2i_4_Y_032:39 726.583138
41 mux2i_4_Y_032:39 mux2i_4_Y_032:40 726.583138
42 mux2i_4_Y_032:40 mux2i_4_Y_032:41 726.583138
43 mux2i_4_Y_032:41 mux2i_4_Y_032:42 726.583138
44 mux2i_4_Y_032:42 mux2i_4_Y_032:43 726.583138
45 mux2i_4_Y_032:43 mux2i_4_Y_032:44 726.583138
46 mux2i_4_Y_032:44 mux2i_4_Y_032:45 726.583138
47 mux2i_4_Y_032:45 mux2i_4_Y_032:46 726.583138
48 mux2i_4_Y_032:46 mux2i_4_Y_032:47 726.583138
49 mux2i_4_Y_032:47 mux2i_4_Y_032:48 726.583138
50 mux2i_4_Y_032:48 mux2i_4_Y_032:49 726.583138
51 mux2i_4_Y_032:49 mux2i_4_Y_032:50 726.583138
52 mux2i_4_Y_032:50 mux2i_4_Y_032:51 726.583138
53 mux2i_4_Y_032:51 mux2i_4_Y_032:52 726.583138
54 mux2i_4_Y_032:52 mux2i_4_Y_032:53 726.583138
55 mux2i_4_Y_032:53 mux2i_4_Y_032:54 726.583138
56 mux2i_4_Y_032:54 mux2i_4_Y_032:55 726.583138
57 mux2i_4_Y_032:55 mux2i_4_Y_032:56 726.583138
58 mux2i_4_Y_032:56 mux2i_4_Y_032:57 726.583138
59 mux2i_4_Y_032:57 u2:B 0
60 mux2i_4_Y_032:57 mux2i_4_Y_032:58 726.583138
61 mux2i_4_Y_032:58 mux2i_4_Y_032:59 726.583138
62 mux2i_4_Y_032:59 mux2i_4_Y_032:60 726.583138
63 mux2i_4_Y_032:60 mux2i_4_Y_032:61 726.583138
64 mux2i_4_Y_032:61 mux2i_4_Y_032:62 726.583138
65 mux2i_4_Y_032:62 mux2i_4_Y_032:63 726.583138
66 mux2i_4_Y_032:63 mux2i_4_Y_032:64 726.583138
67 mux2i_4_Y_032:64 mux2i_4_Y_032:65 726.583138
68 mux2i_4_Y_032:65 mux2i_4_Y_032:66 726.583138
69 mux2i_4_Y_032:66 mux2i_4_Y_032:67 726.583138
70 mux2i_4_Y_032:67 mux2i_4_Y_032:68 726.583138
71 mux2i_4_Y_032:68 mux2i_4_Y_032:69 726.583138
72 mux2i_4_Y_032:69 mux2i_4_Y_032:70 726.583138
73 mux2i_4_Y_032:70 mux2i_4_Y_032:71 726.583138
74 mux2i_4_Y_032:71 mux2i_4_Y_032:72 726.583138
75 mux2i_4_Y_032:72 mux2i_4_Y_032:73 726.583138
76 mux2i_4_Y_032:73 mux2i_4_Y_032:74 726.583138
77 mux2i_4_Y_032:74 mux2i_4_Y_032:75 726.583138
78 mux2i_4_Y_032:75 mux2i_4_Y_032:76 726.583138
79 mux2i_4_Y_032:76 mux2i_4_Y_032:77 726.583138
80 mux2i_4_Y_032:77 mux2i_4_Y_032:78 726.583138
81 mux2i_4_Y_032:78 mux2i_4_Y_032:79 726.583138
82 mux2i_4_Y_032:79 mux2i_4_Y_032:80 726.583138
83 mux2i_4_Y_032:80 mux2i_4_Y_032:81 726.583138
84 mux2i_4_Y_032:81 mux2i_4_Y_032:82 726.583138
85 mux2i_4_Y_032:82 mux2i_4_Y_032:83 726.583138
86 mux2i_4_Y_032:83 mux2i_4_Y_032:84 726.583138
87 mux2i_4_Y_032:84 mux2i_4_Y_032:85 726.583138
88 mux2i_4_Y_032:85 u3:B 0
89 mux2i_4_Y_032:85 mux2i_4_Y_032:86 726.583138
90 mux2i_4_Y_032:86 mux2i_4_Y_032:87 726.583138
91 mux2i_4_Y_032:87 mux2i_4_Y_032:88 726.583138
92 mux2i_4_Y_032:88 mux2i_4_Y_032:89 726.583138
93 mux2i_4_Y_032:89 mux2i_4_Y_032:90 726.583138
94 mux2i_4_Y_032:90 mux2i_4_Y_032:91 726.583138
95 mux2i_4_Y_032:91 mux2i_4_Y_032:92 726.583138
96 mux2i_4_Y_032:92 mux2i_4_Y_032:93 726.583138
97 mux2i_4_Y_032:93 mux2i_4_Y_032:94 726.583138
98 mux2i_4_Y_032:94 mux2i_4_Y_032:95 726.583138
99 mux2i_4_Y_032:95 mux2i_4_Y_032:96 726.583138
100 mux2i_4_Y_032:96 mux2i_4_Y_032:97 726.583138
101 mux2i_4_Y_032:97 mux2i_4_Y_032:98 726.583138
102 mux2i_4_Y_032:98 mux2i_4_Y_032:99 726.583138
103 mux2i_4_Y_032:99 mux2i_4_Y_032:100 726.583138
104 mux2i_4_Y_032:100 mux2i_4_Y_032:101 726.583138
105 mux2i_4_Y_032:101 mux2i_4_Y_032:102 726.583138
106 mux2i_4_Y_032:102 mux2i_4_Y_032:103 726.583138
107 mux2i_4_Y_032:103 mux2i_4_Y_032:104 726.583138
108 mux2i_4_Y_032:104 mux2i_4_Y_032:105 726.583138
109 mux2i_4_Y_032:105 mux2i_4_Y_032:106 726.583138
110 mux2i_4_Y_032:106 mux2i_4_Y_032:107 726.583138
111 mux2i_4_Y_032:107 mux2i_4_Y_032:108 726.583138
112 mux2i_4_Y_032:108 mux2i_4_Y_032:109 726.583138
113 mux2i_4_Y_032:109 mux2i_4_Y_032:110 726.583138
114 mux2i_4_Y_032:110 mux2i_4_Y_032:111 726.583138
115 mux2i_4_Y_032:111 mux2i_4_Y_032:112 726.583138
116 mux2i_4_Y_032:112 mux2i_4_Y_032:113 726.583138
117 mux2i_4_Y_032:113 u4:B 0
*END
