// Written by abceff nets -seed 1
// Case net fa_1_SUM_029: fa_1 SUM driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_029"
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

*D_NET fa_1_SUM_029 80.6039309
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_029:1 0.435696924
2 fa_1_SUM_029:2 0.871393848
3 fa_1_SUM_029:3 0.871393848
4 fa_1_SUM_029:4 0.871393848
5 fa_1_SUM_029:5 0.871393848
6 fa_1_SUM_029:6 0.871393848
7 fa_1_SUM_029:7 0.871393848
8 fa_1_SUM_029:8 0.871393848
9 fa_1_SUM_029:9 0.871393848
10 fa_1_SUM_029:10 0.871393848
11 fa_1_SUM_029:11 0.871393848
12 fa_1_SUM_029:12 0.871393848
13 fa_1_SUM_029:13 0.871393848
14 fa_1_SUM_029:14 0.871393848
15 fa_1_SUM_029:15 0.871393848
16 fa_1_SUM_029:16 0.871393848
17 fa_1_SUM_029:17 0.871393848
18 fa_1_SUM_029:18 0.871393848
19 fa_1_SUM_029:19 0.871393848
20 fa_1_SUM_029:20 0.871393848
21 fa_1_SUM_029:21 0.871393848
22 fa_1_SUM_029:22 0.871393848
23 fa_1_SUM_029:23 0.871393848
24 fa_1_SUM_029:24 0.871393848
25 fa_1_SUM_029:25 0.871393848
26 fa_1_SUM_029:26 0.871393848
27 fa_1_SUM_029:27 0.871393848
28 fa_1_SUM_029:28 0.871393848
29 fa_1_SUM_029:29 0.871393848
30 fa_1_SUM_029:30 0.871393848
31 fa_1_SUM_029:31 0.871393848
32 fa_1_SUM_029:32 0.871393848
33 fa_1_SUM_029:33 0.871393848
34 fa_1_SUM_029:34 0.871393848
35 fa_1_SUM_029:35 0.871393848
36 fa_1_SUM_029:36 0.871393848
37 fa_1_SUM_029:37 0.871393848
38 fa_1_SUM_029:38 0.871393848
39 fa_1_SUM_029:39 0.871393848
40 fa_1_SUM_029:40 0.871393848
41 fa_1_SUM_029:41 0.871393848
42 fa_1_SUM_029:42 0.871393848
43 fa_1_SUM_029:43 0.871393848
44 fa_1_SUM_029:44 0.871393848
45 fa_1_SUM_029:45 0.871393848
46 fa_1_SUM_029:46 0.871393848
47 fa_1_SUM_029:47 0.871393848
48 fa_1_SUM_029:48 0.871393848
49 fa_1_SUM_029:49 0.871393848
50 fa_1_SUM_029:50 0.871393848
51 fa_1_SUM_029:51 0.871393848
52 fa_1_SUM_029:52 0.871393848
53 fa_1_SUM_029:53 0.871393848
54 fa_1_SUM_029:54 0.871393848
55 fa_1_SUM_029:55 0.871393848
56 fa_1_SUM_029:56 0.871393848
57 fa_1_SUM_029:57 0.871393848
58 fa_1_SUM_029:58 0.871393848
59 fa_1_SUM_029:59 0.871393848
60 fa_1_SUM_029:60 0.871393848
61 fa_1_SUM_029:61 0.871393848
62 fa_1_SUM_029:62 0.871393848
63 fa_1_SUM_029:63 0.871393848
64 fa_1_SUM_029:64 0.871393848
65 fa_1_SUM_029:65 0.871393848
66 fa_1_SUM_029:66 0.871393848
67 fa_1_SUM_029:67 0.871393848
68 fa_1_SUM_029:68 0.871393848
69 fa_1_SUM_029:69 0.871393848
70 fa_1_SUM_029:70 0.871393848
71 fa_1_SUM_029:71 0.871393848
72 fa_1_SUM_029:72 0.871393848
73 fa_1_SUM_029:73 0.871393848
74 fa_1_SUM_029:74 0.871393848
75 fa_1_SUM_029:75 0.859928139
76 fa_1_SUM_029:76 0.848462431
77 fa_1_SUM_029:77 0.848462431
78 fa_1_SUM_029:78 0.848462431
79 fa_1_SUM_029:79 0.848462431
80 fa_1_SUM_029:80 0.848462431
81 fa_1_SUM_029:81 0.848462431
82 fa_1_SUM_029:82 0.848462431
83 fa_1_SUM_029:83 0.848462431
84 fa_1_SUM_029:84 0.848462431
85 fa_1_SUM_029:85 0.848462431
86 fa_1_SUM_029:86 0.848462431
87 fa_1_SUM_029:87 0.848462431
88 fa_1_SUM_029:88 0.848462431
89 fa_1_SUM_029:89 0.848462431
90 fa_1_SUM_029:90 0.848462431
91 fa_1_SUM_029:91 0.848462431
92 fa_1_SUM_029:92 0.848462431
93 fa_1_SUM_029:93 0.848462431
94 fa_1_SUM_029:94 0.424231215
*RES
1 u0:SUM fa_1_SUM_029:1 0
2 fa_1_SUM_029:1 fa_1_SUM_029:2 748.284014
3 fa_1_SUM_029:2 fa_1_SUM_029:3 748.284014
4 fa_1_SUM_029:3 fa_1_SUM_029:4 748.284014
5 fa_1_SUM_029:4 fa_1_SUM_029:5 748.284014
6 fa_1_SUM_029:5 fa_1_SUM_029:6 748.284014
7 fa_1_SUM_029:6 fa_1_SUM_029:7 748.284014
8 fa_1_SUM_029:7 fa_1_SUM_029:8 748.284014
9 fa_1_SUM_029:8 fa_1_SUM_029:9 748.284014
10 fa_1_SUM_029:9 fa_1_SUM_029:10 748.284014
11 fa_1_SUM_029:10 fa_1_SUM_029:11 748.284014
12 fa_1_SUM_029:11 fa_1_SUM_029:12 748.284014
13 fa_1_SUM_029:12 fa_1_SUM_029:13 748.284014
14 fa_1_SUM_029:13 fa_1_SUM_029:14 748.284014
15 fa_1_SUM_029:14 fa_1_SUM_029:15 748.284014
16 fa_1_SUM_029:15 fa_1_SUM_029:16 748.284014
17 fa_1_SUM_029:16 fa_1_SUM_029:17 748.284014
18 fa_1_SUM_029:17 fa_1_SUM_029:18 748.284014
19 fa_1_SUM_029:18 fa_1_SUM_029:19 748.284014
20 fa_1_SUM_029:19 fa_1_SUM_029:20 748.284014
21 fa_1_SUM_029:20 fa_1_SUM_029:21 748.284014
22 fa_1_SUM_029:21 fa_1_SUM_029:22 748.284014
23 fa_1_SUM_029:22 fa_1_SUM_029:23 748.284014
24 fa_1_SUM_029:23 fa_1_SUM_029:24 748.284014
25 fa_1_SUM_029:24 fa_1_SUM_029:25 748.284014
26 fa_1_SUM_029:25 fa_1_SUM_029:26 748.284014
27 fa_1_SUM_029:26 fa_1_SUM_029:27 748.284014
28 fa_1_SUM_029:27 fa_1_SUM_029:28 748.284014
29 fa_1_SUM_029:28 fa_1_SUM_029:29 748.284014
30 fa_1_SUM_029:29 fa_1_SUM_029:30 748.284014
31 fa_1_SUM_029:30 fa_1_SUM_029:31 748.284014
32 fa_1_SUM_029:31 fa_1_SUM_029:32 748.284014
33 fa_1_SUM_029:32 fa_1_SUM_029:33 748.284014
34 fa_1_SUM_029:33 fa_1_SUM_029:34 748.284014
35 fa_1_SUM_029:34 fa_1_SUM_029:35 748.284014
36 fa_1_SUM_029:35 fa_1_SUM_029:36 748.284014
37 fa_1_SUM_029:36 fa_1_SUM_029:37 748.284014
38 fa_1_SUM_029:37 fa_1_SUM_029:38 748.284014
39 fa_1_SUM_029:38 fa_1_SUM_029:39 748.284014
40 fa_1_SUM_029:39 fa_1_SUM_029:40 748.284014
41 fa_1_SUM_029:40 fa_1_SUM_029:41 748.284014
42 fa_1_SUM_029:41 fa_1_SUM_029:42 748.284014
43 fa_1_SUM_029:42 fa_1_SUM_029:43 748.284014
44 fa_1_SUM_029:43 fa_1_SUM_029:44 748.284014
45 fa_1_SUM_029:44 fa_1_SUM_029:45 748.284014
46 fa_1_SUM_029:45 fa_1_SUM_029:46 748.284014
47 fa_1_SUM_029:46 fa_1_SUM_029:47 748.284014
48 fa_1_SUM_029:47 fa_1_SUM_029:48 748.284014
49 fa_1_SUM_029:48 fa_1_SUM_029:49 748.284014
50 fa_1_SUM_029:49 fa_1_SUM_029:50 748.284014
51 fa_1_SUM_029:50 fa_1_SUM_029:51 748.284014
52 fa_1_SUM_029:51 fa_1_SUM_029:52 748.284014
53 fa_1_SUM_029:52 fa_1_SUM_029:53 748.284014
54 fa_1_SUM_029:53 fa_1_SUM_029:54 748.284014
55 fa_1_SUM_029:54 fa_1_SUM_029:55 748.284014
56 fa_1_SUM_029:55 fa_1_SUM_029:56 748.284014
57 fa_1_SUM_029:56 fa_1_SUM_029:57 748.284014
58 fa_1_SUM_029:57 fa_1_SUM_029:58 748.284014
59 fa_1_SUM_029:58 fa_1_SUM_029:59 748.284014
60 fa_1_SUM_029:59 fa_1_SUM_029:60 748.284014
61 fa_1_SUM_029:60 fa_1_SUM_029:61 748.284014
62 fa_1_SUM_029:61 fa_1_SUM_029:62 748.284014
63 fa_1_SUM_029:62 fa_1_SUM_029:63 748.284014
64 fa_1_SUM_029:63 fa_1_SUM_029:64 748.284014
65 fa_1_SUM_029:64 fa_1_SUM_029:65 748.284014
66 fa_1_SUM_029:65 fa_1_SUM_029:66 748.284014
67 fa_1_SUM_029:66 fa_1_SUM_029:67 748.284014
68 fa_1_SUM_029:67 fa_1_SUM_029:68 748.284014
69 fa_1_SUM_029:68 fa_1_SUM_029:69 748.284014
70 fa_1_SUM_029:69 fa_1_SUM_029:70 748.284014
71 fa_1_SUM_029:70 fa_1_SUM_029:71 748.284014
72 fa_1_SUM_029:71 fa_1_SUM_029:72 748.284014
73 fa_1_SUM_029:72 fa_1_SUM_029:73 748.284014
74 fa_1_SUM_029:73 fa_1_SUM_029:74 748.284014
75 fa_1_SUM_029:74 fa_1_SUM_029:75 748.284014
76 fa_1_SUM_029:75 fa_1_SUM_029:76 728.592329
77 fa_1_SUM_029:76 fa_1_SUM_029:77 728.592329
78 fa_1_SUM_029:77 fa_1_SUM_029:78 728.592329
79 fa_1_SUM_029:78 fa_1_SUM_029:79 728.592329
80 fa_1_SUM_029:79 fa_1_SUM_029:80 728.592329
81 fa_1_SUM_029:80 fa_1_SUM_029:81 728.592329
82 fa_1_SUM_029:81 fa_1_SUM_029:82 728.592329
83 fa_1_SUM_029:82 fa_1_SUM_029:83 728.592329
84 fa_1_SUM_029:83 fa_1_SUM_029:84 728.592329
85 fa_1_SUM_029:84 fa_1_SUM_029:85 728.592329
86 fa_1_SUM_029:85 fa_1_SUM_029:86 728.592329
87 fa_1_SUM_029:86 fa_1_SUM_029:87 728.592329
88 fa_1_SUM_029:87 fa_1_SUM_029:88 728.592329
89 fa_1_SUM_029:88 fa_1_SUM_029:89 728.592329
90 fa_1_SUM_029:89 fa_1_SUM_029:90 728.592329
91 fa_1_SUM_029:90 fa_1_SUM_029:91 728.592329
92 fa_1_SUM_029:91 fa_1_SUM_029:92 728.592329
93 fa_1_SUM_029:92 fa_1_SUM_029:93 728.592329
94 fa_1_SUM_029:93 fa_1_SUM_029:94 728.592329
95 fa_1_SUM_029:94 u1:B 0
*END
