// Written by abceff nets -seed 1
// Case net a221oi_2_Y_005: a221oi_2 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_005"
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

*D_NET a221oi_2_Y_005 67.0243927
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_005:1 1.67560982
2 a221oi_2_Y_005:2 0.837804909
3 a221oi_2_Y_005:3 0.837804909
4 a221oi_2_Y_005:4 0.837804909
5 a221oi_2_Y_005:5 0.837804909
6 a221oi_2_Y_005:6 0.837804909
7 a221oi_2_Y_005:7 0.837804909
8 a221oi_2_Y_005:8 0.837804909
9 a221oi_2_Y_005:9 0.837804909
10 a221oi_2_Y_005:10 0.837804909
11 a221oi_2_Y_005:11 0.837804909
12 a221oi_2_Y_005:12 0.837804909
13 a221oi_2_Y_005:13 0.837804909
14 a221oi_2_Y_005:14 0.837804909
15 a221oi_2_Y_005:15 0.837804909
16 a221oi_2_Y_005:16 0.837804909
17 a221oi_2_Y_005:17 0.837804909
18 a221oi_2_Y_005:18 0.837804909
19 a221oi_2_Y_005:19 0.837804909
20 a221oi_2_Y_005:20 0.837804909
21 a221oi_2_Y_005:21 0.418902455
22 a221oi_2_Y_005:22 0.837804909
23 a221oi_2_Y_005:23 0.837804909
24 a221oi_2_Y_005:24 0.837804909
25 a221oi_2_Y_005:25 0.837804909
26 a221oi_2_Y_005:26 0.837804909
27 a221oi_2_Y_005:27 0.837804909
28 a221oi_2_Y_005:28 0.837804909
29 a221oi_2_Y_005:29 0.837804909
30 a221oi_2_Y_005:30 0.837804909
31 a221oi_2_Y_005:31 0.837804909
32 a221oi_2_Y_005:32 0.837804909
33 a221oi_2_Y_005:33 0.837804909
34 a221oi_2_Y_005:34 0.837804909
35 a221oi_2_Y_005:35 0.837804909
36 a221oi_2_Y_005:36 0.837804909
37 a221oi_2_Y_005:37 0.837804909
38 a221oi_2_Y_005:38 0.837804909
39 a221oi_2_Y_005:39 0.837804909
40 a221oi_2_Y_005:40 0.837804909
41 a221oi_2_Y_005:41 0.418902455
42 a221oi_2_Y_005:42 0.837804909
43 a221oi_2_Y_005:43 0.837804909
44 a221oi_2_Y_005:44 0.837804909
45 a221oi_2_Y_005:45 0.837804909
46 a221oi_2_Y_005:46 0.837804909
47 a221oi_2_Y_005:47 0.837804909
48 a221oi_2_Y_005:48 0.837804909
49 a221oi_2_Y_005:49 0.837804909
50 a221oi_2_Y_005:50 0.837804909
51 a221oi_2_Y_005:51 0.837804909
52 a221oi_2_Y_005:52 0.837804909
53 a221oi_2_Y_005:53 0.837804909
54 a221oi_2_Y_005:54 0.837804909
55 a221oi_2_Y_005:55 0.837804909
56 a221oi_2_Y_005:56 0.837804909
57 a221oi_2_Y_005:57 0.837804909
58 a221oi_2_Y_005:58 0.837804909
59 a221oi_2_Y_005:59 0.837804909
60 a221oi_2_Y_005:60 0.837804909
61 a221oi_2_Y_005:61 0.418902455
62 a221oi_2_Y_005:62 0.837804909
63 a221oi_2_Y_005:63 0.837804909
64 a221oi_2_Y_005:64 0.837804909
65 a221oi_2_Y_005:65 0.837804909
66 a221oi_2_Y_005:66 0.837804909
67 a221oi_2_Y_005:67 0.837804909
68 a221oi_2_Y_005:68 0.837804909
69 a221oi_2_Y_005:69 0.837804909
70 a221oi_2_Y_005:70 0.837804909
71 a221oi_2_Y_005:71 0.837804909
72 a221oi_2_Y_005:72 0.837804909
73 a221oi_2_Y_005:73 0.837804909
74 a221oi_2_Y_005:74 0.837804909
75 a221oi_2_Y_005:75 0.837804909
76 a221oi_2_Y_005:76 0.837804909
77 a221oi_2_Y_005:77 0.837804909
78 a221oi_2_Y_005:78 0.837804909
79 a221oi_2_Y_005:79 0.837804909
80 a221oi_2_Y_005:80 0.837804909
81 a221oi_2_Y_005:81 0.418902455
*RES
1 u0:Y a221oi_2_Y_005:1 0
2 a221oi_2_Y_005:1 a221oi_2_Y_005:2 719.440494
3 a221oi_2_Y_005:2 a221oi_2_Y_005:3 719.440494
4 a221oi_2_Y_005:3 a221oi_2_Y_005:4 719.440494
5 a221oi_2_Y_005:4 a221oi_2_Y_005:5 719.440494
6 a221oi_2_Y_005:5 a221oi_2_Y_005:6 719.440494
7 a221oi_2_Y_005:6 a221oi_2_Y_005:7 719.440494
8 a221oi_2_Y_005:7 a221oi_2_Y_005:8 719.440494
9 a221oi_2_Y_005:8 a221oi_2_Y_005:9 719.440494
10 a221oi_2_Y_005:9 a221oi_2_Y_005:10 719.440494
11 a221oi_2_Y_005:10 a221oi_2_Y_005:11 719.440494
12 a221oi_2_Y_005:11 a221oi_2_Y_005:12 719.440494
13 a221oi_2_Y_005:12 a221oi_2_Y_005:13 719.440494
14 a221oi_2_Y_005:13 a221oi_2_Y_005:14 719.440494
15 a221oi_2_Y_005:14 a221oi_2_Y_005:15 719.440494
16 a221oi_2_Y_005:15 a221oi_2_Y_005:16 719.440494
17 a221oi_2_Y_005:16 a221oi_2_Y_005:17 719.440494
18 a221oi_2_Y_005:17 a221oi_2_Y_005:18 719.440494
19 a221oi_2_Y_005:18 a221oi_2_Y_005:19 719.440494
20 a221oi_2_Y_005:19 a221oi_2_Y_005:20 719.440494
21 a221oi_2_Y_005:20 a221oi_2_Y_005:21 719.440494
22 a221oi_2_Y_005:21 u1:A 0
23 a221oi_2_Y_005:1 a221oi_2_Y_005:22 719.440494
24 a221oi_2_Y_005:22 a221oi_2_Y_005:23 719.440494
25 a221oi_2_Y_005:23 a221oi_2_Y_005:24 719.440494
26 a221oi_2_Y_005:24 a221oi_2_Y_005:25 719.440494
27 a221oi_2_Y_005:25 a221oi_2_Y_005:26 719.440494
28 a221oi_2_Y_005:26 a221oi_2_Y_005:27 719.440494
29 a221oi_2_Y_005:27 a221oi_2_Y_005:28 719.440494
30 a221oi_2_Y_005:28 a221oi_2_Y_005:29 719.440494
31 a221oi_2_Y_005:29 a221oi_2_Y_005:30 719.440494
32 a221oi_2_Y_005:30 a221oi_2_Y_005:31 719.440494
33 a221oi_2_Y_005:31 a221oi_2_Y_005:32 719.440494
34 a221oi_2_Y_005:32 a221oi_2_Y_005:33 719.440494
35 a221oi_2_Y_005:33 a221oi_2_Y_005:34 719.440494
36 a221oi_2_Y_005:34 a221oi_2_Y_005:35 719.440494
37 a221oi_2_Y_005:35 a221oi_2_Y_005:36 719.440494
38 a221oi_2_Y_005:36 a221oi_2_Y_005:37 719.440494
39 a221oi_2_Y_005:37 a221oi_2_Y_005:38 719.440494
40 a221oi_2_Y_005:38 a221oi_2_Y_005:39 719.440494
41 a221oi_2_Y_005:39 a221oi_2_Y_005:40 719.440494
42 a221oi_2_Y_005:40 a221oi_2_Y_005:41 719.440494
43 a221oi_2_Y_005:41 u2:B 0
44 a221oi_2_Y_005:1 a221oi_2_Y_005:42 719.440494
45 a221oi_2_Y_005:42 a221oi_2_Y_005:43 719.440494
46 a221oi_2_Y_005:43 a221oi_2_Y_005:44 719.440494
47 a221oi_2_Y_005:44 a221oi_2_Y_005:45 719.440494
48 a221oi_2_Y_005:45 a221oi_2_Y_005:46 719.440494
49 a221oi_2_Y_005:46 a221oi_2_Y_005:47 719.440494
50 a221oi_2_Y_005:47 a221oi_2_Y_005:48 719.440494
51 a221oi_2_Y_005:48 a221oi_2_Y_005:49 719.440494
52 a221oi_2_Y_005:49 a221oi_2_Y_005:50 719.440494
53 a221oi_2_Y_005:50 a221oi_2_Y_005:51 719.440494
54 a221oi_2_Y_005:51 a221oi_2_Y_005:52 719.440494
55 a221oi_2_Y_005:52 a221oi_2_Y_005:53 719.440494
56 a221oi_2_Y_005:53 a221oi_2_Y_005:54 719.440494
57 a221oi_2_Y_005:54 a221oi_2_Y_005:55 719.440494
58 a221oi_2_Y_005:55 a221oi_2_Y_005:56 719.440494
59 a221oi_2_Y_005:56 a221oi_2_Y_005:57 719.440494
60 a221oi_2_Y_005:57 a221oi_2_Y_005:58 719.440494
61 a221oi_2_Y_005:58 a221oi_2_Y_005:59 719.440494
62 a221oi_2_Y_005:59 a221oi_2_Y_005:60 719.440494
63 a221oi_2_Y_005:60 a221oi_2_Y_005:61 719.440494
64 a221oi_2_Y_005:61 u3:B 0
65 a221oi_2_Y_005:1 a221oi_2_Y_005:62 719.440494
66 a221oi_2_Y_005:62 a221oi_2_Y_005:63 719.440494
67 a221oi_2_Y_005:63 a221oi_2_Y_005:64 719.440494
68 a221oi_2_Y_005:64 a221oi_2_Y_005:65 719.440494
69 a221oi_2_Y_005:65 a221oi_2_Y_005:66 719.440494
70 a221oi_2_Y_005:66 a221oi_2_Y_005:67 719.440494
71 a221oi_2_Y_005:67 a221oi_2_Y_005:68 719.440494
72 a221oi_2_Y_005:68 a221oi_2_Y_005:69 719.440494
73 a221oi_2_Y_005:69 a221oi_2_Y_005:70 719.440494
74 a221oi_2_Y_005:70 a221oi_2_Y_005:71 719.440494
75 a221oi_2_Y_005:71 a221oi_2_Y_005:72 719.440494
76 a221oi_2_Y_005:72 a221oi_2_Y_005:73 719.440494
77 a221oi_2_Y_005:73 a221oi_2_Y_005:74 719.440494
78 a221oi_2_Y_005:74 a221oi_2_Y_005:75 719.440494
79 a221oi_2_Y_005:75 a221oi_2_Y_005:76 719.440494
80 a221oi_2_Y_005:76 a221oi_2_Y_005:77 719.440494
81 a221oi_2_Y_005:77 a221oi_2_Y_005:78 719.440494
82 a221oi_2_Y_005:78 a221oi_2_Y_005:79 719.440494
83 a221oi_2_Y_005:79 a221oi_2_Y_005:80 719.440494
84 a221oi_2_Y_005:80 a221oi_2_Y_005:81 719.440494
85 a221oi_2_Y_005:81 u4:A 0
*END
