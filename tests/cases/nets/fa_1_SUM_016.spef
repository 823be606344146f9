// Written by abceff nets -seed 1
// Case net fa_1_SUM_016: fa_1 SUM driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_016"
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

*D_NET fa_1_SUM_016 82.058574
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_016:1 0.436481777
2 fa_1_SUM_016:2 0.872963553
3 fa_1_SUM_016:3 0.872963553
4 fa_1_SUM_016:4 0.872963553
5 fa_1_SUM_016:5 0.872963553
6 fa_1_SUM_016:6 0.872963553
7 fa_1_SUM_016:7 0.872963553
8 fa_1_SUM_016:8 0.872963553
9 fa_1_SUM_016:9 0.872963553
10 fa_1_SUM_016:10 0.872963553
11 fa_1_SUM_016:11 0.872963553
12 fa_1_SUM_016:12 0.872963553
13 fa_1_SUM_016:13 0.872963553
14 fa_1_SUM_016:14 0.872963553
15 fa_1_SUM_016:15 0.872963553
16 fa_1_SUM_016:16 0.872963553
17 fa_1_SUM_016:17 0.872963553
18 fa_1_SUM_016:18 0.872963553
19 fa_1_SUM_016:19 0.872963553
20 fa_1_SUM_016:20 0.872963553
21 fa_1_SUM_016:21 0.872963553
22 fa_1_SUM_016:22 0.872963553
23 fa_1_SUM_016:23 0.872963553
24 fa_1_SUM_016:24 0.872963553
25 fa_1_SUM_016:25 0.872963553
26 fa_1_SUM_016:26 0.872963553
27 fa_1_SUM_016:27 0.872963553
28 fa_1_SUM_016:28 0.872963553
29 fa_1_SUM_016:29 0.872963553
30 fa_1_SUM_016:30 0.872963553
31 fa_1_SUM_016:31 0.872963553
32 fa_1_SUM_016:32 0.872963553
33 fa_1_SUM_016:33 0.872963553
34 fa_1_SUM_016:34 0.872963553
35 fa_1_SUM_016:35 0.872963553
36 fa_1_SUM_016:36 0.872963553
37 fa_1_SUM_016:37 0.872963553
38 fa_1_SUM_016:38 0.872963553
39 fa_1_SUM_016:39 0.872963553
40 fa_1_SUM_016:40 0.872963553
41 fa_1_SUM_016:41 0.872963553
42 fa_1_SUM_016:42 0.872963553
43 fa_1_SUM_016:43 0.872963553
44 fa_1_SUM_016:44 0.872963553
45 fa_1_SUM_016:45 0.872963553
46 fa_1_SUM_016:46 0.872963553
47 fa_1_SUM_016:47 0.872963553
48 fa_1_SUM_016:48 0.872963553
49 fa_1_SUM_016:49 0.872963553
50 fa_1_SUM_016:50 0.872963553
51 fa_1_SUM_016:51 0.872963553
52 fa_1_SUM_016:52 0.872963553
53 fa_1_SUM_016:53 0.872963553
54 fa_1_SUM_016:54 0.872963553
55 fa_1_SUM_016:55 0.872963553
56 fa_1_SUM_016:56 0.872963553
57 fa_1_SUM_016:57 0.872963553
58 fa_1_SUM_016:58 0.872963553
59 fa_1_SUM_016:59 0.872963553
60 fa_1_SUM_016:60 0.872963553
61 fa_1_SUM_016:61 0.872963553
62 fa_1_SUM_016:62 0.872963553
63 fa_1_SUM_016:63 0.872963553
64 fa_1_SUM_016:64 0.872963553
65 fa_1_SUM_016:65 0.872963553
66 fa_1_SUM_016:66 0.872963553
67 fa_1_SUM_016:67 0.872963553
68 fa_1_SUM_016:68 0.872963553
69 fa_1_SUM_016:69 0.872963553
70 fa_1_SUM_016:70 0.872963553
71 fa_1_SUM_016:71 0.872963553
72 fa_1_SUM_016:72 0.872963553
73 fa_1_SUM_016:73 0.872963553
74 fa_1_SUM_016:74 0.872963553
75 fa_1_SUM_016:75 0.872963553
76 fa_1_SUM_016:76 0.872963553
77 fa_1_SUM_016:77 0.872963553
78 fa_1_SUM_016:78 0.872963553
79 fa_1_SUM_016:79 0.872963553
80 fa_1_SUM_016:80 0.872963553
81 fa_1_SUM_016:81 0.872963553
82 fa_1_SUM_016:82 0.872963553
83 fa_1_SUM_016:83 0.872963553
84 fa_1_SUM_016:84 0.872963553
85 fa_1_SUM_016:85 0.872963553
86 fa_1_SUM_016:86 0.872963553
87 fa_1_SUM_016:87 0.872963553
88 fa_1_SUM_016:88 0.872963553
89 fa_1_SUM_016:89 0.872963553
90 fa_1_SUM_016:90 0.872963553
91 fa_1_SUM_016:91 0.872963553
92 fa_1_SUM_016:92 0.872963553
93 fa_1_SUM_016:93 0.872963553
94 fa_1_SUM_016:94 0.872963553
95 fa_1_SUM_016:95 0.436481777
*RES
1 u0:SUM fa_1_SUM_016:1 0
2 fa_1_SUM_016:1 fa_1_SUM_016:2 749.631953
3 fa_1_SUM_016:2 fa_1_SUM_016:3 749.631953
4 fa_1_SUM_016:3 fa_1_SUM_016:4 749.631953
5 fa_1_SUM_016:4 fa_1_SUM_016:5 749.631953
6 fa_1_SUM_016:5 fa_1_SUM_016:6 749.631953
7 fa_1_SUM_016:6 fa_1_SUM_016:7 749.631953
8 fa_1_SUM_016:7 fa_1_SUM_016:8 749.631953
9 fa_1_SUM_016:8 fa_1_SUM_016:9 749.631953
10 fa_1_SUM_016:9 fa_1_SUM_016:10 749.631953
11 fa_1_SUM_016:10 fa_1_SUM_016:11 749.631953
12 fa_1_SUM_016:11 fa_1_SUM_016:12 749.631953
13 fa_1_SUM_016:12 fa_1_SUM_016:13 749.631953
14 fa_1_SUM_016:13 fa_1_SUM_016:14 749.631953
15 fa_1_SUM_016:14 fa_1_SUM_016:15 749.631953
16 fa_1_SUM_016:15 fa_1_SUM_016:16 749.631953
17 fa_1_SUM_016:16 fa_1_SUM_016:17 749.631953
18 fa_1_SUM_016:17 fa_1_SUM_016:18 749.631953
19 fa_1_SUM_016:18 fa_1_SUM_016:19 749.631953
20 fa_1_SUM_016:19 fa_1_SUM_016:20 749.631953
21 fa_1_SUM_016:20 fa_1_SUM_016:21 749.631953
22 fa_1_SUM_016:21 fa_1_SUM_016:22 749.631953
23 fa_1_SUM_016:22 fa_1_SUM_016:23 749.631953
24 fa_1_SUM_016:23 fa_1_SUM_016:24 749.631953
25 fa_1_SUM_016:24 fa_1_SUM_016:25 749.631953
26 fa_1_SUM_016:25 fa_1_SUM_016:26 749.631953
27 fa_1_SUM_016:26 fa_1_SUM_016:27 749.631953
28 fa_1_SUM_016:27 fa_1_SUM_016:28 749.631953
29 fa_1_SUM_016:28 fa_1_SUM_016:29 749.631953
30 fa_1_SUM_016:29 fa_1_SUM_016:30 749.631953
31 fa_1_SUM_016:30 fa_1_SUM_016:31 749.631953
32 fa_1_SUM_016:31 fa_1_SUM_016:32 749.631953
33 fa_1_SUM_016:32 fa_1_SUM_016:33 749.631953
34 fa_1_SUM_016:33 fa_1_SUM_016:34 749.631953
35 fa_1_SUM_016:34 fa_1_SUM_016:35 749.631953
36 fa_1_SUM_016:35 fa_1_SUM_016:36 749.631953
37 fa_1_SUM_016:36 fa_1_SUM_016:37 749.631953
38 fa_1_SUM_016:37 fa_1_SUM_016:38 749.631953
39 fa_1_SUM_016:38 fa_1_SUM_016:39 749.631953
40 fa_1_SUM_016:39 fa_1_SUM_016:40 749.631953
41 fa_1_SUM_016:40 fa_1_SUM_016:41 749.631953
42 fa_1_SUM_016:41 fa_1_SUM_016:42 749.631953
43 fa_1_SUM_016:42 fa_1_SUM_016:43 749.631953
44 fa_1_SUM_016:43 fa_1_SUM_016:44 749.631953
45 fa_1_SUM_016:44 fa_1_SUM_016:45 749.631953
46 fa_1_SUM_016:45 fa_1_SUM_016:46 749.631953
47 fa_1_SUM_016:46 fa_1_SUM_016:47 749.631953
48 fa_1_SUM_016:47 fa_1_SUM_016:48 749.631953
49 fa_1_SUM_016:48 fa_1_SUM_016:49 749.631953
50 fa_1_SUM_016:49 fa_1_SUM_016:50 749.631953
51 fa_1_SUM_016:50 fa_1_SUM_016:51 749.631953
52 fa_1_SUM_016:51 fa_1_SUM_016:52 749.631953
53 fa_1_SUM_016:52 fa_1_SUM_016:53 749.631953
54 fa_1_SUM_016:53 fa_1_SUM_016:54 749.631953
55 fa_1_SUM_016:54 fa_1_SUM_016:55 749.631953
56 fa_1_SUM_016:55 fa_1_SUM_016:56 749.631953
57 fa_1_SUM_016:56 fa_1_SUM_016:57 749.631953
58 fa_1_SUM_016:57 fa_1_SUM_016:58 749.631953
59 fa_1_SUM_016:58 fa_1_SUM_016:59 749.631953
60 fa_1_SUM_016:59 fa_1_SUM_016:60 749.631953
61 fa_1_SUM_016:60 fa_1_SUM_016:61 749.631953
62 fa_1_SUM_016:61 fa_1_SUM_016:62 749.631953
63 fa_1_SUM_016:62 fa_1_SUM_016:63 749.631953
64 fa_1_SUM_016:63 fa_1_SUM_016:64 749.631953
65 fa_1_SUM_016:64 fa_1_SUM_016:65 749.631953
66 fa_1_SUM_016:65 fa_1_SUM_016:66 749.631953
67 fa_1_SUM_016:66 fa_1_SUM_016:67 749.631953
68 fa_1_SUM_016:67 fa_1_SUM_016:68 749.631953
69 fa_1_SUM_016:68 fa_1_SUM_016:69 749.631953
70 fa_1_SUM_016:69 fa_1_SUM_016:70 749.631953
71 fa_1_SUM_016:70 fa_1_SUM_016:71 749.631953
72 fa_1_SUM_016:71 fa_1_SUM_016:72 749.631953
73 fa_1_SUM_016:72 fa_1_SUM_016:73 749.631953
74 fa_1_SUM_016:73 fa_1_SUM_016:74 749.631953
75 fa_1_SUM_016:74 fa_1_SUM_016:75 749.631953
76 fa_1_SUM_016:75 fa_1_SUM_016:76 749.631953
77 fa_1_SUM_016:76 fa_1_SUM_016:77 749.631953
78 fa_1_SUM_016:77 fa_1_SUM_016:78 749.631953
79 fa_1_SUM_016:78 fa_1_SUM_016:79 749.631953
80 fa_1_SUM_016:79 fa_1_SUM_016:80 749.631953
81 fa_1_SUM_016:80 fa_1_SUM_016:81 749.631953
82 fa_1_SUM_016:81 fa_1_SUM_016:82 749.631953
83 fa_1_SUM_016:82 fa_1_SUM_016:83 749.631953
84 fa_1_SUM_016:83 fa_1_SUM_016:84 749.631953
85 fa_1_SUM_016:84 fa_1_SUM_016:85 749.631953
86 fa_1_SUM_016:85 fa_1_SUM_016:86 749.631953
87 fa_1_SUM_016:86 fa_1_SUM_016:87 749.631953
88 fa_1_SUM_016:87 fa_1_SUM_016:88 749.631953
89 fa_1_SUM_016:88 fa_1_SUM_016:89 749.631953
90 fa_1_SUM_016:89 fa_1_SUM_016:90 749.631953
91 fa_1_SUM_016:90 fa_1_SUM_016:91 749.631953
92 fa_1_SUM_016:91 fa_1_SUM_016:92 749.631953
93 fa_1_SUM_016:92 fa_1_SUM_016:93 749.631953
94 fa_1_SUM_016:93 fa_1_SUM_016:94 749.631953
95 fa_1_SUM_016:94 fa_1_SUM_016:95 749.631953
96 fa_1_SUM_016:95 u1:B 0
*END
