// Written by abceff nets -seed 1
// Case net fa_1_COUT_017: fa_1 COUT driving a comb of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_017"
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

*D_NET fa_1_COUT_017 70.8733187
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_017:1 0.421864992
2 fa_1_COUT_017:2 0.843729984
3 fa_1_COUT_017:3 0.843729984
4 fa_1_COUT_017:4 0.843729984
5 fa_1_COUT_017:5 0.843729984
6 fa_1_COUT_017:6 0.843729984
7 fa_1_COUT_017:7 0.843729984
8 fa_1_COUT_017:8 0.843729984
9 fa_1_COUT_017:9 0.843729984
10 fa_1_COUT_017:10 0.843729984
11 fa_1_COUT_017:11 0.843729984
12 fa_1_COUT_017:12 0.843729984
13 fa_1_COUT_017:13 0.843729984
14 fa_1_COUT_017:14 0.843729984
15 fa_1_COUT_017:15 0.843729984
16 fa_1_COUT_017:16 0.843729984
17 fa_1_COUT_017:17 0.843729984
18 fa_1_COUT_017:18 0.843729984
19 fa_1_COUT_017:19 0.843729984
20 fa_1_COUT_017:20 0.843729984
21 fa_1_COUT_017:21 0.843729984
22 fa_1_COUT_017:22 0.843729984
23 fa_1_COUT_017:23 0.843729984
24 fa_1_COUT_017:24 0.843729984
25 fa_1_COUT_017:25 0.843729984
26 fa_1_COUT_017:26 0.843729984
27 fa_1_COUT_017:27 0.843729984
28 fa_1_COUT_017:28 0.843729984
29 fa_1_COUT_017:29 1.26559498
30 fa_1_COUT_017:30 0.843729984
31 fa_1_COUT_017:31 0.843729984
32 fa_1_COUT_017:32 0.843729984
33 fa_1_COUT_017:33 0.843729984
34 fa_1_COUT_017:34 0.843729984
35 fa_1_COUT_017:35 0.843729984
36 fa_1_COUT_017:36 0.843729984
37 fa_1_COUT_017:37 0.843729984
38 fa_1_COUT_017:38 0.843729984
39 fa_1_COUT_017:39 0.843729984
40 fa_1_COUT_017:40 0.843729984
41 fa_1_COUT_017:41 0.843729984
42 fa_1_COUT_017:42 0.843729984
43 fa_1_COUT_017:43 0.421864992
44 fa_1_COUT_017:44 0.843729984
45 fa_1_COUT_017:45 0.843729984
46 fa_1_COUT_017:46 0.843729984
47 fa_1_COUT_017:47 0.843729984
48 fa_1_COUT_017:48 0.843729984
49 fa_1_COUT_017:49 0.843729984
50 fa_1_COUT_017:50 0.843729984
51 fa_1_COUT_017:51 0.843729984
52 fa_1_COUT_017:52 0.843729984
53 fa_1_COUT_017:53 0.843729984
54 fa_1_COUT_017:54 0.843729984
55 fa_1_COUT_017:55 0.843729984
56 fa_1_COUT_017:56 0.843729984
57 fa_1_COUT_017:57 0.843729984
58 fa_1_COUT_017:58 0.843729984
59 fa_1_COUT_017:59 0.843729984
60 fa_1_COUT_017:60 0.843729984
61 fa_1_COUT_017:61 0.843729984
62 fa_1_COUT_017:62 0.843729984
63 fa_1_COUT_017:63 0.843729984
64 fa_1_COUT_017:64 0.843729984
65 fa_1_COUT_017:65 0.843729984
66 fa_1_COUT_017:66 0.843729984
67 fa_1_COUT_017:67 0.843729984
68 fa_1_COUT_017:68 0.843729984
69 fa_1_COUT_017:69 0.843729984
70 fa_1_COUT_017:70 0.843729984
71 fa_1_COUT_017:71 0.843729984
72 fa_1_COUT_017:72 0.843729984
73 fa_1_COUT_017:73 0.843729984
74 fa_1_COUT_017:74 0.843729984
75 fa_1_COUT_017:75 0.843729984
76 fa_1_COUT_017:76 0.843729984
77 fa_1_COUT_017:77 0.843729984
78 fa_1_COUT_017:78 0.843729984
79 fa_1_COUT_017:79 0.843729984
80 fa_1_COUT_017:80 0.843729984
81 fa_1_COUT_017:81 0.843729984
82 fa_1_COUT_017:82 0.843729984
83 fa_1_COUT_017:83 0.843729984
84 fa_1_COUT_017:84 0.843729984
85 fa_1_COUT_017:85 0.421864992
*RES
1 u0:COUT fa_1_COUT_017:1 0
2 fa_1_COUT_017:1 fa_1_COUT_017:2 8.88959037
3 fa_1_COUT_017:2 fa_1_COUT_017:3 8.88959037
4 fa_1_COUT_017:3 fa_1_COUT_017:4 8.88959037
5 fa_1_COUT_017:4 fa_1_COUT_017:5 8.88959037
6 fa_1_COUT_017:5 fa_1_COUT_017:6 8.88959037
7 fa_1_COUT_017:6 fa_1_COUT_017:7 8.88959037
8 fa_1_COUT_017:7 fa_1_COUT_017:8 8.88959037
9 fa_1_COUT_017:8 fa_1_COUT_017:9 8.88959037
10 fa_1_COUT_017:9 fa_1_COUT_017:10 8.88959037
11 fa_1_COUT_017:10 fa_1_COUT_017:11 8.88959037
12 fa_1_COUT_017:11 fa_1_COUT_017:12 8.88959037
13 fa_1_COUT_017:12 fa_1_COUT_017:13 8.88959037
14 fa_1_COUT_017:13 fa_1_COUT_017:14 8.88959037
15 fa_1_COUT_017:14 fa_1_COUT_017:15 8.88959037
16 fa_1_COUT_017:15 fa_1_COUT_017:16 8.88959037
17 fa_1_COUT_017:16 fa_1_COUT_017:17 8.88959037
18 fa_1_COUT_017:17 fa_1_COUT_017:18 8.88959037
19 fa_1_COUT_017:18 fa_1_COUT_017:19 8.88959037
20 fa_1_COUT_017:19 fa_1_COUT_017:20 8.88959037
21 fa_1_COUT_017:20 fa_1_COUT_017:21 8.88959037
22 fa_1_COUT_017:21 fa_1_COUT_017:22 8.88959037
23 fa_1_COUT_017:22 fa_1_COUT_017:23 8.88959037
24 fa_1_COUT_017:23 fa_1_COUT_017:24 8.88959037
25 fa_1_COUT_017:24 fa_1_COUT_017:25 8.88959037
26 fa_1_COUT_017:25 fa_1_COUT_017:26 8.88959037
27 fa_1_COUT_017:26 fa_1_COUT_017:27 8.88959037
28 fa_1_COUT_017:27 fa_1_COUT_017:28 8.88959037
29 fa_1_COUT_017:28 fa_1_COUT_017:29 8.88959037
30 fa_1_COUT_017:29 fa_1_COUT_017:30 8.88959037
31 fa_1_COUT_017:30 fa_1_COUT_017:31 8.88959037
32 fa_1_COUT_017:31 fa_1_COUT_017:32 8.88959037
33 fa_1_COUT_017:32 fa_1_COUT_017:33 8.88959037
34 fa_1_COUT_017:33 fa_1_COUT_017:34 8.88959037
35 fa_1_COUT_017:34 fa_1_COUT_017:35 8.88959037
36 fa_1_COUT_017:35 fa_1_COUT_017:36 8.88959037
37 fa_1_COUT_017:36 fa_1_COUT_017:37 8.88959037
38 fa_1_COUT_017:37 fa_1_COUT_017:38 8.88959037
39 fa_1_COUT_017:38 fa_1_COUT_017:39 8.88959037
40 fa_1_COUT_017:39 fa_1_COUT_017:40 8.88959037
41 fa_1_COUT_017:40 fa_1_COUT_017:41 8.88959037
42 fa_1_COUT_017:41 fa_1_COUT_017:42 8.88959037
43 fa_1_COUT_017:42 fa_1_COUT_017:43 8.88959037
44 fa_1_COUT_017:43 u1:B 0
45 fa_1_COUT_017:29 fa_1_COUT_017:44 8.88959037
46 fa_1_COUT_017:44 fa_1_COUT_017:45 8.88959037
47 fa_1_COUT_017:45 fa_1_COUT_017:46 8.88959037
48 fa_1_COUT_017:46 fa_1_COUT_017:47 8.88959037
49 fa_1_COUT_017:47 fa_1_COUT_017:48 8.88959037
50 fa_1_COUT_017:48 fa_1_COUT_017:49 8.88959037
51 fa_1_COUT_017:49 fa_1_COUT_017:50 8.88959037
52 fa_1_COUT_017:50 fa_1_COUT_017:51 8.88959037
53 fa_1_COUT_017:51 fa_1_COUT_017:52 8.88959037
54 fa_1_COUT_017:52 fa_1_COUT_017:53 8.88959037
55 fa_1_COUT_017:53 fa_1_COUT_017:54 8.88959037
56 fa_1_COUT_017:54 fa_1_COUT_017:55 8.88959037
57 fa_1_COUT_017:55 fa_1_COUT_017:56 8.88959037
58 fa_1_COUT_017:56 fa_1_COUT_017:57 8.88959037
59 fa_1_COUT_017:57 fa_1_COUT_017:58 8.88959037
60 fa_1_COUT_017:58 fa_1_COUT_017:59 8.88959037
61 fa_1_COUT_017:59 fa_1_COUT_017:60 8.88959037
62 fa_1_COUT_017:60 fa_1_COUT_017:61 8.88959037
63 fa_1_COUT_017:61 fa_1_COUT_017:62 8.88959037
64 fa_1_COUT_017:62 fa_1_COUT_017:63 8.88959037
65 fa_1_COUT_017:63 fa_1_COUT_017:64 8.88959037
66 fa_1_COUT_017:64 fa_1_COUT_017:65 8.88959037
67 fa_1_COUT_017:65 fa_1_COUT_017:66 8.88959037
68 fa_1_COUT_017:66 fa_1_COUT_017:67 8.88959037
69 fa_1_COUT_017:67 fa_1_COUT_017:68 8.88959037
70 fa_1_COUT_017:68 fa_1_COUT_017:69 8.88959037
71 fa_1_COUT_017:69 fa_1_COUT_017:70 8.88959037
72 fa_1_COUT_017:70 fa_1_COUT_017:71 8.88959037
73 fa_1_COUT_017:71 fa_1_COUT_017:72 8.88959037
74 fa_1_COUT_017:72 fa_1_COUT_017:73 8.88959037
75 fa_1_COUT_017:73 fa_1_COUT_017:74 8.88959037
76 fa_1_COUT_017:74 fa_1_COUT_017:75 8.88959037
77 fa_1_COUT_017:75 fa_1_COUT_017:76 8.88959037
78 fa_1_COUT_017:76 fa_1_COUT_017:77 8.88959037
79 fa_1_COUT_017:77 fa_1_COUT_017:78 8.88959037
80 fa_1_COUT_017:78 fa_1_COUT_017:79 8.88959037
81 fa_1_COUT_017:79 fa_1_COUT_017:80 8.88959037
82 fa_1_COUT_017:80 fa_1_COUT_017:81 8.88959037
83 fa_1_COUT_017:81 fa_1_COUT_017:82 8.88959037
84 fa_1_COUT_017:82 fa_1_COUT_017:83 8.88959037
85 fa_1_COUT_017:83 fa_1_COUT_017:84 8.88959037
86 fa_1_COUT_017:84 fa_1_COUT_017:85 8.88959037
87 fa_1_COUT_017:85 u2:A 0
*END
