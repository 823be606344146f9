// Written by abceff nets -seed 1
// Case net nand2_1_Y_026: nand2_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_026"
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

*D_NET nand2_1_Y_026 77.4464899
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_026:1 0.430258277
2 nand2_1_Y_026:2 0.860516555
3 nand2_1_Y_026:3 0.860516555
4 nand2_1_Y_026:4 0.860516555
5 nand2_1_Y_026:5 0.860516555
6 nand2_1_Y_026:6 0.860516555
7 nand2_1_Y_026:7 0.860516555
8 nand2_1_Y_026:8 0.860516555
9 nand2_1_Y_026:9 0.860516555
10 nand2_1_Y_026:10 0.860516555
11 nand2_1_Y_026:11 0.860516555
12 nand2_1_Y_026:12 0.860516555
13 nand2_1_Y_026:13 0.860516555
14 nand2_1_Y_026:14 0.860516555
15 nand2_1_Y_026:15 0.860516555
16 nand2_1_Y_026:16 0.860516555
17 nand2_1_Y_026:17 0.860516555
18 nand2_1_Y_026:18 0.860516555
19 nand2_1_Y_026:19 0.860516555
20 nand2_1_Y_026:20 0.860516555
21 nand2_1_Y_026:21 0.860516555
22 nand2_1_Y_026:22 0.860516555
23 nand2_1_Y_026:23 0.860516555
24 nand2_1_Y_026:24 0.860516555
25 nand2_1_Y_026:25 0.860516555
26 nand2_1_Y_026:26 0.860516555
27 nand2_1_Y_026:27 0.860516555
28 nand2_1_Y_026:28 0.860516555
29 nand2_1_Y_026:29 0.860516555
30 nand2_1_Y_026:30 0.860516555
31 nand2_1_Y_026:31 1.29077483
32 nand2_1_Y_026:32 0.860516555
33 nand2_1_Y_026:33 0.860516555
34 nand2_1_Y_026:34 0.860516555
35 nand2_1_Y_026:35 0.860516555
36 nand2_1_Y_026:36 0.860516555
37 nand2_1_Y_026:37 0.860516555
38 nand2_1_Y_026:38 0.860516555
39 nand2_1_Y_026:39 0.860516555
40 nand2_1_Y_026:40 0.860516555
41 nand2_1_Y_026:41 0.860516555
42 nand2_1_Y_026:42 0.860516555
43 nand2_1_Y_026:43 0.860516555
44 nand2_1_Y_026:44 0.860516555
45 nand2_1_Y_026:45 0.860516555
46 nand2_1_Y_026:46 0.430258277
47 nand2_1_Y_026:47 0.860516555
48 nand2_1_Y_026:48 0.860516555
49 nand2_1_Y_026:49 0.860516555
50 nand2_1_Y_026:50 0.860516555
51 nand2_1_Y_026:51 0.860516555
52 nand2_1_Y_026:52 0.860516555
53 nand2_1_Y_026:53 0.860516555
54 nand2_1_Y_026:54 0.860516555
55 nand2_1_Y_026:55 0.860516555
56 nand2_1_Y_026:56 0.860516555
57 nand2_1_Y_026:57 0.860516555
58 nand2_1_Y_026:58 0.860516555
59 nand2_1_Y_026:59 0.860516555
60 nand2_1_Y_026:60 0.860516555
61 nand2_1_Y_026:61 0.860516555
62 nand2_1_Y_026:62 0.860516555
63 nand2_1_Y_026:63 0.860516555
64 nand2_1_Y_026:64 0.860516555
65 nand2_1_Y_026:65 0.860516555
66 nand2_1_Y_026:66 0.860516555
67 nand2_1_Y_026:67 0.860516555
68 nand2_1_Y_026:68 0.860516555
69 nand2_1_Y_026:69 0.860516555
70 nand2_1_Y_026:70 0.860516555
71 nand2_1_Y_026:71 0.860516555
72 nand2_1_Y_026:72 0.860516555
73 nand2_1_Y_026:73 0.860516555
74 nand2_1_Y_026:74 0.860516555
75 nand2_1_Y_026:75 0.860516555
76 nand2_1_Y_026:76 0.860516555
77 nand2_1_Y_026:77 0.860516555
78 nand2_1_Y_026:78 0.860516555
79 nand2_1_Y_026:79 0.860516555
80 nand2_1_Y_026:80 0.860516555
81 nand2_1_Y_026:81 0.860516555
82 nand2_1_Y_026:82 0.860516555
83 nand2_1_Y_026:83 0.860516555
84 nand2_1_Y_026:84 0.860516555
85 nand2_1_Y_026:85 0.860516555
86 nand2_1_Y_026:86 0.860516555
87 nand2_1_Y_026:87 0.860516555
88 nand2_1_Y_026:88 0.860516555
89 nand2_1_Y_026:89 0.860516555
90 nand2_1_Y_026:90 0.860516555
91 nand2_1_Y_026:91 0.430258277
*RES
1 u0:Y nand2_1_Y_026:1 0
2 nand2_1_Y_026:1 nand2_1_Y_026:2 738.943456
3 nand2_1_Y_026:2 nand2_1_Y_026:3 738.943456
4 nand2_1_Y_026:3 nand2_1_Y_026:4 738.943456
5 nand2_1_Y_026:4 nand2_1_Y_026:5 738.943456
6 nand2_1_Y_026:5 nand2_1_Y_026:6 738.943456
7 nand2_1_Y_026:6 nand2_1_Y_026:7 738.943456
8 nand2_1_Y_026:7 nand2_1_Y_026:8 738.943456
9 nand2_1_Y_026:8 nand2_1_Y_026:9 738.943456
10 nand2_1_Y_026:9 nand2_1_Y_026:10 738.943456
11 nand2_1_Y_026:10 nand2_1_Y_026:11 738.943456
12 nand2_1_Y_026:11 nand2_1_Y_026:12 738.943456
13 nand2_1_Y_026:12 nand2_1_Y_026:13 738.943456
14 nand2_1_Y_026:13 nand2_1_Y_026:14 738.943456
15 nand2_1_Y_026:14 nand2_1_Y_026:15 738.943456
16 nand2_1_Y_026:15 nand2_1_Y_026:16 738.943456
17 nand2_1_Y_026:16 nand2_1_Y_026:17 738.943456
18 nand2_1_Y_026:17 nand2_1_Y_026:18 738.943456
19 nand2_1_Y_026:18 nand2_1_Y_026:19 738.943456
20 nand2_1_Y_026:19 nand2_1_Y_026:20 738.943456
21 nand2_1_Y_026:20 nand2_1_Y_026:21 738.943456
22 nand2_1_Y_026:21 nand2_1_Y_026:22 738.943456
23 nand2_1_Y_026:22 nand2_1_Y_026:23 738.943456
24 nand2_1_Y_026:23 nand2_1_Y_026:24 738.943456
25 nand2_1_Y_026:24 nand2_1_Y_026:25 738.943456
26 nand2_1_Y_026:25 nand2_1_Y_026:26 738.943456
27 nand2_1_Y_026:26 nand2_1_Y_026:27 738.943456
28 nand2_1_Y_026:27 nand2_1_Y_026:28 738.943456
29 nand2_1_Y_026:28 nand2_1_Y_026:29 738.943456
30 nand2_1_Y_026:29 nand2_1_Y_026:30 738.943456
31 nand2_1_Y_026:30 nand2_1_Y_026:31 738.943456
32 nand2_1_Y_026:31 nand2_1_Y_026:32 738.943456
33 nand2_1_Y_026:32 nand2_1_Y_026:33 738.943456
34 nand2_1_Y_026:33 nand2_1_Y_026:34 738.943456
35 nand2_1_Y_026:34 nand2_1_Y_026:35 738.943456
36 nand2_1_Y_026:35 nand2_1_Y_026:36 738.943456
37 nand2_1_Y_026:36 nand2_1_Y_026:37 738.943456
38 nand2_1_Y_026:37 nand2_1_Y_026:38 738.943456
39 nand2_1_Y_026:38 nand2_1_Y_026:39 738.943456
40 nand2_1_Y_026:39 nand2_1_Y_026:40 738.943456
41 nand2_1_Y_026:40 nand2_1_Y_026:41 738.943456
42 nand2_1_Y_026:41 nand2_1_Y_026:42 738.943456
43 nand2_1_Y_026:42 nand2_1_Y_026:43 738.943456
44 nand2_1_Y_026:43 nand2_1_Y_026:44 738.943456
45 nand2_1_Y_026:44 nand2_1_Y_026:45 738.943456
46 nand2_1_Y_026:45 nand2_1_Y_026:46 738.943456
47 nand2_1_Y_026:46 u1:B 0
48 nand2_1_Y_026:31 nand2_1_Y_026:47 738.943456
49 nand2_1_Y_026:47 nand2_1_Y_026:48 738.943456
50 nand2_1_Y_026:48 nand2_1_Y_026:49 738.943456
51 nand2_1_Y_026:49 nand2_1_Y_026:50 738.943456
52 nand2_1_Y_026:50 nand2_1_Y_026:51 738.943456
53 nand2_1_Y_026:51 nand2_1_Y_026:52 738.943456
54 nand2_1_Y_026:52 nand2_1_Y_026:53 738.943456
55 nand2_1_Y_026:53 nand2_1_Y_026:54 738.943456
56 nand2_1_Y_026:54 nand2_1_Y_026:55 738.943456
57 nand2_1_Y_026:55 nand2_1_Y_026:56 738.943456
58 nand2_1_Y_026:56 nand2_1_Y_026:57 738.943456
59 nand2_1_Y_026:57 nand2_1_Y_026:58 738.943456
60 nand2_1_Y_026:58 nand2_1_Y_026:59 738.943456
61 nand2_1_Y_026:59 nand2_1_Y_026:60 738.943456
62 nand2_1_Y_026:60 nand2_1_Y_026:61 738.943456
63 nand2_1_Y_026:61 nand2_1_Y_026:62 738.943456
64 nand2_1_Y_026:62 nand2_1_Y_026:63 738.943456
65 nand2_1_Y_026:63 nand2_1_Y_026:64 738.943456
66 nand2_1_Y_026:64 nand2_1_Y_026:65 738.943456
67 nand2_1_Y_026:65 nand2_1_Y_026:66 738.943456
68 nand2_1_Y_026:66 nand2_1_Y_026:67 738.943456
69 nand2_1_Y_026:67 nand2_1_Y_026:68 738.943456
70 nand2_1_Y_026:68 nand2_1_Y_026:69 738.943456
71 nand2_1_Y_026:69 nand2_1_Y_026:70 738.943456
72 nand2_1_Y_026:70 nand2_1_Y_026:71 738.943456
73 nand2_1_Y_026:71 nand2_1_Y_026:72 738.943456
74 nand2_1_Y_026:72 nand2_1_Y_026:73 738.943456
75 nand2_1_Y_026:73 nand2_1_Y_026:74 738.943456
76 nand2_1_Y_026:74 nand2_1_Y_026:75 738.943456
77 nand2_1_Y_026:75 nand2_1_Y_026:76 738.943456
78 nand2_1_Y_026:76 nand2_1_Y_026:77 738.943456
79 nand2_1_Y_026:77 nand2_1_Y_026:78 738.943456
80 nand2_1_Y_026:78 nand2_1_Y_026:79 738.943456
81 nand2_1_Y_026:79 nand2_1_Y_026:80 738.943456
82 nand2_1_Y_026:80 nand2_1_Y_026:81 738.943456
83 nand2_1_Y_026:81 nand2_1_Y_026:82 738.943456
84 nand2_1_Y_026:82 nand2_1_Y_026:83 738.943456
85 nand2_1_Y_026:83 nand2_1_Y_026:84 738.943456
86 nand2_1_Y_026:84 nand2_1_Y_026:85 738.943456
87 nand2_1_Y_026:85 nand2_1_Y_026:86 738.943456
88 nand2_1_Y_026:86 nand2_1_Y_026:87 738.943456
89 nand2_1_Y_026:87 nand2_1_Y_026:88 738.943456
90 nand2_1_Y_026:88 nand2_1_Y_026:89 738.943456
91 nand2_1_Y_026:89 nand2_1_Y_026:90 738.943456
92 nand2_1_Y_026:90 nand2_1_Y_026:91 738.943456
93 nand2_1_Y_026:91 u2:A 0
*END
