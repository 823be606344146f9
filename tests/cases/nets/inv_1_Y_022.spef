// Written by abceff nets -seed 1
// Case net inv_1_Y_022: inv_1 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_022"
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

*D_NET inv_1_Y_022 91.0721152
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_022:1 1.75138683
2 inv_1_Y_022:2 0.875693415
3 inv_1_Y_022:3 0.875693415
4 inv_1_Y_022:4 0.875693415
5 inv_1_Y_022:5 0.875693415
6 inv_1_Y_022:6 0.875693415
7 inv_1_Y_022:7 0.875693415
8 inv_1_Y_022:8 0.875693415
9 inv_1_Y_022:9 0.875693415
10 inv_1_Y_022:10 0.875693415
11 inv_1_Y_022:11 0.875693415
12 inv_1_Y_022:12 0.875693415
13 inv_1_Y_022:13 0.875693415
14 inv_1_Y_022:14 0.875693415
15 inv_1_Y_022:15 0.875693415
16 inv_1_Y_022:16 0.875693415
17 inv_1_Y_022:17 0.875693415
18 inv_1_Y_022:18 0.875693415
19 inv_1_Y_022:19 0.875693415
20 inv_1_Y_022:20 0.875693415
21 inv_1_Y_022:21 0.875693415
22 inv_1_Y_022:22 0.875693415
23 inv_1_Y_022:23 0.875693415
24 inv_1_Y_022:24 0.875693415
25 inv_1_Y_022:25 0.875693415
26 inv_1_Y_022:26 0.875693415
27 inv_1_Y_022:27 0.437846708
28 inv_1_Y_022:28 0.875693415
29 inv_1_Y_022:29 0.875693415
30 inv_1_Y_022:30 0.875693415
31 inv_1_Y_022:31 0.875693415
32 inv_1_Y_022:32 0.875693415
33 inv_1_Y_022:33 0.875693415
34 inv_1_Y_022:34 0.875693415
35 inv_1_Y_022:35 0.875693415
36 inv_1_Y_022:36 0.875693415
37 inv_1_Y_022:37 0.875693415
38 inv_1_Y_022:38 0.875693415
39 inv_1_Y_022:39 0.875693415
40 inv_1_Y_022:40 0.875693415
41 inv_1_Y_022:41 0.875693415
42 inv_1_Y_022:42 0.875693415
43 inv_1_Y_022:43 0.875693415
44 inv_1_Y_022:44 0.875693415
45 inv_1_Y_022:45 0.875693415
46 inv_1_Y_022:46 0.875693415
47 inv_1_Y_022:47 0.875693415
48 inv_1_Y_022:48 0.875693415
49 inv_1_Y_022:49 0.875693415
50 inv_1_Y_022:50 0.875693415
51 inv_1_Y_022:51 0.875693415
52 inv_1_Y_022:52 0.875693415
53 inv_1_Y_022:53 0.437846708
54 inv_1_Y_022:54 0.875693415
55 inv_1_Y_022:55 0.875693415
56 inv_1_Y_022:56 0.875693415
57 inv_1_Y_022:57 0.875693415
58 inv_1_Y_022:58 0.875693415
59 inv_1_Y_022:59 0.875693415
60 inv_1_Y_022:60 0.875693415
61 inv_1_Y_022:61 0.875693415
62 inv_1_Y_022:62 0.875693415
63 inv_1_Y_022:63 0.875693415
64 inv_1_Y_022:64 0.875693415
65 inv_1_Y_022:65 0.875693415
66 inv_1_Y_022:66 0.875693415
67 inv_1_Y_022:67 0.875693415
68 inv_1_Y_022:68 0.875693415
69 inv_1_Y_022:69 0.875693415
70 inv_1_Y_022:70 0.875693415
71 inv_1_Y_022:71 0.875693415
72 inv_1_Y_022:72 0.875693415
73 inv_1_Y_022:73 0.875693415
74 inv_1_Y_022:74 0.875693415
75 inv_1_Y_022:75 0.875693415
76 inv_1_Y_022:76 0.875693415
77 inv_1_Y_022:77 0.875693415
78 inv_1_Y_022:78 0.875693415
79 inv_1_Y_022:79 0.437846708
80 inv_1_Y_022:80 0.875693415
81 inv_1_Y_022:81 0.875693415
82 inv_1_Y_022:82 0.875693415
83 inv_1_Y_022:83 0.875693415
84 inv_1_Y_022:84 0.875693415
85 inv_1_Y_022:85 0.875693415
86 inv_1_Y_022:86 0.875693415
87 inv_1_Y_022:87 0.875693415
88 inv_1_Y_022:88 0.875693415
89 inv_1_Y_022:89 0.875693415
90 inv_1_Y_022:90 0.875693415
91 inv_1_Y_022:91 0.875693415
92 inv_1_Y_022:92 0.875693415
93 inv_1_Y_022:93 0.875693415
94 inv_1_Y_022:94 0.875693415
95 inv_1_Y_022:95 0.875693415
96 inv_1_Y_022:96 0.875693415
97 inv_1_Y_022:97 0.875693415
98 inv_1_Y_022:98 0.875693415
99 inv_1_Y_022:99 0.875693415
100 inv_1_Y_022:100 0.875693415
101 inv_1_Y_022:101 0.875693415
102 inv_1_Y_022:102 0.875693415
103 inv_1_Y_022:103 0.875693415
104 inv_1_Y_022:104 0.875693415
105 inv_1_Y_022:105 0.437846708
*RES
1 u0:Y inv_1_Y_022:1 0
2 inv_1_Y_022:1 inv_1_Y_022:2 751.976142
3 inv_1_Y_022:2 inv_1_Y_022:3 751.976142
4 inv_1_Y_022:3 inv_1_Y_022:4 751.976142
5 inv_1_Y_022:4 inv_1_Y_022:5 751.976142
6 inv_1_Y_022:5 inv_1_Y_022:6 751.976142
7 inv_1_Y_022:6 inv_1_Y_022:7 751.976142
8 inv_1_Y_022:7 inv_1_Y_022:8 751.976142
9 inv_1_Y_022:8 inv_1_Y_022:9 751.976142
10 inv_1_Y_022:9 inv_1_Y_022:10 751.976142
11 inv_1_Y_022:10 inv_1_Y_022:11 751.976142
12 inv_1_Y_022:11 inv_1_Y_022:12 751.976142
13 inv_1_Y_022:12 inv_1_Y_022:13 751.976142
14 inv_1_Y_022:13 inv_1_Y_022:14 751.976142
15 inv_1_Y_022:14 inv_1_Y_022:15 751.976142
16 inv_1_Y_022:15 inv_1_Y_022:16 751.976142
17 inv_1_Y_022:16 inv_1_Y_022:17 751.976142
18 inv_1_Y_022:17 inv_1_Y_022:18 751.976142
19 inv_1_Y_022:18 inv_1_Y_022:19 751.976142
20 inv_1_Y_022:19 inv_1_Y_022:20 751.976142
21 inv_1_Y_022:20 inv_1_Y_022:21 751.976142
22 inv_1_Y_022:21 inv_1_Y_022:22 751.976142
23 inv_1_Y_022:22 inv_1_Y_022:23 751.976142
24 inv_1_Y_022:23 inv_1_Y_022:24 751.976142
25 inv_1_Y_022:24 inv_1_Y_022:25 751.976142
26 inv_1_Y_022:25 inv_1_Y_022:26 751.976142
27 inv_1_Y_022:26 inv_1_Y_022:27 751.976142
28 inv_1_Y_022:27 u1:B 0
29 inv_1_Y_022:1 inv_1_Y_022:28 751.976142
30 inv_1_Y_022:28 inv_1_Y_022:29 751.976142
31 inv_1_Y_022:29 inv_1_Y_022:30 751.976142
32 inv_1_Y_022:30 inv_1_Y_022:31 751.976142
33 inv_1_Y_022:31 inv_1_Y_022:32 751.976142
34 inv_1_Y_022:32 inv_1_Y_022:33 751.976142
35 inv_1_Y_022:33 inv_1_Y_022:34 751.976142
36 inv_1_Y_022:34 inv_1_Y_022:35 751.976142
37 inv_1_Y_022:35 inv_1_Y_022:36 751.976142
38 inv_1_Y_022:36 inv_1_Y_022:37 751.976142
39 inv_1_Y_022:37 inv_1_Y_022:38 751.976142
40 inv_1_Y_022:38 inv_1_Y_022:39 751.976142
41 inv_1_Y_022:39 inv_1_Y_022:40 751.976142
42 inv_1_Y_022:40 inv_1_Y_022:41 751.976142
43 inv_1_Y_022:41 inv_1_Y_022:42 751.976142
44 inv_1_Y_022:42 inv_1_Y_022:43 751.976142
45 inv_1_Y_022:43 inv_1_Y_022:44 751.976142
46 inv_1_Y_022:44 inv_1_Y_022:45 751.976142
47 inv_1_Y_022:45 inv_1_Y_022:46 751.976142
48 inv_1_Y_022:46 inv_1_Y_022:47 751.976142
49 inv_1_Y_022:47 inv_1_Y_022:48 751.976142
50 inv_1_Y_022:48 inv_1_Y_022:49 751.976142
51 inv_1_Y_022:49 inv_1_Y_022:50 751.976142
52 inv_1_Y_022:50 inv_1_Y_022:51 751.976142
53 inv_1_Y_022:51 inv_1_Y_022:52 751.976142
54 inv_1_Y_022:52 inv_1_Y_022:53 751.976142
55 inv_1_Y_022:53 u2:A 0
56 inv_1_Y_022:1 inv_1_Y_022:54 751.976142
57 inv_1_Y_022:54 inv_1_Y_022:55 751.976142
58 inv_1_Y_022:55 inv_1_Y_022:56 751.976142
59 inv_1_Y_022:56 inv_1_Y_022:57 751.976142
60 inv_1_Y_022:57 inv_1_Y_022:58 751.976142
61 inv_1_Y_022:58 inv_1_Y_022:59 751.976142
62 inv_1_Y_022:59 inv_1_Y_022:60 751.976142
63 inv_1_Y_022:60 inv_1_Y_022:61 751.976142
64 inv_1_Y_022:61 inv_1_Y_022:62 751.976142
65 inv_1_Y_022:62 inv_1_Y_022:63 751.976142
66 inv_1_Y_022:63 inv_1_Y_022:64 751.976142
67 inv_1_Y_022:64 inv_1_Y_022:65 751.976142
68 inv_1_Y_022:65 inv_1_Y_022:66 751.976142
69 inv_1_Y_022:66 inv_1_Y_022:67 751.976142
70 inv_1_Y_022:67 inv_1_Y_022:68 751.976142
71 inv_1_Y_022:68 inv_1_Y_022:69 751.976142
72 inv_1_Y_022:69 inv_1_Y_022:70 751.976142
73 inv_1_Y_022:70 inv_1_Y_022:71 751.976142
74 inv_1_Y_022:71 inv_1_Y_022:72 751.976142
75 inv_1_Y_022:72 inv_1_Y_022:73 751.976142
76 inv_1_Y_022:73 inv_1_Y_022:74 751.976142
77 inv_1_Y_022:74 inv_1_Y_022:75 751.976142
78 inv_1_Y_022:75 inv_1_Y_022:76 751.976142
79 inv_1_Y_022:76 inv_1_Y_022:77 751.976142
80 inv_1_Y_022:77 inv_1_Y_022:78 751.976142
81 inv_1_Y_022:78 inv_1_Y_022:79 751.976142
82 inv_1_Y_022:79 u3:A 0
83 inv_1_Y_022:1 inv_1_Y_022:80 751.976142
84 inv_1_Y_022:80 inv_1_Y_022:81 751.976142
85 inv_1_Y_022:81 inv_1_Y_022:82 751.976142
86 inv_1_Y_022:82 inv_1_Y_022:83 751.976142
87 inv_1_Y_022:83 inv_1_Y_022:84 751.976142
88 inv_1_Y_022:84 inv_1_Y_022:85 751.976142
89 inv_1_Y_022:85 inv_1_Y_022:86 751.976142
90 inv_1_Y_022:86 inv_1_Y_022:87 751.976142
91 inv_1_Y_022:87 inv_1_Y_022:88 751.976142
92 inv_1_Y_022:88 inv_1_Y_022:89 751.976142
93 inv_1_Y_022:89 inv_1_Y_022:90 751.976142
94 inv_1_Y_022:90 inv_1_Y_022:91 751.976142
95 inv_1_Y_022:91 inv_1_Y_022:92 751.976142
96 inv_1_Y_022:92 inv_1_Y_022:93 751.976142
97 inv_1_Y_022:93 inv_1_Y_022:94 751.976142
98 inv_1_Y_022:94 inv_1_Y_022:95 751.976142
99 inv_1_Y_022:95 inv_1_Y_022:96 751.976142
100 inv_1_Y_022:96 inv_1_Y_022:97 751.976142
101 inv_1_Y_022:97 inv_1_Y_022:98 751.976142
102 inv_1_Y_022:98 inv_1_Y_022:99 751.976142
103 inv_1_Y_022:99 inv_1_Y_022:100 751.976142
104 inv_1_Y_022:100 inv_1_Y_022:101 751.976142
105 inv_1_Y_022:101 inv_1_Y_022:102 751.976142
106 inv_1_Y_022:102 inv_1_Y_022:103 751.976142
107 inv_1_Y_022:103 inv_1_Y_022:104 751.976142
108 inv_1_Y_022:104 inv_1_Y_022:105 751.976142
109 inv_1_Y_022:105 u4:B 0
*END
