// Written by abceff nets -seed 1
// Case net nand2_1_Y_025: nand2_1 Y driving a comb of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_025"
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

*D_NET nand2_1_Y_025 78.4749457
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand3_1
*I u4:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand2_1_Y_025:1 0.408723675
2 nand2_1_Y_025:2 0.817447351
3 nand2_1_Y_025:3 0.817447351
4 nand2_1_Y_025:4 0.817447351
5 nand2_1_Y_025:5 0.817447351
6 nand2_1_Y_025:6 0.817447351
7 nand2_1_Y_025:7 0.817447351
8 nand2_1_Y_025:8 0.817447351
9 nand2_1_Y_025:9 0.817447351
10 nand2_1_Y_025:10 0.817447351
11 nand2_1_Y_025:11 0.817447351
12 nand2_1_Y_025:12 0.817447351
13 nand2_1_Y_025:13 1.22617103
14 nand2_1_Y_025:14 0.817447351
15 nand2_1_Y_025:15 0.817447351
16 nand2_1_Y_025:16 0.817447351
17 nand2_1_Y_025:17 0.817447351
18 nand2_1_Y_025:18 0.817447351
19 nand2_1_Y_025:19 0.817447351
20 nand2_1_Y_025:20 0.817447351
21 nand2_1_Y_025:21 0.817447351
22 nand2_1_Y_025:22 0.817447351
23 nand2_1_Y_025:23 0.817447351
24 nand2_1_Y_025:24 0.817447351
25 nand2_1_Y_025:25 0.408723675
26 nand2_1_Y_025:26 0.817447351
27 nand2_1_Y_025:27 0.817447351
28 nand2_1_Y_025:28 0.817447351
29 nand2_1_Y_025:29 0.817447351
30 nand2_1_Y_025:30 0.817447351
31 nand2_1_Y_025:31 0.817447351
32 nand2_1_Y_025:32 0.817447351
33 nand2_1_Y_025:33 0.817447351
34 nand2_1_Y_025:34 0.817447351
35 nand2_1_Y_025:35 0.817447351
36 nand2_1_Y_025:36 0.817447351
37 nand2_1_Y_025:37 1.22617103
38 nand2_1_Y_025:38 0.817447351
39 nand2_1_Y_025:39 0.817447351
40 nand2_1_Y_025:40 0.817447351
41 nand2_1_Y_025:41 0.817447351
42 nand2_1_Y_025:42 0.817447351
43 nand2_1_Y_025:43 0.817447351
44 nand2_1_Y_025:44 0.817447351
45 nand2_1_Y_025:45 0.817447351
46 nand2_1_Y_025:46 0.817447351
47 nand2_1_Y_025:47 0.817447351
48 nand2_1_Y_025:48 0.817447351
49 nand2_1_Y_025:49 0.408723675
50 nand2_1_Y_025:50 0.817447351
51 nand2_1_Y_025:51 0.817447351
52 nand2_1_Y_025:52 0.817447351
53 nand2_1_Y_025:53 0.817447351
54 nand2_1_Y_025:54 0.817447351
55 nand2_1_Y_025:55 0.817447351
56 nand2_1_Y_025:56 0.817447351
57 nand2_1_Y_025:57 0.817447351
58 nand2_1_Y_025:58 0.817447351
59 nand2_1_Y_025:59 0.817447351
60 nand2_1_Y_025:60 0.817447351
61 nand2_1_Y_025:61 1.22617103
62 nand2_1_Y_025:62 0.817447351
63 nand2_1_Y_025:63 0.817447351
64 nand2_1_Y_025:64 0.817447351
65 nand2_1_Y_025:65 0.817447351
66 nand2_1_Y_025:66 0.817447351
67 nand2_1_Y_025:67 0.817447351
68 nand2_1_Y_025:68 0.817447351
69 nand2_1_Y_025:69 0.817447351
70 nand2_1_Y_025:70 0.817447351
71 nand2_1_Y_025:71 0.817447351
72 nand2_1_Y_025:72 0.817447351
73 nand2_1_Y_025:73 0.408723675
74 nand2_1_Y_025:74 0.817447351
75 nand2_1_Y_025:75 0.817447351
76 nand2_1_Y_025:76 0.817447351
77 nand2_1_Y_025:77 0.817447351
78 nand2_1_Y_025:78 0.817447351
79 nand2_1_Y_025:79 0.817447351
80 nand2_1_Y_025:80 0.817447351
81 nand2_1_Y_025:81 0.817447351
82 nand2_1_Y_025:82 0.817447351
83 nand2_1_Y_025:83 0.817447351
84 nand2_1_Y_025:84 0.817447351
85 nand2_1_Y_025:85 0.817447351
86 nand2_1_Y_025:86 0.817447351
87 nand2_1_Y_025:87 0.817447351
88 nand2_1_Y_025:88 0.817447351
89 nand2_1_Y_025:89 0.817447351
90 nand2_1_Y_025:90 0.817447351
91 nand2_1_Y_025:91 0.817447351
92 nand2_1_Y_025:92 0.817447351
93 nand2_1_Y_025:93 0.817447351
94 nand2_1_Y_025:94 0.817447351
95 nand2_1_Y_025:95 0.817447351
96 nand2_1_Y_025:96 0.817447351
97 nand2_1_Y_025:97 0.408723675
*RES
1 u0:Y nand2_1_Y_025:1 0
2 nand2_1_Y_025:1 nand2_1_Y_025:2 701.959035
3 nand2_1_Y_025:2 nand2_1_Y_025:3 701.959035
4 nand2_1_Y_025:3 nand2_1_Y_025:4 701.959035
5 nand2_1_Y_025:4 nand2_1_Y_025:5 701.959035
6 nand2_1_Y_025:5 nand2_1_Y_025:6 701.959035
7 nand2_1_Y_025:6 nand2_1_Y_025:7 701.959035
8 nand2_1_Y_025:7 nand2_1_Y_025:8 701.959035
9 nand2_1_Y_025:8 nand2_1_Y_025:9 701.959035
10 nand2_1_Y_025:9 nand2_1_Y_025:10 701.959035
11 nand2_1_Y_025:10 nand2_1_Y_025:11 701.959035
12 nand2_1_Y_025:11 nand2_1_Y_025:12 701.959035
13 nand2_1_Y_025:12 nand2_1_Y_025:13 701.959035
14 nand2_1_Y_025:13 nand2_1_Y_025:14 701.959035
15 nand2_1_Y_025:14 nand2_1_Y_025:15 701.959035
16 nand2_1_Y_025:15 nand2_1_Y_025:16 701.959035
17 nand2_1_Y_025:16 nand2_1_Y_025:17 701.959035
18 nand2_1_Y_025:17 nand2_1_Y_025:18 701.959035
19 nand2_1_Y_025:18 nand2_1_Y_025:19 701.959035
20 nand2_1_Y_025:19 nand2_1_Y_025:20 701.959035
21 nand2_1_Y_025:20 nand2_1_Y_025:21 701.959035
22 nand2_1_Y_025:21 nand2_1_Y_025:22 701.959035
23 nand2_1_Y_025:22 nand2_1_Y_025:23 701.959035
24 nand2_1_Y_025:23 nand2_1_Y_025:24 701.959035
25 nand2_1_Y_025:24 nand2_1_Y_025:25 701.959035
26 nand2_1_Y_025:25 u1:A 0
27 nand2_1_Y_025:13 nand2_1_Y_025:26 701.959035
28 nand2_1_Y_025:26 nand2_1_Y_025:27 701.959035
29 nand2_1_Y_025:27 nand2_1_Y_025:28 701.959035
30 nand2_1_Y_025:28 nand2_1_Y_025:29 701.959035
31 nand2_1_Y_025:29 nand2_1_Y_025:30 701.959035
32 nand2_1_Y_025:30 nand2_1_Y_025:31 701.959035
33 nand2_1_Y_025:31 nand2_1_Y_025:32 701.959035
34 nand2_1_Y_025:32 nand2_1_Y_025:33 701.959035
35 nand2_1_Y_025:33 nand2_1_Y_025:34 701.959035
36 nand2_1_Y_025:34 nand2_1_Y_025:35 701.959035
37 nand2_1_Y_025:35 nand2_1_Y_025:36 701.959035
38 nand2_1_Y_025:36 nand2_1_Y_025:37 701.959035
39 nand2_1_Y_025:37 nand2_1_Y_025:38 701.959035
40 nand2_1_Y_025:38 nand2_1_Y_025:39 701.959035
41 nand2_1_Y_025:39 nand2_1_Y_025:40 701.959035
42 nand2_1_Y_025:40 nand2_1_Y_025:41 701.959035
43 nand2_1_Y_025:41 nand2_1_Y_025:42 701.959035
44 nand2_1_Y_025:42 nand2_1_Y_025:43 701.959035
45 nand2_1_Y_025:43 nand2_1_Y_025:44 701.959035
46 nand2_1_Y_025:44 nand2_1_Y_025:45 701.959035
47 nand2_1_Y_025:45 nand2_1_Y_025:46 701.959035
48 nand2_1_Y_025:46 nand2_1_Y_025:47 701.959035
49 nand2_1_Y_025:47 nand2_1_Y_025:48 701.959035
50 nand2_1_Y_025:48 nand2_1_Y_025:49 701.959035
51 nand2_1_Y_025:49 u2:B 0
52 nand2_1_Y_025:37 nand2_1_Y_025:50 701.959035
53 nand2_1_Y_025:50 nand2_1_Y_025:51 701.959035
54 nand2_1_Y_025:51 nand2_1_Y_025:52 701.959035
55 nand2_1_Y_025:52 nand2_1_Y_025:53 701.959035
56 nand2_1_Y_025:53 nand2_1_Y_025:54 701.959035
57 nand2_1_Y_025:54 nand2_1_Y_025:55 701.959035
58 nand2_1_Y_025:55 nand2_1_Y_025:56 701.959035
59 nand2_1_Y_025:56 nand2_1_Y_025:57 701.959035
60 nand2_1_Y_025:57 nand2_1_Y_025:58 701.959035
61 nand2_1_Y_025:58 nand2_1_Y_025:59 701.959035
62 nand2_1_Y_025:59 nand2_1_Y_025:60 701.959035
63 nand2_1_Y_025:60 nand2_1_Y_025:61 701.959035
64 nand2_1_Y_025:61 nand2_1_Y_025:62 701.959035
65 nand2_1_Y_025:62 nand2_1_Y_025:63 701.959035
66 nand2_1_Y_025:63 nand2_1_Y_025:64 701.959035
67 nand2_1_Y_025:64 nand2_1_Y_025:65 701.959035
68 nand2_1_Y_025:65 nand2_1_Y_025:66 701.959035
69 nand2_1_Y_025:66 nand2_1_Y_025:67 701.959035
70 nand2_1_Y_025:67 nand2_1_Y_025:68 701.959035
71 nand2_1_Y_025:68 nand2_1_Y_025:69 701.959035
72 nand2_1_Y_025:69 nand2_1_Y_025:70 701.959035
73 nand2_1_Y_025:70 nand2_1_Y_025:71 701.959035
74 nand2_1_Y_025:71 nand2_1_Y_025:72 701.959035
75 nand2_1_Y_025:72 nand2_1_Y_025:73 701.959035
76 nand2_1_Y_025:73 u3:A 0
77 nand2_1_Y_025:61 nand2_1_Y_025:74 701.959035
78 nand2_1_Y_025:74 nand2_1_Y_025:75 701.959035
79 nand2_1_Y_025:75 nand2_1_Y_025:76 701.959035
80 nand2_1_Y_025:76 nand2_1_Y_025:77 701.959035
81 nand2_1_Y_025:77 nand2_1_Y_025:78 701.959035
82 nand2_1_Y_025:78 nand2_1_Y_025:79 701.959035
83 nand2_1_Y_025:79 nand2_1_Y_025:80 701.959035
84 nand2_1_Y_025:80 nand2_1_Y_025:81 701.959035
85 nand2_1_Y_025:81 nand2_1_Y_025:82 701.959035
86 nand2_1_Y_025:82 nand2_1_Y_025:83 701.959035
87 nand2_1_Y_025:83 nand2_1_Y_025:84 701.959035
88 nand2_1_Y_025:84 nand2_1_Y_025:85 701.959035
89 nand2_1_Y_025:85 nand2_1_Y_025:86 701.959035
90 nand2_1_Y_025:86 nand2_1_Y_025:87 701.959035
91 nand2_1_Y_025:87 nand2_1_Y_025:88 701.959035
92 nand2_1_Y_025:88 nand2_1_Y_025:89 701.959035
93 nand2_1_Y_025:89 nand2_1_Y_025:90 701.959035
94 nand2_1_Y_025:90 nand2_1_Y_025:91 701.959035
95 nand2_1_Y_025:91 nand2_1_Y_025:92 701.959035
96 nand2_1_Y_025:92 nand2_1_Y_025:93 701.959035
97 nand2_1_Y_025:93 nand2_1_Y_025:94 701.959035
98 nand2_1_Y_025:94 nand2_1_Y_025:95 701.959035
99 nand2_1_Y_025:95 nand2_1_Y_025:96 701.959035
100 nand2_1_Y_025:96 nand2_1_Y_025:97 701.959035
101 nand2_1_Y_025:97 u4:C 0
*END
