// Written by abceff nets -seed 1
// Case net nand2_1_Y_028: nand2_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_028"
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

*D_NET nand2_1_Y_028 89.7797452
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_028:1 0.431633391
2 nand2_1_Y_028:2 0.863266781
3 nand2_1_Y_028:3 0.863266781
4 nand2_1_Y_028:4 0.863266781
5 nand2_1_Y_028:5 0.863266781
6 nand2_1_Y_028:6 0.863266781
7 nand2_1_Y_028:7 0.863266781
8 nand2_1_Y_028:8 0.863266781
9 nand2_1_Y_028:9 0.863266781
10 nand2_1_Y_028:10 0.863266781
11 nand2_1_Y_028:11 0.863266781
12 nand2_1_Y_028:12 0.863266781
13 nand2_1_Y_028:13 0.863266781
14 nand2_1_Y_028:14 0.863266781
15 nand2_1_Y_028:15 0.863266781
16 nand2_1_Y_028:16 0.863266781
17 nand2_1_Y_028:17 0.863266781
18 nand2_1_Y_028:18 0.863266781
19 nand2_1_Y_028:19 0.863266781
20 nand2_1_Y_028:20 0.863266781
21 nand2_1_Y_028:21 0.863266781
22 nand2_1_Y_028:22 0.863266781
23 nand2_1_Y_028:23 0.863266781
24 nand2_1_Y_028:24 0.863266781
25 nand2_1_Y_028:25 0.863266781
26 nand2_1_Y_028:26 0.863266781
27 nand2_1_Y_028:27 0.863266781
28 nand2_1_Y_028:28 0.863266781
29 nand2_1_Y_028:29 0.863266781
30 nand2_1_Y_028:30 0.863266781
31 nand2_1_Y_028:31 0.863266781
32 nand2_1_Y_028:32 0.863266781
33 nand2_1_Y_028:33 0.863266781
34 nand2_1_Y_028:34 0.863266781
35 nand2_1_Y_028:35 0.863266781
36 nand2_1_Y_028:36 0.863266781
37 nand2_1_Y_028:37 0.863266781
38 nand2_1_Y_028:38 0.863266781
39 nand2_1_Y_028:39 0.863266781
40 nand2_1_Y_028:40 0.863266781
41 nand2_1_Y_028:41 0.863266781
42 nand2_1_Y_028:42 0.863266781
43 nand2_1_Y_028:43 0.863266781
44 nand2_1_Y_028:44 0.863266781
45 nand2_1_Y_028:45 0.863266781
46 nand2_1_Y_028:46 0.863266781
47 nand2_1_Y_028:47 0.863266781
48 nand2_1_Y_028:48 0.863266781
49 nand2_1_Y_028:49 0.863266781
50 nand2_1_Y_028:50 0.863266781
51 nand2_1_Y_028:51 0.863266781
52 nand2_1_Y_028:52 0.863266781
53 nand2_1_Y_028:53 1.29490017
54 nand2_1_Y_028:54 0.863266781
55 nand2_1_Y_028:55 0.863266781
56 nand2_1_Y_028:56 0.863266781
57 nand2_1_Y_028:57 0.863266781
58 nand2_1_Y_028:58 0.863266781
59 nand2_1_Y_028:59 0.863266781
60 nand2_1_Y_028:60 0.863266781
61 nand2_1_Y_028:61 0.863266781
62 nand2_1_Y_028:62 0.863266781
63 nand2_1_Y_028:63 0.863266781
64 nand2_1_Y_028:64 0.863266781
65 nand2_1_Y_028:65 0.863266781
66 nand2_1_Y_028:66 0.863266781
67 nand2_1_Y_028:67 0.863266781
68 nand2_1_Y_028:68 0.863266781
69 nand2_1_Y_028:69 0.863266781
70 nand2_1_Y_028:70 0.863266781
71 nand2_1_Y_028:71 0.863266781
72 nand2_1_Y_028:72 0.863266781
73 nand2_1_Y_028:73 0.863266781
74 nand2_1_Y_028:74 0.863266781
75 nand2_1_Y_028:75 0.863266781
76 nand2_1_Y_028:76 0.863266781
77 nand2_1_Y_028:77 0.863266781
78 nand2_1_Y_028:78 0.863266781
79 nand2_1_Y_028:79 0.431633391
80 nand2_1_Y_028:80 0.863266781
81 nand2_1_Y_028:81 0.863266781
82 nand2_1_Y_028:82 0.863266781
83 nand2_1_Y_028:83 0.863266781
84 nand2_1_Y_028:84 0.863266781
85 nand2_1_Y_028:85 0.863266781
86 nand2_1_Y_028:86 0.863266781
87 nand2_1_Y_028:87 0.863266781
88 nand2_1_Y_028:88 0.863266781
89 nand2_1_Y_028:89 0.863266781
90 nand2_1_Y_028:90 0.863266781
91 nand2_1_Y_028:91 0.863266781
92 nand2_1_Y_028:92 0.863266781
93 nand2_1_Y_028:93 0.863266781
94 nand2_1_Y_028:94 0.863266781
95 nand2_1_Y_028:95 0.863266781
96 nand2_1_Y_028:96 0.863266781
97 nand2_1_Y_028:97 0.863266781
98 nand2_1_Y_028:98 0.863266781
99 nand2_1_Y_028:99 0.863266781
100 nand2_1_Y_028:100 0.863266781
101 nand2_1_Y_028:101 0.863266781
102 nand2_1_Y_028:102 0.863266781
103 nand2_1_Y_028:103 0.863266781
104 nand2_1_Y_028:104 0.863266781
105 nand2_1_Y_028:105 0.431633391
*RES
1 u0:Y nand2_1_Y_028:1 0
2 nand2_1_Y_028:1 nand2_1_Y_028:2 741.305133
3 nand2_1_Y_028:2 nand2_1_Y_028:3 741.305133
4 nand2_1_Y_028:3 nand2_1_Y_028:4 741.305133
5 nand2_1_Y_028:4 nand2_1_Y_028:5 741.305133
6 nand2_1_Y_028:5 nand2_1_Y_028:6 741.305133
7 nand2_1_Y_028:6 nand2_1_Y_028:7 741.305133
8 nand2_1_Y_028:7 nand2_1_Y_028:8 741.305133
9 nand2_1_Y_028:8 nand2_1_Y_028:9 741.305133
10 nand2_1_Y_028:9 nand2_1_Y_028:10 741.305133
11 nand2_1_Y_028:10 nand2_1_Y_028:11 741.305133
12 nand2_1_Y_028:11 nand2_1_Y_028:12 741.305133
13 nand2_1_Y_028:12 nand2_1_Y_028:13 741.305133
14 nand2_1_Y_028:13 nand2_1_Y_028:14 741.305133
15 nand2_1_Y_028:14 nand2_1_Y_028:15 741.305133
16 nand2_1_Y_028:15 nand2_1_Y_028:16 741.305133
17 nand2_1_Y_028:16 nand2_1_Y_028:17 741.305133
18 nand2_1_Y_028:17 nand2_1_Y_028:18 741.305133
19 nand2_1_Y_028:18 nand2_1_Y_028:19 741.305133
20 nand2_1_Y_028:19 nand2_1_Y_028:20 741.305133
21 nand2_1_Y_028:20 nand2_1_Y_028:21 741.305133
22 nand2_1_Y_028:21 nand2_1_Y_028:22 741.305133
23 nand2_1_Y_028:22 nand2_1_Y_028:23 741.305133
24 nand2_1_Y_028:23 nand2_1_Y_028:24 741.305133
25 nand2_1_Y_028:24 nand2_1_Y_028:25 741.305133
26 nand2_1_Y_028:25 nand2_1_Y_028:26 741.305133
27 nand2_1_Y_028:26 nand2_1_Y_028:27 741.305133
28 nand2_1_Y_028:27 nand2_1_Y_028:28 741.305133
29 nand2_1_Y_028:28 nand2_1_Y_028:29 741.305133
30 nand2_1_Y_028:29 nand2_1_Y_028:30 741.305133
31 nand2_1_Y_028:30 nand2_1_Y_028:31 741.305133
32 nand2_1_Y_028:31 nand2_1_Y_028:32 741.305133
33 nand2_1_Y_028:32 nand2_1_Y_028:33 741.305133
34 nand2_1_Y_028:33 nand2_1_Y_028:34 741.305133
35 nand2_1_Y_028:34 nand2_1_Y_028:35 741.305133
36 nand2_1_Y_028:35 nand2_1_Y_028:36 741.305133
37 nand2_1_Y_028:36 nand2_1_Y_028:37 741.305133
38 nand2_1_Y_028:37 nand2_1_Y_028:38 741.305133
39 nand2_1_Y_028:38 nand2_1_Y_028:39 741.305133
40 nand2_1_Y_028:39 nand2_1_Y_028:40 741.305133
41 nand2_1_Y_028:40 nand2_1_Y_028:41 741.305133
42 nand2_1_Y_028:41 nand2_1_Y_028:42 741.305133
43 nand2_1_Y_028:42 nand2_1_Y_028:43 741.305133
44 nand2_1_Y_028:43 nand2_1_Y_028:44 741.305133
45 nand2_1_Y_028:44 nand2_1_Y_028:45 741.305133
46 nand2_1_Y_028:45 nand2_1_Y_028:46 741.305133
47 nand2_1_Y_028:46 nand2_1_Y_028:47 741.305133
48 nand2_1_Y_028:47 nand2_1_Y_028:48 741.305133
49 nand2_1_Y_028:48 nand2_1_Y_028:49 741.305133
50 nand2_1_Y_028:49 nand2_1_Y_028:50 741.305133
51 nand2_1_Y_028:50 nand2_1_Y_028:51 741.305133
52 nand2_1_Y_028:51 nand2_1_Y_028:52 741.305133
53 nand2_1_Y_028:52 nand2_1_Y_028:53 741.305133
54 nand2_1_Y_028:53 nand2_1_Y_028:54 741.305133
55 nand2_1_Y_028:54 nand2_1_Y_028:55 741.305133
56 nand2_1_Y_028:55 nand2_1_Y_028:56 741.305133
57 nand2_1_Y_028:56 nand2_1_Y_028:57 741.305133
58 nand2_1_Y_028:57 nand2_1_Y_028:58 741.305133
59 nand2_1_Y_028:58 nand2_1_Y_028:59 741.305133
60 nand2_1_Y_028:59 nand2_1_Y_028:60 741.305133
61 nand2_1_Y_028:60 nand2_1_Y_028:61 741.305133
62 nand2_1_Y_028:61 nand2_1_Y_028:62 741.305133
63 nand2_1_Y_028:62 nand2_1_Y_028:63 741.305133
64 nand2_1_Y_028:63 nand2_1_Y_028:64 741.305133
65 nand2_1_Y_028:64 nand2_1_Y_028:65 741.305133
66 nand2_1_Y_028:65 nand2_1_Y_028:66 741.305133
67 nand2_1_Y_028:66 nand2_1_Y_028:67 741.305133
68 nand2_1_Y_028:67 nand2_1_Y_028:68 741.305133
69 nand2_1_Y_028:68 nand2_1_Y_028:69 741.305133
70 nand2_1_Y_028:69 nand2_1_Y_028:70 741.305133
71 nand2_1_Y_028:70 nand2_1_Y_028:71 741.305133
72 nand2_1_Y_028:71 nand2_1_Y_028:72 741.305133
73 nand2_1_Y_028:72 nand2_1_Y_028:73 741.305133
74 nand2_1_Y_028:73 nand2_1_Y_028:74 741.305133
75 nand2_1_Y_028:74 nand2_1_Y_028:75 741.305133
76 nand2_1_Y_028:75 nand2_1_Y_028:76 741.305133
77 nand2_1_Y_028:76 nand2_1_Y_028:77 741.305133
78 nand2_1_Y_028:77 nand2_1_Y_028:78 741.305133
79 nand2_1_Y_028:78 nand2_1_Y_028:79 741.305133
80 nand2_1_Y_028:79 u1:B 0
81 nand2_1_Y_028:53 nand2_1_Y_028:80 741.305133
82 nand2_1_Y_028:80 nand2_1_Y_028:81 741.305133
83 nand2_1_Y_028:81 nand2_1_Y_028:82 741.305133
84 nand2_1_Y_028:82 nand2_1_Y_028:83 741.305133
85 nand2_1_Y_028:83 nand2_1_Y_028:84 741.305133
86 nand2_1_Y_028:84 nand2_1_Y_028:85 741.305133
87 nand2_1_Y_028:85 nand2_1_Y_028:86 741.305133
88 nand2_1_Y_028:86 nand2_1_Y_028:87 741.305133
89 nand2_1_Y_028:87 nand2_1_Y_028:88 741.305133
90 nand2_1_Y_028:88 nand2_1_Y_028:89 741.305133
91 nand2_1_Y_028:89 nand2_1_Y_028:90 741.305133
92 nand2_1_Y_028:90 nand2_1_Y_028:91 741.305133
93 nand2_1_Y_028:91 nand2_1_Y_028:92 741.305133
94 nand2_1_Y_028:92 nand2_1_Y_028:93 741.305133
95 nand2_1_Y_028:93 nand2_1_Y_028:94 741.305133
96 nand2_1_Y_028:94 nand2_1_Y_028:95 741.305133
97 nand2_1_Y_028:95 nand2_1_Y_028:96 741.305133
98 nand2_1_Y_028:96 nand2_1_Y_028:97 741.305133
99 nand2_1_Y_028:97 nand2_1_Y_028:98 741.305133
100 nand2_1_Y_028:98 nand2_1_Y_028:99 741.305133
101 nand2_1_Y_028:99 nand2_1_Y_028:100 741.305133
102 nand2_1_Y_028:100 nand2_1_Y_028:101 741.305133
103 nand2_1_Y_028:101 nand2_1_Y_028:102 741.305133
104 nand2_1_Y_028:102 nand2_1_Y_028:103 741.305133
105 nand2_1_Y_028:103 nand2_1_Y_028:104 741.305133
106 nand2_1_Y_028:104 nand2_1_Y_028:105 741.305133
107 nand2_1_Y_028:105 u2:B 0
*END
