// Written by abceff nets -seed 1
// Case net fa_1_COUT_023: fa_1 COUT driving a htree of fanout 8 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_023"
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

*D_NET fa_1_COUT_023 67.6881745
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_023:1 0.376045414
2 fa_1_COUT_023:2 0.752090828
3 fa_1_COUT_023:3 0.752090828
4 fa_1_COUT_023:4 0.752090828
5 fa_1_COUT_023:5 0.752090828
6 fa_1_COUT_023:6 0.752090828
7 fa_1_COUT_023:7 0.752090828
8 fa_1_COUT_023:8 0.752090828
9 fa_1_COUT_023:9 0.752090828
10 fa_1_COUT_023:10 0.752090828
11 fa_1_COUT_023:11 0.752090828
12 fa_1_COUT_023:12 0.752090828
13 fa_1_COUT_023:13 0.752090828
14 fa_1_COUT_023:14 0.752090828
15 fa_1_COUT_023:15 0.752090828
16 fa_1_COUT_023:16 1.08113057
17 fa_1_COUT_023:17 0.705085151
18 fa_1_COUT_023:18 0.705085151
19 fa_1_COUT_023:19 0.705085151
20 fa_1_COUT_023:20 0.705085151
21 fa_1_COUT_023:21 0.705085151
22 fa_1_COUT_023:22 0.705085151
23 fa_1_COUT_023:23 0.705085151
24 fa_1_COUT_023:24 1.05762773
25 fa_1_COUT_023:25 0.705085151
26 fa_1_COUT_023:26 0.705085151
27 fa_1_COUT_023:27 0.705085151
28 fa_1_COUT_023:28 0.705085151
29 fa_1_COUT_023:29 0.705085151
30 fa_1_COUT_023:30 0.705085151
31 fa_1_COUT_023:31 0.705085151
32 fa_1_COUT_023:32 1.05762773
33 fa_1_COUT_023:33 0.705085151
34 fa_1_COUT_023:34 0.705085151
35 fa_1_COUT_023:35 0.705085151
36 fa_1_COUT_023:36 0.352542576
37 fa_1_COUT_023:37 0.705085151
38 fa_1_COUT_023:38 0.705085151
39 fa_1_COUT_023:39 0.705085151
40 fa_1_COUT_023:40 0.352542576
41 fa_1_COUT_023:41 0.705085151
42 fa_1_COUT_023:42 0.705085151
43 fa_1_COUT_023:43 0.705085151
44 fa_1_COUT_023:44 0.705085151
45 fa_1_COUT_023:45 0.705085151
46 fa_1_COUT_023:46 0.705085151
47 fa_1_COUT_023:47 0.705085151
48 fa_1_COUT_023:48 1.05762773
49 fa_1_COUT_023:49 0.705085151
50 fa_1_COUT_023:50 0.705085151
51 fa_1_COUT_023:51 0.705085151
52 fa_1_COUT_023:52 0.352542576
53 fa_1_COUT_023:53 0.705085151
54 fa_1_COUT_023:54 0.705085151
55 fa_1_COUT_023:55 0.705085151
56 fa_1_COUT_023:56 0.352542576
57 fa_1_COUT_023:57 0.705085151
58 fa_1_COUT_023:58 0.705085151
59 fa_1_COUT_023:59 0.705085151
60 fa_1_COUT_023:60 0.705085151
61 fa_1_COUT_023:61 0.705085151
62 fa_1_COUT_023:62 0.705085151
63 fa_1_COUT_023:63 0.705085151
64 fa_1_COUT_023:64 1.05762773
65 fa_1_COUT_023:65 0.705085151
66 fa_1_COUT_023:66 0.705085151
67 fa_1_COUT_023:67 0.705085151
68 fa_1_COUT_023:68 0.705085151
69 fa_1_COUT_023:69 0.705085151
70 fa_1_COUT_023:70 0.705085151
71 fa_1_COUT_023:71 0.705085151
72 fa_1_COUT_023:72 1.05762773
73 fa_1_COUT_023:73 0.705085151
74 fa_1_COUT_023:74 0.705085151
75 fa_1_COUT_023:75 0.705085151
76 fa_1_COUT_023:76 0.352542576
77 fa_1_COUT_023:77 0.705085151
78 fa_1_COUT_023:78 0.705085151
79 fa_1_COUT_023:79 0.705085151
80 fa_1_COUT_023:80 0.352542576
81 fa_1_COUT_023:81 0.705085151
82 fa_1_COUT_023:82 0.705085151
83 fa_1_COUT_023:83 0.705085151
84 fa_1_COUT_023:84 0.705085151
85 fa_1_COUT_023:85 0.705085151
86 fa_1_COUT_023:86 0.705085151
87 fa_1_COUT_023:87 0.705085151
88 fa_1_COUT_023:88 1.05762773
89 fa_1_COUT_023:89 0.705085151
90 fa_1_COUT_023:90 0.705085151
91 fa_1_COUT_023:91 0.705085151
92 fa_1_COUT_023:92 0.352542576
93 fa_1_COUT_023:93 0.705085151
94 fa_1_COUT_023:94 0.705085151
95 fa_1_COUT_023:95 0.705085151
96 fa_1_COUT_023:96 0.352542576
*RES
1 u0:COUT fa_1_COUT_023:1 0
2 fa_1_COUT_023:1 fa_1_COUT_023:2 8.62126512
3 fa_1_COUT_023:2 fa_1_COUT_023:3 8.62126512
4 fa_1_COUT_023:3 fa_1_COUT_023:4 8.62126512
5 fa_1_COUT_023:4 fa_1_COUT_023:5 8.62126512
6 fa_1_COUT_023:5 fa_1_COUT_023:6 8.62126512
7 fa_1_COUT_023:6 fa_1_COUT_023:7 8.62126512
8 fa_1_COUT_023:7 fa_1_COUT_023:8 8.62126512
9 fa_1_COUT_023:8 fa_1_COUT_023:9 8.62126512
10 fa_1_COUT_023:9 fa_1_COUT_023:10 8.62126512
11 fa_1_COUT_023:10 fa_1_COUT_023:11 8.62126512
12 fa_1_COUT_023:11 fa_1_COUT_023:12 8.62126512
13 fa_1_COUT_023:12 fa_1_COUT_023:13 8.62126512
14 fa_1_COUT_023:13 fa_1_COUT_023:14 8.62126512
15 fa_1_COUT_023:14 fa_1_COUT_023:15 8.62126512
16 fa_1_COUT_023:15 fa_1_COUT_023:16 8.62126512
17 fa_1_COUT_023:16 fa_1_COUT_023:17 8.08243605
18 fa_1_COUT_023:17 fa_1_COUT_023:18 8.08243605
19 fa_1_COUT_023:18 fa_1_COUT_023:19 8.08243605
20 fa_1_COUT_023:19 fa_1_COUT_023:20 8.08243605
21 fa_1_COUT_023:20 fa_1_COUT_023:21 8.08243605
22 fa_1_COUT_023:21 fa_1_COUT_023:22 8.08243605
23 fa_1_COUT_023:22 fa_1_COUT_023:23 8.08243605
24 fa_1_COUT_023:23 fa_1_COUT_023:24 8.08243605
25 fa_1_COUT_023:24 fa_1_COUT_023:25 8.08243605
26 fa_1_COUT_023:25 fa_1_COUT_023:26 8.08243605
27 fa_1_COUT_023:26 fa_1_COUT_023:27 8.08243605
28 fa_1_COUT_023:27 fa_1_COUT_023:28 8.08243605
29 fa_1_COUT_023:28 fa_1_COUT_023:29 8.08243605
30 fa_1_COUT_023:29 fa_1_COUT_023:30 8.08243605
31 fa_1_COUT_023:30 fa_1_COUT_023:31 8.08243605
32 fa_1_COUT_023:31 fa_1_COUT_023:32 8.08243605
33 fa_1_COUT_023:32 fa_1_COUT_023:33 8.08243605
34 fa_1_COUT_023:33 fa_1_COUT_023:34 8.08243605
35 fa_1_COUT_023:34 fa_1_COUT_023:35 8.08243605
36 fa_1_COUT_023:35 fa_1_COUT_023:36 8.08243605
37 fa_1_COUT_023:36 u1:A 0
38 fa_1_COUT_023:32 fa_1_COUT_023:37 8.08243605
39 fa_1_COUT_023:37 fa_1_COUT_023:38 8.08243605
40 fa_1_COUT_023:38 fa_1_COUT_023:39 8.08243605
41 fa_1_COUT_023:39 fa_1_COUT_023:40 8.08243605
42 fa_1_COUT_023:40 u2:B 0
43 fa_1_COUT_023:24 fa_1_COUT_023:41 8.08243605
44 fa_1_COUT_023:41 fa_1_COUT_023:42 8.08243605
45 fa_1_COUT_023:42 fa_1_COUT_023:43 8.08243605
46 fa_1_COUT_023:43 fa_1_COUT_023:44 8.08243605
47 fa_1_COUT_023:44 fa_1_COUT_023:45 8.08243605
48 fa_1_COUT_023:45 fa_1_COUT_023:46 8.08243605
49 fa_1_COUT_023:46 fa_1_COUT_023:47 8.08243605
50 fa_1_COUT_023:47 fa_1_COUT_023:48 8.08243605
51 fa_1_COUT_023:48 fa_1_COUT_023:49 8.08243605
52 fa_1_COUT_023:49 fa_1_COUT_023:50 8.08243605
53 fa_1_COUT_023:50 fa_1_COUT_023:51 8.08243605
54 fa_1_COUT_023:51 fa_1_COUT_023:52 8.08243605
55 fa_1_COUT_023:52 u3:B 0
56 fa_1_COUT_023:48 fa_1_COUT_023:53 8.08243605
57 fa_1_COUT_023:53 fa_1_COUT_023:54 8.08243605
58 fa_1_COUT_023:54 fa_1_COUT_023:55 8.08243605
59 fa_1_COUT_023:55 fa_1_COUT_023:56 8.08243605
60 fa_1_COUT_023:56 u4:B 0
61 fa_1_COUT_023:16 fa_1_COUT_023:57 8.08243605
62 fa_1_COUT_023:57 fa_1_COUT_023:58 8.08243605
63 fa_1_COUT_023:58 fa_1_COUT_023:59 8.08243605
64 fa_1_COUT_023:59 fa_1_COUT_023:60 8.08243605
65 fa_1_COUT_023:60 fa_1_COUT_023:61 8.08243605
66 fa_1_COUT_023:61 fa_1_COUT_023:62 8.08243605
67 fa_1_COUT_023:62 fa_1_COUT_023:63 8.08243605
68 fa_1_COUT_023:63 fa_1_COUT_023:64 8.08243605
69 fa_1_COUT_023:64 fa_1_COUT_023:65 8.08243605
70 fa_1_COUT_023:65 fa_1_COUT_023:66 8.08243605
71 fa_1_COUT_023:66 fa_1_COUT_023:67 8.08243605
72 fa_1_COUT_023:67 fa_1_COUT_023:68 8.08243605
73 fa_1_COUT_023:68 fa_1_COUT_023:69 8.08243605
74 fa_1_COUT_023:69 fa_1_COUT_023:70 8.08243605
75 fa_1_COUT_023:70 fa_1_COUT_023:71 8.08243605
76 fa_1_COUT_023:71 fa_1_COUT_023:72 8.08243605
77 fa_1_COUT_023:72 fa_1_COUT_023:73 8.08243605
78 fa_1_COUT_023:73 fa_1_COUT_023:74 8.08243605
79 fa_1_COUT_023:74 fa_1_COUT_023:75 8.08243605
80 fa_1_COUT_023:75 fa_1_COUT_023:76 8.08243605
81 fa_1_COUT_023:76 u5:A 0
82 fa_1_COUT_023:72 fa_1_COUT_023:77 8.08243605
83 fa_1_COUT_023:77 fa_1_COUT_023:78 8.08243605
84 fa_1_COUT_023:78 fa_1_COUT_023:79 8.08243605
85 fa_1_COUT_023:79 fa_1_COUT_023:80 8.08243605
86 fa_1_COUT_023:80 u6:B 0
87 fa_1_COUT_023:64 fa_1_COUT_023:81 8.08243605
88 fa_1_COUT_023:81 fa_1_COUT_023:82 8.08243605
89 fa_1_COUT_023:82 fa_1_COUT_023:83 8.08243605
90 fa_1_COUT_023:83 fa_1_COUT_023:84 8.08243605
91 fa_1_COUT_023:84 fa_1_COUT_023:85 8.08243605
92 fa_1_COUT_023:85 fa_1_COUT_023:86 8.08243605
93 fa_1_COUT_023:86 fa_1_COUT_023:87 8.08243605
94 fa_1_COUT_023:87 fa_1_COUT_023:88 8.08243605
95 fa_1_COUT_023:88 fa_1_COUT_023:89 8.08243605
96 fa_1_COUT_023:89 fa_1_COUT_023:90 8.08243605
97 fa_1_COUT_023:90 fa_1_COUT_023:91 8.08243605
98 fa_1_COUT_023:91 fa_1_COUT_023:92 8.08243605
99 fa_1_COUT_023:92 u7:A 0
100 fa_1_COUT_023:88 fa_1_COUT_023:93 8.08243605
101 fa_1_COUT_023:93 fa_1_COUT_023:94 8.08243605
102 fa_1_COUT_023:94 fa_1_COUT_023:95 8.08243605
103 fa_1_COUT_023:95 fa_1_COUT_023:96 8.08243605
104 fa_1_COUT_023:96 u8:B 0
*END
