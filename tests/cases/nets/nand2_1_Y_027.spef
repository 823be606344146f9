// Written by abceff nets -seed 1
// Case net nand2_1_Y_027: nand2_1 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_027"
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

*D_NET nand2_1_Y_027 78.2571777
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_027:1 0.434762098
2 nand2_1_Y_027:2 0.869524197
3 nand2_1_Y_027:3 0.869524197
4 nand2_1_Y_027:4 0.869524197
5 nand2_1_Y_027:5 0.869524197
6 nand2_1_Y_027:6 0.869524197
7 nand2_1_Y_027:7 0.869524197
8 nand2_1_Y_027:8 0.869524197
9 nand2_1_Y_027:9 0.869524197
10 nand2_1_Y_027:10 0.869524197
11 nand2_1_Y_027:11 0.869524197
12 nand2_1_Y_027:12 0.869524197
13 nand2_1_Y_027:13 0.869524197
14 nand2_1_Y_027:14 0.869524197
15 nand2_1_Y_027:15 0.869524197
16 nand2_1_Y_027:16 0.869524197
17 nand2_1_Y_027:17 0.869524197
18 nand2_1_Y_027:18 0.869524197
19 nand2_1_Y_027:19 0.869524197
20 nand2_1_Y_027:20 0.869524197
21 nand2_1_Y_027:21 0.869524197
22 nand2_1_Y_027:22 0.869524197
23 nand2_1_Y_027:23 0.869524197
24 nand2_1_Y_027:24 0.869524197
25 nand2_1_Y_027:25 0.869524197
26 nand2_1_Y_027:26 0.869524197
27 nand2_1_Y_027:27 0.869524197
28 nand2_1_Y_027:28 0.869524197
29 nand2_1_Y_027:29 0.869524197
30 nand2_1_Y_027:30 0.869524197
31 nand2_1_Y_027:31 0.869524197
32 nand2_1_Y_027:32 0.869524197
33 nand2_1_Y_027:33 0.869524197
34 nand2_1_Y_027:34 0.869524197
35 nand2_1_Y_027:35 0.869524197
36 nand2_1_Y_027:36 0.869524197
37 nand2_1_Y_027:37 0.869524197
38 nand2_1_Y_027:38 0.869524197
39 nand2_1_Y_027:39 0.869524197
40 nand2_1_Y_027:40 0.869524197
41 nand2_1_Y_027:41 0.869524197
42 nand2_1_Y_027:42 0.869524197
43 nand2_1_Y_027:43 0.869524197
44 nand2_1_Y_027:44 0.869524197
45 nand2_1_Y_027:45 0.869524197
46 nand2_1_Y_027:46 0.869524197
47 nand2_1_Y_027:47 0.869524197
48 nand2_1_Y_027:48 0.869524197
49 nand2_1_Y_027:49 0.869524197
50 nand2_1_Y_027:50 0.869524197
51 nand2_1_Y_027:51 0.869524197
52 nand2_1_Y_027:52 0.869524197
53 nand2_1_Y_027:53 0.869524197
54 nand2_1_Y_027:54 0.869524197
55 nand2_1_Y_027:55 0.869524197
56 nand2_1_Y_027:56 0.869524197
57 nand2_1_Y_027:57 0.869524197
58 nand2_1_Y_027:58 0.869524197
59 nand2_1_Y_027:59 0.869524197
60 nand2_1_Y_027:60 0.869524197
61 nand2_1_Y_027:61 0.869524197
62 nand2_1_Y_027:62 0.869524197
63 nand2_1_Y_027:63 0.869524197
64 nand2_1_Y_027:64 0.869524197
65 nand2_1_Y_027:65 0.869524197
66 nand2_1_Y_027:66 0.869524197
67 nand2_1_Y_027:67 0.869524197
68 nand2_1_Y_027:68 0.869524197
69 nand2_1_Y_027:69 0.869524197
70 nand2_1_Y_027:70 0.869524197
71 nand2_1_Y_027:71 0.869524197
72 nand2_1_Y_027:72 0.869524197
73 nand2_1_Y_027:73 0.869524197
74 nand2_1_Y_027:74 0.869524197
75 nand2_1_Y_027:75 0.869524197
76 nand2_1_Y_027:76 0.869524197
77 nand2_1_Y_027:77 0.869524197
78 nand2_1_Y_027:78 0.869524197
79 nand2_1_Y_027:79 0.869524197
80 nand2_1_Y_027:80 0.869524197
81 nand2_1_Y_027:81 0.869524197
82 nand2_1_Y_027:82 0.869524197
83 nand2_1_Y_027:83 0.869524197
84 nand2_1_Y_027:84 0.869524197
85 nand2_1_Y_027:85 0.869524197
86 nand2_1_Y_027:86 0.869524197
87 nand2_1_Y_027:87 0.869524197
88 nand2_1_Y_027:88 0.869524197
89 nand2_1_Y_027:89 0.869524197
90 nand2_1_Y_027:90 0.869524197
91 nand2_1_Y_027:91 0.434762098
*RES
1 u0:Y nand2_1_Y_027:1 0
2 nand2_1_Y_027:1 nand2_1_Y_027:2 746.678506
3 nand2_1_Y_027:2 nand2_1_Y_027:3 746.678506
4 nand2_1_Y_027:3 nand2_1_Y_027:4 746.678506
5 nand2_1_Y_027:4 nand2_1_Y_027:5 746.678506
6 nand2_1_Y_027:5 nand2_1_Y_027:6 746.678506
7 nand2_1_Y_027:6 nand2_1_Y_027:7 746.678506
8 nand2_1_Y_027:7 nand2_1_Y_027:8 746.678506
9 nand2_1_Y_027:8 nand2_1_Y_027:9 746.678506
10 nand2_1_Y_027:9 nand2_1_Y_027:10 746.678506
11 nand2_1_Y_027:10 nand2_1_Y_027:11 746.678506
12 nand2_1_Y_027:11 nand2_1_Y_027:12 746.678506
13 nand2_1_Y_027:12 nand2_1_Y_027:13 746.678506
14 nand2_1_Y_027:13 nand2_1_Y_027:14 746.678506
15 nand2_1_Y_027:14 nand2_1_Y_027:15 746.678506
16 nand2_1_Y_027:15 nand2_1_Y_027:16 746.678506
17 nand2_1_Y_027:16 nand2_1_Y_027:17 746.678506
18 nand2_1_Y_027:17 nand2_1_Y_027:18 746.678506
19 nand2_1_Y_027:18 nand2_1_Y_027:19 746.678506
20 nand2_1_Y_027:19 nand2_1_Y_027:20 746.678506
21 nand2_1_Y_027:20 nand2_1_Y_027:21 746.678506
22 nand2_1_Y_027:21 nand2_1_Y_027:22 746.678506
23 nand2_1_Y_027:22 nand2_1_Y_027:23 746.678506
24 nand2_1_Y_027:23 nand2_1_Y_027:24 746.678506
25 nand2_1_Y_027:24 nand2_1_Y_027:25 746.678506
26 nand2_1_Y_027:25 nand2_1_Y_027:26 746.678506
27 nand2_1_Y_027:26 nand2_1_Y_027:27 746.678506
28 nand2_1_Y_027:27 nand2_1_Y_027:28 746.678506
29 nand2_1_Y_027:28 nand2_1_Y_027:29 746.678506
30 nand2_1_Y_027:29 nand2_1_Y_027:30 746.678506
31 nand2_1_Y_027:30 nand2_1_Y_027:31 746.678506
32 nand2_1_Y_027:31 nand2_1_Y_027:32 746.678506
33 nand2_1_Y_027:32 nand2_1_Y_027:33 746.678506
34 nand2_1_Y_027:33 nand2_1_Y_027:34 746.678506
35 nand2_1_Y_027:34 nand2_1_Y_027:35 746.678506
36 nand2_1_Y_027:35 nand2_1_Y_027:36 746.678506
37 nand2_1_Y_027:36 nand2_1_Y_027:37 746.678506
38 nand2_1_Y_027:37 nand2_1_Y_027:38 746.678506
39 nand2_1_Y_027:38 nand2_1_Y_027:39 746.678506
40 nand2_1_Y_027:39 nand2_1_Y_027:40 746.678506
41 nand2_1_Y_027:40 nand2_1_Y_027:41 746.678506
42 nand2_1_Y_027:41 nand2_1_Y_027:42 746.678506
43 nand2_1_Y_027:42 nand2_1_Y_027:43 746.678506
44 nand2_1_Y_027:43 nand2_1_Y_027:44 746.678506
45 nand2_1_Y_027:44 nand2_1_Y_027:45 746.678506
46 nand2_1_Y_027:45 nand2_1_Y_027:46 746.678506
47 nand2_1_Y_027:46 u1:A 0
48 nand2_1_Y_027:46 nand2_1_Y_027:47 746.678506
49 nand2_1_Y_027:47 nand2_1_Y_027:48 746.678506
50 nand2_1_Y_027:48 nand2_1_Y_027:49 746.678506
51 nand2_1_Y_027:49 nand2_1_Y_027:50 746.678506
52 nand2_1_Y_027:50 nand2_1_Y_027:51 746.678506
53 nand2_1_Y_027:51 nand2_1_Y_027:52 746.678506
54 nand2_1_Y_027:52 nand2_1_Y_027:53 746.678506
55 nand2_1_Y_027:53 nand2_1_Y_027:54 746.678506
56 nand2_1_Y_027:54 nand2_1_Y_027:55 746.678506
57 nand2_1_Y_027:55 nand2_1_Y_027:56 746.678506
58 nand2_1_Y_027:56 nand2_1_Y_027:57 746.678506
59 nand2_1_Y_027:57 nand2_1_Y_027:58 746.678506
60 nand2_1_Y_027:58 nand2_1_Y_027:59 746.678506
61 nand2_1_Y_027:59 nand2_1_Y_027:60 746.678506
62 nand2_1_Y_027:60 nand2_1_Y_027:61 746.678506
63 nand2_1_Y_027:61 nand2_1_Y_027:62 746.678506
64 nand2_1_Y_027:62 nand2_1_Y_027:63 746.678506
65 nand2_1_Y_027:63 nand2_1_Y_027:64 746.678506
66 nand2_1_Y_027:64 nand2_1_Y_027:65 746.678506
67 nand2_1_Y_027:65 nand2_1_Y_027:66 746.678506
68 nand2_1_Y_027:66 nand2_1_Y_027:67 746.678506
69 nand2_1_Y_027:67 nand2_1_Y_027:68 746.678506
70 nand2_1_Y_027:68 nand2_1_Y_027:69 746.678506
71 nand2_1_Y_027:69 nand2_1_Y_027:70 746.678506
72 nand2_1_Y_027:70 nand2_1_Y_027:71 746.678506
73 nand2_1_Y_027:71 nand2_1_Y_027:72 746.678506
74 nand2_1_Y_027:72 nand2_1_Y_027:73 746.678506
75 nand2_1_Y_027:73 nand2_1_Y_027:74 746.678506
76 nand2_1_Y_027:74 nand2_1_Y_027:75 746.678506
77 nand2_1_Y_027:75 nand2_1_Y_027:76 746.678506
78 nand2_1_Y_027:76 nand2_1_Y_027:77 746.678506
79 nand2_1_Y_027:77 nand2_1_Y_027:78 746.678506
80 nand2_1_Y_027:78 nand2_1_Y_027:79 746.678506
81 nand2_1_Y_027:79 nand2_1_Y_027:80 746.678506
82 nand2_1_Y_027:80 nand2_1_Y_027:81 746.678506
83 nand2_1_Y_027:81 nand2_1_Y_027:82 746.678506
84 nand2_1_Y_027:82 nand2_1_Y_027:83 746.678506
85 nand2_1_Y_027:83 nand2_1_Y_027:84 746.678506
86 nand2_1_Y_027:84 nand2_1_Y_027:85 746.678506
87 nand2_1_Y_027:85 nand2_1_Y_027:86 746.678506
88 nand2_1_Y_027:86 nand2_1_Y_027:87 746.678506
89 nand2_1_Y_027:87 nand2_1_Y_027:88 746.678506
90 nand2_1_Y_027:88 nand2_1_Y_027:89 746.678506
91 nand2_1_Y_027:89 nand2_1_Y_027:90 746.678506
92 nand2_1_Y_027:90 nand2_1_Y_027:91 746.678506
93 nand2_1_Y_027:91 u2:A 0
*END
