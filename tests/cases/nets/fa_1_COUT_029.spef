// Written by abceff nets -seed 1
// Case net fa_1_COUT_029: fa_1 COUT driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_029"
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

*D_NET fa_1_COUT_029 98.1360837
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_029:1 0.438107516
2 fa_1_COUT_029:2 0.876215033
3 fa_1_COUT_029:3 0.876215033
4 fa_1_COUT_029:4 0.876215033
5 fa_1_COUT_029:5 0.876215033
6 fa_1_COUT_029:6 0.876215033
7 fa_1_COUT_029:7 0.876215033
8 fa_1_COUT_029:8 0.876215033
9 fa_1_COUT_029:9 0.876215033
10 fa_1_COUT_029:10 0.876215033
11 fa_1_COUT_029:11 0.876215033
12 fa_1_COUT_029:12 0.876215033
13 fa_1_COUT_029:13 0.876215033
14 fa_1_COUT_029:14 0.876215033
15 fa_1_COUT_029:15 0.876215033
16 fa_1_COUT_029:16 0.876215033
17 fa_1_COUT_029:17 0.876215033
18 fa_1_COUT_029:18 0.876215033
19 fa_1_COUT_029:19 0.876215033
20 fa_1_COUT_029:20 0.876215033
21 fa_1_COUT_029:21 0.876215033
22 fa_1_COUT_029:22 0.876215033
23 fa_1_COUT_029:23 0.876215033
24 fa_1_COUT_029:24 0.876215033
25 fa_1_COUT_029:25 0.876215033
26 fa_1_COUT_029:26 0.876215033
27 fa_1_COUT_029:27 0.876215033
28 fa_1_COUT_029:28 0.876215033
29 fa_1_COUT_029:29 0.876215033
30 fa_1_COUT_029:30 0.876215033
31 fa_1_COUT_029:31 0.876215033
32 fa_1_COUT_029:32 0.876215033
33 fa_1_COUT_029:33 0.876215033
34 fa_1_COUT_029:34 0.876215033
35 fa_1_COUT_029:35 0.876215033
36 fa_1_COUT_029:36 0.876215033
37 fa_1_COUT_029:37 0.876215033
38 fa_1_COUT_029:38 0.876215033
39 fa_1_COUT_029:39 0.876215033
40 fa_1_COUT_029:40 0.876215033
41 fa_1_COUT_029:41 0.876215033
42 fa_1_COUT_029:42 0.876215033
43 fa_1_COUT_029:43 0.876215033
44 fa_1_COUT_029:44 0.876215033
45 fa_1_COUT_029:45 0.876215033
46 fa_1_COUT_029:46 0.876215033
47 fa_1_COUT_029:47 0.876215033
48 fa_1_COUT_029:48 0.876215033
49 fa_1_COUT_029:49 0.876215033
50 fa_1_COUT_029:50 0.876215033
51 fa_1_COUT_029:51 0.876215033
52 fa_1_COUT_029:52 0.876215033
53 fa_1_COUT_029:53 0.876215033
54 fa_1_COUT_029:54 0.876215033
55 fa_1_COUT_029:55 0.876215033
56 fa_1_COUT_029:56 0.876215033
57 fa_1_COUT_029:57 0.876215033
58 fa_1_COUT_029:58 0.876215033
59 fa_1_COUT_029:59 0.876215033
60 fa_1_COUT_029:60 0.876215033
61 fa_1_COUT_029:61 0.876215033
62 fa_1_COUT_029:62 0.876215033
63 fa_1_COUT_029:63 0.876215033
64 fa_1_COUT_029:64 0.876215033
65 fa_1_COUT_029:65 0.876215033
66 fa_1_COUT_029:66 0.876215033
67 fa_1_COUT_029:67 0.876215033
68 fa_1_COUT_029:68 0.876215033
69 fa_1_COUT_029:69 0.876215033
70 fa_1_COUT_029:70 0.876215033
71 fa_1_COUT_029:71 0.876215033
72 fa_1_COUT_029:72 0.876215033
73 fa_1_COUT_029:73 0.876215033
74 fa_1_COUT_029:74 0.876215033
75 fa_1_COUT_029:75 0.876215033
76 fa_1_COUT_029:76 0.876215033
77 fa_1_COUT_029:77 0.876215033
78 fa_1_COUT_029:78 0.876215033
79 fa_1_COUT_029:79 0.876215033
80 fa_1_COUT_029:80 0.876215033
81 fa_1_COUT_029:81 0.876215033
82 fa_1_COUT_029:82 0.876215033
83 fa_1_COUT_029:83 0.876215033
84 fa_1_COUT_029:84 0.876215033
85 fa_1_COUT_029:85 0.876215033
86 fa_1_COUT_029:86 0.876215033
87 fa_1_COUT_029:87 0.876215033
88 fa_1_COUT_029:88 0.876215033
89 fa_1_COUT_029:89 0.876215033
90 fa_1_COUT_029:90 0.876215033
91 fa_1_COUT_029:91 0.876215033
92 fa_1_COUT_029:92 0.876215033
93 fa_1_COUT_029:93 0.876215033
94 fa_1_COUT_029:94 0.876215033
95 fa_1_COUT_029:95 0.876215033
96 fa_1_COUT_029:96 0.876215033
97 fa_1_COUT_029:97 0.876215033
98 fa_1_COUT_029:98 0.876215033
99 fa_1_COUT_029:99 0.876215033
100 fa_1_COUT_029:100 0.876215033
101 fa_1_COUT_029:101 0.876215033
102 fa_1_COUT_029:102 0.876215033
103 fa_1_COUT_029:103 0.876215033
104 fa_1_COUT_029:104 0.876215033
105 fa_1_COUT_029:105 0.876215033
106 fa_1_COUT_029:106 0.876215033
107 fa_1_COUT_029:107 0.876215033
108 fa_1_COUT_029:108 0.876215033
109 fa_1_COUT_029:109 0.876215033
110 fa_1_COUT_029:110 0.876215033
111 fa_1_COUT_029:111 0.876215033
112 fa_1_COUT_029:112 0.876215033
113 fa_1_COUT_029:113 0.438107516
*RES
1 u0:COUT fa_1_COUT_029:1 0
2 fa_1_COUT_029:1 fa_1_COUT_029:2 752.424066
3 fa_1_COUT_029:2 fa_1_COUT_029:3 752.424066
4 fa_1_COUT_029:3 fa_1_COUT_029:4 752.424066
5 fa_1_COUT_029:4 fa_1_COUT_029:5 752.424066
6 fa_1_COUT_029:5 fa_1_COUT_029:6 752.424066
7 fa_1_COUT_029:6 fa_1_COUT_029:7 752.424066
8 fa_1_COUT_029:7 fa_1_COUT_029:8 752.424066
9 fa_1_COUT_029:8 fa_1_COUT_029:9 752.424066
10 fa_1_COUT_029:9 fa_1_COUT_029:10 752.424066
11 fa_1_COUT_029:10 fa_1_COUT_029:11 752.424066
12 fa_1_COUT_029:11 fa_1_COUT_029:12 752.424066
13 fa_1_COUT_029:12 fa_1_COUT_029:13 752.424066
14 fa_1_COUT_029:13 fa_1_COUT_029:14 752.424066
15 fa_1_COUT_029:14 fa_1_COUT_029:15 752.424066
16 fa_1_COUT_029:15 fa_1_COUT_029:16 752.424066
17 fa_1_COUT_029:16 fa_1_COUT_029:17 752.424066
18 fa_1_COUT_029:17 fa_1_COUT_029:18 752.424066
19 fa_1_COUT_029:18 fa_1_COUT_029:19 752.424066
20 fa_1_COUT_029:19 fa_1_COUT_029:20 752.424066
21 fa_1_COUT_029:20 fa_1_COUT_029:21 752.424066
22 fa_1_COUT_029:21 fa_1_COUT_029:22 752.424066
23 fa_1_COUT_029:22 fa_1_COUT_029:23 752.424066
24 fa_1_COUT_029:23 fa_1_COUT_029:24 752.424066
25 fa_1_COUT_029:24 fa_1_COUT_029:25 752.424066
26 fa_1_COUT_029:25 fa_1_COUT_029:26 752.424066
27 fa_1_COUT_029:26 fa_1_COUT_029:27 752.424066
28 fa_1_COUT_029:27 fa_1_COUT_029:28 752.424066
29 fa_1_COUT_029:28 fa_1_COUT_029:29 752.424066
30 fa_1_COUT_029:29 fa_1_COUT_029:30 752.424066
31 fa_1_COUT_029:30 fa_1_COUT_029:31 752.424066
32 fa_1_COUT_029:31 fa_1_COUT_029:32 752.424066
33 fa_1_COUT_029:32 fa_1_COUT_029:33 752.424066
34 fa_1_COUT_029:33 fa_1_COUT_029:34 752.424066
35 fa_1_COUT_029:34 fa_1_COUT_029:35 752.424066
36 fa_1_COUT_029:35 fa_1_COUT_029:36 752.424066
37 fa_1_COUT_029:36 fa_1_COUT_029:37 752.424066
38 fa_1_COUT_029:37 fa_1_COUT_029:38 752.424066
39 fa_1_COUT_029:38 fa_1_COUT_029:39 752.424066
40 fa_1_COUT_029:39 fa_1_COUT_029:40 752.424066
41 fa_1_COUT_029:40 fa_1_COUT_029:41 752.424066
42 fa_1_COUT_029:41 fa_1_COUT_029:42 752.424066
43 fa_1_COUT_029:42 fa_1_COUT_029:43 752.424066
44 fa_1_COUT_029:43 fa_1_COUT_029:44 752.424066
45 fa_1_COUT_029:44 fa_1_COUT_029:45 752.424066
46 fa_1_COUT_029:45 fa_1_COUT_029:46 752.424066
47 fa_1_COUT_029:46 fa_1_COUT_029:47 752.424066
48 fa_1_COUT_029:47 fa_1_COUT_029:48 752.424066
49 fa_1_COUT_029:48 fa_1_COUT_029:49 752.424066
50 fa_1_COUT_029:49 fa_1_COUT_029:50 752.424066
51 fa_1_COUT_029:50 fa_1_COUT_029:51 752.424066
52 fa_1_COUT_029:51 fa_1_COUT_029:52 752.424066
53 fa_1_COUT_029:52 fa_1_COUT_029:53 752.424066
54 fa_1_COUT_029:53 fa_1_COUT_029:54 752.424066
55 fa_1_COUT_029:54 fa_1_COUT_029:55 752.424066
56 fa_1_COUT_029:55 fa_1_COUT_029:56 752.424066
57 fa_1_COUT_029:56 fa_1_COUT_029:57 752.424066
58 fa_1_COUT_029:57 fa_1_COUT_029:58 752.424066
59 fa_1_COUT_029:58 fa_1_COUT_029:59 752.424066
60 fa_1_COUT_029:59 fa_1_COUT_029:60 752.424066
61 fa_1_COUT_029:60 fa_1_COUT_029:61 752.424066
62 fa_1_COUT_029:61 fa_1_COUT_029:62 752.424066
63 fa_1_COUT_029:62 fa_1_COUT_029:63 752.424066
64 fa_1_COUT_029:63 fa_1_COUT_029:64 752.424066
65 fa_1_COUT_029:64 fa_1_COUT_029:65 752.424066
66 fa_1_COUT_029:65 fa_1_COUT_029:66 752.424066
67 fa_1_COUT_029:66 fa_1_COUT_029:67 752.424066
68 fa_1_COUT_029:67 fa_1_COUT_029:68 752.424066
69 fa_1_COUT_029:68 fa_1_COUT_029:69 752.424066
70 fa_1_COUT_029:69 fa_1_COUT_029:70 752.424066
71 fa_1_COUT_029:70 fa_1_COUT_029:71 752.424066
72 fa_1_COUT_029:71 fa_1_COUT_029:72 752.424066
73 fa_1_COUT_029:72 fa_1_COUT_029:73 752.424066
74 fa_1_COUT_029:73 fa_1_COUT_029:74 752.424066
75 fa_1_COUT_029:74 fa_1_COUT_029:75 752.424066
76 fa_1_COUT_029:75 fa_1_COUT_029:76 752.424066
77 fa_1_COUT_029:76 fa_1_COUT_029:77 752.424066
78 fa_1_COUT_029:77 fa_1_COUT_029:78 752.424066
79 fa_1_COUT_029:78 fa_1_COUT_029:79 752.424066
80 fa_1_COUT_029:79 fa_1_COUT_029:80 752.424066
81 fa_1_COUT_029:80 fa_1_COUT_029:81 752.424066
82 fa_1_COUT_029:81 fa_1_COUT_029:82 752.424066
83 fa_1_COUT_029:82 fa_1_COUT_029:83 752.424066
84 fa_1_COUT_029:83 fa_1_COUT_029:84 752.424066
85 fa_1_COUT_029:84 fa_1_COUT_029:85 752.424066
86 fa_1_COUT_029:85 fa_1_COUT_029:86 752.424066
87 fa_1_COUT_029:86 fa_1_COUT_029:87 752.424066
88 fa_1_COUT_029:87 fa_1_COUT_029:88 752.424066
89 fa_1_COUT_029:88 fa_1_COUT_029:89 752.424066
90 fa_1_COUT_029:89 fa_1_COUT_029:90 752.424066
91 fa_1_COUT_029:90 fa_1_COUT_029:91 752.424066
92 fa_1_COUT_029:91 fa_1_COUT_029:92 752.424066
93 fa_1_COUT_029:92 fa_1_COUT_029:93 752.424066
94 fa_1_COUT_029:93 fa_1_COUT_029:94 752.424066
95 fa_1_COUT_029:94 fa_1_COUT_029:95 752.424066
96 fa_1_COUT_029:95 fa_1_COUT_029:96 752.424066
97 fa_1_COUT_029:96 fa_1_COUT_029:97 752.424066
98 fa_1_COUT_029:97 fa_1_COUT_029:98 752.424066
99 fa_1_COUT_029:98 fa_1_COUT_029:99 752.424066
100 fa_1_COUT_029:99 fa_1_COUT_029:100 752.424066
101 fa_1_COUT_029:100 fa_1_COUT_029:101 752.424066
102 fa_1_COUT_029:101 fa_1_COUT_029:102 752.424066
103 fa_1_COUT_029:102 fa_1_COUT_029:103 752.424066
104 fa_1_COUT_029:103 fa_1_COUT_029:104 752.424066
105 fa_1_COUT_029:104 fa_1_COUT_029:105 752.424066
106 fa_1_COUT_029:105 fa_1_COUT_029:106 752.424066
107 fa_1_COUT_029:106 fa_1_COUT_029:107 752.424066
108 fa_1_COUT_029:107 fa_1_COUT_029:108 752.424066
109 fa_1_COUT_029:108 fa_1_COUT_029:109 752.424066
110 fa_1_COUT_029:109 fa_1_COUT_029:110 752.424066
111 fa_1_COUT_029:110 fa_1_COUT_029:111 752.424066
112 fa_1_COUT_029:111 fa_1_COUT_029:112 752.424066
113 fa_1_COUT_029:112 fa_1_COUT_029:113 752.424066
114 fa_1_COUT_029:113 u1:A 0
*END
