// Written by abceff nets -seed 1
// Case net mux2i_4_Y_026: mux2i_4 Y driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_026"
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

*D_NET mux2i_4_Y_026 39.4848984
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_026:1 0.246780615
2 mux2i_4_Y_026:2 0.82260205
3 mux2i_4_Y_026:3 0.65808164
4 mux2i_4_Y_026:4 0.65808164
5 mux2i_4_Y_026:5 0.32904082
6 mux2i_4_Y_026:6 0.82260205
7 mux2i_4_Y_026:7 0.65808164
8 mux2i_4_Y_026:8 0.65808164
9 mux2i_4_Y_026:9 0.32904082
10 mux2i_4_Y_026:10 0.82260205
11 mux2i_4_Y_026:11 0.65808164
12 mux2i_4_Y_026:12 0.65808164
13 mux2i_4_Y_026:13 0.32904082
14 mux2i_4_Y_026:14 0.82260205
15 mux2i_4_Y_026:15 0.65808164
16 mux2i_4_Y_026:16 0.65808164
17 mux2i_4_Y_026:17 0.32904082
18 mux2i_4_Y_026:18 0.82260205
19 mux2i_4_Y_026:19 0.65808164
20 mux2i_4_Y_026:20 0.65808164
21 mux2i_4_Y_026:21 0.32904082
22 mux2i_4_Y_026:22 0.82260205
23 mux2i_4_Y_026:23 0.65808164
24 mux2i_4_Y_026:24 0.65808164
25 mux2i_4_Y_026:25 0.32904082
26 mux2i_4_Y_026:26 0.82260205
27 mux2i_4_Y_026:27 0.65808164
28 mux2i_4_Y_026:28 0.65808164
29 mux2i_4_Y_026:29 0.32904082
30 mux2i_4_Y_026:30 0.82260205
31 mux2i_4_Y_026:31 0.65808164
32 mux2i_4_Y_026:32 0.65808164
33 mux2i_4_Y_026:33 0.32904082
34 mux2i_4_Y_026:34 0.82260205
35 mux2i_4_Y_026:35 0.65808164
36 mux2i_4_Y_026:36 0.65808164
37 mux2i_4_Y_026:37 0.32904082
38 mux2i_4_Y_026:38 0.82260205
39 mux2i_4_Y_026:39 0.65808164
40 mux2i_4_Y_026:40 0.65808164
41 mux2i_4_Y_026:41 0.32904082
42 mux2i_4_Y_026:42 0.82260205
43 mux2i_4_Y_026:43 0.65808164
44 mux2i_4_Y_026:44 0.65808164
45 mux2i_4_Y_026:45 0.32904082
46 mux2i_4_Y_026:46 0.82260205
47 mux2i_4_Y_026:47 0.65808164
48 mux2i_4_Y_026:48 0.65808164
49 mux2i_4_Y_026:49 0.32904082
50 mux2i_4_Y_026:50 0.82260205
51 mux2i_4_Y_026:51 0.65808164
52 mux2i_4_Y_026:52 0.65808164
53 mux2i_4_Y_026:53 0.32904082
54 mux2i_4_Y_026:54 0.82260205
55 mux2i_4_Y_026:55 0.65808164
56 mux2i_4_Y_026:56 0.65808164
57 mux2i_4_Y_026:57 0.32904082
58 mux2i_4_Y_026:58 0.82260205
59 mux2i_4_Y_026:59 0.65808164
60 mux2i_4_Y_026:60 0.65808164
61 mux2i_4_Y_026:61 0.32904082
62 mux2i_4_Y_026:62 0.575821435
63 mux2i_4_Y_026:63 0.65808164
64 mux2i_4_Y_026:64 0.65808164
65 mux2i_4_Y_026:65 0.32904082
*RES
1 u0:Y mux2i_4_Y_026:1 0
2 mux2i_4_Y_026:1 mux2i_4_Y_026:2 423.83129
3 mux2i_4_Y_026:2 mux2i_4_Y_026:3 565.108386
4 mux2i_4_Y_026:3 mux2i_4_Y_026:4 565.108386
5 mux2i_4_Y_026:4 mux2i_4_Y_026:5 565.108386
6 mux2i_4_Y_026:5 u1:B 0
7 mux2i_4_Y_026:2 mux2i_4_Y_026:6 423.83129
8 mux2i_4_Y_026:6 mux2i_4_Y_026:7 565.108386
9 mux2i_4_Y_026:7 mux2i_4_Y_026:8 565.108386
10 mux2i_4_Y_026:8 mux2i_4_Y_026:9 565.108386
11 mux2i_4_Y_026:9 u2:A 0
12 mux2i_4_Y_026:6 mux2i_4_Y_026:10 423.83129
13 mux2i_4_Y_026:10 mux2i_4_Y_026:11 565.108386
14 mux2i_4_Y_026:11 mux2i_4_Y_026:12 565.108386
15 mux2i_4_Y_026:12 mux2i_4_Y_026:13 565.108386
16 mux2i_4_Y_026:13 u3:B 0
17 mux2i_4_Y_026:10 mux2i_4_Y_026:14 423.83129
18 mux2i_4_Y_026:14 mux2i_4_Y_026:15 565.108386
19 mux2i_4_Y_026:15 mux2i_4_Y_026:16 565.108386
20 mux2i_4_Y_026:16 mux2i_4_Y_026:17 565.108386
21 mux2i_4_Y_026:17 u4:A 0
22 mux2i_4_Y_026:14 mux2i_4_Y_026:18 423.83129
23 mux2i_4_Y_026:18 mux2i_4_Y_026:19 565.108386
24 mux2i_4_Y_026:19 mux2i_4_Y_026:20 565.108386
25 mux2i_4_Y_026:20 mux2i_4_Y_026:21 565.108386
26 mux2i_4_Y_026:21 u5:B 0
27 mux2i_4_Y_026:18 mux2i_4_Y_026:22 423.83129
28 mux2i_4_Y_026:22 mux2i_4_Y_026:23 565.108386
29 mux2i_4_Y_026:23 mux2i_4_Y_026:24 565.108386
30 mux2i_4_Y_026:24 mux2i_4_Y_026:25 565.108386
31 mux2i_4_Y_026:25 u6:B 0
32 mux2i_4_Y_026:22 mux2i_4_Y_026:26 423.83129
33 mux2i_4_Y_026:26 mux2i_4_Y_026:27 565.108386
34 mux2i_4_Y_026:27 mux2i_4_Y_026:28 565.108386
35 mux2i_4_Y_026:28 mux2i_4_Y_026:29 565.108386
36 mux2i_4_Y_026:29 u7:B 0
37 mux2i_4_Y_026:26 mux2i_4_Y_026:30 423.83129
38 mux2i_4_Y_026:30 mux2i_4_Y_026:31 565.108386
39 mux2i_4_Y_026:31 mux2i_4_Y_026:32 565.108386
40 mux2i_4_Y_026:32 mux2i_4_Y_026:33 565.108386
41 mux2i_4_Y_026:33 u8:B 0
42 mux2i_4_Y_026:30 mux2i_4_Y_026:34 423.83129
43 mux2i_4_Y_026:34 mux2i_4_Y_026:35 565.108386
44 mux2i_4_Y_026:35 mux2i_4_Y_026:36 565.108386
45 mux2i_4_Y_026:36 mux2i_4_Y_026:37 565.108386
46 mux2i_4_Y_026:37 u9:B 0
47 mux2i_4_Y_026:34 mux2i_4_Y_026:38 423.83129
48 mux2i_4_Y_026:38 mux2i_4_Y_026:39 565.108386
49 mux2i_4_Y_026:39 mux2i_4_Y_026:40 565.108386
50 mux2i_4_Y_026:40 mux2i_4_Y_026:41 565.108386
51 mux2i_4_Y_026:41 u10:A 0
52 mux2i_4_Y_026:38 mux2i_4_Y_026:42 423.83129
53 mux2i_4_Y_026:42 mux2i_4_Y_026:43 565.108386
54 mux2i_4_Y_026:43 mux2i_4_Y_026:44 565.108386
55 mux2i_4_Y_026:44 mux2i_4_Y_026:45 565.108386
56 mux2i_4_Y_026:45 u11:B 0
57 mux2i_4_Y_026:42 mux2i_4_Y_026:46 423.83129
58 mux2i_4_Y_026:46 mux2i_4_Y_026:47 565.108386
59 mux2i_4_Y_026:47 mux2i_4_Y_026:48 565.108386
60 mux2i_4_Y_026:48 mux2i_4_Y_026:49 565.108386
61 mux2i_4_Y_026:49 u12:A 0
62 mux2i_4_Y_026:46 mux2i_4_Y_026:50 423.83129
63 mux2i_4_Y_026:50 mux2i_4_Y_026:51 565.108386
64 mux2i_4_Y_026:51 mux2i_4_Y_026:52 565.108386
65 mux2i_4_Y_026:52 mux2i_4_Y_026:53 565.108386
66 mux2i_4_Y_026:53 u13:B 0
67 mux2i_4_Y_026:50 mux2i_4_Y_026:54 423.83129
68 mux2i_4_Y_026:54 mux2i_4_Y_026:55 565.108386
69 mux2i_4_Y_026:55 mux2i_4_Y_026:56 565.108386
70 mux2i_4_Y_026:56 mux2i_4_Y_026:57 565.108386
71 mux2i_4_Y_026:57 u14:B 0
72 mux2i_4_Y_026:54 mux2i_4_Y_026:58 423.83129
73 mux2i_4_Y_026:58 mux2i_4_Y_026:59 565.108386
74 mux2i_4_Y_026:59 mux2i_4_Y_026:60 565.108386
75 mux2i_4_Y_026:60 mux2i_4_Y_026:61 565.108386
76 mux2i_4_Y_026:61 u15:A 0
77 mux2i_4_Y_026:58 mux2i_4_Y_026:62 423.83129
78 mux2i_4_Y_026:62 mux2i_4_Y_026:63 565.108386
79 mux2i_4_Y_026:63 mux2i_4_Y_026:64 565.108386
80 mux2i_4_Y_026:64 mux2i_4_Y_026:65 565.108386
81 mux2i_4_Y_026:65 u16:A 0
*END
