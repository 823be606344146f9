// Written by abceff nets -seed 1
// Case net mux2i_4_Y_036: mux2i_4 Y driving a chain of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_036"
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

*D_NET mux2i_4_Y_036 91.9084954
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_036:1 0.417765888
2 mux2i_4_Y_036:2 0.835531777
3 mux2i_4_Y_036:3 0.835531777
4 mux2i_4_Y_036:4 0.835531777
5 mux2i_4_Y_036:5 0.835531777
6 mux2i_4_Y_036:6 0.835531777
7 mux2i_4_Y_036:7 0.835531777
8 mux2i_4_Y_036:8 0.835531777
9 mux2i_4_Y_036:9 0.835531777
10 mux2i_4_Y_036:10 0.835531777
11 mux2i_4_Y_036:11 0.835531777
12 mux2i_4_Y_036:12 0.835531777
13 mux2i_4_Y_036:13 0.835531777
14 mux2i_4_Y_036:14 0.835531777
15 mux2i_4_Y_036:15 0.835531777
16 mux2i_4_Y_036:16 0.835531777
17 mux2i_4_Y_036:17 0.835531777
18 mux2i_4_Y_036:18 0.835531777
19 mux2i_4_Y_036:19 0.835531777
20 mux2i_4_Y_036:20 0.835531777
21 mux2i_4_Y_036:21 0.835531777
22 mux2i_4_Y_036:22 0.835531777
23 mux2i_4_Y_036:23 0.835531777
24 mux2i_4_Y_036:24 0.835531777
25 mux2i_4_Y_036:25 0.835531777
26 mux2i_4_Y_036:26 0.835531777
27 mux2i_4_Y_036:27 0.835531777
28 mux2i_4_Y_036:28 0.835531777
29 mux2i_4_Y_036:29 0.835531777
30 mux2i_4_Y_036:30 0.835531777
31 mux2i_4_Y_036:31 0.835531777
32 mux2i_4_Y_036:32 0.835531777
33 mux2i_4_Y_036:33 0.835531777
34 mux2i_4_Y_036:34 0.835531777
35 mux2i_4_Y_036:35 0.835531777
36 mux2i_4_Y_036:36 0.835531777
37 mux2i_4_Y_036:37 0.835531777
38 mux2i_4_Y_036:38 0.835531777
39 mux2i_4_Y_036:39 0.835531777
40 mux2i_4_Y_036:40 0.835531777
41 mux2i_4_Y_036:41 0.835531777
42 mux2i_4_Y_036:42 0.835531777
43 mux2i_4_Y_036:43 0.835531777
44 mux2i_4_Y_036:44 0.835531777
45 mux2i_4_Y_036:45 0.835531777
46 mux2i_4_Y_036:46 0.835531777
47 mux2i_4_Y_036:47 0.835531777
48 mux2i_4_Y_036:48 0.835531777
49 mux2i_4_Y_036:49 0.835531777
50 mux2i_4_Y_036:50 0.835531777
51 mux2i_4_Y_036:51 0.835531777
52 mux2i_4_Y_036:52 0.835531777
53 mux2i_4_Y_036:53 0.835531777
54 mux2i_4_Y_036:54 0.835531777
55 mux2i_4_Y_036:55 0.835531777
56 mux2i_4_Y_036:56 0.835531777
57 mux2i_4_Y_036:57 0.835531777
58 mux2i_4_Y_036:58 0.835531777
59 mux2i_4_Y_036:59 0.835531777
60 mux2i_4_Y_036:60 0.835531777
61 mux2i_4_Y_036:61 0.835531777
62 mux2i_4_Y_036:62 0.835531777
63 mux2i_4_Y_036:63 0.835531777
64 mux2i_4_Y_036:64 0.835531777
65 mux2i_4_Y_036:65 0.835531777
66 mux2i_4_Y_036:66 0.835531777
67 mux2i_4_Y_036:67 0.835531777
68 mux2i_4_Y_036:68 0.835531777
69 mux2i_4_Y_036:69 0.835531777
70 mux2i_4_Y_036:70 0.835531777
71 mux2i_4_Y_036:71 0.835531777
72 mux2i_4_Y_036:72 0.835531777
73 mux2i_4_Y_036:73 0.835531777
74 mux2i_4_Y_036:74 0.835531777
75 mux2i_4_Y_036:75 0.835531777
76 mux2i_4_Y_036:76 0.835531777
77 mux2i_4_Y_036:77 0.835531777
78 mux2i_4_Y_036:78 0.835531777
79 mux2i_4_Y_036:79 0.835531777
80 mux2i_4_Y_036:80 0.835531777
81 mux2i_4_Y_036:81 0.835531777
82 mux2i_4_Y_036:82 0.835531777
83 mux2i_4_Y_036:83 0.835531777
84 mux2i_4_Y_036:84 0.835531777
85 mux2i_4_Y_036:85 0.835531777
86 mux2i_4_Y_036:86 0.835531777
87 mux2i_4_Y_036:87 0.835531777
88 mux2i_4_Y_036:88 0.835531777
89 mux2i_4_Y_036:89 0.835531777
90 mux2i_4_Y_036:90 0.835531777
91 mux2i_4_Y_036:91 0.835531777
92 mux2i_4_Y_036:92 0.835531777
93 mux2i_4_Y_036:93 0.835531777
94 mux2i_4_Y_036:94 0.835531777
95 mux2i_4_Y_036:95 0.835531777
96 mux2i_4_Y_036:96 0.835531777
97 mux2i_4_Y_036:97 0.835531777
98 mux2i_4_Y_036:98 0.835531777
99 mux2i_4_Y_036:99 0.835531777
100 mux2i_4_Y_036:100 0.835531777
101 mux2i_4_Y_036:101 0.835531777
102 mux2i_4_Y_036:102 0.835531777
103 mux2i_4_Y_036:103 0.835531777
104 mux2i_4_Y_036:104 0.835531777
105 mux2i_4_Y_036:105 0.835531777
106 mux2i_4_Y_036:106 0.835531777
107 mux2i_4_Y_036:107 0.835531777
108 mux2i_4_Y_036:108 0.835531777
109 mux2i_4_Y_036:109 0.835531777
110 mux2i_4_Y_036:110 0.835531777
111 mux2i_4_Y_036:111 0.417765888
*RES
1 u0:Y mux2i_4_Y_036:1 0
2 mux2i_4_Y_036:1 mux2i_4_Y_036:2 8.80321355
3 mux2i_4_Y_036:2 mux2i_4_Y_036:3 8.80321355
4 mux2i_4_Y_036:3 mux2i_4_Y_036:4 8.80321355
5 mux2i_4_Y_036:4 mux2i_4_Y_036:5 8.80321355
6 mux2i_4_Y_036:5 mux2i_4_Y_036:6 8.80321355
7 mux2i_4_Y_036:6 mux2i_4_Y_036:7 8.80321355
8 mux2i_4_Y_036:7 mux2i_4_Y_036:8 8.80321355
9 mux2i_4_Y_036:8 mux2i_4_Y_036:9 8.80321355
10 mux2i_4_Y_036:9 mux2i_4_Y_036:10 8.80321355
11 mux2i_4_Y_036:10 mux2i_4_Y_036:11 8.80321355
12 mux2i_4_Y_036:11 mux2i_4_Y_036:12 8.80321355
13 mux2i_4_Y_036:12 mux2i_4_Y_036:13 8.80321355
14 mux2i_4_Y_036:13 mux2i_4_Y_036:14 8.80321355
15 mux2i_4_Y_036:14 mux2i_4_Y_036:15 8.80321355
16 mux2i_4_Y_036:15 mux2i_4_Y_036:16 8.80321355
17 mux2i_4_Y_036:16 mux2i_4_Y_036:17 8.80321355
18 mux2i_4_Y_036:17 mux2i_4_Y_036:18 8.80321355
19 mux2i_4_Y_036:18 mux2i_4_Y_036:19 8.80321355
20 mux2i_4_Y_036:19 mux2i_4_Y_036:20 8.80321355
21 mux2i_4_Y_036:20 mux2i_4_Y_036:21 8.80321355
22 mux2i_4_Y_036:21 mux2i_4_Y_036:22 8.80321355
23 mux2i_4_Y_036:22 mux2i_4_Y_036:23 8.80321355
24 mux2i_4_Y_036:23 mux2i_4_Y_036:24 8.80321355
25 mux2i_4_Y_036:24 mux2i_4_Y_036:25 8.80321355
26 mux2i_4_Y_036:25 mux2i_4_Y_036:26 8.80321355
27 mux2i_4_Y_036:26 mux2i_4_Y_036:27 8.80321355
28 mux2i_4_Y_036:27 mux2i_4_Y_036:28 8.80321355
29 mux2i_4_Y_036:28 mux2i_4_Y_036:29 8.80321355
30 mux2i_4_Y_036:29 mux2i_4_Y_036:30 8.80321355
31 mux2i_4_Y_036:30 mux2i_4_Y_036:31 8.80321355
32 mux2i_4_Y_036:31 mux2i_4_Y_036:32 8.80321355
33 mux2i_4_Y_036:32 mux2i_4_Y_036:33 8.80321355
34 mux2i_4_Y_036:33 mux2i_4_Y_036:34 8.80321355
35 mux2i_4_Y_036:34 mux2i_4_Y_036:35 8.80321355
36 mux2i_4_Y_036:35 mux2i_4_Y_036:36 8.80321355
37 mux2i_4_Y_036:36 mux2i_4_Y_036:37 8.80321355
38 mux2i_4_Y_036:37 mux2i_4_Y_036:38 8.80321355
39 mux2i_4_Y_036:38 mux2i_4_Y_036:39 8.80321355
40 mux2i_4_Y_036:39 mux2i_4_Y_036:40 8.80321355
41 mux2i_4_Y_036:40 mux2i_4_Y_036:41 8.80321355
42 mux2i_4_Y_036:41 mux2i_4_Y_036:42 8.80321355
43 mux2i_4_Y_036:42 mux2i_4_Y_036:43 8.80321355
44 mux2i_4_Y_036:43 mux2i_4_Y_036:44 8.80321355
45 mux2i_4_Y_036:44 mux2i_4_Y_036:45 8.80321355
46 mux2i_4_Y_036:45 mux2i_4_Y_036:46 8.80321355
47 mux2i_4_Y_036:46 mux2i_4_Y_036:47 8.80321355
48 mux2i_4_Y_036:47 mux2i_4_Y_036:48 8.80321355
49 mux2i_4_Y_036:48 mux2i_4_Y_036:49 8.80321355
50 mux2i_4_Y_036:49 mux2i_4_Y_036:50 8.80321355
51 mux2i_4_Y_036:50 mux2i_4_Y_036:51 8.80321355
52 mux2i_4_Y_036:51 mux2i_4_Y_036:52 8.80321355
53 mux2i_4_Y_036:52 mux2i_4_Y_036:53 8.80321355
54 mux2i_4_Y_036:53 mux2i_4_Y_036:54 8.80321355
55 mux2i_4_Y_036:54 mux2i_4_Y_036:55 8.80321355
56 mux2i_4_Y_036:55 mux2i_4_Y_036:56 8.80321355
57 mux2i_4_Y_036:56 u1:A 0
58 mux2i_4_Y_036:56 mux2i_4_Y_036:57 8.80321355
59 mux2i_4_Y_036:57 mux2i_4_Y_036:58 8.80321355
60 mux2i_4_Y_036:58 mux2i_4_Y_036:59 8.80321355
61 mux2i_4_Y_036:59 mux2i_4_Y_036:60 8.80321355
62 mux2i_4_Y_036:60 mux2i_4_Y_036:61 8.80321355
63 mux2i_4_Y_036:61 mux2i_4_Y_036:62 8.80321355
64 mux2i_4_Y_036:62 mux2i_4_Y_036:63 8.80321355
65 mux2i_4_Y_036:63 mux2i_4_Y_036:64 8.80321355
66 mux2i_4_Y_036:64 mux2i_4_Y_036:65 8.80321355
67 mux2i_4_Y_036:65 mux2i_4_Y_036:66 8.80321355
68 mux2i_4_Y_036:66 mux2i_4_Y_036:67 8.80321355
69 mux2i_4_Y_036:67 mux2i_4_Y_036:68 8.80321355
70 mux2i_4_Y_036:68 mux2i_4_Y_036:69 8.80321355
71 mux2i_4_Y_036:69 mux2i_4_Y_036:70 8.80321355
72 mux2i_4_Y_036:70 mux2i_4_Y_036:71 8.80321355
73 mux2i_4_Y_036:71 mux2i_4_Y_036:72 8.80321355
74 mux2i_4_Y_036:72 mux2i_4_Y_036:73 8.80321355
75 mux2i_4_Y_036:73 mux2i_4_Y_036:74 8.80321355
76 mux2i_4_Y_036:74 mux2i_4_Y_036:75 8.80321355
77 mux2i_4_Y_036:75 mux2i_4_Y_036:76 8.80321355
78 mux2i_4_Y_036:76 mux2i_4_Y_036:77 8.80321355
79 mux2i_4_Y_036:77 mux2i_4_Y_036:78 8.80321355
80 mux2i_4_Y_036:78 mux2i_4_Y_036:79 8.80321355
81 mux2i_4_Y_036:79 mux2i_4_Y_036:80 8.80321355
82 mux2i_4_Y_036:80 mux2i_4_Y_036:81 8.80321355
83 mux2i_4_Y_036:81 mux2i_4_Y_036:82 8.80321355
84 mux2i_4_Y_036:82 mux2i_4_Y_036:83 8.80321355
85 mux2i_4_Y_036:83 mux2i_4_Y_036:84 8.80321355
86 mux2i_4_Y_036:84 mux2i_4_Y_036:85 8.80321355
87 mux2i_4_Y_036:85 mux2i_4_Y_036:86 8.80321355
88 mux2i_4_Y_036:86 mux2i_4_Y_036:87 8.80321355
89 mux2i_4_Y_036:87 mux2i_4_Y_036:88 8.80321355
90 mux2i_4_Y_036:88 mux2i_4_Y_036:89 8.80321355
91 mux2i_4_Y_036:89 mux2i_4_Y_036:90 8.80321355
92 mux2i_4_Y_036:90 mux2i_4_Y_036:91 8.80321355
93 mux2i_4_Y_036:91 mux2i_4_Y_036:92 8.80321355
94 mux2i_4_Y_036:92 mux2i_4_Y_036:93 8.80321355
95 mux2i_4_Y_036:93 mux2i_4_Y_036:94 8.80321355
96 mux2i_4_Y_036:94 mux2i_4_Y_036:95 8.80321355
97 mux2i_4_Y_036:95 mux2i_4_Y_036:96 8.80321355
98 mux2i_4_Y_036:96 mux2i_4_Y_036:97 8.80321355
99 mux2i_4_Y_036:97 mux2i_4_Y_036:98 8.80321355
100 mux2i_4_Y_036:98 mux2i_4_Y_036:99 8.80321355
101 mux2i_4_Y_036:99 mux2i_4_Y_036:100 8.80321355
102 mux2i_4_Y_036:100 mux2i_4_Y_036:101 8.80321355
103 mux2i_4_Y_036:101 mux2i_4_Y_036:102 8.80321355
104 mux2i_4_Y_036:102 mux2i_4_Y_036:103 8.80321355
105 mux2i_4_Y_036:103 mux2i_4_Y_036:104 8.80321355
106 mux2i_4_Y_036:104 mux2i_4_Y_036:105 8.80321355
107 mux2i_4_Y_036:105 mux2i_4_Y_036:106 8.80321355
108 mux2i_4_Y_036:106 mux2i_4_Y_036:107 8.80321355
109 mux2i_4_Y_036:107 mux2i_4_Y_036:108 8.80321355
110 mux2i_4_Y_036:108 mux2i_4_Y_036:109 8.80321355
111 mux2i_4_Y_036:109 mux2i_4_Y_036:110 8.80321355
112 mux2i_4_Y_036:110 mux2i_4_Y_036:111 8.80321355
113 mux2i_4_Y_036:111 u2:A 0
*END
