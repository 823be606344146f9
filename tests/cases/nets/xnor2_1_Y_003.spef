// Written by abceff nets -seed 1
// Case net xnor2_1_Y_003: xnor2_1 Y driving a chain of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_003"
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

*D_NET xnor2_1_Y_003 52.6745675
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_003:1 0.411520059
2 xnor2_1_Y_003:2 0.823040117
3 xnor2_1_Y_003:3 0.823040117
4 xnor2_1_Y_003:4 0.823040117
5 xnor2_1_Y_003:5 0.823040117
6 xnor2_1_Y_003:6 0.823040117
7 xnor2_1_Y_003:7 0.823040117
8 xnor2_1_Y_003:8 0.823040117
9 xnor2_1_Y_003:9 0.823040117
10 xnor2_1_Y_003:10 0.823040117
11 xnor2_1_Y_003:11 0.823040117
12 xnor2_1_Y_003:12 0.823040117
13 xnor2_1_Y_003:13 0.823040117
14 xnor2_1_Y_003:14 0.823040117
15 xnor2_1_Y_003:15 0.823040117
16 xnor2_1_Y_003:16 0.823040117
17 xnor2_1_Y_003:17 0.823040117
18 xnor2_1_Y_003:18 0.823040117
19 xnor2_1_Y_003:19 0.823040117
20 xnor2_1_Y_003:20 0.823040117
21 xnor2_1_Y_003:21 0.823040117
22 xnor2_1_Y_003:22 0.823040117
23 xnor2_1_Y_003:23 0.823040117
24 xnor2_1_Y_003:24 0.823040117
25 xnor2_1_Y_003:25 0.823040117
26 xnor2_1_Y_003:26 0.823040117
27 xnor2_1_Y_003:27 0.823040117
28 xnor2_1_Y_003:28 0.823040117
29 xnor2_1_Y_003:29 0.823040117
30 xnor2_1_Y_003:30 0.823040117
31 xnor2_1_Y_003:31 0.823040117
32 xnor2_1_Y_003:32 0.823040117
33 xnor2_1_Y_003:33 0.823040117
34 xnor2_1_Y_003:34 0.823040117
35 xnor2_1_Y_003:35 0.823040117
36 xnor2_1_Y_003:36 0.823040117
37 xnor2_1_Y_003:37 0.823040117
38 xnor2_1_Y_003:38 0.823040117
39 xnor2_1_Y_003:39 0.823040117
40 xnor2_1_Y_003:40 0.823040117
41 xnor2_1_Y_003:41 0.823040117
42 xnor2_1_Y_003:42 0.823040117
43 xnor2_1_Y_003:43 0.823040117
44 xnor2_1_Y_003:44 0.823040117
45 xnor2_1_Y_003:45 0.823040117
46 xnor2_1_Y_003:46 0.823040117
47 xnor2_1_Y_003:47 0.823040117
48 xnor2_1_Y_003:48 0.823040117
49 xnor2_1_Y_003:49 0.823040117
50 xnor2_1_Y_003:50 0.823040117
51 xnor2_1_Y_003:51 0.823040117
52 xnor2_1_Y_003:52 0.823040117
53 xnor2_1_Y_003:53 0.823040117
54 xnor2_1_Y_003:54 0.823040117
55 xnor2_1_Y_003:55 0.823040117
56 xnor2_1_Y_003:56 0.823040117
57 xnor2_1_Y_003:57 0.823040117
58 xnor2_1_Y_003:58 0.823040117
59 xnor2_1_Y_003:59 0.823040117
60 xnor2_1_Y_003:60 0.823040117
61 xnor2_1_Y_003:61 0.823040117
62 xnor2_1_Y_003:62 0.823040117
63 xnor2_1_Y_003:63 0.823040117
64 xnor2_1_Y_003:64 0.823040117
65 xnor2_1_Y_003:65 0.411520059
*RES
1 u0:Y xnor2_1_Y_003:1 0
2 xnor2_1_Y_003:1 xnor2_1_Y_003:2 8.67160067
3 xnor2_1_Y_003:2 xnor2_1_Y_003:3 8.67160067
4 xnor2_1_Y_003:3 xnor2_1_Y_003:4 8.67160067
5 xnor2_1_Y_003:4 xnor2_1_Y_003:5 8.67160067
6 xnor2_1_Y_003:5 xnor2_1_Y_003:6 8.67160067
7 xnor2_1_Y_003:6 xnor2_1_Y_003:7 8.67160067
8 xnor2_1_Y_003:7 xnor2_1_Y_003:8 8.67160067
9 xnor2_1_Y_003:8 xnor2_1_Y_003:9 8.67160067
10 xnor2_1_Y_003:9 xnor2_1_Y_003:10 8.67160067
11 xnor2_1_Y_003:10 xnor2_1_Y_003:11 8.67160067
12 xnor2_1_Y_003:11 xnor2_1_Y_003:12 8.67160067
13 xnor2_1_Y_003:12 xnor2_1_Y_003:13 8.67160067
14 xnor2_1_Y_003:13 xnor2_1_Y_003:14 8.67160067
15 xnor2_1_Y_003:14 xnor2_1_Y_003:15 8.67160067
16 xnor2_1_Y_003:15 xnor2_1_Y_003:16 8.67160067
17 xnor2_1_Y_003:16 xnor2_1_Y_003:17 8.67160067
18 xnor2_1_Y_003:17 xnor2_1_Y_003:18 8.67160067
19 xnor2_1_Y_003:18 xnor2_1_Y_003:19 8.67160067
20 xnor2_1_Y_003:19 xnor2_1_Y_003:20 8.67160067
21 xnor2_1_Y_003:20 xnor2_1_Y_003:21 8.67160067
22 xnor2_1_Y_003:21 xnor2_1_Y_003:22 8.67160067
23 xnor2_1_Y_003:22 xnor2_1_Y_003:23 8.67160067
24 xnor2_1_Y_003:23 xnor2_1_Y_003:24 8.67160067
25 xnor2_1_Y_003:24 xnor2_1_Y_003:25 8.67160067
26 xnor2_1_Y_003:25 xnor2_1_Y_003:26 8.67160067
27 xnor2_1_Y_003:26 xnor2_1_Y_003:27 8.67160067
28 xnor2_1_Y_003:27 xnor2_1_Y_003:28 8.67160067
29 xnor2_1_Y_003:28 xnor2_1_Y_003:29 8.67160067
30 xnor2_1_Y_003:29 xnor2_1_Y_003:30 8.67160067
31 xnor2_1_Y_003:30 xnor2_1_Y_003:31 8.67160067
32 xnor2_1_Y_003:31 xnor2_1_Y_003:32 8.67160067
33 xnor2_1_Y_003:32 xnor2_1_Y_003:33 8.67160067
34 xnor2_1_Y_003:33 u1:B 0
35 xnor2_1_Y_003:33 xnor2_1_Y_003:34 8.67160067
36 xnor2_1_Y_003:34 xnor2_1_Y_003:35 8.67160067
37 xnor2_1_Y_003:35 xnor2_1_Y_003:36 8.67160067
38 xnor2_1_Y_003:36 xnor2_1_Y_003:37 8.67160067
39 xnor2_1_Y_003:37 xnor2_1_Y_003:38 8.67160067
40 xnor2_1_Y_003:38 xnor2_1_Y_003:39 8.67160067
41 xnor2_1_Y_003:39 xnor2_1_Y_003:40 8.67160067
42 xnor2_1_Y_003:40 xnor2_1_Y_003:41 8.67160067
43 xnor2_1_Y_003:41 xnor2_1_Y_003:42 8.67160067
44 xnor2_1_Y_003:42 xnor2_1_Y_003:43 8.67160067
45 xnor2_1_Y_003:43 xnor2_1_Y_003:44 8.67160067
46 xnor2_1_Y_003:44 xnor2_1_Y_003:45 8.67160067
47 xnor2_1_Y_003:45 xnor2_1_Y_003:46 8.67160067
48 xnor2_1_Y_003:46 xnor2_1_Y_003:47 8.67160067
49 xnor2_1_Y_003:47 xnor2_1_Y_003:48 8.67160067
50 xnor2_1_Y_003:48 xnor2_1_Y_003:49 8.67160067
51 xnor2_1_Y_003:49 xnor2_1_Y_003:50 8.67160067
52 xnor2_1_Y_003:50 xnor2_1_Y_003:51 8.67160067
53 xnor2_1_Y_003:51 xnor2_1_Y_003:52 8.67160067
54 xnor2_1_Y_003:52 xnor2_1_Y_003:53 8.67160067
55 xnor2_1_Y_003:53 xnor2_1_Y_003:54 8.67160067
56 xnor2_1_Y_003:54 xnor2_1_Y_003:55 8.67160067
57 xnor2_1_Y_003:55 xnor2_1_Y_003:56 8.67160067
58 xnor2_1_Y_003:56 xnor2_1_Y_003:57 8.67160067
59 xnor2_1_Y_003:57 xnor2_1_Y_003:58 8.67160067
60 xnor2_1_Y_003:58 xnor2_1_Y_003:59 8.67160067
61 xnor2_1_Y_003:59 xnor2_1_Y_003:60 8.67160067
62 xnor2_1_Y_003:60 xnor2_1_Y_003:61 8.67160067
63 xnor2_1_Y_003:61 xnor2_1_Y_003:62 8.67160067
64 xnor2_1_Y_003:62 xnor2_1_Y_003:63 8.67160067
65 xnor2_1_Y_003:63 xnor2_1_Y_003:64 8.67160067
66 xnor2_1_Y_003:64 xnor2_1_Y_003:65 8.67160067
67 xnor2_1_Y_003:65 u2:B 0
*END
