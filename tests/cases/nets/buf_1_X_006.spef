// Written by abceff nets -seed 1
// Case net buf_1_X_006: buf_1 X driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_006"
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

*D_NET buf_1_X_006 57.6148129
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_006:1 0.36009258
2 buf_1_X_006:2 1.08027774
3 buf_1_X_006:3 0.720185161
4 buf_1_X_006:4 0.720185161
5 buf_1_X_006:5 0.720185161
6 buf_1_X_006:6 0.36009258
7 buf_1_X_006:7 1.08027774
8 buf_1_X_006:8 0.720185161
9 buf_1_X_006:9 0.720185161
10 buf_1_X_006:10 0.720185161
11 buf_1_X_006:11 0.36009258
12 buf_1_X_006:12 1.08027774
13 buf_1_X_006:13 0.720185161
14 buf_1_X_006:14 0.720185161
15 buf_1_X_006:15 0.720185161
16 buf_1_X_006:16 0.36009258
17 buf_1_X_006:17 1.08027774
18 buf_1_X_006:18 0.720185161
19 buf_1_X_006:19 0.720185161
20 buf_1_X_006:20 0.720185161
21 buf_1_X_006:21 0.36009258
22 buf_1_X_006:22 1.08027774
23 buf_1_X_006:23 0.720185161
24 buf_1_X_006:24 0.720185161
25 buf_1_X_006:25 0.720185161
26 buf_1_X_006:26 0.36009258
27 buf_1_X_006:27 1.08027774
28 buf_1_X_006:28 0.720185161
29 buf_1_X_006:29 0.720185161
30 buf_1_X_006:30 0.720185161
31 buf_1_X_006:31 0.36009258
32 buf_1_X_006:32 1.08027774
33 buf_1_X_006:33 0.720185161
34 buf_1_X_006:34 0.720185161
35 buf_1_X_006:35 0.720185161
36 buf_1_X_006:36 0.36009258
37 buf_1_X_006:37 1.08027774
38 buf_1_X_006:38 0.720185161
39 buf_1_X_006:39 0.720185161
40 buf_1_X_006:40 0.720185161
41 buf_1_X_006:41 0.36009258
42 buf_1_X_006:42 1.08027774
43 buf_1_X_006:43 0.720185161
44 buf_1_X_006:44 0.720185161
45 buf_1_X_006:45 0.720185161
46 buf_1_X_006:46 0.36009258
47 buf_1_X_006:47 1.08027774
48 buf_1_X_006:48 0.720185161
49 buf_1_X_006:49 0.720185161
50 buf_1_X_006:50 0.720185161
51 buf_1_X_006:51 0.36009258
52 buf_1_X_006:52 1.08027774
53 buf_1_X_006:53 0.720185161
54 buf_1_X_006:54 0.720185161
55 buf_1_X_006:55 0.720185161
56 buf_1_X_006:56 0.36009258
57 buf_1_X_006:57 1.08027774
58 buf_1_X_006:58 0.720185161
59 buf_1_X_006:59 0.720185161
60 buf_1_X_006:60 0.720185161
61 buf_1_X_006:61 0.36009258
62 buf_1_X_006:62 1.08027774
63 buf_1_X_006:63 0.720185161
64 buf_1_X_006:64 0.720185161
65 buf_1_X_006:65 0.720185161
66 buf_1_X_006:66 0.36009258
67 buf_1_X_006:67 1.08027774
68 buf_1_X_006:68 0.720185161
69 buf_1_X_006:69 0.720185161
70 buf_1_X_006:70 0.720185161
71 buf_1_X_006:71 0.36009258
72 buf_1_X_006:72 1.08027774
73 buf_1_X_006:73 0.720185161
74 buf_1_X_006:74 0.720185161
75 buf_1_X_006:75 0.720185161
76 buf_1_X_006:76 0.36009258
77 buf_1_X_006:77 0.720185161
78 buf_1_X_006:78 0.720185161
79 buf_1_X_006:79 0.720185161
80 buf_1_X_006:80 0.720185161
81 buf_1_X_006:81 0.36009258
*RES
1 u0:X buf_1_X_006:1 0
2 buf_1_X_006:1 buf_1_X_006:2 618.437971
3 buf_1_X_006:2 buf_1_X_006:3 618.437971
4 buf_1_X_006:3 buf_1_X_006:4 618.437971
5 buf_1_X_006:4 buf_1_X_006:5 618.437971
6 buf_1_X_006:5 buf_1_X_006:6 618.437971
7 buf_1_X_006:6 u1:B 0
8 buf_1_X_006:2 buf_1_X_006:7 618.437971
9 buf_1_X_006:7 buf_1_X_006:8 618.437971
10 buf_1_X_006:8 buf_1_X_006:9 618.437971
11 buf_1_X_006:9 buf_1_X_006:10 618.437971
12 buf_1_X_006:10 buf_1_X_006:11 618.437971
13 buf_1_X_006:11 u2:B 0
14 buf_1_X_006:7 buf_1_X_006:12 618.437971
15 buf_1_X_006:12 buf_1_X_006:13 618.437971
16 buf_1_X_006:13 buf_1_X_006:14 618.437971
17 buf_1_X_006:14 buf_1_X_006:15 618.437971
18 buf_1_X_006:15 buf_1_X_006:16 618.437971
19 buf_1_X_006:16 u3:B 0
20 buf_1_X_006:12 buf_1_X_006:17 618.437971
21 buf_1_X_006:17 buf_1_X_006:18 618.437971
22 buf_1_X_006:18 buf_1_X_006:19 618.437971
23 buf_1_X_006:19 buf_1_X_006:20 618.437971
24 buf_1_X_006:20 buf_1_X_006:21 618.437971
25 buf_1_X_006:21 u4:B 0
26 buf_1_X_006:17 buf_1_X_006:22 618.437971
27 buf_1_X_006:22 buf_1_X_006:23 618.437971
28 buf_1_X_006:23 buf_1_X_006:24 618.437971
29 buf_1_X_006:24 buf_1_X_006:25 618.437971
30 buf_1_X_006:25 buf_1_X_006:26 618.437971
31 buf_1_X_006:26 u5:B 0
32 buf_1_X_006:22 buf_1_X_006:27 618.437971
33 buf_1_X_006:27 buf_1_X_006:28 618.437971
34 buf_1_X_006:28 buf_1_X_006:29 618.437971
35 buf_1_X_006:29 buf_1_X_006:30 618.437971
36 buf_1_X_006:30 buf_1_X_006:31 618.437971
37 buf_1_X_006:31 u6:A 0
38 buf_1_X_006:27 buf_1_X_006:32 618.437971
39 buf_1_X_006:32 buf_1_X_006:33 618.437971
40 buf_1_X_006:33 buf_1_X_006:34 618.437971
41 buf_1_X_006:34 buf_1_X_006:35 618.437971
42 buf_1_X_006:35 buf_1_X_006:36 618.437971
43 buf_1_X_006:36 u7:B 0
44 buf_1_X_006:32 buf_1_X_006:37 618.437971
45 buf_1_X_006:37 buf_1_X_006:38 618.437971
46 buf_1_X_006:38 buf_1_X_006:39 618.437971
47 buf_1_X_006:39 buf_1_X_006:40 618.437971
48 buf_1_X_006:40 buf_1_X_006:41 618.437971
49 buf_1_X_006:41 u8:B 0
50 buf_1_X_006:37 buf_1_X_006:42 618.437971
51 buf_1_X_006:42 buf_1_X_006:43 618.437971
52 buf_1_X_006:43 buf_1_X_006:44 618.437971
53 buf_1_X_006:44 buf_1_X_006:45 618.437971
54 buf_1_X_006:45 buf_1_X_006:46 618.437971
55 buf_1_X_006:46 u9:A 0
56 buf_1_X_006:42 buf_1_X_006:47 618.437971
57 buf_1_X_006:47 buf_1_X_006:48 618.437971
58 buf_1_X_006:48 buf_1_X_006:49 618.437971
59 buf_1_X_006:49 buf_1_X_006:50 618.437971
60 buf_1_X_006:50 buf_1_X_006:51 618.437971
61 buf_1_X_006:51 u10:B 0
62 buf_1_X_006:47 buf_1_X_006:52 618.437971
63 buf_1_X_006:52 buf_1_X_006:53 618.437971
64 buf_1_X_006:53 buf_1_X_006:54 618.437971
65 buf_1_X_006:54 buf_1_X_006:55 618.437971
66 buf_1_X_006:55 buf_1_X_006:56 618.437971
67 buf_1_X_006:56 u11:A 0
68 buf_1_X_006:52 buf_1_X_006:57 618.437971
69 buf_1_X_006:57 buf_1_X_006:58 618.437971
70 buf_1_X_006:58 buf_1_X_006:59 618.437971
71 buf_1_X_006:59 buf_1_X_006:60 618.437971
72 buf_1_X_006:60 buf_1_X_006:61 618.437971
73 buf_1_X_006:61 u12:A 0
74 buf_1_X_006:57 buf_1_X_006:62 618.437971
75 buf_1_X_006:62 buf_1_X_006:63 618.437971
76 buf_1_X_006:63 buf_1_X_006:64 618.437971
77 buf_1_X_006:64 buf_1_X_006:65 618.437971
78 buf_1_X_006:65 buf_1_X_006:66 618.437971
79 buf_1_X_006:66 u13:B 0
80 buf_1_X_006:62 buf_1_X_006:67 618.437971
81 buf_1_X_006:67 buf_1_X_006:68 618.437971
82 buf_1_X_006:68 buf_1_X_006:69 618.437971
83 buf_1_X_006:69 buf_1_X_006:70 618.437971
84 buf_1_X_006:70 buf_1_X_006:71 618.437971
85 buf_1_X_006:71 u14:B 0
86 buf_1_X_006:67 buf_1_X_006:72 618.437971
87 buf_1_X_006:72 buf_1_X_006:73 618.437971
88 buf_1_X_006:73 buf_1_X_006:74 618.437971
89 buf_1_X_006:74 buf_1_X_006:75 618.437971
90 buf_1_X_006:75 buf_1_X_006:76 618.437971
91 buf_1_X_006:76 u15:B 0
92 buf_1_X_006:72 buf_1_X_006:77 618.437971
93 buf_1_X_006:77 buf_1_X_006:78 618.437971
94 buf_1_X_006:78 buf_1_X_006:79 618.437971
95 buf_1_X_006:79 buf_1_X_006:80 618.437971
96 buf_1_X_006:80 buf_1_X_006:81 618.437971
97 buf_1_X_006:81 u16:B 0
*END
