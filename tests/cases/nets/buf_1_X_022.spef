// Written by abceff nets -seed 1
// Case net buf_1_X_022: buf_1 X driving a htree of fanout 4 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_022"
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

*D_NET buf_1_X_022 58.9480417
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_022:1 0.387816064
2 buf_1_X_022:2 0.775632128
3 buf_1_X_022:3 0.775632128
4 buf_1_X_022:4 0.775632128
5 buf_1_X_022:5 0.775632128
6 buf_1_X_022:6 0.775632128
7 buf_1_X_022:7 0.775632128
8 buf_1_X_022:8 0.775632128
9 buf_1_X_022:9 0.775632128
10 buf_1_X_022:10 0.775632128
11 buf_1_X_022:11 0.775632128
12 buf_1_X_022:12 0.775632128
13 buf_1_X_022:13 0.775632128
14 buf_1_X_022:14 0.775632128
15 buf_1_X_022:15 0.775632128
16 buf_1_X_022:16 0.775632128
17 buf_1_X_022:17 0.775632128
18 buf_1_X_022:18 0.775632128
19 buf_1_X_022:19 0.775632128
20 buf_1_X_022:20 1.12466659
21 buf_1_X_022:21 0.736850521
22 buf_1_X_022:22 0.736850521
23 buf_1_X_022:23 0.736850521
24 buf_1_X_022:24 0.736850521
25 buf_1_X_022:25 0.736850521
26 buf_1_X_022:26 0.736850521
27 buf_1_X_022:27 0.736850521
28 buf_1_X_022:28 0.736850521
29 buf_1_X_022:29 0.736850521
30 buf_1_X_022:30 1.10527578
31 buf_1_X_022:31 0.736850521
32 buf_1_X_022:32 0.736850521
33 buf_1_X_022:33 0.736850521
34 buf_1_X_022:34 0.736850521
35 buf_1_X_022:35 0.736850521
36 buf_1_X_022:36 0.736850521
37 buf_1_X_022:37 0.736850521
38 buf_1_X_022:38 0.736850521
39 buf_1_X_022:39 0.736850521
40 buf_1_X_022:40 0.368425261
41 buf_1_X_022:41 0.736850521
42 buf_1_X_022:42 0.736850521
43 buf_1_X_022:43 0.736850521
44 buf_1_X_022:44 0.736850521
45 buf_1_X_022:45 0.736850521
46 buf_1_X_022:46 0.736850521
47 buf_1_X_022:47 0.736850521
48 buf_1_X_022:48 0.736850521
49 buf_1_X_022:49 0.736850521
50 buf_1_X_022:50 0.368425261
51 buf_1_X_022:51 0.736850521
52 buf_1_X_022:52 0.736850521
53 buf_1_X_022:53 0.736850521
54 buf_1_X_022:54 0.736850521
55 buf_1_X_022:55 0.736850521
56 buf_1_X_022:56 0.736850521
57 buf_1_X_022:57 0.736850521
58 buf_1_X_022:58 0.736850521
59 buf_1_X_022:59 0.736850521
60 buf_1_X_022:60 1.10527578
61 buf_1_X_022:61 0.736850521
62 buf_1_X_022:62 0.736850521
63 buf_1_X_022:63 0.736850521
64 buf_1_X_022:64 0.736850521
65 buf_1_X_022:65 0.736850521
66 buf_1_X_022:66 0.736850521
67 buf_1_X_022:67 0.736850521
68 buf_1_X_022:68 0.736850521
69 buf_1_X_022:69 0.736850521
70 buf_1_X_022:70 0.368425261
71 buf_1_X_022:71 0.736850521
72 buf_1_X_022:72 0.736850521
73 buf_1_X_022:73 0.736850521
74 buf_1_X_022:74 0.736850521
75 buf_1_X_022:75 0.736850521
76 buf_1_X_022:76 0.736850521
77 buf_1_X_022:77 0.736850521
78 buf_1_X_022:78 0.736850521
79 buf_1_X_022:79 0.736850521
80 buf_1_X_022:80 0.368425261
*RES
1 u0:X buf_1_X_022:1 0
2 buf_1_X_022:1 buf_1_X_022:2 8.89112054
3 buf_1_X_022:2 buf_1_X_022:3 8.89112054
4 buf_1_X_022:3 buf_1_X_022:4 8.89112054
5 buf_1_X_022:4 buf_1_X_022:5 8.89112054
6 buf_1_X_022:5 buf_1_X_022:6 8.89112054
7 buf_1_X_022:6 buf_1_X_022:7 8.89112054
8 buf_1_X_022:7 buf_1_X_022:8 8.89112054
9 buf_1_X_022:8 buf_1_X_022:9 8.89112054
10 buf_1_X_022:9 buf_1_X_022:10 8.89112054
11 buf_1_X_022:10 buf_1_X_022:11 8.89112054
12 buf_1_X_022:11 buf_1_X_022:12 8.89112054
13 buf_1_X_022:12 buf_1_X_022:13 8.89112054
14 buf_1_X_022:13 buf_1_X_022:14 8.89112054
15 buf_1_X_022:14 buf_1_X_022:15 8.89112054
16 buf_1_X_022:15 buf_1_X_022:16 8.89112054
17 buf_1_X_022:16 buf_1_X_022:17 8.89112054
18 buf_1_X_022:17 buf_1_X_022:18 8.89112054
19 buf_1_X_022:18 buf_1_X_022:19 8.89112054
20 buf_1_X_022:19 buf_1_X_022:20 8.89112054
21 buf_1_X_022:20 buf_1_X_022:21 8.44656451
22 buf_1_X_022:21 buf_1_X_022:22 8.44656451
23 buf_1_X_022:22 buf_1_X_022:23 8.44656451
24 buf_1_X_022:23 buf_1_X_022:24 8.44656451
25 buf_1_X_022:24 buf_1_X_022:25 8.44656451
26 buf_1_X_022:25 buf_1_X_022:26 8.44656451
27 buf_1_X_022:26 buf_1_X_022:27 8.44656451
28 buf_1_X_022:27 buf_1_X_022:28 8.44656451
29 buf_1_X_022:28 buf_1_X_022:29 8.44656451
30 buf_1_X_022:29 buf_1_X_022:30 8.44656451
31 buf_1_X_022:30 buf_1_X_022:31 8.44656451
32 buf_1_X_022:31 buf_1_X_022:32 8.44656451
33 buf_1_X_022:32 buf_1_X_022:33 8.44656451
34 buf_1_X_022:33 buf_1_X_022:34 8.44656451
35 buf_1_X_022:34 buf_1_X_022:35 8.44656451
36 buf_1_X_022:35 buf_1_X_022:36 8.44656451
37 buf_1_X_022:36 buf_1_X_022:37 8.44656451
38 buf_1_X_022:37 buf_1_X_022:38 8.44656451
39 buf_1_X_022:38 buf_1_X_022:39 8.44656451
40 buf_1_X_022:39 buf_1_X_022:40 8.44656451
41 buf_1_X_022:40 u1:B 0
42 buf_1_X_022:30 buf_1_X_022:41 8.44656451
43 buf_1_X_022:41 buf_1_X_022:42 8.44656451
44 buf_1_X_022:42 buf_1_X_022:43 8.44656451
45 buf_1_X_022:43 buf_1_X_022:44 8.44656451
46 buf_1_X_022:44 buf_1_X_022:45 8.44656451
47 buf_1_X_022:45 buf_1_X_022:46 8.44656451
48 buf_1_X_022:46 buf_1_X_022:47 8.44656451
49 buf_1_X_022:47 buf_1_X_022:48 8.44656451
50 buf_1_X_022:48 buf_1_X_022:49 8.44656451
51 buf_1_X_022:49 buf_1_X_022:50 8.44656451
52 buf_1_X_022:50 u2:B 0
53 buf_1_X_022:20 buf_1_X_022:51 8.44656451
54 buf_1_X_022:51 buf_1_X_022:52 8.44656451
55 buf_1_X_022:52 buf_1_X_022:53 8.44656451
56 buf_1_X_022:53 buf_1_X_022:54 8.44656451
57 buf_1_X_022:54 buf_1_X_022:55 8.44656451
58 buf_1_X_022:55 buf_1_X_022:56 8.44656451
59 buf_1_X_022:56 buf_1_X_022:57 8.44656451
60 buf_1_X_022:57 buf_1_X_022:58 8.44656451
61 buf_1_X_022:58 buf_1_X_022:59 8.44656451
62 buf_1_X_022:59 buf_1_X_022:60 8.44656451
63 buf_1_X_022:60 buf_1_X_022:61 8.44656451
64 buf_1_X_022:61 buf_1_X_022:62 8.44656451
65 buf_1_X_022:62 buf_1_X_022:63 8.44656451
66 buf_1_X_022:63 buf_1_X_022:64 8.44656451
67 buf_1_X_022:64 buf_1_X_022:65 8.44656451
68 buf_1_X_022:65 buf_1_X_022:66 8.44656451
69 buf_1_X_022:66 buf_1_X_022:67 8.44656451
70 buf_1_X_022:67 buf_1_X_022:68 8.44656451
71 buf_1_X_022:68 buf_1_X_022:69 8.44656451
72 buf_1_X_022:69 buf_1_X_022:70 8.44656451
73 buf_1_X_022:70 u3:A 0
74 buf_1_X_022:60 buf_1_X_022:71 8.44656451
75 buf_1_X_022:71 buf_1_X_022:72 8.44656451
76 buf_1_X_022:72 buf_1_X_022:73 8.44656451
77 buf_1_X_022:73 buf_1_X_022:74 8.44656451
78 buf_1_X_022:74 buf_1_X_022:75 8.44656451
79 buf_1_X_022:75 buf_1_X_022:76 8.44656451
80 buf_1_X_022:76 buf_1_X_022:77 8.44656451
81 buf_1_X_022:77 buf_1_X_022:78 8.44656451
82 buf_1_X_022:78 buf_1_X_022:79 8.44656451
83 buf_1_X_022:79 buf_1_X_022:80 8.44656451
84 buf_1_X_022:80 u4:B 0
*END
