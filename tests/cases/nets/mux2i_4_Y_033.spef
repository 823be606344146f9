// Written by abceff nets -seed 1
// Case net mux2i_4_Y_033: mux2i_4 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_033"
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

*D_NET mux2i_4_Y_033 81.4025815
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_033:1 0.434147102
2 mux2i_4_Y_033:2 0.868294203
3 mux2i_4_Y_033:3 0.868294203
4 mux2i_4_Y_033:4 0.868294203
5 mux2i_4_Y_033:5 0.868294203
6 mux2i_4_Y_033:6 0.868294203
7 mux2i_4_Y_033:7 0.868294203
8 mux2i_4_Y_033:8 0.868294203
9 mux2i_4_Y_033:9 0.868294203
10 mux2i_4_Y_033:10 0.868294203
11 mux2i_4_Y_033:11 0.868294203
12 mux2i_4_Y_033:12 0.868294203
13 mux2i_4_Y_033:13 0.868294203
14 mux2i_4_Y_033:14 0.868294203
15 mux2i_4_Y_033:15 0.868294203
16 mux2i_4_Y_033:16 0.868294203
17 mux2i_4_Y_033:17 0.868294203
18 mux2i_4_Y_033:18 0.868294203
19 mux2i_4_Y_033:19 0.868294203
20 mux2i_4_Y_033:20 0.868294203
21 mux2i_4_Y_033:21 0.868294203
22 mux2i_4_Y_033:22 0.868294203
23 mux2i_4_Y_033:23 0.868294203
24 mux2i_4_Y_033:24 0.868294203
25 mux2i_4_Y_033:25 0.868294203
26 mux2i_4_Y_033:26 0.868294203
27 mux2i_4_Y_033:27 0.868294203
28 mux2i_4_Y_033:28 0.868294203
29 mux2i_4_Y_033:29 0.868294203
30 mux2i_4_Y_033:30 0.868294203
31 mux2i_4_Y_033:31 0.868294203
32 mux2i_4_Y_033:32 0.868294203
33 mux2i_4_Y_033:33 0.868294203
34 mux2i_4_Y_033:34 0.868294203
35 mux2i_4_Y_033:35 0.868294203
36 mux2i_4_Y_033:36 0.868294203
37 mux2i_4_Y_033:37 0.868294203
38 mux2i_4_Y_033:38 0.868294203
39 mux2i_4_Y_033:39 0.868294203
40 mux2i_4_Y_033:40 0.868294203
41 mux2i_4_Y_033:41 0.868294203
42 mux2i_4_Y_033:42 0.868294203
43 mux2i_4_Y_033:43 0.868294203
44 mux2i_4_Y_033:44 0.868294203
45 mux2i_4_Y_033:45 0.868294203
46 mux2i_4_Y_033:46 0.868294203
47 mux2i_4_Y_033:47 0.868294203
48 mux2i_4_Y_033:48 0.868294203
49 mux2i_4_Y_033:49 0.868294203
50 mux2i_4_Y_033:50 0.868294203
51 mux2i_4_Y_033:51 0.868294203
52 mux2i_4_Y_033:52 0.868294203
53 mux2i_4_Y_033:53 0.868294203
54 mux2i_4_Y_033:54 0.868294203
55 mux2i_4_Y_033:55 0.868294203
56 mux2i_4_Y_033:56 0.868294203
57 mux2i_4_Y_033:57 0.868294203
58 mux2i_4_Y_033:58 0.868294203
59 mux2i_4_Y_033:59 0.868294203
60 mux2i_4_Y_033:60 0.868294203
61 mux2i_4_Y_033:61 0.868294203
62 mux2i_4_Y_033:62 0.868294203
63 mux2i_4_Y_033:63 0.868294203
64 mux2i_4_Y_033:64 0.868294203
65 mux2i_4_Y_033:65 0.868294203
66 mux2i_4_Y_033:66 0.868294203
67 mux2i_4_Y_033:67 0.868294203
68 mux2i_4_Y_033:68 0.868294203
69 mux2i_4_Y_033:69 0.868294203
70 mux2i_4_Y_033:70 0.868294203
71 mux2i_4_Y_033:71 0.868294203
72 mux2i_4_Y_033:72 0.868294203
73 mux2i_4_Y_033:73 0.868294203
74 mux2i_4_Y_033:74 0.868294203
75 mux2i_4_Y_033:75 0.868294203
76 mux2i_4_Y_033:76 0.862581741
77 mux2i_4_Y_033:77 0.856869279
78 mux2i_4_Y_033:78 0.856869279
79 mux2i_4_Y_033:79 0.856869279
80 mux2i_4_Y_033:80 0.856869279
81 mux2i_4_Y_033:81 0.856869279
82 mux2i_4_Y_033:82 0.856869279
83 mux2i_4_Y_033:83 0.856869279
84 mux2i_4_Y_033:84 0.856869279
85 mux2i_4_Y_033:85 0.856869279
86 mux2i_4_Y_033:86 0.856869279
87 mux2i_4_Y_033:87 0.856869279
88 mux2i_4_Y_033:88 0.856869279
89 mux2i_4_Y_033:89 0.856869279
90 mux2i_4_Y_033:90 0.856869279
91 mux2i_4_Y_033:91 0.856869279
92 mux2i_4_Y_033:92 0.856869279
93 mux2i_4_Y_033:93 0.856869279
94 mux2i_4_Y_033:94 0.856869279
95 mux2i_4_Y_033:95 0.42843464
*RES
1 u0:Y mux2i_4_Y_033:1 0
2 mux2i_4_Y_033:1 mux2i_4_Y_033:2 745.622285
3 mux2i_4_Y_033:2 mux2i_4_Y_033:3 745.622285
4 mux2i_4_Y_033:3 mux2i_4_Y_033:4 745.622285
5 mux2i_4_Y_033:4 mux2i_4_Y_033:5 745.622285
6 mux2i_4_Y_033:5 mux2i_4_Y_033:6 745.622285
7 mux2i_4_Y_033:6 mux2i_4_Y_033:7 745.622285
8 mux2i_4_Y_033:7 mux2i_4_Y_033:8 745.622285
9 mux2i_4_Y_033:8 mux2i_4_Y_033:9 745.622285
10 mux2i_4_Y_033:9 mux2i_4_Y_033:10 745.622285
11 mux2i_4_Y_033:10 mux2i_4_Y_033:11 745.622285
12 mux2i_4_Y_033:11 mux2i_4_Y_033:12 745.622285
13 mux2i_4_Y_033:12 mux2i_4_Y_033:13 745.622285
14 mux2i_4_Y_033:13 mux2i_4_Y_033:14 745.622285
15 mux2i_4_Y_033:14 mux2i_4_Y_033:15 745.622285
16 mux2i_4_Y_033:15 mux2i_4_Y_033:16 745.622285
17 mux2i_4_Y_033:16 mux2i_4_Y_033:17 745.622285
18 mux2i_4_Y_033:17 mux2i_4_Y_033:18 745.622285
19 mux2i_4_Y_033:18 mux2i_4_Y_033:19 745.622285
20 mux2i_4_Y_033:19 mux2i_4_Y_033:20 745.622285
21 mux2i_4_Y_033:20 mux2i_4_Y_033:21 745.622285
22 mux2i_4_Y_033:21 mux2i_4_Y_033:22 745.622285
23 mux2i_4_Y_033:22 mux2i_4_Y_033:23 745.622285
24 mux2i_4_Y_033:23 mux2i_4_Y_033:24 745.622285
25 mux2i_4_Y_033:24 mux2i_4_Y_033:25 745.622285
26 mux2i_4_Y_033:25 mux2i_4_Y_033:26 745.622285
27 mux2i_4_Y_033:26 mux2i_4_Y_033:27 745.622285
28 mux2i_4_Y_033:27 mux2i_4_Y_033:28 745.622285
29 mux2i_4_Y_033:28 mux2i_4_Y_033:29 745.622285
30 mux2i_4_Y_033:29 mux2i_4_Y_033:30 745.622285
31 mux2i_4_Y_033:30 mux2i_4_Y_033:31 745.622285
32 mux2i_4_Y_033:31 mux2i_4_Y_033:32 745.622285
33 mux2i_4_Y_033:32 mux2i_4_Y_033:33 745.622285
34 mux2i_4_Y_033:33 mux2i_4_Y_033:34 745.622285
35 mux2i_4_Y_033:34 mux2i_4_Y_033:35 745.622285
36 mux2i_4_Y_033:35 mux2i_4_Y_033:36 745.622285
37 mux2i_4_Y_033:36 mux2i_4_Y_033:37 745.622285
38 mux2i_4_Y_033:37 mux2i_4_Y_033:38 745.622285
39 mux2i_4_Y_033:38 mux2i_4_Y_033:39 745.622285
40 mux2i_4_Y_033:39 mux2i_4_Y_033:40 745.622285
41 mux2i_4_Y_033:40 mux2i_4_Y_033:41 745.622285
42 mux2i_4_Y_033:41 mux2i_4_Y_033:42 745.622285
43 mux2i_4_Y_033:42 mux2i_4_Y_033:43 745.622285
44 mux2i_4_Y_033:43 mux2i_4_Y_033:44 745.622285
45 mux2i_4_Y_033:44 mux2i_4_Y_033:45 745.622285
46 mux2i_4_Y_033:45 mux2i_4_Y_033:46 745.622285
47 mux2i_4_Y_033:46 mux2i_4_Y_033:47 745.622285
48 mux2i_4_Y_033:47 mux2i_4_Y_033:48 745.622285
49 mux2i_4_Y_033:48 mux2i_4_Y_033:49 745.622285
50 mux2i_4_Y_033:49 mux2i_4_Y_033:50 745.622285
51 mux2i_4_Y_033:50 mux2i_4_Y_033:51 745.622285
52 mux2i_4_Y_033:51 mux2i_4_Y_033:52 745.622285
53 mux2i_4_Y_033:52 mux2i_4_Y_033:53 745.622285
54 mux2i_4_Y_033:53 mux2i_4_Y_033:54 745.622285
55 mux2i_4_Y_033:54 mux2i_4_Y_033:55 745.622285
56 mux2i_4_Y_033:55 mux2i_4_Y_033:56 745.622285
57 mux2i_4_Y_033:56 mux2i_4_Y_033:57 745.622285
58 mux2i_4_Y_033:57 mux2i_4_Y_033:58 745.622285
59 mux2i_4_Y_033:58 mux2i_4_Y_033:59 745.622285
60 mux2i_4_Y_033:59 mux2i_4_Y_033:60 745.622285
61 mux2i_4_Y_033:60 mux2i_4_Y_033:61 745.622285
62 mux2i_4_Y_033:61 mux2i_4_Y_033:62 745.622285
63 mux2i_4_Y_033:62 mux2i_4_Y_033:63 745.622285
64 mux2i_4_Y_033:63 mux2i_4_Y_033:64 745.622285
65 mux2i_4_Y_033:64 mux2i_4_Y_033:65 745.622285
66 mux2i_4_Y_033:65 mux2i_4_Y_033:66 745.622285
67 mux2i_4_Y_033:66 mux2i_4_Y_033:67 745.622285
68 mux2i_4_Y_033:67 mux2i_4_Y_033:68 745.622285
69 mux2i_4_Y_033:68 mux2i_4_Y_033:69 745.622285
70 mux2i_4_Y_033:69 mux2i_4_Y_033:70 745.622285
71 mux2i_4_Y_033:70 mux2i_4_Y_033:71 745.622285
72 mux2i_4_Y_033:71 mux2i_4_Y_033:72 745.622285
73 mux2i_4_Y_033:72 mux2i_4_Y_033:73 745.622285
74 mux2i_4_Y_033:73 mux2i_4_Y_033:74 745.622285
75 mux2i_4_Y_033:74 mux2i_4_Y_033:75 745.622285
76 mux2i_4_Y_033:75 mux2i_4_Y_033:76 745.622285
77 mux2i_4_Y_033:76 mux2i_4_Y_033:77 735.811465
78 mux2i_4_Y_033:77 mux2i_4_Y_033:78 735.811465
79 mux2i_4_Y_033:78 mux2i_4_Y_033:79 735.811465
80 mux2i_4_Y_033:79 mux2i_4_Y_033:80 735.811465
81 mux2i_4_Y_033:80 mux2i_4_Y_033:81 735.811465
82 mux2i_4_Y_033:81 mux2i_4_Y_033:82 735.811465
83 mux2i_4_Y_033:82 mux2i_4_Y_033:83 735.811465
84 mux2i_4_Y_033:83 mux2i_4_Y_033:84 735.811465
85 mux2i_4_Y_033:84 mux2i_4_Y_033:85 735.811465
86 mux2i_4_Y_033:85 mux2i_4_Y_033:86 735.811465
87 mux2i_4_Y_033:86 mux2i_4_Y_033:87 735.811465
88 mux2i_4_Y_033:87 mux2i_4_Y_033:88 735.811465
89 mux2i_4_Y_033:88 mux2i_4_Y_033:89 735.811465
90 mux2i_4_Y_033:89 mux2i_4_Y_033:90 735.811465
91 mux2i_4_Y_033:90 mux2i_4_Y_033:91 735.811465
92 mux2i_4_Y_033:91 mux2i_4_Y_033:92 735.811465
93 mux2i_4_Y_033:92 mux2i_4_Y_033:93 735.811465
94 mux2i_4_Y_033:93 mux2i_4_Y_033:94 735.811465
95 mux2i_4_Y_033:94 mux2i_4_Y_033:95 735.811465
96 mux2i_4_Y_033:95 u1:A 0
*END
