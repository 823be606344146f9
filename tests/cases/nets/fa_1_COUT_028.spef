// Written by abceff nets -seed 1
// Case net fa_1_COUT_028: fa_1 COUT driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_028"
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

*D_NET fa_1_COUT_028 78.469469
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_028:1 0.435941494
2 fa_1_COUT_028:2 0.871882989
3 fa_1_COUT_028:3 0.871882989
4 fa_1_COUT_028:4 0.871882989
5 fa_1_COUT_028:5 0.871882989
6 fa_1_COUT_028:6 0.871882989
7 fa_1_COUT_028:7 0.871882989
8 fa_1_COUT_028:8 0.871882989
9 fa_1_COUT_028:9 0.871882989
10 fa_1_COUT_028:10 0.871882989
11 fa_1_COUT_028:11 0.871882989
12 fa_1_COUT_028:12 0.871882989
13 fa_1_COUT_028:13 0.871882989
14 fa_1_COUT_028:14 0.871882989
15 fa_1_COUT_028:15 0.871882989
16 fa_1_COUT_028:16 0.871882989
17 fa_1_COUT_028:17 0.871882989
18 fa_1_COUT_028:18 0.871882989
19 fa_1_COUT_028:19 0.871882989
20 fa_1_COUT_028:20 0.871882989
21 fa_1_COUT_028:21 0.871882989
22 fa_1_COUT_028:22 0.871882989
23 fa_1_COUT_028:23 0.871882989
24 fa_1_COUT_028:24 0.871882989
25 fa_1_COUT_028:25 0.871882989
26 fa_1_COUT_028:26 0.871882989
27 fa_1_COUT_028:27 0.871882989
28 fa_1_COUT_028:28 0.871882989
29 fa_1_COUT_028:29 0.871882989
30 fa_1_COUT_028:30 0.871882989
31 fa_1_COUT_028:31 0.871882989
32 fa_1_COUT_028:32 0.871882989
33 fa_1_COUT_028:33 0.871882989
34 fa_1_COUT_028:34 0.871882989
35 fa_1_COUT_028:35 0.871882989
36 fa_1_COUT_028:36 0.871882989
37 fa_1_COUT_028:37 0.871882989
38 fa_1_COUT_028:38 0.871882989
39 fa_1_COUT_028:39 0.871882989
40 fa_1_COUT_028:40 0.871882989
41 fa_1_COUT_028:41 0.871882989
42 fa_1_COUT_028:42 0.871882989
43 fa_1_COUT_028:43 0.871882989
44 fa_1_COUT_028:44 0.871882989
45 fa_1_COUT_028:45 0.871882989
46 fa_1_COUT_028:46 1.2888705
47 fa_1_COUT_028:47 0.852929011
48 fa_1_COUT_028:48 0.852929011
49 fa_1_COUT_028:49 0.852929011
50 fa_1_COUT_028:50 0.852929011
51 fa_1_COUT_028:51 0.852929011
52 fa_1_COUT_028:52 0.852929011
53 fa_1_COUT_028:53 0.852929011
54 fa_1_COUT_028:54 0.852929011
55 fa_1_COUT_028:55 0.852929011
56 fa_1_COUT_028:56 0.852929011
57 fa_1_COUT_028:57 0.852929011
58 fa_1_COUT_028:58 0.852929011
59 fa_1_COUT_028:59 0.852929011
60 fa_1_COUT_028:60 0.852929011
61 fa_1_COUT_028:61 0.852929011
62 fa_1_COUT_028:62 0.852929011
63 fa_1_COUT_028:63 0.852929011
64 fa_1_COUT_028:64 0.852929011
65 fa_1_COUT_028:65 0.852929011
66 fa_1_COUT_028:66 0.852929011
67 fa_1_COUT_028:67 0.852929011
68 fa_1_COUT_028:68 0.852929011
69 fa_1_COUT_028:69 0.426464505
70 fa_1_COUT_028:70 0.852929011
71 fa_1_COUT_028:71 0.852929011
72 fa_1_COUT_028:72 0.852929011
73 fa_1_COUT_028:73 0.852929011
74 fa_1_COUT_028:74 0.852929011
75 fa_1_COUT_028:75 0.852929011
76 fa_1_COUT_028:76 0.852929011
77 fa_1_COUT_028:77 0.852929011
78 fa_1_COUT_028:78 0.852929011
79 fa_1_COUT_028:79 0.852929011
80 fa_1_COUT_028:80 0.852929011
81 fa_1_COUT_028:81 0.852929011
82 fa_1_COUT_028:82 0.852929011
83 fa_1_COUT_028:83 0.852929011
84 fa_1_COUT_028:84 0.852929011
85 fa_1_COUT_028:85 0.852929011
86 fa_1_COUT_028:86 0.852929011
87 fa_1_COUT_028:87 0.852929011
88 fa_1_COUT_028:88 0.852929011
89 fa_1_COUT_028:89 0.852929011
90 fa_1_COUT_028:90 0.852929011
91 fa_1_COUT_028:91 0.852929011
92 fa_1_COUT_028:92 0.426464505
*RES
1 u0:COUT fa_1_COUT_028:1 0
2 fa_1_COUT_028:1 fa_1_COUT_028:2 748.704049
3 fa_1_COUT_028:2 fa_1_COUT_028:3 748.704049
4 fa_1_COUT_028:3 fa_1_COUT_028:4 748.704049
5 fa_1_COUT_028:4 fa_1_COUT_028:5 748.704049
6 fa_1_COUT_028:5 fa_1_COUT_028:6 748.704049
7 fa_1_COUT_028:6 fa_1_COUT_028:7 748.704049
8 fa_1_COUT_028:7 fa_1_COUT_028:8 748.704049
9 fa_1_COUT_028:8 fa_1_COUT_028:9 748.704049
10 fa_1_COUT_028:9 fa_1_COUT_028:10 748.704049
11 fa_1_COUT_028:10 fa_1_COUT_028:11 748.704049
12 fa_1_COUT_028:11 fa_1_COUT_028:12 748.704049
13 fa_1_COUT_028:12 fa_1_COUT_028:13 748.704049
14 fa_1_COUT_028:13 fa_1_COUT_028:14 748.704049
15 fa_1_COUT_028:14 fa_1_COUT_028:15 748.704049
16 fa_1_COUT_028:15 fa_1_COUT_028:16 748.704049
17 fa_1_COUT_028:16 fa_1_COUT_028:17 748.704049
18 fa_1_COUT_028:17 fa_1_COUT_028:18 748.704049
19 fa_1_COUT_028:18 fa_1_COUT_028:19 748.704049
20 fa_1_COUT_028:19 fa_1_COUT_028:20 748.704049
21 fa_1_COUT_028:20 fa_1_COUT_028:21 748.704049
22 fa_1_COUT_028:21 fa_1_COUT_028:22 748.704049
23 fa_1_COUT_028:22 fa_1_COUT_028:23 748.704049
24 fa_1_COUT_028:23 fa_1_COUT_028:24 748.704049
25 fa_1_COUT_028:24 fa_1_COUT_028:25 748.704049
26 fa_1_COUT_028:25 fa_1_COUT_028:26 748.704049
27 fa_1_COUT_028:26 fa_1_COUT_028:27 748.704049
28 fa_1_COUT_028:27 fa_1_COUT_028:28 748.704049
29 fa_1_COUT_028:28 fa_1_COUT_028:29 748.704049
30 fa_1_COUT_028:29 fa_1_COUT_028:30 748.704049
31 fa_1_COUT_028:30 fa_1_COUT_028:31 748.704049
32 fa_1_COUT_028:31 fa_1_COUT_028:32 748.704049
33 fa_1_COUT_028:32 fa_1_COUT_028:33 748.704049
34 fa_1_COUT_028:33 fa_1_COUT_028:34 748.704049
35 fa_1_COUT_028:34 fa_1_COUT_028:35 748.704049
36 fa_1_COUT_028:35 fa_1_COUT_028:36 748.704049
37 fa_1_COUT_028:36 fa_1_COUT_028:37 748.704049
38 fa_1_COUT_028:37 fa_1_COUT_028:38 748.704049
39 fa_1_COUT_028:38 fa_1_COUT_028:39 748.704049
40 fa_1_COUT_028:39 fa_1_COUT_028:40 748.704049
41 fa_1_COUT_028:40 fa_1_COUT_028:41 748.704049
42 fa_1_COUT_028:41 fa_1_COUT_028:42 748.704049
43 fa_1_COUT_028:42 fa_1_COUT_028:43 748.704049
44 fa_1_COUT_028:43 fa_1_COUT_028:44 748.704049
45 fa_1_COUT_028:44 fa_1_COUT_028:45 748.704049
46 fa_1_COUT_028:45 fa_1_COUT_028:46 748.704049
47 fa_1_COUT_028:46 fa_1_COUT_028:47 732.427874
48 fa_1_COUT_028:47 fa_1_COUT_028:48 732.427874
49 fa_1_COUT_028:48 fa_1_COUT_028:49 732.427874
50 fa_1_COUT_028:49 fa_1_COUT_028:50 732.427874
51 fa_1_COUT_028:50 fa_1_COUT_028:51 732.427874
52 fa_1_COUT_028:51 fa_1_COUT_028:52 732.427874
53 fa_1_COUT_028:52 fa_1_COUT_028:53 732.427874
54 fa_1_COUT_028:53 fa_1_COUT_028:54 732.427874
55 fa_1_COUT_028:54 fa_1_COUT_028:55 732.427874
56 fa_1_COUT_028:55 fa_1_COUT_028:56 732.427874
57 fa_1_COUT_028:56 fa_1_COUT_028:57 732.427874
58 fa_1_COUT_028:57 fa_1_COUT_028:58 732.427874
59 fa_1_COUT_028:58 fa_1_COUT_028:59 732.427874
60 fa_1_COUT_028:59 fa_1_COUT_028:60 732.427874
61 fa_1_COUT_028:60 fa_1_COUT_028:61 732.427874
62 fa_1_COUT_028:61 fa_1_COUT_028:62 732.427874
63 fa_1_COUT_028:62 fa_1_COUT_028:63 732.427874
64 fa_1_COUT_028:63 fa_1_COUT_028:64 732.427874
65 fa_1_COUT_028:64 fa_1_COUT_028:65 732.427874
66 fa_1_COUT_028:65 fa_1_COUT_028:66 732.427874
67 fa_1_COUT_028:66 fa_1_COUT_028:67 732.427874
68 fa_1_COUT_028:67 fa_1_COUT_028:68 732.427874
69 fa_1_COUT_028:68 fa_1_COUT_028:69 732.427874
70 fa_1_COUT_028:69 u1:A 0
71 fa_1_COUT_028:46 fa_1_COUT_028:70 732.427874
72 fa_1_COUT_028:70 fa_1_COUT_028:71 732.427874
73 fa_1_COUT_028:71 fa_1_COUT_028:72 732.427874
74 fa_1_COUT_028:72 fa_1_COUT_028:73 732.427874
75 fa_1_COUT_028:73 fa_1_COUT_028:74 732.427874
76 fa_1_COUT_028:74 fa_1_COUT_028:75 732.427874
77 fa_1_COUT_028:75 fa_1_COUT_028:76 732.427874
78 fa_1_COUT_028:76 fa_1_COUT_028:77 732.427874
79 fa_1_COUT_028:77 fa_1_COUT_028:78 732.427874
80 fa_1_COUT_028:78 fa_1_COUT_028:79 732.427874
81 fa_1_COUT_028:79 fa_1_COUT_028:80 732.427874
82 fa_1_COUT_028:80 fa_1_COUT_028:81 732.427874
83 fa_1_COUT_028:81 fa_1_COUT_028:82 732.427874
84 fa_1_COUT_028:82 fa_1_COUT_028:83 732.427874
85 fa_1_COUT_028:83 fa_1_COUT_028:84 732.427874
86 fa_1_COUT_028:84 fa_1_COUT_028:85 732.427874
87 fa_1_COUT_028:85 fa_1_COUT_028:86 732.427874
88 fa_1_COUT_028:86 fa_1_COUT_028:87 732.427874
89 fa_1_COUT_028:87 fa_1_COUT_028:88 732.427874
90 fa_1_COUT_028:88 fa_1_COUT_028:89 732.427874
91 fa_1_COUT_028:89 fa_1_COUT_028:90 732.427874
92 fa_1_COUT_028:90 fa_1_COUT_028:91 732.427874
93 fa_1_COUT_028:91 fa_1_COUT_028:92 732.427874
94 fa_1_COUT_028:92 u2:A 0
*END
