// Written by abceff nets -seed 1
// Case net inv_1_Y_030: inv_1 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_030"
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

*D_NET inv_1_Y_030 92.5954607
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_030:1 0.436771041
2 inv_1_Y_030:2 0.873542082
3 inv_1_Y_030:3 0.873542082
4 inv_1_Y_030:4 0.873542082
5 inv_1_Y_030:5 0.873542082
6 inv_1_Y_030:6 0.873542082
7 inv_1_Y_030:7 0.873542082
8 inv_1_Y_030:8 0.873542082
9 inv_1_Y_030:9 0.873542082
10 inv_1_Y_030:10 0.873542082
11 inv_1_Y_030:11 0.873542082
12 inv_1_Y_030:12 0.873542082
13 inv_1_Y_030:13 0.873542082
14 inv_1_Y_030:14 0.873542082
15 inv_1_Y_030:15 0.873542082
16 inv_1_Y_030:16 0.873542082
17 inv_1_Y_030:17 0.873542082
18 inv_1_Y_030:18 0.873542082
19 inv_1_Y_030:19 0.873542082
20 inv_1_Y_030:20 0.873542082
21 inv_1_Y_030:21 0.873542082
22 inv_1_Y_030:22 0.873542082
23 inv_1_Y_030:23 0.873542082
24 inv_1_Y_030:24 0.873542082
25 inv_1_Y_030:25 0.873542082
26 inv_1_Y_030:26 0.873542082
27 inv_1_Y_030:27 0.873542082
28 inv_1_Y_030:28 0.873542082
29 inv_1_Y_030:29 0.873542082
30 inv_1_Y_030:30 0.873542082
31 inv_1_Y_030:31 0.873542082
32 inv_1_Y_030:32 0.873542082
33 inv_1_Y_030:33 0.873542082
34 inv_1_Y_030:34 0.873542082
35 inv_1_Y_030:35 0.873542082
36 inv_1_Y_030:36 0.873542082
37 inv_1_Y_030:37 0.873542082
38 inv_1_Y_030:38 0.873542082
39 inv_1_Y_030:39 0.873542082
40 inv_1_Y_030:40 0.873542082
41 inv_1_Y_030:41 0.873542082
42 inv_1_Y_030:42 0.873542082
43 inv_1_Y_030:43 0.873542082
44 inv_1_Y_030:44 0.873542082
45 inv_1_Y_030:45 0.873542082
46 inv_1_Y_030:46 0.873542082
47 inv_1_Y_030:47 0.873542082
48 inv_1_Y_030:48 0.873542082
49 inv_1_Y_030:49 0.873542082
50 inv_1_Y_030:50 0.873542082
51 inv_1_Y_030:51 0.873542082
52 inv_1_Y_030:52 0.873542082
53 inv_1_Y_030:53 0.873542082
54 inv_1_Y_030:54 0.873542082
55 inv_1_Y_030:55 0.873542082
56 inv_1_Y_030:56 0.873542082
57 inv_1_Y_030:57 0.873542082
58 inv_1_Y_030:58 0.873542082
59 inv_1_Y_030:59 0.873542082
60 inv_1_Y_030:60 0.873542082
61 inv_1_Y_030:61 0.873542082
62 inv_1_Y_030:62 0.873542082
63 inv_1_Y_030:63 0.873542082
64 inv_1_Y_030:64 0.873542082
65 inv_1_Y_030:65 0.873542082
66 inv_1_Y_030:66 0.873542082
67 inv_1_Y_030:67 0.873542082
68 inv_1_Y_030:68 0.873542082
69 inv_1_Y_030:69 0.873542082
70 inv_1_Y_030:70 0.873542082
71 inv_1_Y_030:71 0.873542082
72 inv_1_Y_030:72 0.873542082
73 inv_1_Y_030:73 0.873542082
74 inv_1_Y_030:74 0.873542082
75 inv_1_Y_030:75 0.873542082
76 inv_1_Y_030:76 0.873542082
77 inv_1_Y_030:77 0.873542082
78 inv_1_Y_030:78 0.873542082
79 inv_1_Y_030:79 0.873542082
80 inv_1_Y_030:80 0.873542082
81 inv_1_Y_030:81 0.873542082
82 inv_1_Y_030:82 0.873542082
83 inv_1_Y_030:83 0.873542082
84 inv_1_Y_030:84 0.873542082
85 inv_1_Y_030:85 0.873542082
86 inv_1_Y_030:86 0.873542082
87 inv_1_Y_030:87 0.873542082
88 inv_1_Y_030:88 0.873542082
89 inv_1_Y_030:89 0.873542082
90 inv_1_Y_030:90 0.873542082
91 inv_1_Y_030:91 0.873542082
92 inv_1_Y_030:92 0.873542082
93 inv_1_Y_030:93 0.873542082
94 inv_1_Y_030:94 0.873542082
95 inv_1_Y_030:95 0.873542082
96 inv_1_Y_030:96 0.873542082
97 inv_1_Y_030:97 0.873542082
98 inv_1_Y_030:98 0.873542082
99 inv_1_Y_030:99 0.873542082
100 inv_1_Y_030:100 0.873542082
101 inv_1_Y_030:101 0.873542082
102 inv_1_Y_030:102 0.873542082
103 inv_1_Y_030:103 0.873542082
104 inv_1_Y_030:104 0.873542082
105 inv_1_Y_030:105 0.873542082
106 inv_1_Y_030:106 0.873542082
107 inv_1_Y_030:107 0.436771041
*RES
1 u0:Y inv_1_Y_030:1 0
2 inv_1_Y_030:1 inv_1_Y_030:2 750.128748
3 inv_1_Y_030:2 inv_1_Y_030:3 750.128748
4 inv_1_Y_030:3 inv_1_Y_030:4 750.128748
5 inv_1_Y_030:4 inv_1_Y_030:5 750.128748
6 inv_1_Y_030:5 inv_1_Y_030:6 750.128748
7 inv_1_Y_030:6 inv_1_Y_030:7 750.128748
8 inv_1_Y_030:7 inv_1_Y_030:8 750.128748
9 inv_1_Y_030:8 inv_1_Y_030:9 750.128748
10 inv_1_Y_030:9 inv_1_Y_030:10 750.128748
11 inv_1_Y_030:10 inv_1_Y_030:11 750.128748
12 inv_1_Y_030:11 inv_1_Y_030:12 750.128748
13 inv_1_Y_030:12 inv_1_Y_030:13 750.128748
14 inv_1_Y_030:13 inv_1_Y_030:14 750.128748
15 inv_1_Y_030:14 inv_1_Y_030:15 750.128748
16 inv_1_Y_030:15 inv_1_Y_030:16 750.128748
17 inv_1_Y_030:16 inv_1_Y_030:17 750.128748
18 inv_1_Y_030:17 inv_1_Y_030:18 750.128748
19 inv_1_Y_030:18 inv_1_Y_030:19 750.128748
20 inv_1_Y_030:19 inv_1_Y_030:20 750.128748
21 inv_1_Y_030:20 inv_1_Y_030:21 750.128748
22 inv_1_Y_030:21 inv_1_Y_030:22 750.128748
23 inv_1_Y_030:22 inv_1_Y_030:23 750.128748
24 inv_1_Y_030:23 inv_1_Y_030:24 750.128748
25 inv_1_Y_030:24 inv_1_Y_030:25 750.128748
26 inv_1_Y_030:25 inv_1_Y_030:26 750.128748
27 inv_1_Y_030:26 inv_1_Y_030:27 750.128748
28 inv_1_Y_030:27 inv_1_Y_030:28 750.128748
29 inv_1_Y_030:28 inv_1_Y_030:29 750.128748
30 inv_1_Y_030:29 inv_1_Y_030:30 750.128748
31 inv_1_Y_030:30 inv_1_Y_030:31 750.128748
32 inv_1_Y_030:31 inv_1_Y_030:32 750.128748
33 inv_1_Y_030:32 inv_1_Y_030:33 750.128748
34 inv_1_Y_030:33 inv_1_Y_030:34 750.128748
35 inv_1_Y_030:34 inv_1_Y_030:35 750.128748
36 inv_1_Y_030:35 inv_1_Y_030:36 750.128748
37 inv_1_Y_030:36 inv_1_Y_030:37 750.128748
38 inv_1_Y_030:37 inv_1_Y_030:38 750.128748
39 inv_1_Y_030:38 inv_1_Y_030:39 750.128748
40 inv_1_Y_030:39 inv_1_Y_030:40 750.128748
41 inv_1_Y_030:40 inv_1_Y_030:41 750.128748
42 inv_1_Y_030:41 inv_1_Y_030:42 750.128748
43 inv_1_Y_030:42 inv_1_Y_030:43 750.128748
44 inv_1_Y_030:43 inv_1_Y_030:44 750.128748
45 inv_1_Y_030:44 inv_1_Y_030:45 750.128748
46 inv_1_Y_030:45 inv_1_Y_030:46 750.128748
47 inv_1_Y_030:46 inv_1_Y_030:47 750.128748
48 inv_1_Y_030:47 inv_1_Y_030:48 750.128748
49 inv_1_Y_030:48 inv_1_Y_030:49 750.128748
50 inv_1_Y_030:49 inv_1_Y_030:50 750.128748
51 inv_1_Y_030:50 inv_1_Y_030:51 750.128748
52 inv_1_Y_030:51 inv_1_Y_030:52 750.128748
53 inv_1_Y_030:52 inv_1_Y_030:53 750.128748
54 inv_1_Y_030:53 inv_1_Y_030:54 750.128748
55 inv_1_Y_030:54 inv_1_Y_030:55 750.128748
56 inv_1_Y_030:55 inv_1_Y_030:56 750.128748
57 inv_1_Y_030:56 inv_1_Y_030:57 750.128748
58 inv_1_Y_030:57 inv_1_Y_030:58 750.128748
59 inv_1_Y_030:58 inv_1_Y_030:59 750.128748
60 inv_1_Y_030:59 inv_1_Y_030:60 750.128748
61 inv_1_Y_030:60 inv_1_Y_030:61 750.128748
62 inv_1_Y_030:61 inv_1_Y_030:62 750.128748
63 inv_1_Y_030:62 inv_1_Y_030:63 750.128748
64 inv_1_Y_030:63 inv_1_Y_030:64 750.128748
65 inv_1_Y_030:64 inv_1_Y_030:65 750.128748
66 inv_1_Y_030:65 inv_1_Y_030:66 750.128748
67 inv_1_Y_030:66 inv_1_Y_030:67 750.128748
68 inv_1_Y_030:67 inv_1_Y_030:68 750.128748
69 inv_1_Y_030:68 inv_1_Y_030:69 750.128748
70 inv_1_Y_030:69 inv_1_Y_030:70 750.128748
71 inv_1_Y_030:70 inv_1_Y_030:71 750.128748
72 inv_1_Y_030:71 inv_1_Y_030:72 750.128748
73 inv_1_Y_030:72 inv_1_Y_030:73 750.128748
74 inv_1_Y_030:73 inv_1_Y_030:74 750.128748
75 inv_1_Y_030:74 inv_1_Y_030:75 750.128748
76 inv_1_Y_030:75 inv_1_Y_030:76 750.128748
77 inv_1_Y_030:76 inv_1_Y_030:77 750.128748
78 inv_1_Y_030:77 inv_1_Y_030:78 750.128748
79 inv_1_Y_030:78 inv_1_Y_030:79 750.128748
80 inv_1_Y_030:79 inv_1_Y_030:80 750.128748
81 inv_1_Y_030:80 inv_1_Y_030:81 750.128748
82 inv_1_Y_030:81 inv_1_Y_030:82 750.128748
83 inv_1_Y_030:82 inv_1_Y_030:83 750.128748
84 inv_1_Y_030:83 inv_1_Y_030:84 750.128748
85 inv_1_Y_030:84 inv_1_Y_030:85 750.128748
86 inv_1_Y_030:85 inv_1_Y_030:86 750.128748
87 inv_1_Y_030:86 inv_1_Y_030:87 750.128748
88 inv_1_Y_030:87 inv_1_Y_030:88 750.128748
89 inv_1_Y_030:88 inv_1_Y_030:89 750.128748
90 inv_1_Y_030:89 inv_1_Y_030:90 750.128748
91 inv_1_Y_030:90 inv_1_Y_030:91 750.128748
92 inv_1_Y_030:91 inv_1_Y_030:92 750.128748
93 inv_1_Y_030:92 inv_1_Y_030:93 750.128748
94 inv_1_Y_030:93 inv_1_Y_030:94 750.128748
95 inv_1_Y_030:94 inv_1_Y_030:95 750.128748
96 inv_1_Y_030:95 inv_1_Y_030:96 750.128748
97 inv_1_Y_030:96 inv_1_Y_030:97 750.128748
98 inv_1_Y_030:97 inv_1_Y_030:98 750.128748
99 inv_1_Y_030:98 inv_1_Y_030:99 750.128748
100 inv_1_Y_030:99 inv_1_Y_030:100 750.128748
101 inv_1_Y_030:100 inv_1_Y_030:101 750.128748
102 inv_1_Y_030:101 inv_1_Y_030:102 750.128748
103 inv_1_Y_030:102 inv_1_Y_030:103 750.128748
104 inv_1_Y_030:103 inv_1_Y_030:104 750.128748
105 inv_1_Y_030:104 inv_1_Y_030:105 750.128748
106 inv_1_Y_030:105 inv_1_Y_030:106 750.128748
107 inv_1_Y_030:106 inv_1_Y_030:107 750.128748
108 inv_1_Y_030:107 u1:A 0
*END
