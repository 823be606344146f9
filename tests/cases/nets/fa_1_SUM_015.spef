// Written by abceff nets -seed 1
// Case net fa_1_SUM_015: fa_1 SUM driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_015"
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

*D_NET fa_1_SUM_015 86.9594236
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_015:1 0.426271684
2 fa_1_SUM_015:2 0.852543369
3 fa_1_SUM_015:3 0.852543369
4 fa_1_SUM_015:4 0.852543369
5 fa_1_SUM_015:5 0.852543369
6 fa_1_SUM_015:6 0.852543369
7 fa_1_SUM_015:7 0.852543369
8 fa_1_SUM_015:8 0.852543369
9 fa_1_SUM_015:9 0.852543369
10 fa_1_SUM_015:10 0.852543369
11 fa_1_SUM_015:11 0.852543369
12 fa_1_SUM_015:12 0.852543369
13 fa_1_SUM_015:13 0.852543369
14 fa_1_SUM_015:14 0.852543369
15 fa_1_SUM_015:15 0.852543369
16 fa_1_SUM_015:16 0.852543369
17 fa_1_SUM_015:17 0.852543369
18 fa_1_SUM_015:18 0.852543369
19 fa_1_SUM_015:19 0.852543369
20 fa_1_SUM_015:20 0.852543369
21 fa_1_SUM_015:21 0.852543369
22 fa_1_SUM_015:22 0.852543369
23 fa_1_SUM_015:23 0.852543369
24 fa_1_SUM_015:24 0.852543369
25 fa_1_SUM_015:25 0.852543369
26 fa_1_SUM_015:26 0.852543369
27 fa_1_SUM_015:27 0.852543369
28 fa_1_SUM_015:28 0.852543369
29 fa_1_SUM_015:29 0.852543369
30 fa_1_SUM_015:30 0.852543369
31 fa_1_SUM_015:31 0.852543369
32 fa_1_SUM_015:32 0.852543369
33 fa_1_SUM_015:33 0.852543369
34 fa_1_SUM_015:34 0.852543369
35 fa_1_SUM_015:35 1.27881505
36 fa_1_SUM_015:36 0.852543369
37 fa_1_SUM_015:37 0.852543369
38 fa_1_SUM_015:38 0.852543369
39 fa_1_SUM_015:39 0.852543369
40 fa_1_SUM_015:40 0.852543369
41 fa_1_SUM_015:41 0.852543369
42 fa_1_SUM_015:42 0.852543369
43 fa_1_SUM_015:43 0.852543369
44 fa_1_SUM_015:44 0.852543369
45 fa_1_SUM_015:45 0.852543369
46 fa_1_SUM_015:46 0.852543369
47 fa_1_SUM_015:47 0.852543369
48 fa_1_SUM_015:48 0.852543369
49 fa_1_SUM_015:49 0.852543369
50 fa_1_SUM_015:50 0.852543369
51 fa_1_SUM_015:51 0.852543369
52 fa_1_SUM_015:52 0.426271684
53 fa_1_SUM_015:53 0.852543369
54 fa_1_SUM_015:54 0.852543369
55 fa_1_SUM_015:55 0.852543369
56 fa_1_SUM_015:56 0.852543369
57 fa_1_SUM_015:57 0.852543369
58 fa_1_SUM_015:58 0.852543369
59 fa_1_SUM_015:59 0.852543369
60 fa_1_SUM_015:60 0.852543369
61 fa_1_SUM_015:61 0.852543369
62 fa_1_SUM_015:62 0.852543369
63 fa_1_SUM_015:63 0.852543369
64 fa_1_SUM_015:64 0.852543369
65 fa_1_SUM_015:65 0.852543369
66 fa_1_SUM_015:66 0.852543369
67 fa_1_SUM_015:67 0.852543369
68 fa_1_SUM_015:68 0.852543369
69 fa_1_SUM_015:69 0.852543369
70 fa_1_SUM_015:70 0.852543369
71 fa_1_SUM_015:71 0.852543369
72 fa_1_SUM_015:72 0.852543369
73 fa_1_SUM_015:73 0.852543369
74 fa_1_SUM_015:74 0.852543369
75 fa_1_SUM_015:75 0.852543369
76 fa_1_SUM_015:76 0.852543369
77 fa_1_SUM_015:77 0.852543369
78 fa_1_SUM_015:78 0.852543369
79 fa_1_SUM_015:79 0.852543369
80 fa_1_SUM_015:80 0.852543369
81 fa_1_SUM_015:81 0.852543369
82 fa_1_SUM_015:82 0.852543369
83 fa_1_SUM_015:83 0.852543369
84 fa_1_SUM_015:84 0.852543369
85 fa_1_SUM_015:85 0.852543369
86 fa_1_SUM_015:86 0.852543369
87 fa_1_SUM_015:87 0.852543369
88 fa_1_SUM_015:88 0.852543369
89 fa_1_SUM_015:89 0.852543369
90 fa_1_SUM_015:90 0.852543369
91 fa_1_SUM_015:91 0.852543369
92 fa_1_SUM_015:92 0.852543369
93 fa_1_SUM_015:93 0.852543369
94 fa_1_SUM_015:94 0.852543369
95 fa_1_SUM_015:95 0.852543369
96 fa_1_SUM_015:96 0.852543369
97 fa_1_SUM_015:97 0.852543369
98 fa_1_SUM_015:98 0.852543369
99 fa_1_SUM_015:99 0.852543369
100 fa_1_SUM_015:100 0.852543369
101 fa_1_SUM_015:101 0.852543369
102 fa_1_SUM_015:102 0.852543369
103 fa_1_SUM_015:103 0.426271684
*RES
1 u0:SUM fa_1_SUM_015:1 0
2 fa_1_SUM_015:1 fa_1_SUM_015:2 732.096716
3 fa_1_SUM_015:2 fa_1_SUM_015:3 732.096716
4 fa_1_SUM_015:3 fa_1_SUM_015:4 732.096716
5 fa_1_SUM_015:4 fa_1_SUM_015:5 732.096716
6 fa_1_SUM_015:5 fa_1_SUM_015:6 732.096716
7 fa_1_SUM_015:6 fa_1_SUM_015:7 732.096716
8 fa_1_SUM_015:7 fa_1_SUM_015:8 732.096716
9 fa_1_SUM_015:8 fa_1_SUM_015:9 732.096716
10 fa_1_SUM_015:9 fa_1_SUM_015:10 732.096716
11 fa_1_SUM_015:10 fa_1_SUM_015:11 732.096716
12 fa_1_SUM_015:11 fa_1_SUM_015:12 732.096716
13 fa_1_SUM_015:12 fa_1_SUM_015:13 732.096716
14 fa_1_SUM_015:13 fa_1_SUM_015:14 732.096716
15 fa_1_SUM_015:14 fa_1_SUM_015:15 732.096716
16 fa_1_SUM_015:15 fa_1_SUM_015:16 732.096716
17 fa_1_SUM_015:16 fa_1_SUM_015:17 732.096716
18 fa_1_SUM_015:17 fa_1_SUM_015:18 732.096716
19 fa_1_SUM_015:18 fa_1_SUM_015:19 732.096716
20 fa_1_SUM_015:19 fa_1_SUM_015:20 732.096716
21 fa_1_SUM_015:20 fa_1_SUM_015:21 732.096716
22 fa_1_SUM_015:21 fa_1_SUM_015:22 732.096716
23 fa_1_SUM_015:22 fa_1_SUM_015:23 732.096716
24 fa_1_SUM_015:23 fa_1_SUM_015:24 732.096716
25 fa_1_SUM_015:24 fa_1_SUM_015:25 732.096716
26 fa_1_SUM_015:25 fa_1_SUM_015:26 732.096716
27 fa_1_SUM_015:26 fa_1_SUM_015:27 732.096716
28 fa_1_SUM_015:27 fa_1_SUM_015:28 732.096716
29 fa_1_SUM_015:28 fa_1_SUM_015:29 732.096716
30 fa_1_SUM_015:29 fa_1_SUM_015:30 732.096716
31 fa_1_SUM_015:30 fa_1_SUM_015:31 732.096716
32 fa_1_SUM_015:31 fa_1_SUM_015:32 732.096716
33 fa_1_SUM_015:32 fa_1_SUM_015:33 732.096716
34 fa_1_SUM_015:33 fa_1_SUM_015:34 732.096716
35 fa_1_SUM_015:34 fa_1_SUM_015:35 732.096716
36 fa_1_SUM_015:35 fa_1_SUM_015:36 732.096716
37 fa_1_SUM_015:36 fa_1_SUM_015:37 732.096716
38 fa_1_SUM_015:37 fa_1_SUM_015:38 732.096716
39 fa_1_SUM_015:38 fa_1_SUM_015:39 732.096716
40 fa_1_SUM_015:39 fa_1_SUM_015:40 732.096716
41 fa_1_SUM_015:40 fa_1_SUM_015:41 732.096716
42 fa_1_SUM_015:41 fa_1_SUM_015:42 732.096716
43 fa_1_SUM_015:42 fa_1_SUM_015:43 732.096716
44 fa_1_SUM_015:43 fa_1_SUM_015:44 732.096716
45 fa_1_SUM_015:44 fa_1_SUM_015:45 732.096716
46 fa_1_SUM_015:45 fa_1_SUM_015:46 732.096716
47 fa_1_SUM_015:46 fa_1_SUM_015:47 732.096716
48 fa_1_SUM_015:47 fa_1_SUM_015:48 732.096716
49 fa_1_SUM_015:48 fa_1_SUM_015:49 732.096716
50 fa_1_SUM_015:49 fa_1_SUM_015:50 732.096716
51 fa_1_SUM_015:50 fa_1_SUM_015:51 732.096716
52 fa_1_SUM_015:51 fa_1_SUM_015:52 732.096716
53 fa_1_SUM_015:52 u1:A 0
54 fa_1_SUM_015:35 fa_1_SUM_015:53 732.096716
55 fa_1_SUM_015:53 fa_1_SUM_015:54 732.096716
56 fa_1_SUM_015:54 fa_1_SUM_015:55 732.096716
57 fa_1_SUM_015:55 fa_1_SUM_015:56 732.096716
58 fa_1_SUM_015:56 fa_1_SUM_015:57 732.096716
59 fa_1_SUM_015:57 fa_1_SUM_015:58 732.096716
60 fa_1_SUM_015:58 fa_1_SUM_015:59 732.096716
61 fa_1_SUM_015:59 fa_1_SUM_015:60 732.096716
62 fa_1_SUM_015:60 fa_1_SUM_015:61 732.096716
63 fa_1_SUM_015:61 fa_1_SUM_015:62 732.096716
64 fa_1_SUM_015:62 fa_1_SUM_015:63 732.096716
65 fa_1_SUM_015:63 fa_1_SUM_015:64 732.096716
66 fa_1_SUM_015:64 fa_1_SUM_015:65 732.096716
67 fa_1_SUM_015:65 fa_1_SUM_015:66 732.096716
68 fa_1_SUM_015:66 fa_1_SUM_015:67 732.096716
69 fa_1_SUM_015:67 fa_1_SUM_015:68 732.096716
70 fa_1_SUM_015:68 fa_1_SUM_015:69 732.096716
71 fa_1_SUM_015:69 fa_1_SUM_015:70 732.096716
72 fa_1_SUM_015:70 fa_1_SUM_015:71 732.096716
73 fa_1_SUM_015:71 fa_1_SUM_015:72 732.096716
74 fa_1_SUM_015:72 fa_1_SUM_015:73 732.096716
75 fa_1_SUM_015:73 fa_1_SUM_015:74 732.096716
76 fa_1_SUM_015:74 fa_1_SUM_015:75 732.096716
77 fa_1_SUM_015:75 fa_1_SUM_015:76 732.096716
78 fa_1_SUM_015:76 fa_1_SUM_015:77 732.096716
79 fa_1_SUM_015:77 fa_1_SUM_015:78 732.096716
80 fa_1_SUM_015:78 fa_1_SUM_015:79 732.096716
81 fa_1_SUM_015:79 fa_1_SUM_015:80 732.096716
82 fa_1_SUM_015:80 fa_1_SUM_015:81 732.096716
83 fa_1_SUM_015:81 fa_1_SUM_015:82 732.096716
84 fa_1_SUM_015:82 fa_1_SUM_015:83 732.096716
85 fa_1_SUM_015:83 fa_1_SUM_015:84 732.096716
86 fa_1_SUM_015:84 fa_1_SUM_015:85 732.096716
87 fa_1_SUM_015:85 fa_1_SUM_015:86 732.096716
88 fa_1_SUM_015:86 fa_1_SUM_015:87 732.096716
89 fa_1_SUM_015:87 fa_1_SUM_015:88 732.096716
90 fa_1_SUM_015:88 fa_1_SUM_015:89 732.096716
91 fa_1_SUM_015:89 fa_1_SUM_015:90 732.096716
92 fa_1_SUM_015:90 fa_1_SUM_015:91 732.096716
93 fa_1_SUM_015:91 fa_1_SUM_015:92 732.096716
94 fa_1_SUM_015:92 fa_1_SUM_015:93 732.096716
95 fa_1_SUM_015:93 fa_1_SUM_015:94 732.096716
96 fa_1_SUM_015:94 fa_1_SUM_015:95 732.096716
97 fa_1_SUM_015:95 fa_1_SUM_015:96 732.096716
98 fa_1_SUM_015:96 fa_1_SUM_015:97 732.096716
99 fa_1_SUM_015:97 fa_1_SUM_015:98 732.096716
100 fa_1_SUM_015:98 fa_1_SUM_015:99 732.096716
101 fa_1_SUM_015:99 fa_1_SUM_015:100 732.096716
102 fa_1_SUM_015:100 fa_1_SUM_015:101 732.096716
103 fa_1_SUM_015:101 fa_1_SUM_015:102 732.096716
104 fa_1_SUM_015:102 fa_1_SUM_015:103 732.096716
105 fa_1_SUM_015:103 u2:A 0
*END
