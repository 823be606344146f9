// Written by abceff nets -seed 1
// Case net a221oi_2_Y_010: a221oi_2 Y driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_010"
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

*D_NET a221oi_2_Y_010 75.2420605
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_010:1 0.43745384
2 a221oi_2_Y_010:2 0.87490768
3 a221oi_2_Y_010:3 0.87490768
4 a221oi_2_Y_010:4 0.87490768
5 a221oi_2_Y_010:5 0.87490768
6 a221oi_2_Y_010:6 0.87490768
7 a221oi_2_Y_010:7 0.87490768
8 a221oi_2_Y_010:8 0.87490768
9 a221oi_2_Y_010:9 0.87490768
10 a221oi_2_Y_010:10 0.87490768
11 a221oi_2_Y_010:11 0.87490768
12 a221oi_2_Y_010:12 0.87490768
13 a221oi_2_Y_010:13 0.87490768
14 a221oi_2_Y_010:14 0.87490768
15 a221oi_2_Y_010:15 0.87490768
16 a221oi_2_Y_010:16 0.87490768
17 a221oi_2_Y_010:17 0.87490768
18 a221oi_2_Y_010:18 0.87490768
19 a221oi_2_Y_010:19 0.87490768
20 a221oi_2_Y_010:20 0.87490768
21 a221oi_2_Y_010:21 0.87490768
22 a221oi_2_Y_010:22 0.87490768
23 a221oi_2_Y_010:23 0.87490768
24 a221oi_2_Y_010:24 0.87490768
25 a221oi_2_Y_010:25 0.87490768
26 a221oi_2_Y_010:26 0.87490768
27 a221oi_2_Y_010:27 0.87490768
28 a221oi_2_Y_010:28 0.87490768
29 a221oi_2_Y_010:29 0.87490768
30 a221oi_2_Y_010:30 0.87490768
31 a221oi_2_Y_010:31 0.87490768
32 a221oi_2_Y_010:32 0.87490768
33 a221oi_2_Y_010:33 0.87490768
34 a221oi_2_Y_010:34 0.87490768
35 a221oi_2_Y_010:35 0.87490768
36 a221oi_2_Y_010:36 0.87490768
37 a221oi_2_Y_010:37 0.87490768
38 a221oi_2_Y_010:38 0.87490768
39 a221oi_2_Y_010:39 0.87490768
40 a221oi_2_Y_010:40 0.87490768
41 a221oi_2_Y_010:41 0.87490768
42 a221oi_2_Y_010:42 0.87490768
43 a221oi_2_Y_010:43 0.87490768
44 a221oi_2_Y_010:44 0.87490768
45 a221oi_2_Y_010:45 0.87490768
46 a221oi_2_Y_010:46 0.87490768
47 a221oi_2_Y_010:47 0.87490768
48 a221oi_2_Y_010:48 0.87490768
49 a221oi_2_Y_010:49 0.87490768
50 a221oi_2_Y_010:50 0.87490768
51 a221oi_2_Y_010:51 0.87490768
52 a221oi_2_Y_010:52 0.87490768
53 a221oi_2_Y_010:53 0.87490768
54 a221oi_2_Y_010:54 0.87490768
55 a221oi_2_Y_010:55 0.87490768
56 a221oi_2_Y_010:56 0.87490768
57 a221oi_2_Y_010:57 0.87490768
58 a221oi_2_Y_010:58 0.87490768
59 a221oi_2_Y_010:59 0.87490768
60 a221oi_2_Y_010:60 0.87490768
61 a221oi_2_Y_010:61 0.87490768
62 a221oi_2_Y_010:62 0.87490768
63 a221oi_2_Y_010:63 0.87490768
64 a221oi_2_Y_010:64 0.87490768
65 a221oi_2_Y_010:65 0.87490768
66 a221oi_2_Y_010:66 0.87490768
67 a221oi_2_Y_010:67 0.87490768
68 a221oi_2_Y_010:68 0.87490768
69 a221oi_2_Y_010:69 0.87490768
70 a221oi_2_Y_010:70 0.87490768
71 a221oi_2_Y_010:71 0.87490768
72 a221oi_2_Y_010:72 0.87490768
73 a221oi_2_Y_010:73 0.87490768
74 a221oi_2_Y_010:74 0.87490768
75 a221oi_2_Y_010:75 0.87490768
76 a221oi_2_Y_010:76 0.87490768
77 a221oi_2_Y_010:77 0.87490768
78 a221oi_2_Y_010:78 0.87490768
79 a221oi_2_Y_010:79 0.87490768
80 a221oi_2_Y_010:80 0.87490768
81 a221oi_2_Y_010:81 0.87490768
82 a221oi_2_Y_010:82 0.87490768
83 a221oi_2_Y_010:83 0.87490768
84 a221oi_2_Y_010:84 0.87490768
85 a221oi_2_Y_010:85 0.87490768
86 a221oi_2_Y_010:86 0.87490768
87 a221oi_2_Y_010:87 0.43745384
*RES
1 u0:Y a221oi_2_Y_010:1 0
2 a221oi_2_Y_010:1 a221oi_2_Y_010:2 751.301415
3 a221oi_2_Y_010:2 a221oi_2_Y_010:3 751.301415
4 a221oi_2_Y_010:3 a221oi_2_Y_010:4 751.301415
5 a221oi_2_Y_010:4 a221oi_2_Y_010:5 751.301415
6 a221oi_2_Y_010:5 a221oi_2_Y_010:6 751.301415
7 a221oi_2_Y_010:6 a221oi_2_Y_010:7 751.301415
8 a221oi_2_Y_010:7 a221oi_2_Y_010:8 751.301415
9 a221oi_2_Y_010:8 a221oi_2_Y_010:9 751.301415
10 a221oi_2_Y_010:9 a221oi_2_Y_010:10 751.301415
11 a221oi_2_Y_010:10 a221oi_2_Y_010:11 751.301415
12 a221oi_2_Y_010:11 a221oi_2_Y_010:12 751.301415
13 a221oi_2_Y_010:12 a221oi_2_Y_010:13 751.301415
14 a221oi_2_Y_010:13 a221oi_2_Y_010:14 751.301415
15 a221oi_2_Y_010:14 a221oi_2_Y_010:15 751.301415
16 a221oi_2_Y_010:15 a221oi_2_Y_010:16 751.301415
17 a221oi_2_Y_010:16 a221oi_2_Y_010:17 751.301415
18 a221oi_2_Y_010:17 a221oi_2_Y_010:18 751.301415
19 a221oi_2_Y_010:18 a221oi_2_Y_010:19 751.301415
20 a221oi_2_Y_010:19 a221oi_2_Y_010:20 751.301415
21 a221oi_2_Y_010:20 a221oi_2_Y_010:21 751.301415
22 a221oi_2_Y_010:21 a221oi_2_Y_010:22 751.301415
23 a221oi_2_Y_010:22 a221oi_2_Y_010:23 751.301415
24 a221oi_2_Y_010:23 a221oi_2_Y_010:24 751.301415
25 a221oi_2_Y_010:24 a221oi_2_Y_010:25 751.301415
26 a221oi_2_Y_010:25 a221oi_2_Y_010:26 751.301415
27 a221oi_2_Y_010:26 a221oi_2_Y_010:27 751.301415
28 a221oi_2_Y_010:27 a221oi_2_Y_010:28 751.301415
29 a221oi_2_Y_010:28 a221oi_2_Y_010:29 751.301415
30 a221oi_2_Y_010:29 a221oi_2_Y_010:30 751.301415
31 a221oi_2_Y_010:30 a221oi_2_Y_010:31 751.301415
32 a221oi_2_Y_010:31 a221oi_2_Y_010:32 751.301415
33 a221oi_2_Y_010:32 a221oi_2_Y_010:33 751.301415
34 a221oi_2_Y_010:33 a221oi_2_Y_010:34 751.301415
35 a221oi_2_Y_010:34 a221oi_2_Y_010:35 751.301415
36 a221oi_2_Y_010:35 a221oi_2_Y_010:36 751.301415
37 a221oi_2_Y_010:36 a221oi_2_Y_010:37 751.301415
38 a221oi_2_Y_010:37 a221oi_2_Y_010:38 751.301415
39 a221oi_2_Y_010:38 a221oi_2_Y_010:39 751.301415
40 a221oi_2_Y_010:39 a221oi_2_Y_010:40 751.301415
41 a221oi_2_Y_010:40 a221oi_2_Y_010:41 751.301415
42 a221oi_2_Y_010:41 a221oi_2_Y_010:42 751.301415
43 a221oi_2_Y_010:42 a221oi_2_Y_010:43 751.301415
44 a221oi_2_Y_010:43 a221oi_2_Y_010:44 751.301415
45 a221oi_2_Y_010:44 a221oi_2_Y_010:45 751.301415
46 a221oi_2_Y_010:45 a221oi_2_Y_010:46 751.301415
47 a221oi_2_Y_010:46 a221oi_2_Y_010:47 751.301415
48 a221oi_2_Y_010:47 a221oi_2_Y_010:48 751.301415
49 a221oi_2_Y_010:48 a221oi_2_Y_010:49 751.301415
50 a221oi_2_Y_010:49 a221oi_2_Y_010:50 751.301415
51 a221oi_2_Y_010:50 a221oi_2_Y_010:51 751.301415
52 a221oi_2_Y_010:51 a221oi_2_Y_010:52 751.301415
53 a221oi_2_Y_010:52 a221oi_2_Y_010:53 751.301415
54 a221oi_2_Y_010:53 a221oi_2_Y_010:54 751.301415
55 a221oi_2_Y_010:54 a221oi_2_Y_010:55 751.301415
56 a221oi_2_Y_010:55 a221oi_2_Y_010:56 751.301415
57 a221oi_2_Y_010:56 a221oi_2_Y_010:57 751.301415
58 a221oi_2_Y_010:57 a221oi_2_Y_010:58 751.301415
59 a221oi_2_Y_010:58 a221oi_2_Y_010:59 751.301415
60 a221oi_2_Y_010:59 a221oi_2_Y_010:60 751.301415
61 a221oi_2_Y_010:60 a221oi_2_Y_010:61 751.301415
62 a221oi_2_Y_010:61 a221oi_2_Y_010:62 751.301415
63 a221oi_2_Y_010:62 a221oi_2_Y_010:63 751.301415
64 a221oi_2_Y_010:63 a221oi_2_Y_010:64 751.301415
65 a221oi_2_Y_010:64 a221oi_2_Y_010:65 751.301415
66 a221oi_2_Y_010:65 a221oi_2_Y_010:66 751.301415
67 a221oi_2_Y_010:66 a221oi_2_Y_010:67 751.301415
68 a221oi_2_Y_010:67 a221oi_2_Y_010:68 751.301415
69 a221oi_2_Y_010:68 a221oi_2_Y_010:69 751.301415
70 a221oi_2_Y_010:69 a221oi_2_Y_010:70 751.301415
71 a221oi_2_Y_010:70 a221oi_2_Y_010:71 751.301415
72 a221oi_2_Y_010:71 a221oi_2_Y_010:72 751.301415
73 a221oi_2_Y_010:72 a221oi_2_Y_010:73 751.301415
74 a221oi_2_Y_010:73 a221oi_2_Y_010:74 751.301415
75 a221oi_2_Y_010:74 a221oi_2_Y_010:75 751.301415
76 a221oi_2_Y_010:75 a221oi_2_Y_010:76 751.301415
77 a221oi_2_Y_010:76 a221oi_2_Y_010:77 751.301415
78 a221oi_2_Y_010:77 a221oi_2_Y_010:78 751.301415
79 a221oi_2_Y_010:78 a221oi_2_Y_010:79 751.301415
80 a221oi_2_Y_010:79 a221oi_2_Y_010:80 751.301415
81 a221oi_2_Y_010:80 a221oi_2_Y_010:81 751.301415
82 a221oi_2_Y_010:81 a221oi_2_Y_010:82 751.301415
83 a221oi_2_Y_010:82 a221oi_2_Y_010:83 751.301415
84 a221oi_2_Y_010:83 a221oi_2_Y_010:84 751.301415
85 a221oi_2_Y_010:84 a221oi_2_Y_010:85 751.301415
86 a221oi_2_Y_010:85 a221oi_2_Y_010:86 751.301415
87 a221oi_2_Y_010:86 a221oi_2_Y_010:87 751.301415
88 a221oi_2_Y_010:87 u1:A 0
*END
