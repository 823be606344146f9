// Written by abceff nets -seed 1
// Case net inv_1_Y_021: inv_1 Y driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_021"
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

*D_NET inv_1_Y_021 49.8964381
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_021:1 0.415803651
2 inv_1_Y_021:2 0.831607302
3 inv_1_Y_021:3 0.831607302
4 inv_1_Y_021:4 0.831607302
5 inv_1_Y_021:5 0.831607302
6 inv_1_Y_021:6 0.831607302
7 inv_1_Y_021:7 1.24741095
8 inv_1_Y_021:8 0.831607302
9 inv_1_Y_021:9 0.831607302
10 inv_1_Y_021:10 1.24741095
11 inv_1_Y_021:11 0.831607302
12 inv_1_Y_021:12 0.831607302
13 inv_1_Y_021:13 1.03950913
14 inv_1_Y_021:14 0.623705477
15 inv_1_Y_021:15 0.935558215
16 inv_1_Y_021:16 0.623705477
17 inv_1_Y_021:17 0.311852738
18 inv_1_Y_021:18 0.623705477
19 inv_1_Y_021:19 0.311852738
20 inv_1_Y_021:20 0.623705477
21 inv_1_Y_021:21 0.935558215
22 inv_1_Y_021:22 0.623705477
23 inv_1_Y_021:23 0.311852738
24 inv_1_Y_021:24 0.623705477
25 inv_1_Y_021:25 0.311852738
26 inv_1_Y_021:26 0.831607302
27 inv_1_Y_021:27 0.831607302
28 inv_1_Y_021:28 1.03950913
29 inv_1_Y_021:29 0.623705477
30 inv_1_Y_021:30 0.935558215
31 inv_1_Y_021:31 0.623705477
32 inv_1_Y_021:32 0.311852738
33 inv_1_Y_021:33 0.623705477
34 inv_1_Y_021:34 0.311852738
35 inv_1_Y_021:35 0.623705477
36 inv_1_Y_021:36 0.935558215
37 inv_1_Y_021:37 0.623705477
38 inv_1_Y_021:38 0.311852738
39 inv_1_Y_021:39 0.623705477
40 inv_1_Y_021:40 0.311852738
41 inv_1_Y_021:41 0.831607302
42 inv_1_Y_021:42 0.831607302
43 inv_1_Y_021:43 1.24741095
44 inv_1_Y_021:44 0.831607302
45 inv_1_Y_021:45 0.831607302
46 inv_1_Y_021:46 1.03950913
47 inv_1_Y_021:47 0.623705477
48 inv_1_Y_021:48 0.935558215
49 inv_1_Y_021:49 0.623705477
50 inv_1_Y_021:50 0.311852738
51 inv_1_Y_021:51 0.623705477
52 inv_1_Y_021:52 0.311852738
53 inv_1_Y_021:53 0.623705477
54 inv_1_Y_021:54 0.935558215
55 inv_1_Y_021:55 0.623705477
56 inv_1_Y_021:56 0.311852738
57 inv_1_Y_021:57 0.623705477
58 inv_1_Y_021:58 0.311852738
59 inv_1_Y_021:59 0.831607302
60 inv_1_Y_021:60 0.831607302
61 inv_1_Y_021:61 1.03950913
62 inv_1_Y_021:62 0.623705477
63 inv_1_Y_021:63 0.935558215
64 inv_1_Y_021:64 0.623705477
65 inv_1_Y_021:65 0.311852738
66 inv_1_Y_021:66 0.623705477
67 inv_1_Y_021:67 0.311852738
68 inv_1_Y_021:68 0.623705477
69 inv_1_Y_021:69 0.935558215
70 inv_1_Y_021:70 0.623705477
71 inv_1_Y_021:71 0.311852738
72 inv_1_Y_021:72 0.623705477
73 inv_1_Y_021:73 0.311852738
*RES
1 u0:Y inv_1_Y_021:1 0
2 inv_1_Y_021:1 inv_1_Y_021:2 714.11848
3 inv_1_Y_021:2 inv_1_Y_021:3 714.11848
4 inv_1_Y_021:3 inv_1_Y_021:4 714.11848
5 inv_1_Y_021:4 inv_1_Y_021:5 714.11848
6 inv_1_Y_021:5 inv_1_Y_021:6 714.11848
7 inv_1_Y_021:6 inv_1_Y_021:7 714.11848
8 inv_1_Y_021:7 inv_1_Y_021:8 714.11848
9 inv_1_Y_021:8 inv_1_Y_021:9 714.11848
10 inv_1_Y_021:9 inv_1_Y_021:10 714.11848
11 inv_1_Y_021:10 inv_1_Y_021:11 714.11848
12 inv_1_Y_021:11 inv_1_Y_021:12 714.11848
13 inv_1_Y_021:12 inv_1_Y_021:13 714.11848
14 inv_1_Y_021:13 inv_1_Y_021:14 535.58886
15 inv_1_Y_021:14 inv_1_Y_021:15 535.58886
16 inv_1_Y_021:15 inv_1_Y_021:16 535.58886
17 inv_1_Y_021:16 inv_1_Y_021:17 535.58886
18 inv_1_Y_021:17 u1:A 0
19 inv_1_Y_021:15 inv_1_Y_021:18 535.58886
20 inv_1_Y_021:18 inv_1_Y_021:19 535.58886
21 inv_1_Y_021:19 u2:B 0
22 inv_1_Y_021:13 inv_1_Y_021:20 535.58886
23 inv_1_Y_021:20 inv_1_Y_021:21 535.58886
24 inv_1_Y_021:21 inv_1_Y_021:22 535.58886
25 inv_1_Y_021:22 inv_1_Y_021:23 535.58886
26 inv_1_Y_021:23 u3:B 0
27 inv_1_Y_021:21 inv_1_Y_021:24 535.58886
28 inv_1_Y_021:24 inv_1_Y_021:25 535.58886
29 inv_1_Y_021:25 u4:A 0
30 inv_1_Y_021:10 inv_1_Y_021:26 714.11848
31 inv_1_Y_021:26 inv_1_Y_021:27 714.11848
32 inv_1_Y_021:27 inv_1_Y_021:28 714.11848
33 inv_1_Y_021:28 inv_1_Y_021:29 535.58886
34 inv_1_Y_021:29 inv_1_Y_021:30 535.58886
35 inv_1_Y_021:30 inv_1_Y_021:31 535.58886
36 inv_1_Y_021:31 inv_1_Y_021:32 535.58886
37 inv_1_Y_021:32 u5:B 0
38 inv_1_Y_021:30 inv_1_Y_021:33 535.58886
39 inv_1_Y_021:33 inv_1_Y_021:34 535.58886
40 inv_1_Y_021:34 u6:B 0
41 inv_1_Y_021:28 inv_1_Y_021:35 535.58886
42 inv_1_Y_021:35 inv_1_Y_021:36 535.58886
43 inv_1_Y_021:36 inv_1_Y_021:37 535.58886
44 inv_1_Y_021:37 inv_1_Y_021:38 535.58886
45 inv_1_Y_021:38 u7:B 0
46 inv_1_Y_021:36 inv_1_Y_021:39 535.58886
47 inv_1_Y_021:39 inv_1_Y_021:40 535.58886
48 inv_1_Y_021:40 u8:B 0
49 inv_1_Y_021:7 inv_1_Y_021:41 714.11848
50 inv_1_Y_021:41 inv_1_Y_021:42 714.11848
51 inv_1_Y_021:42 inv_1_Y_021:43 714.11848
52 inv_1_Y_021:43 inv_1_Y_021:44 714.11848
53 inv_1_Y_021:44 inv_1_Y_021:45 714.11848
54 inv_1_Y_021:45 inv_1_Y_021:46 714.11848
55 inv_1_Y_021:46 inv_1_Y_021:47 535.58886
56 inv_1_Y_021:47 inv_1_Y_021:48 535.58886
57 inv_1_Y_021:48 inv_1_Y_021:49 535.58886
58 inv_1_Y_021:49 inv_1_Y_021:50 535.58886
59 inv_1_Y_021:50 u9:A 0
60 inv_1_Y_021:48 inv_1_Y_021:51 535.58886
61 inv_1_Y_021:51 inv_1_Y_021:52 535.58886
62 inv_1_Y_021:52 u10:A 0
63 inv_1_Y_021:46 inv_1_Y_021:53 535.58886
64 inv_1_Y_021:53 inv_1_Y_021:54 535.58886
65 inv_1_Y_021:54 inv_1_Y_021:55 535.58886
66 inv_1_Y_021:55 inv_1_Y_021:56 535.58886
67 inv_1_Y_021:56 u11:A 0
68 inv_1_Y_021:54 inv_1_Y_021:57 535.58886
69 inv_1_Y_021:57 inv_1_Y_021:58 535.58886
70 inv_1_Y_021:58 u12:A 0
71 inv_1_Y_021:43 inv_1_Y_021:59 714.11848
72 inv_1_Y_021:59 inv_1_Y_021:60 714.11848
73 inv_1_Y_021:60 inv_1_Y_021:61 714.11848
74 inv_1_Y_021:61 inv_1_Y_021:62 535.58886
75 inv_1_Y_021:62 inv_1_Y_021:63 535.58886
76 inv_1_Y_021:63 inv_1_Y_021:64 535.58886
77 inv_1_Y_021:64 inv_1_Y_021:65 535.58886
78 inv_1_Y_021:65 u13:B 0
79 inv_1_Y_021:63 inv_1_Y_021:66 535.58886
80 inv_1_Y_021:66 inv_1_Y_021:67 535.58886
81 inv_1_Y_021:67 u14:B 0
82 inv_1_Y_021:61 inv_1_Y_021:68 535.58886
83 inv_1_Y_021:68 inv_1_Y_021:69 535.58886
84 inv_1_Y_021:69 inv_1_Y_021:70 535.58886
85 inv_1_Y_021:70 inv_1_Y_021:71 535.58886
86 inv_1_Y_021:71 u15:B 0
87 inv_1_Y_021:69 inv_1_Y_021:72 535.58886
88 inv_1_Y_021:72 inv_1_Y_021:73 535.58886
89 inv_1_Y_021:73 u16:B 0
*END
