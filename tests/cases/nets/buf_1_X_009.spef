// Written by abceff nets -seed 1
// Case net buf_1_X_009: buf_1 X driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_009"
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

*D_NET buf_1_X_009 79.0526914
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_009:1 0.411732768
2 buf_1_X_009:2 0.823465535
3 buf_1_X_009:3 0.823465535
4 buf_1_X_009:4 0.823465535
5 buf_1_X_009:5 0.823465535
6 buf_1_X_009:6 0.823465535
7 buf_1_X_009:7 0.823465535
8 buf_1_X_009:8 0.823465535
9 buf_1_X_009:9 0.823465535
10 buf_1_X_009:10 0.823465535
11 buf_1_X_009:11 0.823465535
12 buf_1_X_009:12 0.823465535
13 buf_1_X_009:13 0.823465535
14 buf_1_X_009:14 0.823465535
15 buf_1_X_009:15 0.823465535
16 buf_1_X_009:16 0.823465535
17 buf_1_X_009:17 1.2351983
18 buf_1_X_009:18 0.823465535
19 buf_1_X_009:19 0.823465535
20 buf_1_X_009:20 0.823465535
21 buf_1_X_009:21 0.823465535
22 buf_1_X_009:22 0.823465535
23 buf_1_X_009:23 0.823465535
24 buf_1_X_009:24 0.823465535
25 buf_1_X_009:25 1.2351983
26 buf_1_X_009:26 0.823465535
27 buf_1_X_009:27 0.823465535
28 buf_1_X_009:28 0.823465535
29 buf_1_X_009:29 0.823465535
30 buf_1_X_009:30 0.823465535
31 buf_1_X_009:31 0.823465535
32 buf_1_X_009:32 0.823465535
33 buf_1_X_009:33 1.2351983
34 buf_1_X_009:34 0.823465535
35 buf_1_X_009:35 0.823465535
36 buf_1_X_009:36 0.823465535
37 buf_1_X_009:37 0.411732768
38 buf_1_X_009:38 0.823465535
39 buf_1_X_009:39 0.823465535
40 buf_1_X_009:40 0.823465535
41 buf_1_X_009:41 0.411732768
42 buf_1_X_009:42 0.823465535
43 buf_1_X_009:43 0.823465535
44 buf_1_X_009:44 0.823465535
45 buf_1_X_009:45 0.823465535
46 buf_1_X_009:46 0.823465535
47 buf_1_X_009:47 0.823465535
48 buf_1_X_009:48 0.823465535
49 buf_1_X_009:49 1.2351983
50 buf_1_X_009:50 0.823465535
51 buf_1_X_009:51 0.823465535
52 buf_1_X_009:52 0.823465535
53 buf_1_X_009:53 0.411732768
54 buf_1_X_009:54 0.823465535
55 buf_1_X_009:55 0.823465535
56 buf_1_X_009:56 0.823465535
57 buf_1_X_009:57 0.411732768
58 buf_1_X_009:58 0.823465535
59 buf_1_X_009:59 0.823465535
60 buf_1_X_009:60 0.823465535
61 buf_1_X_009:61 0.823465535
62 buf_1_X_009:62 0.823465535
63 buf_1_X_009:63 0.823465535
64 buf_1_X_009:64 0.823465535
65 buf_1_X_009:65 1.2351983
66 buf_1_X_009:66 0.823465535
67 buf_1_X_009:67 0.823465535
68 buf_1_X_009:68 0.823465535
69 buf_1_X_009:69 0.823465535
70 buf_1_X_009:70 0.823465535
71 buf_1_X_009:71 0.823465535
72 buf_1_X_009:72 0.823465535
73 buf_1_X_009:73 1.2351983
74 buf_1_X_009:74 0.823465535
75 buf_1_X_009:75 0.823465535
76 buf_1_X_009:76 0.823465535
77 buf_1_X_009:77 0.411732768
78 buf_1_X_009:78 0.823465535
79 buf_1_X_009:79 0.823465535
80 buf_1_X_009:80 0.823465535
81 buf_1_X_009:81 0.411732768
82 buf_1_X_009:82 0.823465535
83 buf_1_X_009:83 0.823465535
84 buf_1_X_009:84 0.823465535
85 buf_1_X_009:85 0.823465535
86 buf_1_X_009:86 0.823465535
87 buf_1_X_009:87 0.823465535
88 buf_1_X_009:88 0.823465535
89 buf_1_X_009:89 1.2351983
90 buf_1_X_009:90 0.823465535
91 buf_1_X_009:91 0.823465535
92 buf_1_X_009:92 0.823465535
93 buf_1_X_009:93 0.411732768
94 buf_1_X_009:94 0.823465535
95 buf_1_X_009:95 0.823465535
96 buf_1_X_009:96 0.823465535
97 buf_1_X_009:97 0.411732768
*RES
1 u0:X buf_1_X_009:1 0
2 buf_1_X_009:1 buf_1_X_009:2 707.126975
3 buf_1_X_009:2 buf_1_X_009:3 707.126975
4 buf_1_X_009:3 buf_1_X_009:4 707.126975
5 buf_1_X_009:4 buf_1_X_009:5 707.126975
6 buf_1_X_009:5 buf_1_X_009:6 707.126975
7 buf_1_X_009:6 buf_1_X_009:7 707.126975
8 buf_1_X_009:7 buf_1_X_009:8 707.126975
9 buf_1_X_009:8 buf_1_X_009:9 707.126975
10 buf_1_X_009:9 buf_1_X_009:10 707.126975
11 buf_1_X_009:10 buf_1_X_009:11 707.126975
12 buf_1_X_009:11 buf_1_X_009:12 707.126975
13 buf_1_X_009:12 buf_1_X_009:13 707.126975
14 buf_1_X_009:13 buf_1_X_009:14 707.126975
15 buf_1_X_009:14 buf_1_X_009:15 707.126975
16 buf_1_X_009:15 buf_1_X_009:16 707.126975
17 buf_1_X_009:16 buf_1_X_009:17 707.126975
18 buf_1_X_009:17 buf_1_X_009:18 707.126975
19 buf_1_X_009:18 buf_1_X_009:19 707.126975
20 buf_1_X_009:19 buf_1_X_009:20 707.126975
21 buf_1_X_009:20 buf_1_X_009:21 707.126975
22 buf_1_X_009:21 buf_1_X_009:22 707.126975
23 buf_1_X_009:22 buf_1_X_009:23 707.126975
24 buf_1_X_009:23 buf_1_X_009:24 707.126975
25 buf_1_X_009:24 buf_1_X_009:25 707.126975
26 buf_1_X_009:25 buf_1_X_009:26 707.126975
27 buf_1_X_009:26 buf_1_X_009:27 707.126975
28 buf_1_X_009:27 buf_1_X_009:28 707.126975
29 buf_1_X_009:28 buf_1_X_009:29 707.126975
30 buf_1_X_009:29 buf_1_X_009:30 707.126975
31 buf_1_X_009:30 buf_1_X_009:31 707.126975
32 buf_1_X_009:31 buf_1_X_009:32 707.126975
33 buf_1_X_009:32 buf_1_X_009:33 707.126975
34 buf_1_X_009:33 buf_1_X_009:34 707.126975
35 buf_1_X_009:34 buf_1_X_009:35 707.126975
36 buf_1_X_009:35 buf_1_X_009:36 707.126975
37 buf_1_X_009:36 buf_1_X_009:37 707.126975
38 buf_1_X_009:37 u1:A 0
39 buf_1_X_009:33 buf_1_X_009:38 707.126975
40 buf_1_X_009:38 buf_1_X_009:39 707.126975
41 buf_1_X_009:39 buf_1_X_009:40 707.126975
42 buf_1_X_009:40 buf_1_X_009:41 707.126975
43 buf_1_X_009:41 u2:A 0
44 buf_1_X_009:25 buf_1_X_009:42 707.126975
45 buf_1_X_009:42 buf_1_X_009:43 707.126975
46 buf_1_X_009:43 buf_1_X_009:44 707.126975
47 buf_1_X_009:44 buf_1_X_009:45 707.126975
48 buf_1_X_009:45 buf_1_X_009:46 707.126975
49 buf_1_X_009:46 buf_1_X_009:47 707.126975
50 buf_1_X_009:47 buf_1_X_009:48 707.126975
51 buf_1_X_009:48 buf_1_X_009:49 707.126975
52 buf_1_X_009:49 buf_1_X_009:50 707.126975
53 buf_1_X_009:50 buf_1_X_009:51 707.126975
54 buf_1_X_009:51 buf_1_X_009:52 707.126975
55 buf_1_X_009:52 buf_1_X_009:53 707.126975
56 buf_1_X_009:53 u3:A 0
57 buf_1_X_009:49 buf_1_X_009:54 707.126975
58 buf_1_X_009:54 buf_1_X_009:55 707.126975
59 buf_1_X_009:55 buf_1_X_009:56 707.126975
60 buf_1_X_009:56 buf_1_X_009:57 707.126975
61 buf_1_X_009:57 u4:B 0
62 buf_1_X_009:17 buf_1_X_009:58 707.126975
63 buf_1_X_009:58 buf_1_X_009:59 707.126975
64 buf_1_X_009:59 buf_1_X_009:60 707.126975
65 buf_1_X_009:60 buf_1_X_009:61 707.126975
66 buf_1_X_009:61 buf_1_X_009:62 707.126975
67 buf_1_X_009:62 buf_1_X_009:63 707.126975
68 buf_1_X_009:63 buf_1_X_009:64 707.126975
69 buf_1_X_009:64 buf_1_X_009:65 707.126975
70 buf_1_X_009:65 buf_1_X_009:66 707.126975
71 buf_1_X_009:66 buf_1_X_009:67 707.126975
72 buf_1_X_009:67 buf_1_X_009:68 707.126975
73 buf_1_X_009:68 buf_1_X_009:69 707.126975
74 buf_1_X_009:69 buf_1_X_009:70 707.126975
75 buf_1_X_009:70 buf_1_X_009:71 707.126975
76 buf_1_X_009:71 buf_1_X_009:72 707.126975
77 buf_1_X_009:72 buf_1_X_009:73 707.126975
78 buf_1_X_009:73 buf_1_X_009:74 707.126975
79 buf_1_X_009:74 buf_1_X_009:75 707.126975
80 buf_1_X_009:75 buf_1_X_009:76 707.126975
81 buf_1_X_009:76 buf_1_X_009:77 707.126975
82 buf_1_X_009:77 u5:A 0
83 buf_1_X_009:73 buf_1_X_009:78 707.126975
84 buf_1_X_009:78 buf_1_X_009:79 707.126975
85 buf_1_X_009:79 buf_1_X_009:80 707.126975
86 buf_1_X_009:80 buf_1_X_009:81 707.126975
87 buf_1_X_009:81 u6:B 0
88 buf_1_X_009:65 buf_1_X_009:82 707.126975
89 buf_1_X_009:82 buf_1_X_009:83 707.126975
90 buf_1_X_009:83 buf_1_X_009:84 707.126975
91 buf_1_X_009:84 buf_1_X_009:85 707.126975
92 buf_1_X_009:85 buf_1_X_009:86 707.126975
93 buf_1_X_009:86 buf_1_X_009:87 707.126975
94 buf_1_X_009:87 buf_1_X_009:88 707.126975
95 buf_1_X_009:88 buf_1_X_009:89 707.126975
96 buf_1_X_009:89 buf_1_X_009:90 707.126975
97 buf_1_X_009:90 buf_1_X_009:91 707.126975
98 buf_1_X_009:91 buf_1_X_009:92 707.126975
99 buf_1_X_009:92 buf_1_X_009:93 707.126975
100 buf_1_X_009:93 u7:A 0
101 buf_1_X_009:89 buf_1_X_009:94 707.126975
102 buf_1_X_009:94 buf_1_X_009:95 707.126975
103 buf_1_X_009:95 buf_1_X_009:96 707.126975
104 buf_1_X_009:96 buf_1_X_009:97 707.126975
105 buf_1_X_009:97 u8:A 0
*END
