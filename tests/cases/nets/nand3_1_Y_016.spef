// Written by abceff nets -seed 1
// Case net nand3_1_Y_016: nand3_1 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_016"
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

*D_NET nand3_1_Y_016 84.9405957
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_016:1 0.437838122
2 nand3_1_Y_016:2 0.875676244
3 nand3_1_Y_016:3 0.875676244
4 nand3_1_Y_016:4 0.875676244
5 nand3_1_Y_016:5 0.875676244
6 nand3_1_Y_016:6 0.875676244
7 nand3_1_Y_016:7 0.875676244
8 nand3_1_Y_016:8 0.875676244
9 nand3_1_Y_016:9 0.875676244
10 nand3_1_Y_016:10 0.875676244
11 nand3_1_Y_016:11 0.875676244
12 nand3_1_Y_016:12 0.875676244
13 nand3_1_Y_016:13 0.875676244
14 nand3_1_Y_016:14 0.875676244
15 nand3_1_Y_016:15 0.875676244
16 nand3_1_Y_016:16 0.875676244
17 nand3_1_Y_016:17 0.875676244
18 nand3_1_Y_016:18 0.875676244
19 nand3_1_Y_016:19 0.875676244
20 nand3_1_Y_016:20 0.875676244
21 nand3_1_Y_016:21 0.875676244
22 nand3_1_Y_016:22 0.875676244
23 nand3_1_Y_016:23 0.875676244
24 nand3_1_Y_016:24 0.875676244
25 nand3_1_Y_016:25 0.875676244
26 nand3_1_Y_016:26 0.875676244
27 nand3_1_Y_016:27 0.875676244
28 nand3_1_Y_016:28 0.875676244
29 nand3_1_Y_016:29 0.875676244
30 nand3_1_Y_016:30 0.875676244
31 nand3_1_Y_016:31 0.875676244
32 nand3_1_Y_016:32 0.875676244
33 nand3_1_Y_016:33 0.875676244
34 nand3_1_Y_016:34 0.875676244
35 nand3_1_Y_016:35 0.875676244
36 nand3_1_Y_016:36 0.875676244
37 nand3_1_Y_016:37 0.875676244
38 nand3_1_Y_016:38 0.875676244
39 nand3_1_Y_016:39 0.875676244
40 nand3_1_Y_016:40 0.875676244
41 nand3_1_Y_016:41 0.875676244
42 nand3_1_Y_016:42 0.875676244
43 nand3_1_Y_016:43 0.875676244
44 nand3_1_Y_016:44 0.875676244
45 nand3_1_Y_016:45 0.875676244
46 nand3_1_Y_016:46 0.875676244
47 nand3_1_Y_016:47 0.875676244
48 nand3_1_Y_016:48 0.875676244
49 nand3_1_Y_016:49 0.875676244
50 nand3_1_Y_016:50 0.875676244
51 nand3_1_Y_016:51 0.875676244
52 nand3_1_Y_016:52 0.875676244
53 nand3_1_Y_016:53 0.875676244
54 nand3_1_Y_016:54 0.875676244
55 nand3_1_Y_016:55 0.875676244
56 nand3_1_Y_016:56 0.875676244
57 nand3_1_Y_016:57 0.875676244
58 nand3_1_Y_016:58 0.875676244
59 nand3_1_Y_016:59 0.875676244
60 nand3_1_Y_016:60 0.875676244
61 nand3_1_Y_016:61 0.875676244
62 nand3_1_Y_016:62 0.875676244
63 nand3_1_Y_016:63 0.875676244
64 nand3_1_Y_016:64 0.875676244
65 nand3_1_Y_016:65 0.875676244
66 nand3_1_Y_016:66 0.875676244
67 nand3_1_Y_016:67 0.875676244
68 nand3_1_Y_016:68 0.875676244
69 nand3_1_Y_016:69 0.875676244
70 nand3_1_Y_016:70 0.875676244
71 nand3_1_Y_016:71 0.875676244
72 nand3_1_Y_016:72 0.875676244
73 nand3_1_Y_016:73 0.875676244
74 nand3_1_Y_016:74 0.875676244
75 nand3_1_Y_016:75 0.875676244
76 nand3_1_Y_016:76 0.875676244
77 nand3_1_Y_016:77 0.875676244
78 nand3_1_Y_016:78 0.875676244
79 nand3_1_Y_016:79 0.875676244
80 nand3_1_Y_016:80 0.875676244
81 nand3_1_Y_016:81 0.875676244
82 nand3_1_Y_016:82 0.875676244
83 nand3_1_Y_016:83 0.875676244
84 nand3_1_Y_016:84 0.875676244
85 nand3_1_Y_016:85 0.875676244
86 nand3_1_Y_016:86 0.875676244
87 nand3_1_Y_016:87 0.875676244
88 nand3_1_Y_016:88 0.875676244
89 nand3_1_Y_016:89 0.875676244
90 nand3_1_Y_016:90 0.875676244
91 nand3_1_Y_016:91 0.875676244
92 nand3_1_Y_016:92 0.875676244
93 nand3_1_Y_016:93 0.875676244
94 nand3_1_Y_016:94 0.875676244
95 nand3_1_Y_016:95 0.875676244
96 nand3_1_Y_016:96 0.875676244
97 nand3_1_Y_016:97 0.875676244
98 nand3_1_Y_016:98 0.437838122
*RES
1 u0:Y nand3_1_Y_016:1 0
2 nand3_1_Y_016:1 nand3_1_Y_016:2 751.961397
3 nand3_1_Y_016:2 nand3_1_Y_016:3 751.961397
4 nand3_1_Y_016:3 nand3_1_Y_016:4 751.961397
5 nand3_1_Y_016:4 nand3_1_Y_016:5 751.961397
6 nand3_1_Y_016:5 nand3_1_Y_016:6 751.961397
7 nand3_1_Y_016:6 nand3_1_Y_016:7 751.961397
8 nand3_1_Y_016:7 nand3_1_Y_016:8 751.961397
9 nand3_1_Y_016:8 nand3_1_Y_016:9 751.961397
10 nand3_1_Y_016:9 nand3_1_Y_016:10 751.961397
11 nand3_1_Y_016:10 nand3_1_Y_016:11 751.961397
12 nand3_1_Y_016:11 nand3_1_Y_016:12 751.961397
13 nand3_1_Y_016:12 nand3_1_Y_016:13 751.961397
14 nand3_1_Y_016:13 nand3_1_Y_016:14 751.961397
15 nand3_1_Y_016:14 nand3_1_Y_016:15 751.961397
16 nand3_1_Y_016:15 nand3_1_Y_016:16 751.961397
17 nand3_1_Y_016:16 nand3_1_Y_016:17 751.961397
18 nand3_1_Y_016:17 nand3_1_Y_016:18 751.961397
19 nand3_1_Y_016:18 nand3_1_Y_016:19 751.961397
20 nand3_1_Y_016:19 nand3_1_Y_016:20 751.961397
21 nand3_1_Y_016:20 nand3_1_Y_016:21 751.961397
22 nand3_1_Y_016:21 nand3_1_Y_016:22 751.961397
23 nand3_1_Y_016:22 nand3_1_Y_016:23 751.961397
24 nand3_1_Y_016:23 nand3_1_Y_016:24 751.961397
25 nand3_1_Y_016:24 nand3_1_Y_016:25 751.961397
26 nand3_1_Y_016:25 nand3_1_Y_016:26 751.961397
27 nand3_1_Y_016:26 nand3_1_Y_016:27 751.961397
28 nand3_1_Y_016:27 nand3_1_Y_016:28 751.961397
29 nand3_1_Y_016:28 nand3_1_Y_016:29 751.961397
30 nand3_1_Y_016:29 nand3_1_Y_016:30 751.961397
31 nand3_1_Y_016:30 nand3_1_Y_016:31 751.961397
32 nand3_1_Y_016:31 nand3_1_Y_016:32 751.961397
33 nand3_1_Y_016:32 nand3_1_Y_016:33 751.961397
34 nand3_1_Y_016:33 nand3_1_Y_016:34 751.961397
35 nand3_1_Y_016:34 nand3_1_Y_016:35 751.961397
36 nand3_1_Y_016:35 nand3_1_Y_016:36 751.961397
37 nand3_1_Y_016:36 nand3_1_Y_016:37 751.961397
38 nand3_1_Y_016:37 nand3_1_Y_016:38 751.961397
39 nand3_1_Y_016:38 nand3_1_Y_016:39 751.961397
40 nand3_1_Y_016:39 nand3_1_Y_016:40 751.961397
41 nand3_1_Y_016:40 nand3_1_Y_016:41 751.961397
42 nand3_1_Y_016:41 nand3_1_Y_016:42 751.961397
43 nand3_1_Y_016:42 nand3_1_Y_016:43 751.961397
44 nand3_1_Y_016:43 nand3_1_Y_016:44 751.961397
45 nand3_1_Y_016:44 nand3_1_Y_016:45 751.961397
46 nand3_1_Y_016:45 nand3_1_Y_016:46 751.961397
47 nand3_1_Y_016:46 nand3_1_Y_016:47 751.961397
48 nand3_1_Y_016:47 nand3_1_Y_016:48 751.961397
49 nand3_1_Y_016:48 nand3_1_Y_016:49 751.961397
50 nand3_1_Y_016:49 nand3_1_Y_016:50 751.961397
51 nand3_1_Y_016:50 nand3_1_Y_016:51 751.961397
52 nand3_1_Y_016:51 nand3_1_Y_016:52 751.961397
53 nand3_1_Y_016:52 nand3_1_Y_016:53 751.961397
54 nand3_1_Y_016:53 nand3_1_Y_016:54 751.961397
55 nand3_1_Y_016:54 nand3_1_Y_016:55 751.961397
56 nand3_1_Y_016:55 nand3_1_Y_016:56 751.961397
57 nand3_1_Y_016:56 nand3_1_Y_016:57 751.961397
58 nand3_1_Y_016:57 nand3_1_Y_016:58 751.961397
59 nand3_1_Y_016:58 nand3_1_Y_016:59 751.961397
60 nand3_1_Y_016:59 nand3_1_Y_016:60 751.961397
61 nand3_1_Y_016:60 nand3_1_Y_016:61 751.961397
62 nand3_1_Y_016:61 nand3_1_Y_016:62 751.961397
63 nand3_1_Y_016:62 nand3_1_Y_016:63 751.961397
64 nand3_1_Y_016:63 nand3_1_Y_016:64 751.961397
65 nand3_1_Y_016:64 nand3_1_Y_016:65 751.961397
66 nand3_1_Y_016:65 nand3_1_Y_016:66 751.961397
67 nand3_1_Y_016:66 nand3_1_Y_016:67 751.961397
68 nand3_1_Y_016:67 nand3_1_Y_016:68 751.961397
69 nand3_1_Y_016:68 nand3_1_Y_016:69 751.961397
70 nand3_1_Y_016:69 nand3_1_Y_016:70 751.961397
71 nand3_1_Y_016:70 nand3_1_Y_016:71 751.961397
72 nand3_1_Y_016:71 nand3_1_Y_016:72 751.961397
73 nand3_1_Y_016:72 nand3_1_Y_016:73 751.961397
74 nand3_1_Y_016:73 nand3_1_Y_016:74 751.961397
75 nand3_1_Y_016:74 nand3_1_Y_016:75 751.961397
76 nand3_1_Y_016:75 nand3_1_Y_016:76 751.961397
77 nand3_1_Y_016:76 nand3_1_Y_016:77 751.961397
78 nand3_1_Y_016:77 nand3_1_Y_016:78 751.961397
79 nand3_1_Y_016:78 nand3_1_Y_016:79 751.961397
80 nand3_1_Y_016:79 nand3_1_Y_016:80 751.961397
81 nand3_1_Y_016:80 nand3_1_Y_016:81 751.961397
82 nand3_1_Y_016:81 nand3_1_Y_016:82 751.961397
83 nand3_1_Y_016:82 nand3_1_Y_016:83 751.961397
84 nand3_1_Y_016:83 nand3_1_Y_016:84 751.961397
85 nand3_1_Y_016:84 nand3_1_Y_016:85 751.961397
86 nand3_1_Y_016:85 nand3_1_Y_016:86 751.961397
87 nand3_1_Y_016:86 nand3_1_Y_016:87 751.961397
88 nand3_1_Y_016:87 nand3_1_Y_016:88 751.961397
89 nand3_1_Y_016:88 nand3_1_Y_016:89 751.961397
90 nand3_1_Y_016:89 nand3_1_Y_016:90 751.961397
91 nand3_1_Y_016:90 nand3_1_Y_016:91 751.961397
92 nand3_1_Y_016:91 nand3_1_Y_016:92 751.961397
93 nand3_1_Y_016:92 nand3_1_Y_016:93 751.961397
94 nand3_1_Y_016:93 nand3_1_Y_016:94 751.961397
95 nand3_1_Y_016:94 nand3_1_Y_016:95 751.961397
96 nand3_1_Y_016:95 nand3_1_Y_016:96 751.961397
97 nand3_1_Y_016:96 nand3_1_Y_016:97 751.961397
98 nand3_1_Y_016:97 nand3_1_Y_016:98 751.961397
99 nand3_1_Y_016:98 u1:A 0
*END
