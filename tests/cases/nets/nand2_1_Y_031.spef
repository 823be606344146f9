// Written by abceff nets -seed 1
// Case net nand2_1_Y_031: nand2_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_031"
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

*D_NET nand2_1_Y_031 74.5163991
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_031:1 0.428255167
2 nand2_1_Y_031:2 0.856510335
3 nand2_1_Y_031:3 0.856510335
4 nand2_1_Y_031:4 0.856510335
5 nand2_1_Y_031:5 0.856510335
6 nand2_1_Y_031:6 0.856510335
7 nand2_1_Y_031:7 0.856510335
8 nand2_1_Y_031:8 0.856510335
9 nand2_1_Y_031:9 0.856510335
10 nand2_1_Y_031:10 0.856510335
11 nand2_1_Y_031:11 0.856510335
12 nand2_1_Y_031:12 0.856510335
13 nand2_1_Y_031:13 0.856510335
14 nand2_1_Y_031:14 0.856510335
15 nand2_1_Y_031:15 0.856510335
16 nand2_1_Y_031:16 0.856510335
17 nand2_1_Y_031:17 0.856510335
18 nand2_1_Y_031:18 0.856510335
19 nand2_1_Y_031:19 0.856510335
20 nand2_1_Y_031:20 0.856510335
21 nand2_1_Y_031:21 0.856510335
22 nand2_1_Y_031:22 0.856510335
23 nand2_1_Y_031:23 0.856510335
24 nand2_1_Y_031:24 0.856510335
25 nand2_1_Y_031:25 0.856510335
26 nand2_1_Y_031:26 0.856510335
27 nand2_1_Y_031:27 0.856510335
28 nand2_1_Y_031:28 0.856510335
29 nand2_1_Y_031:29 0.856510335
30 nand2_1_Y_031:30 1.27049033
31 nand2_1_Y_031:31 0.82795999
32 nand2_1_Y_031:32 0.82795999
33 nand2_1_Y_031:33 0.82795999
34 nand2_1_Y_031:34 0.82795999
35 nand2_1_Y_031:35 0.82795999
36 nand2_1_Y_031:36 0.82795999
37 nand2_1_Y_031:37 0.82795999
38 nand2_1_Y_031:38 0.82795999
39 nand2_1_Y_031:39 0.82795999
40 nand2_1_Y_031:40 0.82795999
41 nand2_1_Y_031:41 0.82795999
42 nand2_1_Y_031:42 0.82795999
43 nand2_1_Y_031:43 0.82795999
44 nand2_1_Y_031:44 0.82795999
45 nand2_1_Y_031:45 0.413979995
46 nand2_1_Y_031:46 0.856510335
47 nand2_1_Y_031:47 0.856510335
48 nand2_1_Y_031:48 0.856510335
49 nand2_1_Y_031:49 0.856510335
50 nand2_1_Y_031:50 0.856510335
51 nand2_1_Y_031:51 0.856510335
52 nand2_1_Y_031:52 0.856510335
53 nand2_1_Y_031:53 0.856510335
54 nand2_1_Y_031:54 0.856510335
55 nand2_1_Y_031:55 0.856510335
56 nand2_1_Y_031:56 0.856510335
57 nand2_1_Y_031:57 0.856510335
58 nand2_1_Y_031:58 0.856510335
59 nand2_1_Y_031:59 0.856510335
60 nand2_1_Y_031:60 0.856510335
61 nand2_1_Y_031:61 0.856510335
62 nand2_1_Y_031:62 0.856510335
63 nand2_1_Y_031:63 0.856510335
64 nand2_1_Y_031:64 0.856510335
65 nand2_1_Y_031:65 0.856510335
66 nand2_1_Y_031:66 0.856510335
67 nand2_1_Y_031:67 0.856510335
68 nand2_1_Y_031:68 0.856510335
69 nand2_1_Y_031:69 0.856510335
70 nand2_1_Y_031:70 0.856510335
71 nand2_1_Y_031:71 0.856510335
72 nand2_1_Y_031:72 0.856510335
73 nand2_1_Y_031:73 0.856510335
74 nand2_1_Y_031:74 0.842235163
75 nand2_1_Y_031:75 0.82795999
76 nand2_1_Y_031:76 0.82795999
77 nand2_1_Y_031:77 0.82795999
78 nand2_1_Y_031:78 0.82795999
79 nand2_1_Y_031:79 0.82795999
80 nand2_1_Y_031:80 0.82795999
81 nand2_1_Y_031:81 0.82795999
82 nand2_1_Y_031:82 0.82795999
83 nand2_1_Y_031:83 0.82795999
84 nand2_1_Y_031:84 0.82795999
85 nand2_1_Y_031:85 0.82795999
86 nand2_1_Y_031:86 0.82795999
87 nand2_1_Y_031:87 0.82795999
88 nand2_1_Y_031:88 0.82795999
89 nand2_1_Y_031:89 0.413979995
*RES
1 u0:Y nand2_1_Y_031:1 0
2 nand2_1_Y_031:1 nand2_1_Y_031:2 735.503232
3 nand2_1_Y_031:2 nand2_1_Y_031:3 735.503232
4 nand2_1_Y_031:3 nand2_1_Y_031:4 735.503232
5 nand2_1_Y_031:4 nand2_1_Y_031:5 735.503232
6 nand2_1_Y_031:5 nand2_1_Y_031:6 735.503232
7 nand2_1_Y_031:6 nand2_1_Y_031:7 735.503232
8 nand2_1_Y_031:7 nand2_1_Y_031:8 735.503232
9 nand2_1_Y_031:8 nand2_1_Y_031:9 735.503232
10 nand2_1_Y_031:9 nand2_1_Y_031:10 735.503232
11 nand2_1_Y_031:10 nand2_1_Y_031:11 735.503232
12 nand2_1_Y_031:11 nand2_1_Y_031:12 735.503232
13 nand2_1_Y_031:12 nand2_1_Y_031:13 735.503232
14 nand2_1_Y_031:13 nand2_1_Y_031:14 735.503232
15 nand2_1_Y_031:14 nand2_1_Y_031:15 735.503232
16 nand2_1_Y_031:15 nand2_1_Y_031:16 735.503232
17 nand2_1_Y_031:16 nand2_1_Y_031:17 735.503232
18 nand2_1_Y_031:17 nand2_1_Y_031:18 735.503232
19 nand2_1_Y_031:18 nand2_1_Y_031:19 735.503232
20 nand2_1_Y_031:19 nand2_1_Y_031:20 735.503232
21 nand2_1_Y_031:20 nand2_1_Y_031:21 735.503232
22 nand2_1_Y_031:21 nand2_1_Y_031:22 735.503232
23 nand2_1_Y_031:22 nand2_1_Y_031:23 735.503232
24 nand2_1_Y_031:23 nand2_1_Y_031:24 735.503232
25 nand2_1_Y_031:24 nand2_1_Y_031:25 735.503232
26 nand2_1_Y_031:25 nand2_1_Y_031:26 735.503232
27 nand2_1_Y_031:26 nand2_1_Y_031:27 735.503232
28 nand2_1_Y_031:27 nand2_1_Y_031:28 735.503232
29 nand2_1_Y_031:28 nand2_1_Y_031:29 735.503232
30 nand2_1_Y_031:29 nand2_1_Y_031:30 735.503232
31 nand2_1_Y_031:30 nand2_1_Y_031:31 710.986458
32 nand2_1_Y_031:31 nand2_1_Y_031:32 710.986458
33 nand2_1_Y_031:32 nand2_1_Y_031:33 710.986458
34 nand2_1_Y_031:33 nand2_1_Y_031:34 710.986458
35 nand2_1_Y_031:34 nand2_1_Y_031:35 710.986458
36 nand2_1_Y_031:35 nand2_1_Y_031:36 710.986458
37 nand2_1_Y_031:36 nand2_1_Y_031:37 710.986458
38 nand2_1_Y_031:37 nand2_1_Y_031:38 710.986458
39 nand2_1_Y_031:38 nand2_1_Y_031:39 710.986458
40 nand2_1_Y_031:39 nand2_1_Y_031:40 710.986458
41 nand2_1_Y_031:40 nand2_1_Y_031:41 710.986458
42 nand2_1_Y_031:41 nand2_1_Y_031:42 710.986458
43 nand2_1_Y_031:42 nand2_1_Y_031:43 710.986458
44 nand2_1_Y_031:43 nand2_1_Y_031:44 710.986458
45 nand2_1_Y_031:44 nand2_1_Y_031:45 710.986458
46 nand2_1_Y_031:45 u1:A 0
47 nand2_1_Y_031:30 nand2_1_Y_031:46 735.503232
48 nand2_1_Y_031:46 nand2_1_Y_031:47 735.503232
49 nand2_1_Y_031:47 nand2_1_Y_031:48 735.503232
50 nand2_1_Y_031:48 nand2_1_Y_031:49 735.503232
51 nand2_1_Y_031:49 nand2_1_Y_031:50 735.503232
52 nand2_1_Y_031:50 nand2_1_Y_031:51 735.503232
53 nand2_1_Y_031:51 nand2_1_Y_031:52 735.503232
54 nand2_1_Y_031:52 nand2_1_Y_031:53 735.503232
55 nand2_1_Y_031:53 nand2_1_Y_031:54 735.503232
56 nand2_1_Y_031:54 nand2_1_Y_031:55 735.503232
57 nand2_1_Y_031:55 nand2_1_Y_031:56 735.503232
58 nand2_1_Y_031:56 nand2_1_Y_031:57 735.503232
59 nand2_1_Y_031:57 nand2_1_Y_031:58 735.503232
60 nand2_1_Y_031:58 nand2_1_Y_031:59 735.503232
61 nand2_1_Y_031:59 nand2_1_Y_031:60 735.503232
62 nand2_1_Y_031:60 nand2_1_Y_031:61 735.503232
63 nand2_1_Y_031:61 nand2_1_Y_031:62 735.503232
64 nand2_1_Y_031:62 nand2_1_Y_031:63 735.503232
65 nand2_1_Y_031:63 nand2_1_Y_031:64 735.503232
66 nand2_1_Y_031:64 nand2_1_Y_031:65 735.503232
67 nand2_1_Y_031:65 nand2_1_Y_031:66 735.503232
68 nand2_1_Y_031:66 nand2_1_Y_031:67 735.503232
69 nand2_1_Y_031:67 nand2_1_Y_031:68 735.503232
70 nand2_1_Y_031:68 nand2_1_Y_031:69 735.503232
71 nand2_1_Y_031:69 nand2_1_Y_031:70 735.503232
72 nand2_1_Y_031:70 nand2_1_Y_031:71 735.503232
73 nand2_1_Y_031:71 nand2_1_Y_031:72 735.503232
74 nand2_1_Y_031:72 nand2_1_Y_031:73 735.503232
75 nand2_1_Y_031:73 nand2_1_Y_031:74 735.503232
76 nand2_1_Y_031:74 nand2_1_Y_031:75 710.986458
77 nand2_1_Y_031:75 nand2_1_Y_031:76 710.986458
78 nand2_1_Y_031:76 nand2_1_Y_031:77 710.986458
79 nand2_1_Y_031:77 nand2_1_Y_031:78 710.986458
80 nand2_1_Y_031:78 nand2_1_Y_031:79 710.986458
81 nand2_1_Y_031:79 nand2_1_Y_031:80 710.986458
82 nand2_1_Y_031:80 nand2_1_Y_031:81 710.986458
83 nand2_1_Y_031:81 nand2_1_Y_031:82 710.986458
84 nand2_1_Y_031:82 nand2_1_Y_031:83 710.986458
85 nand2_1_Y_031:83 nand2_1_Y_031:84 710.986458
86 nand2_1_Y_031:84 nand2_1_Y_031:85 710.986458
87 nand2_1_Y_031:85 nand2_1_Y_031:86 710.986458
88 nand2_1_Y_031:86 nand2_1_Y_031:87 710.986458
89 nand2_1_Y_031:87 nand2_1_Y_031:88 710.986458
90 nand2_1_Y_031:88 nand2_1_Y_031:89 710.986458
91 nand2_1_Y_031:89 u2:B 0
*END
