// Written by abceff nets -seed 1
// Case net fa_1_COUT_032: fa_1 COUT driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_032"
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

*D_NET fa_1_COUT_032 83.3497601
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_032:1 0.432985767
2 fa_1_COUT_032:2 0.865971533
3 fa_1_COUT_032:3 0.865971533
4 fa_1_COUT_032:4 0.865971533
5 fa_1_COUT_032:5 0.865971533
6 fa_1_COUT_032:6 0.865971533
7 fa_1_COUT_032:7 0.865971533
8 fa_1_COUT_032:8 0.865971533
9 fa_1_COUT_032:9 0.865971533
10 fa_1_COUT_032:10 0.865971533
11 fa_1_COUT_032:11 0.865971533
12 fa_1_COUT_032:12 0.865971533
13 fa_1_COUT_032:13 0.865971533
14 fa_1_COUT_032:14 0.865971533
15 fa_1_COUT_032:15 0.865971533
16 fa_1_COUT_032:16 0.865971533
17 fa_1_COUT_032:17 0.865971533
18 fa_1_COUT_032:18 0.865971533
19 fa_1_COUT_032:19 0.865971533
20 fa_1_COUT_032:20 0.865971533
21 fa_1_COUT_032:21 0.865971533
22 fa_1_COUT_032:22 0.865971533
23 fa_1_COUT_032:23 0.865971533
24 fa_1_COUT_032:24 0.865971533
25 fa_1_COUT_032:25 0.865971533
26 fa_1_COUT_032:26 0.865971533
27 fa_1_COUT_032:27 0.865971533
28 fa_1_COUT_032:28 0.865971533
29 fa_1_COUT_032:29 0.865971533
30 fa_1_COUT_032:30 0.865971533
31 fa_1_COUT_032:31 0.865971533
32 fa_1_COUT_032:32 0.865971533
33 fa_1_COUT_032:33 0.865971533
34 fa_1_COUT_032:34 0.865971533
35 fa_1_COUT_032:35 0.865971533
36 fa_1_COUT_032:36 0.865971533
37 fa_1_COUT_032:37 0.865971533
38 fa_1_COUT_032:38 0.865971533
39 fa_1_COUT_032:39 0.865971533
40 fa_1_COUT_032:40 0.865971533
41 fa_1_COUT_032:41 0.865971533
42 fa_1_COUT_032:42 0.865971533
43 fa_1_COUT_032:43 0.865971533
44 fa_1_COUT_032:44 0.865971533
45 fa_1_COUT_032:45 0.865971533
46 fa_1_COUT_032:46 0.865971533
47 fa_1_COUT_032:47 0.865971533
48 fa_1_COUT_032:48 0.865971533
49 fa_1_COUT_032:49 0.865971533
50 fa_1_COUT_032:50 0.865971533
51 fa_1_COUT_032:51 0.865971533
52 fa_1_COUT_032:52 0.865971533
53 fa_1_COUT_032:53 0.865971533
54 fa_1_COUT_032:54 0.865971533
55 fa_1_COUT_032:55 0.865971533
56 fa_1_COUT_032:56 0.865971533
57 fa_1_COUT_032:57 0.865971533
58 fa_1_COUT_032:58 0.865971533
59 fa_1_COUT_032:59 0.865971533
60 fa_1_COUT_032:60 0.865971533
61 fa_1_COUT_032:61 0.865971533
62 fa_1_COUT_032:62 0.865971533
63 fa_1_COUT_032:63 0.865971533
64 fa_1_COUT_032:64 0.865971533
65 fa_1_COUT_032:65 0.865971533
66 fa_1_COUT_032:66 0.865971533
67 fa_1_COUT_032:67 0.865971533
68 fa_1_COUT_032:68 0.865971533
69 fa_1_COUT_032:69 0.865971533
70 fa_1_COUT_032:70 0.865971533
71 fa_1_COUT_032:71 0.865971533
72 fa_1_COUT_032:72 0.865971533
73 fa_1_COUT_032:73 0.865971533
74 fa_1_COUT_032:74 0.865971533
75 fa_1_COUT_032:75 0.865971533
76 fa_1_COUT_032:76 0.865971533
77 fa_1_COUT_032:77 0.865971533
78 fa_1_COUT_032:78 0.849734567
79 fa_1_COUT_032:79 0.833497601
80 fa_1_COUT_032:80 0.833497601
81 fa_1_COUT_032:81 0.833497601
82 fa_1_COUT_032:82 0.833497601
83 fa_1_COUT_032:83 0.833497601
84 fa_1_COUT_032:84 0.833497601
85 fa_1_COUT_032:85 0.833497601
86 fa_1_COUT_032:86 0.833497601
87 fa_1_COUT_032:87 0.833497601
88 fa_1_COUT_032:88 0.833497601
89 fa_1_COUT_032:89 0.833497601
90 fa_1_COUT_032:90 0.833497601
91 fa_1_COUT_032:91 0.833497601
92 fa_1_COUT_032:92 0.833497601
93 fa_1_COUT_032:93 0.833497601
94 fa_1_COUT_032:94 0.833497601
95 fa_1_COUT_032:95 0.833497601
96 fa_1_COUT_032:96 0.833497601
97 fa_1_COUT_032:97 0.833497601
98 fa_1_COUT_032:98 0.4167488
*RES
1 u0:COUT fa_1_COUT_032:1 0
2 fa_1_COUT_032:1 fa_1_COUT_032:2 743.62776
3 fa_1_COUT_032:2 fa_1_COUT_032:3 743.62776
4 fa_1_COUT_032:3 fa_1_COUT_032:4 743.62776
5 fa_1_COUT_032:4 fa_1_COUT_032:5 743.62776
6 fa_1_COUT_032:5 fa_1_COUT_032:6 743.62776
7 fa_1_COUT_032:6 fa_1_COUT_032:7 743.62776
8 fa_1_COUT_032:7 fa_1_COUT_032:8 743.62776
9 fa_1_COUT_032:8 fa_1_COUT_032:9 743.62776
10 fa_1_COUT_032:9 fa_1_COUT_032:10 743.62776
11 fa_1_COUT_032:10 fa_1_COUT_032:11 743.62776
12 fa_1_COUT_032:11 fa_1_COUT_032:12 743.62776
13 fa_1_COUT_032:12 fa_1_COUT_032:13 743.62776
14 fa_1_COUT_032:13 fa_1_COUT_032:14 743.62776
15 fa_1_COUT_032:14 fa_1_COUT_032:15 743.62776
16 fa_1_COUT_032:15 fa_1_COUT_032:16 743.62776
17 fa_1_COUT_032:16 fa_1_COUT_032:17 743.62776
18 fa_1_COUT_032:17 fa_1_COUT_032:18 743.62776
19 fa_1_COUT_032:18 fa_1_COUT_032:19 743.62776
20 fa_1_COUT_032:19 fa_1_COUT_032:20 743.62776
21 fa_1_COUT_032:20 fa_1_COUT_032:21 743.62776
22 fa_1_COUT_032:21 fa_1_COUT_032:22 743.62776
23 fa_1_COUT_032:22 fa_1_COUT_032:23 743.62776
24 fa_1_COUT_032:23 fa_1_COUT_032:24 743.62776
25 fa_1_COUT_032:24 fa_1_COUT_032:25 743.62776
26 fa_1_COUT_032:25 fa_1_COUT_032:26 743.62776
27 fa_1_COUT_032:26 fa_1_COUT_032:27 743.62776
28 fa_1_COUT_032:27 fa_1_COUT_032:28 743.62776
29 fa_1_COUT_032:28 fa_1_COUT_032:29 743.62776
30 fa_1_COUT_032:29 fa_1_COUT_032:30 743.62776
31 fa_1_COUT_032:30 fa_1_COUT_032:31 743.62776
32 fa_1_COUT_032:31 fa_1_COUT_032:32 743.62776
33 fa_1_COUT_032:32 fa_1_COUT_032:33 743.62776
34 fa_1_COUT_032:33 fa_1_COUT_032:34 743.62776
35 fa_1_COUT_032:34 fa_1_COUT_032:35 743.62776
36 fa_1_COUT_032:35 fa_1_COUT_032:36 743.62776
37 fa_1_COUT_032:36 fa_1_COUT_032:37 743.62776
38 fa_1_COUT_032:37 fa_1_COUT_032:38 743.62776
39 fa_1_COUT_032:38 fa_1_COUT_032:39 743.62776
40 fa_1_COUT_032:39 fa_1_COUT_032:40 743.62776
41 fa_1_COUT_032:40 fa_1_COUT_032:41 743.62776
42 fa_1_COUT_032:41 fa_1_COUT_032:42 743.62776
43 fa_1_COUT_032:42 fa_1_COUT_032:43 743.62776
44 fa_1_COUT_032:43 fa_1_COUT_032:44 743.62776
45 fa_1_COUT_032:44 fa_1_COUT_032:45 743.62776
46 fa_1_COUT_032:45 fa_1_COUT_032:46 743.62776
47 fa_1_COUT_032:46 fa_1_COUT_032:47 743.62776
48 fa_1_COUT_032:47 fa_1_COUT_032:48 743.62776
49 fa_1_COUT_032:48 fa_1_COUT_032:49 743.62776
50 fa_1_COUT_032:49 fa_1_COUT_032:50 743.62776
51 fa_1_COUT_032:50 fa_1_COUT_032:51 743.62776
52 fa_1_COUT_032:51 fa_1_COUT_032:52 743.62776
53 fa_1_COUT_032:52 fa_1_COUT_032:53 743.62776
54 fa_1_COUT_032:53 fa_1_COUT_032:54 743.62776
55 fa_1_COUT_032:54 fa_1_COUT_032:55 743.62776
56 fa_1_COUT_032:55 fa_1_COUT_032:56 743.62776
57 fa_1_COUT_032:56 fa_1_COUT_032:57 743.62776
58 fa_1_COUT_032:57 fa_1_COUT_032:58 743.62776
59 fa_1_COUT_032:58 fa_1_COUT_032:59 743.62776
60 fa_1_COUT_032:59 fa_1_COUT_032:60 743.62776
61 fa_1_COUT_032:60 fa_1_COUT_032:61 743.62776
62 fa_1_COUT_032:61 fa_1_COUT_032:62 743.62776
63 fa_1_COUT_032:62 fa_1_COUT_032:63 743.62776
64 fa_1_COUT_032:63 fa_1_COUT_032:64 743.62776
65 fa_1_COUT_032:64 fa_1_COUT_032:65 743.62776
66 fa_1_COUT_032:65 fa_1_COUT_032:66 743.62776
67 fa_1_COUT_032:66 fa_1_COUT_032:67 743.62776
68 fa_1_COUT_032:67 fa_1_COUT_032:68 743.62776
69 fa_1_COUT_032:68 fa_1_COUT_032:69 743.62776
70 fa_1_COUT_032:69 fa_1_COUT_032:70 743.62776
71 fa_1_COUT_032:70 fa_1_COUT_032:71 743.62776
72 fa_1_COUT_032:71 fa_1_COUT_032:72 743.62776
73 fa_1_COUT_032:72 fa_1_COUT_032:73 743.62776
74 fa_1_COUT_032:73 fa_1_COUT_032:74 743.62776
75 fa_1_COUT_032:74 fa_1_COUT_032:75 743.62776
76 fa_1_COUT_032:75 fa_1_COUT_032:76 743.62776
77 fa_1_COUT_032:76 fa_1_COUT_032:77 743.62776
78 fa_1_COUT_032:77 fa_1_COUT_032:78 743.62776
79 fa_1_COUT_032:78 fa_1_COUT_032:79 715.741719
80 fa_1_COUT_032:79 fa_1_COUT_032:80 715.741719
81 fa_1_COUT_032:80 fa_1_COUT_032:81 715.741719
82 fa_1_COUT_032:81 fa_1_COUT_032:82 715.741719
83 fa_1_COUT_032:82 fa_1_COUT_032:83 715.741719
84 fa_1_COUT_032:83 fa_1_COUT_032:84 715.741719
85 fa_1_COUT_032:84 fa_1_COUT_032:85 715.741719
86 fa_1_COUT_032:85 fa_1_COUT_032:86 715.741719
87 fa_1_COUT_032:86 fa_1_COUT_032:87 715.741719
88 fa_1_COUT_032:87 fa_1_COUT_032:88 715.741719
89 fa_1_COUT_032:88 fa_1_COUT_032:89 715.741719
90 fa_1_COUT_032:89 fa_1_COUT_032:90 715.741719
91 fa_1_COUT_032:90 fa_1_COUT_032:91 715.741719
92 fa_1_COUT_032:91 fa_1_COUT_032:92 715.741719
93 fa_1_COUT_032:92 fa_1_COUT_032:93 715.741719
94 fa_1_COUT_032:93 fa_1_COUT_032:94 715.741719
95 fa_1_COUT_032:94 fa_1_COUT_032:95 715.741719
96 fa_1_COUT_032:95 fa_1_COUT_032:96 715.741719
97 fa_1_COUT_032:96 fa_1_COUT_032:97 715.741719
98 fa_1_COUT_032:97 fa_1_COUT_032:98 715.741719
99 fa_1_COUT_032:98 u1:A 0
*END
