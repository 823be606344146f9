// Written by abceff nets -seed 1
// Case net nand2_1_Y_018: nand2_1 Y driving a chain of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_018"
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

*D_NET nand2_1_Y_018 60.7819173
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_018:1 0.379886983
2 nand2_1_Y_018:2 0.759773966
3 nand2_1_Y_018:3 0.759773966
4 nand2_1_Y_018:4 0.759773966
5 nand2_1_Y_018:5 0.759773966
6 nand2_1_Y_018:6 0.759773966
7 nand2_1_Y_018:7 0.759773966
8 nand2_1_Y_018:8 0.759773966
9 nand2_1_Y_018:9 0.759773966
10 nand2_1_Y_018:10 0.759773966
11 nand2_1_Y_018:11 0.759773966
12 nand2_1_Y_018:12 0.759773966
13 nand2_1_Y_018:13 0.759773966
14 nand2_1_Y_018:14 0.759773966
15 nand2_1_Y_018:15 0.759773966
16 nand2_1_Y_018:16 0.759773966
17 nand2_1_Y_018:17 0.759773966
18 nand2_1_Y_018:18 0.759773966
19 nand2_1_Y_018:19 0.759773966
20 nand2_1_Y_018:20 0.759773966
21 nand2_1_Y_018:21 0.759773966
22 nand2_1_Y_018:22 0.759773966
23 nand2_1_Y_018:23 0.759773966
24 nand2_1_Y_018:24 0.759773966
25 nand2_1_Y_018:25 0.759773966
26 nand2_1_Y_018:26 0.759773966
27 nand2_1_Y_018:27 0.759773966
28 nand2_1_Y_018:28 0.759773966
29 nand2_1_Y_018:29 0.759773966
30 nand2_1_Y_018:30 0.759773966
31 nand2_1_Y_018:31 0.759773966
32 nand2_1_Y_018:32 0.759773966
33 nand2_1_Y_018:33 0.759773966
34 nand2_1_Y_018:34 0.759773966
35 nand2_1_Y_018:35 0.759773966
36 nand2_1_Y_018:36 0.759773966
37 nand2_1_Y_018:37 0.759773966
38 nand2_1_Y_018:38 0.759773966
39 nand2_1_Y_018:39 0.759773966
40 nand2_1_Y_018:40 0.759773966
41 nand2_1_Y_018:41 0.759773966
42 nand2_1_Y_018:42 0.759773966
43 nand2_1_Y_018:43 0.759773966
44 nand2_1_Y_018:44 0.759773966
45 nand2_1_Y_018:45 0.759773966
46 nand2_1_Y_018:46 0.759773966
47 nand2_1_Y_018:47 0.759773966
48 nand2_1_Y_018:48 0.759773966
49 nand2_1_Y_018:49 0.759773966
50 nand2_1_Y_018:50 0.759773966
51 nand2_1_Y_018:51 0.759773966
52 nand2_1_Y_018:52 0.759773966
53 nand2_1_Y_018:53 0.759773966
54 nand2_1_Y_018:54 0.759773966
55 nand2_1_Y_018:55 0.759773966
56 nand2_1_Y_018:56 0.759773966
57 nand2_1_Y_018:57 0.759773966
58 nand2_1_Y_018:58 0.759773966
59 nand2_1_Y_018:59 0.759773966
60 nand2_1_Y_018:60 0.759773966
61 nand2_1_Y_018:61 0.759773966
62 nand2_1_Y_018:62 0.759773966
63 nand2_1_Y_018:63 0.759773966
64 nand2_1_Y_018:64 0.759773966
65 nand2_1_Y_018:65 0.759773966
66 nand2_1_Y_018:66 0.759773966
67 nand2_1_Y_018:67 0.759773966
68 nand2_1_Y_018:68 0.759773966
69 nand2_1_Y_018:69 0.759773966
70 nand2_1_Y_018:70 0.759773966
71 nand2_1_Y_018:71 0.759773966
72 nand2_1_Y_018:72 0.759773966
73 nand2_1_Y_018:73 0.759773966
74 nand2_1_Y_018:74 0.759773966
75 nand2_1_Y_018:75 0.759773966
76 nand2_1_Y_018:76 0.759773966
77 nand2_1_Y_018:77 0.759773966
78 nand2_1_Y_018:78 0.759773966
79 nand2_1_Y_018:79 0.759773966
80 nand2_1_Y_018:80 0.759773966
81 nand2_1_Y_018:81 0.379886983
*RES
1 u0:Y nand2_1_Y_018:1 0
2 nand2_1_Y_018:1 nand2_1_Y_018:2 652.433701
3 nand2_1_Y_018:2 nand2_1_Y_018:3 652.433701
4 nand2_1_Y_018:3 nand2_1_Y_018:4 652.433701
5 nand2_1_Y_018:4 nand2_1_Y_018:5 652.433701
6 nand2_1_Y_018:5 nand2_1_Y_018:6 652.433701
7 nand2_1_Y_018:6 u1:A 0
8 nand2_1_Y_018:6 nand2_1_Y_018:7 652.433701
9 nand2_1_Y_018:7 nand2_1_Y_018:8 652.433701
10 nand2_1_Y_018:8 nand2_1_Y_018:9 652.433701
11 nand2_1_Y_018:9 nand2_1_Y_018:10 652.433701
12 nand2_1_Y_018:10 nand2_1_Y_018:11 652.433701
13 nand2_1_Y_018:11 u2:B 0
14 nand2_1_Y_018:11 nand2_1_Y_018:12 652.433701
15 nand2_1_Y_018:12 nand2_1_Y_018:13 652.433701
16 nand2_1_Y_018:13 nand2_1_Y_018:14 652.433701
17 nand2_1_Y_018:14 nand2_1_Y_018:15 652.433701
18 nand2_1_Y_018:15 nand2_1_Y_018:16 652.433701
19 nand2_1_Y_018:16 u3:A 0
20 nand2_1_Y_018:16 nand2_1_Y_018:17 652.433701
21 nand2_1_Y_018:17 nand2_1_Y_018:18 652.433701
22 nand2_1_Y_018:18 nand2_1_Y_018:19 652.433701
23 nand2_1_Y_018:19 nand2_1_Y_018:20 652.433701
24 nand2_1_Y_018:20 nand2_1_Y_018:21 652.433701
25 nand2_1_Y_018:21 u4:B 0
26 nand2_1_Y_018:21 nand2_1_Y_018:22 652.433701
27 nand2_1_Y_018:22 nand2_1_Y_018:23 652.433701
28 nand2_1_Y_018:23 nand2_1_Y_018:24 652.433701
29 nand2_1_Y_018:24 nand2_1_Y_018:25 652.433701
30 nand2_1_Y_018:25 nand2_1_Y_018:26 652.433701
31 nand2_1_Y_018:26 u5:A 0
32 nand2_1_Y_018:26 nand2_1_Y_018:27 652.433701
33 nand2_1_Y_018:27 nand2_1_Y_018:28 652.433701
34 nand2_1_Y_018:28 nand2_1_Y_018:29 652.433701
35 nand2_1_Y_018:29 nand2_1_Y_018:30 652.433701
36 nand2_1_Y_018:30 nand2_1_Y_018:31 652.433701
37 nand2_1_Y_018:31 u6:B 0
38 nand2_1_Y_018:31 nand2_1_Y_018:32 652.433701
39 nand2_1_Y_018:32 nand2_1_Y_018:33 652.433701
40 nand2_1_Y_018:33 nand2_1_Y_018:34 652.433701
41 nand2_1_Y_018:34 nand2_1_Y_018:35 652.433701
42 nand2_1_Y_018:35 nand2_1_Y_018:36 652.433701
43 nand2_1_Y_018:36 u7:B 0
44 nand2_1_Y_018:36 nand2_1_Y_018:37 652.433701
45 nand2_1_Y_018:37 nand2_1_Y_018:38 652.433701
46 nand2_1_Y_018:38 nand2_1_Y_018:39 652.433701
47 nand2_1_Y_018:39 nand2_1_Y_018:40 652.433701
48 nand2_1_Y_018:40 nand2_1_Y_018:41 652.433701
49 nand2_1_Y_018:41 u8:B 0
50 nand2_1_Y_018:41 nand2_1_Y_018:42 652.433701
51 nand2_1_Y_018:42 nand2_1_Y_018:43 652.433701
52 nand2_1_Y_018:43 nand2_1_Y_018:44 652.433701
53 nand2_1_Y_018:44 nand2_1_Y_018:45 652.433701
54 nand2_1_Y_018:45 nand2_1_Y_018:46 652.433701
55 nand2_1_Y_018:46 u9:B 0
56 nand2_1_Y_018:46 nand2_1_Y_018:47 652.433701
57 nand2_1_Y_018:47 nand2_1_Y_018:48 652.433701
58 nand2_1_Y_018:48 nand2_1_Y_018:49 652.433701
59 nand2_1_Y_018:49 nand2_1_Y_018:50 652.433701
60 nand2_1_Y_018:50 nand2_1_Y_018:51 652.433701
61 nand2_1_Y_018:51 u10:A 0
62 nand2_1_Y_018:51 nand2_1_Y_018:52 652.433701
63 nand2_1_Y_018:52 nand2_1_Y_018:53 652.433701
64 nand2_1_Y_018:53 nand2_1_Y_018:54 652.433701
65 nand2_1_Y_018:54 nand2_1_Y_018:55 652.433701
66 nand2_1_Y_018:55 nand2_1_Y_018:56 652.433701
67 nand2_1_Y_018:56 u11:B 0
68 nand2_1_Y_018:56 nand2_1_Y_018:57 652.433701
69 nand2_1_Y_018:57 nand2_1_Y_018:58 652.433701
70 nand2_1_Y_018:58 nand2_1_Y_018:59 652.433701
71 nand2_1_Y_018:59 nand2_1_Y_018:60 652.433701
72 nand2_1_Y_018:60 nand2_1_Y_018:61 652.433701
73 nand2_1_Y_018:61 u12:A 0
74 nand2_1_Y_018:61 nand2_1_Y_018:62 652.433701
75 nand2_1_Y_018:62 nand2_1_Y_018:63 652.433701
76 nand2_1_Y_018:63 nand2_1_Y_018:64 652.433701
77 nand2_1_Y_018:64 nand2_1_Y_018:65 652.433701
78 nand2_1_Y_018:65 nand2_1_Y_018:66 652.433701
79 nand2_1_Y_018:66 u13:A 0
80 nand2_1_Y_018:66 nand2_1_Y_018:67 652.433701
81 nand2_1_Y_018:67 nand2_1_Y_018:68 652.433701
82 nand2_1_Y_018:68 nand2_1_Y_018:69 652.433701
83 nand2_1_Y_018:69 nand2_1_Y_018:70 652.433701
84 nand2_1_Y_018:70 nand2_1_Y_018:71 652.433701
85 nand2_1_Y_018:71 u14:B 0
86 nand2_1_Y_018:71 nand2_1_Y_018:72 652.433701
87 nand2_1_Y_018:72 nand2_1_Y_018:73 652.433701
88 nand2_1_Y_018:73 nand2_1_Y_018:74 652.433701
89 nand2_1_Y_018:74 nand2_1_Y_018:75 652.433701
90 nand2_1_Y_018:75 nand2_1_Y_018:76 652.433701
91 nand2_1_Y_018:76 u15:A 0
92 nand2_1_Y_018:76 nand2_1_Y_018:77 652.433701
93 nand2_1_Y_018:77 nand2_1_Y_018:78 652.433701
94 nand2_1_Y_018:78 nand2_1_Y_018:79 652.433701
95 nand2_1_Y_018:79 nand2_1_Y_018:80 652.433701
96 nand2_1_Y_018:80 nand2_1_Y_018:81 652.433701
97 nand2_1_Y_018:81 u16:A 0
*END
