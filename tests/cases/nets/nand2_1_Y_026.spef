// Written by abceff nets -seed 1
// Case net nand2_1_Y_026: nand2_1 Y driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_026"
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

*D_NET nand2_1_Y_026 86.0335834
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_026:1 0.434513048
2 nand2_1_Y_026:2 0.869026095
3 nand2_1_Y_026:3 0.869026095
4 nand2_1_Y_026:4 0.869026095
5 nand2_1_Y_026:5 0.869026095
6 nand2_1_Y_026:6 0.869026095
7 nand2_1_Y_026:7 0.869026095
8 nand2_1_Y_026:8 0.869026095
9 nand2_1_Y_026:9 0.869026095
10 nand2_1_Y_026:10 0.869026095
11 nand2_1_Y_026:11 0.869026095
12 nand2_1_Y_026:12 0.869026095
13 nand2_1_Y_026:13 0.869026095
14 nand2_1_Y_026:14 0.869026095
15 nand2_1_Y_026:15 0.869026095
16 nand2_1_Y_026:16 0.869026095
17 nand2_1_Y_026:17 0.869026095
18 nand2_1_Y_026:18 0.869026095
19 nand2_1_Y_026:19 0.869026095
20 nand2_1_Y_026:20 0.869026095
21 nand2_1_Y_026:21 0.869026095
22 nand2_1_Y_026:22 0.869026095
23 nand2_1_Y_026:23 0.869026095
24 nand2_1_Y_026:24 0.869026095
25 nand2_1_Y_026:25 0.869026095
26 nand2_1_Y_026:26 0.869026095
27 nand2_1_Y_026:27 0.869026095
28 nand2_1_Y_026:28 0.869026095
29 nand2_1_Y_026:29 0.869026095
30 nand2_1_Y_026:30 0.869026095
31 nand2_1_Y_026:31 0.869026095
32 nand2_1_Y_026:32 0.869026095
33 nand2_1_Y_026:33 0.869026095
34 nand2_1_Y_026:34 0.869026095
35 nand2_1_Y_026:35 0.869026095
36 nand2_1_Y_026:36 0.869026095
37 nand2_1_Y_026:37 0.869026095
38 nand2_1_Y_026:38 0.869026095
39 nand2_1_Y_026:39 0.869026095
40 nand2_1_Y_026:40 0.869026095
41 nand2_1_Y_026:41 0.869026095
42 nand2_1_Y_026:42 0.869026095
43 nand2_1_Y_026:43 0.869026095
44 nand2_1_Y_026:44 0.869026095
45 nand2_1_Y_026:45 0.869026095
46 nand2_1_Y_026:46 0.869026095
47 nand2_1_Y_026:47 0.869026095
48 nand2_1_Y_026:48 0.869026095
49 nand2_1_Y_026:49 0.869026095
50 nand2_1_Y_026:50 0.869026095
51 nand2_1_Y_026:51 0.869026095
52 nand2_1_Y_026:52 0.869026095
53 nand2_1_Y_026:53 0.869026095
54 nand2_1_Y_026:54 0.869026095
55 nand2_1_Y_026:55 0.869026095
56 nand2_1_Y_026:56 0.869026095
57 nand2_1_Y_026:57 0.869026095
58 nand2_1_Y_026:58 0.869026095
59 nand2_1_Y_026:59 0.869026095
60 nand2_1_Y_026:60 0.869026095
61 nand2_1_Y_026:61 0.869026095
62 nand2_1_Y_026:62 0.869026095
63 nand2_1_Y_026:63 0.869026095
64 nand2_1_Y_026:64 0.869026095
65 nand2_1_Y_026:65 0.869026095
66 nand2_1_Y_026:66 0.869026095
67 nand2_1_Y_026:67 0.869026095
68 nand2_1_Y_026:68 0.869026095
69 nand2_1_Y_026:69 0.869026095
70 nand2_1_Y_026:70 0.869026095
71 nand2_1_Y_026:71 0.869026095
72 nand2_1_Y_026:72 0.869026095
73 nand2_1_Y_026:73 0.869026095
74 nand2_1_Y_026:74 0.869026095
75 nand2_1_Y_026:75 0.869026095
76 nand2_1_Y_026:76 0.869026095
77 nand2_1_Y_026:77 0.869026095
78 nand2_1_Y_026:78 0.869026095
79 nand2_1_Y_026:79 0.869026095
80 nand2_1_Y_026:80 0.869026095
81 nand2_1_Y_026:81 0.869026095
82 nand2_1_Y_026:82 0.869026095
83 nand2_1_Y_026:83 0.869026095
84 nand2_1_Y_026:84 0.869026095
85 nand2_1_Y_026:85 0.869026095
86 nand2_1_Y_026:86 0.869026095
87 nand2_1_Y_026:87 0.869026095
88 nand2_1_Y_026:88 0.869026095
89 nand2_1_Y_026:89 0.869026095
90 nand2_1_Y_026:90 0.869026095
91 nand2_1_Y_026:91 0.869026095
92 nand2_1_Y_026:92 0.869026095
93 nand2_1_Y_026:93 0.869026095
94 nand2_1_Y_026:94 0.869026095
95 nand2_1_Y_026:95 0.869026095
96 nand2_1_Y_026:96 0.869026095
97 nand2_1_Y_026:97 0.869026095
98 nand2_1_Y_026:98 0.869026095
99 nand2_1_Y_026:99 0.869026095
100 nand2_1_Y_026:100 0.434513048
*RES
1 u0:Y nand2_1_Y_026:1 0
2 nand2_1_Y_026:1 nand2_1_Y_026:2 746.250776
3 nand2_1_Y_026:2 nand2_1_Y_026:3 746.250776
4 nand2_1_Y_026:3 nand2_1_Y_026:4 746.250776
5 nand2_1_Y_026:4 nand2_1_Y_026:5 746.250776
6 nand2_1_Y_026:5 nand2_1_Y_026:6 746.250776
7 nand2_1_Y_026:6 nand2_1_Y_026:7 746.250776
8 nand2_1_Y_026:7 nand2_1_Y_026:8 746.250776
9 nand2_1_Y_026:8 nand2_1_Y_026:9 746.250776
10 nand2_1_Y_026:9 nand2_1_Y_026:10 746.250776
11 nand2_1_Y_026:10 nand2_1_Y_026:11 746.250776
12 nand2_1_Y_026:11 nand2_1_Y_026:12 746.250776
13 nand2_1_Y_026:12 nand2_1_Y_026:13 746.250776
14 nand2_1_Y_026:13 nand2_1_Y_026:14 746.250776
15 nand2_1_Y_026:14 nand2_1_Y_026:15 746.250776
16 nand2_1_Y_026:15 nand2_1_Y_026:16 746.250776
17 nand2_1_Y_026:16 nand2_1_Y_026:17 746.250776
18 nand2_1_Y_026:17 nand2_1_Y_026:18 746.250776
19 nand2_1_Y_026:18 nand2_1_Y_026:19 746.250776
20 nand2_1_Y_026:19 nand2_1_Y_026:20 746.250776
21 nand2_1_Y_026:20 nand2_1_Y_026:21 746.250776
22 nand2_1_Y_026:21 nand2_1_Y_026:22 746.250776
23 nand2_1_Y_026:22 nand2_1_Y_026:23 746.250776
24 nand2_1_Y_026:23 nand2_1_Y_026:24 746.250776
25 nand2_1_Y_026:24 nand2_1_Y_026:25 746.250776
26 nand2_1_Y_026:25 nand2_1_Y_026:26 746.250776
27 nand2_1_Y_026:26 nand2_1_Y_026:27 746.250776
28 nand2_1_Y_026:27 nand2_1_Y_026:28 746.250776
29 nand2_1_Y_026:28 nand2_1_Y_026:29 746.250776
30 nand2_1_Y_026:29 nand2_1_Y_026:30 746.250776
31 nand2_1_Y_026:30 nand2_1_Y_026:31 746.250776
32 nand2_1_Y_026:31 nand2_1_Y_026:32 746.250776
33 nand2_1_Y_026:32 nand2_1_Y_026:33 746.250776
34 nand2_1_Y_026:33 nand2_1_Y_026:34 746.250776
35 nand2_1_Y_026:34 nand2_1_Y_026:35 746.250776
36 nand2_1_Y_026:35 nand2_1_Y_026:36 746.250776
37 nand2_1_Y_026:36 nand2_1_Y_026:37 746.250776
38 nand2_1_Y_026:37 nand2_1_Y_026:38 746.250776
39 nand2_1_Y_026:38 nand2_1_Y_026:39 746.250776
40 nand2_1_Y_026:39 nand2_1_Y_026:40 746.250776
41 nand2_1_Y_026:40 nand2_1_Y_026:41 746.250776
42 nand2_1_Y_026:41 nand2_1_Y_026:42 746.250776
43 nand2_1_Y_026:42 nand2_1_Y_026:43 746.250776
44 nand2_1_Y_026:43 nand2_1_Y_026:44 746.250776
45 nand2_1_Y_026:44 nand2_1_Y_026:45 746.250776
46 nand2_1_Y_026:45 nand2_1_Y_026:46 746.250776
47 nand2_1_Y_026:46 nand2_1_Y_026:47 746.250776
48 nand2_1_Y_026:47 nand2_1_Y_026:48 746.250776
49 nand2_1_Y_026:48 nand2_1_Y_026:49 746.250776
50 nand2_1_Y_026:49 nand2_1_Y_026:50 746.250776
51 nand2_1_Y_026:50 nand2_1_Y_026:51 746.250776
52 nand2_1_Y_026:51 nand2_1_Y_026:52 746.250776
53 nand2_1_Y_026:52 nand2_1_Y_026:53 746.250776
54 nand2_1_Y_026:53 nand2_1_Y_026:54 746.250776
55 nand2_1_Y_026:54 nand2_1_Y_026:55 746.250776
56 nand2_1_Y_026:55 nand2_1_Y_026:56 746.250776
57 nand2_1_Y_026:56 nand2_1_Y_026:57 746.250776
58 nand2_1_Y_026:57 nand2_1_Y_026:58 746.250776
59 nand2_1_Y_026:58 nand2_1_Y_026:59 746.250776
60 nand2_1_Y_026:59 nand2_1_Y_026:60 746.250776
61 nand2_1_Y_026:60 nand2_1_Y_026:61 746.250776
62 nand2_1_Y_026:61 nand2_1_Y_026:62 746.250776
63 nand2_1_Y_026:62 nand2_1_Y_026:63 746.250776
64 nand2_1_Y_026:63 nand2_1_Y_026:64 746.250776
65 nand2_1_Y_026:64 nand2_1_Y_026:65 746.250776
66 nand2_1_Y_026:65 nand2_1_Y_026:66 746.250776
67 nand2_1_Y_026:66 nand2_1_Y_026:67 746.250776
68 nand2_1_Y_026:67 nand2_1_Y_026:68 746.250776
69 nand2_1_Y_026:68 nand2_1_Y_026:69 746.250776
70 nand2_1_Y_026:69 nand2_1_Y_026:70 746.250776
71 nand2_1_Y_026:70 nand2_1_Y_026:71 746.250776
72 nand2_1_Y_026:71 nand2_1_Y_026:72 746.250776
73 nand2_1_Y_026:72 nand2_1_Y_026:73 746.250776
74 nand2_1_Y_026:73 nand2_1_Y_026:74 746.250776
75 nand2_1_Y_026:74 nand2_1_Y_026:75 746.250776
76 nand2_1_Y_026:75 nand2_1_Y_026:76 746.250776
77 nand2_1_Y_026:76 nand2_1_Y_026:77 746.250776
78 nand2_1_Y_026:77 nand2_1_Y_026:78 746.250776
79 nand2_1_Y_026:78 nand2_1_Y_026:79 746.250776
80 nand2_1_Y_026:79 nand2_1_Y_026:80 746.250776
81 nand2_1_Y_026:80 nand2_1_Y_026:81 746.250776
82 nand2_1_Y_026:81 nand2_1_Y_026:82 746.250776
83 nand2_1_Y_026:82 nand2_1_Y_026:83 746.250776
84 nand2_1_Y_026:83 nand2_1_Y_026:84 746.250776
85 nand2_1_Y_026:84 nand2_1_Y_026:85 746.250776
86 nand2_1_Y_026:85 nand2_1_Y_026:86 746.250776
87 nand2_1_Y_026:86 nand2_1_Y_026:87 746.250776
88 nand2_1_Y_026:87 nand2_1_Y_026:88 746.250776
89 nand2_1_Y_026:88 nand2_1_Y_026:89 746.250776
90 nand2_1_Y_026:89 nand2_1_Y_026:90 746.250776
91 nand2_1_Y_026:90 nand2_1_Y_026:91 746.250776
92 nand2_1_Y_026:91 nand2_1_Y_026:92 746.250776
93 nand2_1_Y_026:92 nand2_1_Y_026:93 746.250776
94 nand2_1_Y_026:93 nand2_1_Y_026:94 746.250776
95 nand2_1_Y_026:94 nand2_1_Y_026:95 746.250776
96 nand2_1_Y_026:95 nand2_1_Y_026:96 746.250776
97 nand2_1_Y_026:96 nand2_1_Y_026:97 746.250776
98 nand2_1_Y_026:97 nand2_1_Y_026:98 746.250776
99 nand2_1_Y_026:98 nand2_1_Y_026:99 746.250776
100 nand2_1_Y_026:99 nand2_1_Y_026:100 746.250776
101 nand2_1_Y_026:100 u1:B 0
*END
