// Written by abceff nets -seed 1
// Case net mux2i_4_Y_028: mux2i_4 Y driving a htree of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_028"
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

*D_NET mux2i_4_Y_028 86.1880823
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_028:1 0.430940411
2 mux2i_4_Y_028:2 0.861880823
3 mux2i_4_Y_028:3 0.861880823
4 mux2i_4_Y_028:4 0.861880823
5 mux2i_4_Y_028:5 0.861880823
6 mux2i_4_Y_028:6 0.861880823
7 mux2i_4_Y_028:7 0.861880823
8 mux2i_4_Y_028:8 0.861880823
9 mux2i_4_Y_028:9 0.861880823
10 mux2i_4_Y_028:10 0.861880823
11 mux2i_4_Y_028:11 0.861880823
12 mux2i_4_Y_028:12 0.861880823
13 mux2i_4_Y_028:13 0.861880823
14 mux2i_4_Y_028:14 0.861880823
15 mux2i_4_Y_028:15 0.861880823
16 mux2i_4_Y_028:16 0.861880823
17 mux2i_4_Y_028:17 0.861880823
18 mux2i_4_Y_028:18 0.861880823
19 mux2i_4_Y_028:19 0.861880823
20 mux2i_4_Y_028:20 0.861880823
21 mux2i_4_Y_028:21 0.861880823
22 mux2i_4_Y_028:22 0.861880823
23 mux2i_4_Y_028:23 0.861880823
24 mux2i_4_Y_028:24 0.861880823
25 mux2i_4_Y_028:25 0.861880823
26 mux2i_4_Y_028:26 1.25967197
27 mux2i_4_Y_028:27 0.82873156
28 mux2i_4_Y_028:28 0.82873156
29 mux2i_4_Y_028:29 0.82873156
30 mux2i_4_Y_028:30 0.82873156
31 mux2i_4_Y_028:31 0.82873156
32 mux2i_4_Y_028:32 0.82873156
33 mux2i_4_Y_028:33 0.82873156
34 mux2i_4_Y_028:34 0.82873156
35 mux2i_4_Y_028:35 0.82873156
36 mux2i_4_Y_028:36 0.82873156
37 mux2i_4_Y_028:37 0.82873156
38 mux2i_4_Y_028:38 0.82873156
39 mux2i_4_Y_028:39 1.24309734
40 mux2i_4_Y_028:40 0.82873156
41 mux2i_4_Y_028:41 0.82873156
42 mux2i_4_Y_028:42 0.82873156
43 mux2i_4_Y_028:43 0.82873156
44 mux2i_4_Y_028:44 0.82873156
45 mux2i_4_Y_028:45 0.82873156
46 mux2i_4_Y_028:46 0.82873156
47 mux2i_4_Y_028:47 0.82873156
48 mux2i_4_Y_028:48 0.82873156
49 mux2i_4_Y_028:49 0.82873156
50 mux2i_4_Y_028:50 0.82873156
51 mux2i_4_Y_028:51 0.82873156
52 mux2i_4_Y_028:52 0.41436578
53 mux2i_4_Y_028:53 0.82873156
54 mux2i_4_Y_028:54 0.82873156
55 mux2i_4_Y_028:55 0.82873156
56 mux2i_4_Y_028:56 0.82873156
57 mux2i_4_Y_028:57 0.82873156
58 mux2i_4_Y_028:58 0.82873156
59 mux2i_4_Y_028:59 0.82873156
60 mux2i_4_Y_028:60 0.82873156
61 mux2i_4_Y_028:61 0.82873156
62 mux2i_4_Y_028:62 0.82873156
63 mux2i_4_Y_028:63 0.82873156
64 mux2i_4_Y_028:64 0.82873156
65 mux2i_4_Y_028:65 0.41436578
66 mux2i_4_Y_028:66 0.82873156
67 mux2i_4_Y_028:67 0.82873156
68 mux2i_4_Y_028:68 0.82873156
69 mux2i_4_Y_028:69 0.82873156
70 mux2i_4_Y_028:70 0.82873156
71 mux2i_4_Y_028:71 0.82873156
72 mux2i_4_Y_028:72 0.82873156
73 mux2i_4_Y_028:73 0.82873156
74 mux2i_4_Y_028:74 0.82873156
75 mux2i_4_Y_028:75 0.82873156
76 mux2i_4_Y_028:76 0.82873156
77 mux2i_4_Y_028:77 0.82873156
78 mux2i_4_Y_028:78 1.24309734
79 mux2i_4_Y_028:79 0.82873156
80 mux2i_4_Y_028:80 0.82873156
81 mux2i_4_Y_028:81 0.82873156
82 mux2i_4_Y_028:82 0.82873156
83 mux2i_4_Y_028:83 0.82873156
84 mux2i_4_Y_028:84 0.82873156
85 mux2i_4_Y_028:85 0.82873156
86 mux2i_4_Y_028:86 0.82873156
87 mux2i_4_Y_028:87 0.82873156
88 mux2i_4_Y_028:88 0.82873156
89 mux2i_4_Y_028:89 0.82873156
90 mux2i_4_Y_028:90 0.82873156
91 mux2i_4_Y_028:91 0.41436578
92 mux2i_4_Y_028:92 0.82873156
93 mux2i_4_Y_028:93 0.82873156
94 mux2i_4_Y_028:94 0.82873156
95 mux2i_4_Y_028:95 0.82873156
96 mux2i_4_Y_028:96 0.82873156
97 mux2i_4_Y_028:97 0.82873156
98 mux2i_4_Y_028:98 0.82873156
99 mux2i_4_Y_028:99 0.82873156
100 mux2i_4_Y_028:100 0.82873156
101 mux2i_4_Y_028:101 0.82873156
102 mux2i_4_Y_028:102 0.82873156
103 mux2i_4_Y_028:103 0.82873156
104 mux2i_4_Y_028:104 0.41436578
*RES
1 u0:Y mux2i_4_Y_028:1 0
2 mux2i_4_Y_028:1 mux2i_4_Y_028:2 740.114982
3 mux2i_4_Y_028:2 mux2i_4_Y_028:3 740.114982
4 mux2i_4_Y_028:3 mux2i_4_Y_028:4 740.114982
5 mux2i_4_Y_028:4 mux2i_4_Y_028:5 740.114982
6 mux2i_4_Y_028:5 mux2i_4_Y_028:6 740.114982
7 mux2i_4_Y_028:6 mux2i_4_Y_028:7 740.114982
8 mux2i_4_Y_028:7 mux2i_4_Y_028:8 740.114982
9 mux2i_4_Y_028:8 mux2i_4_Y_028:9 740.114982
10 mux2i_4_Y_028:9 mux2i_4_Y_028:10 740.114982
11 mux2i_4_Y_028:10 mux2i_4_Y_028:11 740.114982
12 mux2i_4_Y_028:11 mux2i_4_Y_028:12 740.114982
13 mux2i_4_Y_028:12 mux2i_4_Y_028:13 740.114982
14 mux2i_4_Y_028:13 mux2i_4_Y_028:14 740.114982
15 mux2i_4_Y_028:14 mux2i_4_Y_028:15 740.114982
16 mux2i_4_Y_028:15 mux2i_4_Y_028:16 740.114982
17 mux2i_4_Y_028:16 mux2i_4_Y_028:17 740.114982
18 mux2i_4_Y_028:17 mux2i_4_Y_028:18 740.114982
19 mux2i_4_Y_028:18 mux2i_4_Y_028:19 740.114982
20 mux2i_4_Y_028:19 mux2i_4_Y_028:20 740.114982
21 mux2i_4_Y_028:20 mux2i_4_Y_028:21 740.114982
22 mux2i_4_Y_028:21 mux2i_4_Y_028:22 740.114982
23 mux2i_4_Y_028:22 mux2i_4_Y_028:23 740.114982
24 mux2i_4_Y_028:23 mux2i_4_Y_028:24 740.114982
25 mux2i_4_Y_028:24 mux2i_4_Y_028:25 740.114982
26 mux2i_4_Y_028:25 mux2i_4_Y_028:26 740.114982
27 mux2i_4_Y_028:26 mux2i_4_Y_028:27 711.649021
28 mux2i_4_Y_028:27 mux2i_4_Y_028:28 711.649021
29 mux2i_4_Y_028:28 mux2i_4_Y_028:29 711.649021
30 mux2i_4_Y_028:29 mux2i_4_Y_028:30 711.649021
31 mux2i_4_Y_028:30 mux2i_4_Y_028:31 711.649021
32 mux2i_4_Y_028:31 mux2i_4_Y_028:32 711.649021
33 mux2i_4_Y_028:32 mux2i_4_Y_028:33 711.649021
34 mux2i_4_Y_028:33 mux2i_4_Y_028:34 711.649021
35 mux2i_4_Y_028:34 mux2i_4_Y_028:35 711.649021
36 mux2i_4_Y_028:35 mux2i_4_Y_028:36 711.649021
37 mux2i_4_Y_028:36 mux2i_4_Y_028:37 711.649021
38 mux2i_4_Y_028:37 mux2i_4_Y_028:38 711.649021
39 mux2i_4_Y_028:38 mux2i_4_Y_028:39 711.649021
40 mux2i_4_Y_028:39 mux2i_4_Y_028:40 711.649021
41 mux2i_4_Y_028:40 mux2i_4_Y_028:41 711.649021
42 mux2i_4_Y_028:41 mux2i_4_Y_028:42 711.649021
43 mux2i_4_Y_028:42 mux2i_4_Y_028:43 711.649021
44 mux2i_4_Y_028:43 mux2i_4_Y_028:44 711.649021
45 mux2i_4_Y_028:44 mux2i_4_Y_028:45 711.649021
46 mux2i_4_Y_028:45 mux2i_4_Y_028:46 711.649021
47 mux2i_4_Y_028:46 mux2i_4_Y_028:47 711.649021
48 mux2i_4_Y_028:47 mux2i_4_Y_028:48 711.649021
49 mux2i_4_Y_028:48 mux2i_4_Y_028:49 711.649021
50 mux2i_4_Y_028:49 mux2i_4_Y_028:50 711.649021
51 mux2i_4_Y_028:50 mux2i_4_Y_028:51 711.649021
52 mux2i_4_Y_028:51 mux2i_4_Y_028:52 711.649021
53 mux2i_4_Y_028:52 u1:A 0
54 mux2i_4_Y_028:39 mux2i_4_Y_028:53 711.649021
55 mux2i_4_Y_028:53 mux2i_4_Y_028:54 711.649021
56 mux2i_4_Y_028:54 mux2i_4_Y_028:55 711.649021
57 mux2i_4_Y_028:55 mux2i_4_Y_028:56 711.649021
58 mux2i_4_Y_028:56 mux2i_4_Y_028:57 711.649021
59 mux2i_4_Y_028:57 mux2i_4_Y_028:58 711.649021
60 mux2i_4_Y_028:58 mux2i_4_Y_028:59 711.649021
61 mux2i_4_Y_028:59 mux2i_4_Y_028:60 711.649021
62 mux2i_4_Y_028:60 mux2i_4_Y_028:61 711.649021
63 mux2i_4_Y_028:61 mux2i_4_Y_028:62 711.649021
64 mux2i_4_Y_028:62 mux2i_4_Y_028:63 711.649021
65 mux2i_4_Y_028:63 mux2i_4_Y_028:64 711.649021
66 mux2i_4_Y_028:64 mux2i_4_Y_028:65 711.649021
67 mux2i_4_Y_028:65 u2:A 0
68 mux2i_4_Y_028:26 mux2i_4_Y_028:66 711.649021
69 mux2i_4_Y_028:66 mux2i_4_Y_028:67 711.649021
70 mux2i_4_Y_028:67 mux2i_4_Y_028:68 711.649021
71 mux2i_4_Y_028:68 mux2i_4_Y_028:69 711.649021
72 mux2i_4_Y_028:69 mux2i_4_Y_028:70 711.649021
73 mux2i_4_Y_028:70 mux2i_4_Y_028:71 711.649021
74 mux2i_4_Y_028:71 mux2i_4_Y_028:72 711.649021
75 mux2i_4_Y_028:72 mux2i_4_Y_028:73 711.649021
76 mux2i_4_Y_028:73 mux2i_4_Y_028:74 711.649021
77 mux2i_4_Y_028:74 mux2i_4_Y_028:75 711.649021
78 mux2i_4_Y_028:75 mux2i_4_Y_028:76 711.649021
79 mux2i_4_Y_028:76 mux2i_4_Y_028:77 711.649021
80 mux2i_4_Y_028:77 mux2i_4_Y_028:78 711.649021
81 mux2i_4_Y_028:78 mux2i_4_Y_028:79 711.649021
82 mux2i_4_Y_028:79 mux2i_4_Y_028:80 711.649021
83 mux2i_4_Y_028:80 mux2i_4_Y_028:81 711.649021
84 mux2i_4_Y_028:81 mux2i_4_Y_028:82 711.649021
85 mux2i_4_Y_028:82 mux2i_4_Y_028:83 711.649021
86 mux2i_4_Y_028:83 mux2i_4_Y_028:84 711.649021
87 mux2i_4_Y_028:84 mux2i_4_Y_028:85 711.649021
88 mux2i_4_Y_028:85 mux2i_4_Y_028:86 711.649021
89 mux2i_4_Y_028:86 mux2i_4_Y_028:87 711.649021
90 mux2i_4_Y_028:87 mux2i_4_Y_028:88 711.649021
91 mux2i_4_Y_028:88 mux2i_4_Y_028:89 711.649021
92 mux2i_4_Y_028:89 mux2i_4_Y_028:90 711.649021
93 mux2i_4_Y_028:90 mux2i_4_Y_028:91 711.649021
94 mux2i_4_Y_028:91 u3:A 0
95 mux2i_4_Y_028:78 mux2i_4_Y_028:92 711.649021
96 mux2i_4_Y_028:92 mux2i_4_Y_028:93 711.649021
97 mux2i_4_Y_028:93 mux2i_4_Y_028:94 711.649021
98 mux2i_4_Y_028:94 mux2i_4_Y_028:95 711.649021
99 mux2i_4_Y_028:95 mux2i_4_Y_028:96 711.649021
100 mux2i_4_Y_028:96 mux2i_4_Y_028:97 711.649021
101 mux2i_4_Y_028:97 mux2i_4_Y_028:98 711.649021
102 mux2i_4_Y_028:98 mux2i_4_Y_028:99 711.649021
103 mux2i_4_Y_028:99 mux2i_4_Y_028:100 711.649021
104 mux2i_4_Y_028:100 mux2i_4_Y_028:101 711.649021
105 mux2i_4_Y_028:101 mux2i_4_Y_028:102 711.649021
106 mux2i_4_Y_028:102 mux2i_4_Y_028:103 711.649021
107 mux2i_4_Y_028:103 mux2i_4_Y_028:104 711.649021
108 mux2i_4_Y_028:104 u4:B 0
*END
