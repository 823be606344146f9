// Written by abceff nets -seed 1
// Case net fa_1_COUT_030: fa_1 COUT driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_030"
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

*D_NET fa_1_COUT_030 82.7697733
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_030:1 0.435630386
2 fa_1_COUT_030:2 0.871260772
3 fa_1_COUT_030:3 0.871260772
4 fa_1_COUT_030:4 0.871260772
5 fa_1_COUT_030:5 0.871260772
6 fa_1_COUT_030:6 0.871260772
7 fa_1_COUT_030:7 0.871260772
8 fa_1_COUT_030:8 0.871260772
9 fa_1_COUT_030:9 0.871260772
10 fa_1_COUT_030:10 0.871260772
11 fa_1_COUT_030:11 0.871260772
12 fa_1_COUT_030:12 0.871260772
13 fa_1_COUT_030:13 0.871260772
14 fa_1_COUT_030:14 0.871260772
15 fa_1_COUT_030:15 0.871260772
16 fa_1_COUT_030:16 0.871260772
17 fa_1_COUT_030:17 0.871260772
18 fa_1_COUT_030:18 0.871260772
19 fa_1_COUT_030:19 0.871260772
20 fa_1_COUT_030:20 0.871260772
21 fa_1_COUT_030:21 0.871260772
22 fa_1_COUT_030:22 0.871260772
23 fa_1_COUT_030:23 0.871260772
24 fa_1_COUT_030:24 0.871260772
25 fa_1_COUT_030:25 0.871260772
26 fa_1_COUT_030:26 0.871260772
27 fa_1_COUT_030:27 0.871260772
28 fa_1_COUT_030:28 0.871260772
29 fa_1_COUT_030:29 0.871260772
30 fa_1_COUT_030:30 0.871260772
31 fa_1_COUT_030:31 0.871260772
32 fa_1_COUT_030:32 0.871260772
33 fa_1_COUT_030:33 0.871260772
34 fa_1_COUT_030:34 0.871260772
35 fa_1_COUT_030:35 0.871260772
36 fa_1_COUT_030:36 0.871260772
37 fa_1_COUT_030:37 0.871260772
38 fa_1_COUT_030:38 0.871260772
39 fa_1_COUT_030:39 0.871260772
40 fa_1_COUT_030:40 0.871260772
41 fa_1_COUT_030:41 0.871260772
42 fa_1_COUT_030:42 0.871260772
43 fa_1_COUT_030:43 0.871260772
44 fa_1_COUT_030:44 0.871260772
45 fa_1_COUT_030:45 0.871260772
46 fa_1_COUT_030:46 0.871260772
47 fa_1_COUT_030:47 0.871260772
48 fa_1_COUT_030:48 0.871260772
49 fa_1_COUT_030:49 0.871260772
50 fa_1_COUT_030:50 0.871260772
51 fa_1_COUT_030:51 0.871260772
52 fa_1_COUT_030:52 0.871260772
53 fa_1_COUT_030:53 0.871260772
54 fa_1_COUT_030:54 0.871260772
55 fa_1_COUT_030:55 0.871260772
56 fa_1_COUT_030:56 0.871260772
57 fa_1_COUT_030:57 0.871260772
58 fa_1_COUT_030:58 0.871260772
59 fa_1_COUT_030:59 0.871260772
60 fa_1_COUT_030:60 0.871260772
61 fa_1_COUT_030:61 0.871260772
62 fa_1_COUT_030:62 0.871260772
63 fa_1_COUT_030:63 0.871260772
64 fa_1_COUT_030:64 0.871260772
65 fa_1_COUT_030:65 0.871260772
66 fa_1_COUT_030:66 0.871260772
67 fa_1_COUT_030:67 0.871260772
68 fa_1_COUT_030:68 0.871260772
69 fa_1_COUT_030:69 0.871260772
70 fa_1_COUT_030:70 0.871260772
71 fa_1_COUT_030:71 0.871260772
72 fa_1_COUT_030:72 0.871260772
73 fa_1_COUT_030:73 0.871260772
74 fa_1_COUT_030:74 0.871260772
75 fa_1_COUT_030:75 0.871260772
76 fa_1_COUT_030:76 0.871260772
77 fa_1_COUT_030:77 0.871260772
78 fa_1_COUT_030:78 0.871260772
79 fa_1_COUT_030:79 0.871260772
80 fa_1_COUT_030:80 0.871260772
81 fa_1_COUT_030:81 0.871260772
82 fa_1_COUT_030:82 0.871260772
83 fa_1_COUT_030:83 0.871260772
84 fa_1_COUT_030:84 0.871260772
85 fa_1_COUT_030:85 0.871260772
86 fa_1_COUT_030:86 0.871260772
87 fa_1_COUT_030:87 0.871260772
88 fa_1_COUT_030:88 0.871260772
89 fa_1_COUT_030:89 0.871260772
90 fa_1_COUT_030:90 0.871260772
91 fa_1_COUT_030:91 0.871260772
92 fa_1_COUT_030:92 0.871260772
93 fa_1_COUT_030:93 0.871260772
94 fa_1_COUT_030:94 0.871260772
95 fa_1_COUT_030:95 0.871260772
96 fa_1_COUT_030:96 0.435630386
*RES
1 u0:COUT fa_1_COUT_030:1 0
2 fa_1_COUT_030:1 fa_1_COUT_030:2 748.169739
3 fa_1_COUT_030:2 fa_1_COUT_030:3 748.169739
4 fa_1_COUT_030:3 fa_1_COUT_030:4 748.169739
5 fa_1_COUT_030:4 fa_1_COUT_030:5 748.169739
6 fa_1_COUT_030:5 fa_1_COUT_030:6 748.169739
7 fa_1_COUT_030:6 fa_1_COUT_030:7 748.169739
8 fa_1_COUT_030:7 fa_1_COUT_030:8 748.169739
9 fa_1_COUT_030:8 fa_1_COUT_030:9 748.169739
10 fa_1_COUT_030:9 fa_1_COUT_030:10 748.169739
11 fa_1_COUT_030:10 fa_1_COUT_030:11 748.169739
12 fa_1_COUT_030:11 fa_1_COUT_030:12 748.169739
13 fa_1_COUT_030:12 fa_1_COUT_030:13 748.169739
14 fa_1_COUT_030:13 fa_1_COUT_030:14 748.169739
15 fa_1_COUT_030:14 fa_1_COUT_030:15 748.169739
16 fa_1_COUT_030:15 fa_1_COUT_030:16 748.169739
17 fa_1_COUT_030:16 fa_1_COUT_030:17 748.169739
18 fa_1_COUT_030:17 fa_1_COUT_030:18 748.169739
19 fa_1_COUT_030:18 fa_1_COUT_030:19 748.169739
20 fa_1_COUT_030:19 fa_1_COUT_030:20 748.169739
21 fa_1_COUT_030:20 fa_1_COUT_030:21 748.169739
22 fa_1_COUT_030:21 fa_1_COUT_030:22 748.169739
23 fa_1_COUT_030:22 fa_1_COUT_030:23 748.169739
24 fa_1_COUT_030:23 fa_1_COUT_030:24 748.169739
25 fa_1_COUT_030:24 fa_1_COUT_030:25 748.169739
26 fa_1_COUT_030:25 fa_1_COUT_030:26 748.169739
27 fa_1_COUT_030:26 fa_1_COUT_030:27 748.169739
28 fa_1_COUT_030:27 fa_1_COUT_030:28 748.169739
29 fa_1_COUT_030:28 fa_1_COUT_030:29 748.169739
30 fa_1_COUT_030:29 fa_1_COUT_030:30 748.169739
31 fa_1_COUT_030:30 fa_1_COUT_030:31 748.169739
32 fa_1_COUT_030:31 fa_1_COUT_030:32 748.169739
33 fa_1_COUT_030:32 fa_1_COUT_030:33 748.169739
34 fa_1_COUT_030:33 fa_1_COUT_030:34 748.169739
35 fa_1_COUT_030:34 fa_1_COUT_030:35 748.169739
36 fa_1_COUT_030:35 fa_1_COUT_030:36 748.169739
37 fa_1_COUT_030:36 fa_1_COUT_030:37 748.169739
38 fa_1_COUT_030:37 fa_1_COUT_030:38 748.169739
39 fa_1_COUT_030:38 fa_1_COUT_030:39 748.169739
40 fa_1_COUT_030:39 fa_1_COUT_030:40 748.169739
41 fa_1_COUT_030:40 fa_1_COUT_030:41 748.169739
42 fa_1_COUT_030:41 fa_1_COUT_030:42 748.169739
43 fa_1_COUT_030:42 fa_1_COUT_030:43 748.169739
44 fa_1_COUT_030:43 fa_1_COUT_030:44 748.169739
45 fa_1_COUT_030:44 fa_1_COUT_030:45 748.169739
46 fa_1_COUT_030:45 fa_1_COUT_030:46 748.169739
47 fa_1_COUT_030:46 fa_1_COUT_030:47 748.169739
48 fa_1_COUT_030:47 fa_1_COUT_030:48 748.169739
49 fa_1_COUT_030:48 fa_1_COUT_030:49 748.169739
50 fa_1_COUT_030:49 fa_1_COUT_030:50 748.169739
51 fa_1_COUT_030:50 fa_1_COUT_030:51 748.169739
52 fa_1_COUT_030:51 fa_1_COUT_030:52 748.169739
53 fa_1_COUT_030:52 fa_1_COUT_030:53 748.169739
54 fa_1_COUT_030:53 fa_1_COUT_030:54 748.169739
55 fa_1_COUT_030:54 fa_1_COUT_030:55 748.169739
56 fa_1_COUT_030:55 fa_1_COUT_030:56 748.169739
57 fa_1_COUT_030:56 fa_1_COUT_030:57 748.169739
58 fa_1_COUT_030:57 fa_1_COUT_030:58 748.169739
59 fa_1_COUT_030:58 fa_1_COUT_030:59 748.169739
60 fa_1_COUT_030:59 fa_1_COUT_030:60 748.169739
61 fa_1_COUT_030:60 fa_1_COUT_030:61 748.169739
62 fa_1_COUT_030:61 fa_1_COUT_030:62 748.169739
63 fa_1_COUT_030:62 fa_1_COUT_030:63 748.169739
64 fa_1_COUT_030:63 fa_1_COUT_030:64 748.169739
65 fa_1_COUT_030:64 fa_1_COUT_030:65 748.169739
66 fa_1_COUT_030:65 fa_1_COUT_030:66 748.169739
67 fa_1_COUT_030:66 fa_1_COUT_030:67 748.169739
68 fa_1_COUT_030:67 fa_1_COUT_030:68 748.169739
69 fa_1_COUT_030:68 fa_1_COUT_030:69 748.169739
70 fa_1_COUT_030:69 fa_1_COUT_030:70 748.169739
71 fa_1_COUT_030:70 fa_1_COUT_030:71 748.169739
72 fa_1_COUT_030:71 fa_1_COUT_030:72 748.169739
73 fa_1_COUT_030:72 fa_1_COUT_030:73 748.169739
74 fa_1_COUT_030:73 fa_1_COUT_030:74 748.169739
75 fa_1_COUT_030:74 fa_1_COUT_030:75 748.169739
76 fa_1_COUT_030:75 fa_1_COUT_030:76 748.169739
77 fa_1_COUT_030:76 fa_1_COUT_030:77 748.169739
78 fa_1_COUT_030:77 fa_1_COUT_030:78 748.169739
79 fa_1_COUT_030:78 fa_1_COUT_030:79 748.169739
80 fa_1_COUT_030:79 fa_1_COUT_030:80 748.169739
81 fa_1_COUT_030:80 fa_1_COUT_030:81 748.169739
82 fa_1_COUT_030:81 fa_1_COUT_030:82 748.169739
83 fa_1_COUT_030:82 fa_1_COUT_030:83 748.169739
84 fa_1_COUT_030:83 fa_1_COUT_030:84 748.169739
85 fa_1_COUT_030:84 fa_1_COUT_030:85 748.169739
86 fa_1_COUT_030:85 fa_1_COUT_030:86 748.169739
87 fa_1_COUT_030:86 fa_1_COUT_030:87 748.169739
88 fa_1_COUT_030:87 fa_1_COUT_030:88 748.169739
89 fa_1_COUT_030:88 fa_1_COUT_030:89 748.169739
90 fa_1_COUT_030:89 fa_1_COUT_030:90 748.169739
91 fa_1_COUT_030:90 fa_1_COUT_030:91 748.169739
92 fa_1_COUT_030:91 fa_1_COUT_030:92 748.169739
93 fa_1_COUT_030:92 fa_1_COUT_030:93 748.169739
94 fa_1_COUT_030:93 fa_1_COUT_030:94 748.169739
95 fa_1_COUT_030:94 fa_1_COUT_030:95 748.169739
96 fa_1_COUT_030:95 fa_1_COUT_030:96 748.169739
97 fa_1_COUT_030:96 u1:A 0
*END
