// Written by abceff nets -seed 1
// Case net nand2_1_Y_024: nand2_1 Y driving a chain of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_024"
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

*D_NET nand2_1_Y_024 42.8578336
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:C I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_024:1 0.334826825
2 nand2_1_Y_024:2 0.669653649
3 nand2_1_Y_024:3 0.669653649
4 nand2_1_Y_024:4 0.669653649
5 nand2_1_Y_024:5 0.669653649
6 nand2_1_Y_024:6 0.669653649
7 nand2_1_Y_024:7 0.669653649
8 nand2_1_Y_024:8 0.669653649
9 nand2_1_Y_024:9 0.669653649
10 nand2_1_Y_024:10 0.669653649
11 nand2_1_Y_024:11 0.669653649
12 nand2_1_Y_024:12 0.669653649
13 nand2_1_Y_024:13 0.669653649
14 nand2_1_Y_024:14 0.669653649
15 nand2_1_Y_024:15 0.669653649
16 nand2_1_Y_024:16 0.669653649
17 nand2_1_Y_024:17 0.669653649
18 nand2_1_Y_024:18 0.669653649
19 nand2_1_Y_024:19 0.669653649
20 nand2_1_Y_024:20 0.669653649
21 nand2_1_Y_024:21 0.669653649
22 nand2_1_Y_024:22 0.669653649
23 nand2_1_Y_024:23 0.669653649
24 nand2_1_Y_024:24 0.669653649
25 nand2_1_Y_024:25 0.669653649
26 nand2_1_Y_024:26 0.669653649
27 nand2_1_Y_024:27 0.669653649
28 nand2_1_Y_024:28 0.669653649
29 nand2_1_Y_024:29 0.669653649
30 nand2_1_Y_024:30 0.669653649
31 nand2_1_Y_024:31 0.669653649
32 nand2_1_Y_024:32 0.669653649
33 nand2_1_Y_024:33 0.669653649
34 nand2_1_Y_024:34 0.669653649
35 nand2_1_Y_024:35 0.669653649
36 nand2_1_Y_024:36 0.669653649
37 nand2_1_Y_024:37 0.669653649
38 nand2_1_Y_024:38 0.669653649
39 nand2_1_Y_024:39 0.669653649
40 nand2_1_Y_024:40 0.669653649
41 nand2_1_Y_024:41 0.669653649
42 nand2_1_Y_024:42 0.669653649
43 nand2_1_Y_024:43 0.669653649
44 nand2_1_Y_024:44 0.669653649
45 nand2_1_Y_024:45 0.669653649
46 nand2_1_Y_024:46 0.669653649
47 nand2_1_Y_024:47 0.669653649
48 nand2_1_Y_024:48 0.669653649
49 nand2_1_Y_024:49 0.669653649
50 nand2_1_Y_024:50 0.669653649
51 nand2_1_Y_024:51 0.669653649
52 nand2_1_Y_024:52 0.669653649
53 nand2_1_Y_024:53 0.669653649
54 nand2_1_Y_024:54 0.669653649
55 nand2_1_Y_024:55 0.669653649
56 nand2_1_Y_024:56 0.669653649
57 nand2_1_Y_024:57 0.669653649
58 nand2_1_Y_024:58 0.669653649
59 nand2_1_Y_024:59 0.669653649
60 nand2_1_Y_024:60 0.669653649
61 nand2_1_Y_024:61 0.669653649
62 nand2_1_Y_024:62 0.669653649
63 nand2_1_Y_024:63 0.669653649
64 nand2_1_Y_024:64 0.669653649
65 nand2_1_Y_024:65 0.334826825
*RES
1 u0:Y nand2_1_Y_024:1 0
2 nand2_1_Y_024:1 nand2_1_Y_024:2 575.045511
3 nand2_1_Y_024:2 nand2_1_Y_024:3 575.045511
4 nand2_1_Y_024:3 nand2_1_Y_024:4 575.045511
5 nand2_1_Y_024:4 nand2_1_Y_024:5 575.045511
6 nand2_1_Y_024:5 u1:A 0
7 nand2_1_Y_024:5 nand2_1_Y_024:6 575.045511
8 nand2_1_Y_024:6 nand2_1_Y_024:7 575.045511
9 nand2_1_Y_024:7 nand2_1_Y_024:8 575.045511
10 nand2_1_Y_024:8 nand2_1_Y_024:9 575.045511
11 nand2_1_Y_024:9 u2:B 0
12 nand2_1_Y_024:9 nand2_1_Y_024:10 575.045511
13 nand2_1_Y_024:10 nand2_1_Y_024:11 575.045511
14 nand2_1_Y_024:11 nand2_1_Y_024:12 575.045511
15 nand2_1_Y_024:12 nand2_1_Y_024:13 575.045511
16 nand2_1_Y_024:13 u3:C 0
17 nand2_1_Y_024:13 nand2_1_Y_024:14 575.045511
18 nand2_1_Y_024:14 nand2_1_Y_024:15 575.045511
19 nand2_1_Y_024:15 nand2_1_Y_024:16 575.045511
20 nand2_1_Y_024:16 nand2_1_Y_024:17 575.045511
21 nand2_1_Y_024:17 u4:B 0
22 nand2_1_Y_024:17 nand2_1_Y_024:18 575.045511
23 nand2_1_Y_024:18 nand2_1_Y_024:19 575.045511
24 nand2_1_Y_024:19 nand2_1_Y_024:20 575.045511
25 nand2_1_Y_024:20 nand2_1_Y_024:21 575.045511
26 nand2_1_Y_024:21 u5:B 0
27 nand2_1_Y_024:21 nand2_1_Y_024:22 575.045511
28 nand2_1_Y_024:22 nand2_1_Y_024:23 575.045511
29 nand2_1_Y_024:23 nand2_1_Y_024:24 575.045511
30 nand2_1_Y_024:24 nand2_1_Y_024:25 575.045511
31 nand2_1_Y_024:25 u6:A 0
32 nand2_1_Y_024:25 nand2_1_Y_024:26 575.045511
33 nand2_1_Y_024:26 nand2_1_Y_024:27 575.045511
34 nand2_1_Y_024:27 nand2_1_Y_024:28 575.045511
35 nand2_1_Y_024:28 nand2_1_Y_024:29 575.045511
36 nand2_1_Y_024:29 u7:B 0
37 nand2_1_Y_024:29 nand2_1_Y_024:30 575.045511
38 nand2_1_Y_024:30 nand2_1_Y_024:31 575.045511
39 nand2_1_Y_024:31 nand2_1_Y_024:32 575.045511
40 nand2_1_Y_024:32 nand2_1_Y_024:33 575.045511
41 nand2_1_Y_024:33 u8:B 0
42 nand2_1_Y_024:33 nand2_1_Y_024:34 575.045511
43 nand2_1_Y_024:34 nand2_1_Y_024:35 575.045511
44 nand2_1_Y_024:35 nand2_1_Y_024:36 575.045511
45 nand2_1_Y_024:36 nand2_1_Y_024:37 575.045511
46 nand2_1_Y_024:37 u9:B 0
47 nand2_1_Y_024:37 nand2_1_Y_024:38 575.045511
48 nand2_1_Y_024:38 nand2_1_Y_024:39 575.045511
49 nand2_1_Y_024:39 nand2_1_Y_024:40 575.045511
50 nand2_1_Y_024:40 nand2_1_Y_024:41 575.045511
51 nand2_1_Y_024:41 u10:B 0
52 nand2_1_Y_024:41 nand2_1_Y_024:42 575.045511
53 nand2_1_Y_024:42 nand2_1_Y_024:43 575.045511
54 nand2_1_Y_024:43 nand2_1_Y_024:44 575.045511
55 nand2_1_Y_024:44 nand2_1_Y_024:45 575.045511
56 nand2_1_Y_024:45 u11:A 0
57 nand2_1_Y_024:45 nand2_1_Y_024:46 575.045511
58 nand2_1_Y_024:46 nand2_1_Y_024:47 575.045511
59 nand2_1_Y_024:47 nand2_1_Y_024:48 575.045511
60 nand2_1_Y_024:48 nand2_1_Y_024:49 575.045511
61 nand2_1_Y_024:49 u12:A 0
62 nand2_1_Y_024:49 nand2_1_Y_024:50 575.045511
63 nand2_1_Y_024:50 nand2_1_Y_024:51 575.045511
64 nand2_1_Y_024:51 nand2_1_Y_024:52 575.045511
65 nand2_1_Y_024:52 nand2_1_Y_024:53 575.045511
66 nand2_1_Y_024:53 u13:B 0
67 nand2_1_Y_024:53 nand2_1_Y_024:54 575.045511
68 nand2_1_Y_024:54 nand2_1_Y_024:55 575.045511
69 nand2_1_Y_024:55 nand2_1_Y_024:56 575.045511
70 nand2_1_Y_024:56 nand2_1_Y_024:57 575.045511
71 nand2_1_Y_024:57 u14:A 0
72 nand2_1_Y_024:57 nand2_1_Y_024:58 575.045511
73 nand2_1_Y_024:58 nand2_1_Y_024:59 575.045511
74 nand2_1_Y_024:59 nand2_1_Y_024:60 575.045511
75 nand2_1_Y_024:60 nand2_1_Y_024:61 575.045511
76 nand2_1_Y_024:61 u15:B 0
77 nand2_1_Y_024:61 nand2_1_Y_024:62 575.045511
78 nand2_1_Y_024:62 nand2_1_Y_024:63 575.045511
79 nand2_1_Y_024:63 nand2_1_Y_024:64 575.045511
80 nand2_1_Y_024:64 nand2_1_Y_024:65 575.045511
81 nand2_1_Y_024:65 u16:B 0
*END
