// Written by abceff nets -seed 1
// Case net a221oi_2_Y_002: a221oi_2 Y driving a chain of fanout 8 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_002"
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

*D_NET a221oi_2_Y_002 59.6032686
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand3_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_002:1 0.413911587
2 a221oi_2_Y_002:2 0.827823175
3 a221oi_2_Y_002:3 0.827823175
4 a221oi_2_Y_002:4 0.827823175
5 a221oi_2_Y_002:5 0.827823175
6 a221oi_2_Y_002:6 0.827823175
7 a221oi_2_Y_002:7 0.827823175
8 a221oi_2_Y_002:8 0.827823175
9 a221oi_2_Y_002:9 0.827823175
10 a221oi_2_Y_002:10 0.827823175
11 a221oi_2_Y_002:11 0.827823175
12 a221oi_2_Y_002:12 0.827823175
13 a221oi_2_Y_002:13 0.827823175
14 a221oi_2_Y_002:14 0.827823175
15 a221oi_2_Y_002:15 0.827823175
16 a221oi_2_Y_002:16 0.827823175
17 a221oi_2_Y_002:17 0.827823175
18 a221oi_2_Y_002:18 0.827823175
19 a221oi_2_Y_002:19 0.827823175
20 a221oi_2_Y_002:20 0.827823175
21 a221oi_2_Y_002:21 0.827823175
22 a221oi_2_Y_002:22 0.827823175
23 a221oi_2_Y_002:23 0.827823175
24 a221oi_2_Y_002:24 0.827823175
25 a221oi_2_Y_002:25 0.827823175
26 a221oi_2_Y_002:26 0.827823175
27 a221oi_2_Y_002:27 0.827823175
28 a221oi_2_Y_002:28 0.827823175
29 a221oi_2_Y_002:29 0.827823175
30 a221oi_2_Y_002:30 0.827823175
31 a221oi_2_Y_002:31 0.827823175
32 a221oi_2_Y_002:32 0.827823175
33 a221oi_2_Y_002:33 0.827823175
34 a221oi_2_Y_002:34 0.827823175
35 a221oi_2_Y_002:35 0.827823175
36 a221oi_2_Y_002:36 0.827823175
37 a221oi_2_Y_002:37 0.827823175
38 a221oi_2_Y_002:38 0.827823175
39 a221oi_2_Y_002:39 0.827823175
40 a221oi_2_Y_002:40 0.827823175
41 a221oi_2_Y_002:41 0.827823175
42 a221oi_2_Y_002:42 0.827823175
43 a221oi_2_Y_002:43 0.827823175
44 a221oi_2_Y_002:44 0.827823175
45 a221oi_2_Y_002:45 0.827823175
46 a221oi_2_Y_002:46 0.827823175
47 a221oi_2_Y_002:47 0.827823175
48 a221oi_2_Y_002:48 0.827823175
49 a221oi_2_Y_002:49 0.827823175
50 a221oi_2_Y_002:50 0.827823175
51 a221oi_2_Y_002:51 0.827823175
52 a221oi_2_Y_002:52 0.827823175
53 a221oi_2_Y_002:53 0.827823175
54 a221oi_2_Y_002:54 0.827823175
55 a221oi_2_Y_002:55 0.827823175
56 a221oi_2_Y_002:56 0.827823175
57 a221oi_2_Y_002:57 0.827823175
58 a221oi_2_Y_002:58 0.827823175
59 a221oi_2_Y_002:59 0.827823175
60 a221oi_2_Y_002:60 0.827823175
61 a221oi_2_Y_002:61 0.827823175
62 a221oi_2_Y_002:62 0.827823175
63 a221oi_2_Y_002:63 0.827823175
64 a221oi_2_Y_002:64 0.827823175
65 a221oi_2_Y_002:65 0.827823175
66 a221oi_2_Y_002:66 0.827823175
67 a221oi_2_Y_002:67 0.827823175
68 a221oi_2_Y_002:68 0.827823175
69 a221oi_2_Y_002:69 0.827823175
70 a221oi_2_Y_002:70 0.827823175
71 a221oi_2_Y_002:71 0.827823175
72 a221oi_2_Y_002:72 0.827823175
73 a221oi_2_Y_002:73 0.413911587
*RES
1 u0:Y a221oi_2_Y_002:1 0
2 a221oi_2_Y_002:1 a221oi_2_Y_002:2 8.72199526
3 a221oi_2_Y_002:2 a221oi_2_Y_002:3 8.72199526
4 a221oi_2_Y_002:3 a221oi_2_Y_002:4 8.72199526
5 a221oi_2_Y_002:4 a221oi_2_Y_002:5 8.72199526
6 a221oi_2_Y_002:5 a221oi_2_Y_002:6 8.72199526
7 a221oi_2_Y_002:6 a221oi_2_Y_002:7 8.72199526
8 a221oi_2_Y_002:7 a221oi_2_Y_002:8 8.72199526
9 a221oi_2_Y_002:8 a221oi_2_Y_002:9 8.72199526
10 a221oi_2_Y_002:9 a221oi_2_Y_002:10 8.72199526
11 a221oi_2_Y_002:10 u1:B 0
12 a221oi_2_Y_002:10 a221oi_2_Y_002:11 8.72199526
13 a221oi_2_Y_002:11 a221oi_2_Y_002:12 8.72199526
14 a221oi_2_Y_002:12 a221oi_2_Y_002:13 8.72199526
15 a221oi_2_Y_002:13 a221oi_2_Y_002:14 8.72199526
16 a221oi_2_Y_002:14 a221oi_2_Y_002:15 8.72199526
17 a221oi_2_Y_002:15 a221oi_2_Y_002:16 8.72199526
18 a221oi_2_Y_002:16 a221oi_2_Y_002:17 8.72199526
19 a221oi_2_Y_002:17 a221oi_2_Y_002:18 8.72199526
20 a221oi_2_Y_002:18 a221oi_2_Y_002:19 8.72199526
21 a221oi_2_Y_002:19 u2:A 0
22 a221oi_2_Y_002:19 a221oi_2_Y_002:20 8.72199526
23 a221oi_2_Y_002:20 a221oi_2_Y_002:21 8.72199526
24 a221oi_2_Y_002:21 a221oi_2_Y_002:22 8.72199526
25 a221oi_2_Y_002:22 a221oi_2_Y_002:23 8.72199526
26 a221oi_2_Y_002:23 a221oi_2_Y_002:24 8.72199526
27 a221oi_2_Y_002:24 a221oi_2_Y_002:25 8.72199526
28 a221oi_2_Y_002:25 a221oi_2_Y_002:26 8.72199526
29 a221oi_2_Y_002:26 a221oi_2_Y_002:27 8.72199526
30 a221oi_2_Y_002:27 a221oi_2_Y_002:28 8.72199526
31 a221oi_2_Y_002:28 u3:B 0
32 a221oi_2_Y_002:28 a221oi_2_Y_002:29 8.72199526
33 a221oi_2_Y_002:29 a221oi_2_Y_002:30 8.72199526
34 a221oi_2_Y_002:30 a221oi_2_Y_002:31 8.72199526
35 a221oi_2_Y_002:31 a221oi_2_Y_002:32 8.72199526
36 a221oi_2_Y_002:32 a221oi_2_Y_002:33 8.72199526
37 a221oi_2_Y_002:33 a221oi_2_Y_002:34 8.72199526
38 a221oi_2_Y_002:34 a221oi_2_Y_002:35 8.72199526
39 a221oi_2_Y_002:35 a221oi_2_Y_002:36 8.72199526
40 a221oi_2_Y_002:36 a221oi_2_Y_002:37 8.72199526
41 a221oi_2_Y_002:37 u4:A 0
42 a221oi_2_Y_002:37 a221oi_2_Y_002:38 8.72199526
43 a221oi_2_Y_002:38 a221oi_2_Y_002:39 8.72199526
44 a221oi_2_Y_002:39 a221oi_2_Y_002:40 8.72199526
45 a221oi_2_Y_002:40 a221oi_2_Y_002:41 8.72199526
46 a221oi_2_Y_002:41 a221oi_2_Y_002:42 8.72199526
47 a221oi_2_Y_002:42 a221oi_2_Y_002:43 8.72199526
48 a221oi_2_Y_002:43 a221oi_2_Y_002:44 8.72199526
49 a221oi_2_Y_002:44 a221oi_2_Y_002:45 8.72199526
50 a221oi_2_Y_002:45 a221oi_2_Y_002:46 8.72199526
51 a221oi_2_Y_002:46 u5:A 0
52 a221oi_2_Y_002:46 a221oi_2_Y_002:47 8.72199526
53 a221oi_2_Y_002:47 a221oi_2_Y_002:48 8.72199526
54 a221oi_2_Y_002:48 a221oi_2_Y_002:49 8.72199526
55 a221oi_2_Y_002:49 a221oi_2_Y_002:50 8.72199526
56 a221oi_2_Y_002:50 a221oi_2_Y_002:51 8.72199526
57 a221oi_2_Y_002:51 a221oi_2_Y_002:52 8.72199526
58 a221oi_2_Y_002:52 a221oi_2_Y_002:53 8.72199526
59 a221oi_2_Y_002:53 a221oi_2_Y_002:54 8.72199526
60 a221oi_2_Y_002:54 a221oi_2_Y_002:55 8.72199526
61 a221oi_2_Y_002:55 u6:A 0
62 a221oi_2_Y_002:55 a221oi_2_Y_002:56 8.72199526
63 a221oi_2_Y_002:56 a221oi_2_Y_002:57 8.72199526
64 a221oi_2_Y_002:57 a221oi_2_Y_002:58 8.72199526
65 a221oi_2_Y_002:58 a221oi_2_Y_002:59 8.72199526
66 a221oi_2_Y_002:59 a221oi_2_Y_002:60 8.72199526
67 a221oi_2_Y_002:60 a221oi_2_Y_002:61 8.72199526
68 a221oi_2_Y_002:61 a221oi_2_Y_002:62 8.72199526
69 a221oi_2_Y_002:62 a221oi_2_Y_002:63 8.72199526
70 a221oi_2_Y_002:63 a221oi_2_Y_002:64 8.72199526
71 a221oi_2_Y_002:64 u7:B 0
72 a221oi_2_Y_002:64 a221oi_2_Y_002:65 8.72199526
73 a221oi_2_Y_002:65 a221oi_2_Y_002:66 8.72199526
74 a221oi_2_Y_002:66 a221oi_2_Y_002:67 8.72199526
75 a221oi_2_Y_002:67 a221oi_2_Y_002:68 8.72199526
76 a221oi_2_Y_002:68 a221oi_2_Y_002:69 8.72199526
77 a221oi_2_Y_002:69 a221oi_2_Y_002:70 8.72199526
78 a221oi_2_Y_002:70 a221oi_2_Y_002:71 8.72199526
79 a221oi_2_Y_002:71 a221oi_2_Y_002:72 8.72199526
80 a221oi_2_Y_002:72 a221oi_2_Y_002:73 8.72199526
81 a221oi_2_Y_002:73 u8:A 0
*END
