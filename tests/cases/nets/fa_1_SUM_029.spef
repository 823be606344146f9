// Written by abceff nets -seed 1
// Case net fa_1_SUM_029: fa_1 SUM driving a chain of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_029"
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

*D_NET fa_1_SUM_029 79.5380943
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand3_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_029:1 0.432272252
2 fa_1_SUM_029:2 0.864544503
3 fa_1_SUM_029:3 0.864544503
4 fa_1_SUM_029:4 0.864544503
5 fa_1_SUM_029:5 0.864544503
6 fa_1_SUM_029:6 0.864544503
7 fa_1_SUM_029:7 0.864544503
8 fa_1_SUM_029:8 0.864544503
9 fa_1_SUM_029:9 0.864544503
10 fa_1_SUM_029:10 0.864544503
11 fa_1_SUM_029:11 0.864544503
12 fa_1_SUM_029:12 0.864544503
13 fa_1_SUM_029:13 0.864544503
14 fa_1_SUM_029:14 0.864544503
15 fa_1_SUM_029:15 0.864544503
16 fa_1_SUM_029:16 0.864544503
17 fa_1_SUM_029:17 0.864544503
18 fa_1_SUM_029:18 0.864544503
19 fa_1_SUM_029:19 0.864544503
20 fa_1_SUM_029:20 0.864544503
21 fa_1_SUM_029:21 0.864544503
22 fa_1_SUM_029:22 0.864544503
23 fa_1_SUM_029:23 0.864544503
24 fa_1_SUM_029:24 0.864544503
25 fa_1_SUM_029:25 0.864544503
26 fa_1_SUM_029:26 0.864544503
27 fa_1_SUM_029:27 0.864544503
28 fa_1_SUM_029:28 0.864544503
29 fa_1_SUM_029:29 0.864544503
30 fa_1_SUM_029:30 0.864544503
31 fa_1_SUM_029:31 0.864544503
32 fa_1_SUM_029:32 0.864544503
33 fa_1_SUM_029:33 0.864544503
34 fa_1_SUM_029:34 0.864544503
35 fa_1_SUM_029:35 0.864544503
36 fa_1_SUM_029:36 0.864544503
37 fa_1_SUM_029:37 0.864544503
38 fa_1_SUM_029:38 0.864544503
39 fa_1_SUM_029:39 0.864544503
40 fa_1_SUM_029:40 0.864544503
41 fa_1_SUM_029:41 0.864544503
42 fa_1_SUM_029:42 0.864544503
43 fa_1_SUM_029:43 0.864544503
44 fa_1_SUM_029:44 0.864544503
45 fa_1_SUM_029:45 0.864544503
46 fa_1_SUM_029:46 0.864544503
47 fa_1_SUM_029:47 0.864544503
48 fa_1_SUM_029:48 0.864544503
49 fa_1_SUM_029:49 0.864544503
50 fa_1_SUM_029:50 0.864544503
51 fa_1_SUM_029:51 0.864544503
52 fa_1_SUM_029:52 0.864544503
53 fa_1_SUM_029:53 0.864544503
54 fa_1_SUM_029:54 0.864544503
55 fa_1_SUM_029:55 0.864544503
56 fa_1_SUM_029:56 0.864544503
57 fa_1_SUM_029:57 0.864544503
58 fa_1_SUM_029:58 0.864544503
59 fa_1_SUM_029:59 0.864544503
60 fa_1_SUM_029:60 0.864544503
61 fa_1_SUM_029:61 0.864544503
62 fa_1_SUM_029:62 0.864544503
63 fa_1_SUM_029:63 0.864544503
64 fa_1_SUM_029:64 0.864544503
65 fa_1_SUM_029:65 0.864544503
66 fa_1_SUM_029:66 0.864544503
67 fa_1_SUM_029:67 0.864544503
68 fa_1_SUM_029:68 0.864544503
69 fa_1_SUM_029:69 0.864544503
70 fa_1_SUM_029:70 0.864544503
71 fa_1_SUM_029:71 0.864544503
72 fa_1_SUM_029:72 0.864544503
73 fa_1_SUM_029:73 0.864544503
74 fa_1_SUM_029:74 0.864544503
75 fa_1_SUM_029:75 0.864544503
76 fa_1_SUM_029:76 0.864544503
77 fa_1_SUM_029:77 0.864544503
78 fa_1_SUM_029:78 0.864544503
79 fa_1_SUM_029:79 0.864544503
80 fa_1_SUM_029:80 0.864544503
81 fa_1_SUM_029:81 0.864544503
82 fa_1_SUM_029:82 0.864544503
83 fa_1_SUM_029:83 0.864544503
84 fa_1_SUM_029:84 0.864544503
85 fa_1_SUM_029:85 0.864544503
86 fa_1_SUM_029:86 0.864544503
87 fa_1_SUM_029:87 0.864544503
88 fa_1_SUM_029:88 0.864544503
89 fa_1_SUM_029:89 0.864544503
90 fa_1_SUM_029:90 0.864544503
91 fa_1_SUM_029:91 0.864544503
92 fa_1_SUM_029:92 0.864544503
93 fa_1_SUM_029:93 0.432272252
*RES
1 u0:SUM fa_1_SUM_029:1 0
2 fa_1_SUM_029:1 fa_1_SUM_029:2 742.402339
3 fa_1_SUM_029:2 fa_1_SUM_029:3 742.402339
4 fa_1_SUM_029:3 fa_1_SUM_029:4 742.402339
5 fa_1_SUM_029:4 fa_1_SUM_029:5 742.402339
6 fa_1_SUM_029:5 fa_1_SUM_029:6 742.402339
7 fa_1_SUM_029:6 fa_1_SUM_029:7 742.402339
8 fa_1_SUM_029:7 fa_1_SUM_029:8 742.402339
9 fa_1_SUM_029:8 fa_1_SUM_029:9 742.402339
10 fa_1_SUM_029:9 fa_1_SUM_029:10 742.402339
11 fa_1_SUM_029:10 fa_1_SUM_029:11 742.402339
12 fa_1_SUM_029:11 fa_1_SUM_029:12 742.402339
13 fa_1_SUM_029:12 fa_1_SUM_029:13 742.402339
14 fa_1_SUM_029:13 fa_1_SUM_029:14 742.402339
15 fa_1_SUM_029:14 fa_1_SUM_029:15 742.402339
16 fa_1_SUM_029:15 fa_1_SUM_029:16 742.402339
17 fa_1_SUM_029:16 fa_1_SUM_029:17 742.402339
18 fa_1_SUM_029:17 fa_1_SUM_029:18 742.402339
19 fa_1_SUM_029:18 fa_1_SUM_029:19 742.402339
20 fa_1_SUM_029:19 fa_1_SUM_029:20 742.402339
21 fa_1_SUM_029:20 fa_1_SUM_029:21 742.402339
22 fa_1_SUM_029:21 fa_1_SUM_029:22 742.402339
23 fa_1_SUM_029:22 fa_1_SUM_029:23 742.402339
24 fa_1_SUM_029:23 fa_1_SUM_029:24 742.402339
25 fa_1_SUM_029:24 u1:B 0
26 fa_1_SUM_029:24 fa_1_SUM_029:25 742.402339
27 fa_1_SUM_029:25 fa_1_SUM_029:26 742.402339
28 fa_1_SUM_029:26 fa_1_SUM_029:27 742.402339
29 fa_1_SUM_029:27 fa_1_SUM_029:28 742.402339
30 fa_1_SUM_029:28 fa_1_SUM_029:29 742.402339
31 fa_1_SUM_029:29 fa_1_SUM_029:30 742.402339
32 fa_1_SUM_029:30 fa_1_SUM_029:31 742.402339
33 fa_1_SUM_029:31 fa_1_SUM_029:32 742.402339
34 fa_1_SUM_029:32 fa_1_SUM_029:33 742.402339
35 fa_1_SUM_029:33 fa_1_SUM_029:34 742.402339
36 fa_1_SUM_029:34 fa_1_SUM_029:35 742.402339
37 fa_1_SUM_029:35 fa_1_SUM_029:36 742.402339
38 fa_1_SUM_029:36 fa_1_SUM_029:37 742.402339
39 fa_1_SUM_029:37 fa_1_SUM_029:38 742.402339
40 fa_1_SUM_029:38 fa_1_SUM_029:39 742.402339
41 fa_1_SUM_029:39 fa_1_SUM_029:40 742.402339
42 fa_1_SUM_029:40 fa_1_SUM_029:41 742.402339
43 fa_1_SUM_029:41 fa_1_SUM_029:42 742.402339
44 fa_1_SUM_029:42 fa_1_SUM_029:43 742.402339
45 fa_1_SUM_029:43 fa_1_SUM_029:44 742.402339
46 fa_1_SUM_029:44 fa_1_SUM_029:45 742.402339
47 fa_1_SUM_029:45 fa_1_SUM_029:46 742.402339
48 fa_1_SUM_029:46 fa_1_SUM_029:47 742.402339
49 fa_1_SUM_029:47 u2:B 0
50 fa_1_SUM_029:47 fa_1_SUM_029:48 742.402339
51 fa_1_SUM_029:48 fa_1_SUM_029:49 742.402339
52 fa_1_SUM_029:49 fa_1_SUM_029:50 742.402339
53 fa_1_SUM_029:50 fa_1_SUM_029:51 742.402339
54 fa_1_SUM_029:51 fa_1_SUM_029:52 742.402339
55 fa_1_SUM_029:52 fa_1_SUM_029:53 742.402339
56 fa_1_SUM_029:53 fa_1_SUM_029:54 742.402339
57 fa_1_SUM_029:54 fa_1_SUM_029:55 742.402339
58 fa_1_SUM_029:55 fa_1_SUM_029:56 742.402339
59 fa_1_SUM_029:56 fa_1_SUM_029:57 742.402339
60 fa_1_SUM_029:57 fa_1_SUM_029:58 742.402339
61 fa_1_SUM_029:58 fa_1_SUM_029:59 742.402339
62 fa_1_SUM_029:59 fa_1_SUM_029:60 742.402339
63 fa_1_SUM_029:60 fa_1_SUM_029:61 742.402339
64 fa_1_SUM_029:61 fa_1_SUM_029:62 742.402339
65 fa_1_SUM_029:62 fa_1_SUM_029:63 742.402339
66 fa_1_SUM_029:63 fa_1_SUM_029:64 742.402339
67 fa_1_SUM_029:64 fa_1_SUM_029:65 742.402339
68 fa_1_SUM_029:65 fa_1_SUM_029:66 742.402339
69 fa_1_SUM_029:66 fa_1_SUM_029:67 742.402339
70 fa_1_SUM_029:67 fa_1_SUM_029:68 742.402339
71 fa_1_SUM_029:68 fa_1_SUM_029:69 742.402339
72 fa_1_SUM_029:69 fa_1_SUM_029:70 742.402339
73 fa_1_SUM_029:70 u3:A 0
74 fa_1_SUM_029:70 fa_1_SUM_029:71 742.402339
75 fa_1_SUM_029:71 fa_1_SUM_029:72 742.402339
76 fa_1_SUM_029:72 fa_1_SUM_029:73 742.402339
77 fa_1_SUM_029:73 fa_1_SUM_029:74 742.402339
78 fa_1_SUM_029:74 fa_1_SUM_029:75 742.402339
79 fa_1_SUM_029:75 fa_1_SUM_029:76 742.402339
80 fa_1_SUM_029:76 fa_1_SUM_029:77 742.402339
81 fa_1_SUM_029:77 fa_1_SUM_029:78 742.402339
82 fa_1_SUM_029:78 fa_1_SUM_029:79 742.402339
83 fa_1_SUM_029:79 fa_1_SUM_029:80 742.402339
84 fa_1_SUM_029:80 fa_1_SUM_029:81 742.402339
85 fa_1_SUM_029:81 fa_1_SUM_029:82 742.402339
86 fa_1_SUM_029:82 fa_1_SUM_029:83 742.402339
87 fa_1_SUM_029:83 fa_1_SUM_029:84 742.402339
88 fa_1_SUM_029:84 fa_1_SUM_029:85 742.402339
89 fa_1_SUM_029:85 fa_1_SUM_029:86 742.402339
90 fa_1_SUM_029:86 fa_1_SUM_029:87 742.402339
91 fa_1_SUM_029:87 fa_1_SUM_029:88 742.402339
92 fa_1_SUM_029:88 fa_1_SUM_029:89 742.402339
93 fa_1_SUM_029:89 fa_1_SUM_029:90 742.402339
94 fa_1_SUM_029:90 fa_1_SUM_029:91 742.402339
95 fa_1_SUM_029:91 fa_1_SUM_029:92 742.402339
96 fa_1_SUM_029:92 fa_1_SUM_029:93 742.402339
97 fa_1_SUM_029:93 u4:A 0
*END
