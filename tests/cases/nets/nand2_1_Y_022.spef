// Written by abceff nets -seed 1
// Case net nand2_1_Y_022: nand2_1 Y driving a htree of fanout 16 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_022"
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

*D_NET nand2_1_Y_022 36.5393093
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_022:1 0.365393093
2 nand2_1_Y_022:2 0.730786187
3 nand2_1_Y_022:3 0.730786187
4 nand2_1_Y_022:4 0.730786187
5 nand2_1_Y_022:5 0.730786187
6 nand2_1_Y_022:6 0.974381582
7 nand2_1_Y_022:7 0.608988489
8 nand2_1_Y_022:8 0.608988489
9 nand2_1_Y_022:9 0.913482733
10 nand2_1_Y_022:10 0.608988489
11 nand2_1_Y_022:11 0.608988489
12 nand2_1_Y_022:12 0.761235611
13 nand2_1_Y_022:13 0.456741367
14 nand2_1_Y_022:14 0.68511205
15 nand2_1_Y_022:15 0.456741367
16 nand2_1_Y_022:16 0.228370683
17 nand2_1_Y_022:17 0.456741367
18 nand2_1_Y_022:18 0.228370683
19 nand2_1_Y_022:19 0.456741367
20 nand2_1_Y_022:20 0.68511205
21 nand2_1_Y_022:21 0.456741367
22 nand2_1_Y_022:22 0.228370683
23 nand2_1_Y_022:23 0.456741367
24 nand2_1_Y_022:24 0.228370683
25 nand2_1_Y_022:25 0.608988489
26 nand2_1_Y_022:26 0.608988489
27 nand2_1_Y_022:27 0.761235611
28 nand2_1_Y_022:28 0.456741367
29 nand2_1_Y_022:29 0.68511205
30 nand2_1_Y_022:30 0.456741367
31 nand2_1_Y_022:31 0.228370683
32 nand2_1_Y_022:32 0.456741367
33 nand2_1_Y_022:33 0.228370683
34 nand2_1_Y_022:34 0.456741367
35 nand2_1_Y_022:35 0.68511205
36 nand2_1_Y_022:36 0.456741367
37 nand2_1_Y_022:37 0.228370683
38 nand2_1_Y_022:38 0.456741367
39 nand2_1_Y_022:39 0.228370683
40 nand2_1_Y_022:40 0.608988489
41 nand2_1_Y_022:41 0.608988489
42 nand2_1_Y_022:42 0.913482733
43 nand2_1_Y_022:43 0.608988489
44 nand2_1_Y_022:44 0.608988489
45 nand2_1_Y_022:45 0.761235611
46 nand2_1_Y_022:46 0.456741367
47 nand2_1_Y_022:47 0.68511205
48 nand2_1_Y_022:48 0.456741367
49 nand2_1_Y_022:49 0.228370683
50 nand2_1_Y_022:50 0.456741367
51 nand2_1_Y_022:51 0.228370683
52 nand2_1_Y_022:52 0.456741367
53 nand2_1_Y_022:53 0.68511205
54 nand2_1_Y_022:54 0.456741367
55 nand2_1_Y_022:55 0.228370683
56 nand2_1_Y_022:56 0.456741367
57 nand2_1_Y_022:57 0.228370683
58 nand2_1_Y_022:58 0.608988489
59 nand2_1_Y_022:59 0.608988489
60 nand2_1_Y_022:60 0.761235611
61 nand2_1_Y_022:61 0.456741367
62 nand2_1_Y_022:62 0.68511205
63 nand2_1_Y_022:63 0.456741367
64 nand2_1_Y_022:64 0.228370683
65 nand2_1_Y_022:65 0.456741367
66 nand2_1_Y_022:66 0.228370683
67 nand2_1_Y_022:67 0.456741367
68 nand2_1_Y_022:68 0.68511205
69 nand2_1_Y_022:69 0.456741367
70 nand2_1_Y_022:70 0.228370683
71 nand2_1_Y_022:71 0.456741367
72 nand2_1_Y_022:72 0.228370683
*RES
1 u0:Y nand2_1_Y_022:1 0
2 nand2_1_Y_022:1 nand2_1_Y_022:2 8.37704866
3 nand2_1_Y_022:2 nand2_1_Y_022:3 8.37704866
4 nand2_1_Y_022:3 nand2_1_Y_022:4 8.37704866
5 nand2_1_Y_022:4 nand2_1_Y_022:5 8.37704866
6 nand2_1_Y_022:5 nand2_1_Y_022:6 8.37704866
7 nand2_1_Y_022:6 nand2_1_Y_022:7 6.98087388
8 nand2_1_Y_022:7 nand2_1_Y_022:8 6.98087388
9 nand2_1_Y_022:8 nand2_1_Y_022:9 6.98087388
10 nand2_1_Y_022:9 nand2_1_Y_022:10 6.98087388
11 nand2_1_Y_022:10 nand2_1_Y_022:11 6.98087388
12 nand2_1_Y_022:11 nand2_1_Y_022:12 6.98087388
13 nand2_1_Y_022:12 nand2_1_Y_022:13 5.23565541
14 nand2_1_Y_022:13 nand2_1_Y_022:14 5.23565541
15 nand2_1_Y_022:14 nand2_1_Y_022:15 5.23565541
16 nand2_1_Y_022:15 nand2_1_Y_022:16 5.23565541
17 nand2_1_Y_022:16 u1:B 0
18 nand2_1_Y_022:14 nand2_1_Y_022:17 5.23565541
19 nand2_1_Y_022:17 nand2_1_Y_022:18 5.23565541
20 nand2_1_Y_022:18 u2:A 0
21 nand2_1_Y_022:12 nand2_1_Y_022:19 5.23565541
22 nand2_1_Y_022:19 nand2_1_Y_022:20 5.23565541
23 nand2_1_Y_022:20 nand2_1_Y_022:21 5.23565541
24 nand2_1_Y_022:21 nand2_1_Y_022:22 5.23565541
25 nand2_1_Y_022:22 u3:B 0
26 nand2_1_Y_022:20 nand2_1_Y_022:23 5.23565541
27 nand2_1_Y_022:23 nand2_1_Y_022:24 5.23565541
28 nand2_1_Y_022:24 u4:A 0
29 nand2_1_Y_022:9 nand2_1_Y_022:25 6.98087388
30 nand2_1_Y_022:25 nand2_1_Y_022:26 6.98087388
31 nand2_1_Y_022:26 nand2_1_Y_022:27 6.98087388
32 nand2_1_Y_022:27 nand2_1_Y_022:28 5.23565541
33 nand2_1_Y_022:28 nand2_1_Y_022:29 5.23565541
34 nand2_1_Y_022:29 nand2_1_Y_022:30 5.23565541
35 nand2_1_Y_022:30 nand2_1_Y_022:31 5.23565541
36 nand2_1_Y_022:31 u5:A 0
37 nand2_1_Y_022:29 nand2_1_Y_022:32 5.23565541
38 nand2_1_Y_022:32 nand2_1_Y_022:33 5.23565541
39 nand2_1_Y_022:33 u6:B 0
40 nand2_1_Y_022:27 nand2_1_Y_022:34 5.23565541
41 nand2_1_Y_022:34 nand2_1_Y_022:35 5.23565541
42 nand2_1_Y_022:35 nand2_1_Y_022:36 5.23565541
43 nand2_1_Y_022:36 nand2_1_Y_022:37 5.23565541
44 nand2_1_Y_022:37 u7:B 0
45 nand2_1_Y_022:35 nand2_1_Y_022:38 5.23565541
46 nand2_1_Y_022:38 nand2_1_Y_022:39 5.23565541
47 nand2_1_Y_022:39 u8:B 0
48 nand2_1_Y_022:6 nand2_1_Y_022:40 6.98087388
49 nand2_1_Y_022:40 nand2_1_Y_022:41 6.98087388
50 nand2_1_Y_022:41 nand2_1_Y_022:42 6.98087388
51 nand2_1_Y_022:42 nand2_1_Y_022:43 6.98087388
52 nand2_1_Y_022:43 nand2_1_Y_022:44 6.98087388
53 nand2_1_Y_022:44 nand2_1_Y_022:45 6.98087388
54 nand2_1_Y_022:45 nand2_1_Y_022:46 5.23565541
55 nand2_1_Y_022:46 nand2_1_Y_022:47 5.23565541
56 nand2_1_Y_022:47 nand2_1_Y_022:48 5.23565541
57 nand2_1_Y_022:48 nand2_1_Y_022:49 5.23565541
58 nand2_1_Y_022:49 u9:B 0
59 nand2_1_Y_022:47 nand2_1_Y_022:50 5.23565541
60 nand2_1_Y_022:50 nand2_1_Y_022:51 5.23565541
61 nand2_1_Y_022:51 u10:B 0
62 nand2_1_Y_022:45 nand2_1_Y_022:52 5.23565541
63 nand2_1_Y_022:52 nand2_1_Y_022:53 5.23565541
64 nand2_1_Y_022:53 nand2_1_Y_022:54 5.23565541
65 nand2_1_Y_022:54 nand2_1_Y_022:55 5.23565541
66 nand2_1_Y_022:55 u11:A 0
67 nand2_1_Y_022:53 nand2_1_Y_022:56 5.23565541
68 nand2_1_Y_022:56 nand2_1_Y_022:57 5.23565541
69 nand2_1_Y_022:57 u12:A 0
70 nand2_1_Y_022:42 nand2_1_Y_022:58 6.98087388
71 nand2_1_Y_022:58 nand2_1_Y_022:59 6.98087388
72 nand2_1_Y_022:59 nand2_1_Y_022:60 6.98087388
73 nand2_1_Y_022:60 nand2_1_Y_022:61 5.23565541
74 nand2_1_Y_022:61 nand2_1_Y_022:62 5.23565541
75 nand2_1_Y_022:62 nand2_1_Y_022:63 5.23565541
76 nand2_1_Y_022:63 nand2_1_Y_022:64 5.23565541
77 nand2_1_Y_022:64 u13:B 0
78 nand2_1_Y_022:62 nand2_1_Y_022:65 5.23565541
79 nand2_1_Y_022:65 nand2_1_Y_022:66 5.23565541
80 nand2_1_Y_022:66 u14:A 0
81 nand2_1_Y_022:60 nand2_1_Y_022:67 5.23565541
82 nand2_1_Y_022:67 nand2_1_Y_022:68 5.23565541
83 nand2_1_Y_022:68 nand2_1_Y_022:69 5.23565541
84 nand2_1_Y_022:69 nand2_1_Y_022:70 5.23565541
85 nand2_1_Y_022:70 u15:A 0
86 nand2_1_Y_022:68 nand2_1_Y_022:71 5.23565541
87 nand2_1_Y_022:71 nand2_1_Y_022:72 5.23565541
88 nand2_1_Y_022:72 u16:B 0
*END
