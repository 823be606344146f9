// Written by abceff nets -seed 1
// Case net nand2_1_Y_013: nand2_1 Y driving a chain of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_013"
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

*D_NET nand2_1_Y_013 86.888966
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__nand3_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_013:1 0.417735413
2 nand2_1_Y_013:2 0.835470827
3 nand2_1_Y_013:3 0.835470827
4 nand2_1_Y_013:4 0.835470827
5 nand2_1_Y_013:5 0.835470827
6 nand2_1_Y_013:6 0.835470827
7 nand2_1_Y_013:7 0.835470827
8 nand2_1_Y_013:8 0.835470827
9 nand2_1_Y_013:9 0.835470827
10 nand2_1_Y_013:10 0.835470827
11 nand2_1_Y_013:11 0.835470827
12 nand2_1_Y_013:12 0.835470827
13 nand2_1_Y_013:13 0.835470827
14 nand2_1_Y_013:14 0.835470827
15 nand2_1_Y_013:15 0.835470827
16 nand2_1_Y_013:16 0.835470827
17 nand2_1_Y_013:17 0.835470827
18 nand2_1_Y_013:18 0.835470827
19 nand2_1_Y_013:19 0.835470827
20 nand2_1_Y_013:20 0.835470827
21 nand2_1_Y_013:21 0.835470827
22 nand2_1_Y_013:22 0.835470827
23 nand2_1_Y_013:23 0.835470827
24 nand2_1_Y_013:24 0.835470827
25 nand2_1_Y_013:25 0.835470827
26 nand2_1_Y_013:26 0.835470827
27 nand2_1_Y_013:27 0.835470827
28 nand2_1_Y_013:28 0.835470827
29 nand2_1_Y_013:29 0.835470827
30 nand2_1_Y_013:30 0.835470827
31 nand2_1_Y_013:31 0.835470827
32 nand2_1_Y_013:32 0.835470827
33 nand2_1_Y_013:33 0.835470827
34 nand2_1_Y_013:34 0.835470827
35 nand2_1_Y_013:35 0.835470827
36 nand2_1_Y_013:36 0.835470827
37 nand2_1_Y_013:37 0.835470827
38 nand2_1_Y_013:38 0.835470827
39 nand2_1_Y_013:39 0.835470827
40 nand2_1_Y_013:40 0.835470827
41 nand2_1_Y_013:41 0.835470827
42 nand2_1_Y_013:42 0.835470827
43 nand2_1_Y_013:43 0.835470827
44 nand2_1_Y_013:44 0.835470827
45 nand2_1_Y_013:45 0.835470827
46 nand2_1_Y_013:46 0.835470827
47 nand2_1_Y_013:47 0.835470827
48 nand2_1_Y_013:48 0.835470827
49 nand2_1_Y_013:49 0.835470827
50 nand2_1_Y_013:50 0.835470827
51 nand2_1_Y_013:51 0.835470827
52 nand2_1_Y_013:52 0.835470827
53 nand2_1_Y_013:53 0.835470827
54 nand2_1_Y_013:54 0.835470827
55 nand2_1_Y_013:55 0.835470827
56 nand2_1_Y_013:56 0.835470827
57 nand2_1_Y_013:57 0.835470827
58 nand2_1_Y_013:58 0.835470827
59 nand2_1_Y_013:59 0.835470827
60 nand2_1_Y_013:60 0.835470827
61 nand2_1_Y_013:61 0.835470827
62 nand2_1_Y_013:62 0.835470827
63 nand2_1_Y_013:63 0.835470827
64 nand2_1_Y_013:64 0.835470827
65 nand2_1_Y_013:65 0.835470827
66 nand2_1_Y_013:66 0.835470827
67 nand2_1_Y_013:67 0.835470827
68 nand2_1_Y_013:68 0.835470827
69 nand2_1_Y_013:69 0.835470827
70 nand2_1_Y_013:70 0.835470827
71 nand2_1_Y_013:71 0.835470827
72 nand2_1_Y_013:72 0.835470827
73 nand2_1_Y_013:73 0.835470827
74 nand2_1_Y_013:74 0.835470827
75 nand2_1_Y_013:75 0.835470827
76 nand2_1_Y_013:76 0.835470827
77 nand2_1_Y_013:77 0.835470827
78 nand2_1_Y_013:78 0.835470827
79 nand2_1_Y_013:79 0.835470827
80 nand2_1_Y_013:80 0.835470827
81 nand2_1_Y_013:81 0.835470827
82 nand2_1_Y_013:82 0.835470827
83 nand2_1_Y_013:83 0.835470827
84 nand2_1_Y_013:84 0.835470827
85 nand2_1_Y_013:85 0.835470827
86 nand2_1_Y_013:86 0.835470827
87 nand2_1_Y_013:87 0.835470827
88 nand2_1_Y_013:88 0.835470827
89 nand2_1_Y_013:89 0.835470827
90 nand2_1_Y_013:90 0.835470827
91 nand2_1_Y_013:91 0.835470827
92 nand2_1_Y_013:92 0.835470827
93 nand2_1_Y_013:93 0.835470827
94 nand2_1_Y_013:94 0.835470827
95 nand2_1_Y_013:95 0.835470827
96 nand2_1_Y_013:96 0.835470827
97 nand2_1_Y_013:97 0.835470827
98 nand2_1_Y_013:98 0.835470827
99 nand2_1_Y_013:99 0.835470827
100 nand2_1_Y_013:100 0.835470827
101 nand2_1_Y_013:101 0.835470827
102 nand2_1_Y_013:102 0.835470827
103 nand2_1_Y_013:103 0.835470827
104 nand2_1_Y_013:104 0.835470827
105 nand2_1_Y_013:105 0.417735413
*RES
1 u0:Y nand2_1_Y_013:1 0
2 nand2_1_Y_013:1 nand2_1_Y_013:2 717.436169
3 nand2_1_Y_013:2 nand2_1_Y_013:3 717.436169
4 nand2_1_Y_013:3 nand2_1_Y_013:4 717.436169
5 nand2_1_Y_013:4 nand2_1_Y_013:5 717.436169
6 nand2_1_Y_013:5 nand2_1_Y_013:6 717.436169
7 nand2_1_Y_013:6 nand2_1_Y_013:7 717.436169
8 nand2_1_Y_013:7 nand2_1_Y_013:8 717.436169
9 nand2_1_Y_013:8 nand2_1_Y_013:9 717.436169
10 nand2_1_Y_013:9 nand2_1_Y_013:10 717.436169
11 nand2_1_Y_013:10 nand2_1_Y_013:11 717.436169
12 nand2_1_Y_013:11 nand2_1_Y_013:12 717.436169
13 nand2_1_Y_013:12 nand2_1_Y_013:13 717.436169
14 nand2_1_Y_013:13 nand2_1_Y_013:14 717.436169
15 nand2_1_Y_013:14 u1:A 0
16 nand2_1_Y_013:14 nand2_1_Y_013:15 717.436169
17 nand2_1_Y_013:15 nand2_1_Y_013:16 717.436169
18 nand2_1_Y_013:16 nand2_1_Y_013:17 717.436169
19 nand2_1_Y_013:17 nand2_1_Y_013:18 717.436169
20 nand2_1_Y_013:18 nand2_1_Y_013:19 717.436169
21 nand2_1_Y_013:19 nand2_1_Y_013:20 717.436169
22 nand2_1_Y_013:20 nand2_1_Y_013:21 717.436169
23 nand2_1_Y_013:21 nand2_1_Y_013:22 717.436169
24 nand2_1_Y_013:22 nand2_1_Y_013:23 717.436169
25 nand2_1_Y_013:23 nand2_1_Y_013:24 717.436169
26 nand2_1_Y_013:24 nand2_1_Y_013:25 717.436169
27 nand2_1_Y_013:25 nand2_1_Y_013:26 717.436169
28 nand2_1_Y_013:26 nand2_1_Y_013:27 717.436169
29 nand2_1_Y_013:27 u2:A 0
30 nand2_1_Y_013:27 nand2_1_Y_013:28 717.436169
31 nand2_1_Y_013:28 nand2_1_Y_013:29 717.436169
32 nand2_1_Y_013:29 nand2_1_Y_013:30 717.436169
33 nand2_1_Y_013:30 nand2_1_Y_013:31 717.436169
34 nand2_1_Y_013:31 nand2_1_Y_013:32 717.436169
35 nand2_1_Y_013:32 nand2_1_Y_013:33 717.436169
36 nand2_1_Y_013:33 nand2_1_Y_013:34 717.436169
37 nand2_1_Y_013:34 nand2_1_Y_013:35 717.436169
38 nand2_1_Y_013:35 nand2_1_Y_013:36 717.436169
39 nand2_1_Y_013:36 nand2_1_Y_013:37 717.436169
40 nand2_1_Y_013:37 nand2_1_Y_013:38 717.436169
41 nand2_1_Y_013:38 nand2_1_Y_013:39 717.436169
42 nand2_1_Y_013:39 nand2_1_Y_013:40 717.436169
43 nand2_1_Y_013:40 u3:A 0
44 nand2_1_Y_013:40 nand2_1_Y_013:41 717.436169
45 nand2_1_Y_013:41 nand2_1_Y_013:42 717.436169
46 nand2_1_Y_013:42 nand2_1_Y_013:43 717.436169
47 nand2_1_Y_013:43 nand2_1_Y_013:44 717.436169
48 nand2_1_Y_013:44 nand2_1_Y_013:45 717.436169
49 nand2_1_Y_013:45 nand2_1_Y_013:46 717.436169
50 nand2_1_Y_013:46 nand2_1_Y_013:47 717.436169
51 nand2_1_Y_013:47 nand2_1_Y_013:48 717.436169
52 nand2_1_Y_013:48 nand2_1_Y_013:49 717.436169
53 nand2_1_Y_013:49 nand2_1_Y_013:50 717.436169
54 nand2_1_Y_013:50 nand2_1_Y_013:51 717.436169
55 nand2_1_Y_013:51 nand2_1_Y_013:52 717.436169
56 nand2_1_Y_013:52 nand2_1_Y_013:53 717.436169
57 nand2_1_Y_013:53 u4:B 0
58 nand2_1_Y_013:53 nand2_1_Y_013:54 717.436169
59 nand2_1_Y_013:54 nand2_1_Y_013:55 717.436169
60 nand2_1_Y_013:55 nand2_1_Y_013:56 717.436169
61 nand2_1_Y_013:56 nand2_1_Y_013:57 717.436169
62 nand2_1_Y_013:57 nand2_1_Y_013:58 717.436169
63 nand2_1_Y_013:58 nand2_1_Y_013:59 717.436169
64 nand2_1_Y_013:59 nand2_1_Y_013:60 717.436169
65 nand2_1_Y_013:60 nand2_1_Y_013:61 717.436169
66 nand2_1_Y_013:61 nand2_1_Y_013:62 717.436169
67 nand2_1_Y_013:62 nand2_1_Y_013:63 717.436169
68 nand2_1_Y_013:63 nand2_1_Y_013:64 717.436169
69 nand2_1_Y_013:64 nand2_1_Y_013:65 717.436169
70 nand2_1_Y_013:65 nand2_1_Y_013:66 717.436169
71 nand2_1_Y_013:66 u5:B 0
72 nand2_1_Y_013:66 nand2_1_Y_013:67 717.436169
73 nand2_1_Y_013:67 nand2_1_Y_013:68 717.436169
74 nand2_1_Y_013:68 nand2_1_Y_013:69 717.436169
75 nand2_1_Y_013:69 nand2_1_Y_013:70 717.436169
76 nand2_1_Y_013:70 nand2_1_Y_013:71 717.436169
77 nand2_1_Y_013:71 nand2_1_Y_013:72 717.436169
78 nand2_1_Y_013:72 nand2_1_Y_013:73 717.436169
79 nand2_1_Y_013:73 nand2_1_Y_013:74 717.436169
80 nand2_1_Y_013:74 nand2_1_Y_013:75 717.436169
81 nand2_1_Y_013:75 nand2_1_Y_013:76 717.436169
82 nand2_1_Y_013:76 nand2_1_Y_013:77 717.436169
83 nand2_1_Y_013:77 nand2_1_Y_013:78 717.436169
84 nand2_1_Y_013:78 nand2_1_Y_013:79 717.436169
85 nand2_1_Y_013:79 u6:B 0
86 nand2_1_Y_013:79 nand2_1_Y_013:80 717.436169
87 nand2_1_Y_013:80 nand2_1_Y_013:81 717.436169
88 nand2_1_Y_013:81 nand2_1_Y_013:82 717.436169
89 nand2_1_Y_013:82 nand2_1_Y_013:83 717.436169
90 nand2_1_Y_013:83 nand2_1_Y_013:84 717.436169
91 nand2_1_Y_013:84 nand2_1_Y_013:85 717.436169
92 nand2_1_Y_013:85 nand2_1_Y_013:86 717.436169
93 nand2_1_Y_013:86 nand2_1_Y_013:87 717.436169
94 nand2_1_Y_013:87 nand2_1_Y_013:88 717.436169
95 nand2_1_Y_013:88 nand2_1_Y_013:89 717.436169
96 nand2_1_Y_013:89 nand2_1_Y_013:90 717.436169
97 nand2_1_Y_013:90 nand2_1_Y_013:91 717.436169
98 nand2_1_Y_013:91 nand2_1_Y_013:92 717.436169
99 nand2_1_Y_013:92 u7:B 0
100 nand2_1_Y_013:92 nand2_1_Y_013:93 717.436169
101 nand2_1_Y_013:93 nand2_1_Y_013:94 717.436169
102 nand2_1_Y_013:94 nand2_1_Y_013:95 717.436169
103 nand2_1_Y_013:95 nand2_1_Y_013:96 717.436169
104 nand2_1_Y_013:96 nand2_1_Y_013:97 717.436169
105 nand2_1_Y_013:97 nand2_1_Y_013:98 717.436169
106 nand2_1_Y_013:98 nand2_1_Y_013:99 717.436169
107 nand2_1_Y_013:99 nand2_1_Y_013:100 717.436169
108 nand2_1_Y_013:100 nand2_1_Y_013:101 717.436169
109 nand2_1_Y_013:101 nand2_1_Y_013:102 717.436169
110 nand2_1_Y_013:102 nand2_1_Y_013:103 717.436169
111 nand2_1_Y_013:103 nand2_1_Y_013:104 717.436169
112 nand2_1_Y_013:104 nand2_1_Y_013:105 717.436169
113 nand2_1_Y_013:105 u8:A 0
*END
