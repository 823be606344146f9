// Written by abceff nets -seed 1
// Case net fa_1_SUM_026: fa_1 SUM driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_026"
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

*D_NET fa_1_SUM_026 88.521618
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 fa_1_SUM_026:1 0.4339295
2 fa_1_SUM_026:2 0.867859
3 fa_1_SUM_026:3 0.867859
4 fa_1_SUM_026:4 0.867859
5 fa_1_SUM_026:5 0.867859
6 fa_1_SUM_026:6 0.867859
7 fa_1_SUM_026:7 0.867859
8 fa_1_SUM_026:8 0.867859
9 fa_1_SUM_026:9 0.867859
10 fa_1_SUM_026:10 0.867859
11 fa_1_SUM_026:11 0.867859
12 fa_1_SUM_026:12 0.867859
13 fa_1_SUM_026:13 0.867859
14 fa_1_SUM_026:14 0.867859
15 fa_1_SUM_026:15 0.867859
16 fa_1_SUM_026:16 0.867859
17 fa_1_SUM_026:17 0.867859
18 fa_1_SUM_026:18 0.867859
19 fa_1_SUM_026:19 0.867859
20 fa_1_SUM_026:20 0.867859
21 fa_1_SUM_026:21 0.867859
22 fa_1_SUM_026:22 0.867859
23 fa_1_SUM_026:23 0.867859
24 fa_1_SUM_026:24 0.867859
25 fa_1_SUM_026:25 0.867859
26 fa_1_SUM_026:26 0.867859
27 fa_1_SUM_026:27 0.867859
28 fa_1_SUM_026:28 0.867859
29 fa_1_SUM_026:29 0.867859
30 fa_1_SUM_026:30 0.867859
31 fa_1_SUM_026:31 0.867859
32 fa_1_SUM_026:32 0.867859
33 fa_1_SUM_026:33 0.867859
34 fa_1_SUM_026:34 0.867859
35 fa_1_SUM_026:35 0.867859
36 fa_1_SUM_026:36 0.867859
37 fa_1_SUM_026:37 0.867859
38 fa_1_SUM_026:38 0.867859
39 fa_1_SUM_026:39 0.867859
40 fa_1_SUM_026:40 0.867859
41 fa_1_SUM_026:41 0.867859
42 fa_1_SUM_026:42 0.867859
43 fa_1_SUM_026:43 0.867859
44 fa_1_SUM_026:44 0.867859
45 fa_1_SUM_026:45 0.867859
46 fa_1_SUM_026:46 0.867859
47 fa_1_SUM_026:47 0.867859
48 fa_1_SUM_026:48 0.867859
49 fa_1_SUM_026:49 0.867859
50 fa_1_SUM_026:50 0.867859
51 fa_1_SUM_026:51 0.867859
52 fa_1_SUM_026:52 1.2850989
53 fa_1_SUM_026:53 0.851169404
54 fa_1_SUM_026:54 0.851169404
55 fa_1_SUM_026:55 0.851169404
56 fa_1_SUM_026:56 0.851169404
57 fa_1_SUM_026:57 0.851169404
58 fa_1_SUM_026:58 0.851169404
59 fa_1_SUM_026:59 0.851169404
60 fa_1_SUM_026:60 0.851169404
61 fa_1_SUM_026:61 0.851169404
62 fa_1_SUM_026:62 0.851169404
63 fa_1_SUM_026:63 0.851169404
64 fa_1_SUM_026:64 0.851169404
65 fa_1_SUM_026:65 0.851169404
66 fa_1_SUM_026:66 0.851169404
67 fa_1_SUM_026:67 0.851169404
68 fa_1_SUM_026:68 0.851169404
69 fa_1_SUM_026:69 0.851169404
70 fa_1_SUM_026:70 0.851169404
71 fa_1_SUM_026:71 0.851169404
72 fa_1_SUM_026:72 0.851169404
73 fa_1_SUM_026:73 0.851169404
74 fa_1_SUM_026:74 0.851169404
75 fa_1_SUM_026:75 0.851169404
76 fa_1_SUM_026:76 0.851169404
77 fa_1_SUM_026:77 0.851169404
78 fa_1_SUM_026:78 0.425584702
79 fa_1_SUM_026:79 0.851169404
80 fa_1_SUM_026:80 0.851169404
81 fa_1_SUM_026:81 0.851169404
82 fa_1_SUM_026:82 0.851169404
83 fa_1_SUM_026:83 0.851169404
84 fa_1_SUM_026:84 0.851169404
85 fa_1_SUM_026:85 0.851169404
86 fa_1_SUM_026:86 0.851169404
87 fa_1_SUM_026:87 0.851169404
88 fa_1_SUM_026:88 0.851169404
89 fa_1_SUM_026:89 0.851169404
90 fa_1_SUM_026:90 0.851169404
91 fa_1_SUM_026:91 0.851169404
92 fa_1_SUM_026:92 0.851169404
93 fa_1_SUM_026:93 0.851169404
94 fa_1_SUM_026:94 0.851169404
95 fa_1_SUM_026:95 0.851169404
96 fa_1_SUM_026:96 0.851169404
97 fa_1_SUM_026:97 0.851169404
98 fa_1_SUM_026:98 0.851169404
99 fa_1_SUM_026:99 0.851169404
100 fa_1_SUM_026:100 0.851169404
101 fa_1_SUM_026:101 0.851169404
102 fa_1_SUM_026:102 0.851169404
103 fa_1_SUM_026:103 0.851169404
104 fa_1_SUM_026:104 0.425584702
*RES
1 u0:SUM fa_1_SUM_026:1 0
2 fa_1_SUM_026:1 fa_1_SUM_026:2 745.248567
3 fa_1_SUM_026:2 fa_1_SUM_026:3 745.248567
4 fa_1_SUM_026:3 fa_1_SUM_026:4 745.248567
5 fa_1_SUM_026:4 fa_1_SUM_026:5 745.248567
6 fa_1_SUM_026:5 fa_1_SUM_026:6 745.248567
7 fa_1_SUM_026:6 fa_1_SUM_026:7 745.248567
8 fa_1_SUM_026:7 fa_1_SUM_026:8 745.248567
9 fa_1_SUM_026:8 fa_1_SUM_026:9 745.248567
10 fa_1_SUM_026:9 fa_1_SUM_026:10 745.248567
11 fa_1_SUM_026:10 fa_1_SUM_026:11 745.248567
12 fa_1_SUM_026:11 fa_1_SUM_026:12 745.248567
13 fa_1_SUM_026:12 fa_1_SUM_026:13 745.248567
14 fa_1_SUM_026:13 fa_1_SUM_026:14 745.248567
15 fa_1_SUM_026:14 fa_1_SUM_026:15 745.248567
16 fa_1_SUM_026:15 fa_1_SUM_026:16 745.248567
17 fa_1_SUM_026:16 fa_1_SUM_026:17 745.248567
18 fa_1_SUM_026:17 fa_1_SUM_026:18 745.248567
19 fa_1_SUM_026:18 fa_1_SUM_026:19 745.248567
20 fa_1_SUM_026:19 fa_1_SUM_026:20 745.248567
21 fa_1_SUM_026:20 fa_1_SUM_026:21 745.248567
22 fa_1_SUM_026:21 fa_1_SUM_026:22 745.248567
23 fa_1_SUM_026:22 fa_1_SUM_026:23 745.248567
24 fa_1_SUM_026:23 fa_1_SUM_026:24 745.248567
25 fa_1_SUM_026:24 fa_1_SUM_026:25 745.248567
26 fa_1_SUM_026:25 fa_1_SUM_026:26 745.248567
27 fa_1_SUM_026:26 fa_1_SUM_026:27 745.248567
28 fa_1_SUM_026:27 fa_1_SUM_026:28 745.248567
29 fa_1_SUM_026:28 fa_1_SUM_026:29 745.248567
30 fa_1_SUM_026:29 fa_1_SUM_026:30 745.248567
31 fa_1_SUM_026:30 fa_1_SUM_026:31 745.248567
32 fa_1_SUM_026:31 fa_1_SUM_026:32 745.248567
33 fa_1_SUM_026:32 fa_1_SUM_026:33 745.248567
34 fa_1_SUM_026:33 fa_1_SUM_026:34 745.248567
35 fa_1_SUM_026:34 fa_1_SUM_026:35 745.248567
36 fa_1_SUM_026:35 fa_1_SUM_026:36 745.248567
37 fa_1_SUM_026:36 fa_1_SUM_026:37 745.248567
38 fa_1_SUM_026:37 fa_1_SUM_026:38 745.248567
39 fa_1_SUM_026:38 fa_1_SUM_026:39 745.248567
40 fa_1_SUM_026:39 fa_1_SUM_026:40 745.248567
41 fa_1_SUM_026:40 fa_1_SUM_026:41 745.248567
42 fa_1_SUM_026:41 fa_1_SUM_026:42 745.248567
43 fa_1_SUM_026:42 fa_1_SUM_026:43 745.248567
44 fa_1_SUM_026:43 fa_1_SUM_026:44 745.248567
45 fa_1_SUM_026:44 fa_1_SUM_026:45 745.248567
46 fa_1_SUM_026:45 fa_1_SUM_026:46 745.248567
47 fa_1_SUM_026:46 fa_1_SUM_026:47 745.248567
48 fa_1_SUM_026:47 fa_1_SUM_026:48 745.248567
49 fa_1_SUM_026:48 fa_1_SUM_026:49 745.248567
50 fa_1_SUM_026:49 fa_1_SUM_026:50 745.248567
51 fa_1_SUM_026:50 fa_1_SUM_026:51 745.248567
52 fa_1_SUM_026:51 fa_1_SUM_026:52 745.248567
53 fa_1_SUM_026:52 fa_1_SUM_026:53 730.916864
54 fa_1_SUM_026:53 fa_1_SUM_026:54 730.916864
55 fa_1_SUM_026:54 fa_1_SUM_026:55 730.916864
56 fa_1_SUM_026:55 fa_1_SUM_026:56 730.916864
57 fa_1_SUM_026:56 fa_1_SUM_026:57 730.916864
58 fa_1_SUM_026:57 fa_1_SUM_026:58 730.916864
59 fa_1_SUM_026:58 fa_1_SUM_026:59 730.916864
60 fa_1_SUM_026:59 fa_1_SUM_026:60 730.916864
61 fa_1_SUM_026:60 fa_1_SUM_026:61 730.916864
62 fa_1_SUM_026:61 fa_1_SUM_026:62 730.916864
63 fa_1_SUM_026:62 fa_1_SUM_026:63 730.916864
64 fa_1_SUM_026:63 fa_1_SUM_026:64 730.916864
65 fa_1_SUM_026:64 fa_1_SUM_026:65 730.916864
66 fa_1_SUM_026:65 fa_1_SUM_026:66 730.916864
67 fa_1_SUM_026:66 fa_1_SUM_026:67 730.916864
68 fa_1_SUM_026:67 fa_1_SUM_026:68 730.916864
69 fa_1_SUM_026:68 fa_1_SUM_026:69 730.916864
70 fa_1_SUM_026:69 fa_1_SUM_026:70 730.916864
71 fa_1_SUM_026:70 fa_1_SUM_026:71 730.916864
72 fa_1_SUM_026:71 fa_1_SUM_026:72 730.916864
73 fa_1_SUM_026:72 fa_1_SUM_026:73 730.916864
74 fa_1_SUM_026:73 fa_1_SUM_026:74 730.916864
75 fa_1_SUM_026:74 fa_1_SUM_026:75 730.916864
76 fa_1_SUM_026:75 fa_1_SUM_026:76 730.916864
77 fa_1_SUM_026:76 fa_1_SUM_026:77 730.916864
78 fa_1_SUM_026:77 fa_1_SUM_026:78 730.916864
79 fa_1_SUM_026:78 u1:B 0
80 fa_1_SUM_026:52 fa_1_SUM_026:79 730.916864
81 fa_1_SUM_026:79 fa_1_SUM_026:80 730.916864
82 fa_1_SUM_026:80 fa_1_SUM_026:81 730.916864
83 fa_1_SUM_026:81 fa_1_SUM_026:82 730.916864
84 fa_1_SUM_026:82 fa_1_SUM_026:83 730.916864
85 fa_1_SUM_026:83 fa_1_SUM_026:84 730.916864
86 fa_1_SUM_026:84 fa_1_SUM_026:85 730.916864
87 fa_1_SUM_026:85 fa_1_SUM_026:86 730.916864
88 fa_1_SUM_026:86 fa_1_SUM_026:87 730.916864
89 fa_1_SUM_026:87 fa_1_SUM_026:88 730.916864
90 fa_1_SUM_026:88 fa_1_SUM_026:89 730.916864
91 fa_1_SUM_026:89 fa_1_SUM_026:90 730.916864
92 fa_1_SUM_026:90 fa_1_SUM_026:91 730.916864
93 fa_1_SUM_026:91 fa_1_SUM_026:92 730.916864
94 fa_1_SUM_026:92 fa_1_SUM_026:93 730.916864
95 fa_1_SUM_026:93 fa_1_SUM_026:94 730.916864
96 fa_1_SUM_026:94 fa_1_SUM_026:95 730.916864
97 fa_1_SUM_026:95 fa_1_SUM_026:96 730.916864
98 fa_1_SUM_026:96 fa_1_SUM_026:97 730.916864
99 fa_1_SUM_026:97 fa_1_SUM_026:98 730.916864
100 fa_1_SUM_026:98 fa_1_SUM_026:99 730.916864
101 fa_1_SUM_026:99 fa_1_SUM_026:100 730.916864
102 fa_1_SUM_026:100 fa_1_SUM_026:101 730.916864
103 fa_1_SUM_026:101 fa_1_SUM_026:102 730.916864
104 fa_1_SUM_026:102 fa_1_SUM_026:103 730.916864
105 fa_1_SUM_026:103 fa_1_SUM_026:104 730.916864
106 fa_1_SUM_026:104 u2:A 0
*END
