// Written by abceff nets -seed 1
// Case net fa_1_COUT_025: fa_1 COUT driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_025"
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

*D_NET fa_1_COUT_025 88.8964346
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_025:1 1.70954682
2 fa_1_COUT_025:2 0.854773409
3 fa_1_COUT_025:3 0.854773409
4 fa_1_COUT_025:4 0.854773409
5 fa_1_COUT_025:5 0.854773409
6 fa_1_COUT_025:6 0.854773409
7 fa_1_COUT_025:7 0.854773409
8 fa_1_COUT_025:8 0.854773409
9 fa_1_COUT_025:9 0.854773409
10 fa_1_COUT_025:10 0.854773409
11 fa_1_COUT_025:11 0.854773409
12 fa_1_COUT_025:12 0.854773409
13 fa_1_COUT_025:13 0.854773409
14 fa_1_COUT_025:14 0.854773409
15 fa_1_COUT_025:15 0.854773409
16 fa_1_COUT_025:16 0.854773409
17 fa_1_COUT_025:17 0.854773409
18 fa_1_COUT_025:18 0.854773409
19 fa_1_COUT_025:19 0.854773409
20 fa_1_COUT_025:20 0.854773409
21 fa_1_COUT_025:21 0.854773409
22 fa_1_COUT_025:22 0.854773409
23 fa_1_COUT_025:23 0.854773409
24 fa_1_COUT_025:24 0.854773409
25 fa_1_COUT_025:25 0.854773409
26 fa_1_COUT_025:26 0.854773409
27 fa_1_COUT_025:27 0.427386705
28 fa_1_COUT_025:28 0.854773409
29 fa_1_COUT_025:29 0.854773409
30 fa_1_COUT_025:30 0.854773409
31 fa_1_COUT_025:31 0.854773409
32 fa_1_COUT_025:32 0.854773409
33 fa_1_COUT_025:33 0.854773409
34 fa_1_COUT_025:34 0.854773409
35 fa_1_COUT_025:35 0.854773409
36 fa_1_COUT_025:36 0.854773409
37 fa_1_COUT_025:37 0.854773409
38 fa_1_COUT_025:38 0.854773409
39 fa_1_COUT_025:39 0.854773409
40 fa_1_COUT_025:40 0.854773409
41 fa_1_COUT_025:41 0.854773409
42 fa_1_COUT_025:42 0.854773409
43 fa_1_COUT_025:43 0.854773409
44 fa_1_COUT_025:44 0.854773409
45 fa_1_COUT_025:45 0.854773409
46 fa_1_COUT_025:46 0.854773409
47 fa_1_COUT_025:47 0.854773409
48 fa_1_COUT_025:48 0.854773409
49 fa_1_COUT_025:49 0.854773409
50 fa_1_COUT_025:50 0.854773409
51 fa_1_COUT_025:51 0.854773409
52 fa_1_COUT_025:52 0.854773409
53 fa_1_COUT_025:53 0.427386705
54 fa_1_COUT_025:54 0.854773409
55 fa_1_COUT_025:55 0.854773409
56 fa_1_COUT_025:56 0.854773409
57 fa_1_COUT_025:57 0.854773409
58 fa_1_COUT_025:58 0.854773409
59 fa_1_COUT_025:59 0.854773409
60 fa_1_COUT_025:60 0.854773409
61 fa_1_COUT_025:61 0.854773409
62 fa_1_COUT_025:62 0.854773409
63 fa_1_COUT_025:63 0.854773409
64 fa_1_COUT_025:64 0.854773409
65 fa_1_COUT_025:65 0.854773409
66 fa_1_COUT_025:66 0.854773409
67 fa_1_COUT_025:67 0.854773409
68 fa_1_COUT_025:68 0.854773409
69 fa_1_COUT_025:69 0.854773409
70 fa_1_COUT_025:70 0.854773409
71 fa_1_COUT_025:71 0.854773409
72 fa_1_COUT_025:72 0.854773409
73 fa_1_COUT_025:73 0.854773409
74 fa_1_COUT_025:74 0.854773409
75 fa_1_COUT_025:75 0.854773409
76 fa_1_COUT_025:76 0.854773409
77 fa_1_COUT_025:77 0.854773409
78 fa_1_COUT_025:78 0.854773409
79 fa_1_COUT_025:79 0.427386705
80 fa_1_COUT_025:80 0.854773409
81 fa_1_COUT_025:81 0.854773409
82 fa_1_COUT_025:82 0.854773409
83 fa_1_COUT_025:83 0.854773409
84 fa_1_COUT_025:84 0.854773409
85 fa_1_COUT_025:85 0.854773409
86 fa_1_COUT_025:86 0.854773409
87 fa_1_COUT_025:87 0.854773409
88 fa_1_COUT_025:88 0.854773409
89 fa_1_COUT_025:89 0.854773409
90 fa_1_COUT_025:90 0.854773409
91 fa_1_COUT_025:91 0.854773409
92 fa_1_COUT_025:92 0.854773409
93 fa_1_COUT_025:93 0.854773409
94 fa_1_COUT_025:94 0.854773409
95 fa_1_COUT_025:95 0.854773409
96 fa_1_COUT_025:96 0.854773409
97 fa_1_COUT_025:97 0.854773409
98 fa_1_COUT_025:98 0.854773409
99 fa_1_COUT_025:99 0.854773409
100 fa_1_COUT_025:100 0.854773409
101 fa_1_COUT_025:101 0.854773409
102 fa_1_COUT_025:102 0.854773409
103 fa_1_COUT_025:103 0.854773409
104 fa_1_COUT_025:104 0.854773409
105 fa_1_COUT_025:105 0.427386705
*RES
1 u0:COUT fa_1_COUT_025:1 0
2 fa_1_COUT_025:1 fa_1_COUT_025:2 734.011698
3 fa_1_COUT_025:2 fa_1_COUT_025:3 734.011698
4 fa_1_COUT_025:3 fa_1_COUT_025:4 734.011698
5 fa_1_COUT_025:4 fa_1_COUT_025:5 734.011698
6 fa_1_COUT_025:5 fa_1_COUT_025:6 734.011698
7 fa_1_COUT_025:6 fa_1_COUT_025:7 734.011698
8 fa_1_COUT_025:7 fa_1_COUT_025:8 734.011698
9 fa_1_COUT_025:8 fa_1_COUT_025:9 734.011698
10 fa_1_COUT_025:9 fa_1_COUT_025:10 734.011698
11 fa_1_COUT_025:10 fa_1_COUT_025:11 734.011698
12 fa_1_COUT_025:11 fa_1_COUT_025:12 734.011698
13 fa_1_COUT_025:12 fa_1_COUT_025:13 734.011698
14 fa_1_COUT_025:13 fa_1_COUT_025:14 734.011698
15 fa_1_COUT_025:14 fa_1_COUT_025:15 734.011698
16 fa_1_COUT_025:15 fa_1_COUT_025:16 734.011698
17 fa_1_COUT_025:16 fa_1_COUT_025:17 734.011698
18 fa_1_COUT_025:17 fa_1_COUT_025:18 734.011698
19 fa_1_COUT_025:18 fa_1_COUT_025:19 734.011698
20 fa_1_COUT_025:19 fa_1_COUT_025:20 734.011698
21 fa_1_COUT_025:20 fa_1_COUT_025:21 734.011698
22 fa_1_COUT_025:21 fa_1_COUT_025:22 734.011698
23 fa_1_COUT_025:22 fa_1_COUT_025:23 734.011698
24 fa_1_COUT_025:23 fa_1_COUT_025:24 734.011698
25 fa_1_COUT_025:24 fa_1_COUT_025:25 734.011698
26 fa_1_COUT_025:25 fa_1_COUT_025:26 734.011698
27 fa_1_COUT_025:26 fa_1_COUT_025:27 734.011698
28 fa_1_COUT_025:27 u1:B 0
29 fa_1_COUT_025:1 fa_1_COUT_025:28 734.011698
30 fa_1_COUT_025:28 fa_1_COUT_025:29 734.011698
31 fa_1_COUT_025:29 fa_1_COUT_025:30 734.011698
32 fa_1_COUT_025:30 fa_1_COUT_025:31 734.011698
33 fa_1_COUT_025:31 fa_1_COUT_025:32 734.011698
34 fa_1_COUT_025:32 fa_1_COUT_025:33 734.011698
35 fa_1_COUT_025:33 fa_1_COUT_025:34 734.011698
36 fa_1_COUT_025:34 fa_1_COUT_025:35 734.011698
37 fa_1_COUT_025:35 fa_1_COUT_025:36 734.011698
38 fa_1_COUT_025:36 fa_1_COUT_025:37 734.011698
39 fa_1_COUT_025:37 fa_1_COUT_025:38 734.011698
40 fa_1_COUT_025:38 fa_1_COUT_025:39 734.011698
41 fa_1_COUT_025:39 fa_1_COUT_025:40 734.011698
42 fa_1_COUT_025:40 fa_1_COUT_025:41 734.011698
43 fa_1_COUT_025:41 fa_1_COUT_025:42 734.011698
44 fa_1_COUT_025:42 fa_1_COUT_025:43 734.011698
45 fa_1_COUT_025:43 fa_1_COUT_025:44 734.011698
46 fa_1_COUT_025:44 fa_1_COUT_025:45 734.011698
47 fa_1_COUT_025:45 fa_1_COUT_025:46 734.011698
48 fa_1_COUT_025:46 fa_1_COUT_025:47 734.011698
49 fa_1_COUT_025:47 fa_1_COUT_025:48 734.011698
50 fa_1_COUT_025:48 fa_1_COUT_025:49 734.011698
51 fa_1_COUT_025:49 fa_1_COUT_025:50 734.011698
52 fa_1_COUT_025:50 fa_1_COUT_025:51 734.011698
53 fa_1_COUT_025:51 fa_1_COUT_025:52 734.011698
54 fa_1_COUT_025:52 fa_1_COUT_025:53 734.011698
55 fa_1_COUT_025:53 u2:B 0
56 fa_1_COUT_025:1 fa_1_COUT_025:54 734.011698
57 fa_1_COUT_025:54 fa_1_COUT_025:55 734.011698
58 fa_1_COUT_025:55 fa_1_COUT_025:56 734.011698
59 fa_1_COUT_025:56 fa_1_COUT_025:57 734.011698
60 fa_1_COUT_025:57 fa_1_COUT_025:58 734.011698
61 fa_1_COUT_025:58 fa_1_COUT_025:59 734.011698
62 fa_1_COUT_025:59 fa_1_COUT_025:60 734.011698
63 fa_1_COUT_025:60 fa_1_COUT_025:61 734.011698
64 fa_1_COUT_025:61 fa_1_COUT_025:62 734.011698
65 fa_1_COUT_025:62 fa_1_COUT_025:63 734.011698
66 fa_1_COUT_025:63 fa_1_COUT_025:64 734.011698
67 fa_1_COUT_025:64 fa_1_COUT_025:65 734.011698
68 fa_1_COUT_025:65 fa_1_COUT_025:66 734.011698
69 fa_1_COUT_025:66 fa_1_COUT_025:67 734.011698
70 fa_1_COUT_025:67 fa_1_COUT_025:68 734.011698
71 fa_1_COUT_025:68 fa_1_COUT_025:69 734.011698
72 fa_1_COUT_025:69 fa_1_COUT_025:70 734.011698
73 fa_1_COUT_025:70 fa_1_COUT_025:71 734.011698
74 fa_1_COUT_025:71 fa_1_COUT_025:72 734.011698
75 fa_1_COUT_025:72 fa_1_COUT_025:73 734.011698
76 fa_1_COUT_025:73 fa_1_COUT_025:74 734.011698
77 fa_1_COUT_025:74 fa_1_COUT_025:75 734.011698
78 fa_1_COUT_025:75 fa_1_COUT_025:76 734.011698
79 fa_1_COUT_025:76 fa_1_COUT_025:77 734.011698
80 fa_1_COUT_025:77 fa_1_COUT_025:78 734.011698
81 fa_1_COUT_025:78 fa_1_COUT_025:79 734.011698
82 fa_1_COUT_025:79 u3:A 0
83 fa_1_COUT_025:1 fa_1_COUT_025:80 734.011698
84 fa_1_COUT_025:80 fa_1_COUT_025:81 734.011698
85 fa_1_COUT_025:81 fa_1_COUT_025:82 734.011698
86 fa_1_COUT_025:82 fa_1_COUT_025:83 734.011698
87 fa_1_COUT_025:83 fa_1_COUT_025:84 734.011698
88 fa_1_COUT_025:84 fa_1_COUT_025:85 734.011698
89 fa_1_COUT_025:85 fa_1_COUT_025:86 734.011698
90 fa_1_COUT_025:86 fa_1_COUT_025:87 734.011698
91 fa_1_COUT_025:87 fa_1_COUT_025:88 734.011698
92 fa_1_COUT_025:88 fa_1_COUT_025:89 734.011698
93 fa_1_COUT_025:89 fa_1_COUT_025:90 734.011698
94 fa_1_COUT_025:90 fa_1_COUT_025:91 734.011698
95 fa_1_COUT_025:91 fa_1_COUT_025:92 734.011698
96 fa_1_COUT_025:92 fa_1_COUT_025:93 734.011698
97 fa_1_COUT_025:93 fa_1_COUT_025:94 734.011698
98 fa_1_COUT_025:94 fa_1_COUT_025:95 734.011698
99 fa_1_COUT_025:95 fa_1_COUT_025:96 734.011698
100 fa_1_COUT_025:96 fa_1_COUT_025:97 734.011698
101 fa_1_COUT_025:97 fa_1_COUT_025:98 734.011698
102 fa_1_COUT_025:98 fa_1_COUT_025:99 734.011698
103 fa_1_COUT_025:99 fa_1_COUT_025:100 734.011698
104 fa_1_COUT_025:100 fa_1_COUT_025:101 734.011698
105 fa_1_COUT_025:101 fa_1_COUT_025:102 734.011698
106 fa_1_COUT_025:102 fa_1_COUT_025:103 734.011698
107 fa_1_COUT_025:103 fa_1_COUT_025:104 734.011698
108 fa_1_COUT_025:104 fa_1_COUT_025:105 734.011698
109 fa_1_COUT_025:105 u4:A 0
*END
