// Written by abceff nets -seed 1
// Case net fa_1_COUT_015: fa_1 COUT driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_015"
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

*D_NET fa_1_COUT_015 82.0022781
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_015:1 0.436182331
2 fa_1_COUT_015:2 0.872364661
3 fa_1_COUT_015:3 0.872364661
4 fa_1_COUT_015:4 0.872364661
5 fa_1_COUT_015:5 0.872364661
6 fa_1_COUT_015:6 0.872364661
7 fa_1_COUT_015:7 0.872364661
8 fa_1_COUT_015:8 0.872364661
9 fa_1_COUT_015:9 0.872364661
10 fa_1_COUT_015:10 0.872364661
11 fa_1_COUT_015:11 0.872364661
12 fa_1_COUT_015:12 0.872364661
13 fa_1_COUT_015:13 0.872364661
14 fa_1_COUT_015:14 0.872364661
15 fa_1_COUT_015:15 0.872364661
16 fa_1_COUT_015:16 0.872364661
17 fa_1_COUT_015:17 0.872364661
18 fa_1_COUT_015:18 0.872364661
19 fa_1_COUT_015:19 0.872364661
20 fa_1_COUT_015:20 0.872364661
21 fa_1_COUT_015:21 0.872364661
22 fa_1_COUT_015:22 0.872364661
23 fa_1_COUT_015:23 0.872364661
24 fa_1_COUT_015:24 0.872364661
25 fa_1_COUT_015:25 0.872364661
26 fa_1_COUT_015:26 0.872364661
27 fa_1_COUT_015:27 0.872364661
28 fa_1_COUT_015:28 0.872364661
29 fa_1_COUT_015:29 0.872364661
30 fa_1_COUT_015:30 0.872364661
31 fa_1_COUT_015:31 0.872364661
32 fa_1_COUT_015:32 0.872364661
33 fa_1_COUT_015:33 0.872364661
34 fa_1_COUT_015:34 0.872364661
35 fa_1_COUT_015:35 0.872364661
36 fa_1_COUT_015:36 0.872364661
37 fa_1_COUT_015:37 0.872364661
38 fa_1_COUT_015:38 0.872364661
39 fa_1_COUT_015:39 0.872364661
40 fa_1_COUT_015:40 0.872364661
41 fa_1_COUT_015:41 0.872364661
42 fa_1_COUT_015:42 0.872364661
43 fa_1_COUT_015:43 0.872364661
44 fa_1_COUT_015:44 0.872364661
45 fa_1_COUT_015:45 0.872364661
46 fa_1_COUT_015:46 0.872364661
47 fa_1_COUT_015:47 0.872364661
48 fa_1_COUT_015:48 0.872364661
49 fa_1_COUT_015:49 0.872364661
50 fa_1_COUT_015:50 0.872364661
51 fa_1_COUT_015:51 0.872364661
52 fa_1_COUT_015:52 0.872364661
53 fa_1_COUT_015:53 0.872364661
54 fa_1_COUT_015:54 0.872364661
55 fa_1_COUT_015:55 0.872364661
56 fa_1_COUT_015:56 0.872364661
57 fa_1_COUT_015:57 0.872364661
58 fa_1_COUT_015:58 0.872364661
59 fa_1_COUT_015:59 0.872364661
60 fa_1_COUT_015:60 0.872364661
61 fa_1_COUT_015:61 0.872364661
62 fa_1_COUT_015:62 0.872364661
63 fa_1_COUT_015:63 0.872364661
64 fa_1_COUT_015:64 0.872364661
65 fa_1_COUT_015:65 0.872364661
66 fa_1_COUT_015:66 0.872364661
67 fa_1_COUT_015:67 0.872364661
68 fa_1_COUT_015:68 0.872364661
69 fa_1_COUT_015:69 0.872364661
70 fa_1_COUT_015:70 0.872364661
71 fa_1_COUT_015:71 0.872364661
72 fa_1_COUT_015:72 0.872364661
73 fa_1_COUT_015:73 0.872364661
74 fa_1_COUT_015:74 0.872364661
75 fa_1_COUT_015:75 0.872364661
76 fa_1_COUT_015:76 0.872364661
77 fa_1_COUT_015:77 0.872364661
78 fa_1_COUT_015:78 0.872364661
79 fa_1_COUT_015:79 0.872364661
80 fa_1_COUT_015:80 0.872364661
81 fa_1_COUT_015:81 0.872364661
82 fa_1_COUT_015:82 0.872364661
83 fa_1_COUT_015:83 0.872364661
84 fa_1_COUT_015:84 0.872364661
85 fa_1_COUT_015:85 0.872364661
86 fa_1_COUT_015:86 0.872364661
87 fa_1_COUT_015:87 0.872364661
88 fa_1_COUT_015:88 0.872364661
89 fa_1_COUT_015:89 0.872364661
90 fa_1_COUT_015:90 0.872364661
91 fa_1_COUT_015:91 0.872364661
92 fa_1_COUT_015:92 0.872364661
93 fa_1_COUT_015:93 0.872364661
94 fa_1_COUT_015:94 0.872364661
95 fa_1_COUT_015:95 0.436182331
*RES
1 u0:COUT fa_1_COUT_015:1 0
2 fa_1_COUT_015:1 fa_1_COUT_015:2 749.117672
3 fa_1_COUT_015:2 fa_1_COUT_015:3 749.117672
4 fa_1_COUT_015:3 fa_1_COUT_015:4 749.117672
5 fa_1_COUT_015:4 fa_1_COUT_015:5 749.117672
6 fa_1_COUT_015:5 fa_1_COUT_015:6 749.117672
7 fa_1_COUT_015:6 fa_1_COUT_015:7 749.117672
8 fa_1_COUT_015:7 fa_1_COUT_015:8 749.117672
9 fa_1_COUT_015:8 fa_1_COUT_015:9 749.117672
10 fa_1_COUT_015:9 fa_1_COUT_015:10 749.117672
11 fa_1_COUT_015:10 fa_1_COUT_015:11 749.117672
12 fa_1_COUT_015:11 fa_1_COUT_015:12 749.117672
13 fa_1_COUT_015:12 fa_1_COUT_015:13 749.117672
14 fa_1_COUT_015:13 fa_1_COUT_015:14 749.117672
15 fa_1_COUT_015:14 fa_1_COUT_015:15 749.117672
16 fa_1_COUT_015:15 fa_1_COUT_015:16 749.117672
17 fa_1_COUT_015:16 fa_1_COUT_015:17 749.117672
18 fa_1_COUT_015:17 fa_1_COUT_015:18 749.117672
19 fa_1_COUT_015:18 fa_1_COUT_015:19 749.117672
20 fa_1_COUT_015:19 fa_1_COUT_015:20 749.117672
21 fa_1_COUT_015:20 fa_1_COUT_015:21 749.117672
22 fa_1_COUT_015:21 fa_1_COUT_015:22 749.117672
23 fa_1_COUT_015:22 fa_1_COUT_015:23 749.117672
24 fa_1_COUT_015:23 fa_1_COUT_015:24 749.117672
25 fa_1_COUT_015:24 fa_1_COUT_015:25 749.117672
26 fa_1_COUT_015:25 fa_1_COUT_015:26 749.117672
27 fa_1_COUT_015:26 fa_1_COUT_015:27 749.117672
28 fa_1_COUT_015:27 fa_1_COUT_015:28 749.117672
29 fa_1_COUT_015:28 fa_1_COUT_015:29 749.117672
30 fa_1_COUT_015:29 fa_1_COUT_015:30 749.117672
31 fa_1_COUT_015:30 fa_1_COUT_015:31 749.117672
32 fa_1_COUT_015:31 fa_1_COUT_015:32 749.117672
33 fa_1_COUT_015:32 fa_1_COUT_015:33 749.117672
34 fa_1_COUT_015:33 fa_1_COUT_015:34 749.117672
35 fa_1_COUT_015:34 fa_1_COUT_015:35 749.117672
36 fa_1_COUT_015:35 fa_1_COUT_015:36 749.117672
37 fa_1_COUT_015:36 fa_1_COUT_015:37 749.117672
38 fa_1_COUT_015:37 fa_1_COUT_015:38 749.117672
39 fa_1_COUT_015:38 fa_1_COUT_015:39 749.117672
40 fa_1_COUT_015:39 fa_1_COUT_015:40 749.117672
41 fa_1_COUT_015:40 fa_1_COUT_015:41 749.117672
42 fa_1_COUT_015:41 fa_1_COUT_015:42 749.117672
43 fa_1_COUT_015:42 fa_1_COUT_015:43 749.117672
44 fa_1_COUT_015:43 fa_1_COUT_015:44 749.117672
45 fa_1_COUT_015:44 fa_1_COUT_015:45 749.117672
46 fa_1_COUT_015:45 fa_1_COUT_015:46 749.117672
47 fa_1_COUT_015:46 fa_1_COUT_015:47 749.117672
48 fa_1_COUT_015:47 fa_1_COUT_015:48 749.117672
49 fa_1_COUT_015:48 fa_1_COUT_015:49 749.117672
50 fa_1_COUT_015:49 fa_1_COUT_015:50 749.117672
51 fa_1_COUT_015:50 fa_1_COUT_015:51 749.117672
52 fa_1_COUT_015:51 fa_1_COUT_015:52 749.117672
53 fa_1_COUT_015:52 fa_1_COUT_015:53 749.117672
54 fa_1_COUT_015:53 fa_1_COUT_015:54 749.117672
55 fa_1_COUT_015:54 fa_1_COUT_015:55 749.117672
56 fa_1_COUT_015:55 fa_1_COUT_015:56 749.117672
57 fa_1_COUT_015:56 fa_1_COUT_015:57 749.117672
58 fa_1_COUT_015:57 fa_1_COUT_015:58 749.117672
59 fa_1_COUT_015:58 fa_1_COUT_015:59 749.117672
60 fa_1_COUT_015:59 fa_1_COUT_015:60 749.117672
61 fa_1_COUT_015:60 fa_1_COUT_015:61 749.117672
62 fa_1_COUT_015:61 fa_1_COUT_015:62 749.117672
63 fa_1_COUT_015:62 fa_1_COUT_015:63 749.117672
64 fa_1_COUT_015:63 fa_1_COUT_015:64 749.117672
65 fa_1_COUT_015:64 fa_1_COUT_015:65 749.117672
66 fa_1_COUT_015:65 fa_1_COUT_015:66 749.117672
67 fa_1_COUT_015:66 fa_1_COUT_015:67 749.117672
68 fa_1_COUT_015:67 fa_1_COUT_015:68 749.117672
69 fa_1_COUT_015:68 fa_1_COUT_015:69 749.117672
70 fa_1_COUT_015:69 fa_1_COUT_015:70 749.117672
71 fa_1_COUT_015:70 fa_1_COUT_015:71 749.117672
72 fa_1_COUT_015:71 fa_1_COUT_015:72 749.117672
73 fa_1_COUT_015:72 fa_1_COUT_015:73 749.117672
74 fa_1_COUT_015:73 fa_1_COUT_015:74 749.117672
75 fa_1_COUT_015:74 fa_1_COUT_015:75 749.117672
76 fa_1_COUT_015:75 fa_1_COUT_015:76 749.117672
77 fa_1_COUT_015:76 fa_1_COUT_015:77 749.117672
78 fa_1_COUT_015:77 fa_1_COUT_015:78 749.117672
79 fa_1_COUT_015:78 fa_1_COUT_015:79 749.117672
80 fa_1_COUT_015:79 fa_1_COUT_015:80 749.117672
81 fa_1_COUT_015:80 fa_1_COUT_015:81 749.117672
82 fa_1_COUT_015:81 fa_1_COUT_015:82 749.117672
83 fa_1_COUT_015:82 fa_1_COUT_015:83 749.117672
84 fa_1_COUT_015:83 fa_1_COUT_015:84 749.117672
85 fa_1_COUT_015:84 fa_1_COUT_015:85 749.117672
86 fa_1_COUT_015:85 fa_1_COUT_015:86 749.117672
87 fa_1_COUT_015:86 fa_1_COUT_015:87 749.117672
88 fa_1_COUT_015:87 fa_1_COUT_015:88 749.117672
89 fa_1_COUT_015:88 fa_1_COUT_015:89 749.117672
90 fa_1_COUT_015:89 fa_1_COUT_015:90 749.117672
91 fa_1_COUT_015:90 fa_1_COUT_015:91 749.117672
92 fa_1_COUT_015:91 fa_1_COUT_015:92 749.117672
93 fa_1_COUT_015:92 fa_1_COUT_015:93 749.117672
94 fa_1_COUT_015:93 fa_1_COUT_015:94 749.117672
95 fa_1_COUT_015:94 fa_1_COUT_015:95 749.117672
96 fa_1_COUT_015:95 u1:B 0
*END
