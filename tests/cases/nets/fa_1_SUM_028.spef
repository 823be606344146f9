// Written by abceff nets -seed 1
// Case net fa_1_SUM_028: fa_1 SUM driving a chain of fanout 4 in li1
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

*D_NET fa_1_SUM_028 84.7668594
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_028:1 0.423834297
2 fa_1_SUM_028:2 0.847668594
3 fa_1_SUM_028:3 0.847668594
4 fa_1_SUM_028:4 0.847668594
5 fa_1_SUM_028:5 0.847668594
6 fa_1_SUM_028:6 0.847668594
7 fa_1_SUM_028:7 0.847668594
8 fa_1_SUM_028:8 0.847668594
9 fa_1_SUM_028:9 0.847668594
10 fa_1_SUM_028:10 0.847668594
11 fa_1_SUM_028:11 0.847668594
12 fa_1_SUM_028:12 0.847668594
13 fa_1_SUM_028:13 0.847668594
14 fa_1_SUM_028:14 0.847668594
15 fa_1_SUM_028:15 0.847668594
16 fa_1_SUM_028:16 0.847668594
17 fa_1_SUM_028:17 0.847668594
18 fa_1_SUM_028:18 0.847668594
19 fa_1_SUM_028:19 0.847668594
20 fa_1_SUM_028:20 0.847668594
21 fa_1_SUM_028:21 0.847668594
22 fa_1_SUM_028:22 0.847668594
23 fa_1_SUM_028:23 0.847668594
24 fa_1_SUM_028:24 0.847668594
25 fa_1_SUM_028:25 0.847668594
26 fa_1_SUM_028:26 0.847668594
27 fa_1_SUM_028:27 0.847668594
28 fa_1_SUM_028:28 0.847668594
29 fa_1_SUM_028:29 0.847668594
30 fa_1_SUM_028:30 0.847668594
31 fa_1_SUM_028:31 0.847668594
32 fa_1_SUM_028:32 0.847668594
33 fa_1_SUM_028:33 0.847668594
34 fa_1_SUM_028:34 0.847668594
35 fa_1_SUM_028:35 0.847668594
36 fa_1_SUM_028:36 0.847668594
37 fa_1_SUM_028:37 0.847668594
38 fa_1_SUM_028:38 0.847668594
39 fa_1_SUM_028:39 0.847668594
40 fa_1_SUM_028:40 0.847668594
41 fa_1_SUM_028:41 0.847668594
42 fa_1_SUM_028:42 0.847668594
43 fa_1_SUM_028:43 0.847668594
44 fa_1_SUM_028:44 0.847668594
45 fa_1_SUM_028:45 0.847668594
46 fa_1_SUM_028:46 0.847668594
47 fa_1_SUM_028:47 0.847668594
48 fa_1_SUM_028:48 0.847668594
49 fa_1_SUM_028:49 0.847668594
50 fa_1_SUM_028:50 0.847668594
51 fa_1_SUM_028:51 0.847668594
52 fa_1_SUM_028:52 0.847668594
53 fa_1_SUM_028:53 0.847668594
54 fa_1_SUM_028:54 0.847668594
55 fa_1_SUM_028:55 0.847668594
56 fa_1_SUM_028:56 0.847668594
57 fa_1_SUM_028:57 0.847668594
58 fa_1_SUM_028:58 0.847668594
59 fa_1_SUM_028:59 0.847668594
60 fa_1_SUM_028:60 0.847668594
61 fa_1_SUM_028:61 0.847668594
62 fa_1_SUM_028:62 0.847668594
63 fa_1_SUM_028:63 0.847668594
64 fa_1_SUM_028:64 0.847668594
65 fa_1_SUM_028:65 0.847668594
66 fa_1_SUM_028:66 0.847668594
67 fa_1_SUM_028:67 0.847668594
68 fa_1_SUM_028:68 0.847668594
69 fa_1_SUM_028:69 0.847668594
70 fa_1_SUM_028:70 0.847668594
71 fa_1_SUM_028:71 0.847668594
72 fa_1_SUM_028:72 0.847668594
73 fa_1_SUM_028:73 0.847668594
74 fa_1_SUM_028:74 0.847668594
75 fa_1_SUM_028:75 0.847668594
76 fa_1_SUM_028:76 0.847668594
77 fa_1_SUM_028:77 0.847668594
78 fa_1_SUM_028:78 0.847668594
79 fa_1_SUM_028:79 0.847668594
80 fa_1_SUM_028:80 0.847668594
81 fa_1_SUM_028:81 0.847668594
82 fa_1_SUM_028:82 0.847668594
83 fa_1_SUM_028:83 0.847668594
84 fa_1_SUM_028:84 0.847668594
85 fa_1_SUM_028:85 0.847668594
86 fa_1_SUM_028:86 0.847668594
87 fa_1_SUM_028:87 0.847668594
88 fa_1_SUM_028:88 0.847668594
89 fa_1_SUM_028:89 0.847668594
90 fa_1_SUM_028:90 0.847668594
91 fa_1_SUM_028:91 0.847668594
92 fa_1_SUM_028:92 0.847668594
93 fa_1_SUM_028:93 0.847668594
94 fa_1_SUM_028:94 0.847668594
95 fa_1_SUM_028:95 0.847668594
96 fa_1_SUM_028:96 0.847668594
97 fa_1_SUM_028:97 0.847668594
98 fa_1_SUM_028:98 0.847668594
99 fa_1_SUM_028:99 0.847668594
100 fa_1_SUM_028:100 0.847668594
101 fa_1_SUM_028:101 0.423834297
*RES
1 u0:SUM fa_1_SUM_028:1 0
2 fa_1_SUM_028:1 fa_1_SUM_028:2 727.910645
3 fa_1_SUM_028:2 fa_1_SUM_028:3 727.910645
4 fa_1_SUM_028:3 fa_1_SUM_028:4 727.910645
5 fa_1_SUM_028:4 fa_1_SUM_028:5 727.910645
6 fa_1_SUM_028:5 fa_1_SUM_028:6 727.910645
7 fa_1_SUM_028:6 fa_1_SUM_028:7 727.910645
8 fa_1_SUM_028:7 fa_1_SUM_028:8 727.910645
9 fa_1_SUM_028:8 fa_1_SUM_028:9 727.910645
10 fa_1_SUM_028:9 fa_1_SUM_028:10 727.910645
11 fa_1_SUM_028:10 fa_1_SUM_028:11 727.910645
12 fa_1_SUM_028:11 fa_1_SUM_028:12 727.910645
13 fa_1_SUM_028:12 fa_1_SUM_028:13 727.910645
14 fa_1_SUM_028:13 fa_1_SUM_028:14 727.910645
15 fa_1_SUM_028:14 fa_1_SUM_028:15 727.910645
16 fa_1_SUM_028:15 fa_1_SUM_028:16 727.910645
17 fa_1_SUM_028:16 fa_1_SUM_028:17 727.910645
18 fa_1_SUM_028:17 fa_1_SUM_028:18 727.910645
19 fa_1_SUM_028:18 fa_1_SUM_028:19 727.910645
20 fa_1_SUM_028:19 fa_1_SUM_028:20 727.910645
21 fa_1_SUM_028:20 fa_1_SUM_028:21 727.910645
22 fa_1_SUM_028:21 fa_1_SUM_028:22 727.910645
23 fa_1_SUM_028:22 fa_1_SUM_028:23 727.910645
24 fa_1_SUM_028:23 fa_1_SUM_028:24 727.910645
25 fa_1_SUM_028:24 fa_1_SUM_028:25 727.910645
26 fa_1_SUM_028:25 fa_1_SUM_028:26 727.910645
27 fa_1_SUM_028:26 u1:A 0
28 fa_1_SUM_028:26 fa_1_SUM_028:27 727.910645
29 fa_1_SUM_028:27 fa_1_SUM_028:28 727.910645
30 fa_1_SUM_028:28 fa_1_SUM_028:29 727.910645
31 fa_1_SUM_028:29 fa_1_SUM_028:30 727.910645
32 fa_1_SUM_028:30 fa_1_SUM_028:31 727.910645
33 fa_1_SUM_028:31 fa_1_SUM_028:32 727.910645
34 fa_1_SUM_028:32 fa_1_SUM_028:33 727.910645
35 fa_1_SUM_028:33 fa_1_SUM_028:34 727.910645
36 fa_1_SUM_028:34 fa_1_SUM_028:35 727.910645
37 fa_1_SUM_028:35 fa_1_SUM_028:36 727.910645
38 fa_1_SUM_028:36 fa_1_SUM_028:37 727.910645
39 fa_1_SUM_028:37 fa_1_SUM_028:38 727.910645
40 fa_1_SUM_028:38 fa_1_SUM_028:39 727.910645
41 fa_1_SUM_028:39 fa_1_SUM_028:40 727.910645
42 fa_1_SUM_028:40 fa_1_SUM_028:41 727.910645
43 fa_1_SUM_028:41 fa_1_SUM_028:42 727.910645
44 fa_1_SUM_028:42 fa_1_SUM_028:43 727.910645
45 fa_1_SUM_028:43 fa_1_SUM_028:44 727.910645
46 fa_1_SUM_028:44 fa_1_SUM_028:45 727.910645
47 fa_1_SUM_028:45 fa_1_SUM_028:46 727.910645
48 fa_1_SUM_028:46 fa_1_SUM_028:47 727.910645
49 fa_1_SUM_028:47 fa_1_SUM_028:48 727.910645
50 fa_1_SUM_028:48 fa_1_SUM_028:49 727.910645
51 fa_1_SUM_028:49 fa_1_SUM_028:50 727.910645
52 fa_1_SUM_028:50 fa_1_SUM_028:51 727.910645
53 fa_1_SUM_028:51 u2:A 0
54 fa_1_SUM_028:51 fa_1_SUM_028:52 727.910645
55 fa_1_SUM_028:52 fa_1_SUM_028:53 727.910645
56 fa_1_SUM_028:53 fa_1_SUM_028:54 727.910645
57 fa_1_SUM_028:54 fa_1_SUM_028:55 727.910645
58 fa_1_SUM_028:55 fa_1_SUM_028:56 727.910645
59 fa_1_SUM_028:56 fa_1_SUM_028:57 727.910645
60 fa_1_SUM_028:57 fa_1_SUM_028:58 727.910645
61 fa_1_SUM_028:58 fa_1_SUM_028:59 727.910645
62 fa_1_SUM_028:59 fa_1_SUM_028:60 727.910645
63 fa_1_SUM_028:60 fa_1_SUM_028:61 727.910645
64 fa_1_SUM_028:61 fa_1_SUM_028:62 727.910645
65 fa_1_SUM_028:62 fa_1_SUM_028:63 727.910645
66 fa_1_SUM_028:63 fa_1_SUM_028:64 727.910645
67 fa_1_SUM_028:64 fa_1_SUM_028:65 727.910645
68 fa_1_SUM_028:65 fa_1_SUM_028:66 727.910645
69 fa_1_SUM_028:66 fa_1_SUM_028:67 727.910645
70 fa_1_SUM_028:67 fa_1_SUM_028:68 727.910645
71 fa_1_SUM_028:68 fa_1_SUM_028:69 727.910645
72 fa_1_SUM_028:69 fa_1_SUM_028:70 727.910645
73 fa_1_SUM_028:70 fa_1_SUM_028:71 727.910645
74 fa_1_SUM_028:71 fa_1_SUM_028:72 727.910645
75 fa_1_SUM_028:72 fa_1_SUM_028:73 727.910645
76 fa_1_SUM_028:73 fa_1_SUM_028:74 727.910645
77 fa_1_SUM_028:74 fa_1_SUM_028:75 727.910645
78 fa_1_SUM_028:75 fa_1_SUM_028:76 727.910645
79 fa_1_SUM_028:76 u3:A 0
80 fa_1_SUM_028:76 fa_1_SUM_028:77 727.910645
81 fa_1_SUM_028:77 fa_1_SUM_028:78 727.910645
82 fa_1_SUM_028:78 fa_1_SUM_028:79 727.910645
83 fa_1_SUM_028:79 fa_1_SUM_028:80 727.910645
84 fa_1_SUM_028:80 fa_1_SUM_028:81 727.910645
85 fa_1_SUM_028:81 fa_1_SUM_028:82 727.910645
86 fa_1_SUM_028:82 fa_1_SUM_028:83 727.910645
87 fa_1_SUM_028:83 fa_1_SUM_028:84 727.910645
88 fa_1_SUM_028:84 fa_1_SUM_028:85 727.910645
89 fa_1_SUM_028:85 fa_1_SUM_028:86 727.910645
90 fa_1_SUM_028:86 fa_1_SUM_028:87 727.910645
91 fa_1_SUM_028:87 fa_1_SUM_028:88 727.910645
92 fa_1_SUM_028:88 fa_1_SUM_028:89 727.910645
93 fa_1_SUM_028:89 fa_1_SUM_028:90 727.910645
94 fa_1_SUM_028:90 fa_1_SUM_028:91 727.910645
95 fa_1_SUM_028:91 fa_1_SUM_028:92 727.910645
96 fa_1_SUM_028:92 fa_1_SUM_028:93 727.910645
97 fa_1_SUM_028:93 fa_1_SUM_028:94 727.910645
98 fa_1_SUM_028:94 fa_1_SUM_028:95 727.910645
99 fa_1_SUM_028:95 fa_1_SUM_028:96 727.910645
100 fa_1_SUM_028:96 fa_1_SUM_028:97 727.910645
101 fa_1_SUM_028:97 fa_1_SUM_028:98 727.910645
102 fa_1_SUM_028:98 fa_1_SUM_028:99 727.910645
103 fa_1_SUM_028:99 fa_1_SUM_028:100 727.910645
104 fa_1_SUM_028:100 fa_1_SUM_028:101 727.910645
105 fa_1_SUM_028:101 u4:A 0
*END
