// Written by abceff nets -seed 1
// Case net fa_1_SUM_027: fa_1 SUM driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_027"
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

*D_NET fa_1_SUM_027 86.3892148
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_027:1 0.436309166
2 fa_1_SUM_027:2 0.872618331
3 fa_1_SUM_027:3 0.872618331
4 fa_1_SUM_027:4 0.872618331
5 fa_1_SUM_027:5 0.872618331
6 fa_1_SUM_027:6 0.872618331
7 fa_1_SUM_027:7 0.872618331
8 fa_1_SUM_027:8 0.872618331
9 fa_1_SUM_027:9 0.872618331
10 fa_1_SUM_027:10 0.872618331
11 fa_1_SUM_027:11 0.872618331
12 fa_1_SUM_027:12 0.872618331
13 fa_1_SUM_027:13 0.872618331
14 fa_1_SUM_027:14 0.872618331
15 fa_1_SUM_027:15 0.872618331
16 fa_1_SUM_027:16 0.872618331
17 fa_1_SUM_027:17 0.872618331
18 fa_1_SUM_027:18 0.872618331
19 fa_1_SUM_027:19 0.872618331
20 fa_1_SUM_027:20 0.872618331
21 fa_1_SUM_027:21 0.872618331
22 fa_1_SUM_027:22 0.872618331
23 fa_1_SUM_027:23 0.872618331
24 fa_1_SUM_027:24 0.872618331
25 fa_1_SUM_027:25 0.872618331
26 fa_1_SUM_027:26 0.872618331
27 fa_1_SUM_027:27 0.872618331
28 fa_1_SUM_027:28 0.872618331
29 fa_1_SUM_027:29 0.872618331
30 fa_1_SUM_027:30 0.872618331
31 fa_1_SUM_027:31 0.872618331
32 fa_1_SUM_027:32 0.872618331
33 fa_1_SUM_027:33 0.872618331
34 fa_1_SUM_027:34 1.29609487
35 fa_1_SUM_027:35 0.846953086
36 fa_1_SUM_027:36 0.846953086
37 fa_1_SUM_027:37 0.846953086
38 fa_1_SUM_027:38 0.846953086
39 fa_1_SUM_027:39 0.846953086
40 fa_1_SUM_027:40 0.846953086
41 fa_1_SUM_027:41 0.846953086
42 fa_1_SUM_027:42 0.846953086
43 fa_1_SUM_027:43 0.846953086
44 fa_1_SUM_027:44 0.846953086
45 fa_1_SUM_027:45 0.846953086
46 fa_1_SUM_027:46 0.846953086
47 fa_1_SUM_027:47 0.846953086
48 fa_1_SUM_027:48 0.846953086
49 fa_1_SUM_027:49 0.846953086
50 fa_1_SUM_027:50 0.846953086
51 fa_1_SUM_027:51 0.423476543
52 fa_1_SUM_027:52 0.872618331
53 fa_1_SUM_027:53 0.872618331
54 fa_1_SUM_027:54 0.872618331
55 fa_1_SUM_027:55 0.872618331
56 fa_1_SUM_027:56 0.872618331
57 fa_1_SUM_027:57 0.872618331
58 fa_1_SUM_027:58 0.872618331
59 fa_1_SUM_027:59 0.872618331
60 fa_1_SUM_027:60 0.872618331
61 fa_1_SUM_027:61 0.872618331
62 fa_1_SUM_027:62 0.872618331
63 fa_1_SUM_027:63 0.872618331
64 fa_1_SUM_027:64 0.872618331
65 fa_1_SUM_027:65 0.872618331
66 fa_1_SUM_027:66 0.872618331
67 fa_1_SUM_027:67 0.872618331
68 fa_1_SUM_027:68 0.872618331
69 fa_1_SUM_027:69 0.872618331
70 fa_1_SUM_027:70 0.872618331
71 fa_1_SUM_027:71 0.872618331
72 fa_1_SUM_027:72 0.872618331
73 fa_1_SUM_027:73 0.872618331
74 fa_1_SUM_027:74 0.872618331
75 fa_1_SUM_027:75 0.872618331
76 fa_1_SUM_027:76 0.872618331
77 fa_1_SUM_027:77 0.872618331
78 fa_1_SUM_027:78 0.872618331
79 fa_1_SUM_027:79 0.872618331
80 fa_1_SUM_027:80 0.872618331
81 fa_1_SUM_027:81 0.872618331
82 fa_1_SUM_027:82 0.872618331
83 fa_1_SUM_027:83 0.872618331
84 fa_1_SUM_027:84 0.859785709
85 fa_1_SUM_027:85 0.846953086
86 fa_1_SUM_027:86 0.846953086
87 fa_1_SUM_027:87 0.846953086
88 fa_1_SUM_027:88 0.846953086
89 fa_1_SUM_027:89 0.846953086
90 fa_1_SUM_027:90 0.846953086
91 fa_1_SUM_027:91 0.846953086
92 fa_1_SUM_027:92 0.846953086
93 fa_1_SUM_027:93 0.846953086
94 fa_1_SUM_027:94 0.846953086
95 fa_1_SUM_027:95 0.846953086
96 fa_1_SUM_027:96 0.846953086
97 fa_1_SUM_027:97 0.846953086
98 fa_1_SUM_027:98 0.846953086
99 fa_1_SUM_027:99 0.846953086
100 fa_1_SUM_027:100 0.846953086
101 fa_1_SUM_027:101 0.423476543
*RES
1 u0:SUM fa_1_SUM_027:1 0
2 fa_1_SUM_027:1 fa_1_SUM_027:2 749.335503
3 fa_1_SUM_027:2 fa_1_SUM_027:3 749.335503
4 fa_1_SUM_027:3 fa_1_SUM_027:4 749.335503
5 fa_1_SUM_027:4 fa_1_SUM_027:5 749.335503
6 fa_1_SUM_027:5 fa_1_SUM_027:6 749.335503
7 fa_1_SUM_027:6 fa_1_SUM_027:7 749.335503
8 fa_1_SUM_027:7 fa_1_SUM_027:8 749.335503
9 fa_1_SUM_027:8 fa_1_SUM_027:9 749.335503
10 fa_1_SUM_027:9 fa_1_SUM_027:10 749.335503
11 fa_1_SUM_027:10 fa_1_SUM_027:11 749.335503
12 fa_1_SUM_027:11 fa_1_SUM_027:12 749.335503
13 fa_1_SUM_027:12 fa_1_SUM_027:13 749.335503
14 fa_1_SUM_027:13 fa_1_SUM_027:14 749.335503
15 fa_1_SUM_027:14 fa_1_SUM_027:15 749.335503
16 fa_1_SUM_027:15 fa_1_SUM_027:16 749.335503
17 fa_1_SUM_027:16 fa_1_SUM_027:17 749.335503
18 fa_1_SUM_027:17 fa_1_SUM_027:18 749.335503
19 fa_1_SUM_027:18 fa_1_SUM_027:19 749.335503
20 fa_1_SUM_027:19 fa_1_SUM_027:20 749.335503
21 fa_1_SUM_027:20 fa_1_SUM_027:21 749.335503
22 fa_1_SUM_027:21 fa_1_SUM_027:22 749.335503
23 fa_1_SUM_027:22 fa_1_SUM_027:23 749.335503
24 fa_1_SUM_027:23 fa_1_SUM_027:24 749.335503
25 fa_1_SUM_027:24 fa_1_SUM_027:25 749.335503
26 fa_1_SUM_027:25 fa_1_SUM_027:26 749.335503
27 fa_1_SUM_027:26 fa_1_SUM_027:27 749.335503
28 fa_1_SUM_027:27 fa_1_SUM_027:28 749.335503
29 fa_1_SUM_027:28 fa_1_SUM_027:29 749.335503
30 fa_1_SUM_027:29 fa_1_SUM_027:30 749.335503
31 fa_1_SUM_027:30 fa_1_SUM_027:31 749.335503
32 fa_1_SUM_027:31 fa_1_SUM_027:32 749.335503
33 fa_1_SUM_027:32 fa_1_SUM_027:33 749.335503
34 fa_1_SUM_027:33 fa_1_SUM_027:34 749.335503
35 fa_1_SUM_027:34 fa_1_SUM_027:35 727.296224
36 fa_1_SUM_027:35 fa_1_SUM_027:36 727.296224
37 fa_1_SUM_027:36 fa_1_SUM_027:37 727.296224
38 fa_1_SUM_027:37 fa_1_SUM_027:38 727.296224
39 fa_1_SUM_027:38 fa_1_SUM_027:39 727.296224
40 fa_1_SUM_027:39 fa_1_SUM_027:40 727.296224
41 fa_1_SUM_027:40 fa_1_SUM_027:41 727.296224
42 fa_1_SUM_027:41 fa_1_SUM_027:42 727.296224
43 fa_1_SUM_027:42 fa_1_SUM_027:43 727.296224
44 fa_1_SUM_027:43 fa_1_SUM_027:44 727.296224
45 fa_1_SUM_027:44 fa_1_SUM_027:45 727.296224
46 fa_1_SUM_027:45 fa_1_SUM_027:46 727.296224
47 fa_1_SUM_027:46 fa_1_SUM_027:47 727.296224
48 fa_1_SUM_027:47 fa_1_SUM_027:48 727.296224
49 fa_1_SUM_027:48 fa_1_SUM_027:49 727.296224
50 fa_1_SUM_027:49 fa_1_SUM_027:50 727.296224
51 fa_1_SUM_027:50 fa_1_SUM_027:51 727.296224
52 fa_1_SUM_027:51 u1:B 0
53 fa_1_SUM_027:34 fa_1_SUM_027:52 749.335503
54 fa_1_SUM_027:52 fa_1_SUM_027:53 749.335503
55 fa_1_SUM_027:53 fa_1_SUM_027:54 749.335503
56 fa_1_SUM_027:54 fa_1_SUM_027:55 749.335503
57 fa_1_SUM_027:55 fa_1_SUM_027:56 749.335503
58 fa_1_SUM_027:56 fa_1_SUM_027:57 749.335503
59 fa_1_SUM_027:57 fa_1_SUM_027:58 749.335503
60 fa_1_SUM_027:58 fa_1_SUM_027:59 749.335503
61 fa_1_SUM_027:59 fa_1_SUM_027:60 749.335503
62 fa_1_SUM_027:60 fa_1_SUM_027:61 749.335503
63 fa_1_SUM_027:61 fa_1_SUM_027:62 749.335503
64 fa_1_SUM_027:62 fa_1_SUM_027:63 749.335503
65 fa_1_SUM_027:63 fa_1_SUM_027:64 749.335503
66 fa_1_SUM_027:64 fa_1_SUM_027:65 749.335503
67 fa_1_SUM_027:65 fa_1_SUM_027:66 749.335503
68 fa_1_SUM_027:66 fa_1_SUM_027:67 749.335503
69 fa_1_SUM_027:67 fa_1_SUM_027:68 749.335503
70 fa_1_SUM_027:68 fa_1_SUM_027:69 749.335503
71 fa_1_SUM_027:69 fa_1_SUM_027:70 749.335503
72 fa_1_SUM_027:70 fa_1_SUM_027:71 749.335503
73 fa_1_SUM_027:71 fa_1_SUM_027:72 749.335503
74 fa_1_SUM_027:72 fa_1_SUM_027:73 749.335503
75 fa_1_SUM_027:73 fa_1_SUM_027:74 749.335503
76 fa_1_SUM_027:74 fa_1_SUM_027:75 749.335503
77 fa_1_SUM_027:75 fa_1_SUM_027:76 749.335503
78 fa_1_SUM_027:76 fa_1_SUM_027:77 749.335503
79 fa_1_SUM_027:77 fa_1_SUM_027:78 749.335503
80 fa_1_SUM_027:78 fa_1_SUM_027:79 749.335503
81 fa_1_SUM_027:79 fa_1_SUM_027:80 749.335503
82 fa_1_SUM_027:80 fa_1_SUM_027:81 749.335503
83 fa_1_SUM_027:81 fa_1_SUM_027:82 749.335503
84 fa_1_SUM_027:82 fa_1_SUM_027:83 749.335503
85 fa_1_SUM_027:83 fa_1_SUM_027:84 749.335503
86 fa_1_SUM_027:84 fa_1_SUM_027:85 727.296224
87 fa_1_SUM_027:85 fa_1_SUM_027:86 727.296224
88 fa_1_SUM_027:86 fa_1_SUM_027:87 727.296224
89 fa_1_SUM_027:87 fa_1_SUM_027:88 727.296224
90 fa_1_SUM_027:88 fa_1_SUM_027:89 727.296224
91 fa_1_SUM_027:89 fa_1_SUM_027:90 727.296224
92 fa_1_SUM_027:90 fa_1_SUM_027:91 727.296224
93 fa_1_SUM_027:91 fa_1_SUM_027:92 727.296224
94 fa_1_SUM_027:92 fa_1_SUM_027:93 727.296224
95 fa_1_SUM_027:93 fa_1_SUM_027:94 727.296224
96 fa_1_SUM_027:94 fa_1_SUM_027:95 727.296224
97 fa_1_SUM_027:95 fa_1_SUM_027:96 727.296224
98 fa_1_SUM_027:96 fa_1_SUM_027:97 727.296224
99 fa_1_SUM_027:97 fa_1_SUM_027:98 727.296224
100 fa_1_SUM_027:98 fa_1_SUM_027:99 727.296224
101 fa_1_SUM_027:99 fa_1_SUM_027:100 727.296224
102 fa_1_SUM_027:100 fa_1_SUM_027:101 727.296224
103 fa_1_SUM_027:101 u2:B 0
*END
