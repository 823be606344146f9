// Written by abceff nets -seed 1
// Case net buf_1_X_025: buf_1 X driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_025"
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

*D_NET buf_1_X_025 65.2846418
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_025:1 0.859008445
2 buf_1_X_025:2 0.859008445
3 buf_1_X_025:3 0.859008445
4 buf_1_X_025:4 0.859008445
5 buf_1_X_025:5 0.859008445
6 buf_1_X_025:6 0.859008445
7 buf_1_X_025:7 0.859008445
8 buf_1_X_025:8 0.859008445
9 buf_1_X_025:9 0.859008445
10 buf_1_X_025:10 0.859008445
11 buf_1_X_025:11 0.859008445
12 buf_1_X_025:12 0.859008445
13 buf_1_X_025:13 0.859008445
14 buf_1_X_025:14 0.859008445
15 buf_1_X_025:15 0.859008445
16 buf_1_X_025:16 0.859008445
17 buf_1_X_025:17 0.859008445
18 buf_1_X_025:18 0.859008445
19 buf_1_X_025:19 0.859008445
20 buf_1_X_025:20 0.859008445
21 buf_1_X_025:21 0.859008445
22 buf_1_X_025:22 0.859008445
23 buf_1_X_025:23 0.859008445
24 buf_1_X_025:24 0.859008445
25 buf_1_X_025:25 0.859008445
26 buf_1_X_025:26 0.859008445
27 buf_1_X_025:27 0.859008445
28 buf_1_X_025:28 0.859008445
29 buf_1_X_025:29 0.859008445
30 buf_1_X_025:30 0.859008445
31 buf_1_X_025:31 0.859008445
32 buf_1_X_025:32 0.859008445
33 buf_1_X_025:33 0.859008445
34 buf_1_X_025:34 0.859008445
35 buf_1_X_025:35 0.859008445
36 buf_1_X_025:36 0.859008445
37 buf_1_X_025:37 0.859008445
38 buf_1_X_025:38 0.859008445
39 buf_1_X_025:39 0.429504222
40 buf_1_X_025:40 0.859008445
41 buf_1_X_025:41 0.859008445
42 buf_1_X_025:42 0.859008445
43 buf_1_X_025:43 0.859008445
44 buf_1_X_025:44 0.859008445
45 buf_1_X_025:45 0.859008445
46 buf_1_X_025:46 0.859008445
47 buf_1_X_025:47 0.859008445
48 buf_1_X_025:48 0.859008445
49 buf_1_X_025:49 0.859008445
50 buf_1_X_025:50 0.859008445
51 buf_1_X_025:51 0.859008445
52 buf_1_X_025:52 0.859008445
53 buf_1_X_025:53 0.859008445
54 buf_1_X_025:54 0.859008445
55 buf_1_X_025:55 0.859008445
56 buf_1_X_025:56 0.859008445
57 buf_1_X_025:57 0.859008445
58 buf_1_X_025:58 0.859008445
59 buf_1_X_025:59 0.859008445
60 buf_1_X_025:60 0.859008445
61 buf_1_X_025:61 0.859008445
62 buf_1_X_025:62 0.859008445
63 buf_1_X_025:63 0.859008445
64 buf_1_X_025:64 0.859008445
65 buf_1_X_025:65 0.859008445
66 buf_1_X_025:66 0.859008445
67 buf_1_X_025:67 0.859008445
68 buf_1_X_025:68 0.859008445
69 buf_1_X_025:69 0.859008445
70 buf_1_X_025:70 0.859008445
71 buf_1_X_025:71 0.859008445
72 buf_1_X_025:72 0.859008445
73 buf_1_X_025:73 0.859008445
74 buf_1_X_025:74 0.859008445
75 buf_1_X_025:75 0.859008445
76 buf_1_X_025:76 0.859008445
77 buf_1_X_025:77 0.429504222
*RES
1 u0:X buf_1_X_025:1 0
2 buf_1_X_025:1 buf_1_X_025:2 737.648411
3 buf_1_X_025:2 buf_1_X_025:3 737.648411
4 buf_1_X_025:3 buf_1_X_025:4 737.648411
5 buf_1_X_025:4 buf_1_X_025:5 737.648411
6 buf_1_X_025:5 buf_1_X_025:6 737.648411
7 buf_1_X_025:6 buf_1_X_025:7 737.648411
8 buf_1_X_025:7 buf_1_X_025:8 737.648411
9 buf_1_X_025:8 buf_1_X_025:9 737.648411
10 buf_1_X_025:9 buf_1_X_025:10 737.648411
11 buf_1_X_025:10 buf_1_X_025:11 737.648411
12 buf_1_X_025:11 buf_1_X_025:12 737.648411
13 buf_1_X_025:12 buf_1_X_025:13 737.648411
14 buf_1_X_025:13 buf_1_X_025:14 737.648411
15 buf_1_X_025:14 buf_1_X_025:15 737.648411
16 buf_1_X_025:15 buf_1_X_025:16 737.648411
17 buf_1_X_025:16 buf_1_X_025:17 737.648411
18 buf_1_X_025:17 buf_1_X_025:18 737.648411
19 buf_1_X_025:18 buf_1_X_025:19 737.648411
20 buf_1_X_025:19 buf_1_X_025:20 737.648411
21 buf_1_X_025:20 buf_1_X_025:21 737.648411
22 buf_1_X_025:21 buf_1_X_025:22 737.648411
23 buf_1_X_025:22 buf_1_X_025:23 737.648411
24 buf_1_X_025:23 buf_1_X_025:24 737.648411
25 buf_1_X_025:24 buf_1_X_025:25 737.648411
26 buf_1_X_025:25 buf_1_X_025:26 737.648411
27 buf_1_X_025:26 buf_1_X_025:27 737.648411
28 buf_1_X_025:27 buf_1_X_025:28 737.648411
29 buf_1_X_025:28 buf_1_X_025:29 737.648411
30 buf_1_X_025:29 buf_1_X_025:30 737.648411
31 buf_1_X_025:30 buf_1_X_025:31 737.648411
32 buf_1_X_025:31 buf_1_X_025:32 737.648411
33 buf_1_X_025:32 buf_1_X_025:33 737.648411
34 buf_1_X_025:33 buf_1_X_025:34 737.648411
35 buf_1_X_025:34 buf_1_X_025:35 737.648411
36 buf_1_X_025:35 buf_1_X_025:36 737.648411
37 buf_1_X_025:36 buf_1_X_025:37 737.648411
38 buf_1_X_025:37 buf_1_X_025:38 737.648411
39 buf_1_X_025:38 buf_1_X_025:39 737.648411
40 buf_1_X_025:39 u1:A 0
41 buf_1_X_025:1 buf_1_X_025:40 737.648411
42 buf_1_X_025:40 buf_1_X_025:41 737.648411
43 buf_1_X_025:41 buf_1_X_025:42 737.648411
44 buf_1_X_025:42 buf_1_X_025:43 737.648411
45 buf_1_X_025:43 buf_1_X_025:44 737.648411
46 buf_1_X_025:44 buf_1_X_025:45 737.648411
47 buf_1_X_025:45 buf_1_X_025:46 737.648411
48 buf_1_X_025:46 buf_1_X_025:47 737.648411
49 buf_1_X_025:47 buf_1_X_025:48 737.648411
50 buf_1_X_025:48 buf_1_X_025:49 737.648411
51 buf_1_X_025:49 buf_1_X_025:50 737.648411
52 buf_1_X_025:50 buf_1_X_025:51 737.648411
53 buf_1_X_025:51 buf_1_X_025:52 737.648411
54 buf_1_X_025:52 buf_1_X_025:53 737.648411
55 buf_1_X_025:53 buf_1_X_025:54 737.648411
56 buf_1_X_025:54 buf_1_X_025:55 737.648411
57 buf_1_X_025:55 buf_1_X_025:56 737.648411
58 buf_1_X_025:56 buf_1_X_025:57 737.648411
59 buf_1_X_025:57 buf_1_X_025:58 737.648411
60 buf_1_X_025:58 buf_1_X_025:59 737.648411
61 buf_1_X_025:59 buf_1_X_025:60 737.648411
62 buf_1_X_025:60 buf_1_X_025:61 737.648411
63 buf_1_X_025:61 buf_1_X_025:62 737.648411
64 buf_1_X_025:62 buf_1_X_025:63 737.648411
65 buf_1_X_025:63 buf_1_X_025:64 737.648411
66 buf_1_X_025:64 buf_1_X_025:65 737.648411
67 buf_1_X_025:65 buf_1_X_025:66 737.648411
68 buf_1_X_025:66 buf_1_X_025:67 737.648411
69 buf_1_X_025:67 buf_1_X_025:68 737.648411
70 buf_1_X_025:68 buf_1_X_025:69 737.648411
71 buf_1_X_025:69 buf_1_X_025:70 737.648411
72 buf_1_X_025:70 buf_1_X_025:71 737.648411
73 buf_1_X_025:71 buf_1_X_025:72 737.648411
74 buf_1_X_025:72 buf_1_X_025:73 737.648411
75 buf_1_X_025:73 buf_1_X_025:74 737.648411
76 buf_1_X_025:74 buf_1_X_025:75 737.648411
77 buf_1_X_025:75 buf_1_X_025:76 737.648411
78 buf_1_X_025:76 buf_1_X_025:77 737.648411
79 buf_1_X_025:77 u2:B 0
*END
