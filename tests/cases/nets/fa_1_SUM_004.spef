// Written by abceff nets -seed 1
// Case net fa_1_SUM_004: fa_1 SUM driving a star of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_004"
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

*D_NET fa_1_SUM_004 92.9379655
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_004:1 0.844890596
2 fa_1_SUM_004:2 0.844890596
3 fa_1_SUM_004:3 0.844890596
4 fa_1_SUM_004:4 0.844890596
5 fa_1_SUM_004:5 0.844890596
6 fa_1_SUM_004:6 0.844890596
7 fa_1_SUM_004:7 0.844890596
8 fa_1_SUM_004:8 0.844890596
9 fa_1_SUM_004:9 0.844890596
10 fa_1_SUM_004:10 0.844890596
11 fa_1_SUM_004:11 0.844890596
12 fa_1_SUM_004:12 0.844890596
13 fa_1_SUM_004:13 0.844890596
14 fa_1_SUM_004:14 0.844890596
15 fa_1_SUM_004:15 0.844890596
16 fa_1_SUM_004:16 0.844890596
17 fa_1_SUM_004:17 0.844890596
18 fa_1_SUM_004:18 0.844890596
19 fa_1_SUM_004:19 0.844890596
20 fa_1_SUM_004:20 0.844890596
21 fa_1_SUM_004:21 0.844890596
22 fa_1_SUM_004:22 0.844890596
23 fa_1_SUM_004:23 0.844890596
24 fa_1_SUM_004:24 0.844890596
25 fa_1_SUM_004:25 0.844890596
26 fa_1_SUM_004:26 0.844890596
27 fa_1_SUM_004:27 0.844890596
28 fa_1_SUM_004:28 0.844890596
29 fa_1_SUM_004:29 0.844890596
30 fa_1_SUM_004:30 0.844890596
31 fa_1_SUM_004:31 0.844890596
32 fa_1_SUM_004:32 0.844890596
33 fa_1_SUM_004:33 0.844890596
34 fa_1_SUM_004:34 0.844890596
35 fa_1_SUM_004:35 0.844890596
36 fa_1_SUM_004:36 0.844890596
37 fa_1_SUM_004:37 0.844890596
38 fa_1_SUM_004:38 0.844890596
39 fa_1_SUM_004:39 0.844890596
40 fa_1_SUM_004:40 0.844890596
41 fa_1_SUM_004:41 0.844890596
42 fa_1_SUM_004:42 0.844890596
43 fa_1_SUM_004:43 0.844890596
44 fa_1_SUM_004:44 0.844890596
45 fa_1_SUM_004:45 0.844890596
46 fa_1_SUM_004:46 0.844890596
47 fa_1_SUM_004:47 0.844890596
48 fa_1_SUM_004:48 0.844890596
49 fa_1_SUM_004:49 0.844890596
50 fa_1_SUM_004:50 0.844890596
51 fa_1_SUM_004:51 0.844890596
52 fa_1_SUM_004:52 0.844890596
53 fa_1_SUM_004:53 0.844890596
54 fa_1_SUM_004:54 0.844890596
55 fa_1_SUM_004:55 0.844890596
56 fa_1_SUM_004:56 0.422445298
57 fa_1_SUM_004:57 0.844890596
58 fa_1_SUM_004:58 0.844890596
59 fa_1_SUM_004:59 0.844890596
60 fa_1_SUM_004:60 0.844890596
61 fa_1_SUM_004:61 0.844890596
62 fa_1_SUM_004:62 0.844890596
63 fa_1_SUM_004:63 0.844890596
64 fa_1_SUM_004:64 0.844890596
65 fa_1_SUM_004:65 0.844890596
66 fa_1_SUM_004:66 0.844890596
67 fa_1_SUM_004:67 0.844890596
68 fa_1_SUM_004:68 0.844890596
69 fa_1_SUM_004:69 0.844890596
70 fa_1_SUM_004:70 0.844890596
71 fa_1_SUM_004:71 0.844890596
72 fa_1_SUM_004:72 0.844890596
73 fa_1_SUM_004:73 0.844890596
74 fa_1_SUM_004:74 0.844890596
75 fa_1_SUM_004:75 0.844890596
76 fa_1_SUM_004:76 0.844890596
77 fa_1_SUM_004:77 0.844890596
78 fa_1_SUM_004:78 0.844890596
79 fa_1_SUM_004:79 0.844890596
80 fa_1_SUM_004:80 0.844890596
81 fa_1_SUM_004:81 0.844890596
82 fa_1_SUM_004:82 0.844890596
83 fa_1_SUM_004:83 0.844890596
84 fa_1_SUM_004:84 0.844890596
85 fa_1_SUM_004:85 0.844890596
86 fa_1_SUM_004:86 0.844890596
87 fa_1_SUM_004:87 0.844890596
88 fa_1_SUM_004:88 0.844890596
89 fa_1_SUM_004:89 0.844890596
90 fa_1_SUM_004:90 0.844890596
91 fa_1_SUM_004:91 0.844890596
92 fa_1_SUM_004:92 0.844890596
93 fa_1_SUM_004:93 0.844890596
94 fa_1_SUM_004:94 0.844890596
95 fa_1_SUM_004:95 0.844890596
96 fa_1_SUM_004:96 0.844890596
97 fa_1_SUM_004:97 0.844890596
98 fa_1_SUM_004:98 0.844890596
99 fa_1_SUM_004:99 0.844890596
100 fa_1_SUM_004:100 0.844890596
101 fa_1_SUM_004:101 0.844890596
102 fa_1_SUM_004:102 0.844890596
103 fa_1_SUM_004:103 0.844890596
104 fa_1_SUM_004:104 0.844890596
105 fa_1_SUM_004:105 0.844890596
106 fa_1_SUM_004:106 0.844890596
107 fa_1_SUM_004:107 0.844890596
108 fa_1_SUM_004:108 0.844890596
109 fa_1_SUM_004:109 0.844890596
110 fa_1_SUM_004:110 0.844890596
111 fa_1_SUM_004:111 0.422445298
*RES
1 u0:SUM fa_1_SUM_004:1 0
2 fa_1_SUM_004:1 fa_1_SUM_004:2 8.90181864
3 fa_1_SUM_004:2 fa_1_SUM_004:3 8.90181864
4 fa_1_SUM_004:3 fa_1_SUM_004:4 8.90181864
5 fa_1_SUM_004:4 fa_1_SUM_004:5 8.90181864
6 fa_1_SUM_004:5 fa_1_SUM_004:6 8.90181864
7 fa_1_SUM_004:6 fa_1_SUM_004:7 8.90181864
8 fa_1_SUM_004:7 fa_1_SUM_004:8 8.90181864
9 fa_1_SUM_004:8 fa_1_SUM_004:9 8.90181864
10 fa_1_SUM_004:9 fa_1_SUM_004:10 8.90181864
11 fa_1_SUM_004:10 fa_1_SUM_004:11 8.90181864
12 fa_1_SUM_004:11 fa_1_SUM_004:12 8.90181864
13 fa_1_SUM_004:12 fa_1_SUM_004:13 8.90181864
14 fa_1_SUM_004:13 fa_1_SUM_004:14 8.90181864
15 fa_1_SUM_004:14 fa_1_SUM_004:15 8.90181864
16 fa_1_SUM_004:15 fa_1_SUM_004:16 8.90181864
17 fa_1_SUM_004:16 fa_1_SUM_004:17 8.90181864
18 fa_1_SUM_004:17 fa_1_SUM_004:18 8.90181864
19 fa_1_SUM_004:18 fa_1_SUM_004:19 8.90181864
20 fa_1_SUM_004:19 fa_1_SUM_004:20 8.90181864
21 fa_1_SUM_004:20 fa_1_SUM_004:21 8.90181864
22 fa_1_SUM_004:21 fa_1_SUM_004:22 8.90181864
23 fa_1_SUM_004:22 fa_1_SUM_004:23 8.90181864
24 fa_1_SUM_004:23 fa_1_SUM_004:24 8.90181864
25 fa_1_SUM_004:24 fa_1_SUM_004:25 8.90181864
26 fa_1_SUM_004:25 fa_1_SUM_004:26 8.90181864
27 fa_1_SUM_004:26 fa_1_SUM_004:27 8.90181864
28 fa_1_SUM_004:27 fa_1_SUM_004:28 8.90181864
29 fa_1_SUM_004:28 fa_1_SUM_004:29 8.90181864
30 fa_1_SUM_004:29 fa_1_SUM_004:30 8.90181864
31 fa_1_SUM_004:30 fa_1_SUM_004:31 8.90181864
32 fa_1_SUM_004:31 fa_1_SUM_004:32 8.90181864
33 fa_1_SUM_004:32 fa_1_SUM_004:33 8.90181864
34 fa_1_SUM_004:33 fa_1_SUM_004:34 8.90181864
35 fa_1_SUM_004:34 fa_1_SUM_004:35 8.90181864
36 fa_1_SUM_004:35 fa_1_SUM_004:36 8.90181864
37 fa_1_SUM_004:36 fa_1_SUM_004:37 8.90181864
38 fa_1_SUM_004:37 fa_1_SUM_004:38 8.90181864
39 fa_1_SUM_004:38 fa_1_SUM_004:39 8.90181864
40 fa_1_SUM_004:39 fa_1_SUM_004:40 8.90181864
41 fa_1_SUM_004:40 fa_1_SUM_004:41 8.90181864
42 fa_1_SUM_004:41 fa_1_SUM_004:42 8.90181864
43 fa_1_SUM_004:42 fa_1_SUM_004:43 8.90181864
44 fa_1_SUM_004:43 fa_1_SUM_004:44 8.90181864
45 fa_1_SUM_004:44 fa_1_SUM_004:45 8.90181864
46 fa_1_SUM_004:45 fa_1_SUM_004:46 8.90181864
47 fa_1_SUM_004:46 fa_1_SUM_004:47 8.90181864
48 fa_1_SUM_004:47 fa_1_SUM_004:48 8.90181864
49 fa_1_SUM_004:48 fa_1_SUM_004:49 8.90181864
50 fa_1_SUM_004:49 fa_1_SUM_004:50 8.90181864
51 fa_1_SUM_004:50 fa_1_SUM_004:51 8.90181864
52 fa_1_SUM_004:51 fa_1_SUM_004:52 8.90181864
53 fa_1_SUM_004:52 fa_1_SUM_004:53 8.90181864
54 fa_1_SUM_004:53 fa_1_SUM_004:54 8.90181864
55 fa_1_SUM_004:54 fa_1_SUM_004:55 8.90181864
56 fa_1_SUM_004:55 fa_1_SUM_004:56 8.90181864
57 fa_1_SUM_004:56 u1:A 0
58 fa_1_SUM_004:1 fa_1_SUM_004:57 8.90181864
59 fa_1_SUM_004:57 fa_1_SUM_004:58 8.90181864
60 fa_1_SUM_004:58 fa_1_SUM_004:59 8.90181864
61 fa_1_SUM_004:59 fa_1_SUM_004:60 8.90181864
62 fa_1_SUM_004:60 fa_1_SUM_004:61 8.90181864
63 fa_1_SUM_004:61 fa_1_SUM_004:62 8.90181864
64 fa_1_SUM_004:62 fa_1_SUM_004:63 8.90181864
65 fa_1_SUM_004:63 fa_1_SUM_004:64 8.90181864
66 fa_1_SUM_004:64 fa_1_SUM_004:65 8.90181864
67 fa_1_SUM_004:65 fa_1_SUM_004:66 8.90181864
68 fa_1_SUM_004:66 fa_1_SUM_004:67 8.90181864
69 fa_1_SUM_004:67 fa_1_SUM_004:68 8.90181864
70 fa_1_SUM_004:68 fa_1_SUM_004:69 8.90181864
71 fa_1_SUM_004:69 fa_1_SUM_004:70 8.90181864
72 fa_1_SUM_004:70 fa_1_SUM_004:71 8.90181864
73 fa_1_SUM_004:71 fa_1_SUM_004:72 8.90181864
74 fa_1_SUM_004:72 fa_1_SUM_004:73 8.90181864
75 fa_1_SUM_004:73 fa_1_SUM_004:74 8.90181864
76 fa_1_SUM_004:74 fa_1_SUM_004:75 8.90181864
77 fa_1_SUM_004:75 fa_1_SUM_004:76 8.90181864
78 fa_1_SUM_004:76 fa_1_SUM_004:77 8.90181864
79 fa_1_SUM_004:77 fa_1_SUM_004:78 8.90181864
80 fa_1_SUM_004:78 fa_1_SUM_004:79 8.90181864
81 fa_1_SUM_004:79 fa_1_SUM_004:80 8.90181864
82 fa_1_SUM_004:80 fa_1_SUM_004:81 8.90181864
83 fa_1_SUM_004:81 fa_1_SUM_004:82 8.90181864
84 fa_1_SUM_004:82 fa_1_SUM_004:83 8.90181864
85 fa_1_SUM_004:83 fa_1_SUM_004:84 8.90181864
86 fa_1_SUM_004:84 fa_1_SUM_004:85 8.90181864
87 fa_1_SUM_004:85 fa_1_SUM_004:86 8.90181864
88 fa_1_SUM_004:86 fa_1_SUM_004:87 8.90181864
89 fa_1_SUM_004:87 fa_1_SUM_004:88 8.90181864
90 fa_1_SUM_004:88 fa_1_SUM_004:89 8.90181864
91 fa_1_SUM_004:89 fa_1_SUM_004:90 8.90181864
92 fa_1_SUM_004:90 fa_1_SUM_004:91 8.90181864
93 fa_1_SUM_004:91 fa_1_SUM_004:92 8.90181864
94 fa_1_SUM_004:92 fa_1_SUM_004:93 8.90181864
95 fa_1_SUM_004:93 fa_1_SUM_004:94 8.90181864
96 fa_1_SUM_004:94 fa_1_SUM_004:95 8.90181864
97 fa_1_SUM_004:95 fa_1_SUM_004:96 8.90181864
98 fa_1_SUM_004:96 fa_1_SUM_004:97 8.90181864
99 fa_1_SUM_004:97 fa_1_SUM_004:98 8.90181864
100 fa_1_SUM_004:98 fa_1_SUM_004:99 8.90181864
101 fa_1_SUM_004:99 fa_1_SUM_004:100 8.90181864
102 fa_1_SUM_004:100 fa_1_SUM_004:101 8.90181864
103 fa_1_SUM_004:101 fa_1_SUM_004:102 8.90181864
104 fa_1_SUM_004:102 fa_1_SUM_004:103 8.90181864
105 fa_1_SUM_004:103 fa_1_SUM_004:104 8.90181864
106 fa_1_SUM_004:104 fa_1_SUM_004:105 8.90181864
107 fa_1_SUM_004:105 fa_1_SUM_004:106 8.90181864
108 fa_1_SUM_004:106 fa_1_SUM_004:107 8.90181864
109 fa_1_SUM_004:107 fa_1_SUM_004:108 8.90181864
110 fa_1_SUM_004:108 fa_1_SUM_004:109 8.90181864
111 fa_1_SUM_004:109 fa_1_SUM_004:110 8.90181864
112 fa_1_SUM_004:110 fa_1_SUM_004:111 8.90181864
113 fa_1_SUM_004:111 u2:A 0
*END
