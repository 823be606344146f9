// Written by abceff nets -seed 1
// Case net fa_1_COUT_014: fa_1 COUT driving a chain of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_014"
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

*D_NET fa_1_COUT_014 90.5843474
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_014:1 0.43550167
2 fa_1_COUT_014:2 0.871003341
3 fa_1_COUT_014:3 0.871003341
4 fa_1_COUT_014:4 0.871003341
5 fa_1_COUT_014:5 0.871003341
6 fa_1_COUT_014:6 0.871003341
7 fa_1_COUT_014:7 0.871003341
8 fa_1_COUT_014:8 0.871003341
9 fa_1_COUT_014:9 0.871003341
10 fa_1_COUT_014:10 0.871003341
11 fa_1_COUT_014:11 0.871003341
12 fa_1_COUT_014:12 0.871003341
13 fa_1_COUT_014:13 0.871003341
14 fa_1_COUT_014:14 0.871003341
15 fa_1_COUT_014:15 0.871003341
16 fa_1_COUT_014:16 0.871003341
17 fa_1_COUT_014:17 0.871003341
18 fa_1_COUT_014:18 0.871003341
19 fa_1_COUT_014:19 0.871003341
20 fa_1_COUT_014:20 0.871003341
21 fa_1_COUT_014:21 0.871003341
22 fa_1_COUT_014:22 0.871003341
23 fa_1_COUT_014:23 0.871003341
24 fa_1_COUT_014:24 0.871003341
25 fa_1_COUT_014:25 0.871003341
26 fa_1_COUT_014:26 0.871003341
27 fa_1_COUT_014:27 0.871003341
28 fa_1_COUT_014:28 0.871003341
29 fa_1_COUT_014:29 0.871003341
30 fa_1_COUT_014:30 0.871003341
31 fa_1_COUT_014:31 0.871003341
32 fa_1_COUT_014:32 0.871003341
33 fa_1_COUT_014:33 0.871003341
34 fa_1_COUT_014:34 0.871003341
35 fa_1_COUT_014:35 0.871003341
36 fa_1_COUT_014:36 0.871003341
37 fa_1_COUT_014:37 0.871003341
38 fa_1_COUT_014:38 0.871003341
39 fa_1_COUT_014:39 0.871003341
40 fa_1_COUT_014:40 0.871003341
41 fa_1_COUT_014:41 0.871003341
42 fa_1_COUT_014:42 0.871003341
43 fa_1_COUT_014:43 0.871003341
44 fa_1_COUT_014:44 0.871003341
45 fa_1_COUT_014:45 0.871003341
46 fa_1_COUT_014:46 0.871003341
47 fa_1_COUT_014:47 0.871003341
48 fa_1_COUT_014:48 0.871003341
49 fa_1_COUT_014:49 0.871003341
50 fa_1_COUT_014:50 0.871003341
51 fa_1_COUT_014:51 0.871003341
52 fa_1_COUT_014:52 0.871003341
53 fa_1_COUT_014:53 0.871003341
54 fa_1_COUT_014:54 0.871003341
55 fa_1_COUT_014:55 0.871003341
56 fa_1_COUT_014:56 0.871003341
57 fa_1_COUT_014:57 0.871003341
58 fa_1_COUT_014:58 0.871003341
59 fa_1_COUT_014:59 0.871003341
60 fa_1_COUT_014:60 0.871003341
61 fa_1_COUT_014:61 0.871003341
62 fa_1_COUT_014:62 0.871003341
63 fa_1_COUT_014:63 0.871003341
64 fa_1_COUT_014:64 0.871003341
65 fa_1_COUT_014:65 0.871003341
66 fa_1_COUT_014:66 0.871003341
67 fa_1_COUT_014:67 0.871003341
68 fa_1_COUT_014:68 0.871003341
69 fa_1_COUT_014:69 0.871003341
70 fa_1_COUT_014:70 0.871003341
71 fa_1_COUT_014:71 0.871003341
72 fa_1_COUT_014:72 0.871003341
73 fa_1_COUT_014:73 0.871003341
74 fa_1_COUT_014:74 0.871003341
75 fa_1_COUT_014:75 0.871003341
76 fa_1_COUT_014:76 0.871003341
77 fa_1_COUT_014:77 0.871003341
78 fa_1_COUT_014:78 0.871003341
79 fa_1_COUT_014:79 0.871003341
80 fa_1_COUT_014:80 0.871003341
81 fa_1_COUT_014:81 0.871003341
82 fa_1_COUT_014:82 0.871003341
83 fa_1_COUT_014:83 0.871003341
84 fa_1_COUT_014:84 0.871003341
85 fa_1_COUT_014:85 0.871003341
86 fa_1_COUT_014:86 0.871003341
87 fa_1_COUT_014:87 0.871003341
88 fa_1_COUT_014:88 0.871003341
89 fa_1_COUT_014:89 0.871003341
90 fa_1_COUT_014:90 0.871003341
91 fa_1_COUT_014:91 0.871003341
92 fa_1_COUT_014:92 0.871003341
93 fa_1_COUT_014:93 0.871003341
94 fa_1_COUT_014:94 0.871003341
95 fa_1_COUT_014:95 0.871003341
96 fa_1_COUT_014:96 0.871003341
97 fa_1_COUT_014:97 0.871003341
98 fa_1_COUT_014:98 0.871003341
99 fa_1_COUT_014:99 0.871003341
100 fa_1_COUT_014:100 0.871003341
101 fa_1_COUT_014:101 0.871003341
102 fa_1_COUT_014:102 0.871003341
103 fa_1_COUT_014:103 0.871003341
104 fa_1_COUT_014:104 0.871003341
105 fa_1_COUT_014:105 0.43550167
*RES
1 u0:COUT fa_1_COUT_014:1 0
2 fa_1_COUT_014:1 fa_1_COUT_014:2 747.948677
3 fa_1_COUT_014:2 fa_1_COUT_014:3 747.948677
4 fa_1_COUT_014:3 fa_1_COUT_014:4 747.948677
5 fa_1_COUT_014:4 fa_1_COUT_014:5 747.948677
6 fa_1_COUT_014:5 fa_1_COUT_014:6 747.948677
7 fa_1_COUT_014:6 fa_1_COUT_014:7 747.948677
8 fa_1_COUT_014:7 fa_1_COUT_014:8 747.948677
9 fa_1_COUT_014:8 fa_1_COUT_014:9 747.948677
10 fa_1_COUT_014:9 fa_1_COUT_014:10 747.948677
11 fa_1_COUT_014:10 fa_1_COUT_014:11 747.948677
12 fa_1_COUT_014:11 fa_1_COUT_014:12 747.948677
13 fa_1_COUT_014:12 fa_1_COUT_014:13 747.948677
14 fa_1_COUT_014:13 fa_1_COUT_014:14 747.948677
15 fa_1_COUT_014:14 u1:A 0
16 fa_1_COUT_014:14 fa_1_COUT_014:15 747.948677
17 fa_1_COUT_014:15 fa_1_COUT_014:16 747.948677
18 fa_1_COUT_014:16 fa_1_COUT_014:17 747.948677
19 fa_1_COUT_014:17 fa_1_COUT_014:18 747.948677
20 fa_1_COUT_014:18 fa_1_COUT_014:19 747.948677
21 fa_1_COUT_014:19 fa_1_COUT_014:20 747.948677
22 fa_1_COUT_014:20 fa_1_COUT_014:21 747.948677
23 fa_1_COUT_014:21 fa_1_COUT_014:22 747.948677
24 fa_1_COUT_014:22 fa_1_COUT_014:23 747.948677
25 fa_1_COUT_014:23 fa_1_COUT_014:24 747.948677
26 fa_1_COUT_014:24 fa_1_COUT_014:25 747.948677
27 fa_1_COUT_014:25 fa_1_COUT_014:26 747.948677
28 fa_1_COUT_014:26 fa_1_COUT_014:27 747.948677
29 fa_1_COUT_014:27 u2:A 0
30 fa_1_COUT_014:27 fa_1_COUT_014:28 747.948677
31 fa_1_COUT_014:28 fa_1_COUT_014:29 747.948677
32 fa_1_COUT_014:29 fa_1_COUT_014:30 747.948677
33 fa_1_COUT_014:30 fa_1_COUT_014:31 747.948677
34 fa_1_COUT_014:31 fa_1_COUT_014:32 747.948677
35 fa_1_COUT_014:32 fa_1_COUT_014:33 747.948677
36 fa_1_COUT_014:33 fa_1_COUT_014:34 747.948677
37 fa_1_COUT_014:34 fa_1_COUT_014:35 747.948677
38 fa_1_COUT_014:35 fa_1_COUT_014:36 747.948677
39 fa_1_COUT_014:36 fa_1_COUT_014:37 747.948677
40 fa_1_COUT_014:37 fa_1_COUT_014:38 747.948677
41 fa_1_COUT_014:38 fa_1_COUT_014:39 747.948677
42 fa_1_COUT_014:39 fa_1_COUT_014:40 747.948677
43 fa_1_COUT_014:40 u3:A 0
44 fa_1_COUT_014:40 fa_1_COUT_014:41 747.948677
45 fa_1_COUT_014:41 fa_1_COUT_014:42 747.948677
46 fa_1_COUT_014:42 fa_1_COUT_014:43 747.948677
47 fa_1_COUT_014:43 fa_1_COUT_014:44 747.948677
48 fa_1_COUT_014:44 fa_1_COUT_014:45 747.948677
49 fa_1_COUT_014:45 fa_1_COUT_014:46 747.948677
50 fa_1_COUT_014:46 fa_1_COUT_014:47 747.948677
51 fa_1_COUT_014:47 fa_1_COUT_014:48 747.948677
52 fa_1_COUT_014:48 fa_1_COUT_014:49 747.948677
53 fa_1_COUT_014:49 fa_1_COUT_014:50 747.948677
54 fa_1_COUT_014:50 fa_1_COUT_014:51 747.948677
55 fa_1_COUT_014:51 fa_1_COUT_014:52 747.948677
56 fa_1_COUT_014:52 fa_1_COUT_014:53 747.948677
57 fa_1_COUT_014:53 u4:B 0
58 fa_1_COUT_014:53 fa_1_COUT_014:54 747.948677
59 fa_1_COUT_014:54 fa_1_COUT_014:55 747.948677
60 fa_1_COUT_014:55 fa_1_COUT_014:56 747.948677
61 fa_1_COUT_014:56 fa_1_COUT_014:57 747.948677
62 fa_1_COUT_014:57 fa_1_COUT_014:58 747.948677
63 fa_1_COUT_014:58 fa_1_COUT_014:59 747.948677
64 fa_1_COUT_014:59 fa_1_COUT_014:60 747.948677
65 fa_1_COUT_014:60 fa_1_COUT_014:61 747.948677
66 fa_1_COUT_014:61 fa_1_COUT_014:62 747.948677
67 fa_1_COUT_014:62 fa_1_COUT_014:63 747.948677
68 fa_1_COUT_014:63 fa_1_COUT_014:64 747.948677
69 fa_1_COUT_014:64 fa_1_COUT_014:65 747.948677
70 fa_1_COUT_014:65 fa_1_COUT_014:66 747.948677
71 fa_1_COUT_014:66 u5:B 0
72 fa_1_COUT_014:66 fa_1_COUT_014:67 747.948677
73 fa_1_COUT_014:67 fa_1_COUT_014:68 747.948677
74 fa_1_COUT_014:68 fa_1_COUT_014:69 747.948677
75 fa_1_COUT_014:69 fa_1_COUT_014:70 747.948677
76 fa_1_COUT_014:70 fa_1_COUT_014:71 747.948677
77 fa_1_COUT_014:71 fa_1_COUT_014:72 747.948677
78 fa_1_COUT_014:72 fa_1_COUT_014:73 747.948677
79 fa_1_COUT_014:73 fa_1_COUT_014:74 747.948677
80 fa_1_COUT_014:74 fa_1_COUT_014:75 747.948677
81 fa_1_COUT_014:75 fa_1_COUT_014:76 747.948677
82 fa_1_COUT_014:76 fa_1_COUT_014:77 747.948677
83 fa_1_COUT_014:77 fa_1_COUT_014:78 747.948677
84 fa_1_COUT_014:78 fa_1_COUT_014:79 747.948677
85 fa_1_COUT_014:79 u6:B 0
86 fa_1_COUT_014:79 fa_1_COUT_014:80 747.948677
87 fa_1_COUT_014:80 fa_1_COUT_014:81 747.948677
88 fa_1_COUT_014:81 fa_1_COUT_014:82 747.948677
89 fa_1_COUT_014:82 fa_1_COUT_014:83 747.948677
90 fa_1_COUT_014:83 fa_1_COUT_014:84 747.948677
91 fa_1_COUT_014:84 fa_1_COUT_014:85 747.948677
92 fa_1_COUT_014:85 fa_1_COUT_014:86 747.948677
93 fa_1_COUT_014:86 fa_1_COUT_014:87 747.948677
94 fa_1_COUT_014:87 fa_1_COUT_014:88 747.948677
95 fa_1_COUT_014:88 fa_1_COUT_014:89 747.948677
96 fa_1_COUT_014:89 fa_1_COUT_014:90 747.948677
97 fa_1_COUT_014:90 fa_1_COUT_014:91 747.948677
98 fa_1_COUT_014:91 fa_1_COUT_014:92 747.948677
99 fa_1_COUT_014:92 u7:B 0
100 fa_1_COUT_014:92 fa_1_COUT_014:93 747.948677
101 fa_1_COUT_014:93 fa_1_COUT_014:94 747.948677
102 fa_1_COUT_014:94 fa_1_COUT_014:95 747.948677
103 fa_1_COUT_014:95 fa_1_COUT_014:96 747.948677
104 fa_1_COUT_014:96 fa_1_COUT_014:97 747.948677
105 fa_1_COUT_014:97 fa_1_COUT_014:98 747.948677
106 fa_1_COUT_014:98 fa_1_COUT_014:99 747.948677
107 fa_1_COUT_014:99 fa_1_COUT_014:100 747.948677
108 fa_1_COUT_014:100 fa_1_COUT_014:101 747.948677
109 fa_1_COUT_014:101 fa_1_COUT_014:102 747.948677
110 fa_1_COUT_014:102 fa_1_COUT_014:103 747.948677
111 fa_1_COUT_014:103 fa_1_COUT_014:104 747.948677
112 fa_1_COUT_014:104 fa_1_COUT_014:105 747.948677
113 fa_1_COUT_014:105 u8:B 0
*END
