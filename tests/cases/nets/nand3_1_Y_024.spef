// Written by abceff nets -seed 1
// Case net nand3_1_Y_024: nand3_1 Y driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_024"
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

*D_NET nand3_1_Y_024 78.213406
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_024:1 0.434518922
2 nand3_1_Y_024:2 0.869037844
3 nand3_1_Y_024:3 0.869037844
4 nand3_1_Y_024:4 0.869037844
5 nand3_1_Y_024:5 0.869037844
6 nand3_1_Y_024:6 0.869037844
7 nand3_1_Y_024:7 0.869037844
8 nand3_1_Y_024:8 0.869037844
9 nand3_1_Y_024:9 0.869037844
10 nand3_1_Y_024:10 0.869037844
11 nand3_1_Y_024:11 0.869037844
12 nand3_1_Y_024:12 0.869037844
13 nand3_1_Y_024:13 0.869037844
14 nand3_1_Y_024:14 0.869037844
15 nand3_1_Y_024:15 0.869037844
16 nand3_1_Y_024:16 0.869037844
17 nand3_1_Y_024:17 0.869037844
18 nand3_1_Y_024:18 0.869037844
19 nand3_1_Y_024:19 0.869037844
20 nand3_1_Y_024:20 0.869037844
21 nand3_1_Y_024:21 0.869037844
22 nand3_1_Y_024:22 0.869037844
23 nand3_1_Y_024:23 0.869037844
24 nand3_1_Y_024:24 0.869037844
25 nand3_1_Y_024:25 0.869037844
26 nand3_1_Y_024:26 0.869037844
27 nand3_1_Y_024:27 0.869037844
28 nand3_1_Y_024:28 0.869037844
29 nand3_1_Y_024:29 0.869037844
30 nand3_1_Y_024:30 0.869037844
31 nand3_1_Y_024:31 0.869037844
32 nand3_1_Y_024:32 0.869037844
33 nand3_1_Y_024:33 0.869037844
34 nand3_1_Y_024:34 0.869037844
35 nand3_1_Y_024:35 0.869037844
36 nand3_1_Y_024:36 0.869037844
37 nand3_1_Y_024:37 0.869037844
38 nand3_1_Y_024:38 0.869037844
39 nand3_1_Y_024:39 0.869037844
40 nand3_1_Y_024:40 0.869037844
41 nand3_1_Y_024:41 0.869037844
42 nand3_1_Y_024:42 0.869037844
43 nand3_1_Y_024:43 0.869037844
44 nand3_1_Y_024:44 0.869037844
45 nand3_1_Y_024:45 0.869037844
46 nand3_1_Y_024:46 0.869037844
47 nand3_1_Y_024:47 0.869037844
48 nand3_1_Y_024:48 0.869037844
49 nand3_1_Y_024:49 0.869037844
50 nand3_1_Y_024:50 0.869037844
51 nand3_1_Y_024:51 0.869037844
52 nand3_1_Y_024:52 0.869037844
53 nand3_1_Y_024:53 0.869037844
54 nand3_1_Y_024:54 0.869037844
55 nand3_1_Y_024:55 0.869037844
56 nand3_1_Y_024:56 0.869037844
57 nand3_1_Y_024:57 0.869037844
58 nand3_1_Y_024:58 0.869037844
59 nand3_1_Y_024:59 0.869037844
60 nand3_1_Y_024:60 0.869037844
61 nand3_1_Y_024:61 0.869037844
62 nand3_1_Y_024:62 0.869037844
63 nand3_1_Y_024:63 0.869037844
64 nand3_1_Y_024:64 0.869037844
65 nand3_1_Y_024:65 0.869037844
66 nand3_1_Y_024:66 0.869037844
67 nand3_1_Y_024:67 0.869037844
68 nand3_1_Y_024:68 0.869037844
69 nand3_1_Y_024:69 0.869037844
70 nand3_1_Y_024:70 0.869037844
71 nand3_1_Y_024:71 0.869037844
72 nand3_1_Y_024:72 0.869037844
73 nand3_1_Y_024:73 0.869037844
74 nand3_1_Y_024:74 0.869037844
75 nand3_1_Y_024:75 0.869037844
76 nand3_1_Y_024:76 0.869037844
77 nand3_1_Y_024:77 0.869037844
78 nand3_1_Y_024:78 0.869037844
79 nand3_1_Y_024:79 0.869037844
80 nand3_1_Y_024:80 0.869037844
81 nand3_1_Y_024:81 0.869037844
82 nand3_1_Y_024:82 0.869037844
83 nand3_1_Y_024:83 0.869037844
84 nand3_1_Y_024:84 0.869037844
85 nand3_1_Y_024:85 0.869037844
86 nand3_1_Y_024:86 0.869037844
87 nand3_1_Y_024:87 0.869037844
88 nand3_1_Y_024:88 0.869037844
89 nand3_1_Y_024:89 0.869037844
90 nand3_1_Y_024:90 0.869037844
91 nand3_1_Y_024:91 0.434518922
*RES
1 u0:Y nand3_1_Y_024:1 0
2 nand3_1_Y_024:1 nand3_1_Y_024:2 746.260865
3 nand3_1_Y_024:2 nand3_1_Y_024:3 746.260865
4 nand3_1_Y_024:3 nand3_1_Y_024:4 746.260865
5 nand3_1_Y_024:4 nand3_1_Y_024:5 746.260865
6 nand3_1_Y_024:5 nand3_1_Y_024:6 746.260865
7 nand3_1_Y_024:6 nand3_1_Y_024:7 746.260865
8 nand3_1_Y_024:7 nand3_1_Y_024:8 746.260865
9 nand3_1_Y_024:8 nand3_1_Y_024:9 746.260865
10 nand3_1_Y_024:9 nand3_1_Y_024:10 746.260865
11 nand3_1_Y_024:10 nand3_1_Y_024:11 746.260865
12 nand3_1_Y_024:11 nand3_1_Y_024:12 746.260865
13 nand3_1_Y_024:12 nand3_1_Y_024:13 746.260865
14 nand3_1_Y_024:13 nand3_1_Y_024:14 746.260865
15 nand3_1_Y_024:14 nand3_1_Y_024:15 746.260865
16 nand3_1_Y_024:15 nand3_1_Y_024:16 746.260865
17 nand3_1_Y_024:16 nand3_1_Y_024:17 746.260865
18 nand3_1_Y_024:17 nand3_1_Y_024:18 746.260865
19 nand3_1_Y_024:18 nand3_1_Y_024:19 746.260865
20 nand3_1_Y_024:19 nand3_1_Y_024:20 746.260865
21 nand3_1_Y_024:20 nand3_1_Y_024:21 746.260865
22 nand3_1_Y_024:21 nand3_1_Y_024:22 746.260865
23 nand3_1_Y_024:22 nand3_1_Y_024:23 746.260865
24 nand3_1_Y_024:23 nand3_1_Y_024:24 746.260865
25 nand3_1_Y_024:24 nand3_1_Y_024:25 746.260865
26 nand3_1_Y_024:25 nand3_1_Y_024:26 746.260865
27 nand3_1_Y_024:26 nand3_1_Y_024:27 746.260865
28 nand3_1_Y_024:27 nand3_1_Y_024:28 746.260865
29 nand3_1_Y_024:28 nand3_1_Y_024:29 746.260865
30 nand3_1_Y_024:29 nand3_1_Y_024:30 746.260865
31 nand3_1_Y_024:30 nand3_1_Y_024:31 746.260865
32 nand3_1_Y_024:31 nand3_1_Y_024:32 746.260865
33 nand3_1_Y_024:32 nand3_1_Y_024:33 746.260865
34 nand3_1_Y_024:33 nand3_1_Y_024:34 746.260865
35 nand3_1_Y_024:34 nand3_1_Y_024:35 746.260865
36 nand3_1_Y_024:35 nand3_1_Y_024:36 746.260865
37 nand3_1_Y_024:36 nand3_1_Y_024:37 746.260865
38 nand3_1_Y_024:37 nand3_1_Y_024:38 746.260865
39 nand3_1_Y_024:38 nand3_1_Y_024:39 746.260865
40 nand3_1_Y_024:39 nand3_1_Y_024:40 746.260865
41 nand3_1_Y_024:40 nand3_1_Y_024:41 746.260865
42 nand3_1_Y_024:41 nand3_1_Y_024:42 746.260865
43 nand3_1_Y_024:42 nand3_1_Y_024:43 746.260865
44 nand3_1_Y_024:43 nand3_1_Y_024:44 746.260865
45 nand3_1_Y_024:44 nand3_1_Y_024:45 746.260865
46 nand3_1_Y_024:45 nand3_1_Y_024:46 746.260865
47 nand3_1_Y_024:46 nand3_1_Y_024:47 746.260865
48 nand3_1_Y_024:47 nand3_1_Y_024:48 746.260865
49 nand3_1_Y_024:48 nand3_1_Y_024:49 746.260865
50 nand3_1_Y_024:49 nand3_1_Y_024:50 746.260865
51 nand3_1_Y_024:50 nand3_1_Y_024:51 746.260865
52 nand3_1_Y_024:51 nand3_1_Y_024:52 746.260865
53 nand3_1_Y_024:52 nand3_1_Y_024:53 746.260865
54 nand3_1_Y_024:53 nand3_1_Y_024:54 746.260865
55 nand3_1_Y_024:54 nand3_1_Y_024:55 746.260865
56 nand3_1_Y_024:55 nand3_1_Y_024:56 746.260865
57 nand3_1_Y_024:56 nand3_1_Y_024:57 746.260865
58 nand3_1_Y_024:57 nand3_1_Y_024:58 746.260865
59 nand3_1_Y_024:58 nand3_1_Y_024:59 746.260865
60 nand3_1_Y_024:59 nand3_1_Y_024:60 746.260865
61 nand3_1_Y_024:60 nand3_1_Y_024:61 746.260865
62 nand3_1_Y_024:61 nand3_1_Y_024:62 746.260865
63 nand3_1_Y_024:62 nand3_1_Y_024:63 746.260865
64 nand3_1_Y_024:63 nand3_1_Y_024:64 746.260865
65 nand3_1_Y_024:64 nand3_1_Y_024:65 746.260865
66 nand3_1_Y_024:65 nand3_1_Y_024:66 746.260865
67 nand3_1_Y_024:66 nand3_1_Y_024:67 746.260865
68 nand3_1_Y_024:67 nand3_1_Y_024:68 746.260865
69 nand3_1_Y_024:68 nand3_1_Y_024:69 746.260865
70 nand3_1_Y_024:69 nand3_1_Y_024:70 746.260865
71 nand3_1_Y_024:70 nand3_1_Y_024:71 746.260865
72 nand3_1_Y_024:71 nand3_1_Y_024:72 746.260865
73 nand3_1_Y_024:72 nand3_1_Y_024:73 746.260865
74 nand3_1_Y_024:73 nand3_1_Y_024:74 746.260865
75 nand3_1_Y_024:74 nand3_1_Y_024:75 746.260865
76 nand3_1_Y_024:75 nand3_1_Y_024:76 746.260865
77 nand3_1_Y_024:76 nand3_1_Y_024:77 746.260865
78 nand3_1_Y_024:77 nand3_1_Y_024:78 746.260865
79 nand3_1_Y_024:78 nand3_1_Y_024:79 746.260865
80 nand3_1_Y_024:79 nand3_1_Y_024:80 746.260865
81 nand3_1_Y_024:80 nand3_1_Y_024:81 746.260865
82 nand3_1_Y_024:81 nand3_1_Y_024:82 746.260865
83 nand3_1_Y_024:82 nand3_1_Y_024:83 746.260865
84 nand3_1_Y_024:83 nand3_1_Y_024:84 746.260865
85 nand3_1_Y_024:84 nand3_1_Y_024:85 746.260865
86 nand3_1_Y_024:85 nand3_1_Y_024:86 746.260865
87 nand3_1_Y_024:86 nand3_1_Y_024:87 746.260865
88 nand3_1_Y_024:87 nand3_1_Y_024:88 746.260865
89 nand3_1_Y_024:88 nand3_1_Y_024:89 746.260865
90 nand3_1_Y_024:89 nand3_1_Y_024:90 746.260865
91 nand3_1_Y_024:90 nand3_1_Y_024:91 746.260865
92 nand3_1_Y_024:91 u1:A 0
*END
