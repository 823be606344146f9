// Written by abceff nets -seed 1
// Case net nand2_1_Y_029: nand2_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_029"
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

*D_NET nand2_1_Y_029 86.493595
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand2_1_Y_029:1 0.432467975
2 nand2_1_Y_029:2 0.86493595
3 nand2_1_Y_029:3 0.86493595
4 nand2_1_Y_029:4 0.86493595
5 nand2_1_Y_029:5 0.86493595
6 nand2_1_Y_029:6 0.86493595
7 nand2_1_Y_029:7 0.86493595
8 nand2_1_Y_029:8 0.86493595
9 nand2_1_Y_029:9 0.86493595
10 nand2_1_Y_029:10 0.86493595
11 nand2_1_Y_029:11 0.86493595
12 nand2_1_Y_029:12 0.86493595
13 nand2_1_Y_029:13 0.86493595
14 nand2_1_Y_029:14 0.86493595
15 nand2_1_Y_029:15 0.86493595
16 nand2_1_Y_029:16 0.86493595
17 nand2_1_Y_029:17 0.86493595
18 nand2_1_Y_029:18 0.86493595
19 nand2_1_Y_029:19 0.86493595
20 nand2_1_Y_029:20 0.86493595
21 nand2_1_Y_029:21 0.86493595
22 nand2_1_Y_029:22 0.86493595
23 nand2_1_Y_029:23 0.86493595
24 nand2_1_Y_029:24 0.86493595
25 nand2_1_Y_029:25 0.86493595
26 nand2_1_Y_029:26 0.86493595
27 nand2_1_Y_029:27 0.86493595
28 nand2_1_Y_029:28 0.86493595
29 nand2_1_Y_029:29 0.86493595
30 nand2_1_Y_029:30 0.86493595
31 nand2_1_Y_029:31 0.86493595
32 nand2_1_Y_029:32 0.86493595
33 nand2_1_Y_029:33 0.86493595
34 nand2_1_Y_029:34 0.86493595
35 nand2_1_Y_029:35 0.86493595
36 nand2_1_Y_029:36 0.86493595
37 nand2_1_Y_029:37 0.86493595
38 nand2_1_Y_029:38 0.86493595
39 nand2_1_Y_029:39 0.86493595
40 nand2_1_Y_029:40 0.86493595
41 nand2_1_Y_029:41 0.86493595
42 nand2_1_Y_029:42 0.86493595
43 nand2_1_Y_029:43 0.86493595
44 nand2_1_Y_029:44 0.86493595
45 nand2_1_Y_029:45 0.86493595
46 nand2_1_Y_029:46 0.86493595
47 nand2_1_Y_029:47 0.86493595
48 nand2_1_Y_029:48 0.86493595
49 nand2_1_Y_029:49 0.86493595
50 nand2_1_Y_029:50 0.86493595
51 nand2_1_Y_029:51 1.29740393
52 nand2_1_Y_029:52 0.86493595
53 nand2_1_Y_029:53 0.86493595
54 nand2_1_Y_029:54 0.86493595
55 nand2_1_Y_029:55 0.86493595
56 nand2_1_Y_029:56 0.86493595
57 nand2_1_Y_029:57 0.86493595
58 nand2_1_Y_029:58 0.86493595
59 nand2_1_Y_029:59 0.86493595
60 nand2_1_Y_029:60 0.86493595
61 nand2_1_Y_029:61 0.86493595
62 nand2_1_Y_029:62 0.86493595
63 nand2_1_Y_029:63 0.86493595
64 nand2_1_Y_029:64 0.86493595
65 nand2_1_Y_029:65 0.86493595
66 nand2_1_Y_029:66 0.86493595
67 nand2_1_Y_029:67 0.86493595
68 nand2_1_Y_029:68 0.86493595
69 nand2_1_Y_029:69 0.86493595
70 nand2_1_Y_029:70 0.86493595
71 nand2_1_Y_029:71 0.86493595
72 nand2_1_Y_029:72 0.86493595
73 nand2_1_Y_029:73 0.86493595
74 nand2_1_Y_029:74 0.86493595
75 nand2_1_Y_029:75 0.86493595
76 nand2_1_Y_029:76 0.432467975
77 nand2_1_Y_029:77 0.86493595
78 nand2_1_Y_029:78 0.86493595
79 nand2_1_Y_029:79 0.86493595
80 nand2_1_Y_029:80 0.86493595
81 nand2_1_Y_029:81 0.86493595
82 nand2_1_Y_029:82 0.86493595
83 nand2_1_Y_029:83 0.86493595
84 nand2_1_Y_029:84 0.86493595
85 nand2_1_Y_029:85 0.86493595
86 nand2_1_Y_029:86 0.86493595
87 nand2_1_Y_029:87 0.86493595
88 nand2_1_Y_029:88 0.86493595
89 nand2_1_Y_029:89 0.86493595
90 nand2_1_Y_029:90 0.86493595
91 nand2_1_Y_029:91 0.86493595
92 nand2_1_Y_029:92 0.86493595
93 nand2_1_Y_029:93 0.86493595
94 nand2_1_Y_029:94 0.86493595
95 nand2_1_Y_029:95 0.86493595
96 nand2_1_Y_029:96 0.86493595
97 nand2_1_Y_029:97 0.86493595
98 nand2_1_Y_029:98 0.86493595
99 nand2_1_Y_029:99 0.86493595
100 nand2_1_Y_029:100 0.86493595
101 nand2_1_Y_029:101 0.432467975
*RES
1 u0:Y nand2_1_Y_029:1 0
2 nand2_1_Y_029:1 nand2_1_Y_029:2 742.738483
3 nand2_1_Y_029:2 nand2_1_Y_029:3 742.738483
4 nand2_1_Y_029:3 nand2_1_Y_029:4 742.738483
5 nand2_1_Y_029:4 nand2_1_Y_029:5 742.738483
6 nand2_1_Y_029:5 nand2_1_Y_029:6 742.738483
7 nand2_1_Y_029:6 nand2_1_Y_029:7 742.738483
8 nand2_1_Y_029:7 nand2_1_Y_029:8 742.738483
9 nand2_1_Y_029:8 nand2_1_Y_029:9 742.738483
10 nand2_1_Y_029:9 nand2_1_Y_029:10 742.738483
11 nand2_1_Y_029:10 nand2_1_Y_029:11 742.738483
12 nand2_1_Y_029:11 nand2_1_Y_029:12 742.738483
13 nand2_1_Y_029:12 nand2_1_Y_029:13 742.738483
14 nand2_1_Y_029:13 nand2_1_Y_029:14 742.738483
15 nand2_1_Y_029:14 nand2_1_Y_029:15 742.738483
16 nand2_1_Y_029:15 nand2_1_Y_029:16 742.738483
17 nand2_1_Y_029:16 nand2_1_Y_029:17 742.738483
18 nand2_1_Y_029:17 nand2_1_Y_029:18 742.738483
19 nand2_1_Y_029:18 nand2_1_Y_029:19 742.738483
20 nand2_1_Y_029:19 nand2_1_Y_029:20 742.738483
21 nand2_1_Y_029:20 nand2_1_Y_029:21 742.738483
22 nand2_1_Y_029:21 nand2_1_Y_029:22 742.738483
23 nand2_1_Y_029:22 nand2_1_Y_029:23 742.738483
24 nand2_1_Y_029:23 nand2_1_Y_029:24 742.738483
25 nand2_1_Y_029:24 nand2_1_Y_029:25 742.738483
26 nand2_1_Y_029:25 nand2_1_Y_029:26 742.738483
27 nand2_1_Y_029:26 nand2_1_Y_029:27 742.738483
28 nand2_1_Y_029:27 nand2_1_Y_029:28 742.738483
29 nand2_1_Y_029:28 nand2_1_Y_029:29 742.738483
30 nand2_1_Y_029:29 nand2_1_Y_029:30 742.738483
31 nand2_1_Y_029:30 nand2_1_Y_029:31 742.738483
32 nand2_1_Y_029:31 nand2_1_Y_029:32 742.738483
33 nand2_1_Y_029:32 nand2_1_Y_029:33 742.738483
34 nand2_1_Y_029:33 nand2_1_Y_029:34 742.738483
35 nand2_1_Y_029:34 nand2_1_Y_029:35 742.738483
36 nand2_1_Y_029:35 nand2_1_Y_029:36 742.738483
37 nand2_1_Y_029:36 nand2_1_Y_029:37 742.738483
38 nand2_1_Y_029:37 nand2_1_Y_029:38 742.738483
39 nand2_1_Y_029:38 nand2_1_Y_029:39 742.738483
40 nand2_1_Y_029:39 nand2_1_Y_029:40 742.738483
41 nand2_1_Y_029:40 nand2_1_Y_029:41 742.738483
42 nand2_1_Y_029:41 nand2_1_Y_029:42 742.738483
43 nand2_1_Y_029:42 nand2_1_Y_029:43 742.738483
44 nand2_1_Y_029:43 nand2_1_Y_029:44 742.738483
45 nand2_1_Y_029:44 nand2_1_Y_029:45 742.738483
46 nand2_1_Y_029:45 nand2_1_Y_029:46 742.738483
47 nand2_1_Y_029:46 nand2_1_Y_029:47 742.738483
48 nand2_1_Y_029:47 nand2_1_Y_029:48 742.738483
49 nand2_1_Y_029:48 nand2_1_Y_029:49 742.738483
50 nand2_1_Y_029:49 nand2_1_Y_029:50 742.738483
51 nand2_1_Y_029:50 nand2_1_Y_029:51 742.738483
52 nand2_1_Y_029:51 nand2_1_Y_029:52 742.738483
53 nand2_1_Y_029:52 nand2_1_Y_029:53 742.738483
54 nand2_1_Y_029:53 nand2_1_Y_029:54 742.738483
55 nand2_1_Y_029:54 nand2_1_Y_029:55 742.738483
56 nand2_1_Y_029:55 nand2_1_Y_029:56 742.738483
57 nand2_1_Y_029:56 nand2_1_Y_029:57 742.738483
58 nand2_1_Y_029:57 nand2_1_Y_029:58 742.738483
59 nand2_1_Y_029:58 nand2_1_Y_029:59 742.738483
60 nand2_1_Y_029:59 nand2_1_Y_029:60 742.738483
61 nand2_1_Y_029:60 nand2_1_Y_029:61 742.738483
62 nand2_1_Y_029:61 nand2_1_Y_029:62 742.738483
63 nand2_1_Y_029:62 nand2_1_Y_029:63 742.738483
64 nand2_1_Y_029:63 nand2_1_Y_029:64 742.738483
65 nand2_1_Y_029:64 nand2_1_Y_029:65 742.738483
66 nand2_1_Y_029:65 nand2_1_Y_029:66 742.738483
67 nand2_1_Y_029:66 nand2_1_Y_029:67 742.738483
68 nand2_1_Y_029:67 nand2_1_Y_029:68 742.738483
69 nand2_1_Y_029:68 nand2_1_Y_029:69 742.738483
70 nand2_1_Y_029:69 nand2_1_Y_029:70 742.738483
71 nand2_1_Y_029:70 nand2_1_Y_029:71 742.738483
72 nand2_1_Y_029:71 nand2_1_Y_029:72 742.738483
73 nand2_1_Y_029:72 nand2_1_Y_029:73 742.738483
74 nand2_1_Y_029:73 nand2_1_Y_029:74 742.738483
75 nand2_1_Y_029:74 nand2_1_Y_029:75 742.738483
76 nand2_1_Y_029:75 nand2_1_Y_029:76 742.738483
77 nand2_1_Y_029:76 u1:A 0
78 nand2_1_Y_029:51 nand2_1_Y_029:77 742.738483
79 nand2_1_Y_029:77 nand2_1_Y_029:78 742.738483
80 nand2_1_Y_029:78 nand2_1_Y_029:79 742.738483
81 nand2_1_Y_029:79 nand2_1_Y_029:80 742.738483
82 nand2_1_Y_029:80 nand2_1_Y_029:81 742.738483
83 nand2_1_Y_029:81 nand2_1_Y_029:82 742.738483
84 nand2_1_Y_029:82 nand2_1_Y_029:83 742.738483
85 nand2_1_Y_029:83 nand2_1_Y_029:84 742.738483
86 nand2_1_Y_029:84 nand2_1_Y_029:85 742.738483
87 nand2_1_Y_029:85 nand2_1_Y_029:86 742.738483
88 nand2_1_Y_029:86 nand2_1_Y_029:87 742.738483
89 nand2_1_Y_029:87 nand2_1_Y_029:88 742.738483
90 nand2_1_Y_029:88 nand2_1_Y_029:89 742.738483
91 nand2_1_Y_029:89 nand2_1_Y_029:90 742.738483
92 nand2_1_Y_029:90 nand2_1_Y_029:91 742.738483
93 nand2_1_Y_029:91 nand2_1_Y_029:92 742.738483
94 nand2_1_Y_029:92 nand2_1_Y_029:93 742.738483
95 nand2_1_Y_029:93 nand2_1_Y_029:94 742.738483
96 nand2_1_Y_029:94 nand2_1_Y_029:95 742.738483
97 nand2_1_Y_029:95 nand2_1_Y_029:96 742.738483
98 nand2_1_Y_029:96 nand2_1_Y_029:97 742.738483
99 nand2_1_Y_029:97 nand2_1_Y_029:98 742.738483
100 nand2_1_Y_029:98 nand2_1_Y_029:99 742.738483
101 nand2_1_Y_029:99 nand2_1_Y_029:100 742.738483
102 nand2_1_Y_029:100 nand2_1_Y_029:101 742.738483
103 nand2_1_Y_029:101 u2:C 0
*END
