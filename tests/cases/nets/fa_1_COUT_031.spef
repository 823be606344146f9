// Written by abceff nets -seed 1
// Case net fa_1_COUT_031: fa_1 COUT driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_031"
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

*D_NET fa_1_COUT_031 79.8778689
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_031:1 0.434118853
2 fa_1_COUT_031:2 0.868237705
3 fa_1_COUT_031:3 0.868237705
4 fa_1_COUT_031:4 0.868237705
5 fa_1_COUT_031:5 0.868237705
6 fa_1_COUT_031:6 0.868237705
7 fa_1_COUT_031:7 0.868237705
8 fa_1_COUT_031:8 0.868237705
9 fa_1_COUT_031:9 0.868237705
10 fa_1_COUT_031:10 0.868237705
11 fa_1_COUT_031:11 0.868237705
12 fa_1_COUT_031:12 0.868237705
13 fa_1_COUT_031:13 0.868237705
14 fa_1_COUT_031:14 0.868237705
15 fa_1_COUT_031:15 0.868237705
16 fa_1_COUT_031:16 0.868237705
17 fa_1_COUT_031:17 0.868237705
18 fa_1_COUT_031:18 0.868237705
19 fa_1_COUT_031:19 0.868237705
20 fa_1_COUT_031:20 0.868237705
21 fa_1_COUT_031:21 0.868237705
22 fa_1_COUT_031:22 0.868237705
23 fa_1_COUT_031:23 0.868237705
24 fa_1_COUT_031:24 0.868237705
25 fa_1_COUT_031:25 0.868237705
26 fa_1_COUT_031:26 0.868237705
27 fa_1_COUT_031:27 0.868237705
28 fa_1_COUT_031:28 0.868237705
29 fa_1_COUT_031:29 0.868237705
30 fa_1_COUT_031:30 0.868237705
31 fa_1_COUT_031:31 0.868237705
32 fa_1_COUT_031:32 0.868237705
33 fa_1_COUT_031:33 0.868237705
34 fa_1_COUT_031:34 0.868237705
35 fa_1_COUT_031:35 0.868237705
36 fa_1_COUT_031:36 0.868237705
37 fa_1_COUT_031:37 0.868237705
38 fa_1_COUT_031:38 0.868237705
39 fa_1_COUT_031:39 0.868237705
40 fa_1_COUT_031:40 0.868237705
41 fa_1_COUT_031:41 0.868237705
42 fa_1_COUT_031:42 0.868237705
43 fa_1_COUT_031:43 0.868237705
44 fa_1_COUT_031:44 0.868237705
45 fa_1_COUT_031:45 0.868237705
46 fa_1_COUT_031:46 0.868237705
47 fa_1_COUT_031:47 0.868237705
48 fa_1_COUT_031:48 0.868237705
49 fa_1_COUT_031:49 0.868237705
50 fa_1_COUT_031:50 0.868237705
51 fa_1_COUT_031:51 0.868237705
52 fa_1_COUT_031:52 0.868237705
53 fa_1_COUT_031:53 0.868237705
54 fa_1_COUT_031:54 0.868237705
55 fa_1_COUT_031:55 0.868237705
56 fa_1_COUT_031:56 0.868237705
57 fa_1_COUT_031:57 0.868237705
58 fa_1_COUT_031:58 0.868237705
59 fa_1_COUT_031:59 0.868237705
60 fa_1_COUT_031:60 0.868237705
61 fa_1_COUT_031:61 0.868237705
62 fa_1_COUT_031:62 0.868237705
63 fa_1_COUT_031:63 0.868237705
64 fa_1_COUT_031:64 0.868237705
65 fa_1_COUT_031:65 0.868237705
66 fa_1_COUT_031:66 0.868237705
67 fa_1_COUT_031:67 0.868237705
68 fa_1_COUT_031:68 0.868237705
69 fa_1_COUT_031:69 0.868237705
70 fa_1_COUT_031:70 0.868237705
71 fa_1_COUT_031:71 0.868237705
72 fa_1_COUT_031:72 0.868237705
73 fa_1_COUT_031:73 0.868237705
74 fa_1_COUT_031:74 0.868237705
75 fa_1_COUT_031:75 0.868237705
76 fa_1_COUT_031:76 0.868237705
77 fa_1_COUT_031:77 0.868237705
78 fa_1_COUT_031:78 0.868237705
79 fa_1_COUT_031:79 0.868237705
80 fa_1_COUT_031:80 0.868237705
81 fa_1_COUT_031:81 0.868237705
82 fa_1_COUT_031:82 0.868237705
83 fa_1_COUT_031:83 0.868237705
84 fa_1_COUT_031:84 0.868237705
85 fa_1_COUT_031:85 0.868237705
86 fa_1_COUT_031:86 0.868237705
87 fa_1_COUT_031:87 0.868237705
88 fa_1_COUT_031:88 0.868237705
89 fa_1_COUT_031:89 0.868237705
90 fa_1_COUT_031:90 0.868237705
91 fa_1_COUT_031:91 0.868237705
92 fa_1_COUT_031:92 0.868237705
93 fa_1_COUT_031:93 0.434118853
*RES
1 u0:COUT fa_1_COUT_031:1 0
2 fa_1_COUT_031:1 fa_1_COUT_031:2 745.573769
3 fa_1_COUT_031:2 fa_1_COUT_031:3 745.573769
4 fa_1_COUT_031:3 fa_1_COUT_031:4 745.573769
5 fa_1_COUT_031:4 fa_1_COUT_031:5 745.573769
6 fa_1_COUT_031:5 fa_1_COUT_031:6 745.573769
7 fa_1_COUT_031:6 fa_1_COUT_031:7 745.573769
8 fa_1_COUT_031:7 fa_1_COUT_031:8 745.573769
9 fa_1_COUT_031:8 fa_1_COUT_031:9 745.573769
10 fa_1_COUT_031:9 fa_1_COUT_031:10 745.573769
11 fa_1_COUT_031:10 fa_1_COUT_031:11 745.573769
12 fa_1_COUT_031:11 fa_1_COUT_031:12 745.573769
13 fa_1_COUT_031:12 fa_1_COUT_031:13 745.573769
14 fa_1_COUT_031:13 fa_1_COUT_031:14 745.573769
15 fa_1_COUT_031:14 fa_1_COUT_031:15 745.573769
16 fa_1_COUT_031:15 fa_1_COUT_031:16 745.573769
17 fa_1_COUT_031:16 fa_1_COUT_031:17 745.573769
18 fa_1_COUT_031:17 fa_1_COUT_031:18 745.573769
19 fa_1_COUT_031:18 fa_1_COUT_031:19 745.573769
20 fa_1_COUT_031:19 fa_1_COUT_031:20 745.573769
21 fa_1_COUT_031:20 fa_1_COUT_031:21 745.573769
22 fa_1_COUT_031:21 fa_1_COUT_031:22 745.573769
23 fa_1_COUT_031:22 fa_1_COUT_031:23 745.573769
24 fa_1_COUT_031:23 fa_1_COUT_031:24 745.573769
25 fa_1_COUT_031:24 fa_1_COUT_031:25 745.573769
26 fa_1_COUT_031:25 fa_1_COUT_031:26 745.573769
27 fa_1_COUT_031:26 fa_1_COUT_031:27 745.573769
28 fa_1_COUT_031:27 fa_1_COUT_031:28 745.573769
29 fa_1_COUT_031:28 fa_1_COUT_031:29 745.573769
30 fa_1_COUT_031:29 fa_1_COUT_031:30 745.573769
31 fa_1_COUT_031:30 fa_1_COUT_031:31 745.573769
32 fa_1_COUT_031:31 fa_1_COUT_031:32 745.573769
33 fa_1_COUT_031:32 fa_1_COUT_031:33 745.573769
34 fa_1_COUT_031:33 fa_1_COUT_031:34 745.573769
35 fa_1_COUT_031:34 fa_1_COUT_031:35 745.573769
36 fa_1_COUT_031:35 fa_1_COUT_031:36 745.573769
37 fa_1_COUT_031:36 fa_1_COUT_031:37 745.573769
38 fa_1_COUT_031:37 fa_1_COUT_031:38 745.573769
39 fa_1_COUT_031:38 fa_1_COUT_031:39 745.573769
40 fa_1_COUT_031:39 fa_1_COUT_031:40 745.573769
41 fa_1_COUT_031:40 fa_1_COUT_031:41 745.573769
42 fa_1_COUT_031:41 fa_1_COUT_031:42 745.573769
43 fa_1_COUT_031:42 fa_1_COUT_031:43 745.573769
44 fa_1_COUT_031:43 fa_1_COUT_031:44 745.573769
45 fa_1_COUT_031:44 fa_1_COUT_031:45 745.573769
46 fa_1_COUT_031:45 fa_1_COUT_031:46 745.573769
47 fa_1_COUT_031:46 fa_1_COUT_031:47 745.573769
48 fa_1_COUT_031:47 fa_1_COUT_031:48 745.573769
49 fa_1_COUT_031:48 fa_1_COUT_031:49 745.573769
50 fa_1_COUT_031:49 fa_1_COUT_031:50 745.573769
51 fa_1_COUT_031:50 fa_1_COUT_031:51 745.573769
52 fa_1_COUT_031:51 fa_1_COUT_031:52 745.573769
53 fa_1_COUT_031:52 fa_1_COUT_031:53 745.573769
54 fa_1_COUT_031:53 fa_1_COUT_031:54 745.573769
55 fa_1_COUT_031:54 fa_1_COUT_031:55 745.573769
56 fa_1_COUT_031:55 fa_1_COUT_031:56 745.573769
57 fa_1_COUT_031:56 fa_1_COUT_031:57 745.573769
58 fa_1_COUT_031:57 fa_1_COUT_031:58 745.573769
59 fa_1_COUT_031:58 fa_1_COUT_031:59 745.573769
60 fa_1_COUT_031:59 fa_1_COUT_031:60 745.573769
61 fa_1_COUT_031:60 fa_1_COUT_031:61 745.573769
62 fa_1_COUT_031:61 fa_1_COUT_031:62 745.573769
63 fa_1_COUT_031:62 fa_1_COUT_031:63 745.573769
64 fa_1_COUT_031:63 fa_1_COUT_031:64 745.573769
65 fa_1_COUT_031:64 fa_1_COUT_031:65 745.573769
66 fa_1_COUT_031:65 fa_1_COUT_031:66 745.573769
67 fa_1_COUT_031:66 fa_1_COUT_031:67 745.573769
68 fa_1_COUT_031:67 fa_1_COUT_031:68 745.573769
69 fa_1_COUT_031:68 fa_1_COUT_031:69 745.573769
70 fa_1_COUT_031:69 fa_1_COUT_031:70 745.573769
71 fa_1_COUT_031:70 fa_1_COUT_031:71 745.573769
72 fa_1_COUT_031:71 fa_1_COUT_031:72 745.573769
73 fa_1_COUT_031:72 fa_1_COUT_031:73 745.573769
74 fa_1_COUT_031:73 fa_1_COUT_031:74 745.573769
75 fa_1_COUT_031:74 fa_1_COUT_031:75 745.573769
76 fa_1_COUT_031:75 fa_1_COUT_031:76 745.573769
77 fa_1_COUT_031:76 fa_1_COUT_031:77 745.573769
78 fa_1_COUT_031:77 fa_1_COUT_031:78 745.573769
79 fa_1_COUT_031:78 fa_1_COUT_031:79 745.573769
80 fa_1_COUT_031:79 fa_1_COUT_031:80 745.573769
81 fa_1_COUT_031:80 fa_1_COUT_031:81 745.573769
82 fa_1_COUT_031:81 fa_1_COUT_031:82 745.573769
83 fa_1_COUT_031:82 fa_1_COUT_031:83 745.573769
84 fa_1_COUT_031:83 fa_1_COUT_031:84 745.573769
85 fa_1_COUT_031:84 fa_1_COUT_031:85 745.573769
86 fa_1_COUT_031:85 fa_1_COUT_031:86 745.573769
87 fa_1_COUT_031:86 fa_1_COUT_031:87 745.573769
88 fa_1_COUT_031:87 fa_1_COUT_031:88 745.573769
89 fa_1_COUT_031:88 fa_1_COUT_031:89 745.573769
90 fa_1_COUT_031:89 fa_1_COUT_031:90 745.573769
91 fa_1_COUT_031:90 fa_1_COUT_031:91 745.573769
92 fa_1_COUT_031:91 fa_1_COUT_031:92 745.573769
93 fa_1_COUT_031:92 fa_1_COUT_031:93 745.573769
94 fa_1_COUT_031:93 u1:A 0
*END
