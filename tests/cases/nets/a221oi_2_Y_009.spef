// Written by abceff nets -seed 1
// Case net a221oi_2_Y_009: a221oi_2 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_009"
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

*D_NET a221oi_2_Y_009 75.657897
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_009:1 0.429874415
2 a221oi_2_Y_009:2 0.859748829
3 a221oi_2_Y_009:3 0.859748829
4 a221oi_2_Y_009:4 0.859748829
5 a221oi_2_Y_009:5 0.859748829
6 a221oi_2_Y_009:6 0.859748829
7 a221oi_2_Y_009:7 0.859748829
8 a221oi_2_Y_009:8 0.859748829
9 a221oi_2_Y_009:9 0.859748829
10 a221oi_2_Y_009:10 0.859748829
11 a221oi_2_Y_009:11 0.859748829
12 a221oi_2_Y_009:12 0.859748829
13 a221oi_2_Y_009:13 0.859748829
14 a221oi_2_Y_009:14 0.859748829
15 a221oi_2_Y_009:15 0.859748829
16 a221oi_2_Y_009:16 0.859748829
17 a221oi_2_Y_009:17 0.859748829
18 a221oi_2_Y_009:18 0.859748829
19 a221oi_2_Y_009:19 0.859748829
20 a221oi_2_Y_009:20 0.859748829
21 a221oi_2_Y_009:21 0.859748829
22 a221oi_2_Y_009:22 0.859748829
23 a221oi_2_Y_009:23 0.859748829
24 a221oi_2_Y_009:24 0.859748829
25 a221oi_2_Y_009:25 0.859748829
26 a221oi_2_Y_009:26 0.859748829
27 a221oi_2_Y_009:27 0.859748829
28 a221oi_2_Y_009:28 0.859748829
29 a221oi_2_Y_009:29 0.859748829
30 a221oi_2_Y_009:30 0.859748829
31 a221oi_2_Y_009:31 0.859748829
32 a221oi_2_Y_009:32 0.859748829
33 a221oi_2_Y_009:33 0.859748829
34 a221oi_2_Y_009:34 0.859748829
35 a221oi_2_Y_009:35 0.859748829
36 a221oi_2_Y_009:36 0.859748829
37 a221oi_2_Y_009:37 0.859748829
38 a221oi_2_Y_009:38 0.859748829
39 a221oi_2_Y_009:39 0.859748829
40 a221oi_2_Y_009:40 0.859748829
41 a221oi_2_Y_009:41 0.859748829
42 a221oi_2_Y_009:42 0.859748829
43 a221oi_2_Y_009:43 0.859748829
44 a221oi_2_Y_009:44 0.859748829
45 a221oi_2_Y_009:45 0.859748829
46 a221oi_2_Y_009:46 0.859748829
47 a221oi_2_Y_009:47 0.859748829
48 a221oi_2_Y_009:48 0.859748829
49 a221oi_2_Y_009:49 0.859748829
50 a221oi_2_Y_009:50 0.859748829
51 a221oi_2_Y_009:51 0.859748829
52 a221oi_2_Y_009:52 0.859748829
53 a221oi_2_Y_009:53 0.859748829
54 a221oi_2_Y_009:54 0.859748829
55 a221oi_2_Y_009:55 0.859748829
56 a221oi_2_Y_009:56 0.859748829
57 a221oi_2_Y_009:57 0.859748829
58 a221oi_2_Y_009:58 0.859748829
59 a221oi_2_Y_009:59 0.859748829
60 a221oi_2_Y_009:60 0.859748829
61 a221oi_2_Y_009:61 0.859748829
62 a221oi_2_Y_009:62 0.859748829
63 a221oi_2_Y_009:63 0.859748829
64 a221oi_2_Y_009:64 0.859748829
65 a221oi_2_Y_009:65 0.859748829
66 a221oi_2_Y_009:66 0.859748829
67 a221oi_2_Y_009:67 0.859748829
68 a221oi_2_Y_009:68 0.859748829
69 a221oi_2_Y_009:69 0.859748829
70 a221oi_2_Y_009:70 0.859748829
71 a221oi_2_Y_009:71 0.859748829
72 a221oi_2_Y_009:72 0.859748829
73 a221oi_2_Y_009:73 0.859748829
74 a221oi_2_Y_009:74 0.859748829
75 a221oi_2_Y_009:75 0.859748829
76 a221oi_2_Y_009:76 0.859748829
77 a221oi_2_Y_009:77 0.859748829
78 a221oi_2_Y_009:78 0.859748829
79 a221oi_2_Y_009:79 0.859748829
80 a221oi_2_Y_009:80 0.859748829
81 a221oi_2_Y_009:81 0.859748829
82 a221oi_2_Y_009:82 0.859748829
83 a221oi_2_Y_009:83 0.859748829
84 a221oi_2_Y_009:84 0.859748829
85 a221oi_2_Y_009:85 0.859748829
86 a221oi_2_Y_009:86 0.859748829
87 a221oi_2_Y_009:87 0.859748829
88 a221oi_2_Y_009:88 0.859748829
89 a221oi_2_Y_009:89 0.429874415
*RES
1 u0:Y a221oi_2_Y_009:1 0
2 a221oi_2_Y_009:1 a221oi_2_Y_009:2 738.284194
3 a221oi_2_Y_009:2 a221oi_2_Y_009:3 738.284194
4 a221oi_2_Y_009:3 a221oi_2_Y_009:4 738.284194
5 a221oi_2_Y_009:4 a221oi_2_Y_009:5 738.284194
6 a221oi_2_Y_009:5 a221oi_2_Y_009:6 738.284194
7 a221oi_2_Y_009:6 a221oi_2_Y_009:7 738.284194
8 a221oi_2_Y_009:7 a221oi_2_Y_009:8 738.284194
9 a221oi_2_Y_009:8 a221oi_2_Y_009:9 738.284194
10 a221oi_2_Y_009:9 a221oi_2_Y_009:10 738.284194
11 a221oi_2_Y_009:10 a221oi_2_Y_009:11 738.284194
12 a221oi_2_Y_009:11 a221oi_2_Y_009:12 738.284194
13 a221oi_2_Y_009:12 a221oi_2_Y_009:13 738.284194
14 a221oi_2_Y_009:13 a221oi_2_Y_009:14 738.284194
15 a221oi_2_Y_009:14 a221oi_2_Y_009:15 738.284194
16 a221oi_2_Y_009:15 a221oi_2_Y_009:16 738.284194
17 a221oi_2_Y_009:16 a221oi_2_Y_009:17 738.284194
18 a221oi_2_Y_009:17 a221oi_2_Y_009:18 738.284194
19 a221oi_2_Y_009:18 a221oi_2_Y_009:19 738.284194
20 a221oi_2_Y_009:19 a221oi_2_Y_009:20 738.284194
21 a221oi_2_Y_009:20 a221oi_2_Y_009:21 738.284194
22 a221oi_2_Y_009:21 a221oi_2_Y_009:22 738.284194
23 a221oi_2_Y_009:22 a221oi_2_Y_009:23 738.284194
24 a221oi_2_Y_009:23 a221oi_2_Y_009:24 738.284194
25 a221oi_2_Y_009:24 a221oi_2_Y_009:25 738.284194
26 a221oi_2_Y_009:25 a221oi_2_Y_009:26 738.284194
27 a221oi_2_Y_009:26 a221oi_2_Y_009:27 738.284194
28 a221oi_2_Y_009:27 a221oi_2_Y_009:28 738.284194
29 a221oi_2_Y_009:28 a221oi_2_Y_009:29 738.284194
30 a221oi_2_Y_009:29 a221oi_2_Y_009:30 738.284194
31 a221oi_2_Y_009:30 a221oi_2_Y_009:31 738.284194
32 a221oi_2_Y_009:31 a221oi_2_Y_009:32 738.284194
33 a221oi_2_Y_009:32 a221oi_2_Y_009:33 738.284194
34 a221oi_2_Y_009:33 a221oi_2_Y_009:34 738.284194
35 a221oi_2_Y_009:34 a221oi_2_Y_009:35 738.284194
36 a221oi_2_Y_009:35 a221oi_2_Y_009:36 738.284194
37 a221oi_2_Y_009:36 a221oi_2_Y_009:37 738.284194
38 a221oi_2_Y_009:37 a221oi_2_Y_009:38 738.284194
39 a221oi_2_Y_009:38 a221oi_2_Y_009:39 738.284194
40 a221oi_2_Y_009:39 a221oi_2_Y_009:40 738.284194
41 a221oi_2_Y_009:40 a221oi_2_Y_009:41 738.284194
42 a221oi_2_Y_009:41 a221oi_2_Y_009:42 738.284194
43 a221oi_2_Y_009:42 a221oi_2_Y_009:43 738.284194
44 a221oi_2_Y_009:43 a221oi_2_Y_009:44 738.284194
45 a221oi_2_Y_009:44 a221oi_2_Y_009:45 738.284194
46 a221oi_2_Y_009:45 u1:A 0
47 a221oi_2_Y_009:45 a221oi_2_Y_009:46 738.284194
48 a221oi_2_Y_009:46 a221oi_2_Y_009:47 738.284194
49 a221oi_2_Y_009:47 a221oi_2_Y_009:48 738.284194
50 a221oi_2_Y_009:48 a221oi_2_Y_009:49 738.284194
51 a221oi_2_Y_009:49 a221oi_2_Y_009:50 738.284194
52 a221oi_2_Y_009:50 a221oi_2_Y_009:51 738.284194
53 a221oi_2_Y_009:51 a221oi_2_Y_009:52 738.284194
54 a221oi_2_Y_009:52 a221oi_2_Y_009:53 738.284194
55 a221oi_2_Y_009:53 a221oi_2_Y_009:54 738.284194
56 a221oi_2_Y_009:54 a221oi_2_Y_009:55 738.284194
57 a221oi_2_Y_009:55 a221oi_2_Y_009:56 738.284194
58 a221oi_2_Y_009:56 a221oi_2_Y_009:57 738.284194
59 a221oi_2_Y_009:57 a221oi_2_Y_009:58 738.284194
60 a221oi_2_Y_009:58 a221oi_2_Y_009:59 738.284194
61 a221oi_2_Y_009:59 a221oi_2_Y_009:60 738.284194
62 a221oi_2_Y_009:60 a221oi_2_Y_009:61 738.284194
63 a221oi_2_Y_009:61 a221oi_2_Y_009:62 738.284194
64 a221oi_2_Y_009:62 a221oi_2_Y_009:63 738.284194
65 a221oi_2_Y_009:63 a221oi_2_Y_009:64 738.284194
66 a221oi_2_Y_009:64 a221oi_2_Y_009:65 738.284194
67 a221oi_2_Y_009:65 a221oi_2_Y_009:66 738.284194
68 a221oi_2_Y_009:66 a221oi_2_Y_009:67 738.284194
69 a221oi_2_Y_009:67 a221oi_2_Y_009:68 738.284194
70 a221oi_2_Y_009:68 a221oi_2_Y_009:69 738.284194
71 a221oi_2_Y_009:69 a221oi_2_Y_009:70 738.284194
72 a221oi_2_Y_009:70 a221oi_2_Y_009:71 738.284194
73 a221oi_2_Y_009:71 a221oi_2_Y_009:72 738.284194
74 a221oi_2_Y_009:72 a221oi_2_Y_009:73 738.284194
75 a221oi_2_Y_009:73 a221oi_2_Y_009:74 738.284194
76 a221oi_2_Y_009:74 a221oi_2_Y_009:75 738.284194
77 a221oi_2_Y_009:75 a221oi_2_Y_009:76 738.284194
78 a221oi_2_Y_009:76 a221oi_2_Y_009:77 738.284194
79 a221oi_2_Y_009:77 a221oi_2_Y_009:78 738.284194
80 a221oi_2_Y_009:78 a221oi_2_Y_009:79 738.284194
81 a221oi_2_Y_009:79 a221oi_2_Y_009:80 738.284194
82 a221oi_2_Y_009:80 a221oi_2_Y_009:81 738.284194
83 a221oi_2_Y_009:81 a221oi_2_Y_009:82 738.284194
84 a221oi_2_Y_009:82 a221oi_2_Y_009:83 738.284194
85 a221oi_2_Y_009:83 a221oi_2_Y_009:84 738.284194
86 a221oi_2_Y_009:84 a221oi_2_Y_009:85 738.284194
87 a221oi_2_Y_009:85 a221oi_2_Y_009:86 738.284194
88 a221oi_2_Y_009:86 a221oi_2_Y_009:87 738.284194
89 a221oi_2_Y_009:87 a221oi_2_Y_009:88 738.284194
90 a221oi_2_Y_009:88 a221oi_2_Y_009:89 738.284194
91 a221oi_2_Y_009:89 u2:B 0
*END
