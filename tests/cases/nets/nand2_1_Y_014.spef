// Written by abceff nets -seed 1
// Case net nand2_1_Y_014: nand2_1 Y driving a chain of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_014"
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

*D_NET nand2_1_Y_014 93.4057298
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_014:1 0.416989865
2 nand2_1_Y_014:2 0.833979731
3 nand2_1_Y_014:3 0.833979731
4 nand2_1_Y_014:4 0.833979731
5 nand2_1_Y_014:5 0.833979731
6 nand2_1_Y_014:6 0.833979731
7 nand2_1_Y_014:7 0.833979731
8 nand2_1_Y_014:8 0.833979731
9 nand2_1_Y_014:9 0.833979731
10 nand2_1_Y_014:10 0.833979731
11 nand2_1_Y_014:11 0.833979731
12 nand2_1_Y_014:12 0.833979731
13 nand2_1_Y_014:13 0.833979731
14 nand2_1_Y_014:14 0.833979731
15 nand2_1_Y_014:15 0.833979731
16 nand2_1_Y_014:16 0.833979731
17 nand2_1_Y_014:17 0.833979731
18 nand2_1_Y_014:18 0.833979731
19 nand2_1_Y_014:19 0.833979731
20 nand2_1_Y_014:20 0.833979731
21 nand2_1_Y_014:21 0.833979731
22 nand2_1_Y_014:22 0.833979731
23 nand2_1_Y_014:23 0.833979731
24 nand2_1_Y_014:24 0.833979731
25 nand2_1_Y_014:25 0.833979731
26 nand2_1_Y_014:26 0.833979731
27 nand2_1_Y_014:27 0.833979731
28 nand2_1_Y_014:28 0.833979731
29 nand2_1_Y_014:29 0.833979731
30 nand2_1_Y_014:30 0.833979731
31 nand2_1_Y_014:31 0.833979731
32 nand2_1_Y_014:32 0.833979731
33 nand2_1_Y_014:33 0.833979731
34 nand2_1_Y_014:34 0.833979731
35 nand2_1_Y_014:35 0.833979731
36 nand2_1_Y_014:36 0.833979731
37 nand2_1_Y_014:37 0.833979731
38 nand2_1_Y_014:38 0.833979731
39 nand2_1_Y_014:39 0.833979731
40 nand2_1_Y_014:40 0.833979731
41 nand2_1_Y_014:41 0.833979731
42 nand2_1_Y_014:42 0.833979731
43 nand2_1_Y_014:43 0.833979731
44 nand2_1_Y_014:44 0.833979731
45 nand2_1_Y_014:45 0.833979731
46 nand2_1_Y_014:46 0.833979731
47 nand2_1_Y_014:47 0.833979731
48 nand2_1_Y_014:48 0.833979731
49 nand2_1_Y_014:49 0.833979731
50 nand2_1_Y_014:50 0.833979731
51 nand2_1_Y_014:51 0.833979731
52 nand2_1_Y_014:52 0.833979731
53 nand2_1_Y_014:53 0.833979731
54 nand2_1_Y_014:54 0.833979731
55 nand2_1_Y_014:55 0.833979731
56 nand2_1_Y_014:56 0.833979731
57 nand2_1_Y_014:57 0.833979731
58 nand2_1_Y_014:58 0.833979731
59 nand2_1_Y_014:59 0.833979731
60 nand2_1_Y_014:60 0.833979731
61 nand2_1_Y_014:61 0.833979731
62 nand2_1_Y_014:62 0.833979731
63 nand2_1_Y_014:63 0.833979731
64 nand2_1_Y_014:64 0.833979731
65 nand2_1_Y_014:65 0.833979731
66 nand2_1_Y_014:66 0.833979731
67 nand2_1_Y_014:67 0.833979731
68 nand2_1_Y_014:68 0.833979731
69 nand2_1_Y_014:69 0.833979731
70 nand2_1_Y_014:70 0.833979731
71 nand2_1_Y_014:71 0.833979731
72 nand2_1_Y_014:72 0.833979731
73 nand2_1_Y_014:73 0.833979731
74 nand2_1_Y_014:74 0.833979731
75 nand2_1_Y_014:75 0.833979731
76 nand2_1_Y_014:76 0.833979731
77 nand2_1_Y_014:77 0.833979731
78 nand2_1_Y_014:78 0.833979731
79 nand2_1_Y_014:79 0.833979731
80 nand2_1_Y_014:80 0.833979731
81 nand2_1_Y_014:81 0.833979731
82 nand2_1_Y_014:82 0.833979731
83 nand2_1_Y_014:83 0.833979731
84 nand2_1_Y_014:84 0.833979731
85 nand2_1_Y_014:85 0.833979731
86 nand2_1_Y_014:86 0.833979731
87 nand2_1_Y_014:87 0.833979731
88 nand2_1_Y_014:88 0.833979731
89 nand2_1_Y_014:89 0.833979731
90 nand2_1_Y_014:90 0.833979731
91 nand2_1_Y_014:91 0.833979731
92 nand2_1_Y_014:92 0.833979731
93 nand2_1_Y_014:93 0.833979731
94 nand2_1_Y_014:94 0.833979731
95 nand2_1_Y_014:95 0.833979731
96 nand2_1_Y_014:96 0.833979731
97 nand2_1_Y_014:97 0.833979731
98 nand2_1_Y_014:98 0.833979731
99 nand2_1_Y_014:99 0.833979731
100 nand2_1_Y_014:100 0.833979731
101 nand2_1_Y_014:101 0.833979731
102 nand2_1_Y_014:102 0.833979731
103 nand2_1_Y_014:103 0.833979731
104 nand2_1_Y_014:104 0.833979731
105 nand2_1_Y_014:105 0.833979731
106 nand2_1_Y_014:106 0.833979731
107 nand2_1_Y_014:107 0.833979731
108 nand2_1_Y_014:108 0.833979731
109 nand2_1_Y_014:109 0.833979731
110 nand2_1_Y_014:110 0.833979731
111 nand2_1_Y_014:111 0.833979731
112 nand2_1_Y_014:112 0.833979731
113 nand2_1_Y_014:113 0.416989865
*RES
1 u0:Y nand2_1_Y_014:1 0
2 nand2_1_Y_014:1 nand2_1_Y_014:2 716.155734
3 nand2_1_Y_014:2 nand2_1_Y_014:3 716.155734
4 nand2_1_Y_014:3 nand2_1_Y_014:4 716.155734
5 nand2_1_Y_014:4 nand2_1_Y_014:5 716.155734
6 nand2_1_Y_014:5 nand2_1_Y_014:6 716.155734
7 nand2_1_Y_014:6 nand2_1_Y_014:7 716.155734
8 nand2_1_Y_014:7 nand2_1_Y_014:8 716.155734
9 nand2_1_Y_014:8 nand2_1_Y_014:9 716.155734
10 nand2_1_Y_014:9 nand2_1_Y_014:10 716.155734
11 nand2_1_Y_014:10 nand2_1_Y_014:11 716.155734
12 nand2_1_Y_014:11 nand2_1_Y_014:12 716.155734
13 nand2_1_Y_014:12 nand2_1_Y_014:13 716.155734
14 nand2_1_Y_014:13 nand2_1_Y_014:14 716.155734
15 nand2_1_Y_014:14 nand2_1_Y_014:15 716.155734
16 nand2_1_Y_014:15 u1:B 0
17 nand2_1_Y_014:15 nand2_1_Y_014:16 716.155734
18 nand2_1_Y_014:16 nand2_1_Y_014:17 716.155734
19 nand2_1_Y_014:17 nand2_1_Y_014:18 716.155734
20 nand2_1_Y_014:18 nand2_1_Y_014:19 716.155734
21 nand2_1_Y_014:19 nand2_1_Y_014:20 716.155734
22 nand2_1_Y_014:20 nand2_1_Y_014:21 716.155734
23 nand2_1_Y_014:21 nand2_1_Y_014:22 716.155734
24 nand2_1_Y_014:22 nand2_1_Y_014:23 716.155734
25 nand2_1_Y_014:23 nand2_1_Y_014:24 716.155734
26 nand2_1_Y_014:24 nand2_1_Y_014:25 716.155734
27 nand2_1_Y_014:25 nand2_1_Y_014:26 716.155734
28 nand2_1_Y_014:26 nand2_1_Y_014:27 716.155734
29 nand2_1_Y_014:27 nand2_1_Y_014:28 716.155734
30 nand2_1_Y_014:28 nand2_1_Y_014:29 716.155734
31 nand2_1_Y_014:29 u2:B 0
32 nand2_1_Y_014:29 nand2_1_Y_014:30 716.155734
33 nand2_1_Y_014:30 nand2_1_Y_014:31 716.155734
34 nand2_1_Y_014:31 nand2_1_Y_014:32 716.155734
35 nand2_1_Y_014:32 nand2_1_Y_014:33 716.155734
36 nand2_1_Y_014:33 nand2_1_Y_014:34 716.155734
37 nand2_1_Y_014:34 nand2_1_Y_014:35 716.155734
38 nand2_1_Y_014:35 nand2_1_Y_014:36 716.155734
39 nand2_1_Y_014:36 nand2_1_Y_014:37 716.155734
40 nand2_1_Y_014:37 nand2_1_Y_014:38 716.155734
41 nand2_1_Y_014:38 nand2_1_Y_014:39 716.155734
42 nand2_1_Y_014:39 nand2_1_Y_014:40 716.155734
43 nand2_1_Y_014:40 nand2_1_Y_014:41 716.155734
44 nand2_1_Y_014:41 nand2_1_Y_014:42 716.155734
45 nand2_1_Y_014:42 nand2_1_Y_014:43 716.155734
46 nand2_1_Y_014:43 u3:B 0
47 nand2_1_Y_014:43 nand2_1_Y_014:44 716.155734
48 nand2_1_Y_014:44 nand2_1_Y_014:45 716.155734
49 nand2_1_Y_014:45 nand2_1_Y_014:46 716.155734
50 nand2_1_Y_014:46 nand2_1_Y_014:47 716.155734
51 nand2_1_Y_014:47 nand2_1_Y_014:48 716.155734
52 nand2_1_Y_014:48 nand2_1_Y_014:49 716.155734
53 nand2_1_Y_014:49 nand2_1_Y_014:50 716.155734
54 nand2_1_Y_014:50 nand2_1_Y_014:51 716.155734
55 nand2_1_Y_014:51 nand2_1_Y_014:52 716.155734
56 nand2_1_Y_014:52 nand2_1_Y_014:53 716.155734
57 nand2_1_Y_014:53 nand2_1_Y_014:54 716.155734
58 nand2_1_Y_014:54 nand2_1_Y_014:55 716.155734
59 nand2_1_Y_014:55 nand2_1_Y_014:56 716.155734
60 nand2_1_Y_014:56 nand2_1_Y_014:57 716.155734
61 nand2_1_Y_014:57 u4:B 0
62 nand2_1_Y_014:57 nand2_1_Y_014:58 716.155734
63 nand2_1_Y_014:58 nand2_1_Y_014:59 716.155734
64 nand2_1_Y_014:59 nand2_1_Y_014:60 716.155734
65 nand2_1_Y_014:60 nand2_1_Y_014:61 716.155734
66 nand2_1_Y_014:61 nand2_1_Y_014:62 716.155734
67 nand2_1_Y_014:62 nand2_1_Y_014:63 716.155734
68 nand2_1_Y_014:63 nand2_1_Y_014:64 716.155734
69 nand2_1_Y_014:64 nand2_1_Y_014:65 716.155734
70 nand2_1_Y_014:65 nand2_1_Y_014:66 716.155734
71 nand2_1_Y_014:66 nand2_1_Y_014:67 716.155734
72 nand2_1_Y_014:67 nand2_1_Y_014:68 716.155734
73 nand2_1_Y_014:68 nand2_1_Y_014:69 716.155734
74 nand2_1_Y_014:69 nand2_1_Y_014:70 716.155734
75 nand2_1_Y_014:70 nand2_1_Y_014:71 716.155734
76 nand2_1_Y_014:71 u5:B 0
77 nand2_1_Y_014:71 nand2_1_Y_014:72 716.155734
78 nand2_1_Y_014:72 nand2_1_Y_014:73 716.155734
79 nand2_1_Y_014:73 nand2_1_Y_014:74 716.155734
80 nand2_1_Y_014:74 nand2_1_Y_014:75 716.155734
81 nand2_1_Y_014:75 nand2_1_Y_014:76 716.155734
82 nand2_1_Y_014:76 nand2_1_Y_014:77 716.155734
83 nand2_1_Y_014:77 nand2_1_Y_014:78 716.155734
84 nand2_1_Y_014:78 nand2_1_Y_014:79 716.155734
85 nand2_1_Y_014:79 nand2_1_Y_014:80 716.155734
86 nand2_1_Y_014:80 nand2_1_Y_014:81 716.155734
87 nand2_1_Y_014:81 nand2_1_Y_014:82 716.155734
88 nand2_1_Y_014:82 nand2_1_Y_014:83 716.155734
89 nand2_1_Y_014:83 nand2_1_Y_014:84 716.155734
90 nand2_1_Y_014:84 nand2_1_Y_014:85 716.155734
91 nand2_1_Y_014:85 u6:B 0
92 nand2_1_Y_014:85 nand2_1_Y_014:86 716.155734
93 nand2_1_Y_014:86 nand2_1_Y_014:87 716.155734
94 nand2_1_Y_014:87 nand2_1_Y_014:88 716.155734
95 nand2_1_Y_014:88 nand2_1_Y_014:89 716.155734
96 nand2_1_Y_014:89 nand2_1_Y_014:90 716.155734
97 nand2_1_Y_014:90 nand2_1_Y_014:91 716.155734
98 nand2_1_Y_014:91 nand2_1_Y_014:92 716.155734
99 nand2_1_Y_014:92 nand2_1_Y_014:93 716.155734
100 nand2_1_Y_014:93 nand2_1_Y_014:94 716.155734
101 nand2_1_Y_014:94 nand2_1_Y_014:95 716.155734
102 nand2_1_Y_014:95 nand2_1_Y_014:96 716.155734
103 nand2_1_Y_014:96 nand2_1_Y_014:97 716.155734
104 nand2_1_Y_014:97 nand2_1_Y_014:98 716.155734
105 nand2_1_Y_014:98 nand2_1_Y_014:99 716.155734
106 nand2_1_Y_014:99 u7:A 0
107 nand2_1_Y_014:99 nand2_1_Y_014:100 716.155734
108 nand2_1_Y_014:100 nand2_1_Y_014:101 716.155734
109 nand2_1_Y_014:101 nand2_1_Y_014:102 716.155734
110 nand2_1_Y_014:102 nand2_1_Y_014:103 716.155734
111 nand2_1_Y_014:103 nand2_1_Y_014:104 716.155734
112 nand2_1_Y_014:104 nand2_1_Y_014:105 716.155734
113 nand2_1_Y_014:105 nand2_1_Y_014:106 716.155734
114 nand2_1_Y_014:106 nand2_1_Y_014:107 716.155734
115 nand2_1_Y_014:107 nand2_1_Y_014:108 716.155734
116 nand2_1_Y_014:108 nand2_1_Y_014:109 716.155734
117 nand2_1_Y_014:109 nand2_1_Y_014:110 716.155734
118 nand2_1_Y_014:110 nand2_1_Y_014:111 716.155734
119 nand2_1_Y_014:111 nand2_1_Y_014:112 716.155734
120 nand2_1_Y_014:112 nand2_1_Y_014:113 716.155734
121 nand2_1_Y_014:113 u8:B 0
*END
