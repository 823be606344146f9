// Written by abceff nets -seed 1
// Case net xnor2_1_Y_009: xnor2_1 Y driving a comb of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_009"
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

*D_NET xnor2_1_Y_009 49.8177354
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_009:1 0.389201058
2 xnor2_1_Y_009:2 0.778402116
3 xnor2_1_Y_009:3 0.778402116
4 xnor2_1_Y_009:4 0.778402116
5 xnor2_1_Y_009:5 0.778402116
6 xnor2_1_Y_009:6 0.778402116
7 xnor2_1_Y_009:7 0.778402116
8 xnor2_1_Y_009:8 0.778402116
9 xnor2_1_Y_009:9 1.16760317
10 xnor2_1_Y_009:10 0.778402116
11 xnor2_1_Y_009:11 0.778402116
12 xnor2_1_Y_009:12 0.778402116
13 xnor2_1_Y_009:13 0.778402116
14 xnor2_1_Y_009:14 0.778402116
15 xnor2_1_Y_009:15 0.778402116
16 xnor2_1_Y_009:16 0.778402116
17 xnor2_1_Y_009:17 0.389201058
18 xnor2_1_Y_009:18 0.778402116
19 xnor2_1_Y_009:19 0.778402116
20 xnor2_1_Y_009:20 0.778402116
21 xnor2_1_Y_009:21 0.778402116
22 xnor2_1_Y_009:22 0.778402116
23 xnor2_1_Y_009:23 0.778402116
24 xnor2_1_Y_009:24 0.778402116
25 xnor2_1_Y_009:25 1.16760317
26 xnor2_1_Y_009:26 0.778402116
27 xnor2_1_Y_009:27 0.778402116
28 xnor2_1_Y_009:28 0.778402116
29 xnor2_1_Y_009:29 0.778402116
30 xnor2_1_Y_009:30 0.778402116
31 xnor2_1_Y_009:31 0.778402116
32 xnor2_1_Y_009:32 0.778402116
33 xnor2_1_Y_009:33 0.389201058
34 xnor2_1_Y_009:34 0.778402116
35 xnor2_1_Y_009:35 0.778402116
36 xnor2_1_Y_009:36 0.778402116
37 xnor2_1_Y_009:37 0.778402116
38 xnor2_1_Y_009:38 0.778402116
39 xnor2_1_Y_009:39 0.778402116
40 xnor2_1_Y_009:40 0.778402116
41 xnor2_1_Y_009:41 1.16760317
42 xnor2_1_Y_009:42 0.778402116
43 xnor2_1_Y_009:43 0.778402116
44 xnor2_1_Y_009:44 0.778402116
45 xnor2_1_Y_009:45 0.778402116
46 xnor2_1_Y_009:46 0.778402116
47 xnor2_1_Y_009:47 0.778402116
48 xnor2_1_Y_009:48 0.778402116
49 xnor2_1_Y_009:49 0.389201058
50 xnor2_1_Y_009:50 0.778402116
51 xnor2_1_Y_009:51 0.778402116
52 xnor2_1_Y_009:52 0.778402116
53 xnor2_1_Y_009:53 0.778402116
54 xnor2_1_Y_009:54 0.778402116
55 xnor2_1_Y_009:55 0.778402116
56 xnor2_1_Y_009:56 0.778402116
57 xnor2_1_Y_009:57 0.778402116
58 xnor2_1_Y_009:58 0.778402116
59 xnor2_1_Y_009:59 0.778402116
60 xnor2_1_Y_009:60 0.778402116
61 xnor2_1_Y_009:61 0.778402116
62 xnor2_1_Y_009:62 0.778402116
63 xnor2_1_Y_009:63 0.778402116
64 xnor2_1_Y_009:64 0.778402116
65 xnor2_1_Y_009:65 0.389201058
*RES
1 u0:Y xnor2_1_Y_009:1 0
2 xnor2_1_Y_009:1 xnor2_1_Y_009:2 668.43008
3 xnor2_1_Y_009:2 xnor2_1_Y_009:3 668.43008
4 xnor2_1_Y_009:3 xnor2_1_Y_009:4 668.43008
5 xnor2_1_Y_009:4 xnor2_1_Y_009:5 668.43008
6 xnor2_1_Y_009:5 xnor2_1_Y_009:6 668.43008
7 xnor2_1_Y_009:6 xnor2_1_Y_009:7 668.43008
8 xnor2_1_Y_009:7 xnor2_1_Y_009:8 668.43008
9 xnor2_1_Y_009:8 xnor2_1_Y_009:9 668.43008
10 xnor2_1_Y_009:9 xnor2_1_Y_009:10 668.43008
11 xnor2_1_Y_009:10 xnor2_1_Y_009:11 668.43008
12 xnor2_1_Y_009:11 xnor2_1_Y_009:12 668.43008
13 xnor2_1_Y_009:12 xnor2_1_Y_009:13 668.43008
14 xnor2_1_Y_009:13 xnor2_1_Y_009:14 668.43008
15 xnor2_1_Y_009:14 xnor2_1_Y_009:15 668.43008
16 xnor2_1_Y_009:15 xnor2_1_Y_009:16 668.43008
17 xnor2_1_Y_009:16 xnor2_1_Y_009:17 668.43008
18 xnor2_1_Y_009:17 u1:A 0
19 xnor2_1_Y_009:9 xnor2_1_Y_009:18 668.43008
20 xnor2_1_Y_009:18 xnor2_1_Y_009:19 668.43008
21 xnor2_1_Y_009:19 xnor2_1_Y_009:20 668.43008
22 xnor2_1_Y_009:20 xnor2_1_Y_009:21 668.43008
23 xnor2_1_Y_009:21 xnor2_1_Y_009:22 668.43008
24 xnor2_1_Y_009:22 xnor2_1_Y_009:23 668.43008
25 xnor2_1_Y_009:23 xnor2_1_Y_009:24 668.43008
26 xnor2_1_Y_009:24 xnor2_1_Y_009:25 668.43008
27 xnor2_1_Y_009:25 xnor2_1_Y_009:26 668.43008
28 xnor2_1_Y_009:26 xnor2_1_Y_009:27 668.43008
29 xnor2_1_Y_009:27 xnor2_1_Y_009:28 668.43008
30 xnor2_1_Y_009:28 xnor2_1_Y_009:29 668.43008
31 xnor2_1_Y_009:29 xnor2_1_Y_009:30 668.43008
32 xnor2_1_Y_009:30 xnor2_1_Y_009:31 668.43008
33 xnor2_1_Y_009:31 xnor2_1_Y_009:32 668.43008
34 xnor2_1_Y_009:32 xnor2_1_Y_009:33 668.43008
35 xnor2_1_Y_009:33 u2:B 0
36 xnor2_1_Y_009:25 xnor2_1_Y_009:34 668.43008
37 xnor2_1_Y_009:34 xnor2_1_Y_009:35 668.43008
38 xnor2_1_Y_009:35 xnor2_1_Y_009:36 668.43008
39 xnor2_1_Y_009:36 xnor2_1_Y_009:37 668.43008
40 xnor2_1_Y_009:37 xnor2_1_Y_009:38 668.43008
41 xnor2_1_Y_009:38 xnor2_1_Y_009:39 668.43008
42 xnor2_1_Y_009:39 xnor2_1_Y_009:40 668.43008
43 xnor2_1_Y_009:40 xnor2_1_Y_009:41 668.43008
44 xnor2_1_Y_009:41 xnor2_1_Y_009:42 668.43008
45 xnor2_1_Y_009:42 xnor2_1_Y_009:43 668.43008
46 xnor2_1_Y_009:43 xnor2_1_Y_009:44 668.43008
47 xnor2_1_Y_009:44 xnor2_1_Y_009:45 668.43008
48 xnor2_1_Y_009:45 xnor2_1_Y_009:46 668.43008
49 xnor2_1_Y_009:46 xnor2_1_Y_009:47 668.43008
50 xnor2_1_Y_009:47 xnor2_1_Y_009:48 668.43008
51 xnor2_1_Y_009:48 xnor2_1_Y_009:49 668.43008
52 xnor2_1_Y_009:49 u3:A 0
53 xnor2_1_Y_009:41 xnor2_1_Y_009:50 668.43008
54 xnor2_1_Y_009:50 xnor2_1_Y_009:51 668.43008
55 xnor2_1_Y_009:51 xnor2_1_Y_009:52 668.43008
56 xnor2_1_Y_009:52 xnor2_1_Y_009:53 668.43008
57 xnor2_1_Y_009:53 xnor2_1_Y_009:54 668.43008
58 xnor2_1_Y_009:54 xnor2_1_Y_009:55 668.43008
59 xnor2_1_Y_009:55 xnor2_1_Y_009:56 668.43008
60 xnor2_1_Y_009:56 xnor2_1_Y_009:57 668.43008
61 xnor2_1_Y_009:57 xnor2_1_Y_009:58 668.43008
62 xnor2_1_Y_009:58 xnor2_1_Y_009:59 668.43008
63 xnor2_1_Y_009:59 xnor2_1_Y_009:60 668.43008
64 xnor2_1_Y_009:60 xnor2_1_Y_009:61 668.43008
65 xnor2_1_Y_009:61 xnor2_1_Y_009:62 668.43008
66 xnor2_1_Y_009:62 xnor2_1_Y_009:63 668.43008
67 xnor2_1_Y_009:63 xnor2_1_Y_009:64 668.43008
68 xnor2_1_Y_009:64 xnor2_1_Y_009:65 668.43008
69 xnor2_1_Y_009:65 u4:B 0
*END
