// Written by abceff nets -seed 1
// Case net nand2_1_Y_016: nand2_1 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_016"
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

*D_NET nand2_1_Y_016 69.7882074
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_016:1 0.436176296
2 nand2_1_Y_016:2 0.872352593
3 nand2_1_Y_016:3 0.872352593
4 nand2_1_Y_016:4 0.872352593
5 nand2_1_Y_016:5 0.872352593
6 nand2_1_Y_016:6 0.872352593
7 nand2_1_Y_016:7 0.872352593
8 nand2_1_Y_016:8 0.872352593
9 nand2_1_Y_016:9 0.872352593
10 nand2_1_Y_016:10 0.872352593
11 nand2_1_Y_016:11 0.872352593
12 nand2_1_Y_016:12 0.872352593
13 nand2_1_Y_016:13 0.872352593
14 nand2_1_Y_016:14 0.872352593
15 nand2_1_Y_016:15 0.872352593
16 nand2_1_Y_016:16 0.872352593
17 nand2_1_Y_016:17 0.872352593
18 nand2_1_Y_016:18 0.872352593
19 nand2_1_Y_016:19 0.872352593
20 nand2_1_Y_016:20 0.872352593
21 nand2_1_Y_016:21 0.872352593
22 nand2_1_Y_016:22 0.872352593
23 nand2_1_Y_016:23 0.872352593
24 nand2_1_Y_016:24 0.872352593
25 nand2_1_Y_016:25 0.872352593
26 nand2_1_Y_016:26 0.872352593
27 nand2_1_Y_016:27 0.872352593
28 nand2_1_Y_016:28 0.872352593
29 nand2_1_Y_016:29 0.872352593
30 nand2_1_Y_016:30 0.872352593
31 nand2_1_Y_016:31 0.872352593
32 nand2_1_Y_016:32 0.872352593
33 nand2_1_Y_016:33 0.872352593
34 nand2_1_Y_016:34 0.872352593
35 nand2_1_Y_016:35 0.872352593
36 nand2_1_Y_016:36 0.872352593
37 nand2_1_Y_016:37 0.872352593
38 nand2_1_Y_016:38 0.872352593
39 nand2_1_Y_016:39 0.872352593
40 nand2_1_Y_016:40 0.872352593
41 nand2_1_Y_016:41 0.872352593
42 nand2_1_Y_016:42 0.872352593
43 nand2_1_Y_016:43 0.872352593
44 nand2_1_Y_016:44 0.872352593
45 nand2_1_Y_016:45 0.872352593
46 nand2_1_Y_016:46 0.872352593
47 nand2_1_Y_016:47 0.872352593
48 nand2_1_Y_016:48 0.872352593
49 nand2_1_Y_016:49 0.872352593
50 nand2_1_Y_016:50 0.872352593
51 nand2_1_Y_016:51 0.872352593
52 nand2_1_Y_016:52 0.872352593
53 nand2_1_Y_016:53 0.872352593
54 nand2_1_Y_016:54 0.872352593
55 nand2_1_Y_016:55 0.872352593
56 nand2_1_Y_016:56 0.872352593
57 nand2_1_Y_016:57 0.872352593
58 nand2_1_Y_016:58 0.872352593
59 nand2_1_Y_016:59 0.872352593
60 nand2_1_Y_016:60 0.872352593
61 nand2_1_Y_016:61 0.872352593
62 nand2_1_Y_016:62 0.872352593
63 nand2_1_Y_016:63 0.872352593
64 nand2_1_Y_016:64 0.872352593
65 nand2_1_Y_016:65 0.872352593
66 nand2_1_Y_016:66 0.872352593
67 nand2_1_Y_016:67 0.872352593
68 nand2_1_Y_016:68 0.872352593
69 nand2_1_Y_016:69 0.872352593
70 nand2_1_Y_016:70 0.872352593
71 nand2_1_Y_016:71 0.872352593
72 nand2_1_Y_016:72 0.872352593
73 nand2_1_Y_016:73 0.872352593
74 nand2_1_Y_016:74 0.872352593
75 nand2_1_Y_016:75 0.872352593
76 nand2_1_Y_016:76 0.872352593
77 nand2_1_Y_016:77 0.872352593
78 nand2_1_Y_016:78 0.872352593
79 nand2_1_Y_016:79 0.872352593
80 nand2_1_Y_016:80 0.872352593
81 nand2_1_Y_016:81 0.436176296
*RES
1 u0:Y nand2_1_Y_016:1 0
2 nand2_1_Y_016:1 nand2_1_Y_016:2 749.107308
3 nand2_1_Y_016:2 nand2_1_Y_016:3 749.107308
4 nand2_1_Y_016:3 nand2_1_Y_016:4 749.107308
5 nand2_1_Y_016:4 nand2_1_Y_016:5 749.107308
6 nand2_1_Y_016:5 nand2_1_Y_016:6 749.107308
7 nand2_1_Y_016:6 nand2_1_Y_016:7 749.107308
8 nand2_1_Y_016:7 nand2_1_Y_016:8 749.107308
9 nand2_1_Y_016:8 nand2_1_Y_016:9 749.107308
10 nand2_1_Y_016:9 nand2_1_Y_016:10 749.107308
11 nand2_1_Y_016:10 nand2_1_Y_016:11 749.107308
12 nand2_1_Y_016:11 nand2_1_Y_016:12 749.107308
13 nand2_1_Y_016:12 nand2_1_Y_016:13 749.107308
14 nand2_1_Y_016:13 nand2_1_Y_016:14 749.107308
15 nand2_1_Y_016:14 nand2_1_Y_016:15 749.107308
16 nand2_1_Y_016:15 nand2_1_Y_016:16 749.107308
17 nand2_1_Y_016:16 nand2_1_Y_016:17 749.107308
18 nand2_1_Y_016:17 nand2_1_Y_016:18 749.107308
19 nand2_1_Y_016:18 nand2_1_Y_016:19 749.107308
20 nand2_1_Y_016:19 nand2_1_Y_016:20 749.107308
21 nand2_1_Y_016:20 nand2_1_Y_016:21 749.107308
22 nand2_1_Y_016:21 nand2_1_Y_016:22 749.107308
23 nand2_1_Y_016:22 nand2_1_Y_016:23 749.107308
24 nand2_1_Y_016:23 nand2_1_Y_016:24 749.107308
25 nand2_1_Y_016:24 nand2_1_Y_016:25 749.107308
26 nand2_1_Y_016:25 nand2_1_Y_016:26 749.107308
27 nand2_1_Y_016:26 nand2_1_Y_016:27 749.107308
28 nand2_1_Y_016:27 nand2_1_Y_016:28 749.107308
29 nand2_1_Y_016:28 nand2_1_Y_016:29 749.107308
30 nand2_1_Y_016:29 nand2_1_Y_016:30 749.107308
31 nand2_1_Y_016:30 nand2_1_Y_016:31 749.107308
32 nand2_1_Y_016:31 nand2_1_Y_016:32 749.107308
33 nand2_1_Y_016:32 nand2_1_Y_016:33 749.107308
34 nand2_1_Y_016:33 nand2_1_Y_016:34 749.107308
35 nand2_1_Y_016:34 nand2_1_Y_016:35 749.107308
36 nand2_1_Y_016:35 nand2_1_Y_016:36 749.107308
37 nand2_1_Y_016:36 nand2_1_Y_016:37 749.107308
38 nand2_1_Y_016:37 nand2_1_Y_016:38 749.107308
39 nand2_1_Y_016:38 nand2_1_Y_016:39 749.107308
40 nand2_1_Y_016:39 nand2_1_Y_016:40 749.107308
41 nand2_1_Y_016:40 nand2_1_Y_016:41 749.107308
42 nand2_1_Y_016:41 nand2_1_Y_016:42 749.107308
43 nand2_1_Y_016:42 nand2_1_Y_016:43 749.107308
44 nand2_1_Y_016:43 nand2_1_Y_016:44 749.107308
45 nand2_1_Y_016:44 nand2_1_Y_016:45 749.107308
46 nand2_1_Y_016:45 nand2_1_Y_016:46 749.107308
47 nand2_1_Y_016:46 nand2_1_Y_016:47 749.107308
48 nand2_1_Y_016:47 nand2_1_Y_016:48 749.107308
49 nand2_1_Y_016:48 nand2_1_Y_016:49 749.107308
50 nand2_1_Y_016:49 nand2_1_Y_016:50 749.107308
51 nand2_1_Y_016:50 nand2_1_Y_016:51 749.107308
52 nand2_1_Y_016:51 nand2_1_Y_016:52 749.107308
53 nand2_1_Y_016:52 nand2_1_Y_016:53 749.107308
54 nand2_1_Y_016:53 nand2_1_Y_016:54 749.107308
55 nand2_1_Y_016:54 nand2_1_Y_016:55 749.107308
56 nand2_1_Y_016:55 nand2_1_Y_016:56 749.107308
57 nand2_1_Y_016:56 nand2_1_Y_016:57 749.107308
58 nand2_1_Y_016:57 nand2_1_Y_016:58 749.107308
59 nand2_1_Y_016:58 nand2_1_Y_016:59 749.107308
60 nand2_1_Y_016:59 nand2_1_Y_016:60 749.107308
61 nand2_1_Y_016:60 nand2_1_Y_016:61 749.107308
62 nand2_1_Y_016:61 nand2_1_Y_016:62 749.107308
63 nand2_1_Y_016:62 nand2_1_Y_016:63 749.107308
64 nand2_1_Y_016:63 nand2_1_Y_016:64 749.107308
65 nand2_1_Y_016:64 nand2_1_Y_016:65 749.107308
66 nand2_1_Y_016:65 nand2_1_Y_016:66 749.107308
67 nand2_1_Y_016:66 nand2_1_Y_016:67 749.107308
68 nand2_1_Y_016:67 nand2_1_Y_016:68 749.107308
69 nand2_1_Y_016:68 nand2_1_Y_016:69 749.107308
70 nand2_1_Y_016:69 nand2_1_Y_016:70 749.107308
71 nand2_1_Y_016:70 nand2_1_Y_016:71 749.107308
72 nand2_1_Y_016:71 nand2_1_Y_016:72 749.107308
73 nand2_1_Y_016:72 nand2_1_Y_016:73 749.107308
74 nand2_1_Y_016:73 nand2_1_Y_016:74 749.107308
75 nand2_1_Y_016:74 nand2_1_Y_016:75 749.107308
76 nand2_1_Y_016:75 nand2_1_Y_016:76 749.107308
77 nand2_1_Y_016:76 nand2_1_Y_016:77 749.107308
78 nand2_1_Y_016:77 nand2_1_Y_016:78 749.107308
79 nand2_1_Y_016:78 nand2_1_Y_016:79 749.107308
80 nand2_1_Y_016:79 nand2_1_Y_016:80 749.107308
81 nand2_1_Y_016:80 nand2_1_Y_016:81 749.107308
82 nand2_1_Y_016:81 u1:A 0
*END
