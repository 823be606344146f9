// Written by abceff nets -seed 1
// Case net nand2_1_Y_024: nand2_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_024"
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

*D_NET nand2_1_Y_024 76.8973509
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_024:1 0.427207505
2 nand2_1_Y_024:2 0.85441501
3 nand2_1_Y_024:3 0.85441501
4 nand2_1_Y_024:4 0.85441501
5 nand2_1_Y_024:5 0.85441501
6 nand2_1_Y_024:6 0.85441501
7 nand2_1_Y_024:7 0.85441501
8 nand2_1_Y_024:8 0.85441501
9 nand2_1_Y_024:9 0.85441501
10 nand2_1_Y_024:10 0.85441501
11 nand2_1_Y_024:11 0.85441501
12 nand2_1_Y_024:12 0.85441501
13 nand2_1_Y_024:13 0.85441501
14 nand2_1_Y_024:14 0.85441501
15 nand2_1_Y_024:15 0.85441501
16 nand2_1_Y_024:16 0.85441501
17 nand2_1_Y_024:17 0.85441501
18 nand2_1_Y_024:18 0.85441501
19 nand2_1_Y_024:19 0.85441501
20 nand2_1_Y_024:20 0.85441501
21 nand2_1_Y_024:21 0.85441501
22 nand2_1_Y_024:22 0.85441501
23 nand2_1_Y_024:23 0.85441501
24 nand2_1_Y_024:24 0.85441501
25 nand2_1_Y_024:25 0.85441501
26 nand2_1_Y_024:26 0.85441501
27 nand2_1_Y_024:27 0.85441501
28 nand2_1_Y_024:28 0.85441501
29 nand2_1_Y_024:29 0.85441501
30 nand2_1_Y_024:30 0.85441501
31 nand2_1_Y_024:31 1.28162251
32 nand2_1_Y_024:32 0.85441501
33 nand2_1_Y_024:33 0.85441501
34 nand2_1_Y_024:34 0.85441501
35 nand2_1_Y_024:35 0.85441501
36 nand2_1_Y_024:36 0.85441501
37 nand2_1_Y_024:37 0.85441501
38 nand2_1_Y_024:38 0.85441501
39 nand2_1_Y_024:39 0.85441501
40 nand2_1_Y_024:40 0.85441501
41 nand2_1_Y_024:41 0.85441501
42 nand2_1_Y_024:42 0.85441501
43 nand2_1_Y_024:43 0.85441501
44 nand2_1_Y_024:44 0.85441501
45 nand2_1_Y_024:45 0.85441501
46 nand2_1_Y_024:46 0.427207505
47 nand2_1_Y_024:47 0.85441501
48 nand2_1_Y_024:48 0.85441501
49 nand2_1_Y_024:49 0.85441501
50 nand2_1_Y_024:50 0.85441501
51 nand2_1_Y_024:51 0.85441501
52 nand2_1_Y_024:52 0.85441501
53 nand2_1_Y_024:53 0.85441501
54 nand2_1_Y_024:54 0.85441501
55 nand2_1_Y_024:55 0.85441501
56 nand2_1_Y_024:56 0.85441501
57 nand2_1_Y_024:57 0.85441501
58 nand2_1_Y_024:58 0.85441501
59 nand2_1_Y_024:59 0.85441501
60 nand2_1_Y_024:60 0.85441501
61 nand2_1_Y_024:61 0.85441501
62 nand2_1_Y_024:62 0.85441501
63 nand2_1_Y_024:63 0.85441501
64 nand2_1_Y_024:64 0.85441501
65 nand2_1_Y_024:65 0.85441501
66 nand2_1_Y_024:66 0.85441501
67 nand2_1_Y_024:67 0.85441501
68 nand2_1_Y_024:68 0.85441501
69 nand2_1_Y_024:69 0.85441501
70 nand2_1_Y_024:70 0.85441501
71 nand2_1_Y_024:71 0.85441501
72 nand2_1_Y_024:72 0.85441501
73 nand2_1_Y_024:73 0.85441501
74 nand2_1_Y_024:74 0.85441501
75 nand2_1_Y_024:75 0.85441501
76 nand2_1_Y_024:76 0.85441501
77 nand2_1_Y_024:77 0.85441501
78 nand2_1_Y_024:78 0.85441501
79 nand2_1_Y_024:79 0.85441501
80 nand2_1_Y_024:80 0.85441501
81 nand2_1_Y_024:81 0.85441501
82 nand2_1_Y_024:82 0.85441501
83 nand2_1_Y_024:83 0.85441501
84 nand2_1_Y_024:84 0.85441501
85 nand2_1_Y_024:85 0.85441501
86 nand2_1_Y_024:86 0.85441501
87 nand2_1_Y_024:87 0.85441501
88 nand2_1_Y_024:88 0.85441501
89 nand2_1_Y_024:89 0.85441501
90 nand2_1_Y_024:90 0.85441501
91 nand2_1_Y_024:91 0.427207505
*RES
1 u0:Y nand2_1_Y_024:1 0
2 nand2_1_Y_024:1 nand2_1_Y_024:2 733.703933
3 nand2_1_Y_024:2 nand2_1_Y_024:3 733.703933
4 nand2_1_Y_024:3 nand2_1_Y_024:4 733.703933
5 nand2_1_Y_024:4 nand2_1_Y_024:5 733.703933
6 nand2_1_Y_024:5 nand2_1_Y_024:6 733.703933
7 nand2_1_Y_024:6 nand2_1_Y_024:7 733.703933
8 nand2_1_Y_024:7 nand2_1_Y_024:8 733.703933
9 nand2_1_Y_024:8 nand2_1_Y_024:9 733.703933
10 nand2_1_Y_024:9 nand2_1_Y_024:10 733.703933
11 nand2_1_Y_024:10 nand2_1_Y_024:11 733.703933
12 nand2_1_Y_024:11 nand2_1_Y_024:12 733.703933
13 nand2_1_Y_024:12 nand2_1_Y_024:13 733.703933
14 nand2_1_Y_024:13 nand2_1_Y_024:14 733.703933
15 nand2_1_Y_024:14 nand2_1_Y_024:15 733.703933
16 nand2_1_Y_024:15 nand2_1_Y_024:16 733.703933
17 nand2_1_Y_024:16 nand2_1_Y_024:17 733.703933
18 nand2_1_Y_024:17 nand2_1_Y_024:18 733.703933
19 nand2_1_Y_024:18 nand2_1_Y_024:19 733.703933
20 nand2_1_Y_024:19 nand2_1_Y_024:20 733.703933
21 nand2_1_Y_024:20 nand2_1_Y_024:21 733.703933
22 nand2_1_Y_024:21 nand2_1_Y_024:22 733.703933
23 nand2_1_Y_024:22 nand2_1_Y_024:23 733.703933
24 nand2_1_Y_024:23 nand2_1_Y_024:24 733.703933
25 nand2_1_Y_024:24 nand2_1_Y_024:25 733.703933
26 nand2_1_Y_024:25 nand2_1_Y_024:26 733.703933
27 nand2_1_Y_024:26 nand2_1_Y_024:27 733.703933
28 nand2_1_Y_024:27 nand2_1_Y_024:28 733.703933
29 nand2_1_Y_024:28 nand2_1_Y_024:29 733.703933
30 nand2_1_Y_024:29 nand2_1_Y_024:30 733.703933
31 nand2_1_Y_024:30 nand2_1_Y_024:31 733.703933
32 nand2_1_Y_024:31 nand2_1_Y_024:32 733.703933
33 nand2_1_Y_024:32 nand2_1_Y_024:33 733.703933
34 nand2_1_Y_024:33 nand2_1_Y_024:34 733.703933
35 nand2_1_Y_024:34 nand2_1_Y_024:35 733.703933
36 nand2_1_Y_024:35 nand2_1_Y_024:36 733.703933
37 nand2_1_Y_024:36 nand2_1_Y_024:37 733.703933
38 nand2_1_Y_024:37 nand2_1_Y_024:38 733.703933
39 nand2_1_Y_024:38 nand2_1_Y_024:39 733.703933
40 nand2_1_Y_024:39 nand2_1_Y_024:40 733.703933
41 nand2_1_Y_024:40 nand2_1_Y_024:41 733.703933
42 nand2_1_Y_024:41 nand2_1_Y_024:42 733.703933
43 nand2_1_Y_024:42 nand2_1_Y_024:43 733.703933
44 nand2_1_Y_024:43 nand2_1_Y_024:44 733.703933
45 nand2_1_Y_024:44 nand2_1_Y_024:45 733.703933
46 nand2_1_Y_024:45 nand2_1_Y_024:46 733.703933
47 nand2_1_Y_024:46 u1:C 0
48 nand2_1_Y_024:31 nand2_1_Y_024:47 733.703933
49 nand2_1_Y_024:47 nand2_1_Y_024:48 733.703933
50 nand2_1_Y_024:48 nand2_1_Y_024:49 733.703933
51 nand2_1_Y_024:49 nand2_1_Y_024:50 733.703933
52 nand2_1_Y_024:50 nand2_1_Y_024:51 733.703933
53 nand2_1_Y_024:51 nand2_1_Y_024:52 733.703933
54 nand2_1_Y_024:52 nand2_1_Y_024:53 733.703933
55 nand2_1_Y_024:53 nand2_1_Y_024:54 733.703933
56 nand2_1_Y_024:54 nand2_1_Y_024:55 733.703933
57 nand2_1_Y_024:55 nand2_1_Y_024:56 733.703933
58 nand2_1_Y_024:56 nand2_1_Y_024:57 733.703933
59 nand2_1_Y_024:57 nand2_1_Y_024:58 733.703933
60 nand2_1_Y_024:58 nand2_1_Y_024:59 733.703933
61 nand2_1_Y_024:59 nand2_1_Y_024:60 733.703933
62 nand2_1_Y_024:60 nand2_1_Y_024:61 733.703933
63 nand2_1_Y_024:61 nand2_1_Y_024:62 733.703933
64 nand2_1_Y_024:62 nand2_1_Y_024:63 733.703933
65 nand2_1_Y_024:63 nand2_1_Y_024:64 733.703933
66 nand2_1_Y_024:64 nand2_1_Y_024:65 733.703933
67 nand2_1_Y_024:65 nand2_1_Y_024:66 733.703933
68 nand2_1_Y_024:66 nand2_1_Y_024:67 733.703933
69 nand2_1_Y_024:67 nand2_1_Y_024:68 733.703933
70 nand2_1_Y_024:68 nand2_1_Y_024:69 733.703933
71 nand2_1_Y_024:69 nand2_1_Y_024:70 733.703933
72 nand2_1_Y_024:70 nand2_1_Y_024:71 733.703933
73 nand2_1_Y_024:71 nand2_1_Y_024:72 733.703933
74 nand2_1_Y_024:72 nand2_1_Y_024:73 733.703933
75 nand2_1_Y_024:73 nand2_1_Y_024:74 733.703933
76 nand2_1_Y_024:74 nand2_1_Y_024:75 733.703933
77 nand2_1_Y_024:75 nand2_1_Y_024:76 733.703933
78 nand2_1_Y_024:76 nand2_1_Y_024:77 733.703933
79 nand2_1_Y_024:77 nand2_1_Y_024:78 733.703933
80 nand2_1_Y_024:78 nand2_1_Y_024:79 733.703933
81 nand2_1_Y_024:79 nand2_1_Y_024:80 733.703933
82 nand2_1_Y_024:80 nand2_1_Y_024:81 733.703933
83 nand2_1_Y_024:81 nand2_1_Y_024:82 733.703933
84 nand2_1_Y_024:82 nand2_1_Y_024:83 733.703933
85 nand2_1_Y_024:83 nand2_1_Y_024:84 733.703933
86 nand2_1_Y_024:84 nand2_1_Y_024:85 733.703933
87 nand2_1_Y_024:85 nand2_1_Y_024:86 733.703933
88 nand2_1_Y_024:86 nand2_1_Y_024:87 733.703933
89 nand2_1_Y_024:87 nand2_1_Y_024:88 733.703933
90 nand2_1_Y_024:88 nand2_1_Y_024:89 733.703933
91 nand2_1_Y_024:89 nand2_1_Y_024:90 733.703933
92 nand2_1_Y_024:90 nand2_1_Y_024:91 733.703933
93 nand2_1_Y_024:91 u2:B 0
*END
