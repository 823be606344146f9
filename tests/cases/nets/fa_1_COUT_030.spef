// Written by abceff nets -seed 1
// Case net fa_1_COUT_030: fa_1 COUT driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_030"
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

*D_NET fa_1_COUT_030 95.4463431
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_030:1 0.433847014
2 fa_1_COUT_030:2 0.867694029
3 fa_1_COUT_030:3 0.867694029
4 fa_1_COUT_030:4 0.867694029
5 fa_1_COUT_030:5 0.867694029
6 fa_1_COUT_030:6 0.867694029
7 fa_1_COUT_030:7 0.867694029
8 fa_1_COUT_030:8 0.867694029
9 fa_1_COUT_030:9 0.867694029
10 fa_1_COUT_030:10 0.867694029
11 fa_1_COUT_030:11 0.867694029
12 fa_1_COUT_030:12 0.867694029
13 fa_1_COUT_030:13 0.867694029
14 fa_1_COUT_030:14 0.867694029
15 fa_1_COUT_030:15 0.867694029
16 fa_1_COUT_030:16 0.867694029
17 fa_1_COUT_030:17 0.867694029
18 fa_1_COUT_030:18 0.867694029
19 fa_1_COUT_030:19 0.867694029
20 fa_1_COUT_030:20 0.867694029
21 fa_1_COUT_030:21 0.867694029
22 fa_1_COUT_030:22 0.867694029
23 fa_1_COUT_030:23 0.867694029
24 fa_1_COUT_030:24 0.867694029
25 fa_1_COUT_030:25 0.867694029
26 fa_1_COUT_030:26 0.867694029
27 fa_1_COUT_030:27 0.867694029
28 fa_1_COUT_030:28 0.867694029
29 fa_1_COUT_030:29 0.867694029
30 fa_1_COUT_030:30 0.867694029
31 fa_1_COUT_030:31 0.867694029
32 fa_1_COUT_030:32 0.867694029
33 fa_1_COUT_030:33 0.867694029
34 fa_1_COUT_030:34 0.867694029
35 fa_1_COUT_030:35 0.867694029
36 fa_1_COUT_030:36 0.867694029
37 fa_1_COUT_030:37 0.867694029
38 fa_1_COUT_030:38 0.867694029
39 fa_1_COUT_030:39 0.867694029
40 fa_1_COUT_030:40 0.867694029
41 fa_1_COUT_030:41 0.867694029
42 fa_1_COUT_030:42 0.867694029
43 fa_1_COUT_030:43 0.867694029
44 fa_1_COUT_030:44 0.867694029
45 fa_1_COUT_030:45 0.867694029
46 fa_1_COUT_030:46 0.867694029
47 fa_1_COUT_030:47 0.867694029
48 fa_1_COUT_030:48 0.867694029
49 fa_1_COUT_030:49 0.867694029
50 fa_1_COUT_030:50 0.867694029
51 fa_1_COUT_030:51 0.867694029
52 fa_1_COUT_030:52 0.867694029
53 fa_1_COUT_030:53 0.867694029
54 fa_1_COUT_030:54 0.867694029
55 fa_1_COUT_030:55 0.867694029
56 fa_1_COUT_030:56 0.867694029
57 fa_1_COUT_030:57 0.867694029
58 fa_1_COUT_030:58 0.867694029
59 fa_1_COUT_030:59 0.867694029
60 fa_1_COUT_030:60 0.867694029
61 fa_1_COUT_030:61 0.867694029
62 fa_1_COUT_030:62 0.867694029
63 fa_1_COUT_030:63 0.867694029
64 fa_1_COUT_030:64 0.867694029
65 fa_1_COUT_030:65 0.867694029
66 fa_1_COUT_030:66 0.867694029
67 fa_1_COUT_030:67 0.867694029
68 fa_1_COUT_030:68 0.867694029
69 fa_1_COUT_030:69 0.867694029
70 fa_1_COUT_030:70 0.867694029
71 fa_1_COUT_030:71 0.867694029
72 fa_1_COUT_030:72 0.867694029
73 fa_1_COUT_030:73 0.867694029
74 fa_1_COUT_030:74 0.867694029
75 fa_1_COUT_030:75 0.867694029
76 fa_1_COUT_030:76 0.867694029
77 fa_1_COUT_030:77 0.867694029
78 fa_1_COUT_030:78 0.867694029
79 fa_1_COUT_030:79 0.867694029
80 fa_1_COUT_030:80 0.867694029
81 fa_1_COUT_030:81 0.867694029
82 fa_1_COUT_030:82 0.867694029
83 fa_1_COUT_030:83 0.867694029
84 fa_1_COUT_030:84 0.867694029
85 fa_1_COUT_030:85 0.867694029
86 fa_1_COUT_030:86 0.867694029
87 fa_1_COUT_030:87 0.867694029
88 fa_1_COUT_030:88 0.867694029
89 fa_1_COUT_030:89 0.867694029
90 fa_1_COUT_030:90 0.867694029
91 fa_1_COUT_030:91 0.867694029
92 fa_1_COUT_030:92 0.867694029
93 fa_1_COUT_030:93 0.867694029
94 fa_1_COUT_030:94 0.867694029
95 fa_1_COUT_030:95 0.867694029
96 fa_1_COUT_030:96 0.867694029
97 fa_1_COUT_030:97 0.867694029
98 fa_1_COUT_030:98 0.867694029
99 fa_1_COUT_030:99 0.867694029
100 fa_1_COUT_030:100 0.867694029
101 fa_1_COUT_030:101 0.867694029
102 fa_1_COUT_030:102 0.867694029
103 fa_1_COUT_030:103 0.867694029
104 fa_1_COUT_030:104 0.867694029
105 fa_1_COUT_030:105 0.867694029
106 fa_1_COUT_030:106 0.867694029
107 fa_1_COUT_030:107 0.867694029
108 fa_1_COUT_030:108 0.867694029
109 fa_1_COUT_030:109 0.867694029
110 fa_1_COUT_030:110 0.867694029
111 fa_1_COUT_030:111 0.433847014
*RES
1 u0:COUT fa_1_COUT_030:1 0
2 fa_1_COUT_030:1 fa_1_COUT_030:2 745.106902
3 fa_1_COUT_030:2 fa_1_COUT_030:3 745.106902
4 fa_1_COUT_030:3 fa_1_COUT_030:4 745.106902
5 fa_1_COUT_030:4 fa_1_COUT_030:5 745.106902
6 fa_1_COUT_030:5 fa_1_COUT_030:6 745.106902
7 fa_1_COUT_030:6 fa_1_COUT_030:7 745.106902
8 fa_1_COUT_030:7 fa_1_COUT_030:8 745.106902
9 fa_1_COUT_030:8 fa_1_COUT_030:9 745.106902
10 fa_1_COUT_030:9 fa_1_COUT_030:10 745.106902
11 fa_1_COUT_030:10 fa_1_COUT_030:11 745.106902
12 fa_1_COUT_030:11 fa_1_COUT_030:12 745.106902
13 fa_1_COUT_030:12 fa_1_COUT_030:13 745.106902
14 fa_1_COUT_030:13 fa_1_COUT_030:14 745.106902
15 fa_1_COUT_030:14 fa_1_COUT_030:15 745.106902
16 fa_1_COUT_030:15 fa_1_COUT_030:16 745.106902
17 fa_1_COUT_030:16 fa_1_COUT_030:17 745.106902
18 fa_1_COUT_030:17 fa_1_COUT_030:18 745.106902
19 fa_1_COUT_030:18 fa_1_COUT_030:19 745.106902
20 fa_1_COUT_030:19 fa_1_COUT_030:20 745.106902
21 fa_1_COUT_030:20 fa_1_COUT_030:21 745.106902
22 fa_1_COUT_030:21 fa_1_COUT_030:22 745.106902
23 fa_1_COUT_030:22 fa_1_COUT_030:23 745.106902
24 fa_1_COUT_030:23 fa_1_COUT_030:24 745.106902
25 fa_1_COUT_030:24 fa_1_COUT_030:25 745.106902
26 fa_1_COUT_030:25 fa_1_COUT_030:26 745.106902
27 fa_1_COUT_030:26 fa_1_COUT_030:27 745.106902
28 fa_1_COUT_030:27 fa_1_COUT_030:28 745.106902
29 fa_1_COUT_030:28 fa_1_COUT_030:29 745.106902
30 fa_1_COUT_030:29 fa_1_COUT_030:30 745.106902
31 fa_1_COUT_030:30 fa_1_COUT_030:31 745.106902
32 fa_1_COUT_030:31 fa_1_COUT_030:32 745.106902
33 fa_1_COUT_030:32 fa_1_COUT_030:33 745.106902
34 fa_1_COUT_030:33 fa_1_COUT_030:34 745.106902
35 fa_1_COUT_030:34 fa_1_COUT_030:35 745.106902
36 fa_1_COUT_030:35 fa_1_COUT_030:36 745.106902
37 fa_1_COUT_030:36 fa_1_COUT_030:37 745.106902
38 fa_1_COUT_030:37 fa_1_COUT_030:38 745.106902
39 fa_1_COUT_030:38 fa_1_COUT_030:39 745.106902
40 fa_1_COUT_030:39 fa_1_COUT_030:40 745.106902
41 fa_1_COUT_030:40 fa_1_COUT_030:41 745.106902
42 fa_1_COUT_030:41 fa_1_COUT_030:42 745.106902
43 fa_1_COUT_030:42 fa_1_COUT_030:43 745.106902
44 fa_1_COUT_030:43 fa_1_COUT_030:44 745.106902
45 fa_1_COUT_030:44 fa_1_COUT_030:45 745.106902
46 fa_1_COUT_030:45 fa_1_COUT_030:46 745.106902
47 fa_1_COUT_030:46 fa_1_COUT_030:47 745.106902
48 fa_1_COUT_030:47 fa_1_COUT_030:48 745.106902
49 fa_1_COUT_030:48 fa_1_COUT_030:49 745.106902
50 fa_1_COUT_030:49 fa_1_COUT_030:50 745.106902
51 fa_1_COUT_030:50 fa_1_COUT_030:51 745.106902
52 fa_1_COUT_030:51 fa_1_COUT_030:52 745.106902
53 fa_1_COUT_030:52 fa_1_COUT_030:53 745.106902
54 fa_1_COUT_030:53 fa_1_COUT_030:54 745.106902
55 fa_1_COUT_030:54 fa_1_COUT_030:55 745.106902
56 fa_1_COUT_030:55 fa_1_COUT_030:56 745.106902
57 fa_1_COUT_030:56 fa_1_COUT_030:57 745.106902
58 fa_1_COUT_030:57 fa_1_COUT_030:58 745.106902
59 fa_1_COUT_030:58 fa_1_COUT_030:59 745.106902
60 fa_1_COUT_030:59 fa_1_COUT_030:60 745.106902
61 fa_1_COUT_030:60 fa_1_COUT_030:61 745.106902
62 fa_1_COUT_030:61 fa_1_COUT_030:62 745.106902
63 fa_1_COUT_030:62 fa_1_COUT_030:63 745.106902
64 fa_1_COUT_030:63 fa_1_COUT_030:64 745.106902
65 fa_1_COUT_030:64 fa_1_COUT_030:65 745.106902
66 fa_1_COUT_030:65 fa_1_COUT_030:66 745.106902
67 fa_1_COUT_030:66 fa_1_COUT_030:67 745.106902
68 fa_1_COUT_030:67 fa_1_COUT_030:68 745.106902
69 fa_1_COUT_030:68 fa_1_COUT_030:69 745.106902
70 fa_1_COUT_030:69 fa_1_COUT_030:70 745.106902
71 fa_1_COUT_030:70 fa_1_COUT_030:71 745.106902
72 fa_1_COUT_030:71 fa_1_COUT_030:72 745.106902
73 fa_1_COUT_030:72 fa_1_COUT_030:73 745.106902
74 fa_1_COUT_030:73 fa_1_COUT_030:74 745.106902
75 fa_1_COUT_030:74 fa_1_COUT_030:75 745.106902
76 fa_1_COUT_030:75 fa_1_COUT_030:76 745.106902
77 fa_1_COUT_030:76 fa_1_COUT_030:77 745.106902
78 fa_1_COUT_030:77 fa_1_COUT_030:78 745.106902
79 fa_1_COUT_030:78 fa_1_COUT_030:79 745.106902
80 fa_1_COUT_030:79 fa_1_COUT_030:80 745.106902
81 fa_1_COUT_030:80 fa_1_COUT_030:81 745.106902
82 fa_1_COUT_030:81 fa_1_COUT_030:82 745.106902
83 fa_1_COUT_030:82 fa_1_COUT_030:83 745.106902
84 fa_1_COUT_030:83 fa_1_COUT_030:84 745.106902
85 fa_1_COUT_030:84 fa_1_COUT_030:85 745.106902
86 fa_1_COUT_030:85 fa_1_COUT_030:86 745.106902
87 fa_1_COUT_030:86 fa_1_COUT_030:87 745.106902
88 fa_1_COUT_030:87 fa_1_COUT_030:88 745.106902
89 fa_1_COUT_030:88 fa_1_COUT_030:89 745.106902
90 fa_1_COUT_030:89 fa_1_COUT_030:90 745.106902
91 fa_1_COUT_030:90 fa_1_COUT_030:91 745.106902
92 fa_1_COUT_030:91 fa_1_COUT_030:92 745.106902
93 fa_1_COUT_030:92 fa_1_COUT_030:93 745.106902
94 fa_1_COUT_030:93 fa_1_COUT_030:94 745.106902
95 fa_1_COUT_030:94 fa_1_COUT_030:95 745.106902
96 fa_1_COUT_030:95 fa_1_COUT_030:96 745.106902
97 fa_1_COUT_030:96 fa_1_COUT_030:97 745.106902
98 fa_1_COUT_030:97 fa_1_COUT_030:98 745.106902
99 fa_1_COUT_030:98 fa_1_COUT_030:99 745.106902
100 fa_1_COUT_030:99 fa_1_COUT_030:100 745.106902
101 fa_1_COUT_030:100 fa_1_COUT_030:101 745.106902
102 fa_1_COUT_030:101 fa_1_COUT_030:102 745.106902
103 fa_1_COUT_030:102 fa_1_COUT_030:103 745.106902
104 fa_1_COUT_030:103 fa_1_COUT_030:104 745.106902
105 fa_1_COUT_030:104 fa_1_COUT_030:105 745.106902
106 fa_1_COUT_030:105 fa_1_COUT_030:106 745.106902
107 fa_1_COUT_030:106 fa_1_COUT_030:107 745.106902
108 fa_1_COUT_030:107 fa_1_COUT_030:108 745.106902
109 fa_1_COUT_030:108 fa_1_COUT_030:109 745.106902
110 fa_1_COUT_030:109 fa_1_COUT_030:110 745.106902
111 fa_1_COUT_030:110 fa_1_COUT_030:111 745.106902
112 fa_1_COUT_030:111 u1:A 0
*END
