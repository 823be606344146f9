// Written by abceff nets -seed 1
// Case net fa_1_SUM_028: fa_1 SUM driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_028"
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

*D_NET fa_1_SUM_028 87.4789786
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_028:1 0.437394893
2 fa_1_SUM_028:2 0.874789786
3 fa_1_SUM_028:3 0.874789786
4 fa_1_SUM_028:4 0.874789786
5 fa_1_SUM_028:5 0.874789786
6 fa_1_SUM_028:6 0.874789786
7 fa_1_SUM_028:7 0.874789786
8 fa_1_SUM_028:8 0.874789786
9 fa_1_SUM_028:9 0.874789786
10 fa_1_SUM_028:10 0.874789786
11 fa_1_SUM_028:11 0.874789786
12 fa_1_SUM_028:12 0.874789786
13 fa_1_SUM_028:13 0.874789786
14 fa_1_SUM_028:14 0.874789786
15 fa_1_SUM_028:15 0.874789786
16 fa_1_SUM_028:16 0.874789786
17 fa_1_SUM_028:17 0.874789786
18 fa_1_SUM_028:18 0.874789786
19 fa_1_SUM_028:19 0.874789786
20 fa_1_SUM_028:20 0.874789786
21 fa_1_SUM_028:21 0.874789786
22 fa_1_SUM_028:22 0.874789786
23 fa_1_SUM_028:23 0.874789786
24 fa_1_SUM_028:24 0.874789786
25 fa_1_SUM_028:25 0.874789786
26 fa_1_SUM_028:26 0.874789786
27 fa_1_SUM_028:27 0.874789786
28 fa_1_SUM_028:28 0.874789786
29 fa_1_SUM_028:29 0.874789786
30 fa_1_SUM_028:30 0.874789786
31 fa_1_SUM_028:31 0.874789786
32 fa_1_SUM_028:32 0.874789786
33 fa_1_SUM_028:33 0.874789786
34 fa_1_SUM_028:34 0.874789786
35 fa_1_SUM_028:35 0.874789786
36 fa_1_SUM_028:36 0.874789786
37 fa_1_SUM_028:37 0.874789786
38 fa_1_SUM_028:38 0.874789786
39 fa_1_SUM_028:39 0.874789786
40 fa_1_SUM_028:40 0.874789786
41 fa_1_SUM_028:41 0.874789786
42 fa_1_SUM_028:42 0.874789786
43 fa_1_SUM_028:43 0.874789786
44 fa_1_SUM_028:44 0.874789786
45 fa_1_SUM_028:45 0.874789786
46 fa_1_SUM_028:46 0.874789786
47 fa_1_SUM_028:47 0.874789786
48 fa_1_SUM_028:48 0.874789786
49 fa_1_SUM_028:49 0.874789786
50 fa_1_SUM_028:50 0.874789786
51 fa_1_SUM_028:51 0.874789786
52 fa_1_SUM_028:52 0.874789786
53 fa_1_SUM_028:53 0.874789786
54 fa_1_SUM_028:54 0.874789786
55 fa_1_SUM_028:55 0.874789786
56 fa_1_SUM_028:56 0.874789786
57 fa_1_SUM_028:57 0.874789786
58 fa_1_SUM_028:58 0.874789786
59 fa_1_SUM_028:59 0.874789786
60 fa_1_SUM_028:60 0.874789786
61 fa_1_SUM_028:61 0.874789786
62 fa_1_SUM_028:62 0.874789786
63 fa_1_SUM_028:63 0.874789786
64 fa_1_SUM_028:64 0.874789786
65 fa_1_SUM_028:65 0.874789786
66 fa_1_SUM_028:66 0.874789786
67 fa_1_SUM_028:67 0.874789786
68 fa_1_SUM_028:68 0.874789786
69 fa_1_SUM_028:69 0.874789786
70 fa_1_SUM_028:70 0.874789786
71 fa_1_SUM_028:71 0.874789786
72 fa_1_SUM_028:72 0.874789786
73 fa_1_SUM_028:73 0.874789786
74 fa_1_SUM_028:74 0.874789786
75 fa_1_SUM_028:75 0.874789786
76 fa_1_SUM_028:76 0.874789786
77 fa_1_SUM_028:77 0.874789786
78 fa_1_SUM_028:78 0.874789786
79 fa_1_SUM_028:79 0.874789786
80 fa_1_SUM_028:80 0.874789786
81 fa_1_SUM_028:81 0.874789786
82 fa_1_SUM_028:82 0.874789786
83 fa_1_SUM_028:83 0.874789786
84 fa_1_SUM_028:84 0.874789786
85 fa_1_SUM_028:85 0.874789786
86 fa_1_SUM_028:86 0.874789786
87 fa_1_SUM_028:87 0.874789786
88 fa_1_SUM_028:88 0.874789786
89 fa_1_SUM_028:89 0.874789786
90 fa_1_SUM_028:90 0.874789786
91 fa_1_SUM_028:91 0.874789786
92 fa_1_SUM_028:92 0.874789786
93 fa_1_SUM_028:93 0.874789786
94 fa_1_SUM_028:94 0.874789786
95 fa_1_SUM_028:95 0.874789786
96 fa_1_SUM_028:96 0.874789786
97 fa_1_SUM_028:97 0.874789786
98 fa_1_SUM_028:98 0.874789786
99 fa_1_SUM_028:99 0.874789786
100 fa_1_SUM_028:100 0.874789786
101 fa_1_SUM_028:101 0.437394893
*RES
1 u0:SUM fa_1_SUM_028:1 0
2 fa_1_SUM_028:1 fa_1_SUM_028:2 751.200177
3 fa_1_SUM_028:2 fa_1_SUM_028:3 751.200177
4 fa_1_SUM_028:3 fa_1_SUM_028:4 751.200177
5 fa_1_SUM_028:4 fa_1_SUM_028:5 751.200177
6 fa_1_SUM_028:5 fa_1_SUM_028:6 751.200177
7 fa_1_SUM_028:6 fa_1_SUM_028:7 751.200177
8 fa_1_SUM_028:7 fa_1_SUM_028:8 751.200177
9 fa_1_SUM_028:8 fa_1_SUM_028:9 751.200177
10 fa_1_SUM_028:9 fa_1_SUM_028:10 751.200177
11 fa_1_SUM_028:10 fa_1_SUM_028:11 751.200177
12 fa_1_SUM_028:11 fa_1_SUM_028:12 751.200177
13 fa_1_SUM_028:12 fa_1_SUM_028:13 751.200177
14 fa_1_SUM_028:13 fa_1_SUM_028:14 751.200177
15 fa_1_SUM_028:14 fa_1_SUM_028:15 751.200177
16 fa_1_SUM_028:15 fa_1_SUM_028:16 751.200177
17 fa_1_SUM_028:16 fa_1_SUM_028:17 751.200177
18 fa_1_SUM_028:17 fa_1_SUM_028:18 751.200177
19 fa_1_SUM_028:18 fa_1_SUM_028:19 751.200177
20 fa_1_SUM_028:19 fa_1_SUM_028:20 751.200177
21 fa_1_SUM_028:20 fa_1_SUM_028:21 751.200177
22 fa_1_SUM_028:21 fa_1_SUM_028:22 751.200177
23 fa_1_SUM_028:22 fa_1_SUM_028:23 751.200177
24 fa_1_SUM_028:23 fa_1_SUM_028:24 751.200177
25 fa_1_SUM_028:24 fa_1_SUM_028:25 751.200177
26 fa_1_SUM_028:25 fa_1_SUM_028:26 751.200177
27 fa_1_SUM_028:26 fa_1_SUM_028:27 751.200177
28 fa_1_SUM_028:27 fa_1_SUM_028:28 751.200177
29 fa_1_SUM_028:28 fa_1_SUM_028:29 751.200177
30 fa_1_SUM_028:29 fa_1_SUM_028:30 751.200177
31 fa_1_SUM_028:30 fa_1_SUM_028:31 751.200177
32 fa_1_SUM_028:31 fa_1_SUM_028:32 751.200177
33 fa_1_SUM_028:32 fa_1_SUM_028:33 751.200177
34 fa_1_SUM_028:33 fa_1_SUM_028:34 751.200177
35 fa_1_SUM_028:34 fa_1_SUM_028:35 751.200177
36 fa_1_SUM_028:35 fa_1_SUM_028:36 751.200177
37 fa_1_SUM_028:36 fa_1_SUM_028:37 751.200177
38 fa_1_SUM_028:37 fa_1_SUM_028:38 751.200177
39 fa_1_SUM_028:38 fa_1_SUM_028:39 751.200177
40 fa_1_SUM_028:39 fa_1_SUM_028:40 751.200177
41 fa_1_SUM_028:40 fa_1_SUM_028:41 751.200177
42 fa_1_SUM_028:41 fa_1_SUM_028:42 751.200177
43 fa_1_SUM_028:42 fa_1_SUM_028:43 751.200177
44 fa_1_SUM_028:43 fa_1_SUM_028:44 751.200177
45 fa_1_SUM_028:44 fa_1_SUM_028:45 751.200177
46 fa_1_SUM_028:45 fa_1_SUM_028:46 751.200177
47 fa_1_SUM_028:46 fa_1_SUM_028:47 751.200177
48 fa_1_SUM_028:47 fa_1_SUM_028:48 751.200177
49 fa_1_SUM_028:48 fa_1_SUM_028:49 751.200177
50 fa_1_SUM_028:49 fa_1_SUM_028:50 751.200177
51 fa_1_SUM_028:50 fa_1_SUM_028:51 751.200177
52 fa_1_SUM_028:51 fa_1_SUM_028:52 751.200177
53 fa_1_SUM_028:52 fa_1_SUM_028:53 751.200177
54 fa_1_SUM_028:53 fa_1_SUM_028:54 751.200177
55 fa_1_SUM_028:54 fa_1_SUM_028:55 751.200177
56 fa_1_SUM_028:55 fa_1_SUM_028:56 751.200177
57 fa_1_SUM_028:56 fa_1_SUM_028:57 751.200177
58 fa_1_SUM_028:57 fa_1_SUM_028:58 751.200177
59 fa_1_SUM_028:58 fa_1_SUM_028:59 751.200177
60 fa_1_SUM_028:59 fa_1_SUM_028:60 751.200177
61 fa_1_SUM_028:60 fa_1_SUM_028:61 751.200177
62 fa_1_SUM_028:61 fa_1_SUM_028:62 751.200177
63 fa_1_SUM_028:62 fa_1_SUM_028:63 751.200177
64 fa_1_SUM_028:63 fa_1_SUM_028:64 751.200177
65 fa_1_SUM_028:64 fa_1_SUM_028:65 751.200177
66 fa_1_SUM_028:65 fa_1_SUM_028:66 751.200177
67 fa_1_SUM_028:66 fa_1_SUM_028:67 751.200177
68 fa_1_SUM_028:67 fa_1_SUM_028:68 751.200177
69 fa_1_SUM_028:68 fa_1_SUM_028:69 751.200177
70 fa_1_SUM_028:69 fa_1_SUM_028:70 751.200177
71 fa_1_SUM_028:70 fa_1_SUM_028:71 751.200177
72 fa_1_SUM_028:71 fa_1_SUM_028:72 751.200177
73 fa_1_SUM_028:72 fa_1_SUM_028:73 751.200177
74 fa_1_SUM_028:73 fa_1_SUM_028:74 751.200177
75 fa_1_SUM_028:74 fa_1_SUM_028:75 751.200177
76 fa_1_SUM_028:75 fa_1_SUM_028:76 751.200177
77 fa_1_SUM_028:76 fa_1_SUM_028:77 751.200177
78 fa_1_SUM_028:77 fa_1_SUM_028:78 751.200177
79 fa_1_SUM_028:78 fa_1_SUM_028:79 751.200177
80 fa_1_SUM_028:79 fa_1_SUM_028:80 751.200177
81 fa_1_SUM_028:80 fa_1_SUM_028:81 751.200177
82 fa_1_SUM_028:81 fa_1_SUM_028:82 751.200177
83 fa_1_SUM_028:82 fa_1_SUM_028:83 751.200177
84 fa_1_SUM_028:83 fa_1_SUM_028:84 751.200177
85 fa_1_SUM_028:84 fa_1_SUM_028:85 751.200177
86 fa_1_SUM_028:85 fa_1_SUM_028:86 751.200177
87 fa_1_SUM_028:86 fa_1_SUM_028:87 751.200177
88 fa_1_SUM_028:87 fa_1_SUM_028:88 751.200177
89 fa_1_SUM_028:88 fa_1_SUM_028:89 751.200177
90 fa_1_SUM_028:89 fa_1_SUM_028:90 751.200177
91 fa_1_SUM_028:90 fa_1_SUM_028:91 751.200177
92 fa_1_SUM_028:91 fa_1_SUM_028:92 751.200177
93 fa_1_SUM_028:92 fa_1_SUM_028:93 751.200177
94 fa_1_SUM_028:93 fa_1_SUM_028:94 751.200177
95 fa_1_SUM_028:94 fa_1_SUM_028:95 751.200177
96 fa_1_SUM_028:95 fa_1_SUM_028:96 751.200177
97 fa_1_SUM_028:96 fa_1_SUM_028:97 751.200177
98 fa_1_SUM_028:97 fa_1_SUM_028:98 751.200177
99 fa_1_SUM_028:98 fa_1_SUM_028:99 751.200177
100 fa_1_SUM_028:99 fa_1_SUM_028:100 751.200177
101 fa_1_SUM_028:100 fa_1_SUM_028:101 751.200177
102 fa_1_SUM_028:101 u1:A 0
*END
