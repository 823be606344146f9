// Written by abceff nets -seed 1
// Case net buf_1_X_011: buf_1 X driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_011"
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

*D_NET buf_1_X_011 55.8668218
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_011:1 0.436459545
2 buf_1_X_011:2 0.87291909
3 buf_1_X_011:3 0.87291909
4 buf_1_X_011:4 0.87291909
5 buf_1_X_011:5 0.87291909
6 buf_1_X_011:6 0.87291909
7 buf_1_X_011:7 0.87291909
8 buf_1_X_011:8 0.87291909
9 buf_1_X_011:9 0.87291909
10 buf_1_X_011:10 0.87291909
11 buf_1_X_011:11 0.87291909
12 buf_1_X_011:12 0.87291909
13 buf_1_X_011:13 0.87291909
14 buf_1_X_011:14 0.87291909
15 buf_1_X_011:15 0.87291909
16 buf_1_X_011:16 0.87291909
17 buf_1_X_011:17 0.87291909
18 buf_1_X_011:18 0.87291909
19 buf_1_X_011:19 0.87291909
20 buf_1_X_011:20 0.87291909
21 buf_1_X_011:21 0.87291909
22 buf_1_X_011:22 0.87291909
23 buf_1_X_011:23 0.87291909
24 buf_1_X_011:24 0.87291909
25 buf_1_X_011:25 0.87291909
26 buf_1_X_011:26 0.87291909
27 buf_1_X_011:27 0.87291909
28 buf_1_X_011:28 0.87291909
29 buf_1_X_011:29 0.87291909
30 buf_1_X_011:30 0.87291909
31 buf_1_X_011:31 0.87291909
32 buf_1_X_011:32 0.87291909
33 buf_1_X_011:33 1.30937863
34 buf_1_X_011:34 0.87291909
35 buf_1_X_011:35 0.87291909
36 buf_1_X_011:36 0.87291909
37 buf_1_X_011:37 0.87291909
38 buf_1_X_011:38 0.87291909
39 buf_1_X_011:39 0.87291909
40 buf_1_X_011:40 0.87291909
41 buf_1_X_011:41 0.87291909
42 buf_1_X_011:42 0.87291909
43 buf_1_X_011:43 0.87291909
44 buf_1_X_011:44 0.87291909
45 buf_1_X_011:45 0.87291909
46 buf_1_X_011:46 0.87291909
47 buf_1_X_011:47 0.87291909
48 buf_1_X_011:48 0.87291909
49 buf_1_X_011:49 0.436459545
50 buf_1_X_011:50 0.87291909
51 buf_1_X_011:51 0.87291909
52 buf_1_X_011:52 0.87291909
53 buf_1_X_011:53 0.87291909
54 buf_1_X_011:54 0.87291909
55 buf_1_X_011:55 0.87291909
56 buf_1_X_011:56 0.87291909
57 buf_1_X_011:57 0.87291909
58 buf_1_X_011:58 0.87291909
59 buf_1_X_011:59 0.87291909
60 buf_1_X_011:60 0.87291909
61 buf_1_X_011:61 0.87291909
62 buf_1_X_011:62 0.87291909
63 buf_1_X_011:63 0.87291909
64 buf_1_X_011:64 0.87291909
65 buf_1_X_011:65 0.436459545
*RES
1 u0:X buf_1_X_011:1 0
2 buf_1_X_011:1 buf_1_X_011:2 749.593771
3 buf_1_X_011:2 buf_1_X_011:3 749.593771
4 buf_1_X_011:3 buf_1_X_011:4 749.593771
5 buf_1_X_011:4 buf_1_X_011:5 749.593771
6 buf_1_X_011:5 buf_1_X_011:6 749.593771
7 buf_1_X_011:6 buf_1_X_011:7 749.593771
8 buf_1_X_011:7 buf_1_X_011:8 749.593771
9 buf_1_X_011:8 buf_1_X_011:9 749.593771
10 buf_1_X_011:9 buf_1_X_011:10 749.593771
11 buf_1_X_011:10 buf_1_X_011:11 749.593771
12 buf_1_X_011:11 buf_1_X_011:12 749.593771
13 buf_1_X_011:12 buf_1_X_011:13 749.593771
14 buf_1_X_011:13 buf_1_X_011:14 749.593771
15 buf_1_X_011:14 buf_1_X_011:15 749.593771
16 buf_1_X_011:15 buf_1_X_011:16 749.593771
17 buf_1_X_011:16 buf_1_X_011:17 749.593771
18 buf_1_X_011:17 buf_1_X_011:18 749.593771
19 buf_1_X_011:18 buf_1_X_011:19 749.593771
20 buf_1_X_011:19 buf_1_X_011:20 749.593771
21 buf_1_X_011:20 buf_1_X_011:21 749.593771
22 buf_1_X_011:21 buf_1_X_011:22 749.593771
23 buf_1_X_011:22 buf_1_X_011:23 749.593771
24 buf_1_X_011:23 buf_1_X_011:24 749.593771
25 buf_1_X_011:24 buf_1_X_011:25 749.593771
26 buf_1_X_011:25 buf_1_X_011:26 749.593771
27 buf_1_X_011:26 buf_1_X_011:27 749.593771
28 buf_1_X_011:27 buf_1_X_011:28 749.593771
29 buf_1_X_011:28 buf_1_X_011:29 749.593771
30 buf_1_X_011:29 buf_1_X_011:30 749.593771
31 buf_1_X_011:30 buf_1_X_011:31 749.593771
32 buf_1_X_011:31 buf_1_X_011:32 749.593771
33 buf_1_X_011:32 buf_1_X_011:33 749.593771
34 buf_1_X_011:33 buf_1_X_011:34 749.593771
35 buf_1_X_011:34 buf_1_X_011:35 749.593771
36 buf_1_X_011:35 buf_1_X_011:36 749.593771
37 buf_1_X_011:36 buf_1_X_011:37 749.593771
38 buf_1_X_011:37 buf_1_X_011:38 749.593771
39 buf_1_X_011:38 buf_1_X_011:39 749.593771
40 buf_1_X_011:39 buf_1_X_011:40 749.593771
41 buf_1_X_011:40 buf_1_X_011:41 749.593771
42 buf_1_X_011:41 buf_1_X_011:42 749.593771
43 buf_1_X_011:42 buf_1_X_011:43 749.593771
44 buf_1_X_011:43 buf_1_X_011:44 749.593771
45 buf_1_X_011:44 buf_1_X_011:45 749.593771
46 buf_1_X_011:45 buf_1_X_011:46 749.593771
47 buf_1_X_011:46 buf_1_X_011:47 749.593771
48 buf_1_X_011:47 buf_1_X_011:48 749.593771
49 buf_1_X_011:48 buf_1_X_011:49 749.593771
50 buf_1_X_011:49 u1:B 0
51 buf_1_X_011:33 buf_1_X_011:50 749.593771
52 buf_1_X_011:50 buf_1_X_011:51 749.593771
53 buf_1_X_011:51 buf_1_X_011:52 749.593771
54 buf_1_X_011:52 buf_1_X_011:53 749.593771
55 buf_1_X_011:53 buf_1_X_011:54 749.593771
56 buf_1_X_011:54 buf_1_X_011:55 749.593771
57 buf_1_X_011:55 buf_1_X_011:56 749.593771
58 buf_1_X_011:56 buf_1_X_011:57 749.593771
59 buf_1_X_011:57 buf_1_X_011:58 749.593771
60 buf_1_X_011:58 buf_1_X_011:59 749.593771
61 buf_1_X_011:59 buf_1_X_011:60 749.593771
62 buf_1_X_011:60 buf_1_X_011:61 749.593771
63 buf_1_X_011:61 buf_1_X_011:62 749.593771
64 buf_1_X_011:62 buf_1_X_011:63 749.593771
65 buf_1_X_011:63 buf_1_X_011:64 749.593771
66 buf_1_X_011:64 buf_1_X_011:65 749.593771
67 buf_1_X_011:65 u2:B 0
*END
