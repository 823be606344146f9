// Written by abceff nets -seed 1
// Case net nand2_1_Y_027: nand2_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_027"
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

*D_NET nand2_1_Y_027 86.3557717
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_027:1 0.431778858
2 nand2_1_Y_027:2 0.863557717
3 nand2_1_Y_027:3 0.863557717
4 nand2_1_Y_027:4 0.863557717
5 nand2_1_Y_027:5 0.863557717
6 nand2_1_Y_027:6 0.863557717
7 nand2_1_Y_027:7 0.863557717
8 nand2_1_Y_027:8 0.863557717
9 nand2_1_Y_027:9 0.863557717
10 nand2_1_Y_027:10 0.863557717
11 nand2_1_Y_027:11 0.863557717
12 nand2_1_Y_027:12 0.863557717
13 nand2_1_Y_027:13 0.863557717
14 nand2_1_Y_027:14 0.863557717
15 nand2_1_Y_027:15 0.863557717
16 nand2_1_Y_027:16 0.863557717
17 nand2_1_Y_027:17 0.863557717
18 nand2_1_Y_027:18 0.863557717
19 nand2_1_Y_027:19 0.863557717
20 nand2_1_Y_027:20 0.863557717
21 nand2_1_Y_027:21 0.863557717
22 nand2_1_Y_027:22 0.863557717
23 nand2_1_Y_027:23 0.863557717
24 nand2_1_Y_027:24 0.863557717
25 nand2_1_Y_027:25 0.863557717
26 nand2_1_Y_027:26 0.863557717
27 nand2_1_Y_027:27 0.863557717
28 nand2_1_Y_027:28 0.863557717
29 nand2_1_Y_027:29 0.863557717
30 nand2_1_Y_027:30 0.863557717
31 nand2_1_Y_027:31 0.863557717
32 nand2_1_Y_027:32 0.863557717
33 nand2_1_Y_027:33 0.863557717
34 nand2_1_Y_027:34 0.863557717
35 nand2_1_Y_027:35 0.863557717
36 nand2_1_Y_027:36 0.863557717
37 nand2_1_Y_027:37 0.863557717
38 nand2_1_Y_027:38 0.863557717
39 nand2_1_Y_027:39 0.863557717
40 nand2_1_Y_027:40 0.863557717
41 nand2_1_Y_027:41 0.863557717
42 nand2_1_Y_027:42 0.863557717
43 nand2_1_Y_027:43 0.863557717
44 nand2_1_Y_027:44 0.863557717
45 nand2_1_Y_027:45 0.863557717
46 nand2_1_Y_027:46 0.863557717
47 nand2_1_Y_027:47 0.863557717
48 nand2_1_Y_027:48 0.863557717
49 nand2_1_Y_027:49 0.863557717
50 nand2_1_Y_027:50 0.863557717
51 nand2_1_Y_027:51 1.29533657
52 nand2_1_Y_027:52 0.863557717
53 nand2_1_Y_027:53 0.863557717
54 nand2_1_Y_027:54 0.863557717
55 nand2_1_Y_027:55 0.863557717
56 nand2_1_Y_027:56 0.863557717
57 nand2_1_Y_027:57 0.863557717
58 nand2_1_Y_027:58 0.863557717
59 nand2_1_Y_027:59 0.863557717
60 nand2_1_Y_027:60 0.863557717
61 nand2_1_Y_027:61 0.863557717
62 nand2_1_Y_027:62 0.863557717
63 nand2_1_Y_027:63 0.863557717
64 nand2_1_Y_027:64 0.863557717
65 nand2_1_Y_027:65 0.863557717
66 nand2_1_Y_027:66 0.863557717
67 nand2_1_Y_027:67 0.863557717
68 nand2_1_Y_027:68 0.863557717
69 nand2_1_Y_027:69 0.863557717
70 nand2_1_Y_027:70 0.863557717
71 nand2_1_Y_027:71 0.863557717
72 nand2_1_Y_027:72 0.863557717
73 nand2_1_Y_027:73 0.863557717
74 nand2_1_Y_027:74 0.863557717
75 nand2_1_Y_027:75 0.863557717
76 nand2_1_Y_027:76 0.431778858
77 nand2_1_Y_027:77 0.863557717
78 nand2_1_Y_027:78 0.863557717
79 nand2_1_Y_027:79 0.863557717
80 nand2_1_Y_027:80 0.863557717
81 nand2_1_Y_027:81 0.863557717
82 nand2_1_Y_027:82 0.863557717
83 nand2_1_Y_027:83 0.863557717
84 nand2_1_Y_027:84 0.863557717
85 nand2_1_Y_027:85 0.863557717
86 nand2_1_Y_027:86 0.863557717
87 nand2_1_Y_027:87 0.863557717
88 nand2_1_Y_027:88 0.863557717
89 nand2_1_Y_027:89 0.863557717
90 nand2_1_Y_027:90 0.863557717
91 nand2_1_Y_027:91 0.863557717
92 nand2_1_Y_027:92 0.863557717
93 nand2_1_Y_027:93 0.863557717
94 nand2_1_Y_027:94 0.863557717
95 nand2_1_Y_027:95 0.863557717
96 nand2_1_Y_027:96 0.863557717
97 nand2_1_Y_027:97 0.863557717
98 nand2_1_Y_027:98 0.863557717
99 nand2_1_Y_027:99 0.863557717
100 nand2_1_Y_027:100 0.863557717
101 nand2_1_Y_027:101 0.431778858
*RES
1 u0:Y nand2_1_Y_027:1 0
2 nand2_1_Y_027:1 nand2_1_Y_027:2 741.554965
3 nand2_1_Y_027:2 nand2_1_Y_027:3 741.554965
4 nand2_1_Y_027:3 nand2_1_Y_027:4 741.554965
5 nand2_1_Y_027:4 nand2_1_Y_027:5 741.554965
6 nand2_1_Y_027:5 nand2_1_Y_027:6 741.554965
7 nand2_1_Y_027:6 nand2_1_Y_027:7 741.554965
8 nand2_1_Y_027:7 nand2_1_Y_027:8 741.554965
9 nand2_1_Y_027:8 nand2_1_Y_027:9 741.554965
10 nand2_1_Y_027:9 nand2_1_Y_027:10 741.554965
11 nand2_1_Y_027:10 nand2_1_Y_027:11 741.554965
12 nand2_1_Y_027:11 nand2_1_Y_027:12 741.554965
13 nand2_1_Y_027:12 nand2_1_Y_027:13 741.554965
14 nand2_1_Y_027:13 nand2_1_Y_027:14 741.554965
15 nand2_1_Y_027:14 nand2_1_Y_027:15 741.554965
16 nand2_1_Y_027:15 nand2_1_Y_027:16 741.554965
17 nand2_1_Y_027:16 nand2_1_Y_027:17 741.554965
18 nand2_1_Y_027:17 nand2_1_Y_027:18 741.554965
19 nand2_1_Y_027:18 nand2_1_Y_027:19 741.554965
20 nand2_1_Y_027:19 nand2_1_Y_027:20 741.554965
21 nand2_1_Y_027:20 nand2_1_Y_027:21 741.554965
22 nand2_1_Y_027:21 nand2_1_Y_027:22 741.554965
23 nand2_1_Y_027:22 nand2_1_Y_027:23 741.554965
24 nand2_1_Y_027:23 nand2_1_Y_027:24 741.554965
25 nand2_1_Y_027:24 nand2_1_Y_027:25 741.554965
26 nand2_1_Y_027:25 nand2_1_Y_027:26 741.554965
27 nand2_1_Y_027:26 nand2_1_Y_027:27 741.554965
28 nand2_1_Y_027:27 nand2_1_Y_027:28 741.554965
29 nand2_1_Y_027:28 nand2_1_Y_027:29 741.554965
30 nand2_1_Y_027:29 nand2_1_Y_027:30 741.554965
31 nand2_1_Y_027:30 nand2_1_Y_027:31 741.554965
32 nand2_1_Y_027:31 nand2_1_Y_027:32 741.554965
33 nand2_1_Y_027:32 nand2_1_Y_027:33 741.554965
34 nand2_1_Y_027:33 nand2_1_Y_027:34 741.554965
35 nand2_1_Y_027:34 nand2_1_Y_027:35 741.554965
36 nand2_1_Y_027:35 nand2_1_Y_027:36 741.554965
37 nand2_1_Y_027:36 nand2_1_Y_027:37 741.554965
38 nand2_1_Y_027:37 nand2_1_Y_027:38 741.554965
39 nand2_1_Y_027:38 nand2_1_Y_027:39 741.554965
40 nand2_1_Y_027:39 nand2_1_Y_027:40 741.554965
41 nand2_1_Y_027:40 nand2_1_Y_027:41 741.554965
42 nand2_1_Y_027:41 nand2_1_Y_027:42 741.554965
43 nand2_1_Y_027:42 nand2_1_Y_027:43 741.554965
44 nand2_1_Y_027:43 nand2_1_Y_027:44 741.554965
45 nand2_1_Y_027:44 nand2_1_Y_027:45 741.554965
46 nand2_1_Y_027:45 nand2_1_Y_027:46 741.554965
47 nand2_1_Y_027:46 nand2_1_Y_027:47 741.554965
48 nand2_1_Y_027:47 nand2_1_Y_027:48 741.554965
49 nand2_1_Y_027:48 nand2_1_Y_027:49 741.554965
50 nand2_1_Y_027:49 nand2_1_Y_027:50 741.554965
51 nand2_1_Y_027:50 nand2_1_Y_027:51 741.554965
52 nand2_1_Y_027:51 nand2_1_Y_027:52 741.554965
53 nand2_1_Y_027:52 nand2_1_Y_027:53 741.554965
54 nand2_1_Y_027:53 nand2_1_Y_027:54 741.554965
55 nand2_1_Y_027:54 nand2_1_Y_027:55 741.554965
56 nand2_1_Y_027:55 nand2_1_Y_027:56 741.554965
57 nand2_1_Y_027:56 nand2_1_Y_027:57 741.554965
58 nand2_1_Y_027:57 nand2_1_Y_027:58 741.554965
59 nand2_1_Y_027:58 nand2_1_Y_027:59 741.554965
60 nand2_1_Y_027:59 nand2_1_Y_027:60 741.554965
61 nand2_1_Y_027:60 nand2_1_Y_027:61 741.554965
62 nand2_1_Y_027:61 nand2_1_Y_027:62 741.554965
63 nand2_1_Y_027:62 nand2_1_Y_027:63 741.554965
64 nand2_1_Y_027:63 nand2_1_Y_027:64 741.554965
65 nand2_1_Y_027:64 nand2_1_Y_027:65 741.554965
66 nand2_1_Y_027:65 nand2_1_Y_027:66 741.554965
67 nand2_1_Y_027:66 nand2_1_Y_027:67 741.554965
68 nand2_1_Y_027:67 nand2_1_Y_027:68 741.554965
69 nand2_1_Y_027:68 nand2_1_Y_027:69 741.554965
70 nand2_1_Y_027:69 nand2_1_Y_027:70 741.554965
71 nand2_1_Y_027:70 nand2_1_Y_027:71 741.554965
72 nand2_1_Y_027:71 nand2_1_Y_027:72 741.554965
73 nand2_1_Y_027:72 nand2_1_Y_027:73 741.554965
74 nand2_1_Y_027:73 nand2_1_Y_027:74 741.554965
75 nand2_1_Y_027:74 nand2_1_Y_027:75 741.554965
76 nand2_1_Y_027:75 nand2_1_Y_027:76 741.554965
77 nand2_1_Y_027:76 u1:A 0
78 nand2_1_Y_027:51 nand2_1_Y_027:77 741.554965
79 nand2_1_Y_027:77 nand2_1_Y_027:78 741.554965
80 nand2_1_Y_027:78 nand2_1_Y_027:79 741.554965
81 nand2_1_Y_027:79 nand2_1_Y_027:80 741.554965
82 nand2_1_Y_027:80 nand2_1_Y_027:81 741.554965
83 nand2_1_Y_027:81 nand2_1_Y_027:82 741.554965
84 nand2_1_Y_027:82 nand2_1_Y_027:83 741.554965
85 nand2_1_Y_027:83 nand2_1_Y_027:84 741.554965
86 nand2_1_Y_027:84 nand2_1_Y_027:85 741.554965
87 nand2_1_Y_027:85 nand2_1_Y_027:86 741.554965
88 nand2_1_Y_027:86 nand2_1_Y_027:87 741.554965
89 nand2_1_Y_027:87 nand2_1_Y_027:88 741.554965
90 nand2_1_Y_027:88 nand2_1_Y_027:89 741.554965
91 nand2_1_Y_027:89 nand2_1_Y_027:90 741.554965
92 nand2_1_Y_027:90 nand2_1_Y_027:91 741.554965
93 nand2_1_Y_027:91 nand2_1_Y_027:92 741.554965
94 nand2_1_Y_027:92 nand2_1_Y_027:93 741.554965
95 nand2_1_Y_027:93 nand2_1_Y_027:94 741.554965
96 nand2_1_Y_027:94 nand2_1_Y_027:95 741.554965
97 nand2_1_Y_027:95 nand2_1_Y_027:96 741.554965
98 nand2_1_Y_027:96 nand2_1_Y_027:97 741.554965
99 nand2_1_Y_027:97 nand2_1_Y_027:98 741.554965
100 nand2_1_Y_027:98 nand2_1_Y_027:99 741.554965
101 nand2_1_Y_027:99 nand2_1_Y_027:100 741.554965
102 nand2_1_Y_027:100 nand2_1_Y_027:101 741.554965
103 nand2_1_Y_027:101 u2:A 0
*END
