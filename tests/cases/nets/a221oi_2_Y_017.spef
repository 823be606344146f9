// Written by abceff nets -seed 1
// Case net a221oi_2_Y_017: a221oi_2 Y driving a htree of fanout 4 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_017"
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

*D_NET a221oi_2_Y_017 60.9087789
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_017:1 0.380679868
2 a221oi_2_Y_017:2 0.761359737
3 a221oi_2_Y_017:3 0.761359737
4 a221oi_2_Y_017:4 0.761359737
5 a221oi_2_Y_017:5 0.761359737
6 a221oi_2_Y_017:6 0.761359737
7 a221oi_2_Y_017:7 0.761359737
8 a221oi_2_Y_017:8 0.761359737
9 a221oi_2_Y_017:9 0.761359737
10 a221oi_2_Y_017:10 0.761359737
11 a221oi_2_Y_017:11 0.761359737
12 a221oi_2_Y_017:12 0.761359737
13 a221oi_2_Y_017:13 0.761359737
14 a221oi_2_Y_017:14 0.761359737
15 a221oi_2_Y_017:15 0.761359737
16 a221oi_2_Y_017:16 0.761359737
17 a221oi_2_Y_017:17 0.761359737
18 a221oi_2_Y_017:18 0.761359737
19 a221oi_2_Y_017:19 0.761359737
20 a221oi_2_Y_017:20 0.761359737
21 a221oi_2_Y_017:21 1.1420396
22 a221oi_2_Y_017:22 0.761359737
23 a221oi_2_Y_017:23 0.761359737
24 a221oi_2_Y_017:24 0.761359737
25 a221oi_2_Y_017:25 0.761359737
26 a221oi_2_Y_017:26 0.761359737
27 a221oi_2_Y_017:27 0.761359737
28 a221oi_2_Y_017:28 0.761359737
29 a221oi_2_Y_017:29 0.761359737
30 a221oi_2_Y_017:30 0.761359737
31 a221oi_2_Y_017:31 1.1420396
32 a221oi_2_Y_017:32 0.761359737
33 a221oi_2_Y_017:33 0.761359737
34 a221oi_2_Y_017:34 0.761359737
35 a221oi_2_Y_017:35 0.761359737
36 a221oi_2_Y_017:36 0.761359737
37 a221oi_2_Y_017:37 0.761359737
38 a221oi_2_Y_017:38 0.761359737
39 a221oi_2_Y_017:39 0.761359737
40 a221oi_2_Y_017:40 0.761359737
41 a221oi_2_Y_017:41 0.380679868
42 a221oi_2_Y_017:42 0.761359737
43 a221oi_2_Y_017:43 0.761359737
44 a221oi_2_Y_017:44 0.761359737
45 a221oi_2_Y_017:45 0.761359737
46 a221oi_2_Y_017:46 0.761359737
47 a221oi_2_Y_017:47 0.761359737
48 a221oi_2_Y_017:48 0.761359737
49 a221oi_2_Y_017:49 0.761359737
50 a221oi_2_Y_017:50 0.761359737
51 a221oi_2_Y_017:51 0.380679868
52 a221oi_2_Y_017:52 0.761359737
53 a221oi_2_Y_017:53 0.761359737
54 a221oi_2_Y_017:54 0.761359737
55 a221oi_2_Y_017:55 0.761359737
56 a221oi_2_Y_017:56 0.761359737
57 a221oi_2_Y_017:57 0.761359737
58 a221oi_2_Y_017:58 0.761359737
59 a221oi_2_Y_017:59 0.761359737
60 a221oi_2_Y_017:60 0.761359737
61 a221oi_2_Y_017:61 1.1420396
62 a221oi_2_Y_017:62 0.761359737
63 a221oi_2_Y_017:63 0.761359737
64 a221oi_2_Y_017:64 0.761359737
65 a221oi_2_Y_017:65 0.761359737
66 a221oi_2_Y_017:66 0.761359737
67 a221oi_2_Y_017:67 0.761359737
68 a221oi_2_Y_017:68 0.761359737
69 a221oi_2_Y_017:69 0.761359737
70 a221oi_2_Y_017:70 0.761359737
71 a221oi_2_Y_017:71 0.380679868
72 a221oi_2_Y_017:72 0.761359737
73 a221oi_2_Y_017:73 0.761359737
74 a221oi_2_Y_017:74 0.761359737
75 a221oi_2_Y_017:75 0.761359737
76 a221oi_2_Y_017:76 0.761359737
77 a221oi_2_Y_017:77 0.761359737
78 a221oi_2_Y_017:78 0.761359737
79 a221oi_2_Y_017:79 0.761359737
80 a221oi_2_Y_017:80 0.761359737
81 a221oi_2_Y_017:81 0.380679868
*RES
1 u0:Y a221oi_2_Y_017:1 0
2 a221oi_2_Y_017:1 a221oi_2_Y_017:2 8.72751521
3 a221oi_2_Y_017:2 a221oi_2_Y_017:3 8.72751521
4 a221oi_2_Y_017:3 a221oi_2_Y_017:4 8.72751521
5 a221oi_2_Y_017:4 a221oi_2_Y_017:5 8.72751521
6 a221oi_2_Y_017:5 a221oi_2_Y_017:6 8.72751521
7 a221oi_2_Y_017:6 a221oi_2_Y_017:7 8.72751521
8 a221oi_2_Y_017:7 a221oi_2_Y_017:8 8.72751521
9 a221oi_2_Y_017:8 a221oi_2_Y_017:9 8.72751521
10 a221oi_2_Y_017:9 a221oi_2_Y_017:10 8.72751521
11 a221oi_2_Y_017:10 a221oi_2_Y_017:11 8.72751521
12 a221oi_2_Y_017:11 a221oi_2_Y_017:12 8.72751521
13 a221oi_2_Y_017:12 a221oi_2_Y_017:13 8.72751521
14 a221oi_2_Y_017:13 a221oi_2_Y_017:14 8.72751521
15 a221oi_2_Y_017:14 a221oi_2_Y_017:15 8.72751521
16 a221oi_2_Y_017:15 a221oi_2_Y_017:16 8.72751521
17 a221oi_2_Y_017:16 a221oi_2_Y_017:17 8.72751521
18 a221oi_2_Y_017:17 a221oi_2_Y_017:18 8.72751521
19 a221oi_2_Y_017:18 a221oi_2_Y_017:19 8.72751521
20 a221oi_2_Y_017:19 a221oi_2_Y_017:20 8.72751521
21 a221oi_2_Y_017:20 a221oi_2_Y_017:21 8.72751521
22 a221oi_2_Y_017:21 a221oi_2_Y_017:22 8.72751521
23 a221oi_2_Y_017:22 a221oi_2_Y_017:23 8.72751521
24 a221oi_2_Y_017:23 a221oi_2_Y_017:24 8.72751521
25 a221oi_2_Y_017:24 a221oi_2_Y_017:25 8.72751521
26 a221oi_2_Y_017:25 a221oi_2_Y_017:26 8.72751521
27 a221oi_2_Y_017:26 a221oi_2_Y_017:27 8.72751521
28 a221oi_2_Y_017:27 a221oi_2_Y_017:28 8.72751521
29 a221oi_2_Y_017:28 a221oi_2_Y_017:29 8.72751521
30 a221oi_2_Y_017:29 a221oi_2_Y_017:30 8.72751521
31 a221oi_2_Y_017:30 a221oi_2_Y_017:31 8.72751521
32 a221oi_2_Y_017:31 a221oi_2_Y_017:32 8.72751521
33 a221oi_2_Y_017:32 a221oi_2_Y_017:33 8.72751521
34 a221oi_2_Y_017:33 a221oi_2_Y_017:34 8.72751521
35 a221oi_2_Y_017:34 a221oi_2_Y_017:35 8.72751521
36 a221oi_2_Y_017:35 a221oi_2_Y_017:36 8.72751521
37 a221oi_2_Y_017:36 a221oi_2_Y_017:37 8.72751521
38 a221oi_2_Y_017:37 a221oi_2_Y_017:38 8.72751521
39 a221oi_2_Y_017:38 a221oi_2_Y_017:39 8.72751521
40 a221oi_2_Y_017:39 a221oi_2_Y_017:40 8.72751521
41 a221oi_2_Y_017:40 a221oi_2_Y_017:41 8.72751521
42 a221oi_2_Y_017:41 u1:B 0
43 a221oi_2_Y_017:31 a221oi_2_Y_017:42 8.72751521
44 a221oi_2_Y_017:42 a221oi_2_Y_017:43 8.72751521
45 a221oi_2_Y_017:43 a221oi_2_Y_017:44 8.72751521
46 a221oi_2_Y_017:44 a221oi_2_Y_017:45 8.72751521
47 a221oi_2_Y_017:45 a221oi_2_Y_017:46 8.72751521
48 a221oi_2_Y_017:46 a221oi_2_Y_017:47 8.72751521
49 a221oi_2_Y_017:47 a221oi_2_Y_017:48 8.72751521
50 a221oi_2_Y_017:48 a221oi_2_Y_017:49 8.72751521
51 a221oi_2_Y_017:49 a221oi_2_Y_017:50 8.72751521
52 a221oi_2_Y_017:50 a221oi_2_Y_017:51 8.72751521
53 a221oi_2_Y_017:51 u2:A 0
54 a221oi_2_Y_017:21 a221oi_2_Y_017:52 8.72751521
55 a221oi_2_Y_017:52 a221oi_2_Y_017:53 8.72751521
56 a221oi_2_Y_017:53 a221oi_2_Y_017:54 8.72751521
57 a221oi_2_Y_017:54 a221oi_2_Y_017:55 8.72751521
58 a221oi_2_Y_017:55 a221oi_2_Y_017:56 8.72751521
59 a221oi_2_Y_017:56 a221oi_2_Y_017:57 8.72751521
60 a221oi_2_Y_017:57 a221oi_2_Y_017:58 8.72751521
61 a221oi_2_Y_017:58 a221oi_2_Y_017:59 8.72751521
62 a221oi_2_Y_017:59 a221oi_2_Y_017:60 8.72751521
63 a221oi_2_Y_017:60 a221oi_2_Y_017:61 8.72751521
64 a221oi_2_Y_017:61 a221oi_2_Y_017:62 8.72751521
65 a221oi_2_Y_017:62 a221oi_2_Y_017:63 8.72751521
66 a221oi_2_Y_017:63 a221oi_2_Y_017:64 8.72751521
67 a221oi_2_Y_017:64 a221oi_2_Y_017:65 8.72751521
68 a221oi_2_Y_017:65 a221oi_2_Y_017:66 8.72751521
69 a221oi_2_Y_017:66 a221oi_2_Y_017:67 8.72751521
70 a221oi_2_Y_017:67 a221oi_2_Y_017:68 8.72751521
71 a221oi_2_Y_017:68 a221oi_2_Y_017:69 8.72751521
72 a221oi_2_Y_017:69 a221oi_2_Y_017:70 8.72751521
73 a221oi_2_Y_017:70 a221oi_2_Y_017:71 8.72751521
74 a221oi_2_Y_017:71 u3:B 0
75 a221oi_2_Y_017:61 a221oi_2_Y_017:72 8.72751521
76 a221oi_2_Y_017:72 a221oi_2_Y_017:73 8.72751521
77 a221oi_2_Y_017:73 a221oi_2_Y_017:74 8.72751521
78 a221oi_2_Y_017:74 a221oi_2_Y_017:75 8.72751521
79 a221oi_2_Y_017:75 a221oi_2_Y_017:76 8.72751521
80 a221oi_2_Y_017:76 a221oi_2_Y_017:77 8.72751521
81 a221oi_2_Y_017:77 a221oi_2_Y_017:78 8.72751521
82 a221oi_2_Y_017:78 a221oi_2_Y_017:79 8.72751521
83 a221oi_2_Y_017:79 a221oi_2_Y_017:80 8.72751521
84 a221oi_2_Y_017:80 a221oi_2_Y_017:81 8.72751521
85 a221oi_2_Y_017:81 u4:B 0
*END
