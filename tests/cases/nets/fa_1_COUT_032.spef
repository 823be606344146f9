// Written by abceff nets -seed 1
// Case net fa_1_COUT_032: fa_1 COUT driving a htree of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_032"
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

*D_NET fa_1_COUT_032 80.0387251
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_032:1 0.434993071
2 fa_1_COUT_032:2 0.869986143
3 fa_1_COUT_032:3 0.869986143
4 fa_1_COUT_032:4 0.869986143
5 fa_1_COUT_032:5 0.869986143
6 fa_1_COUT_032:6 0.869986143
7 fa_1_COUT_032:7 0.869986143
8 fa_1_COUT_032:8 0.869986143
9 fa_1_COUT_032:9 0.869986143
10 fa_1_COUT_032:10 0.869986143
11 fa_1_COUT_032:11 0.869986143
12 fa_1_COUT_032:12 0.869986143
13 fa_1_COUT_032:13 0.869986143
14 fa_1_COUT_032:14 0.869986143
15 fa_1_COUT_032:15 0.869986143
16 fa_1_COUT_032:16 0.869986143
17 fa_1_COUT_032:17 0.869986143
18 fa_1_COUT_032:18 0.869986143
19 fa_1_COUT_032:19 0.869986143
20 fa_1_COUT_032:20 0.869986143
21 fa_1_COUT_032:21 0.869986143
22 fa_1_COUT_032:22 0.869986143
23 fa_1_COUT_032:23 0.869986143
24 fa_1_COUT_032:24 1.26872979
25 fa_1_COUT_032:25 0.83373672
26 fa_1_COUT_032:26 0.83373672
27 fa_1_COUT_032:27 0.83373672
28 fa_1_COUT_032:28 0.83373672
29 fa_1_COUT_032:29 0.83373672
30 fa_1_COUT_032:30 0.83373672
31 fa_1_COUT_032:31 0.83373672
32 fa_1_COUT_032:32 0.83373672
33 fa_1_COUT_032:33 0.83373672
34 fa_1_COUT_032:34 0.83373672
35 fa_1_COUT_032:35 0.83373672
36 fa_1_COUT_032:36 1.25060508
37 fa_1_COUT_032:37 0.83373672
38 fa_1_COUT_032:38 0.83373672
39 fa_1_COUT_032:39 0.83373672
40 fa_1_COUT_032:40 0.83373672
41 fa_1_COUT_032:41 0.83373672
42 fa_1_COUT_032:42 0.83373672
43 fa_1_COUT_032:43 0.83373672
44 fa_1_COUT_032:44 0.83373672
45 fa_1_COUT_032:45 0.83373672
46 fa_1_COUT_032:46 0.83373672
47 fa_1_COUT_032:47 0.83373672
48 fa_1_COUT_032:48 0.41686836
49 fa_1_COUT_032:49 0.83373672
50 fa_1_COUT_032:50 0.83373672
51 fa_1_COUT_032:51 0.83373672
52 fa_1_COUT_032:52 0.83373672
53 fa_1_COUT_032:53 0.83373672
54 fa_1_COUT_032:54 0.83373672
55 fa_1_COUT_032:55 0.83373672
56 fa_1_COUT_032:56 0.83373672
57 fa_1_COUT_032:57 0.83373672
58 fa_1_COUT_032:58 0.83373672
59 fa_1_COUT_032:59 0.83373672
60 fa_1_COUT_032:60 0.41686836
61 fa_1_COUT_032:61 0.83373672
62 fa_1_COUT_032:62 0.83373672
63 fa_1_COUT_032:63 0.83373672
64 fa_1_COUT_032:64 0.83373672
65 fa_1_COUT_032:65 0.83373672
66 fa_1_COUT_032:66 0.83373672
67 fa_1_COUT_032:67 0.83373672
68 fa_1_COUT_032:68 0.83373672
69 fa_1_COUT_032:69 0.83373672
70 fa_1_COUT_032:70 0.83373672
71 fa_1_COUT_032:71 0.83373672
72 fa_1_COUT_032:72 1.25060508
73 fa_1_COUT_032:73 0.83373672
74 fa_1_COUT_032:74 0.83373672
75 fa_1_COUT_032:75 0.83373672
76 fa_1_COUT_032:76 0.83373672
77 fa_1_COUT_032:77 0.83373672
78 fa_1_COUT_032:78 0.83373672
79 fa_1_COUT_032:79 0.83373672
80 fa_1_COUT_032:80 0.83373672
81 fa_1_COUT_032:81 0.83373672
82 fa_1_COUT_032:82 0.83373672
83 fa_1_COUT_032:83 0.83373672
84 fa_1_COUT_032:84 0.41686836
85 fa_1_COUT_032:85 0.83373672
86 fa_1_COUT_032:86 0.83373672
87 fa_1_COUT_032:87 0.83373672
88 fa_1_COUT_032:88 0.83373672
89 fa_1_COUT_032:89 0.83373672
90 fa_1_COUT_032:90 0.83373672
91 fa_1_COUT_032:91 0.83373672
92 fa_1_COUT_032:92 0.83373672
93 fa_1_COUT_032:93 0.83373672
94 fa_1_COUT_032:94 0.83373672
95 fa_1_COUT_032:95 0.83373672
96 fa_1_COUT_032:96 0.41686836
*RES
1 u0:COUT fa_1_COUT_032:1 0
2 fa_1_COUT_032:1 fa_1_COUT_032:2 747.075189
3 fa_1_COUT_032:2 fa_1_COUT_032:3 747.075189
4 fa_1_COUT_032:3 fa_1_COUT_032:4 747.075189
5 fa_1_COUT_032:4 fa_1_COUT_032:5 747.075189
6 fa_1_COUT_032:5 fa_1_COUT_032:6 747.075189
7 fa_1_COUT_032:6 fa_1_COUT_032:7 747.075189
8 fa_1_COUT_032:7 fa_1_COUT_032:8 747.075189
9 fa_1_COUT_032:8 fa_1_COUT_032:9 747.075189
10 fa_1_COUT_032:9 fa_1_COUT_032:10 747.075189
11 fa_1_COUT_032:10 fa_1_COUT_032:11 747.075189
12 fa_1_COUT_032:11 fa_1_COUT_032:12 747.075189
13 fa_1_COUT_032:12 fa_1_COUT_032:13 747.075189
14 fa_1_COUT_032:13 fa_1_COUT_032:14 747.075189
15 fa_1_COUT_032:14 fa_1_COUT_032:15 747.075189
16 fa_1_COUT_032:15 fa_1_COUT_032:16 747.075189
17 fa_1_COUT_032:16 fa_1_COUT_032:17 747.075189
18 fa_1_COUT_032:17 fa_1_COUT_032:18 747.075189
19 fa_1_COUT_032:18 fa_1_COUT_032:19 747.075189
20 fa_1_COUT_032:19 fa_1_COUT_032:20 747.075189
21 fa_1_COUT_032:20 fa_1_COUT_032:21 747.075189
22 fa_1_COUT_032:21 fa_1_COUT_032:22 747.075189
23 fa_1_COUT_032:22 fa_1_COUT_032:23 747.075189
24 fa_1_COUT_032:23 fa_1_COUT_032:24 747.075189
25 fa_1_COUT_032:24 fa_1_COUT_032:25 715.947056
26 fa_1_COUT_032:25 fa_1_COUT_032:26 715.947056
27 fa_1_COUT_032:26 fa_1_COUT_032:27 715.947056
28 fa_1_COUT_032:27 fa_1_COUT_032:28 715.947056
29 fa_1_COUT_032:28 fa_1_COUT_032:29 715.947056
30 fa_1_COUT_032:29 fa_1_COUT_032:30 715.947056
31 fa_1_COUT_032:30 fa_1_COUT_032:31 715.947056
32 fa_1_COUT_032:31 fa_1_COUT_032:32 715.947056
33 fa_1_COUT_032:32 fa_1_COUT_032:33 715.947056
34 fa_1_COUT_032:33 fa_1_COUT_032:34 715.947056
35 fa_1_COUT_032:34 fa_1_COUT_032:35 715.947056
36 fa_1_COUT_032:35 fa_1_COUT_032:36 715.947056
37 fa_1_COUT_032:36 fa_1_COUT_032:37 715.947056
38 fa_1_COUT_032:37 fa_1_COUT_032:38 715.947056
39 fa_1_COUT_032:38 fa_1_COUT_032:39 715.947056
40 fa_1_COUT_032:39 fa_1_COUT_032:40 715.947056
41 fa_1_COUT_032:40 fa_1_COUT_032:41 715.947056
42 fa_1_COUT_032:41 fa_1_COUT_032:42 715.947056
43 fa_1_COUT_032:42 fa_1_COUT_032:43 715.947056
44 fa_1_COUT_032:43 fa_1_COUT_032:44 715.947056
45 fa_1_COUT_032:44 fa_1_COUT_032:45 715.947056
46 fa_1_COUT_032:45 fa_1_COUT_032:46 715.947056
47 fa_1_COUT_032:46 fa_1_COUT_032:47 715.947056
48 fa_1_COUT_032:47 fa_1_COUT_032:48 715.947056
49 fa_1_COUT_032:48 u1:B 0
50 fa_1_COUT_032:36 fa_1_COUT_032:49 715.947056
51 fa_1_COUT_032:49 fa_1_COUT_032:50 715.947056
52 fa_1_COUT_032:50 fa_1_COUT_032:51 715.947056
53 fa_1_COUT_032:51 fa_1_COUT_032:52 715.947056
54 fa_1_COUT_032:52 fa_1_COUT_032:53 715.947056
55 fa_1_COUT_032:53 fa_1_COUT_032:54 715.947056
56 fa_1_COUT_032:54 fa_1_COUT_032:55 715.947056
57 fa_1_COUT_032:55 fa_1_COUT_032:56 715.947056
58 fa_1_COUT_032:56 fa_1_COUT_032:57 715.947056
59 fa_1_COUT_032:57 fa_1_COUT_032:58 715.947056
60 fa_1_COUT_032:58 fa_1_COUT_032:59 715.947056
61 fa_1_COUT_032:59 fa_1_COUT_032:60 715.947056
62 fa_1_COUT_032:60 u2:A 0
63 fa_1_COUT_032:24 fa_1_COUT_032:61 715.947056
64 fa_1_COUT_032:61 fa_1_COUT_032:62 715.947056
65 fa_1_COUT_032:62 fa_1_COUT_032:63 715.947056
66 fa_1_COUT_032:63 fa_1_COUT_032:64 715.947056
67 fa_1_COUT_032:64 fa_1_COUT_032:65 715.947056
68 fa_1_COUT_032:65 fa_1_COUT_032:66 715.947056
69 fa_1_COUT_032:66 fa_1_COUT_032:67 715.947056
70 fa_1_COUT_032:67 fa_1_COUT_032:68 715.947056
71 fa_1_COUT_032:68 fa_1_COUT_032:69 715.947056
72 fa_1_COUT_032:69 fa_1_COUT_032:70 715.947056
73 fa_1_COUT_032:70 fa_1_COUT_032:71 715.947056
74 fa_1_COUT_032:71 fa_1_COUT_032:72 715.947056
75 fa_1_COUT_032:72 fa_1_COUT_032:73 715.947056
76 fa_1_COUT_032:73 fa_1_COUT_032:74 715.947056
77 fa_1_COUT_032:74 fa_1_COUT_032:75 715.947056
78 fa_1_COUT_032:75 fa_1_COUT_032:76 715.947056
79 fa_1_COUT_032:76 fa_1_COUT_032:77 715.947056
80 fa_1_COUT_032:77 fa_1_COUT_032:78 715.947056
81 fa_1_COUT_032:78 fa_1_COUT_032:79 715.947056
82 fa_1_COUT_032:79 fa_1_COUT_032:80 715.947056
83 fa_1_COUT_032:80 fa_1_COUT_032:81 715.947056
84 fa_1_COUT_032:81 fa_1_COUT_032:82 715.947056
85 fa_1_COUT_032:82 fa_1_COUT_032:83 715.947056
86 fa_1_COUT_032:83 fa_1_COUT_032:84 715.947056
87 fa_1_COUT_032:84 u3:B 0
88 fa_1_COUT_032:72 fa_1_COUT_032:85 715.947056
89 fa_1_COUT_032:85 fa_1_COUT_032:86 715.947056
90 fa_1_COUT_032:86 fa_1_COUT_032:87 715.947056
91 fa_1_COUT_032:87 fa_1_COUT_032:88 715.947056
92 fa_1_COUT_032:88 fa_1_COUT_032:89 715.947056
93 fa_1_COUT_032:89 fa_1_COUT_032:90 715.947056
94 fa_1_COUT_032:90 fa_1_COUT_032:91 715.947056
95 fa_1_COUT_032:91 fa_1_COUT_032:92 715.947056
96 fa_1_COUT_032:92 fa_1_COUT_032:93 715.947056
97 fa_1_COUT_032:93 fa_1_COUT_032:94 715.947056
98 fa_1_COUT_032:94 fa_1_COUT_032:95 715.947056
99 fa_1_COUT_032:95 fa_1_COUT_032:96 715.947056
100 fa_1_COUT_032:96 u4:A 0
*END
