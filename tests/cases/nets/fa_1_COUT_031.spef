// Written by abceff nets -seed 1
// Case net fa_1_COUT_031: fa_1 COUT driving a star of fanout 4 in li1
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

*D_NET fa_1_COUT_031 86.068648
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_031:1 1.72137296
2 fa_1_COUT_031:2 0.86068648
3 fa_1_COUT_031:3 0.86068648
4 fa_1_COUT_031:4 0.86068648
5 fa_1_COUT_031:5 0.86068648
6 fa_1_COUT_031:6 0.86068648
7 fa_1_COUT_031:7 0.86068648
8 fa_1_COUT_031:8 0.86068648
9 fa_1_COUT_031:9 0.86068648
10 fa_1_COUT_031:10 0.86068648
11 fa_1_COUT_031:11 0.86068648
12 fa_1_COUT_031:12 0.86068648
13 fa_1_COUT_031:13 0.86068648
14 fa_1_COUT_031:14 0.86068648
15 fa_1_COUT_031:15 0.86068648
16 fa_1_COUT_031:16 0.86068648
17 fa_1_COUT_031:17 0.86068648
18 fa_1_COUT_031:18 0.86068648
19 fa_1_COUT_031:19 0.86068648
20 fa_1_COUT_031:20 0.86068648
21 fa_1_COUT_031:21 0.86068648
22 fa_1_COUT_031:22 0.86068648
23 fa_1_COUT_031:23 0.86068648
24 fa_1_COUT_031:24 0.86068648
25 fa_1_COUT_031:25 0.86068648
26 fa_1_COUT_031:26 0.43034324
27 fa_1_COUT_031:27 0.86068648
28 fa_1_COUT_031:28 0.86068648
29 fa_1_COUT_031:29 0.86068648
30 fa_1_COUT_031:30 0.86068648
31 fa_1_COUT_031:31 0.86068648
32 fa_1_COUT_031:32 0.86068648
33 fa_1_COUT_031:33 0.86068648
34 fa_1_COUT_031:34 0.86068648
35 fa_1_COUT_031:35 0.86068648
36 fa_1_COUT_031:36 0.86068648
37 fa_1_COUT_031:37 0.86068648
38 fa_1_COUT_031:38 0.86068648
39 fa_1_COUT_031:39 0.86068648
40 fa_1_COUT_031:40 0.86068648
41 fa_1_COUT_031:41 0.86068648
42 fa_1_COUT_031:42 0.86068648
43 fa_1_COUT_031:43 0.86068648
44 fa_1_COUT_031:44 0.86068648
45 fa_1_COUT_031:45 0.86068648
46 fa_1_COUT_031:46 0.86068648
47 fa_1_COUT_031:47 0.86068648
48 fa_1_COUT_031:48 0.86068648
49 fa_1_COUT_031:49 0.86068648
50 fa_1_COUT_031:50 0.86068648
51 fa_1_COUT_031:51 0.43034324
52 fa_1_COUT_031:52 0.86068648
53 fa_1_COUT_031:53 0.86068648
54 fa_1_COUT_031:54 0.86068648
55 fa_1_COUT_031:55 0.86068648
56 fa_1_COUT_031:56 0.86068648
57 fa_1_COUT_031:57 0.86068648
58 fa_1_COUT_031:58 0.86068648
59 fa_1_COUT_031:59 0.86068648
60 fa_1_COUT_031:60 0.86068648
61 fa_1_COUT_031:61 0.86068648
62 fa_1_COUT_031:62 0.86068648
63 fa_1_COUT_031:63 0.86068648
64 fa_1_COUT_031:64 0.86068648
65 fa_1_COUT_031:65 0.86068648
66 fa_1_COUT_031:66 0.86068648
67 fa_1_COUT_031:67 0.86068648
68 fa_1_COUT_031:68 0.86068648
69 fa_1_COUT_031:69 0.86068648
70 fa_1_COUT_031:70 0.86068648
71 fa_1_COUT_031:71 0.86068648
72 fa_1_COUT_031:72 0.86068648
73 fa_1_COUT_031:73 0.86068648
74 fa_1_COUT_031:74 0.86068648
75 fa_1_COUT_031:75 0.86068648
76 fa_1_COUT_031:76 0.43034324
77 fa_1_COUT_031:77 0.86068648
78 fa_1_COUT_031:78 0.86068648
79 fa_1_COUT_031:79 0.86068648
80 fa_1_COUT_031:80 0.86068648
81 fa_1_COUT_031:81 0.86068648
82 fa_1_COUT_031:82 0.86068648
83 fa_1_COUT_031:83 0.86068648
84 fa_1_COUT_031:84 0.86068648
85 fa_1_COUT_031:85 0.86068648
86 fa_1_COUT_031:86 0.86068648
87 fa_1_COUT_031:87 0.86068648
88 fa_1_COUT_031:88 0.86068648
89 fa_1_COUT_031:89 0.86068648
90 fa_1_COUT_031:90 0.86068648
91 fa_1_COUT_031:91 0.86068648
92 fa_1_COUT_031:92 0.86068648
93 fa_1_COUT_031:93 0.86068648
94 fa_1_COUT_031:94 0.86068648
95 fa_1_COUT_031:95 0.86068648
96 fa_1_COUT_031:96 0.86068648
97 fa_1_COUT_031:97 0.86068648
98 fa_1_COUT_031:98 0.86068648
99 fa_1_COUT_031:99 0.86068648
100 fa_1_COUT_031:100 0.86068648
101 fa_1_COUT_031:101 0.43034324
*RES
1 u0:COUT fa_1_COUT_031:1 0
2 fa_1_COUT_031:1 fa_1_COUT_031:2 739.089375
3 fa_1_COUT_031:2 fa_1_COUT_031:3 739.089375
4 fa_1_COUT_031:3 fa_1_COUT_031:4 739.089375
5 fa_1_COUT_031:4 fa_1_COUT_031:5 739.089375
6 fa_1_COUT_031:5 fa_1_COUT_031:6 739.089375
7 fa_1_COUT_031:6 fa_1_COUT_031:7 739.089375
8 fa_1_COUT_031:7 fa_1_COUT_031:8 739.089375
9 fa_1_COUT_031:8 fa_1_COUT_031:9 739.089375
10 fa_1_COUT_031:9 fa_1_COUT_031:10 739.089375
11 fa_1_COUT_031:10 fa_1_COUT_031:11 739.089375
12 fa_1_COUT_031:11 fa_1_COUT_031:12 739.089375
13 fa_1_COUT_031:12 fa_1_COUT_031:13 739.089375
14 fa_1_COUT_031:13 fa_1_COUT_031:14 739.089375
15 fa_1_COUT_031:14 fa_1_COUT_031:15 739.089375
16 fa_1_COUT_031:15 fa_1_COUT_031:16 739.089375
17 fa_1_COUT_031:16 fa_1_COUT_031:17 739.089375
18 fa_1_COUT_031:17 fa_1_COUT_031:18 739.089375
19 fa_1_COUT_031:18 fa_1_COUT_031:19 739.089375
20 fa_1_COUT_031:19 fa_1_COUT_031:20 739.089375
21 fa_1_COUT_031:20 fa_1_COUT_031:21 739.089375
22 fa_1_COUT_031:21 fa_1_COUT_031:22 739.089375
23 fa_1_COUT_031:22 fa_1_COUT_031:23 739.089375
24 fa_1_COUT_031:23 fa_1_COUT_031:24 739.089375
25 fa_1_COUT_031:24 fa_1_COUT_031:25 739.089375
26 fa_1_COUT_031:25 fa_1_COUT_031:26 739.089375
27 fa_1_COUT_031:26 u1:B 0
28 fa_1_COUT_031:1 fa_1_COUT_031:27 739.089375
29 fa_1_COUT_031:27 fa_1_COUT_031:28 739.089375
30 fa_1_COUT_031:28 fa_1_COUT_031:29 739.089375
31 fa_1_COUT_031:29 fa_1_COUT_031:30 739.089375
32 fa_1_COUT_031:30 fa_1_COUT_031:31 739.089375
33 fa_1_COUT_031:31 fa_1_COUT_031:32 739.089375
34 fa_1_COUT_031:32 fa_1_COUT_031:33 739.089375
35 fa_1_COUT_031:33 fa_1_COUT_031:34 739.089375
36 fa_1_COUT_031:34 fa_1_COUT_031:35 739.089375
37 fa_1_COUT_031:35 fa_1_COUT_031:36 739.089375
38 fa_1_COUT_031:36 fa_1_COUT_031:37 739.089375
39 fa_1_COUT_031:37 fa_1_COUT_031:38 739.089375
40 fa_1_COUT_031:38 fa_1_COUT_031:39 739.089375
41 fa_1_COUT_031:39 fa_1_COUT_031:40 739.089375
42 fa_1_COUT_031:40 fa_1_COUT_031:41 739.089375
43 fa_1_COUT_031:41 fa_1_COUT_031:42 739.089375
44 fa_1_COUT_031:42 fa_1_COUT_031:43 739.089375
45 fa_1_COUT_031:43 fa_1_COUT_031:44 739.089375
46 fa_1_COUT_031:44 fa_1_COUT_031:45 739.089375
47 fa_1_COUT_031:45 fa_1_COUT_031:46 739.089375
48 fa_1_COUT_031:46 fa_1_COUT_031:47 739.089375
49 fa_1_COUT_031:47 fa_1_COUT_031:48 739.089375
50 fa_1_COUT_031:48 fa_1_COUT_031:49 739.089375
51 fa_1_COUT_031:49 fa_1_COUT_031:50 739.089375
52 fa_1_COUT_031:50 fa_1_COUT_031:51 739.089375
53 fa_1_COUT_031:51 u2:A 0
54 fa_1_COUT_031:1 fa_1_COUT_031:52 739.089375
55 fa_1_COUT_031:52 fa_1_COUT_031:53 739.089375
56 fa_1_COUT_031:53 fa_1_COUT_031:54 739.089375
57 fa_1_COUT_031:54 fa_1_COUT_031:55 739.089375
58 fa_1_COUT_031:55 fa_1_COUT_031:56 739.089375
59 fa_1_COUT_031:56 fa_1_COUT_031:57 739.089375
60 fa_1_COUT_031:57 fa_1_COUT_031:58 739.089375
61 fa_1_COUT_031:58 fa_1_COUT_031:59 739.089375
62 fa_1_COUT_031:59 fa_1_COUT_031:60 739.089375
63 fa_1_COUT_031:60 fa_1_COUT_031:61 739.089375
64 fa_1_COUT_031:61 fa_1_COUT_031:62 739.089375
65 fa_1_COUT_031:62 fa_1_COUT_031:63 739.089375
66 fa_1_COUT_031:63 fa_1_COUT_031:64 739.089375
67 fa_1_COUT_031:64 fa_1_COUT_031:65 739.089375
68 fa_1_COUT_031:65 fa_1_COUT_031:66 739.089375
69 fa_1_COUT_031:66 fa_1_COUT_031:67 739.089375
70 fa_1_COUT_031:67 fa_1_COUT_031:68 739.089375
71 fa_1_COUT_031:68 fa_1_COUT_031:69 739.089375
72 fa_1_COUT_031:69 fa_1_COUT_031:70 739.089375
73 fa_1_COUT_031:70 fa_1_COUT_031:71 739.089375
74 fa_1_COUT_031:71 fa_1_COUT_031:72 739.089375
75 fa_1_COUT_031:72 fa_1_COUT_031:73 739.089375
76 fa_1_COUT_031:73 fa_1_COUT_031:74 739.089375
77 fa_1_COUT_031:74 fa_1_COUT_031:75 739.089375
78 fa_1_COUT_031:75 fa_1_COUT_031:76 739.089375
79 fa_1_COUT_031:76 u3:B 0
80 fa_1_COUT_031:1 fa_1_COUT_031:77 739.089375
81 fa_1_COUT_031:77 fa_1_COUT_031:78 739.089375
82 fa_1_COUT_031:78 fa_1_COUT_031:79 739.089375
83 fa_1_COUT_031:79 fa_1_COUT_031:80 739.089375
84 fa_1_COUT_031:80 fa_1_COUT_031:81 739.089375
85 fa_1_COUT_031:81 fa_1_COUT_031:82 739.089375
86 fa_1_COUT_031:82 fa_1_COUT_031:83 739.089375
87 fa_1_COUT_031:83 fa_1_COUT_031:84 739.089375
88 fa_1_COUT_031:84 fa_1_COUT_031:85 739.089375
89 fa_1_COUT_031:85 fa_1_COUT_031:86 739.089375
90 fa_1_COUT_031:86 fa_1_COUT_031:87 739.089375
91 fa_1_COUT_031:87 fa_1_COUT_031:88 739.089375
92 fa_1_COUT_031:88 fa_1_COUT_031:89 739.089375
93 fa_1_COUT_031:89 fa_1_COUT_031:90 739.089375
94 fa_1_COUT_031:90 fa_1_COUT_031:91 739.089375
95 fa_1_COUT_031:91 fa_1_COUT_031:92 739.089375
96 fa_1_COUT_031:92 fa_1_COUT_031:93 739.089375
97 fa_1_COUT_031:93 fa_1_COUT_031:94 739.089375
98 fa_1_COUT_031:94 fa_1_COUT_031:95 739.089375
99 fa_1_COUT_031:95 fa_1_COUT_031:96 739.089375
100 fa_1_COUT_031:96 fa_1_COUT_031:97 739.089375
101 fa_1_COUT_031:97 fa_1_COUT_031:98 739.089375
102 fa_1_COUT_031:98 fa_1_COUT_031:99 739.089375
103 fa_1_COUT_031:99 fa_1_COUT_031:100 739.089375
104 fa_1_COUT_031:100 fa_1_COUT_031:101 739.089375
105 fa_1_COUT_031:101 u4:A 0
*END
