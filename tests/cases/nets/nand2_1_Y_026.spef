// Written by abceff nets -seed 1
// Case net nand2_1_Y_026: nand2_1 Y driving a star of fanout 1 in li1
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

*D_NET nand2_1_Y_026 88.8339625
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_026:1 0.435460601
2 nand2_1_Y_026:2 0.870921201
3 nand2_1_Y_026:3 0.870921201
4 nand2_1_Y_026:4 0.870921201
5 nand2_1_Y_026:5 0.870921201
6 nand2_1_Y_026:6 0.870921201
7 nand2_1_Y_026:7 0.870921201
8 nand2_1_Y_026:8 0.870921201
9 nand2_1_Y_026:9 0.870921201
10 nand2_1_Y_026:10 0.870921201
11 nand2_1_Y_026:11 0.870921201
12 nand2_1_Y_026:12 0.870921201
13 nand2_1_Y_026:13 0.870921201
14 nand2_1_Y_026:14 0.870921201
15 nand2_1_Y_026:15 0.870921201
16 nand2_1_Y_026:16 0.870921201
17 nand2_1_Y_026:17 0.870921201
18 nand2_1_Y_026:18 0.870921201
19 nand2_1_Y_026:19 0.870921201
20 nand2_1_Y_026:20 0.870921201
21 nand2_1_Y_026:21 0.870921201
22 nand2_1_Y_026:22 0.870921201
23 nand2_1_Y_026:23 0.870921201
24 nand2_1_Y_026:24 0.870921201
25 nand2_1_Y_026:25 0.870921201
26 nand2_1_Y_026:26 0.870921201
27 nand2_1_Y_026:27 0.870921201
28 nand2_1_Y_026:28 0.870921201
29 nand2_1_Y_026:29 0.870921201
30 nand2_1_Y_026:30 0.870921201
31 nand2_1_Y_026:31 0.870921201
32 nand2_1_Y_026:32 0.870921201
33 nand2_1_Y_026:33 0.870921201
34 nand2_1_Y_026:34 0.870921201
35 nand2_1_Y_026:35 0.870921201
36 nand2_1_Y_026:36 0.870921201
37 nand2_1_Y_026:37 0.870921201
38 nand2_1_Y_026:38 0.870921201
39 nand2_1_Y_026:39 0.870921201
40 nand2_1_Y_026:40 0.870921201
41 nand2_1_Y_026:41 0.870921201
42 nand2_1_Y_026:42 0.870921201
43 nand2_1_Y_026:43 0.870921201
44 nand2_1_Y_026:44 0.870921201
45 nand2_1_Y_026:45 0.870921201
46 nand2_1_Y_026:46 0.870921201
47 nand2_1_Y_026:47 0.870921201
48 nand2_1_Y_026:48 0.870921201
49 nand2_1_Y_026:49 0.870921201
50 nand2_1_Y_026:50 0.870921201
51 nand2_1_Y_026:51 0.870921201
52 nand2_1_Y_026:52 0.870921201
53 nand2_1_Y_026:53 0.870921201
54 nand2_1_Y_026:54 0.870921201
55 nand2_1_Y_026:55 0.870921201
56 nand2_1_Y_026:56 0.870921201
57 nand2_1_Y_026:57 0.870921201
58 nand2_1_Y_026:58 0.870921201
59 nand2_1_Y_026:59 0.870921201
60 nand2_1_Y_026:60 0.870921201
61 nand2_1_Y_026:61 0.870921201
62 nand2_1_Y_026:62 0.870921201
63 nand2_1_Y_026:63 0.870921201
64 nand2_1_Y_026:64 0.870921201
65 nand2_1_Y_026:65 0.870921201
66 nand2_1_Y_026:66 0.870921201
67 nand2_1_Y_026:67 0.870921201
68 nand2_1_Y_026:68 0.870921201
69 nand2_1_Y_026:69 0.870921201
70 nand2_1_Y_026:70 0.870921201
71 nand2_1_Y_026:71 0.870921201
72 nand2_1_Y_026:72 0.870921201
73 nand2_1_Y_026:73 0.870921201
74 nand2_1_Y_026:74 0.870921201
75 nand2_1_Y_026:75 0.870921201
76 nand2_1_Y_026:76 0.870921201
77 nand2_1_Y_026:77 0.870921201
78 nand2_1_Y_026:78 0.870921201
79 nand2_1_Y_026:79 0.870921201
80 nand2_1_Y_026:80 0.870921201
81 nand2_1_Y_026:81 0.870921201
82 nand2_1_Y_026:82 0.870921201
83 nand2_1_Y_026:83 0.870921201
84 nand2_1_Y_026:84 0.870921201
85 nand2_1_Y_026:85 0.870921201
86 nand2_1_Y_026:86 0.870921201
87 nand2_1_Y_026:87 0.870921201
88 nand2_1_Y_026:88 0.870921201
89 nand2_1_Y_026:89 0.870921201
90 nand2_1_Y_026:90 0.870921201
91 nand2_1_Y_026:91 0.870921201
92 nand2_1_Y_026:92 0.870921201
93 nand2_1_Y_026:93 0.870921201
94 nand2_1_Y_026:94 0.870921201
95 nand2_1_Y_026:95 0.870921201
96 nand2_1_Y_026:96 0.870921201
97 nand2_1_Y_026:97 0.870921201
98 nand2_1_Y_026:98 0.870921201
99 nand2_1_Y_026:99 0.870921201
100 nand2_1_Y_026:100 0.870921201
101 nand2_1_Y_026:101 0.870921201
102 nand2_1_Y_026:102 0.870921201
103 nand2_1_Y_026:103 0.435460601
*RES
1 u0:Y nand2_1_Y_026:1 0
2 nand2_1_Y_026:1 nand2_1_Y_026:2 747.878143
3 nand2_1_Y_026:2 nand2_1_Y_026:3 747.878143
4 nand2_1_Y_026:3 nand2_1_Y_026:4 747.878143
5 nand2_1_Y_026:4 nand2_1_Y_026:5 747.878143
6 nand2_1_Y_026:5 nand2_1_Y_026:6 747.878143
7 nand2_1_Y_026:6 nand2_1_Y_026:7 747.878143
8 nand2_1_Y_026:7 nand2_1_Y_026:8 747.878143
9 nand2_1_Y_026:8 nand2_1_Y_026:9 747.878143
10 nand2_1_Y_026:9 nand2_1_Y_026:10 747.878143
11 nand2_1_Y_026:10 nand2_1_Y_026:11 747.878143
12 nand2_1_Y_026:11 nand2_1_Y_026:12 747.878143
13 nand2_1_Y_026:12 nand2_1_Y_026:13 747.878143
14 nand2_1_Y_026:13 nand2_1_Y_026:14 747.878143
15 nand2_1_Y_026:14 nand2_1_Y_026:15 747.878143
16 nand2_1_Y_026:15 nand2_1_Y_026:16 747.878143
17 nand2_1_Y_026:16 nand2_1_Y_026:17 747.878143
18 nand2_1_Y_026:17 nand2_1_Y_026:18 747.878143
19 nand2_1_Y_026:18 nand2_1_Y_026:19 747.878143
20 nand2_1_Y_026:19 nand2_1_Y_026:20 747.878143
21 nand2_1_Y_026:20 nand2_1_Y_026:21 747.878143
22 nand2_1_Y_026:21 nand2_1_Y_026:22 747.878143
23 nand2_1_Y_026:22 nand2_1_Y_026:23 747.878143
24 nand2_1_Y_026:23 nand2_1_Y_026:24 747.878143
25 nand2_1_Y_026:24 nand2_1_Y_026:25 747.878143
26 nand2_1_Y_026:25 nand2_1_Y_026:26 747.878143
27 nand2_1_Y_026:26 nand2_1_Y_026:27 747.878143
28 nand2_1_Y_026:27 nand2_1_Y_026:28 747.878143
29 nand2_1_Y_026:28 nand2_1_Y_026:29 747.878143
30 nand2_1_Y_026:29 nand2_1_Y_026:30 747.878143
31 nand2_1_Y_026:30 nand2_1_Y_026:31 747.878143
32 nand2_1_Y_026:31 nand2_1_Y_026:32 747.878143
33 nand2_1_Y_026:32 nand2_1_Y_026:33 747.878143
34 nand2_1_Y_026:33 nand2_1_Y_026:34 747.878143
35 nand2_1_Y_026:34 nand2_1_Y_026:35 747.878143
36 nand2_1_Y_026:35 nand2_1_Y_026:36 747.878143
37 nand2_1_Y_026:36 nand2_1_Y_026:37 747.878143
38 nand2_1_Y_026:37 nand2_1_Y_026:38 747.878143
39 nand2_1_Y_026:38 nand2_1_Y_026:39 747.878143
40 nand2_1_Y_026:39 nand2_1_Y_026:40 747.878143
41 nand2_1_Y_026:40 nand2_1_Y_026:41 747.878143
42 nand2_1_Y_026:41 nand2_1_Y_026:42 747.878143
43 nand2_1_Y_026:42 nand2_1_Y_026:43 747.878143
44 nand2_1_Y_026:43 nand2_1_Y_026:44 747.878143
45 nand2_1_Y_026:44 nand2_1_Y_026:45 747.878143
46 nand2_1_Y_026:45 nand2_1_Y_026:46 747.878143
47 nand2_1_Y_026:46 nand2_1_Y_026:47 747.878143
48 nand2_1_Y_026:47 nand2_1_Y_026:48 747.878143
49 nand2_1_Y_026:48 nand2_1_Y_026:49 747.878143
50 nand2_1_Y_026:49 nand2_1_Y_026:50 747.878143
51 nand2_1_Y_026:50 nand2_1_Y_026:51 747.878143
52 nand2_1_Y_026:51 nand2_1_Y_026:52 747.878143
53 nand2_1_Y_026:52 nand2_1_Y_026:53 747.878143
54 nand2_1_Y_026:53 nand2_1_Y_026:54 747.878143
55 nand2_1_Y_026:54 nand2_1_Y_026:55 747.878143
56 nand2_1_Y_026:55 nand2_1_Y_026:56 747.878143
57 nand2_1_Y_026:56 nand2_1_Y_026:57 747.878143
58 nand2_1_Y_026:57 nand2_1_Y_026:58 747.878143
59 nand2_1_Y_026:58 nand2_1_Y_026:59 747.878143
60 nand2_1_Y_026:59 nand2_1_Y_026:60 747.878143
61 nand2_1_Y_026:60 nand2_1_Y_026:61 747.878143
62 nand2_1_Y_026:61 nand2_1_Y_026:62 747.878143
63 nand2_1_Y_026:62 nand2_1_Y_026:63 747.878143
64 nand2_1_Y_026:63 nand2_1_Y_026:64 747.878143
65 nand2_1_Y_026:64 nand2_1_Y_026:65 747.878143
66 nand2_1_Y_026:65 nand2_1_Y_026:66 747.878143
67 nand2_1_Y_026:66 nand2_1_Y_026:67 747.878143
68 nand2_1_Y_026:67 nand2_1_Y_026:68 747.878143
69 nand2_1_Y_026:68 nand2_1_Y_026:69 747.878143
70 nand2_1_Y_026:69 nand2_1_Y_026:70 747.878143
71 nand2_1_Y_026:70 nand2_1_Y_026:71 747.878143
72 nand2_1_Y_026:71 nand2_1_Y_026:72 747.878143
73 nand2_1_Y_026:72 nand2_1_Y_026:73 747.878143
74 nand2_1_Y_026:73 nand2_1_Y_026:74 747.878143
75 nand2_1_Y_026:74 nand2_1_Y_026:75 747.878143
76 nand2_1_Y_026:75 nand2_1_Y_026:76 747.878143
77 nand2_1_Y_026:76 nand2_1_Y_026:77 747.878143
78 nand2_1_Y_026:77 nand2_1_Y_026:78 747.878143
79 nand2_1_Y_026:78 nand2_1_Y_026:79 747.878143
80 nand2_1_Y_026:79 nand2_1_Y_026:80 747.878143
81 nand2_1_Y_026:80 nand2_1_Y_026:81 747.878143
82 nand2_1_Y_026:81 nand2_1_Y_026:82 747.878143
83 nand2_1_Y_026:82 nand2_1_Y_026:83 747.878143
84 nand2_1_Y_026:83 nand2_1_Y_026:84 747.878143
85 nand2_1_Y_026:84 nand2_1_Y_026:85 747.878143
86 nand2_1_Y_026:85 nand2_1_Y_026:86 747.878143
87 nand2_1_Y_026:86 nand2_1_Y_026:87 747.878143
88 nand2_1_Y_026:87 nand2_1_Y_026:88 747.878143
89 nand2_1_Y_026:88 nand2_1_Y_026:89 747.878143
90 nand2_1_Y_026:89 nand2_1_Y_026:90 747.878143
91 nand2_1_Y_026:90 nand2_1_Y_026:91 747.878143
92 nand2_1_Y_026:91 nand2_1_Y_026:92 747.878143
93 nand2_1_Y_026:92 nand2_1_Y_026:93 747.878143
94 nand2_1_Y_026:93 nand2_1_Y_026:94 747.878143
95 nand2_1_Y_026:94 nand2_1_Y_026:95 747.878143
96 nand2_1_Y_026:95 nand2_1_Y_026:96 747.878143
97 nand2_1_Y_026:96 nand2_1_Y_026:97 747.878143
98 nand2_1_Y_026:97 nand2_1_Y_026:98 747.878143
99 nand2_1_Y_026:98 nand2_1_Y_026:99 747.878143
100 nand2_1_Y_026:99 nand2_1_Y_026:100 747.878143
101 nand2_1_Y_026:100 nand2_1_Y_026:101 747.878143
102 nand2_1_Y_026:101 nand2_1_Y_026:102 747.878143
103 nand2_1_Y_026:102 nand2_1_Y_026:103 747.878143
104 nand2_1_Y_026:103 u1:B 0
*END
