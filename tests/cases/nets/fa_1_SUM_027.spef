// Written by abceff nets -seed 1
// Case net fa_1_SUM_027: fa_1 SUM driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_027"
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

*D_NET fa_1_SUM_027 81.6372044
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_027:1 0.434240449
2 fa_1_SUM_027:2 0.868480897
3 fa_1_SUM_027:3 0.868480897
4 fa_1_SUM_027:4 0.868480897
5 fa_1_SUM_027:5 0.868480897
6 fa_1_SUM_027:6 0.868480897
7 fa_1_SUM_027:7 0.868480897
8 fa_1_SUM_027:8 0.868480897
9 fa_1_SUM_027:9 0.868480897
10 fa_1_SUM_027:10 0.868480897
11 fa_1_SUM_027:11 0.868480897
12 fa_1_SUM_027:12 0.868480897
13 fa_1_SUM_027:13 0.868480897
14 fa_1_SUM_027:14 0.868480897
15 fa_1_SUM_027:15 0.868480897
16 fa_1_SUM_027:16 0.868480897
17 fa_1_SUM_027:17 0.868480897
18 fa_1_SUM_027:18 0.868480897
19 fa_1_SUM_027:19 0.868480897
20 fa_1_SUM_027:20 0.868480897
21 fa_1_SUM_027:21 0.868480897
22 fa_1_SUM_027:22 0.868480897
23 fa_1_SUM_027:23 0.868480897
24 fa_1_SUM_027:24 0.868480897
25 fa_1_SUM_027:25 0.868480897
26 fa_1_SUM_027:26 0.868480897
27 fa_1_SUM_027:27 0.868480897
28 fa_1_SUM_027:28 0.868480897
29 fa_1_SUM_027:29 0.868480897
30 fa_1_SUM_027:30 0.868480897
31 fa_1_SUM_027:31 0.868480897
32 fa_1_SUM_027:32 0.868480897
33 fa_1_SUM_027:33 0.868480897
34 fa_1_SUM_027:34 0.868480897
35 fa_1_SUM_027:35 0.868480897
36 fa_1_SUM_027:36 0.868480897
37 fa_1_SUM_027:37 0.868480897
38 fa_1_SUM_027:38 0.868480897
39 fa_1_SUM_027:39 0.868480897
40 fa_1_SUM_027:40 0.868480897
41 fa_1_SUM_027:41 0.868480897
42 fa_1_SUM_027:42 0.868480897
43 fa_1_SUM_027:43 0.868480897
44 fa_1_SUM_027:44 0.868480897
45 fa_1_SUM_027:45 0.868480897
46 fa_1_SUM_027:46 0.868480897
47 fa_1_SUM_027:47 0.868480897
48 fa_1_SUM_027:48 0.868480897
49 fa_1_SUM_027:49 0.868480897
50 fa_1_SUM_027:50 0.868480897
51 fa_1_SUM_027:51 0.868480897
52 fa_1_SUM_027:52 0.868480897
53 fa_1_SUM_027:53 0.868480897
54 fa_1_SUM_027:54 0.868480897
55 fa_1_SUM_027:55 0.868480897
56 fa_1_SUM_027:56 0.868480897
57 fa_1_SUM_027:57 0.868480897
58 fa_1_SUM_027:58 0.868480897
59 fa_1_SUM_027:59 0.868480897
60 fa_1_SUM_027:60 0.868480897
61 fa_1_SUM_027:61 0.868480897
62 fa_1_SUM_027:62 0.868480897
63 fa_1_SUM_027:63 0.868480897
64 fa_1_SUM_027:64 0.868480897
65 fa_1_SUM_027:65 0.868480897
66 fa_1_SUM_027:66 0.868480897
67 fa_1_SUM_027:67 0.868480897
68 fa_1_SUM_027:68 0.868480897
69 fa_1_SUM_027:69 0.868480897
70 fa_1_SUM_027:70 0.868480897
71 fa_1_SUM_027:71 0.868480897
72 fa_1_SUM_027:72 0.868480897
73 fa_1_SUM_027:73 0.868480897
74 fa_1_SUM_027:74 0.868480897
75 fa_1_SUM_027:75 0.868480897
76 fa_1_SUM_027:76 0.868480897
77 fa_1_SUM_027:77 0.868480897
78 fa_1_SUM_027:78 0.868480897
79 fa_1_SUM_027:79 0.868480897
80 fa_1_SUM_027:80 0.868480897
81 fa_1_SUM_027:81 0.868480897
82 fa_1_SUM_027:82 0.868480897
83 fa_1_SUM_027:83 0.868480897
84 fa_1_SUM_027:84 0.868480897
85 fa_1_SUM_027:85 0.868480897
86 fa_1_SUM_027:86 0.868480897
87 fa_1_SUM_027:87 0.868480897
88 fa_1_SUM_027:88 0.868480897
89 fa_1_SUM_027:89 0.868480897
90 fa_1_SUM_027:90 0.868480897
91 fa_1_SUM_027:91 0.868480897
92 fa_1_SUM_027:92 0.868480897
93 fa_1_SUM_027:93 0.868480897
94 fa_1_SUM_027:94 0.868480897
95 fa_1_SUM_027:95 0.434240449
*RES
1 u0:SUM fa_1_SUM_027:1 0
2 fa_1_SUM_027:1 fa_1_SUM_027:2 745.782603
3 fa_1_SUM_027:2 fa_1_SUM_027:3 745.782603
4 fa_1_SUM_027:3 fa_1_SUM_027:4 745.782603
5 fa_1_SUM_027:4 fa_1_SUM_027:5 745.782603
6 fa_1_SUM_027:5 fa_1_SUM_027:6 745.782603
7 fa_1_SUM_027:6 fa_1_SUM_027:7 745.782603
8 fa_1_SUM_027:7 fa_1_SUM_027:8 745.782603
9 fa_1_SUM_027:8 fa_1_SUM_027:9 745.782603
10 fa_1_SUM_027:9 fa_1_SUM_027:10 745.782603
11 fa_1_SUM_027:10 fa_1_SUM_027:11 745.782603
12 fa_1_SUM_027:11 fa_1_SUM_027:12 745.782603
13 fa_1_SUM_027:12 fa_1_SUM_027:13 745.782603
14 fa_1_SUM_027:13 fa_1_SUM_027:14 745.782603
15 fa_1_SUM_027:14 fa_1_SUM_027:15 745.782603
16 fa_1_SUM_027:15 fa_1_SUM_027:16 745.782603
17 fa_1_SUM_027:16 fa_1_SUM_027:17 745.782603
18 fa_1_SUM_027:17 fa_1_SUM_027:18 745.782603
19 fa_1_SUM_027:18 fa_1_SUM_027:19 745.782603
20 fa_1_SUM_027:19 fa_1_SUM_027:20 745.782603
21 fa_1_SUM_027:20 fa_1_SUM_027:21 745.782603
22 fa_1_SUM_027:21 fa_1_SUM_027:22 745.782603
23 fa_1_SUM_027:22 fa_1_SUM_027:23 745.782603
24 fa_1_SUM_027:23 fa_1_SUM_027:24 745.782603
25 fa_1_SUM_027:24 fa_1_SUM_027:25 745.782603
26 fa_1_SUM_027:25 fa_1_SUM_027:26 745.782603
27 fa_1_SUM_027:26 fa_1_SUM_027:27 745.782603
28 fa_1_SUM_027:27 fa_1_SUM_027:28 745.782603
29 fa_1_SUM_027:28 fa_1_SUM_027:29 745.782603
30 fa_1_SUM_027:29 fa_1_SUM_027:30 745.782603
31 fa_1_SUM_027:30 fa_1_SUM_027:31 745.782603
32 fa_1_SUM_027:31 fa_1_SUM_027:32 745.782603
33 fa_1_SUM_027:32 fa_1_SUM_027:33 745.782603
34 fa_1_SUM_027:33 fa_1_SUM_027:34 745.782603
35 fa_1_SUM_027:34 fa_1_SUM_027:35 745.782603
36 fa_1_SUM_027:35 fa_1_SUM_027:36 745.782603
37 fa_1_SUM_027:36 fa_1_SUM_027:37 745.782603
38 fa_1_SUM_027:37 fa_1_SUM_027:38 745.782603
39 fa_1_SUM_027:38 fa_1_SUM_027:39 745.782603
40 fa_1_SUM_027:39 fa_1_SUM_027:40 745.782603
41 fa_1_SUM_027:40 fa_1_SUM_027:41 745.782603
42 fa_1_SUM_027:41 fa_1_SUM_027:42 745.782603
43 fa_1_SUM_027:42 fa_1_SUM_027:43 745.782603
44 fa_1_SUM_027:43 fa_1_SUM_027:44 745.782603
45 fa_1_SUM_027:44 fa_1_SUM_027:45 745.782603
46 fa_1_SUM_027:45 fa_1_SUM_027:46 745.782603
47 fa_1_SUM_027:46 fa_1_SUM_027:47 745.782603
48 fa_1_SUM_027:47 fa_1_SUM_027:48 745.782603
49 fa_1_SUM_027:48 fa_1_SUM_027:49 745.782603
50 fa_1_SUM_027:49 fa_1_SUM_027:50 745.782603
51 fa_1_SUM_027:50 fa_1_SUM_027:51 745.782603
52 fa_1_SUM_027:51 fa_1_SUM_027:52 745.782603
53 fa_1_SUM_027:52 fa_1_SUM_027:53 745.782603
54 fa_1_SUM_027:53 fa_1_SUM_027:54 745.782603
55 fa_1_SUM_027:54 fa_1_SUM_027:55 745.782603
56 fa_1_SUM_027:55 fa_1_SUM_027:56 745.782603
57 fa_1_SUM_027:56 fa_1_SUM_027:57 745.782603
58 fa_1_SUM_027:57 fa_1_SUM_027:58 745.782603
59 fa_1_SUM_027:58 fa_1_SUM_027:59 745.782603
60 fa_1_SUM_027:59 fa_1_SUM_027:60 745.782603
61 fa_1_SUM_027:60 fa_1_SUM_027:61 745.782603
62 fa_1_SUM_027:61 fa_1_SUM_027:62 745.782603
63 fa_1_SUM_027:62 fa_1_SUM_027:63 745.782603
64 fa_1_SUM_027:63 fa_1_SUM_027:64 745.782603
65 fa_1_SUM_027:64 fa_1_SUM_027:65 745.782603
66 fa_1_SUM_027:65 fa_1_SUM_027:66 745.782603
67 fa_1_SUM_027:66 fa_1_SUM_027:67 745.782603
68 fa_1_SUM_027:67 fa_1_SUM_027:68 745.782603
69 fa_1_SUM_027:68 fa_1_SUM_027:69 745.782603
70 fa_1_SUM_027:69 fa_1_SUM_027:70 745.782603
71 fa_1_SUM_027:70 fa_1_SUM_027:71 745.782603
72 fa_1_SUM_027:71 fa_1_SUM_027:72 745.782603
73 fa_1_SUM_027:72 fa_1_SUM_027:73 745.782603
74 fa_1_SUM_027:73 fa_1_SUM_027:74 745.782603
75 fa_1_SUM_027:74 fa_1_SUM_027:75 745.782603
76 fa_1_SUM_027:75 fa_1_SUM_027:76 745.782603
77 fa_1_SUM_027:76 fa_1_SUM_027:77 745.782603
78 fa_1_SUM_027:77 fa_1_SUM_027:78 745.782603
79 fa_1_SUM_027:78 fa_1_SUM_027:79 745.782603
80 fa_1_SUM_027:79 fa_1_SUM_027:80 745.782603
81 fa_1_SUM_027:80 fa_1_SUM_027:81 745.782603
82 fa_1_SUM_027:81 fa_1_SUM_027:82 745.782603
83 fa_1_SUM_027:82 fa_1_SUM_027:83 745.782603
84 fa_1_SUM_027:83 fa_1_SUM_027:84 745.782603
85 fa_1_SUM_027:84 fa_1_SUM_027:85 745.782603
86 fa_1_SUM_027:85 fa_1_SUM_027:86 745.782603
87 fa_1_SUM_027:86 fa_1_SUM_027:87 745.782603
88 fa_1_SUM_027:87 fa_1_SUM_027:88 745.782603
89 fa_1_SUM_027:88 fa_1_SUM_027:89 745.782603
90 fa_1_SUM_027:89 fa_1_SUM_027:90 745.782603
91 fa_1_SUM_027:90 fa_1_SUM_027:91 745.782603
92 fa_1_SUM_027:91 fa_1_SUM_027:92 745.782603
93 fa_1_SUM_027:92 fa_1_SUM_027:93 745.782603
94 fa_1_SUM_027:93 fa_1_SUM_027:94 745.782603
95 fa_1_SUM_027:94 fa_1_SUM_027:95 745.782603
96 fa_1_SUM_027:95 u1:B 0
*END
