// Written by abceff nets -seed 1
// Case net buf_1_X_027: buf_1 X driving a comb of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_027"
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

*D_NET buf_1_X_027 53.7303407
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_027:1 0.419768287
2 buf_1_X_027:2 0.839536573
3 buf_1_X_027:3 0.839536573
4 buf_1_X_027:4 0.839536573
5 buf_1_X_027:5 0.839536573
6 buf_1_X_027:6 0.839536573
7 buf_1_X_027:7 0.839536573
8 buf_1_X_027:8 0.839536573
9 buf_1_X_027:9 1.25930486
10 buf_1_X_027:10 0.839536573
11 buf_1_X_027:11 0.839536573
12 buf_1_X_027:12 0.839536573
13 buf_1_X_027:13 0.839536573
14 buf_1_X_027:14 0.839536573
15 buf_1_X_027:15 0.839536573
16 buf_1_X_027:16 0.839536573
17 buf_1_X_027:17 0.419768287
18 buf_1_X_027:18 0.839536573
19 buf_1_X_027:19 0.839536573
20 buf_1_X_027:20 0.839536573
21 buf_1_X_027:21 0.839536573
22 buf_1_X_027:22 0.839536573
23 buf_1_X_027:23 0.839536573
24 buf_1_X_027:24 0.839536573
25 buf_1_X_027:25 1.25930486
26 buf_1_X_027:26 0.839536573
27 buf_1_X_027:27 0.839536573
28 buf_1_X_027:28 0.839536573
29 buf_1_X_027:29 0.839536573
30 buf_1_X_027:30 0.839536573
31 buf_1_X_027:31 0.839536573
32 buf_1_X_027:32 0.839536573
33 buf_1_X_027:33 0.419768287
34 buf_1_X_027:34 0.839536573
35 buf_1_X_027:35 0.839536573
36 buf_1_X_027:36 0.839536573
37 buf_1_X_027:37 0.839536573
38 buf_1_X_027:38 0.839536573
39 buf_1_X_027:39 0.839536573
40 buf_1_X_027:40 0.839536573
41 buf_1_X_027:41 1.25930486
42 buf_1_X_027:42 0.839536573
43 buf_1_X_027:43 0.839536573
44 buf_1_X_027:44 0.839536573
45 buf_1_X_027:45 0.839536573
46 buf_1_X_027:46 0.839536573
47 buf_1_X_027:47 0.839536573
48 buf_1_X_027:48 0.839536573
49 buf_1_X_027:49 0.419768287
50 buf_1_X_027:50 0.839536573
51 buf_1_X_027:51 0.839536573
52 buf_1_X_027:52 0.839536573
53 buf_1_X_027:53 0.839536573
54 buf_1_X_027:54 0.839536573
55 buf_1_X_027:55 0.839536573
56 buf_1_X_027:56 0.839536573
57 buf_1_X_027:57 0.839536573
58 buf_1_X_027:58 0.839536573
59 buf_1_X_027:59 0.839536573
60 buf_1_X_027:60 0.839536573
61 buf_1_X_027:61 0.839536573
62 buf_1_X_027:62 0.839536573
63 buf_1_X_027:63 0.839536573
64 buf_1_X_027:64 0.839536573
65 buf_1_X_027:65 0.419768287
*RES
1 u0:X buf_1_X_027:1 0
2 buf_1_X_027:1 buf_1_X_027:2 720.92751
3 buf_1_X_027:2 buf_1_X_027:3 720.92751
4 buf_1_X_027:3 buf_1_X_027:4 720.92751
5 buf_1_X_027:4 buf_1_X_027:5 720.92751
6 buf_1_X_027:5 buf_1_X_027:6 720.92751
7 buf_1_X_027:6 buf_1_X_027:7 720.92751
8 buf_1_X_027:7 buf_1_X_027:8 720.92751
9 buf_1_X_027:8 buf_1_X_027:9 720.92751
10 buf_1_X_027:9 buf_1_X_027:10 720.92751
11 buf_1_X_027:10 buf_1_X_027:11 720.92751
12 buf_1_X_027:11 buf_1_X_027:12 720.92751
13 buf_1_X_027:12 buf_1_X_027:13 720.92751
14 buf_1_X_027:13 buf_1_X_027:14 720.92751
15 buf_1_X_027:14 buf_1_X_027:15 720.92751
16 buf_1_X_027:15 buf_1_X_027:16 720.92751
17 buf_1_X_027:16 buf_1_X_027:17 720.92751
18 buf_1_X_027:17 u1:A 0
19 buf_1_X_027:9 buf_1_X_027:18 720.92751
20 buf_1_X_027:18 buf_1_X_027:19 720.92751
21 buf_1_X_027:19 buf_1_X_027:20 720.92751
22 buf_1_X_027:20 buf_1_X_027:21 720.92751
23 buf_1_X_027:21 buf_1_X_027:22 720.92751
24 buf_1_X_027:22 buf_1_X_027:23 720.92751
25 buf_1_X_027:23 buf_1_X_027:24 720.92751
26 buf_1_X_027:24 buf_1_X_027:25 720.92751
27 buf_1_X_027:25 buf_1_X_027:26 720.92751
28 buf_1_X_027:26 buf_1_X_027:27 720.92751
29 buf_1_X_027:27 buf_1_X_027:28 720.92751
30 buf_1_X_027:28 buf_1_X_027:29 720.92751
31 buf_1_X_027:29 buf_1_X_027:30 720.92751
32 buf_1_X_027:30 buf_1_X_027:31 720.92751
33 buf_1_X_027:31 buf_1_X_027:32 720.92751
34 buf_1_X_027:32 buf_1_X_027:33 720.92751
35 buf_1_X_027:33 u2:A 0
36 buf_1_X_027:25 buf_1_X_027:34 720.92751
37 buf_1_X_027:34 buf_1_X_027:35 720.92751
38 buf_1_X_027:35 buf_1_X_027:36 720.92751
39 buf_1_X_027:36 buf_1_X_027:37 720.92751
40 buf_1_X_027:37 buf_1_X_027:38 720.92751
41 buf_1_X_027:38 buf_1_X_027:39 720.92751
42 buf_1_X_027:39 buf_1_X_027:40 720.92751
43 buf_1_X_027:40 buf_1_X_027:41 720.92751
44 buf_1_X_027:41 buf_1_X_027:42 720.92751
45 buf_1_X_027:42 buf_1_X_027:43 720.92751
46 buf_1_X_027:43 buf_1_X_027:44 720.92751
47 buf_1_X_027:44 buf_1_X_027:45 720.92751
48 buf_1_X_027:45 buf_1_X_027:46 720.92751
49 buf_1_X_027:46 buf_1_X_027:47 720.92751
50 buf_1_X_027:47 buf_1_X_027:48 720.92751
51 buf_1_X_027:48 buf_1_X_027:49 720.92751
52 buf_1_X_027:49 u3:A 0
53 buf_1_X_027:41 buf_1_X_027:50 720.92751
54 buf_1_X_027:50 buf_1_X_027:51 720.92751
55 buf_1_X_027:51 buf_1_X_027:52 720.92751
56 buf_1_X_027:52 buf_1_X_027:53 720.92751
57 buf_1_X_027:53 buf_1_X_027:54 720.92751
58 buf_1_X_027:54 buf_1_X_027:55 720.92751
59 buf_1_X_027:55 buf_1_X_027:56 720.92751
60 buf_1_X_027:56 buf_1_X_027:57 720.92751
61 buf_1_X_027:57 buf_1_X_027:58 720.92751
62 buf_1_X_027:58 buf_1_X_027:59 720.92751
63 buf_1_X_027:59 buf_1_X_027:60 720.92751
64 buf_1_X_027:60 buf_1_X_027:61 720.92751
65 buf_1_X_027:61 buf_1_X_027:62 720.92751
66 buf_1_X_027:62 buf_1_X_027:63 720.92751
67 buf_1_X_027:63 buf_1_X_027:64 720.92751
68 buf_1_X_027:64 buf_1_X_027:65 720.92751
69 buf_1_X_027:65 u4:A 0
*END
