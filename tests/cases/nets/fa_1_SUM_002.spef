// Written by abceff nets -seed 1
// Case net fa_1_SUM_002: fa_1 SUM driving a chain of fanout 16 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_002"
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

*D_NET fa_1_SUM_002 76.4687953
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__nand3_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_002:1 0.398274975
2 fa_1_SUM_002:2 0.796549951
3 fa_1_SUM_002:3 0.796549951
4 fa_1_SUM_002:4 0.796549951
5 fa_1_SUM_002:5 0.796549951
6 fa_1_SUM_002:6 0.796549951
7 fa_1_SUM_002:7 0.796549951
8 fa_1_SUM_002:8 0.796549951
9 fa_1_SUM_002:9 0.796549951
10 fa_1_SUM_002:10 0.796549951
11 fa_1_SUM_002:11 0.796549951
12 fa_1_SUM_002:12 0.796549951
13 fa_1_SUM_002:13 0.796549951
14 fa_1_SUM_002:14 0.796549951
15 fa_1_SUM_002:15 0.796549951
16 fa_1_SUM_002:16 0.796549951
17 fa_1_SUM_002:17 0.796549951
18 fa_1_SUM_002:18 0.796549951
19 fa_1_SUM_002:19 0.796549951
20 fa_1_SUM_002:20 0.796549951
21 fa_1_SUM_002:21 0.796549951
22 fa_1_SUM_002:22 0.796549951
23 fa_1_SUM_002:23 0.796549951
24 fa_1_SUM_002:24 0.796549951
25 fa_1_SUM_002:25 0.796549951
26 fa_1_SUM_002:26 0.796549951
27 fa_1_SUM_002:27 0.796549951
28 fa_1_SUM_002:28 0.796549951
29 fa_1_SUM_002:29 0.796549951
30 fa_1_SUM_002:30 0.796549951
31 fa_1_SUM_002:31 0.796549951
32 fa_1_SUM_002:32 0.796549951
33 fa_1_SUM_002:33 0.796549951
34 fa_1_SUM_002:34 0.796549951
35 fa_1_SUM_002:35 0.796549951
36 fa_1_SUM_002:36 0.796549951
37 fa_1_SUM_002:37 0.796549951
38 fa_1_SUM_002:38 0.796549951
39 fa_1_SUM_002:39 0.796549951
40 fa_1_SUM_002:40 0.796549951
41 fa_1_SUM_002:41 0.796549951
42 fa_1_SUM_002:42 0.796549951
43 fa_1_SUM_002:43 0.796549951
44 fa_1_SUM_002:44 0.796549951
45 fa_1_SUM_002:45 0.796549951
46 fa_1_SUM_002:46 0.796549951
47 fa_1_SUM_002:47 0.796549951
48 fa_1_SUM_002:48 0.796549951
49 fa_1_SUM_002:49 0.796549951
50 fa_1_SUM_002:50 0.796549951
51 fa_1_SUM_002:51 0.796549951
52 fa_1_SUM_002:52 0.796549951
53 fa_1_SUM_002:53 0.796549951
54 fa_1_SUM_002:54 0.796549951
55 fa_1_SUM_002:55 0.796549951
56 fa_1_SUM_002:56 0.796549951
57 fa_1_SUM_002:57 0.796549951
58 fa_1_SUM_002:58 0.796549951
59 fa_1_SUM_002:59 0.796549951
60 fa_1_SUM_002:60 0.796549951
61 fa_1_SUM_002:61 0.796549951
62 fa_1_SUM_002:62 0.796549951
63 fa_1_SUM_002:63 0.796549951
64 fa_1_SUM_002:64 0.796549951
65 fa_1_SUM_002:65 0.796549951
66 fa_1_SUM_002:66 0.796549951
67 fa_1_SUM_002:67 0.796549951
68 fa_1_SUM_002:68 0.796549951
69 fa_1_SUM_002:69 0.796549951
70 fa_1_SUM_002:70 0.796549951
71 fa_1_SUM_002:71 0.796549951
72 fa_1_SUM_002:72 0.796549951
73 fa_1_SUM_002:73 0.796549951
74 fa_1_SUM_002:74 0.796549951
75 fa_1_SUM_002:75 0.796549951
76 fa_1_SUM_002:76 0.796549951
77 fa_1_SUM_002:77 0.796549951
78 fa_1_SUM_002:78 0.796549951
79 fa_1_SUM_002:79 0.796549951
80 fa_1_SUM_002:80 0.796549951
81 fa_1_SUM_002:81 0.796549951
82 fa_1_SUM_002:82 0.796549951
83 fa_1_SUM_002:83 0.796549951
84 fa_1_SUM_002:84 0.796549951
85 fa_1_SUM_002:85 0.796549951
86 fa_1_SUM_002:86 0.796549951
87 fa_1_SUM_002:87 0.796549951
88 fa_1_SUM_002:88 0.796549951
89 fa_1_SUM_002:89 0.796549951
90 fa_1_SUM_002:90 0.796549951
91 fa_1_SUM_002:91 0.796549951
92 fa_1_SUM_002:92 0.796549951
93 fa_1_SUM_002:93 0.796549951
94 fa_1_SUM_002:94 0.796549951
95 fa_1_SUM_002:95 0.796549951
96 fa_1_SUM_002:96 0.796549951
97 fa_1_SUM_002:97 0.398274975
*RES
1 u0:SUM fa_1_SUM_002:1 0
2 fa_1_SUM_002:1 fa_1_SUM_002:2 8.39249867
3 fa_1_SUM_002:2 fa_1_SUM_002:3 8.39249867
4 fa_1_SUM_002:3 fa_1_SUM_002:4 8.39249867
5 fa_1_SUM_002:4 fa_1_SUM_002:5 8.39249867
6 fa_1_SUM_002:5 fa_1_SUM_002:6 8.39249867
7 fa_1_SUM_002:6 fa_1_SUM_002:7 8.39249867
8 fa_1_SUM_002:7 u1:A 0
9 fa_1_SUM_002:7 fa_1_SUM_002:8 8.39249867
10 fa_1_SUM_002:8 fa_1_SUM_002:9 8.39249867
11 fa_1_SUM_002:9 fa_1_SUM_002:10 8.39249867
12 fa_1_SUM_002:10 fa_1_SUM_002:11 8.39249867
13 fa_1_SUM_002:11 fa_1_SUM_002:12 8.39249867
14 fa_1_SUM_002:12 fa_1_SUM_002:13 8.39249867
15 fa_1_SUM_002:13 u2:A 0
16 fa_1_SUM_002:13 fa_1_SUM_002:14 8.39249867
17 fa_1_SUM_002:14 fa_1_SUM_002:15 8.39249867
18 fa_1_SUM_002:15 fa_1_SUM_002:16 8.39249867
19 fa_1_SUM_002:16 fa_1_SUM_002:17 8.39249867
20 fa_1_SUM_002:17 fa_1_SUM_002:18 8.39249867
21 fa_1_SUM_002:18 fa_1_SUM_002:19 8.39249867
22 fa_1_SUM_002:19 u3:B 0
23 fa_1_SUM_002:19 fa_1_SUM_002:20 8.39249867
24 fa_1_SUM_002:20 fa_1_SUM_002:21 8.39249867
25 fa_1_SUM_002:21 fa_1_SUM_002:22 8.39249867
26 fa_1_SUM_002:22 fa_1_SUM_002:23 8.39249867
27 fa_1_SUM_002:23 fa_1_SUM_002:24 8.39249867
28 fa_1_SUM_002:24 fa_1_SUM_002:25 8.39249867
29 fa_1_SUM_002:25 u4:A 0
30 fa_1_SUM_002:25 fa_1_SUM_002:26 8.39249867
31 fa_1_SUM_002:26 fa_1_SUM_002:27 8.39249867
32 fa_1_SUM_002:27 fa_1_SUM_002:28 8.39249867
33 fa_1_SUM_002:28 fa_1_SUM_002:29 8.39249867
34 fa_1_SUM_002:29 fa_1_SUM_002:30 8.39249867
35 fa_1_SUM_002:30 fa_1_SUM_002:31 8.39249867
36 fa_1_SUM_002:31 u5:B 0
37 fa_1_SUM_002:31 fa_1_SUM_002:32 8.39249867
38 fa_1_SUM_002:32 fa_1_SUM_002:33 8.39249867
39 fa_1_SUM_002:33 fa_1_SUM_002:34 8.39249867
40 fa_1_SUM_002:34 fa_1_SUM_002:35 8.39249867
41 fa_1_SUM_002:35 fa_1_SUM_002:36 8.39249867
42 fa_1_SUM_002:36 fa_1_SUM_002:37 8.39249867
43 fa_1_SUM_002:37 u6:B 0
44 fa_1_SUM_002:37 fa_1_SUM_002:38 8.39249867
45 fa_1_SUM_002:38 fa_1_SUM_002:39 8.39249867
46 fa_1_SUM_002:39 fa_1_SUM_002:40 8.39249867
47 fa_1_SUM_002:40 fa_1_SUM_002:41 8.39249867
48 fa_1_SUM_002:41 fa_1_SUM_002:42 8.39249867
49 fa_1_SUM_002:42 fa_1_SUM_002:43 8.39249867
50 fa_1_SUM_002:43 u7:B 0
51 fa_1_SUM_002:43 fa_1_SUM_002:44 8.39249867
52 fa_1_SUM_002:44 fa_1_SUM_002:45 8.39249867
53 fa_1_SUM_002:45 fa_1_SUM_002:46 8.39249867
54 fa_1_SUM_002:46 fa_1_SUM_002:47 8.39249867
55 fa_1_SUM_002:47 fa_1_SUM_002:48 8.39249867
56 fa_1_SUM_002:48 fa_1_SUM_002:49 8.39249867
57 fa_1_SUM_002:49 u8:B 0
58 fa_1_SUM_002:49 fa_1_SUM_002:50 8.39249867
59 fa_1_SUM_002:50 fa_1_SUM_002:51 8.39249867
60 fa_1_SUM_002:51 fa_1_SUM_002:52 8.39249867
61 fa_1_SUM_002:52 fa_1_SUM_002:53 8.39249867
62 fa_1_SUM_002:53 fa_1_SUM_002:54 8.39249867
63 fa_1_SUM_002:54 fa_1_SUM_002:55 8.39249867
64 fa_1_SUM_002:55 u9:B 0
65 fa_1_SUM_002:55 fa_1_SUM_002:56 8.39249867
66 fa_1_SUM_002:56 fa_1_SUM_002:57 8.39249867
67 fa_1_SUM_002:57 fa_1_SUM_002:58 8.39249867
68 fa_1_SUM_002:58 fa_1_SUM_002:59 8.39249867
69 fa_1_SUM_002:59 fa_1_SUM_002:60 8.39249867
70 fa_1_SUM_002:60 fa_1_SUM_002:61 8.39249867
71 fa_1_SUM_002:61 u10:A 0
72 fa_1_SUM_002:61 fa_1_SUM_002:62 8.39249867
73 fa_1_SUM_002:62 fa_1_SUM_002:63 8.39249867
74 fa_1_SUM_002:63 fa_1_SUM_002:64 8.39249867
75 fa_1_SUM_002:64 fa_1_SUM_002:65 8.39249867
76 fa_1_SUM_002:65 fa_1_SUM_002:66 8.39249867
77 fa_1_SUM_002:66 fa_1_SUM_002:67 8.39249867
78 fa_1_SUM_002:67 u11:B 0
79 fa_1_SUM_002:67 fa_1_SUM_002:68 8.39249867
80 fa_1_SUM_002:68 fa_1_SUM_002:69 8.39249867
81 fa_1_SUM_002:69 fa_1_SUM_002:70 8.39249867
82 fa_1_SUM_002:70 fa_1_SUM_002:71 8.39249867
83 fa_1_SUM_002:71 fa_1_SUM_002:72 8.39249867
84 fa_1_SUM_002:72 fa_1_SUM_002:73 8.39249867
85 fa_1_SUM_002:73 u12:A 0
86 fa_1_SUM_002:73 fa_1_SUM_002:74 8.39249867
87 fa_1_SUM_002:74 fa_1_SUM_002:75 8.39249867
88 fa_1_SUM_002:75 fa_1_SUM_002:76 8.39249867
89 fa_1_SUM_002:76 fa_1_SUM_002:77 8.39249867
90 fa_1_SUM_002:77 fa_1_SUM_002:78 8.39249867
91 fa_1_SUM_002:78 fa_1_SUM_002:79 8.39249867
92 fa_1_SUM_002:79 u13:A 0
93 fa_1_SUM_002:79 fa_1_SUM_002:80 8.39249867
94 fa_1_SUM_002:80 fa_1_SUM_002:81 8.39249867
95 fa_1_SUM_002:81 fa_1_SUM_002:82 8.39249867
96 fa_1_SUM_002:82 fa_1_SUM_002:83 8.39249867
97 fa_1_SUM_002:83 fa_1_SUM_002:84 8.39249867
98 fa_1_SUM_002:84 fa_1_SUM_002:85 8.39249867
99 fa_1_SUM_002:85 u14:A 0
100 fa_1_SUM_002:85 fa_1_SUM_002:86 8.39249867
101 fa_1_SUM_002:86 fa_1_SUM_002:87 8.39249867
102 fa_1_SUM_002:87 fa_1_SUM_002:88 8.39249867
103 fa_1_SUM_002:88 fa_1_SUM_002:89 8.39249867
104 fa_1_SUM_002:89 fa_1_SUM_002:90 8.39249867
105 fa_1_SUM_002:90 fa_1_SUM_002:91 8.39249867
106 fa_1_SUM_002:91 u15:B 0
107 fa_1_SUM_002:91 fa_1_SUM_002:92 8.39249867
108 fa_1_SUM_002:92 fa_1_SUM_002:93 8.39249867
109 fa_1_SUM_002:93 fa_1_SUM_002:94 8.39249867
110 fa_1_SUM_002:94 fa_1_SUM_002:95 8.39249867
111 fa_1_SUM_002:95 fa_1_SUM_002:96 8.39249867
112 fa_1_SUM_002:96 fa_1_SUM_002:97 8.39249867
113 fa_1_SUM_002:97 u16:A 0
*END
