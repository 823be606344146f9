// Written by abceff nets -seed 1
// Case net buf_1_X_010: buf_1 X driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_010"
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

*D_NET buf_1_X_010 75.8995287
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_010:1 0.421664048
2 buf_1_X_010:2 0.843328096
3 buf_1_X_010:3 0.843328096
4 buf_1_X_010:4 0.843328096
5 buf_1_X_010:5 0.843328096
6 buf_1_X_010:6 0.843328096
7 buf_1_X_010:7 0.843328096
8 buf_1_X_010:8 0.843328096
9 buf_1_X_010:9 0.843328096
10 buf_1_X_010:10 0.843328096
11 buf_1_X_010:11 0.843328096
12 buf_1_X_010:12 0.843328096
13 buf_1_X_010:13 0.843328096
14 buf_1_X_010:14 0.843328096
15 buf_1_X_010:15 0.843328096
16 buf_1_X_010:16 1.21228414
17 buf_1_X_010:17 0.79062009
18 buf_1_X_010:18 0.79062009
19 buf_1_X_010:19 0.79062009
20 buf_1_X_010:20 0.79062009
21 buf_1_X_010:21 0.79062009
22 buf_1_X_010:22 0.79062009
23 buf_1_X_010:23 0.79062009
24 buf_1_X_010:24 1.18593014
25 buf_1_X_010:25 0.79062009
26 buf_1_X_010:26 0.79062009
27 buf_1_X_010:27 0.79062009
28 buf_1_X_010:28 0.79062009
29 buf_1_X_010:29 0.79062009
30 buf_1_X_010:30 0.79062009
31 buf_1_X_010:31 0.79062009
32 buf_1_X_010:32 1.18593014
33 buf_1_X_010:33 0.79062009
34 buf_1_X_010:34 0.79062009
35 buf_1_X_010:35 0.79062009
36 buf_1_X_010:36 0.395310045
37 buf_1_X_010:37 0.79062009
38 buf_1_X_010:38 0.79062009
39 buf_1_X_010:39 0.79062009
40 buf_1_X_010:40 0.395310045
41 buf_1_X_010:41 0.79062009
42 buf_1_X_010:42 0.79062009
43 buf_1_X_010:43 0.79062009
44 buf_1_X_010:44 0.79062009
45 buf_1_X_010:45 0.79062009
46 buf_1_X_010:46 0.79062009
47 buf_1_X_010:47 0.79062009
48 buf_1_X_010:48 1.18593014
49 buf_1_X_010:49 0.79062009
50 buf_1_X_010:50 0.79062009
51 buf_1_X_010:51 0.79062009
52 buf_1_X_010:52 0.395310045
53 buf_1_X_010:53 0.79062009
54 buf_1_X_010:54 0.79062009
55 buf_1_X_010:55 0.79062009
56 buf_1_X_010:56 0.395310045
57 buf_1_X_010:57 0.79062009
58 buf_1_X_010:58 0.79062009
59 buf_1_X_010:59 0.79062009
60 buf_1_X_010:60 0.79062009
61 buf_1_X_010:61 0.79062009
62 buf_1_X_010:62 0.79062009
63 buf_1_X_010:63 0.79062009
64 buf_1_X_010:64 1.18593014
65 buf_1_X_010:65 0.79062009
66 buf_1_X_010:66 0.79062009
67 buf_1_X_010:67 0.79062009
68 buf_1_X_010:68 0.79062009
69 buf_1_X_010:69 0.79062009
70 buf_1_X_010:70 0.79062009
71 buf_1_X_010:71 0.79062009
72 buf_1_X_010:72 1.18593014
73 buf_1_X_010:73 0.79062009
74 buf_1_X_010:74 0.79062009
75 buf_1_X_010:75 0.79062009
76 buf_1_X_010:76 0.395310045
77 buf_1_X_010:77 0.79062009
78 buf_1_X_010:78 0.79062009
79 buf_1_X_010:79 0.79062009
80 buf_1_X_010:80 0.395310045
81 buf_1_X_010:81 0.79062009
82 buf_1_X_010:82 0.79062009
83 buf_1_X_010:83 0.79062009
84 buf_1_X_010:84 0.79062009
85 buf_1_X_010:85 0.79062009
86 buf_1_X_010:86 0.79062009
87 buf_1_X_010:87 0.79062009
88 buf_1_X_010:88 1.18593014
89 buf_1_X_010:89 0.79062009
90 buf_1_X_010:90 0.79062009
91 buf_1_X_010:91 0.79062009
92 buf_1_X_010:92 0.395310045
93 buf_1_X_010:93 0.79062009
94 buf_1_X_010:94 0.79062009
95 buf_1_X_010:95 0.79062009
96 buf_1_X_010:96 0.395310045
*RES
1 u0:X buf_1_X_010:1 0
2 buf_1_X_010:1 buf_1_X_010:2 724.18337
3 buf_1_X_010:2 buf_1_X_010:3 724.18337
4 buf_1_X_010:3 buf_1_X_010:4 724.18337
5 buf_1_X_010:4 buf_1_X_010:5 724.18337
6 buf_1_X_010:5 buf_1_X_010:6 724.18337
7 buf_1_X_010:6 buf_1_X_010:7 724.18337
8 buf_1_X_010:7 buf_1_X_010:8 724.18337
9 buf_1_X_010:8 buf_1_X_010:9 724.18337
10 buf_1_X_010:9 buf_1_X_010:10 724.18337
11 buf_1_X_010:10 buf_1_X_010:11 724.18337
12 buf_1_X_010:11 buf_1_X_010:12 724.18337
13 buf_1_X_010:12 buf_1_X_010:13 724.18337
14 buf_1_X_010:13 buf_1_X_010:14 724.18337
15 buf_1_X_010:14 buf_1_X_010:15 724.18337
16 buf_1_X_010:15 buf_1_X_010:16 724.18337
17 buf_1_X_010:16 buf_1_X_010:17 678.921909
18 buf_1_X_010:17 buf_1_X_010:18 678.921909
19 buf_1_X_010:18 buf_1_X_010:19 678.921909
20 buf_1_X_010:19 buf_1_X_010:20 678.921909
21 buf_1_X_010:20 buf_1_X_010:21 678.921909
22 buf_1_X_010:21 buf_1_X_010:22 678.921909
23 buf_1_X_010:22 buf_1_X_010:23 678.921909
24 buf_1_X_010:23 buf_1_X_010:24 678.921909
25 buf_1_X_010:24 buf_1_X_010:25 678.921909
26 buf_1_X_010:25 buf_1_X_010:26 678.921909
27 buf_1_X_010:26 buf_1_X_010:27 678.921909
28 buf_1_X_010:27 buf_1_X_010:28 678.921909
29 buf_1_X_010:28 buf_1_X_010:29 678.921909
30 buf_1_X_010:29 buf_1_X_010:30 678.921909
31 buf_1_X_010:30 buf_1_X_010:31 678.921909
32 buf_1_X_010:31 buf_1_X_010:32 678.921909
33 buf_1_X_010:32 buf_1_X_010:33 678.921909
34 buf_1_X_010:33 buf_1_X_010:34 678.921909
35 buf_1_X_010:34 buf_1_X_010:35 678.921909
36 buf_1_X_010:35 buf_1_X_010:36 678.921909
37 buf_1_X_010:36 u1:B 0
38 buf_1_X_010:32 buf_1_X_010:37 678.921909
39 buf_1_X_010:37 buf_1_X_010:38 678.921909
40 buf_1_X_010:38 buf_1_X_010:39 678.921909
41 buf_1_X_010:39 buf_1_X_010:40 678.921909
42 buf_1_X_010:40 u2:A 0
43 buf_1_X_010:24 buf_1_X_010:41 678.921909
44 buf_1_X_010:41 buf_1_X_010:42 678.921909
45 buf_1_X_010:42 buf_1_X_010:43 678.921909
46 buf_1_X_010:43 buf_1_X_010:44 678.921909
47 buf_1_X_010:44 buf_1_X_010:45 678.921909
48 buf_1_X_010:45 buf_1_X_010:46 678.921909
49 buf_1_X_010:46 buf_1_X_010:47 678.921909
50 buf_1_X_010:47 buf_1_X_010:48 678.921909
51 buf_1_X_010:48 buf_1_X_010:49 678.921909
52 buf_1_X_010:49 buf_1_X_010:50 678.921909
53 buf_1_X_010:50 buf_1_X_010:51 678.921909
54 buf_1_X_010:51 buf_1_X_010:52 678.921909
55 buf_1_X_010:52 u3:A 0
56 buf_1_X_010:48 buf_1_X_010:53 678.921909
57 buf_1_X_010:53 buf_1_X_010:54 678.921909
58 buf_1_X_010:54 buf_1_X_010:55 678.921909
59 buf_1_X_010:55 buf_1_X_010:56 678.921909
60 buf_1_X_010:56 u4:A 0
61 buf_1_X_010:16 buf_1_X_010:57 678.921909
62 buf_1_X_010:57 buf_1_X_010:58 678.921909
63 buf_1_X_010:58 buf_1_X_010:59 678.921909
64 buf_1_X_010:59 buf_1_X_010:60 678.921909
65 buf_1_X_010:60 buf_1_X_010:61 678.921909
66 buf_1_X_010:61 buf_1_X_010:62 678.921909
67 buf_1_X_010:62 buf_1_X_010:63 678.921909
68 buf_1_X_010:63 buf_1_X_010:64 678.921909
69 buf_1_X_010:64 buf_1_X_010:65 678.921909
70 buf_1_X_010:65 buf_1_X_010:66 678.921909
71 buf_1_X_010:66 buf_1_X_010:67 678.921909
72 buf_1_X_010:67 buf_1_X_010:68 678.921909
73 buf_1_X_010:68 buf_1_X_010:69 678.921909
74 buf_1_X_010:69 buf_1_X_010:70 678.921909
75 buf_1_X_010:70 buf_1_X_010:71 678.921909
76 buf_1_X_010:71 buf_1_X_010:72 678.921909
77 buf_1_X_010:72 buf_1_X_010:73 678.921909
78 buf_1_X_010:73 buf_1_X_010:74 678.921909
79 buf_1_X_010:74 buf_1_X_010:75 678.921909
80 buf_1_X_010:75 buf_1_X_010:76 678.921909
81 buf_1_X_010:76 u5:B 0
82 buf_1_X_010:72 buf_1_X_010:77 678.921909
83 buf_1_X_010:77 buf_1_X_010:78 678.921909
84 buf_1_X_010:78 buf_1_X_010:79 678.921909
85 buf_1_X_010:79 buf_1_X_010:80 678.921909
86 buf_1_X_010:80 u6:A 0
87 buf_1_X_010:64 buf_1_X_010:81 678.921909
88 buf_1_X_010:81 buf_1_X_010:82 678.921909
89 buf_1_X_010:82 buf_1_X_010:83 678.921909
90 buf_1_X_010:83 buf_1_X_010:84 678.921909
91 buf_1_X_010:84 buf_1_X_010:85 678.921909
92 buf_1_X_010:85 buf_1_X_010:86 678.921909
93 buf_1_X_010:86 buf_1_X_010:87 678.921909
94 buf_1_X_010:87 buf_1_X_010:88 678.921909
95 buf_1_X_010:88 buf_1_X_010:89 678.921909
96 buf_1_X_010:89 buf_1_X_010:90 678.921909
97 buf_1_X_010:90 buf_1_X_010:91 678.921909
98 buf_1_X_010:91 buf_1_X_010:92 678.921909
99 buf_1_X_010:92 u7:A 0
100 buf_1_X_010:88 buf_1_X_010:93 678.921909
101 buf_1_X_010:93 buf_1_X_010:94 678.921909
102 buf_1_X_010:94 buf_1_X_010:95 678.921909
103 buf_1_X_010:95 buf_1_X_010:96 678.921909
104 buf_1_X_010:96 u8:B 0
*END
