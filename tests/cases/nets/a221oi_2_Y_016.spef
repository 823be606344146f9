// Written by abceff nets -seed 1
// Case net a221oi_2_Y_016: a221oi_2 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_016"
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

*D_NET a221oi_2_Y_016 78.4097502
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_016:1 0.435609723
2 a221oi_2_Y_016:2 0.871219447
3 a221oi_2_Y_016:3 0.871219447
4 a221oi_2_Y_016:4 0.871219447
5 a221oi_2_Y_016:5 0.871219447
6 a221oi_2_Y_016:6 0.871219447
7 a221oi_2_Y_016:7 0.871219447
8 a221oi_2_Y_016:8 0.871219447
9 a221oi_2_Y_016:9 0.871219447
10 a221oi_2_Y_016:10 0.871219447
11 a221oi_2_Y_016:11 0.871219447
12 a221oi_2_Y_016:12 0.871219447
13 a221oi_2_Y_016:13 0.871219447
14 a221oi_2_Y_016:14 0.871219447
15 a221oi_2_Y_016:15 0.871219447
16 a221oi_2_Y_016:16 0.871219447
17 a221oi_2_Y_016:17 0.871219447
18 a221oi_2_Y_016:18 0.871219447
19 a221oi_2_Y_016:19 0.871219447
20 a221oi_2_Y_016:20 0.871219447
21 a221oi_2_Y_016:21 0.871219447
22 a221oi_2_Y_016:22 0.871219447
23 a221oi_2_Y_016:23 0.871219447
24 a221oi_2_Y_016:24 0.871219447
25 a221oi_2_Y_016:25 0.871219447
26 a221oi_2_Y_016:26 0.871219447
27 a221oi_2_Y_016:27 0.871219447
28 a221oi_2_Y_016:28 0.871219447
29 a221oi_2_Y_016:29 0.871219447
30 a221oi_2_Y_016:30 0.871219447
31 a221oi_2_Y_016:31 0.871219447
32 a221oi_2_Y_016:32 0.871219447
33 a221oi_2_Y_016:33 0.871219447
34 a221oi_2_Y_016:34 0.871219447
35 a221oi_2_Y_016:35 0.871219447
36 a221oi_2_Y_016:36 0.871219447
37 a221oi_2_Y_016:37 0.871219447
38 a221oi_2_Y_016:38 0.871219447
39 a221oi_2_Y_016:39 0.871219447
40 a221oi_2_Y_016:40 0.871219447
41 a221oi_2_Y_016:41 0.871219447
42 a221oi_2_Y_016:42 0.871219447
43 a221oi_2_Y_016:43 0.871219447
44 a221oi_2_Y_016:44 0.871219447
45 a221oi_2_Y_016:45 0.871219447
46 a221oi_2_Y_016:46 0.871219447
47 a221oi_2_Y_016:47 0.871219447
48 a221oi_2_Y_016:48 0.871219447
49 a221oi_2_Y_016:49 0.871219447
50 a221oi_2_Y_016:50 0.871219447
51 a221oi_2_Y_016:51 0.871219447
52 a221oi_2_Y_016:52 0.871219447
53 a221oi_2_Y_016:53 0.871219447
54 a221oi_2_Y_016:54 0.871219447
55 a221oi_2_Y_016:55 0.871219447
56 a221oi_2_Y_016:56 0.871219447
57 a221oi_2_Y_016:57 0.871219447
58 a221oi_2_Y_016:58 0.871219447
59 a221oi_2_Y_016:59 0.871219447
60 a221oi_2_Y_016:60 0.871219447
61 a221oi_2_Y_016:61 0.871219447
62 a221oi_2_Y_016:62 0.871219447
63 a221oi_2_Y_016:63 0.871219447
64 a221oi_2_Y_016:64 0.871219447
65 a221oi_2_Y_016:65 0.871219447
66 a221oi_2_Y_016:66 0.871219447
67 a221oi_2_Y_016:67 0.871219447
68 a221oi_2_Y_016:68 0.871219447
69 a221oi_2_Y_016:69 0.871219447
70 a221oi_2_Y_016:70 0.871219447
71 a221oi_2_Y_016:71 0.871219447
72 a221oi_2_Y_016:72 0.871219447
73 a221oi_2_Y_016:73 0.871219447
74 a221oi_2_Y_016:74 0.871219447
75 a221oi_2_Y_016:75 0.871219447
76 a221oi_2_Y_016:76 0.871219447
77 a221oi_2_Y_016:77 0.871219447
78 a221oi_2_Y_016:78 0.871219447
79 a221oi_2_Y_016:79 0.871219447
80 a221oi_2_Y_016:80 0.871219447
81 a221oi_2_Y_016:81 0.871219447
82 a221oi_2_Y_016:82 0.871219447
83 a221oi_2_Y_016:83 0.871219447
84 a221oi_2_Y_016:84 0.871219447
85 a221oi_2_Y_016:85 0.871219447
86 a221oi_2_Y_016:86 0.871219447
87 a221oi_2_Y_016:87 0.871219447
88 a221oi_2_Y_016:88 0.871219447
89 a221oi_2_Y_016:89 0.871219447
90 a221oi_2_Y_016:90 0.871219447
91 a221oi_2_Y_016:91 0.435609723
*RES
1 u0:Y a221oi_2_Y_016:1 0
2 a221oi_2_Y_016:1 a221oi_2_Y_016:2 748.134252
3 a221oi_2_Y_016:2 a221oi_2_Y_016:3 748.134252
4 a221oi_2_Y_016:3 a221oi_2_Y_016:4 748.134252
5 a221oi_2_Y_016:4 a221oi_2_Y_016:5 748.134252
6 a221oi_2_Y_016:5 a221oi_2_Y_016:6 748.134252
7 a221oi_2_Y_016:6 a221oi_2_Y_016:7 748.134252
8 a221oi_2_Y_016:7 a221oi_2_Y_016:8 748.134252
9 a221oi_2_Y_016:8 a221oi_2_Y_016:9 748.134252
10 a221oi_2_Y_016:9 a221oi_2_Y_016:10 748.134252
11 a221oi_2_Y_016:10 a221oi_2_Y_016:11 748.134252
12 a221oi_2_Y_016:11 a221oi_2_Y_016:12 748.134252
13 a221oi_2_Y_016:12 a221oi_2_Y_016:13 748.134252
14 a221oi_2_Y_016:13 a221oi_2_Y_016:14 748.134252
15 a221oi_2_Y_016:14 a221oi_2_Y_016:15 748.134252
16 a221oi_2_Y_016:15 a221oi_2_Y_016:16 748.134252
17 a221oi_2_Y_016:16 a221oi_2_Y_016:17 748.134252
18 a221oi_2_Y_016:17 a221oi_2_Y_016:18 748.134252
19 a221oi_2_Y_016:18 a221oi_2_Y_016:19 748.134252
20 a221oi_2_Y_016:19 a221oi_2_Y_016:20 748.134252
21 a221oi_2_Y_016:20 a221oi_2_Y_016:21 748.134252
22 a221oi_2_Y_016:21 a221oi_2_Y_016:22 748.134252
23 a221oi_2_Y_016:22 a221oi_2_Y_016:23 748.134252
24 a221oi_2_Y_016:23 a221oi_2_Y_016:24 748.134252
25 a221oi_2_Y_016:24 a221oi_2_Y_016:25 748.134252
26 a221oi_2_Y_016:25 a221oi_2_Y_016:26 748.134252
27 a221oi_2_Y_016:26 a221oi_2_Y_016:27 748.134252
28 a221oi_2_Y_016:27 a221oi_2_Y_016:28 748.134252
29 a221oi_2_Y_016:28 a221oi_2_Y_016:29 748.134252
30 a221oi_2_Y_016:29 a221oi_2_Y_016:30 748.134252
31 a221oi_2_Y_016:30 a221oi_2_Y_016:31 748.134252
32 a221oi_2_Y_016:31 a221oi_2_Y_016:32 748.134252
33 a221oi_2_Y_016:32 a221oi_2_Y_016:33 748.134252
34 a221oi_2_Y_016:33 a221oi_2_Y_016:34 748.134252
35 a221oi_2_Y_016:34 a221oi_2_Y_016:35 748.134252
36 a221oi_2_Y_016:35 a221oi_2_Y_016:36 748.134252
37 a221oi_2_Y_016:36 a221oi_2_Y_016:37 748.134252
38 a221oi_2_Y_016:37 a221oi_2_Y_016:38 748.134252
39 a221oi_2_Y_016:38 a221oi_2_Y_016:39 748.134252
40 a221oi_2_Y_016:39 a221oi_2_Y_016:40 748.134252
41 a221oi_2_Y_016:40 a221oi_2_Y_016:41 748.134252
42 a221oi_2_Y_016:41 a221oi_2_Y_016:42 748.134252
43 a221oi_2_Y_016:42 a221oi_2_Y_016:43 748.134252
44 a221oi_2_Y_016:43 a221oi_2_Y_016:44 748.134252
45 a221oi_2_Y_016:44 a221oi_2_Y_016:45 748.134252
46 a221oi_2_Y_016:45 a221oi_2_Y_016:46 748.134252
47 a221oi_2_Y_016:46 u1:A 0
48 a221oi_2_Y_016:46 a221oi_2_Y_016:47 748.134252
49 a221oi_2_Y_016:47 a221oi_2_Y_016:48 748.134252
50 a221oi_2_Y_016:48 a221oi_2_Y_016:49 748.134252
51 a221oi_2_Y_016:49 a221oi_2_Y_016:50 748.134252
52 a221oi_2_Y_016:50 a221oi_2_Y_016:51 748.134252
53 a221oi_2_Y_016:51 a221oi_2_Y_016:52 748.134252
54 a221oi_2_Y_016:52 a221oi_2_Y_016:53 748.134252
55 a221oi_2_Y_016:53 a221oi_2_Y_016:54 748.134252
56 a221oi_2_Y_016:54 a221oi_2_Y_016:55 748.134252
57 a221oi_2_Y_016:55 a221oi_2_Y_016:56 748.134252
58 a221oi_2_Y_016:56 a221oi_2_Y_016:57 748.134252
59 a221oi_2_Y_016:57 a221oi_2_Y_016:58 748.134252
60 a221oi_2_Y_016:58 a221oi_2_Y_016:59 748.134252
61 a221oi_2_Y_016:59 a221oi_2_Y_016:60 748.134252
62 a221oi_2_Y_016:60 a221oi_2_Y_016:61 748.134252
63 a221oi_2_Y_016:61 a221oi_2_Y_016:62 748.134252
64 a221oi_2_Y_016:62 a221oi_2_Y_016:63 748.134252
65 a221oi_2_Y_016:63 a221oi_2_Y_016:64 748.134252
66 a221oi_2_Y_016:64 a221oi_2_Y_016:65 748.134252
67 a221oi_2_Y_016:65 a221oi_2_Y_016:66 748.134252
68 a221oi_2_Y_016:66 a221oi_2_Y_016:67 748.134252
69 a221oi_2_Y_016:67 a221oi_2_Y_016:68 748.134252
70 a221oi_2_Y_016:68 a221oi_2_Y_016:69 748.134252
71 a221oi_2_Y_016:69 a221oi_2_Y_016:70 748.134252
72 a221oi_2_Y_016:70 a221oi_2_Y_016:71 748.134252
73 a221oi_2_Y_016:71 a221oi_2_Y_016:72 748.134252
74 a221oi_2_Y_016:72 a221oi_2_Y_016:73 748.134252
75 a221oi_2_Y_016:73 a221oi_2_Y_016:74 748.134252
76 a221oi_2_Y_016:74 a221oi_2_Y_016:75 748.134252
77 a221oi_2_Y_016:75 a221oi_2_Y_016:76 748.134252
78 a221oi_2_Y_016:76 a221oi_2_Y_016:77 748.134252
79 a221oi_2_Y_016:77 a221oi_2_Y_016:78 748.134252
80 a221oi_2_Y_016:78 a221oi_2_Y_016:79 748.134252
81 a221oi_2_Y_016:79 a221oi_2_Y_016:80 748.134252
82 a221oi_2_Y_016:80 a221oi_2_Y_016:81 748.134252
83 a221oi_2_Y_016:81 a221oi_2_Y_016:82 748.134252
84 a221oi_2_Y_016:82 a221oi_2_Y_016:83 748.134252
85 a221oi_2_Y_016:83 a221oi_2_Y_016:84 748.134252
86 a221oi_2_Y_016:84 a221oi_2_Y_016:85 748.134252
87 a221oi_2_Y_016:85 a221oi_2_Y_016:86 748.134252
88 a221oi_2_Y_016:86 a221oi_2_Y_016:87 748.134252
89 a221oi_2_Y_016:87 a221oi_2_Y_016:88 748.134252
90 a221oi_2_Y_016:88 a221oi_2_Y_016:89 748.134252
91 a221oi_2_Y_016:89 a221oi_2_Y_016:90 748.134252
92 a221oi_2_Y_016:90 a221oi_2_Y_016:91 748.134252
93 a221oi_2_Y_016:91 u2:B 0
*END
