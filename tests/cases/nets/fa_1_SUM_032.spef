// Written by abceff nets -seed 1
// Case net fa_1_SUM_032: fa_1 SUM driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_032"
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

*D_NET fa_1_SUM_032 83.3663763
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_032:1 1.73679951
2 fa_1_SUM_032:2 0.868399753
3 fa_1_SUM_032:3 0.868399753
4 fa_1_SUM_032:4 0.868399753
5 fa_1_SUM_032:5 0.868399753
6 fa_1_SUM_032:6 0.868399753
7 fa_1_SUM_032:7 0.868399753
8 fa_1_SUM_032:8 0.868399753
9 fa_1_SUM_032:9 0.868399753
10 fa_1_SUM_032:10 0.868399753
11 fa_1_SUM_032:11 0.868399753
12 fa_1_SUM_032:12 0.868399753
13 fa_1_SUM_032:13 0.868399753
14 fa_1_SUM_032:14 0.868399753
15 fa_1_SUM_032:15 0.868399753
16 fa_1_SUM_032:16 0.868399753
17 fa_1_SUM_032:17 0.868399753
18 fa_1_SUM_032:18 0.868399753
19 fa_1_SUM_032:19 0.868399753
20 fa_1_SUM_032:20 0.868399753
21 fa_1_SUM_032:21 0.868399753
22 fa_1_SUM_032:22 0.868399753
23 fa_1_SUM_032:23 0.868399753
24 fa_1_SUM_032:24 0.868399753
25 fa_1_SUM_032:25 0.434199876
26 fa_1_SUM_032:26 0.868399753
27 fa_1_SUM_032:27 0.868399753
28 fa_1_SUM_032:28 0.868399753
29 fa_1_SUM_032:29 0.868399753
30 fa_1_SUM_032:30 0.868399753
31 fa_1_SUM_032:31 0.868399753
32 fa_1_SUM_032:32 0.868399753
33 fa_1_SUM_032:33 0.868399753
34 fa_1_SUM_032:34 0.868399753
35 fa_1_SUM_032:35 0.868399753
36 fa_1_SUM_032:36 0.868399753
37 fa_1_SUM_032:37 0.868399753
38 fa_1_SUM_032:38 0.868399753
39 fa_1_SUM_032:39 0.868399753
40 fa_1_SUM_032:40 0.868399753
41 fa_1_SUM_032:41 0.868399753
42 fa_1_SUM_032:42 0.868399753
43 fa_1_SUM_032:43 0.868399753
44 fa_1_SUM_032:44 0.868399753
45 fa_1_SUM_032:45 0.868399753
46 fa_1_SUM_032:46 0.868399753
47 fa_1_SUM_032:47 0.868399753
48 fa_1_SUM_032:48 0.868399753
49 fa_1_SUM_032:49 0.434199876
50 fa_1_SUM_032:50 0.868399753
51 fa_1_SUM_032:51 0.868399753
52 fa_1_SUM_032:52 0.868399753
53 fa_1_SUM_032:53 0.868399753
54 fa_1_SUM_032:54 0.868399753
55 fa_1_SUM_032:55 0.868399753
56 fa_1_SUM_032:56 0.868399753
57 fa_1_SUM_032:57 0.868399753
58 fa_1_SUM_032:58 0.868399753
59 fa_1_SUM_032:59 0.868399753
60 fa_1_SUM_032:60 0.868399753
61 fa_1_SUM_032:61 0.868399753
62 fa_1_SUM_032:62 0.868399753
63 fa_1_SUM_032:63 0.868399753
64 fa_1_SUM_032:64 0.868399753
65 fa_1_SUM_032:65 0.868399753
66 fa_1_SUM_032:66 0.868399753
67 fa_1_SUM_032:67 0.868399753
68 fa_1_SUM_032:68 0.868399753
69 fa_1_SUM_032:69 0.868399753
70 fa_1_SUM_032:70 0.868399753
71 fa_1_SUM_032:71 0.868399753
72 fa_1_SUM_032:72 0.868399753
73 fa_1_SUM_032:73 0.434199876
74 fa_1_SUM_032:74 0.868399753
75 fa_1_SUM_032:75 0.868399753
76 fa_1_SUM_032:76 0.868399753
77 fa_1_SUM_032:77 0.868399753
78 fa_1_SUM_032:78 0.868399753
79 fa_1_SUM_032:79 0.868399753
80 fa_1_SUM_032:80 0.868399753
81 fa_1_SUM_032:81 0.868399753
82 fa_1_SUM_032:82 0.868399753
83 fa_1_SUM_032:83 0.868399753
84 fa_1_SUM_032:84 0.868399753
85 fa_1_SUM_032:85 0.868399753
86 fa_1_SUM_032:86 0.868399753
87 fa_1_SUM_032:87 0.868399753
88 fa_1_SUM_032:88 0.868399753
89 fa_1_SUM_032:89 0.868399753
90 fa_1_SUM_032:90 0.868399753
91 fa_1_SUM_032:91 0.868399753
92 fa_1_SUM_032:92 0.868399753
93 fa_1_SUM_032:93 0.868399753
94 fa_1_SUM_032:94 0.868399753
95 fa_1_SUM_032:95 0.868399753
96 fa_1_SUM_032:96 0.868399753
97 fa_1_SUM_032:97 0.434199876
*RES
1 u0:SUM fa_1_SUM_032:1 0
2 fa_1_SUM_032:1 fa_1_SUM_032:2 745.712922
3 fa_1_SUM_032:2 fa_1_SUM_032:3 745.712922
4 fa_1_SUM_032:3 fa_1_SUM_032:4 745.712922
5 fa_1_SUM_032:4 fa_1_SUM_032:5 745.712922
6 fa_1_SUM_032:5 fa_1_SUM_032:6 745.712922
7 fa_1_SUM_032:6 fa_1_SUM_032:7 745.712922
8 fa_1_SUM_032:7 fa_1_SUM_032:8 745.712922
9 fa_1_SUM_032:8 fa_1_SUM_032:9 745.712922
10 fa_1_SUM_032:9 fa_1_SUM_032:10 745.712922
11 fa_1_SUM_032:10 fa_1_SUM_032:11 745.712922
12 fa_1_SUM_032:11 fa_1_SUM_032:12 745.712922
13 fa_1_SUM_032:12 fa_1_SUM_032:13 745.712922
14 fa_1_SUM_032:13 fa_1_SUM_032:14 745.712922
15 fa_1_SUM_032:14 fa_1_SUM_032:15 745.712922
16 fa_1_SUM_032:15 fa_1_SUM_032:16 745.712922
17 fa_1_SUM_032:16 fa_1_SUM_032:17 745.712922
18 fa_1_SUM_032:17 fa_1_SUM_032:18 745.712922
19 fa_1_SUM_032:18 fa_1_SUM_032:19 745.712922
20 fa_1_SUM_032:19 fa_1_SUM_032:20 745.712922
21 fa_1_SUM_032:20 fa_1_SUM_032:21 745.712922
22 fa_1_SUM_032:21 fa_1_SUM_032:22 745.712922
23 fa_1_SUM_032:22 fa_1_SUM_032:23 745.712922
24 fa_1_SUM_032:23 fa_1_SUM_032:24 745.712922
25 fa_1_SUM_032:24 fa_1_SUM_032:25 745.712922
26 fa_1_SUM_032:25 u1:A 0
27 fa_1_SUM_032:1 fa_1_SUM_032:26 745.712922
28 fa_1_SUM_032:26 fa_1_SUM_032:27 745.712922
29 fa_1_SUM_032:27 fa_1_SUM_032:28 745.712922
30 fa_1_SUM_032:28 fa_1_SUM_032:29 745.712922
31 fa_1_SUM_032:29 fa_1_SUM_032:30 745.712922
32 fa_1_SUM_032:30 fa_1_SUM_032:31 745.712922
33 fa_1_SUM_032:31 fa_1_SUM_032:32 745.712922
34 fa_1_SUM_032:32 fa_1_SUM_032:33 745.712922
35 fa_1_SUM_032:33 fa_1_SUM_032:34 745.712922
36 fa_1_SUM_032:34 fa_1_SUM_032:35 745.712922
37 fa_1_SUM_032:35 fa_1_SUM_032:36 745.712922
38 fa_1_SUM_032:36 fa_1_SUM_032:37 745.712922
39 fa_1_SUM_032:37 fa_1_SUM_032:38 745.712922
40 fa_1_SUM_032:38 fa_1_SUM_032:39 745.712922
41 fa_1_SUM_032:39 fa_1_SUM_032:40 745.712922
42 fa_1_SUM_032:40 fa_1_SUM_032:41 745.712922
43 fa_1_SUM_032:41 fa_1_SUM_032:42 745.712922
44 fa_1_SUM_032:42 fa_1_SUM_032:43 745.712922
45 fa_1_SUM_032:43 fa_1_SUM_032:44 745.712922
46 fa_1_SUM_032:44 fa_1_SUM_032:45 745.712922
47 fa_1_SUM_032:45 fa_1_SUM_032:46 745.712922
48 fa_1_SUM_032:46 fa_1_SUM_032:47 745.712922
49 fa_1_SUM_032:47 fa_1_SUM_032:48 745.712922
50 fa_1_SUM_032:48 fa_1_SUM_032:49 745.712922
51 fa_1_SUM_032:49 u2:A 0
52 fa_1_SUM_032:1 fa_1_SUM_032:50 745.712922
53 fa_1_SUM_032:50 fa_1_SUM_032:51 745.712922
54 fa_1_SUM_032:51 fa_1_SUM_032:52 745.712922
55 fa_1_SUM_032:52 fa_1_SUM_032:53 745.712922
56 fa_1_SUM_032:53 fa_1_SUM_032:54 745.712922
57 fa_1_SUM_032:54 fa_1_SUM_032:55 745.712922
58 fa_1_SUM_032:55 fa_1_SUM_032:56 745.712922
59 fa_1_SUM_032:56 fa_1_SUM_032:57 745.712922
60 fa_1_SUM_032:57 fa_1_SUM_032:58 745.712922
61 fa_1_SUM_032:58 fa_1_SUM_032:59 745.712922
62 fa_1_SUM_032:59 fa_1_SUM_032:60 745.712922
63 fa_1_SUM_032:60 fa_1_SUM_032:61 745.712922
64 fa_1_SUM_032:61 fa_1_SUM_032:62 745.712922
65 fa_1_SUM_032:62 fa_1_SUM_032:63 745.712922
66 fa_1_SUM_032:63 fa_1_SUM_032:64 745.712922
67 fa_1_SUM_032:64 fa_1_SUM_032:65 745.712922
68 fa_1_SUM_032:65 fa_1_SUM_032:66 745.712922
69 fa_1_SUM_032:66 fa_1_SUM_032:67 745.712922
70 fa_1_SUM_032:67 fa_1_SUM_032:68 745.712922
71 fa_1_SUM_032:68 fa_1_SUM_032:69 745.712922
72 fa_1_SUM_032:69 fa_1_SUM_032:70 745.712922
73 fa_1_SUM_032:70 fa_1_SUM_032:71 745.712922
74 fa_1_SUM_032:71 fa_1_SUM_032:72 745.712922
75 fa_1_SUM_032:72 fa_1_SUM_032:73 745.712922
76 fa_1_SUM_032:73 u3:A 0
77 fa_1_SUM_032:1 fa_1_SUM_032:74 745.712922
78 fa_1_SUM_032:74 fa_1_SUM_032:75 745.712922
79 fa_1_SUM_032:75 fa_1_SUM_032:76 745.712922
80 fa_1_SUM_032:76 fa_1_SUM_032:77 745.712922
81 fa_1_SUM_032:77 fa_1_SUM_032:78 745.712922
82 fa_1_SUM_032:78 fa_1_SUM_032:79 745.712922
83 fa_1_SUM_032:79 fa_1_SUM_032:80 745.712922
84 fa_1_SUM_032:80 fa_1_SUM_032:81 745.712922
85 fa_1_SUM_032:81 fa_1_SUM_032:82 745.712922
86 fa_1_SUM_032:82 fa_1_SUM_032:83 745.712922
87 fa_1_SUM_032:83 fa_1_SUM_032:84 745.712922
88 fa_1_SUM_032:84 fa_1_SUM_032:85 745.712922
89 fa_1_SUM_032:85 fa_1_SUM_032:86 745.712922
90 fa_1_SUM_032:86 fa_1_SUM_032:87 745.712922
91 fa_1_SUM_032:87 fa_1_SUM_032:88 745.712922
92 fa_1_SUM_032:88 fa_1_SUM_032:89 745.712922
93 fa_1_SUM_032:89 fa_1_SUM_032:90 745.712922
94 fa_1_SUM_032:90 fa_1_SUM_032:91 745.712922
95 fa_1_SUM_032:91 fa_1_SUM_032:92 745.712922
96 fa_1_SUM_032:92 fa_1_SUM_032:93 745.712922
97 fa_1_SUM_032:93 fa_1_SUM_032:94 745.712922
98 fa_1_SUM_032:94 fa_1_SUM_032:95 745.712922
99 fa_1_SUM_032:95 fa_1_SUM_032:96 745.712922
100 fa_1_SUM_032:96 fa_1_SUM_032:97 745.712922
101 fa_1_SUM_032:97 u4:B 0
*END
