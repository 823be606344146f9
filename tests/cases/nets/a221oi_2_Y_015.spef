// Written by abceff nets -seed 1
// Case net a221oi_2_Y_015: a221oi_2 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_015"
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

*D_NET a221oi_2_Y_015 82.4170538
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_015:1 0.438388584
2 a221oi_2_Y_015:2 0.876777169
3 a221oi_2_Y_015:3 0.876777169
4 a221oi_2_Y_015:4 0.876777169
5 a221oi_2_Y_015:5 0.876777169
6 a221oi_2_Y_015:6 0.876777169
7 a221oi_2_Y_015:7 0.876777169
8 a221oi_2_Y_015:8 0.876777169
9 a221oi_2_Y_015:9 0.876777169
10 a221oi_2_Y_015:10 0.876777169
11 a221oi_2_Y_015:11 0.876777169
12 a221oi_2_Y_015:12 0.876777169
13 a221oi_2_Y_015:13 0.876777169
14 a221oi_2_Y_015:14 0.876777169
15 a221oi_2_Y_015:15 0.876777169
16 a221oi_2_Y_015:16 0.876777169
17 a221oi_2_Y_015:17 0.876777169
18 a221oi_2_Y_015:18 0.876777169
19 a221oi_2_Y_015:19 0.876777169
20 a221oi_2_Y_015:20 0.876777169
21 a221oi_2_Y_015:21 0.876777169
22 a221oi_2_Y_015:22 0.876777169
23 a221oi_2_Y_015:23 0.876777169
24 a221oi_2_Y_015:24 0.876777169
25 a221oi_2_Y_015:25 0.876777169
26 a221oi_2_Y_015:26 0.876777169
27 a221oi_2_Y_015:27 0.876777169
28 a221oi_2_Y_015:28 0.876777169
29 a221oi_2_Y_015:29 0.876777169
30 a221oi_2_Y_015:30 0.876777169
31 a221oi_2_Y_015:31 0.876777169
32 a221oi_2_Y_015:32 0.876777169
33 a221oi_2_Y_015:33 0.876777169
34 a221oi_2_Y_015:34 0.876777169
35 a221oi_2_Y_015:35 0.876777169
36 a221oi_2_Y_015:36 0.876777169
37 a221oi_2_Y_015:37 0.876777169
38 a221oi_2_Y_015:38 0.876777169
39 a221oi_2_Y_015:39 0.876777169
40 a221oi_2_Y_015:40 0.876777169
41 a221oi_2_Y_015:41 0.876777169
42 a221oi_2_Y_015:42 0.876777169
43 a221oi_2_Y_015:43 0.876777169
44 a221oi_2_Y_015:44 0.876777169
45 a221oi_2_Y_015:45 0.876777169
46 a221oi_2_Y_015:46 0.876777169
47 a221oi_2_Y_015:47 0.876777169
48 a221oi_2_Y_015:48 0.876777169
49 a221oi_2_Y_015:49 0.876777169
50 a221oi_2_Y_015:50 0.876777169
51 a221oi_2_Y_015:51 0.876777169
52 a221oi_2_Y_015:52 0.876777169
53 a221oi_2_Y_015:53 0.876777169
54 a221oi_2_Y_015:54 0.876777169
55 a221oi_2_Y_015:55 0.876777169
56 a221oi_2_Y_015:56 0.876777169
57 a221oi_2_Y_015:57 0.876777169
58 a221oi_2_Y_015:58 0.876777169
59 a221oi_2_Y_015:59 0.876777169
60 a221oi_2_Y_015:60 0.876777169
61 a221oi_2_Y_015:61 0.876777169
62 a221oi_2_Y_015:62 0.876777169
63 a221oi_2_Y_015:63 0.876777169
64 a221oi_2_Y_015:64 0.876777169
65 a221oi_2_Y_015:65 0.876777169
66 a221oi_2_Y_015:66 0.876777169
67 a221oi_2_Y_015:67 0.876777169
68 a221oi_2_Y_015:68 0.876777169
69 a221oi_2_Y_015:69 0.876777169
70 a221oi_2_Y_015:70 0.876777169
71 a221oi_2_Y_015:71 0.876777169
72 a221oi_2_Y_015:72 0.876777169
73 a221oi_2_Y_015:73 0.876777169
74 a221oi_2_Y_015:74 0.876777169
75 a221oi_2_Y_015:75 0.876777169
76 a221oi_2_Y_015:76 0.876777169
77 a221oi_2_Y_015:77 0.876777169
78 a221oi_2_Y_015:78 0.876777169
79 a221oi_2_Y_015:79 0.876777169
80 a221oi_2_Y_015:80 0.876777169
81 a221oi_2_Y_015:81 0.876777169
82 a221oi_2_Y_015:82 0.876777169
83 a221oi_2_Y_015:83 0.876777169
84 a221oi_2_Y_015:84 0.876777169
85 a221oi_2_Y_015:85 0.876777169
86 a221oi_2_Y_015:86 0.876777169
87 a221oi_2_Y_015:87 0.876777169
88 a221oi_2_Y_015:88 0.876777169
89 a221oi_2_Y_015:89 0.876777169
90 a221oi_2_Y_015:90 0.876777169
91 a221oi_2_Y_015:91 0.876777169
92 a221oi_2_Y_015:92 0.876777169
93 a221oi_2_Y_015:93 0.876777169
94 a221oi_2_Y_015:94 0.876777169
95 a221oi_2_Y_015:95 0.438388584
*RES
1 u0:Y a221oi_2_Y_015:1 0
2 a221oi_2_Y_015:1 a221oi_2_Y_015:2 752.906783
3 a221oi_2_Y_015:2 a221oi_2_Y_015:3 752.906783
4 a221oi_2_Y_015:3 a221oi_2_Y_015:4 752.906783
5 a221oi_2_Y_015:4 a221oi_2_Y_015:5 752.906783
6 a221oi_2_Y_015:5 a221oi_2_Y_015:6 752.906783
7 a221oi_2_Y_015:6 a221oi_2_Y_015:7 752.906783
8 a221oi_2_Y_015:7 a221oi_2_Y_015:8 752.906783
9 a221oi_2_Y_015:8 a221oi_2_Y_015:9 752.906783
10 a221oi_2_Y_015:9 a221oi_2_Y_015:10 752.906783
11 a221oi_2_Y_015:10 a221oi_2_Y_015:11 752.906783
12 a221oi_2_Y_015:11 a221oi_2_Y_015:12 752.906783
13 a221oi_2_Y_015:12 a221oi_2_Y_015:13 752.906783
14 a221oi_2_Y_015:13 a221oi_2_Y_015:14 752.906783
15 a221oi_2_Y_015:14 a221oi_2_Y_015:15 752.906783
16 a221oi_2_Y_015:15 a221oi_2_Y_015:16 752.906783
17 a221oi_2_Y_015:16 a221oi_2_Y_015:17 752.906783
18 a221oi_2_Y_015:17 a221oi_2_Y_015:18 752.906783
19 a221oi_2_Y_015:18 a221oi_2_Y_015:19 752.906783
20 a221oi_2_Y_015:19 a221oi_2_Y_015:20 752.906783
21 a221oi_2_Y_015:20 a221oi_2_Y_015:21 752.906783
22 a221oi_2_Y_015:21 a221oi_2_Y_015:22 752.906783
23 a221oi_2_Y_015:22 a221oi_2_Y_015:23 752.906783
24 a221oi_2_Y_015:23 a221oi_2_Y_015:24 752.906783
25 a221oi_2_Y_015:24 a221oi_2_Y_015:25 752.906783
26 a221oi_2_Y_015:25 a221oi_2_Y_015:26 752.906783
27 a221oi_2_Y_015:26 a221oi_2_Y_015:27 752.906783
28 a221oi_2_Y_015:27 a221oi_2_Y_015:28 752.906783
29 a221oi_2_Y_015:28 a221oi_2_Y_015:29 752.906783
30 a221oi_2_Y_015:29 a221oi_2_Y_015:30 752.906783
31 a221oi_2_Y_015:30 a221oi_2_Y_015:31 752.906783
32 a221oi_2_Y_015:31 a221oi_2_Y_015:32 752.906783
33 a221oi_2_Y_015:32 a221oi_2_Y_015:33 752.906783
34 a221oi_2_Y_015:33 a221oi_2_Y_015:34 752.906783
35 a221oi_2_Y_015:34 a221oi_2_Y_015:35 752.906783
36 a221oi_2_Y_015:35 a221oi_2_Y_015:36 752.906783
37 a221oi_2_Y_015:36 a221oi_2_Y_015:37 752.906783
38 a221oi_2_Y_015:37 a221oi_2_Y_015:38 752.906783
39 a221oi_2_Y_015:38 a221oi_2_Y_015:39 752.906783
40 a221oi_2_Y_015:39 a221oi_2_Y_015:40 752.906783
41 a221oi_2_Y_015:40 a221oi_2_Y_015:41 752.906783
42 a221oi_2_Y_015:41 a221oi_2_Y_015:42 752.906783
43 a221oi_2_Y_015:42 a221oi_2_Y_015:43 752.906783
44 a221oi_2_Y_015:43 a221oi_2_Y_015:44 752.906783
45 a221oi_2_Y_015:44 a221oi_2_Y_015:45 752.906783
46 a221oi_2_Y_015:45 a221oi_2_Y_015:46 752.906783
47 a221oi_2_Y_015:46 a221oi_2_Y_015:47 752.906783
48 a221oi_2_Y_015:47 a221oi_2_Y_015:48 752.906783
49 a221oi_2_Y_015:48 u1:B 0
50 a221oi_2_Y_015:48 a221oi_2_Y_015:49 752.906783
51 a221oi_2_Y_015:49 a221oi_2_Y_015:50 752.906783
52 a221oi_2_Y_015:50 a221oi_2_Y_015:51 752.906783
53 a221oi_2_Y_015:51 a221oi_2_Y_015:52 752.906783
54 a221oi_2_Y_015:52 a221oi_2_Y_015:53 752.906783
55 a221oi_2_Y_015:53 a221oi_2_Y_015:54 752.906783
56 a221oi_2_Y_015:54 a221oi_2_Y_015:55 752.906783
57 a221oi_2_Y_015:55 a221oi_2_Y_015:56 752.906783
58 a221oi_2_Y_015:56 a221oi_2_Y_015:57 752.906783
59 a221oi_2_Y_015:57 a221oi_2_Y_015:58 752.906783
60 a221oi_2_Y_015:58 a221oi_2_Y_015:59 752.906783
61 a221oi_2_Y_015:59 a221oi_2_Y_015:60 752.906783
62 a221oi_2_Y_015:60 a221oi_2_Y_015:61 752.906783
63 a221oi_2_Y_015:61 a221oi_2_Y_015:62 752.906783
64 a221oi_2_Y_015:62 a221oi_2_Y_015:63 752.906783
65 a221oi_2_Y_015:63 a221oi_2_Y_015:64 752.906783
66 a221oi_2_Y_015:64 a221oi_2_Y_015:65 752.906783
67 a221oi_2_Y_015:65 a221oi_2_Y_015:66 752.906783
68 a221oi_2_Y_015:66 a221oi_2_Y_015:67 752.906783
69 a221oi_2_Y_015:67 a221oi_2_Y_015:68 752.906783
70 a221oi_2_Y_015:68 a221oi_2_Y_015:69 752.906783
71 a221oi_2_Y_015:69 a221oi_2_Y_015:70 752.906783
72 a221oi_2_Y_015:70 a221oi_2_Y_015:71 752.906783
73 a221oi_2_Y_015:71 a221oi_2_Y_015:72 752.906783
74 a221oi_2_Y_015:72 a221oi_2_Y_015:73 752.906783
75 a221oi_2_Y_015:73 a221oi_2_Y_015:74 752.906783
76 a221oi_2_Y_015:74 a221oi_2_Y_015:75 752.906783
77 a221oi_2_Y_015:75 a221oi_2_Y_015:76 752.906783
78 a221oi_2_Y_015:76 a221oi_2_Y_015:77 752.906783
79 a221oi_2_Y_015:77 a221oi_2_Y_015:78 752.906783
80 a221oi_2_Y_015:78 a221oi_2_Y_015:79 752.906783
81 a221oi_2_Y_015:79 a221oi_2_Y_015:80 752.906783
82 a221oi_2_Y_015:80 a221oi_2_Y_015:81 752.906783
83 a221oi_2_Y_015:81 a221oi_2_Y_015:82 752.906783
84 a221oi_2_Y_015:82 a221oi_2_Y_015:83 752.906783
85 a221oi_2_Y_015:83 a221oi_2_Y_015:84 752.906783
86 a221oi_2_Y_015:84 a221oi_2_Y_015:85 752.906783
87 a221oi_2_Y_015:85 a221oi_2_Y_015:86 752.906783
88 a221oi_2_Y_015:86 a221oi_2_Y_015:87 752.906783
89 a221oi_2_Y_015:87 a221oi_2_Y_015:88 752.906783
90 a221oi_2_Y_015:88 a221oi_2_Y_015:89 752.906783
91 a221oi_2_Y_015:89 a221oi_2_Y_015:90 752.906783
92 a221oi_2_Y_015:90 a221oi_2_Y_015:91 752.906783
93 a221oi_2_Y_015:91 a221oi_2_Y_015:92 752.906783
94 a221oi_2_Y_015:92 a221oi_2_Y_015:93 752.906783
95 a221oi_2_Y_015:93 a221oi_2_Y_015:94 752.906783
96 a221oi_2_Y_015:94 a221oi_2_Y_015:95 752.906783
97 a221oi_2_Y_015:95 u2:A 0
*END
