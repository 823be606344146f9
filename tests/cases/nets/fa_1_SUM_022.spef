// Written by abceff nets -seed 1
// Case net fa_1_SUM_022: fa_1 SUM driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_022"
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

*D_NET fa_1_SUM_022 83.1493826
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_022:1 0.415746913
2 fa_1_SUM_022:2 0.831493826
3 fa_1_SUM_022:3 0.831493826
4 fa_1_SUM_022:4 0.831493826
5 fa_1_SUM_022:5 0.831493826
6 fa_1_SUM_022:6 0.831493826
7 fa_1_SUM_022:7 0.831493826
8 fa_1_SUM_022:8 0.831493826
9 fa_1_SUM_022:9 0.831493826
10 fa_1_SUM_022:10 0.831493826
11 fa_1_SUM_022:11 0.831493826
12 fa_1_SUM_022:12 0.831493826
13 fa_1_SUM_022:13 0.831493826
14 fa_1_SUM_022:14 0.831493826
15 fa_1_SUM_022:15 0.831493826
16 fa_1_SUM_022:16 0.831493826
17 fa_1_SUM_022:17 0.831493826
18 fa_1_SUM_022:18 0.831493826
19 fa_1_SUM_022:19 0.831493826
20 fa_1_SUM_022:20 0.831493826
21 fa_1_SUM_022:21 0.831493826
22 fa_1_SUM_022:22 0.831493826
23 fa_1_SUM_022:23 0.831493826
24 fa_1_SUM_022:24 0.831493826
25 fa_1_SUM_022:25 0.831493826
26 fa_1_SUM_022:26 0.831493826
27 fa_1_SUM_022:27 0.831493826
28 fa_1_SUM_022:28 0.831493826
29 fa_1_SUM_022:29 0.831493826
30 fa_1_SUM_022:30 0.831493826
31 fa_1_SUM_022:31 0.831493826
32 fa_1_SUM_022:32 0.831493826
33 fa_1_SUM_022:33 0.831493826
34 fa_1_SUM_022:34 0.831493826
35 fa_1_SUM_022:35 0.831493826
36 fa_1_SUM_022:36 0.831493826
37 fa_1_SUM_022:37 0.831493826
38 fa_1_SUM_022:38 0.831493826
39 fa_1_SUM_022:39 0.831493826
40 fa_1_SUM_022:40 0.831493826
41 fa_1_SUM_022:41 0.831493826
42 fa_1_SUM_022:42 0.831493826
43 fa_1_SUM_022:43 0.831493826
44 fa_1_SUM_022:44 0.831493826
45 fa_1_SUM_022:45 0.831493826
46 fa_1_SUM_022:46 0.831493826
47 fa_1_SUM_022:47 0.831493826
48 fa_1_SUM_022:48 0.831493826
49 fa_1_SUM_022:49 0.831493826
50 fa_1_SUM_022:50 0.831493826
51 fa_1_SUM_022:51 1.24724074
52 fa_1_SUM_022:52 0.831493826
53 fa_1_SUM_022:53 0.831493826
54 fa_1_SUM_022:54 0.831493826
55 fa_1_SUM_022:55 0.831493826
56 fa_1_SUM_022:56 0.831493826
57 fa_1_SUM_022:57 0.831493826
58 fa_1_SUM_022:58 0.831493826
59 fa_1_SUM_022:59 0.831493826
60 fa_1_SUM_022:60 0.831493826
61 fa_1_SUM_022:61 0.831493826
62 fa_1_SUM_022:62 0.831493826
63 fa_1_SUM_022:63 0.831493826
64 fa_1_SUM_022:64 0.831493826
65 fa_1_SUM_022:65 0.831493826
66 fa_1_SUM_022:66 0.831493826
67 fa_1_SUM_022:67 0.831493826
68 fa_1_SUM_022:68 0.831493826
69 fa_1_SUM_022:69 0.831493826
70 fa_1_SUM_022:70 0.831493826
71 fa_1_SUM_022:71 0.831493826
72 fa_1_SUM_022:72 0.831493826
73 fa_1_SUM_022:73 0.831493826
74 fa_1_SUM_022:74 0.831493826
75 fa_1_SUM_022:75 0.831493826
76 fa_1_SUM_022:76 0.415746913
77 fa_1_SUM_022:77 0.831493826
78 fa_1_SUM_022:78 0.831493826
79 fa_1_SUM_022:79 0.831493826
80 fa_1_SUM_022:80 0.831493826
81 fa_1_SUM_022:81 0.831493826
82 fa_1_SUM_022:82 0.831493826
83 fa_1_SUM_022:83 0.831493826
84 fa_1_SUM_022:84 0.831493826
85 fa_1_SUM_022:85 0.831493826
86 fa_1_SUM_022:86 0.831493826
87 fa_1_SUM_022:87 0.831493826
88 fa_1_SUM_022:88 0.831493826
89 fa_1_SUM_022:89 0.831493826
90 fa_1_SUM_022:90 0.831493826
91 fa_1_SUM_022:91 0.831493826
92 fa_1_SUM_022:92 0.831493826
93 fa_1_SUM_022:93 0.831493826
94 fa_1_SUM_022:94 0.831493826
95 fa_1_SUM_022:95 0.831493826
96 fa_1_SUM_022:96 0.831493826
97 fa_1_SUM_022:97 0.831493826
98 fa_1_SUM_022:98 0.831493826
99 fa_1_SUM_022:99 0.831493826
100 fa_1_SUM_022:100 0.831493826
101 fa_1_SUM_022:101 0.415746913
*RES
1 u0:SUM fa_1_SUM_022:1 0
2 fa_1_SUM_022:1 fa_1_SUM_022:2 8.76066946
3 fa_1_SUM_022:2 fa_1_SUM_022:3 8.76066946
4 fa_1_SUM_022:3 fa_1_SUM_022:4 8.76066946
5 fa_1_SUM_022:4 fa_1_SUM_022:5 8.76066946
6 fa_1_SUM_022:5 fa_1_SUM_022:6 8.76066946
7 fa_1_SUM_022:6 fa_1_SUM_022:7 8.76066946
8 fa_1_SUM_022:7 fa_1_SUM_022:8 8.76066946
9 fa_1_SUM_022:8 fa_1_SUM_022:9 8.76066946
10 fa_1_SUM_022:9 fa_1_SUM_022:10 8.76066946
11 fa_1_SUM_022:10 fa_1_SUM_022:11 8.76066946
12 fa_1_SUM_022:11 fa_1_SUM_022:12 8.76066946
13 fa_1_SUM_022:12 fa_1_SUM_022:13 8.76066946
14 fa_1_SUM_022:13 fa_1_SUM_022:14 8.76066946
15 fa_1_SUM_022:14 fa_1_SUM_022:15 8.76066946
16 fa_1_SUM_022:15 fa_1_SUM_022:16 8.76066946
17 fa_1_SUM_022:16 fa_1_SUM_022:17 8.76066946
18 fa_1_SUM_022:17 fa_1_SUM_022:18 8.76066946
19 fa_1_SUM_022:18 fa_1_SUM_022:19 8.76066946
20 fa_1_SUM_022:19 fa_1_SUM_022:20 8.76066946
21 fa_1_SUM_022:20 fa_1_SUM_022:21 8.76066946
22 fa_1_SUM_022:21 fa_1_SUM_022:22 8.76066946
23 fa_1_SUM_022:22 fa_1_SUM_022:23 8.76066946
24 fa_1_SUM_022:23 fa_1_SUM_022:24 8.76066946
25 fa_1_SUM_022:24 fa_1_SUM_022:25 8.76066946
26 fa_1_SUM_022:25 fa_1_SUM_022:26 8.76066946
27 fa_1_SUM_022:26 fa_1_SUM_022:27 8.76066946
28 fa_1_SUM_022:27 fa_1_SUM_022:28 8.76066946
29 fa_1_SUM_022:28 fa_1_SUM_022:29 8.76066946
30 fa_1_SUM_022:29 fa_1_SUM_022:30 8.76066946
31 fa_1_SUM_022:30 fa_1_SUM_022:31 8.76066946
32 fa_1_SUM_022:31 fa_1_SUM_022:32 8.76066946
33 fa_1_SUM_022:32 fa_1_SUM_022:33 8.76066946
34 fa_1_SUM_022:33 fa_1_SUM_022:34 8.76066946
35 fa_1_SUM_022:34 fa_1_SUM_022:35 8.76066946
36 fa_1_SUM_022:35 fa_1_SUM_022:36 8.76066946
37 fa_1_SUM_022:36 fa_1_SUM_022:37 8.76066946
38 fa_1_SUM_022:37 fa_1_SUM_022:38 8.76066946
39 fa_1_SUM_022:38 fa_1_SUM_022:39 8.76066946
40 fa_1_SUM_022:39 fa_1_SUM_022:40 8.76066946
41 fa_1_SUM_022:40 fa_1_SUM_022:41 8.76066946
42 fa_1_SUM_022:41 fa_1_SUM_022:42 8.76066946
43 fa_1_SUM_022:42 fa_1_SUM_022:43 8.76066946
44 fa_1_SUM_022:43 fa_1_SUM_022:44 8.76066946
45 fa_1_SUM_022:44 fa_1_SUM_022:45 8.76066946
46 fa_1_SUM_022:45 fa_1_SUM_022:46 8.76066946
47 fa_1_SUM_022:46 fa_1_SUM_022:47 8.76066946
48 fa_1_SUM_022:47 fa_1_SUM_022:48 8.76066946
49 fa_1_SUM_022:48 fa_1_SUM_022:49 8.76066946
50 fa_1_SUM_022:49 fa_1_SUM_022:50 8.76066946
51 fa_1_SUM_022:50 fa_1_SUM_022:51 8.76066946
52 fa_1_SUM_022:51 fa_1_SUM_022:52 8.76066946
53 fa_1_SUM_022:52 fa_1_SUM_022:53 8.76066946
54 fa_1_SUM_022:53 fa_1_SUM_022:54 8.76066946
55 fa_1_SUM_022:54 fa_1_SUM_022:55 8.76066946
56 fa_1_SUM_022:55 fa_1_SUM_022:56 8.76066946
57 fa_1_SUM_022:56 fa_1_SUM_022:57 8.76066946
58 fa_1_SUM_022:57 fa_1_SUM_022:58 8.76066946
59 fa_1_SUM_022:58 fa_1_SUM_022:59 8.76066946
60 fa_1_SUM_022:59 fa_1_SUM_022:60 8.76066946
61 fa_1_SUM_022:60 fa_1_SUM_022:61 8.76066946
62 fa_1_SUM_022:61 fa_1_SUM_022:62 8.76066946
63 fa_1_SUM_022:62 fa_1_SUM_022:63 8.76066946
64 fa_1_SUM_022:63 fa_1_SUM_022:64 8.76066946
65 fa_1_SUM_022:64 fa_1_SUM_022:65 8.76066946
66 fa_1_SUM_022:65 fa_1_SUM_022:66 8.76066946
67 fa_1_SUM_022:66 fa_1_SUM_022:67 8.76066946
68 fa_1_SUM_022:67 fa_1_SUM_022:68 8.76066946
69 fa_1_SUM_022:68 fa_1_SUM_022:69 8.76066946
70 fa_1_SUM_022:69 fa_1_SUM_022:70 8.76066946
71 fa_1_SUM_022:70 fa_1_SUM_022:71 8.76066946
72 fa_1_SUM_022:71 fa_1_SUM_022:72 8.76066946
73 fa_1_SUM_022:72 fa_1_SUM_022:73 8.76066946
74 fa_1_SUM_022:73 fa_1_SUM_022:74 8.76066946
75 fa_1_SUM_022:74 fa_1_SUM_022:75 8.76066946
76 fa_1_SUM_022:75 fa_1_SUM_022:76 8.76066946
77 fa_1_SUM_022:76 u1:C 0
78 fa_1_SUM_022:51 fa_1_SUM_022:77 8.76066946
79 fa_1_SUM_022:77 fa_1_SUM_022:78 8.76066946
80 fa_1_SUM_022:78 fa_1_SUM_022:79 8.76066946
81 fa_1_SUM_022:79 fa_1_SUM_022:80 8.76066946
82 fa_1_SUM_022:80 fa_1_SUM_022:81 8.76066946
83 fa_1_SUM_022:81 fa_1_SUM_022:82 8.76066946
84 fa_1_SUM_022:82 fa_1_SUM_022:83 8.76066946
85 fa_1_SUM_022:83 fa_1_SUM_022:84 8.76066946
86 fa_1_SUM_022:84 fa_1_SUM_022:85 8.76066946
87 fa_1_SUM_022:85 fa_1_SUM_022:86 8.76066946
88 fa_1_SUM_022:86 fa_1_SUM_022:87 8.76066946
89 fa_1_SUM_022:87 fa_1_SUM_022:88 8.76066946
90 fa_1_SUM_022:88 fa_1_SUM_022:89 8.76066946
91 fa_1_SUM_022:89 fa_1_SUM_022:90 8.76066946
92 fa_1_SUM_022:90 fa_1_SUM_022:91 8.76066946
93 fa_1_SUM_022:91 fa_1_SUM_022:92 8.76066946
94 fa_1_SUM_022:92 fa_1_SUM_022:93 8.76066946
95 fa_1_SUM_022:93 fa_1_SUM_022:94 8.76066946
96 fa_1_SUM_022:94 fa_1_SUM_022:95 8.76066946
97 fa_1_SUM_022:95 fa_1_SUM_022:96 8.76066946
98 fa_1_SUM_022:96 fa_1_SUM_022:97 8.76066946
99 fa_1_SUM_022:97 fa_1_SUM_022:98 8.76066946
100 fa_1_SUM_022:98 fa_1_SUM_022:99 8.76066946
101 fa_1_SUM_022:99 fa_1_SUM_022:100 8.76066946
102 fa_1_SUM_022:100 fa_1_SUM_022:101 8.76066946
103 fa_1_SUM_022:101 u2:A 0
*END
