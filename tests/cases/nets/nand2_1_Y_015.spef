// Written by abceff nets -seed 1
// Case net nand2_1_Y_015: nand2_1 Y driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_015"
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

*D_NET nand2_1_Y_015 86.2362045
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand2_1_Y_015:1 0.435536386
2 nand2_1_Y_015:2 0.871072772
3 nand2_1_Y_015:3 0.871072772
4 nand2_1_Y_015:4 0.871072772
5 nand2_1_Y_015:5 0.871072772
6 nand2_1_Y_015:6 0.871072772
7 nand2_1_Y_015:7 0.871072772
8 nand2_1_Y_015:8 0.871072772
9 nand2_1_Y_015:9 0.871072772
10 nand2_1_Y_015:10 0.871072772
11 nand2_1_Y_015:11 0.871072772
12 nand2_1_Y_015:12 0.871072772
13 nand2_1_Y_015:13 0.871072772
14 nand2_1_Y_015:14 0.871072772
15 nand2_1_Y_015:15 0.871072772
16 nand2_1_Y_015:16 0.871072772
17 nand2_1_Y_015:17 0.871072772
18 nand2_1_Y_015:18 0.871072772
19 nand2_1_Y_015:19 0.871072772
20 nand2_1_Y_015:20 0.871072772
21 nand2_1_Y_015:21 0.871072772
22 nand2_1_Y_015:22 0.871072772
23 nand2_1_Y_015:23 0.871072772
24 nand2_1_Y_015:24 0.871072772
25 nand2_1_Y_015:25 0.871072772
26 nand2_1_Y_015:26 0.871072772
27 nand2_1_Y_015:27 0.871072772
28 nand2_1_Y_015:28 0.871072772
29 nand2_1_Y_015:29 0.871072772
30 nand2_1_Y_015:30 0.871072772
31 nand2_1_Y_015:31 0.871072772
32 nand2_1_Y_015:32 0.871072772
33 nand2_1_Y_015:33 0.871072772
34 nand2_1_Y_015:34 0.871072772
35 nand2_1_Y_015:35 0.871072772
36 nand2_1_Y_015:36 0.871072772
37 nand2_1_Y_015:37 0.871072772
38 nand2_1_Y_015:38 0.871072772
39 nand2_1_Y_015:39 0.871072772
40 nand2_1_Y_015:40 0.871072772
41 nand2_1_Y_015:41 0.871072772
42 nand2_1_Y_015:42 0.871072772
43 nand2_1_Y_015:43 0.871072772
44 nand2_1_Y_015:44 0.871072772
45 nand2_1_Y_015:45 0.871072772
46 nand2_1_Y_015:46 0.871072772
47 nand2_1_Y_015:47 0.871072772
48 nand2_1_Y_015:48 0.871072772
49 nand2_1_Y_015:49 0.871072772
50 nand2_1_Y_015:50 0.871072772
51 nand2_1_Y_015:51 0.871072772
52 nand2_1_Y_015:52 0.871072772
53 nand2_1_Y_015:53 0.871072772
54 nand2_1_Y_015:54 0.871072772
55 nand2_1_Y_015:55 0.871072772
56 nand2_1_Y_015:56 0.871072772
57 nand2_1_Y_015:57 0.871072772
58 nand2_1_Y_015:58 0.871072772
59 nand2_1_Y_015:59 0.871072772
60 nand2_1_Y_015:60 0.871072772
61 nand2_1_Y_015:61 0.871072772
62 nand2_1_Y_015:62 0.871072772
63 nand2_1_Y_015:63 0.871072772
64 nand2_1_Y_015:64 0.871072772
65 nand2_1_Y_015:65 0.871072772
66 nand2_1_Y_015:66 0.871072772
67 nand2_1_Y_015:67 0.871072772
68 nand2_1_Y_015:68 0.871072772
69 nand2_1_Y_015:69 0.871072772
70 nand2_1_Y_015:70 0.871072772
71 nand2_1_Y_015:71 0.871072772
72 nand2_1_Y_015:72 0.871072772
73 nand2_1_Y_015:73 0.871072772
74 nand2_1_Y_015:74 0.871072772
75 nand2_1_Y_015:75 0.871072772
76 nand2_1_Y_015:76 0.871072772
77 nand2_1_Y_015:77 0.871072772
78 nand2_1_Y_015:78 0.871072772
79 nand2_1_Y_015:79 0.871072772
80 nand2_1_Y_015:80 0.871072772
81 nand2_1_Y_015:81 0.871072772
82 nand2_1_Y_015:82 0.871072772
83 nand2_1_Y_015:83 0.871072772
84 nand2_1_Y_015:84 0.871072772
85 nand2_1_Y_015:85 0.871072772
86 nand2_1_Y_015:86 0.871072772
87 nand2_1_Y_015:87 0.871072772
88 nand2_1_Y_015:88 0.871072772
89 nand2_1_Y_015:89 0.871072772
90 nand2_1_Y_015:90 0.871072772
91 nand2_1_Y_015:91 0.871072772
92 nand2_1_Y_015:92 0.871072772
93 nand2_1_Y_015:93 0.871072772
94 nand2_1_Y_015:94 0.871072772
95 nand2_1_Y_015:95 0.871072772
96 nand2_1_Y_015:96 0.871072772
97 nand2_1_Y_015:97 0.871072772
98 nand2_1_Y_015:98 0.871072772
99 nand2_1_Y_015:99 0.871072772
100 nand2_1_Y_015:100 0.435536386
*RES
1 u0:Y nand2_1_Y_015:1 0
2 nand2_1_Y_015:1 nand2_1_Y_015:2 748.0083
3 nand2_1_Y_015:2 nand2_1_Y_015:3 748.0083
4 nand2_1_Y_015:3 nand2_1_Y_015:4 748.0083
5 nand2_1_Y_015:4 nand2_1_Y_015:5 748.0083
6 nand2_1_Y_015:5 nand2_1_Y_015:6 748.0083
7 nand2_1_Y_015:6 nand2_1_Y_015:7 748.0083
8 nand2_1_Y_015:7 nand2_1_Y_015:8 748.0083
9 nand2_1_Y_015:8 nand2_1_Y_015:9 748.0083
10 nand2_1_Y_015:9 nand2_1_Y_015:10 748.0083
11 nand2_1_Y_015:10 nand2_1_Y_015:11 748.0083
12 nand2_1_Y_015:11 nand2_1_Y_015:12 748.0083
13 nand2_1_Y_015:12 nand2_1_Y_015:13 748.0083
14 nand2_1_Y_015:13 nand2_1_Y_015:14 748.0083
15 nand2_1_Y_015:14 nand2_1_Y_015:15 748.0083
16 nand2_1_Y_015:15 nand2_1_Y_015:16 748.0083
17 nand2_1_Y_015:16 nand2_1_Y_015:17 748.0083
18 nand2_1_Y_015:17 nand2_1_Y_015:18 748.0083
19 nand2_1_Y_015:18 nand2_1_Y_015:19 748.0083
20 nand2_1_Y_015:19 nand2_1_Y_015:20 748.0083
21 nand2_1_Y_015:20 nand2_1_Y_015:21 748.0083
22 nand2_1_Y_015:21 nand2_1_Y_015:22 748.0083
23 nand2_1_Y_015:22 nand2_1_Y_015:23 748.0083
24 nand2_1_Y_015:23 nand2_1_Y_015:24 748.0083
25 nand2_1_Y_015:24 nand2_1_Y_015:25 748.0083
26 nand2_1_Y_015:25 nand2_1_Y_015:26 748.0083
27 nand2_1_Y_015:26 nand2_1_Y_015:27 748.0083
28 nand2_1_Y_015:27 nand2_1_Y_015:28 748.0083
29 nand2_1_Y_015:28 nand2_1_Y_015:29 748.0083
30 nand2_1_Y_015:29 nand2_1_Y_015:30 748.0083
31 nand2_1_Y_015:30 nand2_1_Y_015:31 748.0083
32 nand2_1_Y_015:31 nand2_1_Y_015:32 748.0083
33 nand2_1_Y_015:32 nand2_1_Y_015:33 748.0083
34 nand2_1_Y_015:33 nand2_1_Y_015:34 748.0083
35 nand2_1_Y_015:34 nand2_1_Y_015:35 748.0083
36 nand2_1_Y_015:35 nand2_1_Y_015:36 748.0083
37 nand2_1_Y_015:36 nand2_1_Y_015:37 748.0083
38 nand2_1_Y_015:37 nand2_1_Y_015:38 748.0083
39 nand2_1_Y_015:38 nand2_1_Y_015:39 748.0083
40 nand2_1_Y_015:39 nand2_1_Y_015:40 748.0083
41 nand2_1_Y_015:40 nand2_1_Y_015:41 748.0083
42 nand2_1_Y_015:41 nand2_1_Y_015:42 748.0083
43 nand2_1_Y_015:42 nand2_1_Y_015:43 748.0083
44 nand2_1_Y_015:43 nand2_1_Y_015:44 748.0083
45 nand2_1_Y_015:44 nand2_1_Y_015:45 748.0083
46 nand2_1_Y_015:45 nand2_1_Y_015:46 748.0083
47 nand2_1_Y_015:46 nand2_1_Y_015:47 748.0083
48 nand2_1_Y_015:47 nand2_1_Y_015:48 748.0083
49 nand2_1_Y_015:48 nand2_1_Y_015:49 748.0083
50 nand2_1_Y_015:49 nand2_1_Y_015:50 748.0083
51 nand2_1_Y_015:50 nand2_1_Y_015:51 748.0083
52 nand2_1_Y_015:51 nand2_1_Y_015:52 748.0083
53 nand2_1_Y_015:52 nand2_1_Y_015:53 748.0083
54 nand2_1_Y_015:53 nand2_1_Y_015:54 748.0083
55 nand2_1_Y_015:54 nand2_1_Y_015:55 748.0083
56 nand2_1_Y_015:55 nand2_1_Y_015:56 748.0083
57 nand2_1_Y_015:56 nand2_1_Y_015:57 748.0083
58 nand2_1_Y_015:57 nand2_1_Y_015:58 748.0083
59 nand2_1_Y_015:58 nand2_1_Y_015:59 748.0083
60 nand2_1_Y_015:59 nand2_1_Y_015:60 748.0083
61 nand2_1_Y_015:60 nand2_1_Y_015:61 748.0083
62 nand2_1_Y_015:61 nand2_1_Y_015:62 748.0083
63 nand2_1_Y_015:62 nand2_1_Y_015:63 748.0083
64 nand2_1_Y_015:63 nand2_1_Y_015:64 748.0083
65 nand2_1_Y_015:64 nand2_1_Y_015:65 748.0083
66 nand2_1_Y_015:65 nand2_1_Y_015:66 748.0083
67 nand2_1_Y_015:66 nand2_1_Y_015:67 748.0083
68 nand2_1_Y_015:67 nand2_1_Y_015:68 748.0083
69 nand2_1_Y_015:68 nand2_1_Y_015:69 748.0083
70 nand2_1_Y_015:69 nand2_1_Y_015:70 748.0083
71 nand2_1_Y_015:70 nand2_1_Y_015:71 748.0083
72 nand2_1_Y_015:71 nand2_1_Y_015:72 748.0083
73 nand2_1_Y_015:72 nand2_1_Y_015:73 748.0083
74 nand2_1_Y_015:73 nand2_1_Y_015:74 748.0083
75 nand2_1_Y_015:74 nand2_1_Y_015:75 748.0083
76 nand2_1_Y_015:75 nand2_1_Y_015:76 748.0083
77 nand2_1_Y_015:76 nand2_1_Y_015:77 748.0083
78 nand2_1_Y_015:77 nand2_1_Y_015:78 748.0083
79 nand2_1_Y_015:78 nand2_1_Y_015:79 748.0083
80 nand2_1_Y_015:79 nand2_1_Y_015:80 748.0083
81 nand2_1_Y_015:80 nand2_1_Y_015:81 748.0083
82 nand2_1_Y_015:81 nand2_1_Y_015:82 748.0083
83 nand2_1_Y_015:82 nand2_1_Y_015:83 748.0083
84 nand2_1_Y_015:83 nand2_1_Y_015:84 748.0083
85 nand2_1_Y_015:84 nand2_1_Y_015:85 748.0083
86 nand2_1_Y_015:85 nand2_1_Y_015:86 748.0083
87 nand2_1_Y_015:86 nand2_1_Y_015:87 748.0083
88 nand2_1_Y_015:87 nand2_1_Y_015:88 748.0083
89 nand2_1_Y_015:88 nand2_1_Y_015:89 748.0083
90 nand2_1_Y_015:89 nand2_1_Y_015:90 748.0083
91 nand2_1_Y_015:90 nand2_1_Y_015:91 748.0083
92 nand2_1_Y_015:91 nand2_1_Y_015:92 748.0083
93 nand2_1_Y_015:92 nand2_1_Y_015:93 748.0083
94 nand2_1_Y_015:93 nand2_1_Y_015:94 748.0083
95 nand2_1_Y_015:94 nand2_1_Y_015:95 748.0083
96 nand2_1_Y_015:95 nand2_1_Y_015:96 748.0083
97 nand2_1_Y_015:96 nand2_1_Y_015:97 748.0083
98 nand2_1_Y_015:97 nand2_1_Y_015:98 748.0083
99 nand2_1_Y_015:98 nand2_1_Y_015:99 748.0083
100 nand2_1_Y_015:99 nand2_1_Y_015:100 748.0083
101 nand2_1_Y_015:100 u1:B 0
*END
