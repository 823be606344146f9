// Written by abceff nets -seed 1
// Case net fa_1_SUM_024: fa_1 SUM driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_024"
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

*D_NET fa_1_SUM_024 84.1507757
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand3_1
*I u4:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 fa_1_SUM_024:1 1.75314116
2 fa_1_SUM_024:2 0.87657058
3 fa_1_SUM_024:3 0.87657058
4 fa_1_SUM_024:4 0.87657058
5 fa_1_SUM_024:5 0.87657058
6 fa_1_SUM_024:6 0.87657058
7 fa_1_SUM_024:7 0.87657058
8 fa_1_SUM_024:8 0.87657058
9 fa_1_SUM_024:9 0.87657058
10 fa_1_SUM_024:10 0.87657058
11 fa_1_SUM_024:11 0.87657058
12 fa_1_SUM_024:12 0.87657058
13 fa_1_SUM_024:13 0.87657058
14 fa_1_SUM_024:14 0.87657058
15 fa_1_SUM_024:15 0.87657058
16 fa_1_SUM_024:16 0.87657058
17 fa_1_SUM_024:17 0.87657058
18 fa_1_SUM_024:18 0.87657058
19 fa_1_SUM_024:19 0.87657058
20 fa_1_SUM_024:20 0.87657058
21 fa_1_SUM_024:21 0.87657058
22 fa_1_SUM_024:22 0.87657058
23 fa_1_SUM_024:23 0.87657058
24 fa_1_SUM_024:24 0.87657058
25 fa_1_SUM_024:25 0.43828529
26 fa_1_SUM_024:26 0.87657058
27 fa_1_SUM_024:27 0.87657058
28 fa_1_SUM_024:28 0.87657058
29 fa_1_SUM_024:29 0.87657058
30 fa_1_SUM_024:30 0.87657058
31 fa_1_SUM_024:31 0.87657058
32 fa_1_SUM_024:32 0.87657058
33 fa_1_SUM_024:33 0.87657058
34 fa_1_SUM_024:34 0.87657058
35 fa_1_SUM_024:35 0.87657058
36 fa_1_SUM_024:36 0.87657058
37 fa_1_SUM_024:37 0.87657058
38 fa_1_SUM_024:38 0.87657058
39 fa_1_SUM_024:39 0.87657058
40 fa_1_SUM_024:40 0.87657058
41 fa_1_SUM_024:41 0.87657058
42 fa_1_SUM_024:42 0.87657058
43 fa_1_SUM_024:43 0.87657058
44 fa_1_SUM_024:44 0.87657058
45 fa_1_SUM_024:45 0.87657058
46 fa_1_SUM_024:46 0.87657058
47 fa_1_SUM_024:47 0.87657058
48 fa_1_SUM_024:48 0.87657058
49 fa_1_SUM_024:49 0.43828529
50 fa_1_SUM_024:50 0.87657058
51 fa_1_SUM_024:51 0.87657058
52 fa_1_SUM_024:52 0.87657058
53 fa_1_SUM_024:53 0.87657058
54 fa_1_SUM_024:54 0.87657058
55 fa_1_SUM_024:55 0.87657058
56 fa_1_SUM_024:56 0.87657058
57 fa_1_SUM_024:57 0.87657058
58 fa_1_SUM_024:58 0.87657058
59 fa_1_SUM_024:59 0.87657058
60 fa_1_SUM_024:60 0.87657058
61 fa_1_SUM_024:61 0.87657058
62 fa_1_SUM_024:62 0.87657058
63 fa_1_SUM_024:63 0.87657058
64 fa_1_SUM_024:64 0.87657058
65 fa_1_SUM_024:65 0.87657058
66 fa_1_SUM_024:66 0.87657058
67 fa_1_SUM_024:67 0.87657058
68 fa_1_SUM_024:68 0.87657058
69 fa_1_SUM_024:69 0.87657058
70 fa_1_SUM_024:70 0.87657058
71 fa_1_SUM_024:71 0.87657058
72 fa_1_SUM_024:72 0.87657058
73 fa_1_SUM_024:73 0.43828529
74 fa_1_SUM_024:74 0.87657058
75 fa_1_SUM_024:75 0.87657058
76 fa_1_SUM_024:76 0.87657058
77 fa_1_SUM_024:77 0.87657058
78 fa_1_SUM_024:78 0.87657058
79 fa_1_SUM_024:79 0.87657058
80 fa_1_SUM_024:80 0.87657058
81 fa_1_SUM_024:81 0.87657058
82 fa_1_SUM_024:82 0.87657058
83 fa_1_SUM_024:83 0.87657058
84 fa_1_SUM_024:84 0.87657058
85 fa_1_SUM_024:85 0.87657058
86 fa_1_SUM_024:86 0.87657058
87 fa_1_SUM_024:87 0.87657058
88 fa_1_SUM_024:88 0.87657058
89 fa_1_SUM_024:89 0.87657058
90 fa_1_SUM_024:90 0.87657058
91 fa_1_SUM_024:91 0.87657058
92 fa_1_SUM_024:92 0.87657058
93 fa_1_SUM_024:93 0.87657058
94 fa_1_SUM_024:94 0.87657058
95 fa_1_SUM_024:95 0.87657058
96 fa_1_SUM_024:96 0.87657058
97 fa_1_SUM_024:97 0.43828529
*RES
1 u0:SUM fa_1_SUM_024:1 0
2 fa_1_SUM_024:1 fa_1_SUM_024:2 752.729381
3 fa_1_SUM_024:2 fa_1_SUM_024:3 752.729381
4 fa_1_SUM_024:3 fa_1_SUM_024:4 752.729381
5 fa_1_SUM_024:4 fa_1_SUM_024:5 752.729381
6 fa_1_SUM_024:5 fa_1_SUM_024:6 752.729381
7 fa_1_SUM_024:6 fa_1_SUM_024:7 752.729381
8 fa_1_SUM_024:7 fa_1_SUM_024:8 752.729381
9 fa_1_SUM_024:8 fa_1_SUM_024:9 752.729381
10 fa_1_SUM_024:9 fa_1_SUM_024:10 752.729381
11 fa_1_SUM_024:10 fa_1_SUM_024:11 752.729381
12 fa_1_SUM_024:11 fa_1_SUM_024:12 752.729381
13 fa_1_SUM_024:12 fa_1_SUM_024:13 752.729381
14 fa_1_SUM_024:13 fa_1_SUM_024:14 752.729381
15 fa_1_SUM_024:14 fa_1_SUM_024:15 752.729381
16 fa_1_SUM_024:15 fa_1_SUM_024:16 752.729381
17 fa_1_SUM_024:16 fa_1_SUM_024:17 752.729381
18 fa_1_SUM_024:17 fa_1_SUM_024:18 752.729381
19 fa_1_SUM_024:18 fa_1_SUM_024:19 752.729381
20 fa_1_SUM_024:19 fa_1_SUM_024:20 752.729381
21 fa_1_SUM_024:20 fa_1_SUM_024:21 752.729381
22 fa_1_SUM_024:21 fa_1_SUM_024:22 752.729381
23 fa_1_SUM_024:22 fa_1_SUM_024:23 752.729381
24 fa_1_SUM_024:23 fa_1_SUM_024:24 752.729381
25 fa_1_SUM_024:24 fa_1_SUM_024:25 752.729381
26 fa_1_SUM_024:25 u1:A 0
27 fa_1_SUM_024:1 fa_1_SUM_024:26 752.729381
28 fa_1_SUM_024:26 fa_1_SUM_024:27 752.729381
29 fa_1_SUM_024:27 fa_1_SUM_024:28 752.729381
30 fa_1_SUM_024:28 fa_1_SUM_024:29 752.729381
31 fa_1_SUM_024:29 fa_1_SUM_024:30 752.729381
32 fa_1_SUM_024:30 fa_1_SUM_024:31 752.729381
33 fa_1_SUM_024:31 fa_1_SUM_024:32 752.729381
34 fa_1_SUM_024:32 fa_1_SUM_024:33 752.729381
35 fa_1_SUM_024:33 fa_1_SUM_024:34 752.729381
36 fa_1_SUM_024:34 fa_1_SUM_024:35 752.729381
37 fa_1_SUM_024:35 fa_1_SUM_024:36 752.729381
38 fa_1_SUM_024:36 fa_1_SUM_024:37 752.729381
39 fa_1_SUM_024:37 fa_1_SUM_024:38 752.729381
40 fa_1_SUM_024:38 fa_1_SUM_024:39 752.729381
41 fa_1_SUM_024:39 fa_1_SUM_024:40 752.729381
42 fa_1_SUM_024:40 fa_1_SUM_024:41 752.729381
43 fa_1_SUM_024:41 fa_1_SUM_024:42 752.729381
44 fa_1_SUM_024:42 fa_1_SUM_024:43 752.729381
45 fa_1_SUM_024:43 fa_1_SUM_024:44 752.729381
46 fa_1_SUM_024:44 fa_1_SUM_024:45 752.729381
47 fa_1_SUM_024:45 fa_1_SUM_024:46 752.729381
48 fa_1_SUM_024:46 fa_1_SUM_024:47 752.729381
49 fa_1_SUM_024:47 fa_1_SUM_024:48 752.729381
50 fa_1_SUM_024:48 fa_1_SUM_024:49 752.729381
51 fa_1_SUM_024:49 u2:A 0
52 fa_1_SUM_024:1 fa_1_SUM_024:50 752.729381
53 fa_1_SUM_024:50 fa_1_SUM_024:51 752.729381
54 fa_1_SUM_024:51 fa_1_SUM_024:52 752.729381
55 fa_1_SUM_024:52 fa_1_SUM_024:53 752.729381
56 fa_1_SUM_024:53 fa_1_SUM_024:54 752.729381
57 fa_1_SUM_024:54 fa_1_SUM_024:55 752.729381
58 fa_1_SUM_024:55 fa_1_SUM_024:56 752.729381
59 fa_1_SUM_024:56 fa_1_SUM_024:57 752.729381
60 fa_1_SUM_024:57 fa_1_SUM_024:58 752.729381
61 fa_1_SUM_024:58 fa_1_SUM_024:59 752.729381
62 fa_1_SUM_024:59 fa_1_SUM_024:60 752.729381
63 fa_1_SUM_024:60 fa_1_SUM_024:61 752.729381
64 fa_1_SUM_024:61 fa_1_SUM_024:62 752.729381
65 fa_1_SUM_024:62 fa_1_SUM_024:63 752.729381
66 fa_1_SUM_024:63 fa_1_SUM_024:64 752.729381
67 fa_1_SUM_024:64 fa_1_SUM_024:65 752.729381
68 fa_1_SUM_024:65 fa_1_SUM_024:66 752.729381
69 fa_1_SUM_024:66 fa_1_SUM_024:67 752.729381
70 fa_1_SUM_024:67 fa_1_SUM_024:68 752.729381
71 fa_1_SUM_024:68 fa_1_SUM_024:69 752.729381
72 fa_1_SUM_024:69 fa_1_SUM_024:70 752.729381
73 fa_1_SUM_024:70 fa_1_SUM_024:71 752.729381
74 fa_1_SUM_024:71 fa_1_SUM_024:72 752.729381
75 fa_1_SUM_024:72 fa_1_SUM_024:73 752.729381
76 fa_1_SUM_024:73 u3:A 0
77 fa_1_SUM_024:1 fa_1_SUM_024:74 752.729381
78 fa_1_SUM_024:74 fa_1_SUM_024:75 752.729381
79 fa_1_SUM_024:75 fa_1_SUM_024:76 752.729381
80 fa_1_SUM_024:76 fa_1_SUM_024:77 752.729381
81 fa_1_SUM_024:77 fa_1_SUM_024:78 752.729381
82 fa_1_SUM_024:78 fa_1_SUM_024:79 752.729381
83 fa_1_SUM_024:79 fa_1_SUM_024:80 752.729381
84 fa_1_SUM_024:80 fa_1_SUM_024:81 752.729381
85 fa_1_SUM_024:81 fa_1_SUM_024:82 752.729381
86 fa_1_SUM_024:82 fa_1_SUM_024:83 752.729381
87 fa_1_SUM_024:83 fa_1_SUM_024:84 752.729381
88 fa_1_SUM_024:84 fa_1_SUM_024:85 752.729381
89 fa_1_SUM_024:85 fa_1_SUM_024:86 752.729381
90 fa_1_SUM_024:86 fa_1_SUM_024:87 752.729381
91 fa_1_SUM_024:87 fa_1_SUM_024:88 752.729381
92 fa_1_SUM_024:88 fa_1_SUM_024:89 752.729381
93 fa_1_SUM_024:89 fa_1_SUM_024:90 752.729381
94 fa_1_SUM_024:90 fa_1_SUM_024:91 752.729381
95 fa_1_SUM_024:91 fa_1_SUM_024:92 752.729381
96 fa_1_SUM_024:92 fa_1_SUM_024:93 752.729381
97 fa_1_SUM_024:93 fa_1_SUM_024:94 752.729381
98 fa_1_SUM_024:94 fa_1_SUM_024:95 752.729381
99 fa_1_SUM_024:95 fa_1_SUM_024:96 752.729381
100 fa_1_SUM_024:96 fa_1_SUM_024:97 752.729381
101 fa_1_SUM_024:97 u4:A 0
*END
