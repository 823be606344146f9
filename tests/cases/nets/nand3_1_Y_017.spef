// Written by abceff nets -seed 1
// Case net nand3_1_Y_017: nand3_1 Y driving a star of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_017"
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

*D_NET nand3_1_Y_017 74.2852606
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_017:1 0.422075344
2 nand3_1_Y_017:2 0.844150688
3 nand3_1_Y_017:3 0.844150688
4 nand3_1_Y_017:4 0.844150688
5 nand3_1_Y_017:5 0.844150688
6 nand3_1_Y_017:6 0.844150688
7 nand3_1_Y_017:7 0.844150688
8 nand3_1_Y_017:8 0.844150688
9 nand3_1_Y_017:9 0.844150688
10 nand3_1_Y_017:10 0.844150688
11 nand3_1_Y_017:11 0.844150688
12 nand3_1_Y_017:12 0.844150688
13 nand3_1_Y_017:13 0.844150688
14 nand3_1_Y_017:14 0.844150688
15 nand3_1_Y_017:15 0.844150688
16 nand3_1_Y_017:16 0.844150688
17 nand3_1_Y_017:17 0.844150688
18 nand3_1_Y_017:18 0.844150688
19 nand3_1_Y_017:19 0.844150688
20 nand3_1_Y_017:20 0.844150688
21 nand3_1_Y_017:21 0.844150688
22 nand3_1_Y_017:22 0.844150688
23 nand3_1_Y_017:23 0.844150688
24 nand3_1_Y_017:24 0.844150688
25 nand3_1_Y_017:25 0.844150688
26 nand3_1_Y_017:26 0.844150688
27 nand3_1_Y_017:27 0.844150688
28 nand3_1_Y_017:28 0.844150688
29 nand3_1_Y_017:29 0.844150688
30 nand3_1_Y_017:30 0.844150688
31 nand3_1_Y_017:31 0.844150688
32 nand3_1_Y_017:32 0.844150688
33 nand3_1_Y_017:33 0.844150688
34 nand3_1_Y_017:34 0.844150688
35 nand3_1_Y_017:35 0.844150688
36 nand3_1_Y_017:36 0.844150688
37 nand3_1_Y_017:37 0.844150688
38 nand3_1_Y_017:38 0.844150688
39 nand3_1_Y_017:39 0.844150688
40 nand3_1_Y_017:40 0.844150688
41 nand3_1_Y_017:41 0.844150688
42 nand3_1_Y_017:42 0.844150688
43 nand3_1_Y_017:43 0.844150688
44 nand3_1_Y_017:44 0.844150688
45 nand3_1_Y_017:45 0.844150688
46 nand3_1_Y_017:46 0.844150688
47 nand3_1_Y_017:47 0.844150688
48 nand3_1_Y_017:48 0.844150688
49 nand3_1_Y_017:49 0.844150688
50 nand3_1_Y_017:50 0.844150688
51 nand3_1_Y_017:51 0.844150688
52 nand3_1_Y_017:52 0.844150688
53 nand3_1_Y_017:53 0.844150688
54 nand3_1_Y_017:54 0.844150688
55 nand3_1_Y_017:55 0.844150688
56 nand3_1_Y_017:56 0.844150688
57 nand3_1_Y_017:57 0.844150688
58 nand3_1_Y_017:58 0.844150688
59 nand3_1_Y_017:59 0.844150688
60 nand3_1_Y_017:60 0.844150688
61 nand3_1_Y_017:61 0.844150688
62 nand3_1_Y_017:62 0.844150688
63 nand3_1_Y_017:63 0.844150688
64 nand3_1_Y_017:64 0.844150688
65 nand3_1_Y_017:65 0.844150688
66 nand3_1_Y_017:66 0.844150688
67 nand3_1_Y_017:67 0.844150688
68 nand3_1_Y_017:68 0.844150688
69 nand3_1_Y_017:69 0.844150688
70 nand3_1_Y_017:70 0.844150688
71 nand3_1_Y_017:71 0.844150688
72 nand3_1_Y_017:72 0.844150688
73 nand3_1_Y_017:73 0.844150688
74 nand3_1_Y_017:74 0.844150688
75 nand3_1_Y_017:75 0.844150688
76 nand3_1_Y_017:76 0.844150688
77 nand3_1_Y_017:77 0.844150688
78 nand3_1_Y_017:78 0.844150688
79 nand3_1_Y_017:79 0.844150688
80 nand3_1_Y_017:80 0.844150688
81 nand3_1_Y_017:81 0.844150688
82 nand3_1_Y_017:82 0.844150688
83 nand3_1_Y_017:83 0.844150688
84 nand3_1_Y_017:84 0.844150688
85 nand3_1_Y_017:85 0.844150688
86 nand3_1_Y_017:86 0.844150688
87 nand3_1_Y_017:87 0.844150688
88 nand3_1_Y_017:88 0.844150688
89 nand3_1_Y_017:89 0.422075344
*RES
1 u0:Y nand3_1_Y_017:1 0
2 nand3_1_Y_017:1 nand3_1_Y_017:2 8.89402293
3 nand3_1_Y_017:2 nand3_1_Y_017:3 8.89402293
4 nand3_1_Y_017:3 nand3_1_Y_017:4 8.89402293
5 nand3_1_Y_017:4 nand3_1_Y_017:5 8.89402293
6 nand3_1_Y_017:5 nand3_1_Y_017:6 8.89402293
7 nand3_1_Y_017:6 nand3_1_Y_017:7 8.89402293
8 nand3_1_Y_017:7 nand3_1_Y_017:8 8.89402293
9 nand3_1_Y_017:8 nand3_1_Y_017:9 8.89402293
10 nand3_1_Y_017:9 nand3_1_Y_017:10 8.89402293
11 nand3_1_Y_017:10 nand3_1_Y_017:11 8.89402293
12 nand3_1_Y_017:11 nand3_1_Y_017:12 8.89402293
13 nand3_1_Y_017:12 nand3_1_Y_017:13 8.89402293
14 nand3_1_Y_017:13 nand3_1_Y_017:14 8.89402293
15 nand3_1_Y_017:14 nand3_1_Y_017:15 8.89402293
16 nand3_1_Y_017:15 nand3_1_Y_017:16 8.89402293
17 nand3_1_Y_017:16 nand3_1_Y_017:17 8.89402293
18 nand3_1_Y_017:17 nand3_1_Y_017:18 8.89402293
19 nand3_1_Y_017:18 nand3_1_Y_017:19 8.89402293
20 nand3_1_Y_017:19 nand3_1_Y_017:20 8.89402293
21 nand3_1_Y_017:20 nand3_1_Y_017:21 8.89402293
22 nand3_1_Y_017:21 nand3_1_Y_017:22 8.89402293
23 nand3_1_Y_017:22 nand3_1_Y_017:23 8.89402293
24 nand3_1_Y_017:23 nand3_1_Y_017:24 8.89402293
25 nand3_1_Y_017:24 nand3_1_Y_017:25 8.89402293
26 nand3_1_Y_017:25 nand3_1_Y_017:26 8.89402293
27 nand3_1_Y_017:26 nand3_1_Y_017:27 8.89402293
28 nand3_1_Y_017:27 nand3_1_Y_017:28 8.89402293
29 nand3_1_Y_017:28 nand3_1_Y_017:29 8.89402293
30 nand3_1_Y_017:29 nand3_1_Y_017:30 8.89402293
31 nand3_1_Y_017:30 nand3_1_Y_017:31 8.89402293
32 nand3_1_Y_017:31 nand3_1_Y_017:32 8.89402293
33 nand3_1_Y_017:32 nand3_1_Y_017:33 8.89402293
34 nand3_1_Y_017:33 nand3_1_Y_017:34 8.89402293
35 nand3_1_Y_017:34 nand3_1_Y_017:35 8.89402293
36 nand3_1_Y_017:35 nand3_1_Y_017:36 8.89402293
37 nand3_1_Y_017:36 nand3_1_Y_017:37 8.89402293
38 nand3_1_Y_017:37 nand3_1_Y_017:38 8.89402293
39 nand3_1_Y_017:38 nand3_1_Y_017:39 8.89402293
40 nand3_1_Y_017:39 nand3_1_Y_017:40 8.89402293
41 nand3_1_Y_017:40 nand3_1_Y_017:41 8.89402293
42 nand3_1_Y_017:41 nand3_1_Y_017:42 8.89402293
43 nand3_1_Y_017:42 nand3_1_Y_017:43 8.89402293
44 nand3_1_Y_017:43 nand3_1_Y_017:44 8.89402293
45 nand3_1_Y_017:44 nand3_1_Y_017:45 8.89402293
46 nand3_1_Y_017:45 nand3_1_Y_017:46 8.89402293
47 nand3_1_Y_017:46 nand3_1_Y_017:47 8.89402293
48 nand3_1_Y_017:47 nand3_1_Y_017:48 8.89402293
49 nand3_1_Y_017:48 nand3_1_Y_017:49 8.89402293
50 nand3_1_Y_017:49 nand3_1_Y_017:50 8.89402293
51 nand3_1_Y_017:50 nand3_1_Y_017:51 8.89402293
52 nand3_1_Y_017:51 nand3_1_Y_017:52 8.89402293
53 nand3_1_Y_017:52 nand3_1_Y_017:53 8.89402293
54 nand3_1_Y_017:53 nand3_1_Y_017:54 8.89402293
55 nand3_1_Y_017:54 nand3_1_Y_017:55 8.89402293
56 nand3_1_Y_017:55 nand3_1_Y_017:56 8.89402293
57 nand3_1_Y_017:56 nand3_1_Y_017:57 8.89402293
58 nand3_1_Y_017:57 nand3_1_Y_017:58 8.89402293
59 nand3_1_Y_017:58 nand3_1_Y_017:59 8.89402293
60 nand3_1_Y_017:59 nand3_1_Y_017:60 8.89402293
61 nand3_1_Y_017:60 nand3_1_Y_017:61 8.89402293
62 nand3_1_Y_017:61 nand3_1_Y_017:62 8.89402293
63 nand3_1_Y_017:62 nand3_1_Y_017:63 8.89402293
64 nand3_1_Y_017:63 nand3_1_Y_017:64 8.89402293
65 nand3_1_Y_017:64 nand3_1_Y_017:65 8.89402293
66 nand3_1_Y_017:65 nand3_1_Y_017:66 8.89402293
67 nand3_1_Y_017:66 nand3_1_Y_017:67 8.89402293
68 nand3_1_Y_017:67 nand3_1_Y_017:68 8.89402293
69 nand3_1_Y_017:68 nand3_1_Y_017:69 8.89402293
70 nand3_1_Y_017:69 nand3_1_Y_017:70 8.89402293
71 nand3_1_Y_017:70 nand3_1_Y_017:71 8.89402293
72 nand3_1_Y_017:71 nand3_1_Y_017:72 8.89402293
73 nand3_1_Y_017:72 nand3_1_Y_017:73 8.89402293
74 nand3_1_Y_017:73 nand3_1_Y_017:74 8.89402293
75 nand3_1_Y_017:74 nand3_1_Y_017:75 8.89402293
76 nand3_1_Y_017:75 nand3_1_Y_017:76 8.89402293
77 nand3_1_Y_017:76 nand3_1_Y_017:77 8.89402293
78 nand3_1_Y_017:77 nand3_1_Y_017:78 8.89402293
79 nand3_1_Y_017:78 nand3_1_Y_017:79 8.89402293
80 nand3_1_Y_017:79 nand3_1_Y_017:80 8.89402293
81 nand3_1_Y_017:80 nand3_1_Y_017:81 8.89402293
82 nand3_1_Y_017:81 nand3_1_Y_017:82 8.89402293
83 nand3_1_Y_017:82 nand3_1_Y_017:83 8.89402293
84 nand3_1_Y_017:83 nand3_1_Y_017:84 8.89402293
85 nand3_1_Y_017:84 nand3_1_Y_017:85 8.89402293
86 nand3_1_Y_017:85 nand3_1_Y_017:86 8.89402293
87 nand3_1_Y_017:86 nand3_1_Y_017:87 8.89402293
88 nand3_1_Y_017:87 nand3_1_Y_017:88 8.89402293
89 nand3_1_Y_017:88 nand3_1_Y_017:89 8.89402293
90 nand3_1_Y_017:89 u1:B 0
*END
