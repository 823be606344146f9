// Written by abceff nets -seed 1
// Case net fa_1_SUM_019: fa_1 SUM driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_019"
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

*D_NET fa_1_SUM_019 84.31485
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_019:1 0.413308088
2 fa_1_SUM_019:2 0.826616176
3 fa_1_SUM_019:3 0.826616176
4 fa_1_SUM_019:4 0.826616176
5 fa_1_SUM_019:5 0.826616176
6 fa_1_SUM_019:6 0.826616176
7 fa_1_SUM_019:7 0.826616176
8 fa_1_SUM_019:8 0.826616176
9 fa_1_SUM_019:9 0.826616176
10 fa_1_SUM_019:10 0.826616176
11 fa_1_SUM_019:11 0.826616176
12 fa_1_SUM_019:12 0.826616176
13 fa_1_SUM_019:13 0.826616176
14 fa_1_SUM_019:14 0.826616176
15 fa_1_SUM_019:15 0.826616176
16 fa_1_SUM_019:16 0.826616176
17 fa_1_SUM_019:17 0.826616176
18 fa_1_SUM_019:18 1.19400114
19 fa_1_SUM_019:19 0.780693055
20 fa_1_SUM_019:20 0.780693055
21 fa_1_SUM_019:21 0.780693055
22 fa_1_SUM_019:22 0.780693055
23 fa_1_SUM_019:23 0.780693055
24 fa_1_SUM_019:24 0.780693055
25 fa_1_SUM_019:25 0.780693055
26 fa_1_SUM_019:26 0.780693055
27 fa_1_SUM_019:27 1.17103958
28 fa_1_SUM_019:28 0.780693055
29 fa_1_SUM_019:29 0.780693055
30 fa_1_SUM_019:30 0.780693055
31 fa_1_SUM_019:31 0.780693055
32 fa_1_SUM_019:32 0.780693055
33 fa_1_SUM_019:33 0.780693055
34 fa_1_SUM_019:34 0.780693055
35 fa_1_SUM_019:35 0.780693055
36 fa_1_SUM_019:36 1.09297028
37 fa_1_SUM_019:37 0.70262375
38 fa_1_SUM_019:38 0.70262375
39 fa_1_SUM_019:39 0.70262375
40 fa_1_SUM_019:40 0.70262375
41 fa_1_SUM_019:41 0.351311875
42 fa_1_SUM_019:42 0.70262375
43 fa_1_SUM_019:43 0.70262375
44 fa_1_SUM_019:44 0.70262375
45 fa_1_SUM_019:45 0.70262375
46 fa_1_SUM_019:46 0.351311875
47 fa_1_SUM_019:47 0.780693055
48 fa_1_SUM_019:48 0.780693055
49 fa_1_SUM_019:49 0.780693055
50 fa_1_SUM_019:50 0.780693055
51 fa_1_SUM_019:51 0.780693055
52 fa_1_SUM_019:52 0.780693055
53 fa_1_SUM_019:53 0.780693055
54 fa_1_SUM_019:54 0.780693055
55 fa_1_SUM_019:55 1.09297028
56 fa_1_SUM_019:56 0.70262375
57 fa_1_SUM_019:57 0.70262375
58 fa_1_SUM_019:58 0.70262375
59 fa_1_SUM_019:59 0.70262375
60 fa_1_SUM_019:60 0.351311875
61 fa_1_SUM_019:61 0.70262375
62 fa_1_SUM_019:62 0.70262375
63 fa_1_SUM_019:63 0.70262375
64 fa_1_SUM_019:64 0.70262375
65 fa_1_SUM_019:65 0.351311875
66 fa_1_SUM_019:66 0.780693055
67 fa_1_SUM_019:67 0.780693055
68 fa_1_SUM_019:68 0.780693055
69 fa_1_SUM_019:69 0.780693055
70 fa_1_SUM_019:70 0.780693055
71 fa_1_SUM_019:71 0.780693055
72 fa_1_SUM_019:72 0.780693055
73 fa_1_SUM_019:73 0.780693055
74 fa_1_SUM_019:74 1.17103958
75 fa_1_SUM_019:75 0.780693055
76 fa_1_SUM_019:76 0.780693055
77 fa_1_SUM_019:77 0.780693055
78 fa_1_SUM_019:78 0.780693055
79 fa_1_SUM_019:79 0.780693055
80 fa_1_SUM_019:80 0.780693055
81 fa_1_SUM_019:81 0.780693055
82 fa_1_SUM_019:82 0.780693055
83 fa_1_SUM_019:83 1.09297028
84 fa_1_SUM_019:84 0.70262375
85 fa_1_SUM_019:85 0.70262375
86 fa_1_SUM_019:86 0.70262375
87 fa_1_SUM_019:87 0.70262375
88 fa_1_SUM_019:88 0.351311875
89 fa_1_SUM_019:89 0.70262375
90 fa_1_SUM_019:90 0.70262375
91 fa_1_SUM_019:91 0.70262375
92 fa_1_SUM_019:92 0.70262375
93 fa_1_SUM_019:93 0.351311875
94 fa_1_SUM_019:94 0.780693055
95 fa_1_SUM_019:95 0.780693055
96 fa_1_SUM_019:96 0.780693055
97 fa_1_SUM_019:97 0.780693055
98 fa_1_SUM_019:98 0.780693055
99 fa_1_SUM_019:99 0.780693055
100 fa_1_SUM_019:100 0.780693055
101 fa_1_SUM_019:101 0.780693055
102 fa_1_SUM_019:102 1.09297028
103 fa_1_SUM_019:103 0.70262375
104 fa_1_SUM_019:104 0.70262375
105 fa_1_SUM_019:105 0.70262375
106 fa_1_SUM_019:106 0.70262375
107 fa_1_SUM_019:107 0.351311875
108 fa_1_SUM_019:108 0.70262375
109 fa_1_SUM_019:109 0.70262375
110 fa_1_SUM_019:110 0.70262375
111 fa_1_SUM_019:111 0.70262375
112 fa_1_SUM_019:112 0.351311875
*RES
1 u0:SUM fa_1_SUM_019:1 0
2 fa_1_SUM_019:1 fa_1_SUM_019:2 709.832497
3 fa_1_SUM_019:2 fa_1_SUM_019:3 709.832497
4 fa_1_SUM_019:3 fa_1_SUM_019:4 709.832497
5 fa_1_SUM_019:4 fa_1_SUM_019:5 709.832497
6 fa_1_SUM_019:5 fa_1_SUM_019:6 709.832497
7 fa_1_SUM_019:6 fa_1_SUM_019:7 709.832497
8 fa_1_SUM_019:7 fa_1_SUM_019:8 709.832497
9 fa_1_SUM_019:8 fa_1_SUM_019:9 709.832497
10 fa_1_SUM_019:9 fa_1_SUM_019:10 709.832497
11 fa_1_SUM_019:10 fa_1_SUM_019:11 709.832497
12 fa_1_SUM_019:11 fa_1_SUM_019:12 709.832497
13 fa_1_SUM_019:12 fa_1_SUM_019:13 709.832497
14 fa_1_SUM_019:13 fa_1_SUM_019:14 709.832497
15 fa_1_SUM_019:14 fa_1_SUM_019:15 709.832497
16 fa_1_SUM_019:15 fa_1_SUM_019:16 709.832497
17 fa_1_SUM_019:16 fa_1_SUM_019:17 709.832497
18 fa_1_SUM_019:17 fa_1_SUM_019:18 709.832497
19 fa_1_SUM_019:18 fa_1_SUM_019:19 670.397358
20 fa_1_SUM_019:19 fa_1_SUM_019:20 670.397358
21 fa_1_SUM_019:20 fa_1_SUM_019:21 670.397358
22 fa_1_SUM_019:21 fa_1_SUM_019:22 670.397358
23 fa_1_SUM_019:22 fa_1_SUM_019:23 670.397358
24 fa_1_SUM_019:23 fa_1_SUM_019:24 670.397358
25 fa_1_SUM_019:24 fa_1_SUM_019:25 670.397358
26 fa_1_SUM_019:25 fa_1_SUM_019:26 670.397358
27 fa_1_SUM_019:26 fa_1_SUM_019:27 670.397358
28 fa_1_SUM_019:27 fa_1_SUM_019:28 670.397358
29 fa_1_SUM_019:28 fa_1_SUM_019:29 670.397358
30 fa_1_SUM_019:29 fa_1_SUM_019:30 670.397358
31 fa_1_SUM_019:30 fa_1_SUM_019:31 670.397358
32 fa_1_SUM_019:31 fa_1_SUM_019:32 670.397358
33 fa_1_SUM_019:32 fa_1_SUM_019:33 670.397358
34 fa_1_SUM_019:33 fa_1_SUM_019:34 670.397358
35 fa_1_SUM_019:34 fa_1_SUM_019:35 670.397358
36 fa_1_SUM_019:35 fa_1_SUM_019:36 670.397358
37 fa_1_SUM_019:36 fa_1_SUM_019:37 603.357622
38 fa_1_SUM_019:37 fa_1_SUM_019:38 603.357622
39 fa_1_SUM_019:38 fa_1_SUM_019:39 603.357622
40 fa_1_SUM_019:39 fa_1_SUM_019:40 603.357622
41 fa_1_SUM_019:40 fa_1_SUM_019:41 603.357622
42 fa_1_SUM_019:41 u1:A 0
43 fa_1_SUM_019:36 fa_1_SUM_019:42 603.357622
44 fa_1_SUM_019:42 fa_1_SUM_019:43 603.357622
45 fa_1_SUM_019:43 fa_1_SUM_019:44 603.357622
46 fa_1_SUM_019:44 fa_1_SUM_019:45 603.357622
47 fa_1_SUM_019:45 fa_1_SUM_019:46 603.357622
48 fa_1_SUM_019:46 u2:B 0
49 fa_1_SUM_019:27 fa_1_SUM_019:47 670.397358
50 fa_1_SUM_019:47 fa_1_SUM_019:48 670.397358
51 fa_1_SUM_019:48 fa_1_SUM_019:49 670.397358
52 fa_1_SUM_019:49 fa_1_SUM_019:50 670.397358
53 fa_1_SUM_019:50 fa_1_SUM_019:51 670.397358
54 fa_1_SUM_019:51 fa_1_SUM_019:52 670.397358
55 fa_1_SUM_019:52 fa_1_SUM_019:53 670.397358
56 fa_1_SUM_019:53 fa_1_SUM_019:54 670.397358
57 fa_1_SUM_019:54 fa_1_SUM_019:55 670.397358
58 fa_1_SUM_019:55 fa_1_SUM_019:56 603.357622
59 fa_1_SUM_019:56 fa_1_SUM_019:57 603.357622
60 fa_1_SUM_019:57 fa_1_SUM_019:58 603.357622
61 fa_1_SUM_019:58 fa_1_SUM_019:59 603.357622
62 fa_1_SUM_019:59 fa_1_SUM_019:60 603.357622
63 fa_1_SUM_019:60 u3:B 0
64 fa_1_SUM_019:55 fa_1_SUM_019:61 603.357622
65 fa_1_SUM_019:61 fa_1_SUM_019:62 603.357622
66 fa_1_SUM_019:62 fa_1_SUM_019:63 603.357622
67 fa_1_SUM_019:63 fa_1_SUM_019:64 603.357622
68 fa_1_SUM_019:64 fa_1_SUM_019:65 603.357622
69 fa_1_SUM_019:65 u4:A 0
70 fa_1_SUM_019:18 fa_1_SUM_019:66 670.397358
71 fa_1_SUM_019:66 fa_1_SUM_019:67 670.397358
72 fa_1_SUM_019:67 fa_1_SUM_019:68 670.397358
73 fa_1_SUM_019:68 fa_1_SUM_019:69 670.397358
74 fa_1_SUM_019:69 fa_1_SUM_019:70 670.397358
75 fa_1_SUM_019:70 fa_1_SUM_019:71 670.397358
76 fa_1_SUM_019:71 fa_1_SUM_019:72 670.397358
77 fa_1_SUM_019:72 fa_1_SUM_019:73 670.397358
78 fa_1_SUM_019:73 fa_1_SUM_019:74 670.397358
79 fa_1_SUM_019:74 fa_1_SUM_019:75 670.397358
80 fa_1_SUM_019:75 fa_1_SUM_019:76 670.397358
81 fa_1_SUM_019:76 fa_1_SUM_019:77 670.397358
82 fa_1_SUM_019:77 fa_1_SUM_019:78 670.397358
83 fa_1_SUM_019:78 fa_1_SUM_019:79 670.397358
84 fa_1_SUM_019:79 fa_1_SUM_019:80 670.397358
85 fa_1_SUM_019:80 fa_1_SUM_019:81 670.397358
86 fa_1_SUM_019:81 fa_1_SUM_019:82 670.397358
87 fa_1_SUM_019:82 fa_1_SUM_019:83 670.397358
88 fa_1_SUM_019:83 fa_1_SUM_019:84 603.357622
89 fa_1_SUM_019:84 fa_1_SUM_019:85 603.357622
90 fa_1_SUM_019:85 fa_1_SUM_019:86 603.357622
91 fa_1_SUM_019:86 fa_1_SUM_019:87 603.357622
92 fa_1_SUM_019:87 fa_1_SUM_019:88 603.357622
93 fa_1_SUM_019:88 u5:A 0
94 fa_1_SUM_019:83 fa_1_SUM_019:89 603.357622
95 fa_1_SUM_019:89 fa_1_SUM_019:90 603.357622
96 fa_1_SUM_019:90 fa_1_SUM_019:91 603.357622
97 fa_1_SUM_019:91 fa_1_SUM_019:92 603.357622
98 fa_1_SUM_019:92 fa_1_SUM_019:93 603.357622
99 fa_1_SUM_019:93 u6:A 0
100 fa_1_SUM_019:74 fa_1_SUM_019:94 670.397358
101 fa_1_SUM_019:94 fa_1_SUM_019:95 670.397358
102 fa_1_SUM_019:95 fa_1_SUM_019:96 670.397358
103 fa_1_SUM_019:96 fa_1_SUM_019:97 670.397358
104 fa_1_SUM_019:97 fa_1_SUM_019:98 670.397358
105 fa_1_SUM_019:98 fa_1_SUM_019:99 670.397358
106 fa_1_SUM_019:99 fa_1_SUM_019:100 670.397358
107 fa_1_SUM_019:100 fa_1_SUM_019:101 670.397358
108 fa_1_SUM_019:101 fa_1_SUM_019:102 670.397358
109 fa_1_SUM_019:102 fa_1_SUM_019:103 603.357622
110 fa_1_SUM_019:103 fa_1_SUM_019:104 603.357622
111 fa_1_SUM_019:104 fa_1_SUM_019:105 603.357622
112 fa_1_SUM_019:105 fa_1_SUM_019:106 603.357622
113 fa_1_SUM_019:106 fa_1_SUM_019:107 603.357622
114 fa_1_SUM_019:107 u7:B 0
115 fa_1_SUM_019:102 fa_1_SUM_019:108 603.357622
116 fa_1_SUM_019:108 fa_1_SUM_019:109 603.357622
117 fa_1_SUM_019:109 fa_1_SUM_019:110 603.357622
118 fa_1_SUM_019:110 fa_1_SUM_019:111 603.357622
119 fa_1_SUM_019:111 fa_1_SUM_019:112 603.357622
120 fa_1_SUM_019:112 u8:B 0
*END
