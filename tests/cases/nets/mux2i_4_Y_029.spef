// Written by abceff nets -seed 1
// Case net mux2i_4_Y_029: mux2i_4 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_029"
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

*D_NET mux2i_4_Y_029 71.8574902
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_029:1 0.427723156
2 mux2i_4_Y_029:2 0.855446312
3 mux2i_4_Y_029:3 0.855446312
4 mux2i_4_Y_029:4 0.855446312
5 mux2i_4_Y_029:5 0.855446312
6 mux2i_4_Y_029:6 0.855446312
7 mux2i_4_Y_029:7 0.855446312
8 mux2i_4_Y_029:8 0.855446312
9 mux2i_4_Y_029:9 0.855446312
10 mux2i_4_Y_029:10 0.855446312
11 mux2i_4_Y_029:11 0.855446312
12 mux2i_4_Y_029:12 0.855446312
13 mux2i_4_Y_029:13 0.855446312
14 mux2i_4_Y_029:14 0.855446312
15 mux2i_4_Y_029:15 1.28316947
16 mux2i_4_Y_029:16 0.855446312
17 mux2i_4_Y_029:17 0.855446312
18 mux2i_4_Y_029:18 0.855446312
19 mux2i_4_Y_029:19 0.855446312
20 mux2i_4_Y_029:20 0.855446312
21 mux2i_4_Y_029:21 0.855446312
22 mux2i_4_Y_029:22 1.28316947
23 mux2i_4_Y_029:23 0.855446312
24 mux2i_4_Y_029:24 0.855446312
25 mux2i_4_Y_029:25 0.855446312
26 mux2i_4_Y_029:26 0.855446312
27 mux2i_4_Y_029:27 0.855446312
28 mux2i_4_Y_029:28 0.855446312
29 mux2i_4_Y_029:29 1.17623868
30 mux2i_4_Y_029:30 0.748515523
31 mux2i_4_Y_029:31 0.748515523
32 mux2i_4_Y_029:32 0.748515523
33 mux2i_4_Y_029:33 0.374257761
34 mux2i_4_Y_029:34 0.748515523
35 mux2i_4_Y_029:35 0.748515523
36 mux2i_4_Y_029:36 0.748515523
37 mux2i_4_Y_029:37 0.374257761
38 mux2i_4_Y_029:38 0.855446312
39 mux2i_4_Y_029:39 0.855446312
40 mux2i_4_Y_029:40 0.855446312
41 mux2i_4_Y_029:41 0.855446312
42 mux2i_4_Y_029:42 0.855446312
43 mux2i_4_Y_029:43 0.855446312
44 mux2i_4_Y_029:44 1.17623868
45 mux2i_4_Y_029:45 0.748515523
46 mux2i_4_Y_029:46 0.748515523
47 mux2i_4_Y_029:47 0.748515523
48 mux2i_4_Y_029:48 0.374257761
49 mux2i_4_Y_029:49 0.748515523
50 mux2i_4_Y_029:50 0.748515523
51 mux2i_4_Y_029:51 0.748515523
52 mux2i_4_Y_029:52 0.374257761
53 mux2i_4_Y_029:53 0.855446312
54 mux2i_4_Y_029:54 0.855446312
55 mux2i_4_Y_029:55 0.855446312
56 mux2i_4_Y_029:56 0.855446312
57 mux2i_4_Y_029:57 0.855446312
58 mux2i_4_Y_029:58 0.855446312
59 mux2i_4_Y_029:59 1.28316947
60 mux2i_4_Y_029:60 0.855446312
61 mux2i_4_Y_029:61 0.855446312
62 mux2i_4_Y_029:62 0.855446312
63 mux2i_4_Y_029:63 0.855446312
64 mux2i_4_Y_029:64 0.855446312
65 mux2i_4_Y_029:65 0.855446312
66 mux2i_4_Y_029:66 1.17623868
67 mux2i_4_Y_029:67 0.748515523
68 mux2i_4_Y_029:68 0.748515523
69 mux2i_4_Y_029:69 0.748515523
70 mux2i_4_Y_029:70 0.374257761
71 mux2i_4_Y_029:71 0.748515523
72 mux2i_4_Y_029:72 0.748515523
73 mux2i_4_Y_029:73 0.748515523
74 mux2i_4_Y_029:74 0.374257761
75 mux2i_4_Y_029:75 0.855446312
76 mux2i_4_Y_029:76 0.855446312
77 mux2i_4_Y_029:77 0.855446312
78 mux2i_4_Y_029:78 0.855446312
79 mux2i_4_Y_029:79 0.855446312
80 mux2i_4_Y_029:80 0.855446312
81 mux2i_4_Y_029:81 1.17623868
82 mux2i_4_Y_029:82 0.748515523
83 mux2i_4_Y_029:83 0.748515523
84 mux2i_4_Y_029:84 0.748515523
85 mux2i_4_Y_029:85 0.374257761
86 mux2i_4_Y_029:86 0.748515523
87 mux2i_4_Y_029:87 0.748515523
88 mux2i_4_Y_029:88 0.748515523
89 mux2i_4_Y_029:89 0.374257761
*RES
1 u0:Y mux2i_4_Y_029:1 0
2 mux2i_4_Y_029:1 mux2i_4_Y_029:2 734.589533
3 mux2i_4_Y_029:2 mux2i_4_Y_029:3 734.589533
4 mux2i_4_Y_029:3 mux2i_4_Y_029:4 734.589533
5 mux2i_4_Y_029:4 mux2i_4_Y_029:5 734.589533
6 mux2i_4_Y_029:5 mux2i_4_Y_029:6 734.589533
7 mux2i_4_Y_029:6 mux2i_4_Y_029:7 734.589533
8 mux2i_4_Y_029:7 mux2i_4_Y_029:8 734.589533
9 mux2i_4_Y_029:8 mux2i_4_Y_029:9 734.589533
10 mux2i_4_Y_029:9 mux2i_4_Y_029:10 734.589533
11 mux2i_4_Y_029:10 mux2i_4_Y_029:11 734.589533
12 mux2i_4_Y_029:11 mux2i_4_Y_029:12 734.589533
13 mux2i_4_Y_029:12 mux2i_4_Y_029:13 734.589533
14 mux2i_4_Y_029:13 mux2i_4_Y_029:14 734.589533
15 mux2i_4_Y_029:14 mux2i_4_Y_029:15 734.589533
16 mux2i_4_Y_029:15 mux2i_4_Y_029:16 734.589533
17 mux2i_4_Y_029:16 mux2i_4_Y_029:17 734.589533
18 mux2i_4_Y_029:17 mux2i_4_Y_029:18 734.589533
19 mux2i_4_Y_029:18 mux2i_4_Y_029:19 734.589533
20 mux2i_4_Y_029:19 mux2i_4_Y_029:20 734.589533
21 mux2i_4_Y_029:20 mux2i_4_Y_029:21 734.589533
22 mux2i_4_Y_029:21 mux2i_4_Y_029:22 734.589533
23 mux2i_4_Y_029:22 mux2i_4_Y_029:23 734.589533
24 mux2i_4_Y_029:23 mux2i_4_Y_029:24 734.589533
25 mux2i_4_Y_029:24 mux2i_4_Y_029:25 734.589533
26 mux2i_4_Y_029:25 mux2i_4_Y_029:26 734.589533
27 mux2i_4_Y_029:26 mux2i_4_Y_029:27 734.589533
28 mux2i_4_Y_029:27 mux2i_4_Y_029:28 734.589533
29 mux2i_4_Y_029:28 mux2i_4_Y_029:29 734.589533
30 mux2i_4_Y_029:29 mux2i_4_Y_029:30 642.765842
31 mux2i_4_Y_029:30 mux2i_4_Y_029:31 642.765842
32 mux2i_4_Y_029:31 mux2i_4_Y_029:32 642.765842
33 mux2i_4_Y_029:32 mux2i_4_Y_029:33 642.765842
34 mux2i_4_Y_029:33 u1:A 0
35 mux2i_4_Y_029:29 mux2i_4_Y_029:34 642.765842
36 mux2i_4_Y_029:34 mux2i_4_Y_029:35 642.765842
37 mux2i_4_Y_029:35 mux2i_4_Y_029:36 642.765842
38 mux2i_4_Y_029:36 mux2i_4_Y_029:37 642.765842
39 mux2i_4_Y_029:37 u2:A 0
40 mux2i_4_Y_029:22 mux2i_4_Y_029:38 734.589533
41 mux2i_4_Y_029:38 mux2i_4_Y_029:39 734.589533
42 mux2i_4_Y_029:39 mux2i_4_Y_029:40 734.589533
43 mux2i_4_Y_029:40 mux2i_4_Y_029:41 734.589533
44 mux2i_4_Y_029:41 mux2i_4_Y_029:42 734.589533
45 mux2i_4_Y_029:42 mux2i_4_Y_029:43 734.589533
46 mux2i_4_Y_029:43 mux2i_4_Y_029:44 734.589533
47 mux2i_4_Y_029:44 mux2i_4_Y_029:45 642.765842
48 mux2i_4_Y_029:45 mux2i_4_Y_029:46 642.765842
49 mux2i_4_Y_029:46 mux2i_4_Y_029:47 642.765842
50 mux2i_4_Y_029:47 mux2i_4_Y_029:48 642.765842
51 mux2i_4_Y_029:48 u3:B 0
52 mux2i_4_Y_029:44 mux2i_4_Y_029:49 642.765842
53 mux2i_4_Y_029:49 mux2i_4_Y_029:50 642.765842
54 mux2i_4_Y_029:50 mux2i_4_Y_029:51 642.765842
55 mux2i_4_Y_029:51 mux2i_4_Y_029:52 642.765842
56 mux2i_4_Y_029:52 u4:A 0
57 mux2i_4_Y_029:15 mux2i_4_Y_029:53 734.589533
58 mux2i_4_Y_029:53 mux2i_4_Y_029:54 734.589533
59 mux2i_4_Y_029:54 mux2i_4_Y_029:55 734.589533
60 mux2i_4_Y_029:55 mux2i_4_Y_029:56 734.589533
61 mux2i_4_Y_029:56 mux2i_4_Y_029:57 734.589533
62 mux2i_4_Y_029:57 mux2i_4_Y_029:58 734.589533
63 mux2i_4_Y_029:58 mux2i_4_Y_029:59 734.589533
64 mux2i_4_Y_029:59 mux2i_4_Y_029:60 734.589533
65 mux2i_4_Y_029:60 mux2i_4_Y_029:61 734.589533
66 mux2i_4_Y_029:61 mux2i_4_Y_029:62 734.589533
67 mux2i_4_Y_029:62 mux2i_4_Y_029:63 734.589533
68 mux2i_4_Y_029:63 mux2i_4_Y_029:64 734.589533
69 mux2i_4_Y_029:64 mux2i_4_Y_029:65 734.589533
70 mux2i_4_Y_029:65 mux2i_4_Y_029:66 734.589533
71 mux2i_4_Y_029:66 mux2i_4_Y_029:67 642.765842
72 mux2i_4_Y_029:67 mux2i_4_Y_029:68 642.765842
73 mux2i_4_Y_029:68 mux2i_4_Y_029:69 642.765842
74 mux2i_4_Y_029:69 mux2i_4_Y_029:70 642.765842
75 mux2i_4_Y_029:70 u5:B 0
76 mux2i_4_Y_029:66 mux2i_4_Y_029:71 642.765842
77 mux2i_4_Y_029:71 mux2i_4_Y_029:72 642.765842
78 mux2i_4_Y_029:72 mux2i_4_Y_029:73 642.765842
79 mux2i_4_Y_029:73 mux2i_4_Y_029:74 642.765842
80 mux2i_4_Y_029:74 u6:B 0
81 mux2i_4_Y_029:59 mux2i_4_Y_029:75 734.589533
82 mux2i_4_Y_029:75 mux2i_4_Y_029:76 734.589533
83 mux2i_4_Y_029:76 mux2i_4_Y_029:77 734.589533
84 mux2i_4_Y_029:77 mux2i_4_Y_029:78 734.589533
85 mux2i_4_Y_029:78 mux2i_4_Y_029:79 734.589533
86 mux2i_4_Y_029:79 mux2i_4_Y_029:80 734.589533
87 mux2i_4_Y_029:80 mux2i_4_Y_029:81 734.589533
88 mux2i_4_Y_029:81 mux2i_4_Y_029:82 642.765842
89 mux2i_4_Y_029:82 mux2i_4_Y_029:83 642.765842
90 mux2i_4_Y_029:83 mux2i_4_Y_029:84 642.765842
91 mux2i_4_Y_029:84 mux2i_4_Y_029:85 642.765842
92 mux2i_4_Y_029:85 u7:A 0
93 mux2i_4_Y_029:81 mux2i_4_Y_029:86 642.765842
94 mux2i_4_Y_029:86 mux2i_4_Y_029:87 642.765842
95 mux2i_4_Y_029:87 mux2i_4_Y_029:88 642.765842
96 mux2i_4_Y_029:88 mux2i_4_Y_029:89 642.765842
97 mux2i_4_Y_029:89 u8:A 0
*END
