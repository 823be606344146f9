// Written by abceff nets -seed 1
// Case net fa_1_COUT_027: fa_1 COUT driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_027"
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

*D_NET fa_1_COUT_027 85.3369016
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_027:1 0.430994453
2 fa_1_COUT_027:2 0.861988905
3 fa_1_COUT_027:3 0.861988905
4 fa_1_COUT_027:4 0.861988905
5 fa_1_COUT_027:5 0.861988905
6 fa_1_COUT_027:6 0.861988905
7 fa_1_COUT_027:7 0.861988905
8 fa_1_COUT_027:8 0.861988905
9 fa_1_COUT_027:9 0.861988905
10 fa_1_COUT_027:10 0.861988905
11 fa_1_COUT_027:11 0.861988905
12 fa_1_COUT_027:12 0.861988905
13 fa_1_COUT_027:13 0.861988905
14 fa_1_COUT_027:14 0.861988905
15 fa_1_COUT_027:15 0.861988905
16 fa_1_COUT_027:16 0.861988905
17 fa_1_COUT_027:17 0.861988905
18 fa_1_COUT_027:18 0.861988905
19 fa_1_COUT_027:19 0.861988905
20 fa_1_COUT_027:20 0.861988905
21 fa_1_COUT_027:21 0.861988905
22 fa_1_COUT_027:22 0.861988905
23 fa_1_COUT_027:23 0.861988905
24 fa_1_COUT_027:24 0.861988905
25 fa_1_COUT_027:25 0.861988905
26 fa_1_COUT_027:26 0.861988905
27 fa_1_COUT_027:27 0.861988905
28 fa_1_COUT_027:28 0.861988905
29 fa_1_COUT_027:29 0.861988905
30 fa_1_COUT_027:30 0.861988905
31 fa_1_COUT_027:31 0.861988905
32 fa_1_COUT_027:32 0.861988905
33 fa_1_COUT_027:33 0.861988905
34 fa_1_COUT_027:34 1.28030705
35 fa_1_COUT_027:35 0.83663629
36 fa_1_COUT_027:36 0.83663629
37 fa_1_COUT_027:37 0.83663629
38 fa_1_COUT_027:38 0.83663629
39 fa_1_COUT_027:39 0.83663629
40 fa_1_COUT_027:40 0.83663629
41 fa_1_COUT_027:41 0.83663629
42 fa_1_COUT_027:42 0.83663629
43 fa_1_COUT_027:43 0.83663629
44 fa_1_COUT_027:44 0.83663629
45 fa_1_COUT_027:45 0.83663629
46 fa_1_COUT_027:46 0.83663629
47 fa_1_COUT_027:47 0.83663629
48 fa_1_COUT_027:48 0.83663629
49 fa_1_COUT_027:49 0.83663629
50 fa_1_COUT_027:50 0.83663629
51 fa_1_COUT_027:51 0.418318145
52 fa_1_COUT_027:52 0.861988905
53 fa_1_COUT_027:53 0.861988905
54 fa_1_COUT_027:54 0.861988905
55 fa_1_COUT_027:55 0.861988905
56 fa_1_COUT_027:56 0.861988905
57 fa_1_COUT_027:57 0.861988905
58 fa_1_COUT_027:58 0.861988905
59 fa_1_COUT_027:59 0.861988905
60 fa_1_COUT_027:60 0.861988905
61 fa_1_COUT_027:61 0.861988905
62 fa_1_COUT_027:62 0.861988905
63 fa_1_COUT_027:63 0.861988905
64 fa_1_COUT_027:64 0.861988905
65 fa_1_COUT_027:65 0.861988905
66 fa_1_COUT_027:66 0.861988905
67 fa_1_COUT_027:67 0.861988905
68 fa_1_COUT_027:68 0.861988905
69 fa_1_COUT_027:69 0.861988905
70 fa_1_COUT_027:70 0.861988905
71 fa_1_COUT_027:71 0.861988905
72 fa_1_COUT_027:72 0.861988905
73 fa_1_COUT_027:73 0.861988905
74 fa_1_COUT_027:74 0.861988905
75 fa_1_COUT_027:75 0.861988905
76 fa_1_COUT_027:76 0.861988905
77 fa_1_COUT_027:77 0.861988905
78 fa_1_COUT_027:78 0.861988905
79 fa_1_COUT_027:79 0.861988905
80 fa_1_COUT_027:80 0.861988905
81 fa_1_COUT_027:81 0.861988905
82 fa_1_COUT_027:82 0.861988905
83 fa_1_COUT_027:83 0.861988905
84 fa_1_COUT_027:84 0.849312598
85 fa_1_COUT_027:85 0.83663629
86 fa_1_COUT_027:86 0.83663629
87 fa_1_COUT_027:87 0.83663629
88 fa_1_COUT_027:88 0.83663629
89 fa_1_COUT_027:89 0.83663629
90 fa_1_COUT_027:90 0.83663629
91 fa_1_COUT_027:91 0.83663629
92 fa_1_COUT_027:92 0.83663629
93 fa_1_COUT_027:93 0.83663629
94 fa_1_COUT_027:94 0.83663629
95 fa_1_COUT_027:95 0.83663629
96 fa_1_COUT_027:96 0.83663629
97 fa_1_COUT_027:97 0.83663629
98 fa_1_COUT_027:98 0.83663629
99 fa_1_COUT_027:99 0.83663629
100 fa_1_COUT_027:100 0.83663629
101 fa_1_COUT_027:101 0.418318145
*RES
1 u0:COUT fa_1_COUT_027:1 0
2 fa_1_COUT_027:1 fa_1_COUT_027:2 740.207794
3 fa_1_COUT_027:2 fa_1_COUT_027:3 740.207794
4 fa_1_COUT_027:3 fa_1_COUT_027:4 740.207794
5 fa_1_COUT_027:4 fa_1_COUT_027:5 740.207794
6 fa_1_COUT_027:5 fa_1_COUT_027:6 740.207794
7 fa_1_COUT_027:6 fa_1_COUT_027:7 740.207794
8 fa_1_COUT_027:7 fa_1_COUT_027:8 740.207794
9 fa_1_COUT_027:8 fa_1_COUT_027:9 740.207794
10 fa_1_COUT_027:9 fa_1_COUT_027:10 740.207794
11 fa_1_COUT_027:10 fa_1_COUT_027:11 740.207794
12 fa_1_COUT_027:11 fa_1_COUT_027:12 740.207794
13 fa_1_COUT_027:12 fa_1_COUT_027:13 740.207794
14 fa_1_COUT_027:13 fa_1_COUT_027:14 740.207794
15 fa_1_COUT_027:14 fa_1_COUT_027:15 740.207794
16 fa_1_COUT_027:15 fa_1_COUT_027:16 740.207794
17 fa_1_COUT_027:16 fa_1_COUT_027:17 740.207794
18 fa_1_COUT_027:17 fa_1_COUT_027:18 740.207794
19 fa_1_COUT_027:18 fa_1_COUT_027:19 740.207794
20 fa_1_COUT_027:19 fa_1_COUT_027:20 740.207794
21 fa_1_COUT_027:20 fa_1_COUT_027:21 740.207794
22 fa_1_COUT_027:21 fa_1_COUT_027:22 740.207794
23 fa_1_COUT_027:22 fa_1_COUT_027:23 740.207794
24 fa_1_COUT_027:23 fa_1_COUT_027:24 740.207794
25 fa_1_COUT_027:24 fa_1_COUT_027:25 740.207794
26 fa_1_COUT_027:25 fa_1_COUT_027:26 740.207794
27 fa_1_COUT_027:26 fa_1_COUT_027:27 740.207794
28 fa_1_COUT_027:27 fa_1_COUT_027:28 740.207794
29 fa_1_COUT_027:28 fa_1_COUT_027:29 740.207794
30 fa_1_COUT_027:29 fa_1_COUT_027:30 740.207794
31 fa_1_COUT_027:30 fa_1_COUT_027:31 740.207794
32 fa_1_COUT_027:31 fa_1_COUT_027:32 740.207794
33 fa_1_COUT_027:32 fa_1_COUT_027:33 740.207794
34 fa_1_COUT_027:33 fa_1_COUT_027:34 740.207794
35 fa_1_COUT_027:34 fa_1_COUT_027:35 718.436977
36 fa_1_COUT_027:35 fa_1_COUT_027:36 718.436977
37 fa_1_COUT_027:36 fa_1_COUT_027:37 718.436977
38 fa_1_COUT_027:37 fa_1_COUT_027:38 718.436977
39 fa_1_COUT_027:38 fa_1_COUT_027:39 718.436977
40 fa_1_COUT_027:39 fa_1_COUT_027:40 718.436977
41 fa_1_COUT_027:40 fa_1_COUT_027:41 718.436977
42 fa_1_COUT_027:41 fa_1_COUT_027:42 718.436977
43 fa_1_COUT_027:42 fa_1_COUT_027:43 718.436977
44 fa_1_COUT_027:43 fa_1_COUT_027:44 718.436977
45 fa_1_COUT_027:44 fa_1_COUT_027:45 718.436977
46 fa_1_COUT_027:45 fa_1_COUT_027:46 718.436977
47 fa_1_COUT_027:46 fa_1_COUT_027:47 718.436977
48 fa_1_COUT_027:47 fa_1_COUT_027:48 718.436977
49 fa_1_COUT_027:48 fa_1_COUT_027:49 718.436977
50 fa_1_COUT_027:49 fa_1_COUT_027:50 718.436977
51 fa_1_COUT_027:50 fa_1_COUT_027:51 718.436977
52 fa_1_COUT_027:51 u1:B 0
53 fa_1_COUT_027:34 fa_1_COUT_027:52 740.207794
54 fa_1_COUT_027:52 fa_1_COUT_027:53 740.207794
55 fa_1_COUT_027:53 fa_1_COUT_027:54 740.207794
56 fa_1_COUT_027:54 fa_1_COUT_027:55 740.207794
57 fa_1_COUT_027:55 fa_1_COUT_027:56 740.207794
58 fa_1_COUT_027:56 fa_1_COUT_027:57 740.207794
59 fa_1_COUT_027:57 fa_1_COUT_027:58 740.207794
60 fa_1_COUT_027:58 fa_1_COUT_027:59 740.207794
61 fa_1_COUT_027:59 fa_1_COUT_027:60 740.207794
62 fa_1_COUT_027:60 fa_1_COUT_027:61 740.207794
63 fa_1_COUT_027:61 fa_1_COUT_027:62 740.207794
64 fa_1_COUT_027:62 fa_1_COUT_027:63 740.207794
65 fa_1_COUT_027:63 fa_1_COUT_027:64 740.207794
66 fa_1_COUT_027:64 fa_1_COUT_027:65 740.207794
67 fa_1_COUT_027:65 fa_1_COUT_027:66 740.207794
68 fa_1_COUT_027:66 fa_1_COUT_027:67 740.207794
69 fa_1_COUT_027:67 fa_1_COUT_027:68 740.207794
70 fa_1_COUT_027:68 fa_1_COUT_027:69 740.207794
71 fa_1_COUT_027:69 fa_1_COUT_027:70 740.207794
72 fa_1_COUT_027:70 fa_1_COUT_027:71 740.207794
73 fa_1_COUT_027:71 fa_1_COUT_027:72 740.207794
74 fa_1_COUT_027:72 fa_1_COUT_027:73 740.207794
75 fa_1_COUT_027:73 fa_1_COUT_027:74 740.207794
76 fa_1_COUT_027:74 fa_1_COUT_027:75 740.207794
77 fa_1_COUT_027:75 fa_1_COUT_027:76 740.207794
78 fa_1_COUT_027:76 fa_1_COUT_027:77 740.207794
79 fa_1_COUT_027:77 fa_1_COUT_027:78 740.207794
80 fa_1_COUT_027:78 fa_1_COUT_027:79 740.207794
81 fa_1_COUT_027:79 fa_1_COUT_027:80 740.207794
82 fa_1_COUT_027:80 fa_1_COUT_027:81 740.207794
83 fa_1_COUT_027:81 fa_1_COUT_027:82 740.207794
84 fa_1_COUT_027:82 fa_1_COUT_027:83 740.207794
85 fa_1_COUT_027:83 fa_1_COUT_027:84 740.207794
86 fa_1_COUT_027:84 fa_1_COUT_027:85 718.436977
87 fa_1_COUT_027:85 fa_1_COUT_027:86 718.436977
88 fa_1_COUT_027:86 fa_1_COUT_027:87 718.436977
89 fa_1_COUT_027:87 fa_1_COUT_027:88 718.436977
90 fa_1_COUT_027:88 fa_1_COUT_027:89 718.436977
91 fa_1_COUT_027:89 fa_1_COUT_027:90 718.436977
92 fa_1_COUT_027:90 fa_1_COUT_027:91 718.436977
93 fa_1_COUT_027:91 fa_1_COUT_027:92 718.436977
94 fa_1_COUT_027:92 fa_1_COUT_027:93 718.436977
95 fa_1_COUT_027:93 fa_1_COUT_027:94 718.436977
96 fa_1_COUT_027:94 fa_1_COUT_027:95 718.436977
97 fa_1_COUT_027:95 fa_1_COUT_027:96 718.436977
98 fa_1_COUT_027:96 fa_1_COUT_027:97 718.436977
99 fa_1_COUT_027:97 fa_1_COUT_027:98 718.436977
100 fa_1_COUT_027:98 fa_1_COUT_027:99 718.436977
101 fa_1_COUT_027:99 fa_1_COUT_027:100 718.436977
102 fa_1_COUT_027:100 fa_1_COUT_027:101 718.436977
103 fa_1_COUT_027:101 u2:A 0
*END
