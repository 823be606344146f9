// Written by abceff nets -seed 1
// Case net a221oi_2_Y_001: a221oi_2 Y driving a chain of fanout 8 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_001"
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

*D_NET a221oi_2_Y_001 61.7098611
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand3_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_001:1 0.385686632
2 a221oi_2_Y_001:2 0.771373264
3 a221oi_2_Y_001:3 0.771373264
4 a221oi_2_Y_001:4 0.771373264
5 a221oi_2_Y_001:5 0.771373264
6 a221oi_2_Y_001:6 0.771373264
7 a221oi_2_Y_001:7 0.771373264
8 a221oi_2_Y_001:8 0.771373264
9 a221oi_2_Y_001:9 0.771373264
10 a221oi_2_Y_001:10 0.771373264
11 a221oi_2_Y_001:11 0.771373264
12 a221oi_2_Y_001:12 0.771373264
13 a221oi_2_Y_001:13 0.771373264
14 a221oi_2_Y_001:14 0.771373264
15 a221oi_2_Y_001:15 0.771373264
16 a221oi_2_Y_001:16 0.771373264
17 a221oi_2_Y_001:17 0.771373264
18 a221oi_2_Y_001:18 0.771373264
19 a221oi_2_Y_001:19 0.771373264
20 a221oi_2_Y_001:20 0.771373264
21 a221oi_2_Y_001:21 0.771373264
22 a221oi_2_Y_001:22 0.771373264
23 a221oi_2_Y_001:23 0.771373264
24 a221oi_2_Y_001:24 0.771373264
25 a221oi_2_Y_001:25 0.771373264
26 a221oi_2_Y_001:26 0.771373264
27 a221oi_2_Y_001:27 0.771373264
28 a221oi_2_Y_001:28 0.771373264
29 a221oi_2_Y_001:29 0.771373264
30 a221oi_2_Y_001:30 0.771373264
31 a221oi_2_Y_001:31 0.771373264
32 a221oi_2_Y_001:32 0.771373264
33 a221oi_2_Y_001:33 0.771373264
34 a221oi_2_Y_001:34 0.771373264
35 a221oi_2_Y_001:35 0.771373264
36 a221oi_2_Y_001:36 0.771373264
37 a221oi_2_Y_001:37 0.771373264
38 a221oi_2_Y_001:38 0.771373264
39 a221oi_2_Y_001:39 0.771373264
40 a221oi_2_Y_001:40 0.771373264
41 a221oi_2_Y_001:41 0.771373264
42 a221oi_2_Y_001:42 0.771373264
43 a221oi_2_Y_001:43 0.771373264
44 a221oi_2_Y_001:44 0.771373264
45 a221oi_2_Y_001:45 0.771373264
46 a221oi_2_Y_001:46 0.771373264
47 a221oi_2_Y_001:47 0.771373264
48 a221oi_2_Y_001:48 0.771373264
49 a221oi_2_Y_001:49 0.771373264
50 a221oi_2_Y_001:50 0.771373264
51 a221oi_2_Y_001:51 0.771373264
52 a221oi_2_Y_001:52 0.771373264
53 a221oi_2_Y_001:53 0.771373264
54 a221oi_2_Y_001:54 0.771373264
55 a221oi_2_Y_001:55 0.771373264
56 a221oi_2_Y_001:56 0.771373264
57 a221oi_2_Y_001:57 0.771373264
58 a221oi_2_Y_001:58 0.771373264
59 a221oi_2_Y_001:59 0.771373264
60 a221oi_2_Y_001:60 0.771373264
61 a221oi_2_Y_001:61 0.771373264
62 a221oi_2_Y_001:62 0.771373264
63 a221oi_2_Y_001:63 0.771373264
64 a221oi_2_Y_001:64 0.771373264
65 a221oi_2_Y_001:65 0.771373264
66 a221oi_2_Y_001:66 0.771373264
67 a221oi_2_Y_001:67 0.771373264
68 a221oi_2_Y_001:68 0.771373264
69 a221oi_2_Y_001:69 0.771373264
70 a221oi_2_Y_001:70 0.771373264
71 a221oi_2_Y_001:71 0.771373264
72 a221oi_2_Y_001:72 0.771373264
73 a221oi_2_Y_001:73 0.771373264
74 a221oi_2_Y_001:74 0.771373264
75 a221oi_2_Y_001:75 0.771373264
76 a221oi_2_Y_001:76 0.771373264
77 a221oi_2_Y_001:77 0.771373264
78 a221oi_2_Y_001:78 0.771373264
79 a221oi_2_Y_001:79 0.771373264
80 a221oi_2_Y_001:80 0.771373264
81 a221oi_2_Y_001:81 0.385686632
*RES
1 u0:Y a221oi_2_Y_001:1 0
2 a221oi_2_Y_001:1 a221oi_2_Y_001:2 8.84230091
3 a221oi_2_Y_001:2 a221oi_2_Y_001:3 8.84230091
4 a221oi_2_Y_001:3 a221oi_2_Y_001:4 8.84230091
5 a221oi_2_Y_001:4 a221oi_2_Y_001:5 8.84230091
6 a221oi_2_Y_001:5 a221oi_2_Y_001:6 8.84230091
7 a221oi_2_Y_001:6 a221oi_2_Y_001:7 8.84230091
8 a221oi_2_Y_001:7 a221oi_2_Y_001:8 8.84230091
9 a221oi_2_Y_001:8 a221oi_2_Y_001:9 8.84230091
10 a221oi_2_Y_001:9 a221oi_2_Y_001:10 8.84230091
11 a221oi_2_Y_001:10 a221oi_2_Y_001:11 8.84230091
12 a221oi_2_Y_001:11 u1:B 0
13 a221oi_2_Y_001:11 a221oi_2_Y_001:12 8.84230091
14 a221oi_2_Y_001:12 a221oi_2_Y_001:13 8.84230091
15 a221oi_2_Y_001:13 a221oi_2_Y_001:14 8.84230091
16 a221oi_2_Y_001:14 a221oi_2_Y_001:15 8.84230091
17 a221oi_2_Y_001:15 a221oi_2_Y_001:16 8.84230091
18 a221oi_2_Y_001:16 a221oi_2_Y_001:17 8.84230091
19 a221oi_2_Y_001:17 a221oi_2_Y_001:18 8.84230091
20 a221oi_2_Y_001:18 a221oi_2_Y_001:19 8.84230091
21 a221oi_2_Y_001:19 a221oi_2_Y_001:20 8.84230091
22 a221oi_2_Y_001:20 a221oi_2_Y_001:21 8.84230091
23 a221oi_2_Y_001:21 u2:B 0
24 a221oi_2_Y_001:21 a221oi_2_Y_001:22 8.84230091
25 a221oi_2_Y_001:22 a221oi_2_Y_001:23 8.84230091
26 a221oi_2_Y_001:23 a221oi_2_Y_001:24 8.84230091
27 a221oi_2_Y_001:24 a221oi_2_Y_001:25 8.84230091
28 a221oi_2_Y_001:25 a221oi_2_Y_001:26 8.84230091
29 a221oi_2_Y_001:26 a221oi_2_Y_001:27 8.84230091
30 a221oi_2_Y_001:27 a221oi_2_Y_001:28 8.84230091
31 a221oi_2_Y_001:28 a221oi_2_Y_001:29 8.84230091
32 a221oi_2_Y_001:29 a221oi_2_Y_001:30 8.84230091
33 a221oi_2_Y_001:30 a221oi_2_Y_001:31 8.84230091
34 a221oi_2_Y_001:31 u3:B 0
35 a221oi_2_Y_001:31 a221oi_2_Y_001:32 8.84230091
36 a221oi_2_Y_001:32 a221oi_2_Y_001:33 8.84230091
37 a221oi_2_Y_001:33 a221oi_2_Y_001:34 8.84230091
38 a221oi_2_Y_001:34 a221oi_2_Y_001:35 8.84230091
39 a221oi_2_Y_001:35 a221oi_2_Y_001:36 8.84230091
40 a221oi_2_Y_001:36 a221oi_2_Y_001:37 8.84230091
41 a221oi_2_Y_001:37 a221oi_2_Y_001:38 8.84230091
42 a221oi_2_Y_001:38 a221oi_2_Y_001:39 8.84230091
43 a221oi_2_Y_001:39 a221oi_2_Y_001:40 8.84230091
44 a221oi_2_Y_001:40 a221oi_2_Y_001:41 8.84230091
45 a221oi_2_Y_001:41 u4:A 0
46 a221oi_2_Y_001:41 a221oi_2_Y_001:42 8.84230091
47 a221oi_2_Y_001:42 a221oi_2_Y_001:43 8.84230091
48 a221oi_2_Y_001:43 a221oi_2_Y_001:44 8.84230091
49 a221oi_2_Y_001:44 a221oi_2_Y_001:45 8.84230091
50 a221oi_2_Y_001:45 a221oi_2_Y_001:46 8.84230091
51 a221oi_2_Y_001:46 a221oi_2_Y_001:47 8.84230091
52 a221oi_2_Y_001:47 a221oi_2_Y_001:48 8.84230091
53 a221oi_2_Y_001:48 a221oi_2_Y_001:49 8.84230091
54 a221oi_2_Y_001:49 a221oi_2_Y_001:50 8.84230091
55 a221oi_2_Y_001:50 a221oi_2_Y_001:51 8.84230091
56 a221oi_2_Y_001:51 u5:A 0
57 a221oi_2_Y_001:51 a221oi_2_Y_001:52 8.84230091
58 a221oi_2_Y_001:52 a221oi_2_Y_001:53 8.84230091
59 a221oi_2_Y_001:53 a221oi_2_Y_001:54 8.84230091
60 a221oi_2_Y_001:54 a221oi_2_Y_001:55 8.84230091
61 a221oi_2_Y_001:55 a221oi_2_Y_001:56 8.84230091
62 a221oi_2_Y_001:56 a221oi_2_Y_001:57 8.84230091
63 a221oi_2_Y_001:57 a221oi_2_Y_001:58 8.84230091
64 a221oi_2_Y_001:58 a221oi_2_Y_001:59 8.84230091
65 a221oi_2_Y_001:59 a221oi_2_Y_001:60 8.84230091
66 a221oi_2_Y_001:60 a221oi_2_Y_001:61 8.84230091
67 a221oi_2_Y_001:61 u6:A 0
68 a221oi_2_Y_001:61 a221oi_2_Y_001:62 8.84230091
69 a221oi_2_Y_001:62 a221oi_2_Y_001:63 8.84230091
70 a221oi_2_Y_001:63 a221oi_2_Y_001:64 8.84230091
71 a221oi_2_Y_001:64 a221oi_2_Y_001:65 8.84230091
72 a221oi_2_Y_001:65 a221oi_2_Y_001:66 8.84230091
73 a221oi_2_Y_001:66 a221oi_2_Y_001:67 8.84230091
74 a221oi_2_Y_001:67 a221oi_2_Y_001:68 8.84230091
75 a221oi_2_Y_001:68 a221oi_2_Y_001:69 8.84230091
76 a221oi_2_Y_001:69 a221oi_2_Y_001:70 8.84230091
77 a221oi_2_Y_001:70 a221oi_2_Y_001:71 8.84230091
78 a221oi_2_Y_001:71 u7:B 0
79 a221oi_2_Y_001:71 a221oi_2_Y_001:72 8.84230091
80 a221oi_2_Y_001:72 a221oi_2_Y_001:73 8.84230091
81 a221oi_2_Y_001:73 a221oi_2_Y_001:74 8.84230091
82 a221oi_2_Y_001:74 a221oi_2_Y_001:75 8.84230091
83 a221oi_2_Y_001:75 a221oi_2_Y_001:76 8.84230091
84 a221oi_2_Y_001:76 a221oi_2_Y_001:77 8.84230091
85 a221oi_2_Y_001:77 a221oi_2_Y_001:78 8.84230091
86 a221oi_2_Y_001:78 a221oi_2_Y_001:79 8.84230091
87 a221oi_2_Y_001:79 a221oi_2_Y_001:80 8.84230091
88 a221oi_2_Y_001:80 a221oi_2_Y_001:81 8.84230091
89 a221oi_2_Y_001:81 u8:A 0
*END
