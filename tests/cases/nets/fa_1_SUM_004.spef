// Written by abceff nets -seed 1
// Case net fa_1_SUM_004: fa_1 SUM driving a star of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_004"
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

*D_NET fa_1_SUM_004 94.1773501
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_004:1 0.840869198
2 fa_1_SUM_004:2 0.840869198
3 fa_1_SUM_004:3 0.840869198
4 fa_1_SUM_004:4 0.840869198
5 fa_1_SUM_004:5 0.840869198
6 fa_1_SUM_004:6 0.840869198
7 fa_1_SUM_004:7 0.840869198
8 fa_1_SUM_004:8 0.840869198
9 fa_1_SUM_004:9 0.840869198
10 fa_1_SUM_004:10 0.840869198
11 fa_1_SUM_004:11 0.840869198
12 fa_1_SUM_004:12 0.840869198
13 fa_1_SUM_004:13 0.840869198
14 fa_1_SUM_004:14 0.840869198
15 fa_1_SUM_004:15 0.840869198
16 fa_1_SUM_004:16 0.840869198
17 fa_1_SUM_004:17 0.840869198
18 fa_1_SUM_004:18 0.840869198
19 fa_1_SUM_004:19 0.840869198
20 fa_1_SUM_004:20 0.840869198
21 fa_1_SUM_004:21 0.840869198
22 fa_1_SUM_004:22 0.840869198
23 fa_1_SUM_004:23 0.840869198
24 fa_1_SUM_004:24 0.840869198
25 fa_1_SUM_004:25 0.840869198
26 fa_1_SUM_004:26 0.840869198
27 fa_1_SUM_004:27 0.840869198
28 fa_1_SUM_004:28 0.840869198
29 fa_1_SUM_004:29 0.840869198
30 fa_1_SUM_004:30 0.840869198
31 fa_1_SUM_004:31 0.840869198
32 fa_1_SUM_004:32 0.840869198
33 fa_1_SUM_004:33 0.840869198
34 fa_1_SUM_004:34 0.840869198
35 fa_1_SUM_004:35 0.840869198
36 fa_1_SUM_004:36 0.840869198
37 fa_1_SUM_004:37 0.840869198
38 fa_1_SUM_004:38 0.840869198
39 fa_1_SUM_004:39 0.840869198
40 fa_1_SUM_004:40 0.840869198
41 fa_1_SUM_004:41 0.840869198
42 fa_1_SUM_004:42 0.840869198
43 fa_1_SUM_004:43 0.840869198
44 fa_1_SUM_004:44 0.840869198
45 fa_1_SUM_004:45 0.840869198
46 fa_1_SUM_004:46 0.840869198
47 fa_1_SUM_004:47 0.840869198
48 fa_1_SUM_004:48 0.840869198
49 fa_1_SUM_004:49 0.840869198
50 fa_1_SUM_004:50 0.840869198
51 fa_1_SUM_004:51 0.840869198
52 fa_1_SUM_004:52 0.840869198
53 fa_1_SUM_004:53 0.840869198
54 fa_1_SUM_004:54 0.840869198
55 fa_1_SUM_004:55 0.840869198
56 fa_1_SUM_004:56 0.840869198
57 fa_1_SUM_004:57 0.420434599
58 fa_1_SUM_004:58 0.840869198
59 fa_1_SUM_004:59 0.840869198
60 fa_1_SUM_004:60 0.840869198
61 fa_1_SUM_004:61 0.840869198
62 fa_1_SUM_004:62 0.840869198
63 fa_1_SUM_004:63 0.840869198
64 fa_1_SUM_004:64 0.840869198
65 fa_1_SUM_004:65 0.840869198
66 fa_1_SUM_004:66 0.840869198
67 fa_1_SUM_004:67 0.840869198
68 fa_1_SUM_004:68 0.840869198
69 fa_1_SUM_004:69 0.840869198
70 fa_1_SUM_004:70 0.840869198
71 fa_1_SUM_004:71 0.840869198
72 fa_1_SUM_004:72 0.840869198
73 fa_1_SUM_004:73 0.840869198
74 fa_1_SUM_004:74 0.840869198
75 fa_1_SUM_004:75 0.840869198
76 fa_1_SUM_004:76 0.840869198
77 fa_1_SUM_004:77 0.840869198
78 fa_1_SUM_004:78 0.840869198
79 fa_1_SUM_004:79 0.840869198
80 fa_1_SUM_004:80 0.840869198
81 fa_1_SUM_004:81 0.840869198
82 fa_1_SUM_004:82 0.840869198
83 fa_1_SUM_004:83 0.840869198
84 fa_1_SUM_004:84 0.840869198
85 fa_1_SUM_004:85 0.840869198
86 fa_1_SUM_004:86 0.840869198
87 fa_1_SUM_004:87 0.840869198
88 fa_1_SUM_004:88 0.840869198
89 fa_1_SUM_004:89 0.840869198
90 fa_1_SUM_004:90 0.840869198
91 fa_1_SUM_004:91 0.840869198
92 fa_1_SUM_004:92 0.840869198
93 fa_1_SUM_004:93 0.840869198
94 fa_1_SUM_004:94 0.840869198
95 fa_1_SUM_004:95 0.840869198
96 fa_1_SUM_004:96 0.840869198
97 fa_1_SUM_004:97 0.840869198
98 fa_1_SUM_004:98 0.840869198
99 fa_1_SUM_004:99 0.840869198
100 fa_1_SUM_004:100 0.840869198
101 fa_1_SUM_004:101 0.840869198
102 fa_1_SUM_004:102 0.840869198
103 fa_1_SUM_004:103 0.840869198
104 fa_1_SUM_004:104 0.840869198
105 fa_1_SUM_004:105 0.840869198
106 fa_1_SUM_004:106 0.840869198
107 fa_1_SUM_004:107 0.840869198
108 fa_1_SUM_004:108 0.840869198
109 fa_1_SUM_004:109 0.840869198
110 fa_1_SUM_004:110 0.840869198
111 fa_1_SUM_004:111 0.840869198
112 fa_1_SUM_004:112 0.840869198
113 fa_1_SUM_004:113 0.420434599
*RES
1 u0:SUM fa_1_SUM_004:1 0
2 fa_1_SUM_004:1 fa_1_SUM_004:2 8.85944895
3 fa_1_SUM_004:2 fa_1_SUM_004:3 8.85944895
4 fa_1_SUM_004:3 fa_1_SUM_004:4 8.85944895
5 fa_1_SUM_004:4 fa_1_SUM_004:5 8.85944895
6 fa_1_SUM_004:5 fa_1_SUM_004:6 8.85944895
7 fa_1_SUM_004:6 fa_1_SUM_004:7 8.85944895
8 fa_1_SUM_004:7 fa_1_SUM_004:8 8.85944895
9 fa_1_SUM_004:8 fa_1_SUM_004:9 8.85944895
10 fa_1_SUM_004:9 fa_1_SUM_004:10 8.85944895
11 fa_1_SUM_004:10 fa_1_SUM_004:11 8.85944895
12 fa_1_SUM_004:11 fa_1_SUM_004:12 8.85944895
13 fa_1_SUM_004:12 fa_1_SUM_004:13 8.85944895
14 fa_1_SUM_004:13 fa_1_SUM_004:14 8.85944895
15 fa_1_SUM_004:14 fa_1_SUM_004:15 8.85944895
16 fa_1_SUM_004:15 fa_1_SUM_004:16 8.85944895
17 fa_1_SUM_004:16 fa_1_SUM_004:17 8.85944895
18 fa_1_SUM_004:17 fa_1_SUM_004:18 8.85944895
19 fa_1_SUM_004:18 fa_1_SUM_004:19 8.85944895
20 fa_1_SUM_004:19 fa_1_SUM_004:20 8.85944895
21 fa_1_SUM_004:20 fa_1_SUM_004:21 8.85944895
22 fa_1_SUM_004:21 fa_1_SUM_004:22 8.85944895
23 fa_1_SUM_004:22 fa_1_SUM_004:23 8.85944895
24 fa_1_SUM_004:23 fa_1_SUM_004:24 8.85944895
25 fa_1_SUM_004:24 fa_1_SUM_004:25 8.85944895
26 fa_1_SUM_004:25 fa_1_SUM_004:26 8.85944895
27 fa_1_SUM_004:26 fa_1_SUM_004:27 8.85944895
28 fa_1_SUM_004:27 fa_1_SUM_004:28 8.85944895
29 fa_1_SUM_004:28 fa_1_SUM_004:29 8.85944895
30 fa_1_SUM_004:29 fa_1_SUM_004:30 8.85944895
31 fa_1_SUM_004:30 fa_1_SUM_004:31 8.85944895
32 fa_1_SUM_004:31 fa_1_SUM_004:32 8.85944895
33 fa_1_SUM_004:32 fa_1_SUM_004:33 8.85944895
34 fa_1_SUM_004:33 fa_1_SUM_004:34 8.85944895
35 fa_1_SUM_004:34 fa_1_SUM_004:35 8.85944895
36 fa_1_SUM_004:35 fa_1_SUM_004:36 8.85944895
37 fa_1_SUM_004:36 fa_1_SUM_004:37 8.85944895
38 fa_1_SUM_004:37 fa_1_SUM_004:38 8.85944895
39 fa_1_SUM_004:38 fa_1_SUM_004:39 8.85944895
40 fa_1_SUM_004:39 fa_1_SUM_004:40 8.85944895
41 fa_1_SUM_004:40 fa_1_SUM_004:41 8.85944895
42 fa_1_SUM_004:41 fa_1_SUM_004:42 8.85944895
43 fa_1_SUM_004:42 fa_1_SUM_004:43 8.85944895
44 fa_1_SUM_004:43 fa_1_SUM_004:44 8.85944895
45 fa_1_SUM_004:44 fa_1_SUM_004:45 8.85944895
46 fa_1_SUM_004:45 fa_1_SUM_004:46 8.85944895
47 fa_1_SUM_004:46 fa_1_SUM_004:47 8.85944895
48 fa_1_SUM_004:47 fa_1_SUM_004:48 8.85944895
49 fa_1_SUM_004:48 fa_1_SUM_004:49 8.85944895
50 fa_1_SUM_004:49 fa_1_SUM_004:50 8.85944895
51 fa_1_SUM_004:50 fa_1_SUM_004:51 8.85944895
52 fa_1_SUM_004:51 fa_1_SUM_004:52 8.85944895
53 fa_1_SUM_004:52 fa_1_SUM_004:53 8.85944895
54 fa_1_SUM_004:53 fa_1_SUM_004:54 8.85944895
55 fa_1_SUM_004:54 fa_1_SUM_004:55 8.85944895
56 fa_1_SUM_004:55 fa_1_SUM_004:56 8.85944895
57 fa_1_SUM_004:56 fa_1_SUM_004:57 8.85944895
58 fa_1_SUM_004:57 u1:A 0
59 fa_1_SUM_004:1 fa_1_SUM_004:58 8.85944895
60 fa_1_SUM_004:58 fa_1_SUM_004:59 8.85944895
61 fa_1_SUM_004:59 fa_1_SUM_004:60 8.85944895
62 fa_1_SUM_004:60 fa_1_SUM_004:61 8.85944895
63 fa_1_SUM_004:61 fa_1_SUM_004:62 8.85944895
64 fa_1_SUM_004:62 fa_1_SUM_004:63 8.85944895
65 fa_1_SUM_004:63 fa_1_SUM_004:64 8.85944895
66 fa_1_SUM_004:64 fa_1_SUM_004:65 8.85944895
67 fa_1_SUM_004:65 fa_1_SUM_004:66 8.85944895
68 fa_1_SUM_004:66 fa_1_SUM_004:67 8.85944895
69 fa_1_SUM_004:67 fa_1_SUM_004:68 8.85944895
70 fa_1_SUM_004:68 fa_1_SUM_004:69 8.85944895
71 fa_1_SUM_004:69 fa_1_SUM_004:70 8.85944895
72 fa_1_SUM_004:70 fa_1_SUM_004:71 8.85944895
73 fa_1_SUM_004:71 fa_1_SUM_004:72 8.85944895
74 fa_1_SUM_004:72 fa_1_SUM_004:73 8.85944895
75 fa_1_SUM_004:73 fa_1_SUM_004:74 8.85944895
76 fa_1_SUM_004:74 fa_1_SUM_004:75 8.85944895
77 fa_1_SUM_004:75 fa_1_SUM_004:76 8.85944895
78 fa_1_SUM_004:76 fa_1_SUM_004:77 8.85944895
79 fa_1_SUM_004:77 fa_1_SUM_004:78 8.85944895
80 fa_1_SUM_004:78 fa_1_SUM_004:79 8.85944895
81 fa_1_SUM_004:79 fa_1_SUM_004:80 8.85944895
82 fa_1_SUM_004:80 fa_1_SUM_004:81 8.85944895
83 fa_1_SUM_004:81 fa_1_SUM_004:82 8.85944895
84 fa_1_SUM_004:82 fa_1_SUM_004:83 8.85944895
85 fa_1_SUM_004:83 fa_1_SUM_004:84 8.85944895
86 fa_1_SUM_004:84 fa_1_SUM_004:85 8.85944895
87 fa_1_SUM_004:85 fa_1_SUM_004:86 8.85944895
88 fa_1_SUM_004:86 fa_1_SUM_004:87 8.85944895
89 fa_1_SUM_004:87 fa_1_SUM_004:88 8.85944895
90 fa_1_SUM_004:88 fa_1_SUM_004:89 8.85944895
91 fa_1_SUM_004:89 fa_1_SUM_004:90 8.85944895
92 fa_1_SUM_004:90 fa_1_SUM_004:91 8.85944895
93 fa_1_SUM_004:91 fa_1_SUM_004:92 8.85944895
94 fa_1_SUM_004:92 fa_1_SUM_004:93 8.85944895
95 fa_1_SUM_004:93 fa_1_SUM_004:94 8.85944895
96 fa_1_SUM_004:94 fa_1_SUM_004:95 8.85944895
97 fa_1_SUM_004:95 fa_1_SUM_004:96 8.85944895
98 fa_1_SUM_004:96 fa_1_SUM_004:97 8.85944895
99 fa_1_SUM_004:97 fa_1_SUM_004:98 8.85944895
100 fa_1_SUM_004:98 fa_1_SUM_004:99 8.85944895
101 fa_1_SUM_004:99 fa_1_SUM_004:100 8.85944895
102 fa_1_SUM_004:100 fa_1_SUM_004:101 8.85944895
103 fa_1_SUM_004:101 fa_1_SUM_004:102 8.85944895
104 fa_1_SUM_004:102 fa_1_SUM_004:103 8.85944895
105 fa_1_SUM_004:103 fa_1_SUM_004:104 8.85944895
106 fa_1_SUM_004:104 fa_1_SUM_004:105 8.85944895
107 fa_1_SUM_004:105 fa_1_SUM_004:106 8.85944895
108 fa_1_SUM_004:106 fa_1_SUM_004:107 8.85944895
109 fa_1_SUM_004:107 fa_1_SUM_004:108 8.85944895
110 fa_1_SUM_004:108 fa_1_SUM_004:109 8.85944895
111 fa_1_SUM_004:109 fa_1_SUM_004:110 8.85944895
112 fa_1_SUM_004:110 fa_1_SUM_004:111 8.85944895
113 fa_1_SUM_004:111 fa_1_SUM_004:112 8.85944895
114 fa_1_SUM_004:112 fa_1_SUM_004:113 8.85944895
115 fa_1_SUM_004:113 u2:A 0
*END
