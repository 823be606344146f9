// Written by abceff nets -seed 1
// Case net fa_1_COUT_023: fa_1 COUT driving a chain of fanout 8 in met2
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

*D_NET fa_1_COUT_023 67.688201
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_023:1 0.384592051
2 fa_1_COUT_023:2 0.769184103
3 fa_1_COUT_023:3 0.769184103
4 fa_1_COUT_023:4 0.769184103
5 fa_1_COUT_023:5 0.769184103
6 fa_1_COUT_023:6 0.769184103
7 fa_1_COUT_023:7 0.769184103
8 fa_1_COUT_023:8 0.769184103
9 fa_1_COUT_023:9 0.769184103
10 fa_1_COUT_023:10 0.769184103
11 fa_1_COUT_023:11 0.769184103
12 fa_1_COUT_023:12 0.769184103
13 fa_1_COUT_023:13 0.769184103
14 fa_1_COUT_023:14 0.769184103
15 fa_1_COUT_023:15 0.769184103
16 fa_1_COUT_023:16 0.769184103
17 fa_1_COUT_023:17 0.769184103
18 fa_1_COUT_023:18 0.769184103
19 fa_1_COUT_023:19 0.769184103
20 fa_1_COUT_023:20 0.769184103
21 fa_1_COUT_023:21 0.769184103
22 fa_1_COUT_023:22 0.769184103
23 fa_1_COUT_023:23 0.769184103
24 fa_1_COUT_023:24 0.769184103
25 fa_1_COUT_023:25 0.769184103
26 fa_1_COUT_023:26 0.769184103
27 fa_1_COUT_023:27 0.769184103
28 fa_1_COUT_023:28 0.769184103
29 fa_1_COUT_023:29 0.769184103
30 fa_1_COUT_023:30 0.769184103
31 fa_1_COUT_023:31 0.769184103
32 fa_1_COUT_023:32 0.769184103
33 fa_1_COUT_023:33 0.769184103
34 fa_1_COUT_023:34 0.769184103
35 fa_1_COUT_023:35 0.769184103
36 fa_1_COUT_023:36 0.769184103
37 fa_1_COUT_023:37 0.769184103
38 fa_1_COUT_023:38 0.769184103
39 fa_1_COUT_023:39 0.769184103
40 fa_1_COUT_023:40 0.769184103
41 fa_1_COUT_023:41 0.769184103
42 fa_1_COUT_023:42 0.769184103
43 fa_1_COUT_023:43 0.769184103
44 fa_1_COUT_023:44 0.769184103
45 fa_1_COUT_023:45 0.769184103
46 fa_1_COUT_023:46 0.769184103
47 fa_1_COUT_023:47 0.769184103
48 fa_1_COUT_023:48 0.769184103
49 fa_1_COUT_023:49 0.769184103
50 fa_1_COUT_023:50 0.769184103
51 fa_1_COUT_023:51 0.769184103
52 fa_1_COUT_023:52 0.769184103
53 fa_1_COUT_023:53 0.769184103
54 fa_1_COUT_023:54 0.769184103
55 fa_1_COUT_023:55 0.769184103
56 fa_1_COUT_023:56 0.769184103
57 fa_1_COUT_023:57 0.769184103
58 fa_1_COUT_023:58 0.769184103
59 fa_1_COUT_023:59 0.769184103
60 fa_1_COUT_023:60 0.769184103
61 fa_1_COUT_023:61 0.769184103
62 fa_1_COUT_023:62 0.769184103
63 fa_1_COUT_023:63 0.769184103
64 fa_1_COUT_023:64 0.769184103
65 fa_1_COUT_023:65 0.769184103
66 fa_1_COUT_023:66 0.769184103
67 fa_1_COUT_023:67 0.769184103
68 fa_1_COUT_023:68 0.769184103
69 fa_1_COUT_023:69 0.769184103
70 fa_1_COUT_023:70 0.769184103
71 fa_1_COUT_023:71 0.769184103
72 fa_1_COUT_023:72 0.769184103
73 fa_1_COUT_023:73 0.769184103
74 fa_1_COUT_023:74 0.769184103
75 fa_1_COUT_023:75 0.769184103
76 fa_1_COUT_023:76 0.769184103
77 fa_1_COUT_023:77 0.769184103
78 fa_1_COUT_023:78 0.769184103
79 fa_1_COUT_023:79 0.769184103
80 fa_1_COUT_023:80 0.769184103
81 fa_1_COUT_023:81 0.769184103
82 fa_1_COUT_023:82 0.769184103
83 fa_1_COUT_023:83 0.769184103
84 fa_1_COUT_023:84 0.769184103
85 fa_1_COUT_023:85 0.769184103
86 fa_1_COUT_023:86 0.769184103
87 fa_1_COUT_023:87 0.769184103
88 fa_1_COUT_023:88 0.769184103
89 fa_1_COUT_023:89 0.384592051
*RES
1 u0:COUT fa_1_COUT_023:1 0
2 fa_1_COUT_023:1 fa_1_COUT_023:2 8.81720642
3 fa_1_COUT_023:2 fa_1_COUT_023:3 8.81720642
4 fa_1_COUT_023:3 fa_1_COUT_023:4 8.81720642
5 fa_1_COUT_023:4 fa_1_COUT_023:5 8.81720642
6 fa_1_COUT_023:5 fa_1_COUT_023:6 8.81720642
7 fa_1_COUT_023:6 fa_1_COUT_023:7 8.81720642
8 fa_1_COUT_023:7 fa_1_COUT_023:8 8.81720642
9 fa_1_COUT_023:8 fa_1_COUT_023:9 8.81720642
10 fa_1_COUT_023:9 fa_1_COUT_023:10 8.81720642
11 fa_1_COUT_023:10 fa_1_COUT_023:11 8.81720642
12 fa_1_COUT_023:11 fa_1_COUT_023:12 8.81720642
13 fa_1_COUT_023:12 u1:A 0
14 fa_1_COUT_023:12 fa_1_COUT_023:13 8.81720642
15 fa_1_COUT_023:13 fa_1_COUT_023:14 8.81720642
16 fa_1_COUT_023:14 fa_1_COUT_023:15 8.81720642
17 fa_1_COUT_023:15 fa_1_COUT_023:16 8.81720642
18 fa_1_COUT_023:16 fa_1_COUT_023:17 8.81720642
19 fa_1_COUT_023:17 fa_1_COUT_023:18 8.81720642
20 fa_1_COUT_023:18 fa_1_COUT_023:19 8.81720642
21 fa_1_COUT_023:19 fa_1_COUT_023:20 8.81720642
22 fa_1_COUT_023:20 fa_1_COUT_023:21 8.81720642
23 fa_1_COUT_023:21 fa_1_COUT_023:22 8.81720642
24 fa_1_COUT_023:22 fa_1_COUT_023:23 8.81720642
25 fa_1_COUT_023:23 u2:B 0
26 fa_1_COUT_023:23 fa_1_COUT_023:24 8.81720642
27 fa_1_COUT_023:24 fa_1_COUT_023:25 8.81720642
28 fa_1_COUT_023:25 fa_1_COUT_023:26 8.81720642
29 fa_1_COUT_023:26 fa_1_COUT_023:27 8.81720642
30 fa_1_COUT_023:27 fa_1_COUT_023:28 8.81720642
31 fa_1_COUT_023:28 fa_1_COUT_023:29 8.81720642
32 fa_1_COUT_023:29 fa_1_COUT_023:30 8.81720642
33 fa_1_COUT_023:30 fa_1_COUT_023:31 8.81720642
34 fa_1_COUT_023:31 fa_1_COUT_023:32 8.81720642
35 fa_1_COUT_023:32 fa_1_COUT_023:33 8.81720642
36 fa_1_COUT_023:33 fa_1_COUT_023:34 8.81720642
37 fa_1_COUT_023:34 u3:A 0
38 fa_1_COUT_023:34 fa_1_COUT_023:35 8.81720642
39 fa_1_COUT_023:35 fa_1_COUT_023:36 8.81720642
40 fa_1_COUT_023:36 fa_1_COUT_023:37 8.81720642
41 fa_1_COUT_023:37 fa_1_COUT_023:38 8.81720642
42 fa_1_COUT_023:38 fa_1_COUT_023:39 8.81720642
43 fa_1_COUT_023:39 fa_1_COUT_023:40 8.81720642
44 fa_1_COUT_023:40 fa_1_COUT_023:41 8.81720642
45 fa_1_COUT_023:41 fa_1_COUT_023:42 8.81720642
46 fa_1_COUT_023:42 fa_1_COUT_023:43 8.81720642
47 fa_1_COUT_023:43 fa_1_COUT_023:44 8.81720642
48 fa_1_COUT_023:44 fa_1_COUT_023:45 8.81720642
49 fa_1_COUT_023:45 u4:A 0
50 fa_1_COUT_023:45 fa_1_COUT_023:46 8.81720642
51 fa_1_COUT_023:46 fa_1_COUT_023:47 8.81720642
52 fa_1_COUT_023:47 fa_1_COUT_023:48 8.81720642
53 fa_1_COUT_023:48 fa_1_COUT_023:49 8.81720642
54 fa_1_COUT_023:49 fa_1_COUT_023:50 8.81720642
55 fa_1_COUT_023:50 fa_1_COUT_023:51 8.81720642
56 fa_1_COUT_023:51 fa_1_COUT_023:52 8.81720642
57 fa_1_COUT_023:52 fa_1_COUT_023:53 8.81720642
58 fa_1_COUT_023:53 fa_1_COUT_023:54 8.81720642
59 fa_1_COUT_023:54 fa_1_COUT_023:55 8.81720642
60 fa_1_COUT_023:55 fa_1_COUT_023:56 8.81720642
61 fa_1_COUT_023:56 u5:B 0
62 fa_1_COUT_023:56 fa_1_COUT_023:57 8.81720642
63 fa_1_COUT_023:57 fa_1_COUT_023:58 8.81720642
64 fa_1_COUT_023:58 fa_1_COUT_023:59 8.81720642
65 fa_1_COUT_023:59 fa_1_COUT_023:60 8.81720642
66 fa_1_COUT_023:60 fa_1_COUT_023:61 8.81720642
67 fa_1_COUT_023:61 fa_1_COUT_023:62 8.81720642
68 fa_1_COUT_023:62 fa_1_COUT_023:63 8.81720642
69 fa_1_COUT_023:63 fa_1_COUT_023:64 8.81720642
70 fa_1_COUT_023:64 fa_1_COUT_023:65 8.81720642
71 fa_1_COUT_023:65 fa_1_COUT_023:66 8.81720642
72 fa_1_COUT_023:66 fa_1_COUT_023:67 8.81720642
73 fa_1_COUT_023:67 u6:A 0
74 fa_1_COUT_023:67 fa_1_COUT_023:68 8.81720642
75 fa_1_COUT_023:68 fa_1_COUT_023:69 8.81720642
76 fa_1_COUT_023:69 fa_1_COUT_023:70 8.81720642
77 fa_1_COUT_023:70 fa_1_COUT_023:71 8.81720642
78 fa_1_COUT_023:71 fa_1_COUT_023:72 8.81720642
79 fa_1_COUT_023:72 fa_1_COUT_023:73 8.81720642
80 fa_1_COUT_023:73 fa_1_COUT_023:74 8.81720642
81 fa_1_COUT_023:74 fa_1_COUT_023:75 8.81720642
82 fa_1_COUT_023:75 fa_1_COUT_023:76 8.81720642
83 fa_1_COUT_023:76 fa_1_COUT_023:77 8.81720642
84 fa_1_COUT_023:77 fa_1_COUT_023:78 8.81720642
85 fa_1_COUT_023:78 u7:B 0
86 fa_1_COUT_023:78 fa_1_COUT_023:79 8.81720642
87 fa_1_COUT_023:79 fa_1_COUT_023:80 8.81720642
88 fa_1_COUT_023:80 fa_1_COUT_023:81 8.81720642
89 fa_1_COUT_023:81 fa_1_COUT_023:82 8.81720642
90 fa_1_COUT_023:82 fa_1_COUT_023:83 8.81720642
91 fa_1_COUT_023:83 fa_1_COUT_023:84 8.81720642
92 fa_1_COUT_023:84 fa_1_COUT_023:85 8.81720642
93 fa_1_COUT_023:85 fa_1_COUT_023:86 8.81720642
94 fa_1_COUT_023:86 fa_1_COUT_023:87 8.81720642
95 fa_1_COUT_023:87 fa_1_COUT_023:88 8.81720642
96 fa_1_COUT_023:88 fa_1_COUT_023:89 8.81720642
97 fa_1_COUT_023:89 u8:B 0
*END
