// Written by abceff nets -seed 1
// Case net nand2_1_Y_028: nand2_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_028"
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

*D_NET nand2_1_Y_028 83.0639625
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_028:1 0.432624805
2 nand2_1_Y_028:2 0.865249609
3 nand2_1_Y_028:3 0.865249609
4 nand2_1_Y_028:4 0.865249609
5 nand2_1_Y_028:5 0.865249609
6 nand2_1_Y_028:6 0.865249609
7 nand2_1_Y_028:7 0.865249609
8 nand2_1_Y_028:8 0.865249609
9 nand2_1_Y_028:9 0.865249609
10 nand2_1_Y_028:10 0.865249609
11 nand2_1_Y_028:11 0.865249609
12 nand2_1_Y_028:12 0.865249609
13 nand2_1_Y_028:13 0.865249609
14 nand2_1_Y_028:14 0.865249609
15 nand2_1_Y_028:15 0.865249609
16 nand2_1_Y_028:16 0.865249609
17 nand2_1_Y_028:17 0.865249609
18 nand2_1_Y_028:18 0.865249609
19 nand2_1_Y_028:19 0.865249609
20 nand2_1_Y_028:20 0.865249609
21 nand2_1_Y_028:21 0.865249609
22 nand2_1_Y_028:22 0.865249609
23 nand2_1_Y_028:23 0.865249609
24 nand2_1_Y_028:24 0.865249609
25 nand2_1_Y_028:25 0.865249609
26 nand2_1_Y_028:26 0.865249609
27 nand2_1_Y_028:27 0.865249609
28 nand2_1_Y_028:28 0.865249609
29 nand2_1_Y_028:29 0.865249609
30 nand2_1_Y_028:30 0.865249609
31 nand2_1_Y_028:31 0.865249609
32 nand2_1_Y_028:32 0.865249609
33 nand2_1_Y_028:33 0.865249609
34 nand2_1_Y_028:34 0.865249609
35 nand2_1_Y_028:35 0.865249609
36 nand2_1_Y_028:36 0.865249609
37 nand2_1_Y_028:37 0.865249609
38 nand2_1_Y_028:38 0.865249609
39 nand2_1_Y_028:39 0.865249609
40 nand2_1_Y_028:40 0.865249609
41 nand2_1_Y_028:41 0.865249609
42 nand2_1_Y_028:42 0.865249609
43 nand2_1_Y_028:43 0.865249609
44 nand2_1_Y_028:44 0.865249609
45 nand2_1_Y_028:45 0.865249609
46 nand2_1_Y_028:46 0.865249609
47 nand2_1_Y_028:47 0.865249609
48 nand2_1_Y_028:48 0.865249609
49 nand2_1_Y_028:49 1.29787441
50 nand2_1_Y_028:50 0.865249609
51 nand2_1_Y_028:51 0.865249609
52 nand2_1_Y_028:52 0.865249609
53 nand2_1_Y_028:53 0.865249609
54 nand2_1_Y_028:54 0.865249609
55 nand2_1_Y_028:55 0.865249609
56 nand2_1_Y_028:56 0.865249609
57 nand2_1_Y_028:57 0.865249609
58 nand2_1_Y_028:58 0.865249609
59 nand2_1_Y_028:59 0.865249609
60 nand2_1_Y_028:60 0.865249609
61 nand2_1_Y_028:61 0.865249609
62 nand2_1_Y_028:62 0.865249609
63 nand2_1_Y_028:63 0.865249609
64 nand2_1_Y_028:64 0.865249609
65 nand2_1_Y_028:65 0.865249609
66 nand2_1_Y_028:66 0.865249609
67 nand2_1_Y_028:67 0.865249609
68 nand2_1_Y_028:68 0.865249609
69 nand2_1_Y_028:69 0.865249609
70 nand2_1_Y_028:70 0.865249609
71 nand2_1_Y_028:71 0.865249609
72 nand2_1_Y_028:72 0.865249609
73 nand2_1_Y_028:73 0.432624805
74 nand2_1_Y_028:74 0.865249609
75 nand2_1_Y_028:75 0.865249609
76 nand2_1_Y_028:76 0.865249609
77 nand2_1_Y_028:77 0.865249609
78 nand2_1_Y_028:78 0.865249609
79 nand2_1_Y_028:79 0.865249609
80 nand2_1_Y_028:80 0.865249609
81 nand2_1_Y_028:81 0.865249609
82 nand2_1_Y_028:82 0.865249609
83 nand2_1_Y_028:83 0.865249609
84 nand2_1_Y_028:84 0.865249609
85 nand2_1_Y_028:85 0.865249609
86 nand2_1_Y_028:86 0.865249609
87 nand2_1_Y_028:87 0.865249609
88 nand2_1_Y_028:88 0.865249609
89 nand2_1_Y_028:89 0.865249609
90 nand2_1_Y_028:90 0.865249609
91 nand2_1_Y_028:91 0.865249609
92 nand2_1_Y_028:92 0.865249609
93 nand2_1_Y_028:93 0.865249609
94 nand2_1_Y_028:94 0.865249609
95 nand2_1_Y_028:95 0.865249609
96 nand2_1_Y_028:96 0.865249609
97 nand2_1_Y_028:97 0.432624805
*RES
1 u0:Y nand2_1_Y_028:1 0
2 nand2_1_Y_028:1 nand2_1_Y_028:2 743.007828
3 nand2_1_Y_028:2 nand2_1_Y_028:3 743.007828
4 nand2_1_Y_028:3 nand2_1_Y_028:4 743.007828
5 nand2_1_Y_028:4 nand2_1_Y_028:5 743.007828
6 nand2_1_Y_028:5 nand2_1_Y_028:6 743.007828
7 nand2_1_Y_028:6 nand2_1_Y_028:7 743.007828
8 nand2_1_Y_028:7 nand2_1_Y_028:8 743.007828
9 nand2_1_Y_028:8 nand2_1_Y_028:9 743.007828
10 nand2_1_Y_028:9 nand2_1_Y_028:10 743.007828
11 nand2_1_Y_028:10 nand2_1_Y_028:11 743.007828
12 nand2_1_Y_028:11 nand2_1_Y_028:12 743.007828
13 nand2_1_Y_028:12 nand2_1_Y_028:13 743.007828
14 nand2_1_Y_028:13 nand2_1_Y_028:14 743.007828
15 nand2_1_Y_028:14 nand2_1_Y_028:15 743.007828
16 nand2_1_Y_028:15 nand2_1_Y_028:16 743.007828
17 nand2_1_Y_028:16 nand2_1_Y_028:17 743.007828
18 nand2_1_Y_028:17 nand2_1_Y_028:18 743.007828
19 nand2_1_Y_028:18 nand2_1_Y_028:19 743.007828
20 nand2_1_Y_028:19 nand2_1_Y_028:20 743.007828
21 nand2_1_Y_028:20 nand2_1_Y_028:21 743.007828
22 nand2_1_Y_028:21 nand2_1_Y_028:22 743.007828
23 nand2_1_Y_028:22 nand2_1_Y_028:23 743.007828
24 nand2_1_Y_028:23 nand2_1_Y_028:24 743.007828
25 nand2_1_Y_028:24 nand2_1_Y_028:25 743.007828
26 nand2_1_Y_028:25 nand2_1_Y_028:26 743.007828
27 nand2_1_Y_028:26 nand2_1_Y_028:27 743.007828
28 nand2_1_Y_028:27 nand2_1_Y_028:28 743.007828
29 nand2_1_Y_028:28 nand2_1_Y_028:29 743.007828
30 nand2_1_Y_028:29 nand2_1_Y_028:30 743.007828
31 nand2_1_Y_028:30 nand2_1_Y_028:31 743.007828
32 nand2_1_Y_028:31 nand2_1_Y_028:32 743.007828
33 nand2_1_Y_028:32 nand2_1_Y_028:33 743.007828
34 nand2_1_Y_028:33 nand2_1_Y_028:34 743.007828
35 nand2_1_Y_028:34 nand2_1_Y_028:35 743.007828
36 nand2_1_Y_028:35 nand2_1_Y_028:36 743.007828
37 nand2_1_Y_028:36 nand2_1_Y_028:37 743.007828
38 nand2_1_Y_028:37 nand2_1_Y_028:38 743.007828
39 nand2_1_Y_028:38 nand2_1_Y_028:39 743.007828
40 nand2_1_Y_028:39 nand2_1_Y_028:40 743.007828
41 nand2_1_Y_028:40 nand2_1_Y_028:41 743.007828
42 nand2_1_Y_028:41 nand2_1_Y_028:42 743.007828
43 nand2_1_Y_028:42 nand2_1_Y_028:43 743.007828
44 nand2_1_Y_028:43 nand2_1_Y_028:44 743.007828
45 nand2_1_Y_028:44 nand2_1_Y_028:45 743.007828
46 nand2_1_Y_028:45 nand2_1_Y_028:46 743.007828
47 nand2_1_Y_028:46 nand2_1_Y_028:47 743.007828
48 nand2_1_Y_028:47 nand2_1_Y_028:48 743.007828
49 nand2_1_Y_028:48 nand2_1_Y_028:49 743.007828
50 nand2_1_Y_028:49 nand2_1_Y_028:50 743.007828
51 nand2_1_Y_028:50 nand2_1_Y_028:51 743.007828
52 nand2_1_Y_028:51 nand2_1_Y_028:52 743.007828
53 nand2_1_Y_028:52 nand2_1_Y_028:53 743.007828
54 nand2_1_Y_028:53 nand2_1_Y_028:54 743.007828
55 nand2_1_Y_028:54 nand2_1_Y_028:55 743.007828
56 nand2_1_Y_028:55 nand2_1_Y_028:56 743.007828
57 nand2_1_Y_028:56 nand2_1_Y_028:57 743.007828
58 nand2_1_Y_028:57 nand2_1_Y_028:58 743.007828
59 nand2_1_Y_028:58 nand2_1_Y_028:59 743.007828
60 nand2_1_Y_028:59 nand2_1_Y_028:60 743.007828
61 nand2_1_Y_028:60 nand2_1_Y_028:61 743.007828
62 nand2_1_Y_028:61 nand2_1_Y_028:62 743.007828
63 nand2_1_Y_028:62 nand2_1_Y_028:63 743.007828
64 nand2_1_Y_028:63 nand2_1_Y_028:64 743.007828
65 nand2_1_Y_028:64 nand2_1_Y_028:65 743.007828
66 nand2_1_Y_028:65 nand2_1_Y_028:66 743.007828
67 nand2_1_Y_028:66 nand2_1_Y_028:67 743.007828
68 nand2_1_Y_028:67 nand2_1_Y_028:68 743.007828
69 nand2_1_Y_028:68 nand2_1_Y_028:69 743.007828
70 nand2_1_Y_028:69 nand2_1_Y_028:70 743.007828
71 nand2_1_Y_028:70 nand2_1_Y_028:71 743.007828
72 nand2_1_Y_028:71 nand2_1_Y_028:72 743.007828
73 nand2_1_Y_028:72 nand2_1_Y_028:73 743.007828
74 nand2_1_Y_028:73 u1:A 0
75 nand2_1_Y_028:49 nand2_1_Y_028:74 743.007828
76 nand2_1_Y_028:74 nand2_1_Y_028:75 743.007828
77 nand2_1_Y_028:75 nand2_1_Y_028:76 743.007828
78 nand2_1_Y_028:76 nand2_1_Y_028:77 743.007828
79 nand2_1_Y_028:77 nand2_1_Y_028:78 743.007828
80 nand2_1_Y_028:78 nand2_1_Y_028:79 743.007828
81 nand2_1_Y_028:79 nand2_1_Y_028:80 743.007828
82 nand2_1_Y_028:80 nand2_1_Y_028:81 743.007828
83 nand2_1_Y_028:81 nand2_1_Y_028:82 743.007828
84 nand2_1_Y_028:82 nand2_1_Y_028:83 743.007828
85 nand2_1_Y_028:83 nand2_1_Y_028:84 743.007828
86 nand2_1_Y_028:84 nand2_1_Y_028:85 743.007828
87 nand2_1_Y_028:85 nand2_1_Y_028:86 743.007828
88 nand2_1_Y_028:86 nand2_1_Y_028:87 743.007828
89 nand2_1_Y_028:87 nand2_1_Y_028:88 743.007828
90 nand2_1_Y_028:88 nand2_1_Y_028:89 743.007828
91 nand2_1_Y_028:89 nand2_1_Y_028:90 743.007828
92 nand2_1_Y_028:90 nand2_1_Y_028:91 743.007828
93 nand2_1_Y_028:91 nand2_1_Y_028:92 743.007828
94 nand2_1_Y_028:92 nand2_1_Y_028:93 743.007828
95 nand2_1_Y_028:93 nand2_1_Y_028:94 743.007828
96 nand2_1_Y_028:94 nand2_1_Y_028:95 743.007828
97 nand2_1_Y_028:95 nand2_1_Y_028:96 743.007828
98 nand2_1_Y_028:96 nand2_1_Y_028:97 743.007828
99 nand2_1_Y_028:97 u2:B 0
*END
