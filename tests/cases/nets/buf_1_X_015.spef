// Written by abceff nets -seed 1
// Case net buf_1_X_015: buf_1 X driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_015"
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

*D_NET buf_1_X_015 87.3251618
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__nand3_1
*CAP
1 buf_1_X_015:1 0.436625809
2 buf_1_X_015:2 0.873251618
3 buf_1_X_015:3 0.873251618
4 buf_1_X_015:4 0.873251618
5 buf_1_X_015:5 0.873251618
6 buf_1_X_015:6 0.873251618
7 buf_1_X_015:7 0.873251618
8 buf_1_X_015:8 0.873251618
9 buf_1_X_015:9 0.873251618
10 buf_1_X_015:10 0.873251618
11 buf_1_X_015:11 0.873251618
12 buf_1_X_015:12 0.873251618
13 buf_1_X_015:13 0.873251618
14 buf_1_X_015:14 0.873251618
15 buf_1_X_015:15 0.873251618
16 buf_1_X_015:16 0.873251618
17 buf_1_X_015:17 0.873251618
18 buf_1_X_015:18 0.873251618
19 buf_1_X_015:19 0.873251618
20 buf_1_X_015:20 0.873251618
21 buf_1_X_015:21 0.873251618
22 buf_1_X_015:22 0.873251618
23 buf_1_X_015:23 0.873251618
24 buf_1_X_015:24 0.873251618
25 buf_1_X_015:25 0.873251618
26 buf_1_X_015:26 0.873251618
27 buf_1_X_015:27 0.873251618
28 buf_1_X_015:28 0.873251618
29 buf_1_X_015:29 0.873251618
30 buf_1_X_015:30 0.873251618
31 buf_1_X_015:31 0.873251618
32 buf_1_X_015:32 0.873251618
33 buf_1_X_015:33 0.873251618
34 buf_1_X_015:34 0.873251618
35 buf_1_X_015:35 0.873251618
36 buf_1_X_015:36 0.873251618
37 buf_1_X_015:37 0.873251618
38 buf_1_X_015:38 0.873251618
39 buf_1_X_015:39 0.873251618
40 buf_1_X_015:40 0.873251618
41 buf_1_X_015:41 0.873251618
42 buf_1_X_015:42 0.873251618
43 buf_1_X_015:43 0.873251618
44 buf_1_X_015:44 0.873251618
45 buf_1_X_015:45 0.873251618
46 buf_1_X_015:46 0.873251618
47 buf_1_X_015:47 0.873251618
48 buf_1_X_015:48 0.873251618
49 buf_1_X_015:49 0.873251618
50 buf_1_X_015:50 0.873251618
51 buf_1_X_015:51 0.873251618
52 buf_1_X_015:52 0.873251618
53 buf_1_X_015:53 0.873251618
54 buf_1_X_015:54 0.873251618
55 buf_1_X_015:55 0.873251618
56 buf_1_X_015:56 0.873251618
57 buf_1_X_015:57 0.873251618
58 buf_1_X_015:58 0.873251618
59 buf_1_X_015:59 0.873251618
60 buf_1_X_015:60 0.873251618
61 buf_1_X_015:61 0.873251618
62 buf_1_X_015:62 0.873251618
63 buf_1_X_015:63 0.873251618
64 buf_1_X_015:64 0.873251618
65 buf_1_X_015:65 0.873251618
66 buf_1_X_015:66 0.873251618
67 buf_1_X_015:67 0.873251618
68 buf_1_X_015:68 0.873251618
69 buf_1_X_015:69 0.873251618
70 buf_1_X_015:70 0.873251618
71 buf_1_X_015:71 0.873251618
72 buf_1_X_015:72 0.873251618
73 buf_1_X_015:73 0.873251618
74 buf_1_X_015:74 0.873251618
75 buf_1_X_015:75 0.873251618
76 buf_1_X_015:76 0.873251618
77 buf_1_X_015:77 0.873251618
78 buf_1_X_015:78 0.873251618
79 buf_1_X_015:79 0.873251618
80 buf_1_X_015:80 0.873251618
81 buf_1_X_015:81 0.873251618
82 buf_1_X_015:82 0.873251618
83 buf_1_X_015:83 0.873251618
84 buf_1_X_015:84 0.873251618
85 buf_1_X_015:85 0.873251618
86 buf_1_X_015:86 0.873251618
87 buf_1_X_015:87 0.873251618
88 buf_1_X_015:88 0.873251618
89 buf_1_X_015:89 0.873251618
90 buf_1_X_015:90 0.873251618
91 buf_1_X_015:91 0.873251618
92 buf_1_X_015:92 0.873251618
93 buf_1_X_015:93 0.873251618
94 buf_1_X_015:94 0.873251618
95 buf_1_X_015:95 0.873251618
96 buf_1_X_015:96 0.873251618
97 buf_1_X_015:97 0.873251618
98 buf_1_X_015:98 0.873251618
99 buf_1_X_015:99 0.873251618
100 buf_1_X_015:100 0.873251618
101 buf_1_X_015:101 0.436625809
*RES
1 u0:X buf_1_X_015:1 0
2 buf_1_X_015:1 buf_1_X_015:2 749.87932
3 buf_1_X_015:2 buf_1_X_015:3 749.87932
4 buf_1_X_015:3 buf_1_X_015:4 749.87932
5 buf_1_X_015:4 buf_1_X_015:5 749.87932
6 buf_1_X_015:5 buf_1_X_015:6 749.87932
7 buf_1_X_015:6 buf_1_X_015:7 749.87932
8 buf_1_X_015:7 buf_1_X_015:8 749.87932
9 buf_1_X_015:8 buf_1_X_015:9 749.87932
10 buf_1_X_015:9 buf_1_X_015:10 749.87932
11 buf_1_X_015:10 buf_1_X_015:11 749.87932
12 buf_1_X_015:11 buf_1_X_015:12 749.87932
13 buf_1_X_015:12 buf_1_X_015:13 749.87932
14 buf_1_X_015:13 buf_1_X_015:14 749.87932
15 buf_1_X_015:14 buf_1_X_015:15 749.87932
16 buf_1_X_015:15 buf_1_X_015:16 749.87932
17 buf_1_X_015:16 buf_1_X_015:17 749.87932
18 buf_1_X_015:17 buf_1_X_015:18 749.87932
19 buf_1_X_015:18 buf_1_X_015:19 749.87932
20 buf_1_X_015:19 buf_1_X_015:20 749.87932
21 buf_1_X_015:20 buf_1_X_015:21 749.87932
22 buf_1_X_015:21 buf_1_X_015:22 749.87932
23 buf_1_X_015:22 buf_1_X_015:23 749.87932
24 buf_1_X_015:23 buf_1_X_015:24 749.87932
25 buf_1_X_015:24 buf_1_X_015:25 749.87932
26 buf_1_X_015:25 buf_1_X_015:26 749.87932
27 buf_1_X_015:26 buf_1_X_015:27 749.87932
28 buf_1_X_015:27 buf_1_X_015:28 749.87932
29 buf_1_X_015:28 buf_1_X_015:29 749.87932
30 buf_1_X_015:29 buf_1_X_015:30 749.87932
31 buf_1_X_015:30 buf_1_X_015:31 749.87932
32 buf_1_X_015:31 buf_1_X_015:32 749.87932
33 buf_1_X_015:32 buf_1_X_015:33 749.87932
34 buf_1_X_015:33 buf_1_X_015:34 749.87932
35 buf_1_X_015:34 buf_1_X_015:35 749.87932
36 buf_1_X_015:35 buf_1_X_015:36 749.87932
37 buf_1_X_015:36 buf_1_X_015:37 749.87932
38 buf_1_X_015:37 buf_1_X_015:38 749.87932
39 buf_1_X_015:38 buf_1_X_015:39 749.87932
40 buf_1_X_015:39 buf_1_X_015:40 749.87932
41 buf_1_X_015:40 buf_1_X_015:41 749.87932
42 buf_1_X_015:41 buf_1_X_015:42 749.87932
43 buf_1_X_015:42 buf_1_X_015:43 749.87932
44 buf_1_X_015:43 buf_1_X_015:44 749.87932
45 buf_1_X_015:44 buf_1_X_015:45 749.87932
46 buf_1_X_015:45 buf_1_X_015:46 749.87932
47 buf_1_X_015:46 buf_1_X_015:47 749.87932
48 buf_1_X_015:47 buf_1_X_015:48 749.87932
49 buf_1_X_015:48 buf_1_X_015:49 749.87932
50 buf_1_X_015:49 buf_1_X_015:50 749.87932
51 buf_1_X_015:50 buf_1_X_015:51 749.87932
52 buf_1_X_015:51 buf_1_X_015:52 749.87932
53 buf_1_X_015:52 buf_1_X_015:53 749.87932
54 buf_1_X_015:53 buf_1_X_015:54 749.87932
55 buf_1_X_015:54 buf_1_X_015:55 749.87932
56 buf_1_X_015:55 buf_1_X_015:56 749.87932
57 buf_1_X_015:56 buf_1_X_015:57 749.87932
58 buf_1_X_015:57 buf_1_X_015:58 749.87932
59 buf_1_X_015:58 buf_1_X_015:59 749.87932
60 buf_1_X_015:59 buf_1_X_015:60 749.87932
61 buf_1_X_015:60 buf_1_X_015:61 749.87932
62 buf_1_X_015:61 buf_1_X_015:62 749.87932
63 buf_1_X_015:62 buf_1_X_015:63 749.87932
64 buf_1_X_015:63 buf_1_X_015:64 749.87932
65 buf_1_X_015:64 buf_1_X_015:65 749.87932
66 buf_1_X_015:65 buf_1_X_015:66 749.87932
67 buf_1_X_015:66 buf_1_X_015:67 749.87932
68 buf_1_X_015:67 buf_1_X_015:68 749.87932
69 buf_1_X_015:68 buf_1_X_015:69 749.87932
70 buf_1_X_015:69 buf_1_X_015:70 749.87932
71 buf_1_X_015:70 buf_1_X_015:71 749.87932
72 buf_1_X_015:71 buf_1_X_015:72 749.87932
73 buf_1_X_015:72 buf_1_X_015:73 749.87932
74 buf_1_X_015:73 buf_1_X_015:74 749.87932
75 buf_1_X_015:74 buf_1_X_015:75 749.87932
76 buf_1_X_015:75 buf_1_X_015:76 749.87932
77 buf_1_X_015:76 buf_1_X_015:77 749.87932
78 buf_1_X_015:77 buf_1_X_015:78 749.87932
79 buf_1_X_015:78 buf_1_X_015:79 749.87932
80 buf_1_X_015:79 buf_1_X_015:80 749.87932
81 buf_1_X_015:80 buf_1_X_015:81 749.87932
82 buf_1_X_015:81 buf_1_X_015:82 749.87932
83 buf_1_X_015:82 buf_1_X_015:83 749.87932
84 buf_1_X_015:83 buf_1_X_015:84 749.87932
85 buf_1_X_015:84 buf_1_X_015:85 749.87932
86 buf_1_X_015:85 buf_1_X_015:86 749.87932
87 buf_1_X_015:86 buf_1_X_015:87 749.87932
88 buf_1_X_015:87 buf_1_X_015:88 749.87932
89 buf_1_X_015:88 buf_1_X_015:89 749.87932
90 buf_1_X_015:89 buf_1_X_015:90 749.87932
91 buf_1_X_015:90 buf_1_X_015:91 749.87932
92 buf_1_X_015:91 buf_1_X_015:92 749.87932
93 buf_1_X_015:92 buf_1_X_015:93 749.87932
94 buf_1_X_015:93 buf_1_X_015:94 749.87932
95 buf_1_X_015:94 buf_1_X_015:95 749.87932
96 buf_1_X_015:95 buf_1_X_015:96 749.87932
97 buf_1_X_015:96 buf_1_X_015:97 749.87932
98 buf_1_X_015:97 buf_1_X_015:98 749.87932
99 buf_1_X_015:98 buf_1_X_015:99 749.87932
100 buf_1_X_015:99 buf_1_X_015:100 749.87932
101 buf_1_X_015:100 buf_1_X_015:101 749.87932
102 buf_1_X_015:101 u1:B 0
*END
