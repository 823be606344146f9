// Written by abceff nets -seed 1
// Case net fa_1_SUM_026: fa_1 SUM driving a chain of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_026"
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

*D_NET fa_1_SUM_026 69.858563
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_026:1 0.436616019
2 fa_1_SUM_026:2 0.873232038
3 fa_1_SUM_026:3 0.873232038
4 fa_1_SUM_026:4 0.873232038
5 fa_1_SUM_026:5 0.873232038
6 fa_1_SUM_026:6 0.873232038
7 fa_1_SUM_026:7 0.873232038
8 fa_1_SUM_026:8 0.873232038
9 fa_1_SUM_026:9 0.873232038
10 fa_1_SUM_026:10 0.873232038
11 fa_1_SUM_026:11 0.873232038
12 fa_1_SUM_026:12 0.873232038
13 fa_1_SUM_026:13 0.873232038
14 fa_1_SUM_026:14 0.873232038
15 fa_1_SUM_026:15 0.873232038
16 fa_1_SUM_026:16 0.873232038
17 fa_1_SUM_026:17 0.873232038
18 fa_1_SUM_026:18 0.873232038
19 fa_1_SUM_026:19 0.873232038
20 fa_1_SUM_026:20 0.873232038
21 fa_1_SUM_026:21 0.873232038
22 fa_1_SUM_026:22 0.873232038
23 fa_1_SUM_026:23 0.873232038
24 fa_1_SUM_026:24 0.873232038
25 fa_1_SUM_026:25 0.873232038
26 fa_1_SUM_026:26 0.873232038
27 fa_1_SUM_026:27 0.873232038
28 fa_1_SUM_026:28 0.873232038
29 fa_1_SUM_026:29 0.873232038
30 fa_1_SUM_026:30 0.873232038
31 fa_1_SUM_026:31 0.873232038
32 fa_1_SUM_026:32 0.873232038
33 fa_1_SUM_026:33 0.873232038
34 fa_1_SUM_026:34 0.873232038
35 fa_1_SUM_026:35 0.873232038
36 fa_1_SUM_026:36 0.873232038
37 fa_1_SUM_026:37 0.873232038
38 fa_1_SUM_026:38 0.873232038
39 fa_1_SUM_026:39 0.873232038
40 fa_1_SUM_026:40 0.873232038
41 fa_1_SUM_026:41 0.873232038
42 fa_1_SUM_026:42 0.873232038
43 fa_1_SUM_026:43 0.873232038
44 fa_1_SUM_026:44 0.873232038
45 fa_1_SUM_026:45 0.873232038
46 fa_1_SUM_026:46 0.873232038
47 fa_1_SUM_026:47 0.873232038
48 fa_1_SUM_026:48 0.873232038
49 fa_1_SUM_026:49 0.873232038
50 fa_1_SUM_026:50 0.873232038
51 fa_1_SUM_026:51 0.873232038
52 fa_1_SUM_026:52 0.873232038
53 fa_1_SUM_026:53 0.873232038
54 fa_1_SUM_026:54 0.873232038
55 fa_1_SUM_026:55 0.873232038
56 fa_1_SUM_026:56 0.873232038
57 fa_1_SUM_026:57 0.873232038
58 fa_1_SUM_026:58 0.873232038
59 fa_1_SUM_026:59 0.873232038
60 fa_1_SUM_026:60 0.873232038
61 fa_1_SUM_026:61 0.873232038
62 fa_1_SUM_026:62 0.873232038
63 fa_1_SUM_026:63 0.873232038
64 fa_1_SUM_026:64 0.873232038
65 fa_1_SUM_026:65 0.873232038
66 fa_1_SUM_026:66 0.873232038
67 fa_1_SUM_026:67 0.873232038
68 fa_1_SUM_026:68 0.873232038
69 fa_1_SUM_026:69 0.873232038
70 fa_1_SUM_026:70 0.873232038
71 fa_1_SUM_026:71 0.873232038
72 fa_1_SUM_026:72 0.873232038
73 fa_1_SUM_026:73 0.873232038
74 fa_1_SUM_026:74 0.873232038
75 fa_1_SUM_026:75 0.873232038
76 fa_1_SUM_026:76 0.873232038
77 fa_1_SUM_026:77 0.873232038
78 fa_1_SUM_026:78 0.873232038
79 fa_1_SUM_026:79 0.873232038
80 fa_1_SUM_026:80 0.873232038
81 fa_1_SUM_026:81 0.436616019
*RES
1 u0:SUM fa_1_SUM_026:1 0
2 fa_1_SUM_026:1 fa_1_SUM_026:2 749.862506
3 fa_1_SUM_026:2 fa_1_SUM_026:3 749.862506
4 fa_1_SUM_026:3 fa_1_SUM_026:4 749.862506
5 fa_1_SUM_026:4 fa_1_SUM_026:5 749.862506
6 fa_1_SUM_026:5 fa_1_SUM_026:6 749.862506
7 fa_1_SUM_026:6 fa_1_SUM_026:7 749.862506
8 fa_1_SUM_026:7 fa_1_SUM_026:8 749.862506
9 fa_1_SUM_026:8 fa_1_SUM_026:9 749.862506
10 fa_1_SUM_026:9 fa_1_SUM_026:10 749.862506
11 fa_1_SUM_026:10 fa_1_SUM_026:11 749.862506
12 fa_1_SUM_026:11 fa_1_SUM_026:12 749.862506
13 fa_1_SUM_026:12 fa_1_SUM_026:13 749.862506
14 fa_1_SUM_026:13 fa_1_SUM_026:14 749.862506
15 fa_1_SUM_026:14 fa_1_SUM_026:15 749.862506
16 fa_1_SUM_026:15 fa_1_SUM_026:16 749.862506
17 fa_1_SUM_026:16 fa_1_SUM_026:17 749.862506
18 fa_1_SUM_026:17 fa_1_SUM_026:18 749.862506
19 fa_1_SUM_026:18 fa_1_SUM_026:19 749.862506
20 fa_1_SUM_026:19 fa_1_SUM_026:20 749.862506
21 fa_1_SUM_026:20 fa_1_SUM_026:21 749.862506
22 fa_1_SUM_026:21 u1:B 0
23 fa_1_SUM_026:21 fa_1_SUM_026:22 749.862506
24 fa_1_SUM_026:22 fa_1_SUM_026:23 749.862506
25 fa_1_SUM_026:23 fa_1_SUM_026:24 749.862506
26 fa_1_SUM_026:24 fa_1_SUM_026:25 749.862506
27 fa_1_SUM_026:25 fa_1_SUM_026:26 749.862506
28 fa_1_SUM_026:26 fa_1_SUM_026:27 749.862506
29 fa_1_SUM_026:27 fa_1_SUM_026:28 749.862506
30 fa_1_SUM_026:28 fa_1_SUM_026:29 749.862506
31 fa_1_SUM_026:29 fa_1_SUM_026:30 749.862506
32 fa_1_SUM_026:30 fa_1_SUM_026:31 749.862506
33 fa_1_SUM_026:31 fa_1_SUM_026:32 749.862506
34 fa_1_SUM_026:32 fa_1_SUM_026:33 749.862506
35 fa_1_SUM_026:33 fa_1_SUM_026:34 749.862506
36 fa_1_SUM_026:34 fa_1_SUM_026:35 749.862506
37 fa_1_SUM_026:35 fa_1_SUM_026:36 749.862506
38 fa_1_SUM_026:36 fa_1_SUM_026:37 749.862506
39 fa_1_SUM_026:37 fa_1_SUM_026:38 749.862506
40 fa_1_SUM_026:38 fa_1_SUM_026:39 749.862506
41 fa_1_SUM_026:39 fa_1_SUM_026:40 749.862506
42 fa_1_SUM_026:40 fa_1_SUM_026:41 749.862506
43 fa_1_SUM_026:41 u2:A 0
44 fa_1_SUM_026:41 fa_1_SUM_026:42 749.862506
45 fa_1_SUM_026:42 fa_1_SUM_026:43 749.862506
46 fa_1_SUM_026:43 fa_1_SUM_026:44 749.862506
47 fa_1_SUM_026:44 fa_1_SUM_026:45 749.862506
48 fa_1_SUM_026:45 fa_1_SUM_026:46 749.862506
49 fa_1_SUM_026:46 fa_1_SUM_026:47 749.862506
50 fa_1_SUM_026:47 fa_1_SUM_026:48 749.862506
51 fa_1_SUM_026:48 fa_1_SUM_026:49 749.862506
52 fa_1_SUM_026:49 fa_1_SUM_026:50 749.862506
53 fa_1_SUM_026:50 fa_1_SUM_026:51 749.862506
54 fa_1_SUM_026:51 fa_1_SUM_026:52 749.862506
55 fa_1_SUM_026:52 fa_1_SUM_026:53 749.862506
56 fa_1_SUM_026:53 fa_1_SUM_026:54 749.862506
57 fa_1_SUM_026:54 fa_1_SUM_026:55 749.862506
58 fa_1_SUM_026:55 fa_1_SUM_026:56 749.862506
59 fa_1_SUM_026:56 fa_1_SUM_026:57 749.862506
60 fa_1_SUM_026:57 fa_1_SUM_026:58 749.862506
61 fa_1_SUM_026:58 fa_1_SUM_026:59 749.862506
62 fa_1_SUM_026:59 fa_1_SUM_026:60 749.862506
63 fa_1_SUM_026:60 fa_1_SUM_026:61 749.862506
64 fa_1_SUM_026:61 u3:A 0
65 fa_1_SUM_026:61 fa_1_SUM_026:62 749.862506
66 fa_1_SUM_026:62 fa_1_SUM_026:63 749.862506
67 fa_1_SUM_026:63 fa_1_SUM_026:64 749.862506
68 fa_1_SUM_026:64 fa_1_SUM_026:65 749.862506
69 fa_1_SUM_026:65 fa_1_SUM_026:66 749.862506
70 fa_1_SUM_026:66 fa_1_SUM_026:67 749.862506
71 fa_1_SUM_026:67 fa_1_SUM_026:68 749.862506
72 fa_1_SUM_026:68 fa_1_SUM_026:69 749.862506
73 fa_1_SUM_026:69 fa_1_SUM_026:70 749.862506
74 fa_1_SUM_026:70 fa_1_SUM_026:71 749.862506
75 fa_1_SUM_026:71 fa_1_SUM_026:72 749.862506
76 fa_1_SUM_026:72 fa_1_SUM_026:73 749.862506
77 fa_1_SUM_026:73 fa_1_SUM_026:74 749.862506
78 fa_1_SUM_026:74 fa_1_SUM_026:75 749.862506
79 fa_1_SUM_026:75 fa_1_SUM_026:76 749.862506
80 fa_1_SUM_026:76 fa_1_SUM_026:77 749.862506
81 fa_1_SUM_026:77 fa_1_SUM_026:78 749.862506
82 fa_1_SUM_026:78 fa_1_SUM_026:79 749.862506
83 fa_1_SUM_026:79 fa_1_SUM_026:80 749.862506
84 fa_1_SUM_026:80 fa_1_SUM_026:81 749.862506
85 fa_1_SUM_026:81 u4:B 0
*END
