// Written by abceff nets -seed 1
// Case net mux2i_4_Y_037: mux2i_4 Y driving a comb of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_037"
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

*D_NET mux2i_4_Y_037 84.0640157
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:C I *D sky130_fd_sc_hd__nand3_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_037:1 0.437833415
2 mux2i_4_Y_037:2 0.87566683
3 mux2i_4_Y_037:3 0.87566683
4 mux2i_4_Y_037:4 0.87566683
5 mux2i_4_Y_037:5 1.31350025
6 mux2i_4_Y_037:6 0.87566683
7 mux2i_4_Y_037:7 0.87566683
8 mux2i_4_Y_037:8 0.87566683
9 mux2i_4_Y_037:9 0.87566683
10 mux2i_4_Y_037:10 0.87566683
11 mux2i_4_Y_037:11 0.87566683
12 mux2i_4_Y_037:12 0.87566683
13 mux2i_4_Y_037:13 0.437833415
14 mux2i_4_Y_037:14 0.87566683
15 mux2i_4_Y_037:15 0.87566683
16 mux2i_4_Y_037:16 0.87566683
17 mux2i_4_Y_037:17 1.31350025
18 mux2i_4_Y_037:18 0.87566683
19 mux2i_4_Y_037:19 0.87566683
20 mux2i_4_Y_037:20 0.87566683
21 mux2i_4_Y_037:21 0.87566683
22 mux2i_4_Y_037:22 0.87566683
23 mux2i_4_Y_037:23 0.87566683
24 mux2i_4_Y_037:24 0.87566683
25 mux2i_4_Y_037:25 0.437833415
26 mux2i_4_Y_037:26 0.87566683
27 mux2i_4_Y_037:27 0.87566683
28 mux2i_4_Y_037:28 0.87566683
29 mux2i_4_Y_037:29 1.31350025
30 mux2i_4_Y_037:30 0.87566683
31 mux2i_4_Y_037:31 0.87566683
32 mux2i_4_Y_037:32 0.87566683
33 mux2i_4_Y_037:33 0.87566683
34 mux2i_4_Y_037:34 0.87566683
35 mux2i_4_Y_037:35 0.87566683
36 mux2i_4_Y_037:36 0.87566683
37 mux2i_4_Y_037:37 0.437833415
38 mux2i_4_Y_037:38 0.87566683
39 mux2i_4_Y_037:39 0.87566683
40 mux2i_4_Y_037:40 0.87566683
41 mux2i_4_Y_037:41 1.31350025
42 mux2i_4_Y_037:42 0.87566683
43 mux2i_4_Y_037:43 0.87566683
44 mux2i_4_Y_037:44 0.87566683
45 mux2i_4_Y_037:45 0.87566683
46 mux2i_4_Y_037:46 0.87566683
47 mux2i_4_Y_037:47 0.87566683
48 mux2i_4_Y_037:48 0.87566683
49 mux2i_4_Y_037:49 0.437833415
50 mux2i_4_Y_037:50 0.87566683
51 mux2i_4_Y_037:51 0.87566683
52 mux2i_4_Y_037:52 0.87566683
53 mux2i_4_Y_037:53 1.31350025
54 mux2i_4_Y_037:54 0.87566683
55 mux2i_4_Y_037:55 0.87566683
56 mux2i_4_Y_037:56 0.87566683
57 mux2i_4_Y_037:57 0.87566683
58 mux2i_4_Y_037:58 0.87566683
59 mux2i_4_Y_037:59 0.87566683
60 mux2i_4_Y_037:60 0.87566683
61 mux2i_4_Y_037:61 0.437833415
62 mux2i_4_Y_037:62 0.87566683
63 mux2i_4_Y_037:63 0.87566683
64 mux2i_4_Y_037:64 0.87566683
65 mux2i_4_Y_037:65 1.31350025
66 mux2i_4_Y_037:66 0.87566683
67 mux2i_4_Y_037:67 0.87566683
68 mux2i_4_Y_037:68 0.87566683
69 mux2i_4_Y_037:69 0.87566683
70 mux2i_4_Y_037:70 0.87566683
71 mux2i_4_Y_037:71 0.87566683
72 mux2i_4_Y_037:72 0.87566683
73 mux2i_4_Y_037:73 0.437833415
74 mux2i_4_Y_037:74 0.87566683
75 mux2i_4_Y_037:75 0.87566683
76 mux2i_4_Y_037:76 0.87566683
77 mux2i_4_Y_037:77 1.31350025
78 mux2i_4_Y_037:78 0.87566683
79 mux2i_4_Y_037:79 0.87566683
80 mux2i_4_Y_037:80 0.87566683
81 mux2i_4_Y_037:81 0.87566683
82 mux2i_4_Y_037:82 0.87566683
83 mux2i_4_Y_037:83 0.87566683
84 mux2i_4_Y_037:84 0.87566683
85 mux2i_4_Y_037:85 0.437833415
86 mux2i_4_Y_037:86 0.87566683
87 mux2i_4_Y_037:87 0.87566683
88 mux2i_4_Y_037:88 0.87566683
89 mux2i_4_Y_037:89 0.87566683
90 mux2i_4_Y_037:90 0.87566683
91 mux2i_4_Y_037:91 0.87566683
92 mux2i_4_Y_037:92 0.87566683
93 mux2i_4_Y_037:93 0.87566683
94 mux2i_4_Y_037:94 0.87566683
95 mux2i_4_Y_037:95 0.87566683
96 mux2i_4_Y_037:96 0.87566683
97 mux2i_4_Y_037:97 0.437833415
*RES
1 u0:Y mux2i_4_Y_037:1 0
2 mux2i_4_Y_037:1 mux2i_4_Y_037:2 751.953313
3 mux2i_4_Y_037:2 mux2i_4_Y_037:3 751.953313
4 mux2i_4_Y_037:3 mux2i_4_Y_037:4 751.953313
5 mux2i_4_Y_037:4 mux2i_4_Y_037:5 751.953313
6 mux2i_4_Y_037:5 mux2i_4_Y_037:6 751.953313
7 mux2i_4_Y_037:6 mux2i_4_Y_037:7 751.953313
8 mux2i_4_Y_037:7 mux2i_4_Y_037:8 751.953313
9 mux2i_4_Y_037:8 mux2i_4_Y_037:9 751.953313
10 mux2i_4_Y_037:9 mux2i_4_Y_037:10 751.953313
11 mux2i_4_Y_037:10 mux2i_4_Y_037:11 751.953313
12 mux2i_4_Y_037:11 mux2i_4_Y_037:12 751.953313
13 mux2i_4_Y_037:12 mux2i_4_Y_037:13 751.953313
14 mux2i_4_Y_037:13 u1:B 0
15 mux2i_4_Y_037:5 mux2i_4_Y_037:14 751.953313
16 mux2i_4_Y_037:14 mux2i_4_Y_037:15 751.953313
17 mux2i_4_Y_037:15 mux2i_4_Y_037:16 751.953313
18 mux2i_4_Y_037:16 mux2i_4_Y_037:17 751.953313
19 mux2i_4_Y_037:17 mux2i_4_Y_037:18 751.953313
20 mux2i_4_Y_037:18 mux2i_4_Y_037:19 751.953313
21 mux2i_4_Y_037:19 mux2i_4_Y_037:20 751.953313
22 mux2i_4_Y_037:20 mux2i_4_Y_037:21 751.953313
23 mux2i_4_Y_037:21 mux2i_4_Y_037:22 751.953313
24 mux2i_4_Y_037:22 mux2i_4_Y_037:23 751.953313
25 mux2i_4_Y_037:23 mux2i_4_Y_037:24 751.953313
26 mux2i_4_Y_037:24 mux2i_4_Y_037:25 751.953313
27 mux2i_4_Y_037:25 u2:A 0
28 mux2i_4_Y_037:17 mux2i_4_Y_037:26 751.953313
29 mux2i_4_Y_037:26 mux2i_4_Y_037:27 751.953313
30 mux2i_4_Y_037:27 mux2i_4_Y_037:28 751.953313
31 mux2i_4_Y_037:28 mux2i_4_Y_037:29 751.953313
32 mux2i_4_Y_037:29 mux2i_4_Y_037:30 751.953313
33 mux2i_4_Y_037:30 mux2i_4_Y_037:31 751.953313
34 mux2i_4_Y_037:31 mux2i_4_Y_037:32 751.953313
35 mux2i_4_Y_037:32 mux2i_4_Y_037:33 751.953313
36 mux2i_4_Y_037:33 mux2i_4_Y_037:34 751.953313
37 mux2i_4_Y_037:34 mux2i_4_Y_037:35 751.953313
38 mux2i_4_Y_037:35 mux2i_4_Y_037:36 751.953313
39 mux2i_4_Y_037:36 mux2i_4_Y_037:37 751.953313
40 mux2i_4_Y_037:37 u3:B 0
41 mux2i_4_Y_037:29 mux2i_4_Y_037:38 751.953313
42 mux2i_4_Y_037:38 mux2i_4_Y_037:39 751.953313
43 mux2i_4_Y_037:39 mux2i_4_Y_037:40 751.953313
44 mux2i_4_Y_037:40 mux2i_4_Y_037:41 751.953313
45 mux2i_4_Y_037:41 mux2i_4_Y_037:42 751.953313
46 mux2i_4_Y_037:42 mux2i_4_Y_037:43 751.953313
47 mux2i_4_Y_037:43 mux2i_4_Y_037:44 751.953313
48 mux2i_4_Y_037:44 mux2i_4_Y_037:45 751.953313
49 mux2i_4_Y_037:45 mux2i_4_Y_037:46 751.953313
50 mux2i_4_Y_037:46 mux2i_4_Y_037:47 751.953313
51 mux2i_4_Y_037:47 mux2i_4_Y_037:48 751.953313
52 mux2i_4_Y_037:48 mux2i_4_Y_037:49 751.953313
53 mux2i_4_Y_037:49 u4:B 0
54 mux2i_4_Y_037:41 mux2i_4_Y_037:50 751.953313
55 mux2i_4_Y_037:50 mux2i_4_Y_037:51 751.953313
56 mux2i_4_Y_037:51 mux2i_4_Y_037:52 751.953313
57 mux2i_4_Y_037:52 mux2i_4_Y_037:53 751.953313
58 mux2i_4_Y_037:53 mux2i_4_Y_037:54 751.953313
59 mux2i_4_Y_037:54 mux2i_4_Y_037:55 751.953313
60 mux2i_4_Y_037:55 mux2i_4_Y_037:56 751.953313
61 mux2i_4_Y_037:56 mux2i_4_Y_037:57 751.953313
62 mux2i_4_Y_037:57 mux2i_4_Y_037:58 751.953313
63 mux2i_4_Y_037:58 mux2i_4_Y_037:59 751.953313
64 mux2i_4_Y_037:59 mux2i_4_Y_037:60 751.953313
65 mux2i_4_Y_037:60 mux2i_4_Y_037:61 751.953313
66 mux2i_4_Y_037:61 u5:B 0
67 mux2i_4_Y_037:53 mux2i_4_Y_037:62 751.953313
68 mux2i_4_Y_037:62 mux2i_4_Y_037:63 751.953313
69 mux2i_4_Y_037:63 mux2i_4_Y_037:64 751.953313
70 mux2i_4_Y_037:64 mux2i_4_Y_037:65 751.953313
71 mux2i_4_Y_037:65 mux2i_4_Y_037:66 751.953313
72 mux2i_4_Y_037:66 mux2i_4_Y_037:67 751.953313
73 mux2i_4_Y_037:67 mux2i_4_Y_037:68 751.953313
74 mux2i_4_Y_037:68 mux2i_4_Y_037:69 751.953313
75 mux2i_4_Y_037:69 mux2i_4_Y_037:70 751.953313
76 mux2i_4_Y_037:70 mux2i_4_Y_037:71 751.953313
77 mux2i_4_Y_037:71 mux2i_4_Y_037:72 751.953313
78 mux2i_4_Y_037:72 mux2i_4_Y_037:73 751.953313
79 mux2i_4_Y_037:73 u6:A 0
80 mux2i_4_Y_037:65 mux2i_4_Y_037:74 751.953313
81 mux2i_4_Y_037:74 mux2i_4_Y_037:75 751.953313
82 mux2i_4_Y_037:75 mux2i_4_Y_037:76 751.953313
83 mux2i_4_Y_037:76 mux2i_4_Y_037:77 751.953313
84 mux2i_4_Y_037:77 mux2i_4_Y_037:78 751.953313
85 mux2i_4_Y_037:78 mux2i_4_Y_037:79 751.953313
86 mux2i_4_Y_037:79 mux2i_4_Y_037:80 751.953313
87 mux2i_4_Y_037:80 mux2i_4_Y_037:81 751.953313
88 mux2i_4_Y_037:81 mux2i_4_Y_037:82 751.953313
89 mux2i_4_Y_037:82 mux2i_4_Y_037:83 751.953313
90 mux2i_4_Y_037:83 mux2i_4_Y_037:84 751.953313
91 mux2i_4_Y_037:84 mux2i_4_Y_037:85 751.953313
92 mux2i_4_Y_037:85 u7:C 0
93 mux2i_4_Y_037:77 mux2i_4_Y_037:86 751.953313
94 mux2i_4_Y_037:86 mux2i_4_Y_037:87 751.953313
95 mux2i_4_Y_037:87 mux2i_4_Y_037:88 751.953313
96 mux2i_4_Y_037:88 mux2i_4_Y_037:89 751.953313
97 mux2i_4_Y_037:89 mux2i_4_Y_037:90 751.953313
98 mux2i_4_Y_037:90 mux2i_4_Y_037:91 751.953313
99 mux2i_4_Y_037:91 mux2i_4_Y_037:92 751.953313
100 mux2i_4_Y_037:92 mux2i_4_Y_037:93 751.953313
101 mux2i_4_Y_037:93 mux2i_4_Y_037:94 751.953313
102 mux2i_4_Y_037:94 mux2i_4_Y_037:95 751.953313
103 mux2i_4_Y_037:95 mux2i_4_Y_037:96 751.953313
104 mux2i_4_Y_037:96 mux2i_4_Y_037:97 751.953313
105 mux2i_4_Y_037:97 u8:A 0
*END
