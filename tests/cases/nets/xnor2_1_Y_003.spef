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

*D_NET xnor2_1_Y_003 49.8472474
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_003:1 0.415393729
2 xnor2_1_Y_003:2 0.830787457
3 xnor2_1_Y_003:3 0.830787457
4 xnor2_1_Y_003:4 0.830787457
5 xnor2_1_Y_003:5 0.830787457
6 xnor2_1_Y_003:6 0.830787457
7 xnor2_1_Y_003:7 0.830787457
8 xnor2_1_Y_003:8 0.830787457
9 xnor2_1_Y_003:9 0.830787457
10 xnor2_1_Y_003:10 0.830787457
11 xnor2_1_Y_003:11 0.830787457
12 xnor2_1_Y_003:12 0.830787457
13 xnor2_1_Y_003:13 0.830787457
14 xnor2_1_Y_003:14 0.830787457
15 xnor2_1_Y_003:15 0.830787457
16 xnor2_1_Y_003:16 0.830787457
17 xnor2_1_Y_003:17 0.830787457
18 xnor2_1_Y_003:18 0.830787457
19 xnor2_1_Y_003:19 0.830787457
20 xnor2_1_Y_003:20 0.830787457
21 xnor2_1_Y_003:21 0.830787457
22 xnor2_1_Y_003:22 0.830787457
23 xnor2_1_Y_003:23 0.830787457
24 xnor2_1_Y_003:24 0.830787457
25 xnor2_1_Y_003:25 0.830787457
26 xnor2_1_Y_003:26 0.830787457
27 xnor2_1_Y_003:27 0.830787457
28 xnor2_1_Y_003:28 0.830787457
29 xnor2_1_Y_003:29 0.830787457
30 xnor2_1_Y_003:30 0.830787457
31 xnor2_1_Y_003:31 0.830787457
32 xnor2_1_Y_003:32 0.830787457
33 xnor2_1_Y_003:33 0.830787457
34 xnor2_1_Y_003:34 0.830787457
35 xnor2_1_Y_003:35 0.830787457
36 xnor2_1_Y_003:36 0.830787457
37 xnor2_1_Y_003:37 0.830787457
38 xnor2_1_Y_003:38 0.830787457
39 xnor2_1_Y_003:39 0.830787457
40 xnor2_1_Y_003:40 0.830787457
41 xnor2_1_Y_003:41 0.830787457
42 xnor2_1_Y_003:42 0.830787457
43 xnor2_1_Y_003:43 0.830787457
44 xnor2_1_Y_003:44 0.830787457
45 xnor2_1_Y_003:45 0.830787457
46 xnor2_1_Y_003:46 0.830787457
47 xnor2_1_Y_003:47 0.830787457
48 xnor2_1_Y_003:48 0.830787457
49 xnor2_1_Y_003:49 0.830787457
50 xnor2_1_Y_003:50 0.830787457
51 xnor2_1_Y_003:51 0.830787457
52 xnor2_1_Y_003:52 0.830787457
53 xnor2_1_Y_003:53 0.830787457
54 xnor2_1_Y_003:54 0.830787457
55 xnor2_1_Y_003:55 0.830787457
56 xnor2_1_Y_003:56 0.830787457
57 xnor2_1_Y_003:57 0.830787457
58 xnor2_1_Y_003:58 0.830787457
59 xnor2_1_Y_003:59 0.830787457
60 xnor2_1_Y_003:60 0.830787457
61 xnor2_1_Y_003:61 0.415393729
*RES
1 u0:Y xnor2_1_Y_003:1 0
2 xnor2_1_Y_003:1 xnor2_1_Y_003:2 8.75322712
3 xnor2_1_Y_003:2 xnor2_1_Y_003:3 8.75322712
4 xnor2_1_Y_003:3 xnor2_1_Y_003:4 8.75322712
5 xnor2_1_Y_003:4 xnor2_1_Y_003:5 8.75322712
6 xnor2_1_Y_003:5 xnor2_1_Y_003:6 8.75322712
7 xnor2_1_Y_003:6 xnor2_1_Y_003:7 8.75322712
8 xnor2_1_Y_003:7 xnor2_1_Y_003:8 8.75322712
9 xnor2_1_Y_003:8 xnor2_1_Y_003:9 8.75322712
10 xnor2_1_Y_003:9 xnor2_1_Y_003:10 8.75322712
11 xnor2_1_Y_003:10 xnor2_1_Y_003:11 8.75322712
12 xnor2_1_Y_003:11 xnor2_1_Y_003:12 8.75322712
13 xnor2_1_Y_003:12 xnor2_1_Y_003:13 8.75322712
14 xnor2_1_Y_003:13 xnor2_1_Y_003:14 8.75322712
15 xnor2_1_Y_003:14 xnor2_1_Y_003:15 8.75322712
16 xnor2_1_Y_003:15 xnor2_1_Y_003:16 8.75322712
17 xnor2_1_Y_003:16 xnor2_1_Y_003:17 8.75322712
18 xnor2_1_Y_003:17 xnor2_1_Y_003:18 8.75322712
19 xnor2_1_Y_003:18 xnor2_1_Y_003:19 8.75322712
20 xnor2_1_Y_003:19 xnor2_1_Y_003:20 8.75322712
21 xnor2_1_Y_003:20 xnor2_1_Y_003:21 8.75322712
22 xnor2_1_Y_003:21 xnor2_1_Y_003:22 8.75322712
23 xnor2_1_Y_003:22 xnor2_1_Y_003:23 8.75322712
24 xnor2_1_Y_003:23 xnor2_1_Y_003:24 8.75322712
25 xnor2_1_Y_003:24 xnor2_1_Y_003:25 8.75322712
26 xnor2_1_Y_003:25 xnor2_1_Y_003:26 8.75322712
27 xnor2_1_Y_003:26 xnor2_1_Y_003:27 8.75322712
28 xnor2_1_Y_003:27 xnor2_1_Y_003:28 8.75322712
29 xnor2_1_Y_003:28 xnor2_1_Y_003:29 8.75322712
30 xnor2_1_Y_003:29 xnor2_1_Y_003:30 8.75322712
31 xnor2_1_Y_003:30 xnor2_1_Y_003:31 8.75322712
32 xnor2_1_Y_003:31 u1:B 0
33 xnor2_1_Y_003:31 xnor2_1_Y_003:32 8.75322712
34 xnor2_1_Y_003:32 xnor2_1_Y_003:33 8.75322712
35 xnor2_1_Y_003:33 xnor2_1_Y_003:34 8.75322712
36 xnor2_1_Y_003:34 xnor2_1_Y_003:35 8.75322712
37 xnor2_1_Y_003:35 xnor2_1_Y_003:36 8.75322712
38 xnor2_1_Y_003:36 xnor2_1_Y_003:37 8.75322712
39 xnor2_1_Y_003:37 xnor2_1_Y_003:38 8.75322712
40 xnor2_1_Y_003:38 xnor2_1_Y_003:39 8.75322712
41 xnor2_1_Y_003:39 xnor2_1_Y_003:40 8.75322712
42 xnor2_1_Y_003:40 xnor2_1_Y_003:41 8.75322712
43 xnor2_1_Y_003:41 xnor2_1_Y_003:42 8.75322712
44 xnor2_1_Y_003:42 xnor2_1_Y_003:43 8.75322712
45 xnor2_1_Y_003:43 xnor2_1_Y_003:44 8.75322712
46 xnor2_1_Y_003:44 xnor2_1_Y_003:45 8.75322712
47 xnor2_1_Y_003:45 xnor2_1_Y_003:46 8.75322712
48 xnor2_1_Y_003:46 xnor2_1_Y_003:47 8.75322712
49 xnor2_1_Y_003:47 xnor2_1_Y_003:48 8.75322712
50 xnor2_1_Y_003:48 xnor2_1_Y_003:49 8.75322712
51 xnor2_1_Y_003:49 xnor2_1_Y_003:50 8.75322712
52 xnor2_1_Y_003:50 xnor2_1_Y_003:51 8.75322712
53 xnor2_1_Y_003:51 xnor2_1_Y_003:52 8.75322712
54 xnor2_1_Y_003:52 xnor2_1_Y_003:53 8.75322712
55 xnor2_1_Y_003:53 xnor2_1_Y_003:54 8.75322712
56 xnor2_1_Y_003:54 xnor2_1_Y_003:55 8.75322712
57 xnor2_1_Y_003:55 xnor2_1_Y_003:56 8.75322712
58 xnor2_1_Y_003:56 xnor2_1_Y_003:57 8.75322712
59 xnor2_1_Y_003:57 xnor2_1_Y_003:58 8.75322712
60 xnor2_1_Y_003:58 xnor2_1_Y_003:59 8.75322712
61 xnor2_1_Y_003:59 xnor2_1_Y_003:60 8.75322712
62 xnor2_1_Y_003:60 xnor2_1_Y_003:61 8.75322712
63 xnor2_1_Y_003:61 u2:B 0
*END
