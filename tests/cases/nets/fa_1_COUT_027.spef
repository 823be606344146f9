// Written by abceff nets -seed 1
// Case net fa_1_COUT_027: fa_1 COUT driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_027"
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

*D_NET fa_1_COUT_027 76.207731
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_027:1 0.437975466
2 fa_1_COUT_027:2 0.875950931
3 fa_1_COUT_027:3 0.875950931
4 fa_1_COUT_027:4 0.875950931
5 fa_1_COUT_027:5 0.875950931
6 fa_1_COUT_027:6 0.875950931
7 fa_1_COUT_027:7 0.875950931
8 fa_1_COUT_027:8 0.875950931
9 fa_1_COUT_027:9 0.875950931
10 fa_1_COUT_027:10 0.875950931
11 fa_1_COUT_027:11 0.875950931
12 fa_1_COUT_027:12 0.875950931
13 fa_1_COUT_027:13 0.875950931
14 fa_1_COUT_027:14 0.875950931
15 fa_1_COUT_027:15 0.875950931
16 fa_1_COUT_027:16 0.875950931
17 fa_1_COUT_027:17 0.875950931
18 fa_1_COUT_027:18 0.875950931
19 fa_1_COUT_027:19 0.875950931
20 fa_1_COUT_027:20 0.875950931
21 fa_1_COUT_027:21 0.875950931
22 fa_1_COUT_027:22 0.875950931
23 fa_1_COUT_027:23 0.875950931
24 fa_1_COUT_027:24 0.875950931
25 fa_1_COUT_027:25 0.875950931
26 fa_1_COUT_027:26 0.875950931
27 fa_1_COUT_027:27 0.875950931
28 fa_1_COUT_027:28 0.875950931
29 fa_1_COUT_027:29 0.875950931
30 fa_1_COUT_027:30 1.29932721
31 fa_1_COUT_027:31 0.846752567
32 fa_1_COUT_027:32 0.846752567
33 fa_1_COUT_027:33 0.846752567
34 fa_1_COUT_027:34 0.846752567
35 fa_1_COUT_027:35 0.846752567
36 fa_1_COUT_027:36 0.846752567
37 fa_1_COUT_027:37 0.846752567
38 fa_1_COUT_027:38 0.846752567
39 fa_1_COUT_027:39 0.846752567
40 fa_1_COUT_027:40 0.846752567
41 fa_1_COUT_027:41 0.846752567
42 fa_1_COUT_027:42 0.846752567
43 fa_1_COUT_027:43 0.846752567
44 fa_1_COUT_027:44 0.846752567
45 fa_1_COUT_027:45 0.423376283
46 fa_1_COUT_027:46 0.875950931
47 fa_1_COUT_027:47 0.875950931
48 fa_1_COUT_027:48 0.875950931
49 fa_1_COUT_027:49 0.875950931
50 fa_1_COUT_027:50 0.875950931
51 fa_1_COUT_027:51 0.875950931
52 fa_1_COUT_027:52 0.875950931
53 fa_1_COUT_027:53 0.875950931
54 fa_1_COUT_027:54 0.875950931
55 fa_1_COUT_027:55 0.875950931
56 fa_1_COUT_027:56 0.875950931
57 fa_1_COUT_027:57 0.875950931
58 fa_1_COUT_027:58 0.875950931
59 fa_1_COUT_027:59 0.875950931
60 fa_1_COUT_027:60 0.875950931
61 fa_1_COUT_027:61 0.875950931
62 fa_1_COUT_027:62 0.875950931
63 fa_1_COUT_027:63 0.875950931
64 fa_1_COUT_027:64 0.875950931
65 fa_1_COUT_027:65 0.875950931
66 fa_1_COUT_027:66 0.875950931
67 fa_1_COUT_027:67 0.875950931
68 fa_1_COUT_027:68 0.875950931
69 fa_1_COUT_027:69 0.875950931
70 fa_1_COUT_027:70 0.875950931
71 fa_1_COUT_027:71 0.875950931
72 fa_1_COUT_027:72 0.875950931
73 fa_1_COUT_027:73 0.875950931
74 fa_1_COUT_027:74 0.861351749
75 fa_1_COUT_027:75 0.846752567
76 fa_1_COUT_027:76 0.846752567
77 fa_1_COUT_027:77 0.846752567
78 fa_1_COUT_027:78 0.846752567
79 fa_1_COUT_027:79 0.846752567
80 fa_1_COUT_027:80 0.846752567
81 fa_1_COUT_027:81 0.846752567
82 fa_1_COUT_027:82 0.846752567
83 fa_1_COUT_027:83 0.846752567
84 fa_1_COUT_027:84 0.846752567
85 fa_1_COUT_027:85 0.846752567
86 fa_1_COUT_027:86 0.846752567
87 fa_1_COUT_027:87 0.846752567
88 fa_1_COUT_027:88 0.846752567
89 fa_1_COUT_027:89 0.423376283
*RES
1 u0:COUT fa_1_COUT_027:1 0
2 fa_1_COUT_027:1 fa_1_COUT_027:2 752.197276
3 fa_1_COUT_027:2 fa_1_COUT_027:3 752.197276
4 fa_1_COUT_027:3 fa_1_COUT_027:4 752.197276
5 fa_1_COUT_027:4 fa_1_COUT_027:5 752.197276
6 fa_1_COUT_027:5 fa_1_COUT_027:6 752.197276
7 fa_1_COUT_027:6 fa_1_COUT_027:7 752.197276
8 fa_1_COUT_027:7 fa_1_COUT_027:8 752.197276
9 fa_1_COUT_027:8 fa_1_COUT_027:9 752.197276
10 fa_1_COUT_027:9 fa_1_COUT_027:10 752.197276
11 fa_1_COUT_027:10 fa_1_COUT_027:11 752.197276
12 fa_1_COUT_027:11 fa_1_COUT_027:12 752.197276
13 fa_1_COUT_027:12 fa_1_COUT_027:13 752.197276
14 fa_1_COUT_027:13 fa_1_COUT_027:14 752.197276
15 fa_1_COUT_027:14 fa_1_COUT_027:15 752.197276
16 fa_1_COUT_027:15 fa_1_COUT_027:16 752.197276
17 fa_1_COUT_027:16 fa_1_COUT_027:17 752.197276
18 fa_1_COUT_027:17 fa_1_COUT_027:18 752.197276
19 fa_1_COUT_027:18 fa_1_COUT_027:19 752.197276
20 fa_1_COUT_027:19 fa_1_COUT_027:20 752.197276
21 fa_1_COUT_027:20 fa_1_COUT_027:21 752.197276
22 fa_1_COUT_027:21 fa_1_COUT_027:22 752.197276
23 fa_1_COUT_027:22 fa_1_COUT_027:23 752.197276
24 fa_1_COUT_027:23 fa_1_COUT_027:24 752.197276
25 fa_1_COUT_027:24 fa_1_COUT_027:25 752.197276
26 fa_1_COUT_027:25 fa_1_COUT_027:26 752.197276
27 fa_1_COUT_027:26 fa_1_COUT_027:27 752.197276
28 fa_1_COUT_027:27 fa_1_COUT_027:28 752.197276
29 fa_1_COUT_027:28 fa_1_COUT_027:29 752.197276
30 fa_1_COUT_027:29 fa_1_COUT_027:30 752.197276
31 fa_1_COUT_027:30 fa_1_COUT_027:31 727.124034
32 fa_1_COUT_027:31 fa_1_COUT_027:32 727.124034
33 fa_1_COUT_027:32 fa_1_COUT_027:33 727.124034
34 fa_1_COUT_027:33 fa_1_COUT_027:34 727.124034
35 fa_1_COUT_027:34 fa_1_COUT_027:35 727.124034
36 fa_1_COUT_027:35 fa_1_COUT_027:36 727.124034
37 fa_1_COUT_027:36 fa_1_COUT_027:37 727.124034
38 fa_1_COUT_027:37 fa_1_COUT_027:38 727.124034
39 fa_1_COUT_027:38 fa_1_COUT_027:39 727.124034
40 fa_1_COUT_027:39 fa_1_COUT_027:40 727.124034
41 fa_1_COUT_027:40 fa_1_COUT_027:41 727.124034
42 fa_1_COUT_027:41 fa_1_COUT_027:42 727.124034
43 fa_1_COUT_027:42 fa_1_COUT_027:43 727.124034
44 fa_1_COUT_027:43 fa_1_COUT_027:44 727.124034
45 fa_1_COUT_027:44 fa_1_COUT_027:45 727.124034
46 fa_1_COUT_027:45 u1:A 0
47 fa_1_COUT_027:30 fa_1_COUT_027:46 752.197276
48 fa_1_COUT_027:46 fa_1_COUT_027:47 752.197276
49 fa_1_COUT_027:47 fa_1_COUT_027:48 752.197276
50 fa_1_COUT_027:48 fa_1_COUT_027:49 752.197276
51 fa_1_COUT_027:49 fa_1_COUT_027:50 752.197276
52 fa_1_COUT_027:50 fa_1_COUT_027:51 752.197276
53 fa_1_COUT_027:51 fa_1_COUT_027:52 752.197276
54 fa_1_COUT_027:52 fa_1_COUT_027:53 752.197276
55 fa_1_COUT_027:53 fa_1_COUT_027:54 752.197276
56 fa_1_COUT_027:54 fa_1_COUT_027:55 752.197276
57 fa_1_COUT_027:55 fa_1_COUT_027:56 752.197276
58 fa_1_COUT_027:56 fa_1_COUT_027:57 752.197276
59 fa_1_COUT_027:57 fa_1_COUT_027:58 752.197276
60 fa_1_COUT_027:58 fa_1_COUT_027:59 752.197276
61 fa_1_COUT_027:59 fa_1_COUT_027:60 752.197276
62 fa_1_COUT_027:60 fa_1_COUT_027:61 752.197276
63 fa_1_COUT_027:61 fa_1_COUT_027:62 752.197276
64 fa_1_COUT_027:62 fa_1_COUT_027:63 752.197276
65 fa_1_COUT_027:63 fa_1_COUT_027:64 752.197276
66 fa_1_COUT_027:64 fa_1_COUT_027:65 752.197276
67 fa_1_COUT_027:65 fa_1_COUT_027:66 752.197276
68 fa_1_COUT_027:66 fa_1_COUT_027:67 752.197276
69 fa_1_COUT_027:67 fa_1_COUT_027:68 752.197276
70 fa_1_COUT_027:68 fa_1_COUT_027:69 752.197276
71 fa_1_COUT_027:69 fa_1_COUT_027:70 752.197276
72 fa_1_COUT_027:70 fa_1_COUT_027:71 752.197276
73 fa_1_COUT_027:71 fa_1_COUT_027:72 752.197276
74 fa_1_COUT_027:72 fa_1_COUT_027:73 752.197276
75 fa_1_COUT_027:73 fa_1_COUT_027:74 752.197276
76 fa_1_COUT_027:74 fa_1_COUT_027:75 727.124034
77 fa_1_COUT_027:75 fa_1_COUT_027:76 727.124034
78 fa_1_COUT_027:76 fa_1_COUT_027:77 727.124034
79 fa_1_COUT_027:77 fa_1_COUT_027:78 727.124034
80 fa_1_COUT_027:78 fa_1_COUT_027:79 727.124034
81 fa_1_COUT_027:79 fa_1_COUT_027:80 727.124034
82 fa_1_COUT_027:80 fa_1_COUT_027:81 727.124034
83 fa_1_COUT_027:81 fa_1_COUT_027:82 727.124034
84 fa_1_COUT_027:82 fa_1_COUT_027:83 727.124034
85 fa_1_COUT_027:83 fa_1_COUT_027:84 727.124034
86 fa_1_COUT_027:84 fa_1_COUT_027:85 727.124034
87 fa_1_COUT_027:85 fa_1_COUT_027:86 727.124034
88 fa_1_COUT_027:86 fa_1_COUT_027:87 727.124034
89 fa_1_COUT_027:87 fa_1_COUT_027:88 727.124034
90 fa_1_COUT_027:88 fa_1_COUT_027:89 727.124034
91 fa_1_COUT_027:89 u2:B 0
*END
