// Written by abceff nets -seed 1
// Case net fa_1_SUM_014: fa_1 SUM driving a chain of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_014"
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

*D_NET fa_1_SUM_014 65.123375
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand3_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__nand3_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_014:1 0.407021094
2 fa_1_SUM_014:2 0.814042188
3 fa_1_SUM_014:3 0.814042188
4 fa_1_SUM_014:4 0.814042188
5 fa_1_SUM_014:5 0.814042188
6 fa_1_SUM_014:6 0.814042188
7 fa_1_SUM_014:7 0.814042188
8 fa_1_SUM_014:8 0.814042188
9 fa_1_SUM_014:9 0.814042188
10 fa_1_SUM_014:10 0.814042188
11 fa_1_SUM_014:11 0.814042188
12 fa_1_SUM_014:12 0.814042188
13 fa_1_SUM_014:13 0.814042188
14 fa_1_SUM_014:14 0.814042188
15 fa_1_SUM_014:15 0.814042188
16 fa_1_SUM_014:16 0.814042188
17 fa_1_SUM_014:17 0.814042188
18 fa_1_SUM_014:18 0.814042188
19 fa_1_SUM_014:19 0.814042188
20 fa_1_SUM_014:20 0.814042188
21 fa_1_SUM_014:21 0.814042188
22 fa_1_SUM_014:22 0.814042188
23 fa_1_SUM_014:23 0.814042188
24 fa_1_SUM_014:24 0.814042188
25 fa_1_SUM_014:25 0.814042188
26 fa_1_SUM_014:26 0.814042188
27 fa_1_SUM_014:27 0.814042188
28 fa_1_SUM_014:28 0.814042188
29 fa_1_SUM_014:29 0.814042188
30 fa_1_SUM_014:30 0.814042188
31 fa_1_SUM_014:31 0.814042188
32 fa_1_SUM_014:32 0.814042188
33 fa_1_SUM_014:33 0.814042188
34 fa_1_SUM_014:34 0.814042188
35 fa_1_SUM_014:35 0.814042188
36 fa_1_SUM_014:36 0.814042188
37 fa_1_SUM_014:37 0.814042188
38 fa_1_SUM_014:38 0.814042188
39 fa_1_SUM_014:39 0.814042188
40 fa_1_SUM_014:40 0.814042188
41 fa_1_SUM_014:41 0.814042188
42 fa_1_SUM_014:42 0.814042188
43 fa_1_SUM_014:43 0.814042188
44 fa_1_SUM_014:44 0.814042188
45 fa_1_SUM_014:45 0.814042188
46 fa_1_SUM_014:46 0.814042188
47 fa_1_SUM_014:47 0.814042188
48 fa_1_SUM_014:48 0.814042188
49 fa_1_SUM_014:49 0.814042188
50 fa_1_SUM_014:50 0.814042188
51 fa_1_SUM_014:51 0.814042188
52 fa_1_SUM_014:52 0.814042188
53 fa_1_SUM_014:53 0.814042188
54 fa_1_SUM_014:54 0.814042188
55 fa_1_SUM_014:55 0.814042188
56 fa_1_SUM_014:56 0.814042188
57 fa_1_SUM_014:57 0.814042188
58 fa_1_SUM_014:58 0.814042188
59 fa_1_SUM_014:59 0.814042188
60 fa_1_SUM_014:60 0.814042188
61 fa_1_SUM_014:61 0.814042188
62 fa_1_SUM_014:62 0.814042188
63 fa_1_SUM_014:63 0.814042188
64 fa_1_SUM_014:64 0.814042188
65 fa_1_SUM_014:65 0.814042188
66 fa_1_SUM_014:66 0.814042188
67 fa_1_SUM_014:67 0.814042188
68 fa_1_SUM_014:68 0.814042188
69 fa_1_SUM_014:69 0.814042188
70 fa_1_SUM_014:70 0.814042188
71 fa_1_SUM_014:71 0.814042188
72 fa_1_SUM_014:72 0.814042188
73 fa_1_SUM_014:73 0.814042188
74 fa_1_SUM_014:74 0.814042188
75 fa_1_SUM_014:75 0.814042188
76 fa_1_SUM_014:76 0.814042188
77 fa_1_SUM_014:77 0.814042188
78 fa_1_SUM_014:78 0.814042188
79 fa_1_SUM_014:79 0.814042188
80 fa_1_SUM_014:80 0.814042188
81 fa_1_SUM_014:81 0.407021094
*RES
1 u0:SUM fa_1_SUM_014:1 0
2 fa_1_SUM_014:1 fa_1_SUM_014:2 699.034951
3 fa_1_SUM_014:2 fa_1_SUM_014:3 699.034951
4 fa_1_SUM_014:3 fa_1_SUM_014:4 699.034951
5 fa_1_SUM_014:4 fa_1_SUM_014:5 699.034951
6 fa_1_SUM_014:5 fa_1_SUM_014:6 699.034951
7 fa_1_SUM_014:6 u1:A 0
8 fa_1_SUM_014:6 fa_1_SUM_014:7 699.034951
9 fa_1_SUM_014:7 fa_1_SUM_014:8 699.034951
10 fa_1_SUM_014:8 fa_1_SUM_014:9 699.034951
11 fa_1_SUM_014:9 fa_1_SUM_014:10 699.034951
12 fa_1_SUM_014:10 fa_1_SUM_014:11 699.034951
13 fa_1_SUM_014:11 u2:B 0
14 fa_1_SUM_014:11 fa_1_SUM_014:12 699.034951
15 fa_1_SUM_014:12 fa_1_SUM_014:13 699.034951
16 fa_1_SUM_014:13 fa_1_SUM_014:14 699.034951
17 fa_1_SUM_014:14 fa_1_SUM_014:15 699.034951
18 fa_1_SUM_014:15 fa_1_SUM_014:16 699.034951
19 fa_1_SUM_014:16 u3:A 0
20 fa_1_SUM_014:16 fa_1_SUM_014:17 699.034951
21 fa_1_SUM_014:17 fa_1_SUM_014:18 699.034951
22 fa_1_SUM_014:18 fa_1_SUM_014:19 699.034951
23 fa_1_SUM_014:19 fa_1_SUM_014:20 699.034951
24 fa_1_SUM_014:20 fa_1_SUM_014:21 699.034951
25 fa_1_SUM_014:21 u4:A 0
26 fa_1_SUM_014:21 fa_1_SUM_014:22 699.034951
27 fa_1_SUM_014:22 fa_1_SUM_014:23 699.034951
28 fa_1_SUM_014:23 fa_1_SUM_014:24 699.034951
29 fa_1_SUM_014:24 fa_1_SUM_014:25 699.034951
30 fa_1_SUM_014:25 fa_1_SUM_014:26 699.034951
31 fa_1_SUM_014:26 u5:B 0
32 fa_1_SUM_014:26 fa_1_SUM_014:27 699.034951
33 fa_1_SUM_014:27 fa_1_SUM_014:28 699.034951
34 fa_1_SUM_014:28 fa_1_SUM_014:29 699.034951
35 fa_1_SUM_014:29 fa_1_SUM_014:30 699.034951
36 fa_1_SUM_014:30 fa_1_SUM_014:31 699.034951
37 fa_1_SUM_014:31 u6:B 0
38 fa_1_SUM_014:31 fa_1_SUM_014:32 699.034951
39 fa_1_SUM_014:32 fa_1_SUM_014:33 699.034951
40 fa_1_SUM_014:33 fa_1_SUM_014:34 699.034951
41 fa_1_SUM_014:34 fa_1_SUM_014:35 699.034951
42 fa_1_SUM_014:35 fa_1_SUM_014:36 699.034951
43 fa_1_SUM_014:36 u7:A 0
44 fa_1_SUM_014:36 fa_1_SUM_014:37 699.034951
45 fa_1_SUM_014:37 fa_1_SUM_014:38 699.034951
46 fa_1_SUM_014:38 fa_1_SUM_014:39 699.034951
47 fa_1_SUM_014:39 fa_1_SUM_014:40 699.034951
48 fa_1_SUM_014:40 fa_1_SUM_014:41 699.034951
49 fa_1_SUM_014:41 u8:A 0
50 fa_1_SUM_014:41 fa_1_SUM_014:42 699.034951
51 fa_1_SUM_014:42 fa_1_SUM_014:43 699.034951
52 fa_1_SUM_014:43 fa_1_SUM_014:44 699.034951
53 fa_1_SUM_014:44 fa_1_SUM_014:45 699.034951
54 fa_1_SUM_014:45 fa_1_SUM_014:46 699.034951
55 fa_1_SUM_014:46 u9:B 0
56 fa_1_SUM_014:46 fa_1_SUM_014:47 699.034951
57 fa_1_SUM_014:47 fa_1_SUM_014:48 699.034951
58 fa_1_SUM_014:48 fa_1_SUM_014:49 699.034951
59 fa_1_SUM_014:49 fa_1_SUM_014:50 699.034951
60 fa_1_SUM_014:50 fa_1_SUM_014:51 699.034951
61 fa_1_SUM_014:51 u10:A 0
62 fa_1_SUM_014:51 fa_1_SUM_014:52 699.034951
63 fa_1_SUM_014:52 fa_1_SUM_014:53 699.034951
64 fa_1_SUM_014:53 fa_1_SUM_014:54 699.034951
65 fa_1_SUM_014:54 fa_1_SUM_014:55 699.034951
66 fa_1_SUM_014:55 fa_1_SUM_014:56 699.034951
67 fa_1_SUM_014:56 u11:A 0
68 fa_1_SUM_014:56 fa_1_SUM_014:57 699.034951
69 fa_1_SUM_014:57 fa_1_SUM_014:58 699.034951
70 fa_1_SUM_014:58 fa_1_SUM_014:59 699.034951
71 fa_1_SUM_014:59 fa_1_SUM_014:60 699.034951
72 fa_1_SUM_014:60 fa_1_SUM_014:61 699.034951
73 fa_1_SUM_014:61 u12:A 0
74 fa_1_SUM_014:61 fa_1_SUM_014:62 699.034951
75 fa_1_SUM_014:62 fa_1_SUM_014:63 699.034951
76 fa_1_SUM_014:63 fa_1_SUM_014:64 699.034951
77 fa_1_SUM_014:64 fa_1_SUM_014:65 699.034951
78 fa_1_SUM_014:65 fa_1_SUM_014:66 699.034951
79 fa_1_SUM_014:66 u13:B 0
80 fa_1_SUM_014:66 fa_1_SUM_014:67 699.034951
81 fa_1_SUM_014:67 fa_1_SUM_014:68 699.034951
82 fa_1_SUM_014:68 fa_1_SUM_014:69 699.034951
83 fa_1_SUM_014:69 fa_1_SUM_014:70 699.034951
84 fa_1_SUM_014:70 fa_1_SUM_014:71 699.034951
85 fa_1_SUM_014:71 u14:A 0
86 fa_1_SUM_014:71 fa_1_SUM_014:72 699.034951
87 fa_1_SUM_014:72 fa_1_SUM_014:73 699.034951
88 fa_1_SUM_014:73 fa_1_SUM_014:74 699.034951
89 fa_1_SUM_014:74 fa_1_SUM_014:75 699.034951
90 fa_1_SUM_014:75 fa_1_SUM_014:76 699.034951
91 fa_1_SUM_014:76 u15:B 0
92 fa_1_SUM_014:76 fa_1_SUM_014:77 699.034951
93 fa_1_SUM_014:77 fa_1_SUM_014:78 699.034951
94 fa_1_SUM_014:78 fa_1_SUM_014:79 699.034951
95 fa_1_SUM_014:79 fa_1_SUM_014:80 699.034951
96 fa_1_SUM_014:80 fa_1_SUM_014:81 699.034951
97 fa_1_SUM_014:81 u16:B 0
*END
