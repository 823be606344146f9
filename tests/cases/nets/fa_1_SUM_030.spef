// Written by abceff nets -seed 1
// Case net fa_1_SUM_030: fa_1 SUM driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_030"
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

*D_NET fa_1_SUM_030 97.2238033
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 fa_1_SUM_030:1 0.43794506
2 fa_1_SUM_030:2 0.87589012
3 fa_1_SUM_030:3 0.87589012
4 fa_1_SUM_030:4 0.87589012
5 fa_1_SUM_030:5 0.87589012
6 fa_1_SUM_030:6 0.87589012
7 fa_1_SUM_030:7 0.87589012
8 fa_1_SUM_030:8 0.87589012
9 fa_1_SUM_030:9 0.87589012
10 fa_1_SUM_030:10 0.87589012
11 fa_1_SUM_030:11 0.87589012
12 fa_1_SUM_030:12 0.87589012
13 fa_1_SUM_030:13 0.87589012
14 fa_1_SUM_030:14 0.87589012
15 fa_1_SUM_030:15 0.87589012
16 fa_1_SUM_030:16 0.87589012
17 fa_1_SUM_030:17 0.87589012
18 fa_1_SUM_030:18 0.87589012
19 fa_1_SUM_030:19 0.87589012
20 fa_1_SUM_030:20 0.87589012
21 fa_1_SUM_030:21 0.87589012
22 fa_1_SUM_030:22 0.87589012
23 fa_1_SUM_030:23 0.87589012
24 fa_1_SUM_030:24 0.87589012
25 fa_1_SUM_030:25 0.87589012
26 fa_1_SUM_030:26 0.87589012
27 fa_1_SUM_030:27 0.87589012
28 fa_1_SUM_030:28 0.87589012
29 fa_1_SUM_030:29 0.87589012
30 fa_1_SUM_030:30 0.87589012
31 fa_1_SUM_030:31 0.87589012
32 fa_1_SUM_030:32 0.87589012
33 fa_1_SUM_030:33 0.87589012
34 fa_1_SUM_030:34 0.87589012
35 fa_1_SUM_030:35 0.87589012
36 fa_1_SUM_030:36 0.87589012
37 fa_1_SUM_030:37 0.87589012
38 fa_1_SUM_030:38 0.87589012
39 fa_1_SUM_030:39 0.87589012
40 fa_1_SUM_030:40 0.87589012
41 fa_1_SUM_030:41 0.87589012
42 fa_1_SUM_030:42 0.87589012
43 fa_1_SUM_030:43 0.87589012
44 fa_1_SUM_030:44 0.87589012
45 fa_1_SUM_030:45 0.87589012
46 fa_1_SUM_030:46 0.87589012
47 fa_1_SUM_030:47 0.87589012
48 fa_1_SUM_030:48 0.87589012
49 fa_1_SUM_030:49 0.87589012
50 fa_1_SUM_030:50 0.87589012
51 fa_1_SUM_030:51 0.87589012
52 fa_1_SUM_030:52 0.87589012
53 fa_1_SUM_030:53 0.87589012
54 fa_1_SUM_030:54 0.87589012
55 fa_1_SUM_030:55 0.87589012
56 fa_1_SUM_030:56 0.87589012
57 fa_1_SUM_030:57 0.87589012
58 fa_1_SUM_030:58 0.87589012
59 fa_1_SUM_030:59 0.87589012
60 fa_1_SUM_030:60 0.87589012
61 fa_1_SUM_030:61 0.87589012
62 fa_1_SUM_030:62 0.87589012
63 fa_1_SUM_030:63 0.87589012
64 fa_1_SUM_030:64 0.87589012
65 fa_1_SUM_030:65 0.87589012
66 fa_1_SUM_030:66 0.87589012
67 fa_1_SUM_030:67 0.87589012
68 fa_1_SUM_030:68 0.87589012
69 fa_1_SUM_030:69 0.87589012
70 fa_1_SUM_030:70 0.87589012
71 fa_1_SUM_030:71 0.87589012
72 fa_1_SUM_030:72 0.87589012
73 fa_1_SUM_030:73 0.87589012
74 fa_1_SUM_030:74 0.87589012
75 fa_1_SUM_030:75 0.87589012
76 fa_1_SUM_030:76 0.87589012
77 fa_1_SUM_030:77 0.87589012
78 fa_1_SUM_030:78 0.87589012
79 fa_1_SUM_030:79 0.87589012
80 fa_1_SUM_030:80 0.87589012
81 fa_1_SUM_030:81 0.87589012
82 fa_1_SUM_030:82 0.87589012
83 fa_1_SUM_030:83 0.87589012
84 fa_1_SUM_030:84 0.87589012
85 fa_1_SUM_030:85 0.87589012
86 fa_1_SUM_030:86 0.87589012
87 fa_1_SUM_030:87 0.87589012
88 fa_1_SUM_030:88 0.87589012
89 fa_1_SUM_030:89 0.87589012
90 fa_1_SUM_030:90 0.87589012
91 fa_1_SUM_030:91 0.87589012
92 fa_1_SUM_030:92 0.87589012
93 fa_1_SUM_030:93 0.87589012
94 fa_1_SUM_030:94 0.87589012
95 fa_1_SUM_030:95 0.87589012
96 fa_1_SUM_030:96 0.87589012
97 fa_1_SUM_030:97 0.87589012
98 fa_1_SUM_030:98 0.87589012
99 fa_1_SUM_030:99 0.87589012
100 fa_1_SUM_030:100 0.87589012
101 fa_1_SUM_030:101 0.87589012
102 fa_1_SUM_030:102 0.87589012
103 fa_1_SUM_030:103 0.87589012
104 fa_1_SUM_030:104 0.87589012
105 fa_1_SUM_030:105 0.87589012
106 fa_1_SUM_030:106 0.87589012
107 fa_1_SUM_030:107 0.87589012
108 fa_1_SUM_030:108 0.87589012
109 fa_1_SUM_030:109 0.87589012
110 fa_1_SUM_030:110 0.87589012
111 fa_1_SUM_030:111 0.87589012
112 fa_1_SUM_030:112 0.43794506
*RES
1 u0:SUM fa_1_SUM_030:1 0
2 fa_1_SUM_030:1 fa_1_SUM_030:2 752.145056
3 fa_1_SUM_030:2 fa_1_SUM_030:3 752.145056
4 fa_1_SUM_030:3 fa_1_SUM_030:4 752.145056
5 fa_1_SUM_030:4 fa_1_SUM_030:5 752.145056
6 fa_1_SUM_030:5 fa_1_SUM_030:6 752.145056
7 fa_1_SUM_030:6 fa_1_SUM_030:7 752.145056
8 fa_1_SUM_030:7 fa_1_SUM_030:8 752.145056
9 fa_1_SUM_030:8 fa_1_SUM_030:9 752.145056
10 fa_1_SUM_030:9 fa_1_SUM_030:10 752.145056
11 fa_1_SUM_030:10 fa_1_SUM_030:11 752.145056
12 fa_1_SUM_030:11 fa_1_SUM_030:12 752.145056
13 fa_1_SUM_030:12 fa_1_SUM_030:13 752.145056
14 fa_1_SUM_030:13 fa_1_SUM_030:14 752.145056
15 fa_1_SUM_030:14 fa_1_SUM_030:15 752.145056
16 fa_1_SUM_030:15 fa_1_SUM_030:16 752.145056
17 fa_1_SUM_030:16 fa_1_SUM_030:17 752.145056
18 fa_1_SUM_030:17 fa_1_SUM_030:18 752.145056
19 fa_1_SUM_030:18 fa_1_SUM_030:19 752.145056
20 fa_1_SUM_030:19 fa_1_SUM_030:20 752.145056
21 fa_1_SUM_030:20 fa_1_SUM_030:21 752.145056
22 fa_1_SUM_030:21 fa_1_SUM_030:22 752.145056
23 fa_1_SUM_030:22 fa_1_SUM_030:23 752.145056
24 fa_1_SUM_030:23 fa_1_SUM_030:24 752.145056
25 fa_1_SUM_030:24 fa_1_SUM_030:25 752.145056
26 fa_1_SUM_030:25 fa_1_SUM_030:26 752.145056
27 fa_1_SUM_030:26 fa_1_SUM_030:27 752.145056
28 fa_1_SUM_030:27 fa_1_SUM_030:28 752.145056
29 fa_1_SUM_030:28 fa_1_SUM_030:29 752.145056
30 fa_1_SUM_030:29 fa_1_SUM_030:30 752.145056
31 fa_1_SUM_030:30 fa_1_SUM_030:31 752.145056
32 fa_1_SUM_030:31 fa_1_SUM_030:32 752.145056
33 fa_1_SUM_030:32 fa_1_SUM_030:33 752.145056
34 fa_1_SUM_030:33 fa_1_SUM_030:34 752.145056
35 fa_1_SUM_030:34 fa_1_SUM_030:35 752.145056
36 fa_1_SUM_030:35 fa_1_SUM_030:36 752.145056
37 fa_1_SUM_030:36 fa_1_SUM_030:37 752.145056
38 fa_1_SUM_030:37 fa_1_SUM_030:38 752.145056
39 fa_1_SUM_030:38 fa_1_SUM_030:39 752.145056
40 fa_1_SUM_030:39 fa_1_SUM_030:40 752.145056
41 fa_1_SUM_030:40 fa_1_SUM_030:41 752.145056
42 fa_1_SUM_030:41 fa_1_SUM_030:42 752.145056
43 fa_1_SUM_030:42 fa_1_SUM_030:43 752.145056
44 fa_1_SUM_030:43 fa_1_SUM_030:44 752.145056
45 fa_1_SUM_030:44 fa_1_SUM_030:45 752.145056
46 fa_1_SUM_030:45 fa_1_SUM_030:46 752.145056
47 fa_1_SUM_030:46 fa_1_SUM_030:47 752.145056
48 fa_1_SUM_030:47 fa_1_SUM_030:48 752.145056
49 fa_1_SUM_030:48 fa_1_SUM_030:49 752.145056
50 fa_1_SUM_030:49 fa_1_SUM_030:50 752.145056
51 fa_1_SUM_030:50 fa_1_SUM_030:51 752.145056
52 fa_1_SUM_030:51 fa_1_SUM_030:52 752.145056
53 fa_1_SUM_030:52 fa_1_SUM_030:53 752.145056
54 fa_1_SUM_030:53 fa_1_SUM_030:54 752.145056
55 fa_1_SUM_030:54 fa_1_SUM_030:55 752.145056
56 fa_1_SUM_030:55 fa_1_SUM_030:56 752.145056
57 fa_1_SUM_030:56 fa_1_SUM_030:57 752.145056
58 fa_1_SUM_030:57 fa_1_SUM_030:58 752.145056
59 fa_1_SUM_030:58 fa_1_SUM_030:59 752.145056
60 fa_1_SUM_030:59 fa_1_SUM_030:60 752.145056
61 fa_1_SUM_030:60 fa_1_SUM_030:61 752.145056
62 fa_1_SUM_030:61 fa_1_SUM_030:62 752.145056
63 fa_1_SUM_030:62 fa_1_SUM_030:63 752.145056
64 fa_1_SUM_030:63 fa_1_SUM_030:64 752.145056
65 fa_1_SUM_030:64 fa_1_SUM_030:65 752.145056
66 fa_1_SUM_030:65 fa_1_SUM_030:66 752.145056
67 fa_1_SUM_030:66 fa_1_SUM_030:67 752.145056
68 fa_1_SUM_030:67 fa_1_SUM_030:68 752.145056
69 fa_1_SUM_030:68 fa_1_SUM_030:69 752.145056
70 fa_1_SUM_030:69 fa_1_SUM_030:70 752.145056
71 fa_1_SUM_030:70 fa_1_SUM_030:71 752.145056
72 fa_1_SUM_030:71 fa_1_SUM_030:72 752.145056
73 fa_1_SUM_030:72 fa_1_SUM_030:73 752.145056
74 fa_1_SUM_030:73 fa_1_SUM_030:74 752.145056
75 fa_1_SUM_030:74 fa_1_SUM_030:75 752.145056
76 fa_1_SUM_030:75 fa_1_SUM_030:76 752.145056
77 fa_1_SUM_030:76 fa_1_SUM_030:77 752.145056
78 fa_1_SUM_030:77 fa_1_SUM_030:78 752.145056
79 fa_1_SUM_030:78 fa_1_SUM_030:79 752.145056
80 fa_1_SUM_030:79 fa_1_SUM_030:80 752.145056
81 fa_1_SUM_030:80 fa_1_SUM_030:81 752.145056
82 fa_1_SUM_030:81 fa_1_SUM_030:82 752.145056
83 fa_1_SUM_030:82 fa_1_SUM_030:83 752.145056
84 fa_1_SUM_030:83 fa_1_SUM_030:84 752.145056
85 fa_1_SUM_030:84 fa_1_SUM_030:85 752.145056
86 fa_1_SUM_030:85 fa_1_SUM_030:86 752.145056
87 fa_1_SUM_030:86 fa_1_SUM_030:87 752.145056
88 fa_1_SUM_030:87 fa_1_SUM_030:88 752.145056
89 fa_1_SUM_030:88 fa_1_SUM_030:89 752.145056
90 fa_1_SUM_030:89 fa_1_SUM_030:90 752.145056
91 fa_1_SUM_030:90 fa_1_SUM_030:91 752.145056
92 fa_1_SUM_030:91 fa_1_SUM_030:92 752.145056
93 fa_1_SUM_030:92 fa_1_SUM_030:93 752.145056
94 fa_1_SUM_030:93 fa_1_SUM_030:94 752.145056
95 fa_1_SUM_030:94 fa_1_SUM_030:95 752.145056
96 fa_1_SUM_030:95 fa_1_SUM_030:96 752.145056
97 fa_1_SUM_030:96 fa_1_SUM_030:97 752.145056
98 fa_1_SUM_030:97 fa_1_SUM_030:98 752.145056
99 fa_1_SUM_030:98 fa_1_SUM_030:99 752.145056
100 fa_1_SUM_030:99 fa_1_SUM_030:100 752.145056
101 fa_1_SUM_030:100 fa_1_SUM_030:101 752.145056
102 fa_1_SUM_030:101 fa_1_SUM_030:102 752.145056
103 fa_1_SUM_030:102 fa_1_SUM_030:103 752.145056
104 fa_1_SUM_030:103 fa_1_SUM_030:104 752.145056
105 fa_1_SUM_030:104 fa_1_SUM_030:105 752.145056
106 fa_1_SUM_030:105 fa_1_SUM_030:106 752.145056
107 fa_1_SUM_030:106 fa_1_SUM_030:107 752.145056
108 fa_1_SUM_030:107 fa_1_SUM_030:108 752.145056
109 fa_1_SUM_030:108 fa_1_SUM_030:109 752.145056
110 fa_1_SUM_030:109 fa_1_SUM_030:110 752.145056
111 fa_1_SUM_030:110 fa_1_SUM_030:111 752.145056
112 fa_1_SUM_030:111 fa_1_SUM_030:112 752.145056
113 fa_1_SUM_030:112 u1:C 0
*END
