// Written by abceff nets -seed 1
// Case net nand2_1_Y_004: nand2_1 Y driving a comb of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_004"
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

*D_NET nand2_1_Y_004 46.5596626
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_004:1 0.387997188
2 nand2_1_Y_004:2 0.775994376
3 nand2_1_Y_004:3 0.775994376
4 nand2_1_Y_004:4 0.775994376
5 nand2_1_Y_004:5 0.775994376
6 nand2_1_Y_004:6 0.775994376
7 nand2_1_Y_004:7 0.775994376
8 nand2_1_Y_004:8 0.775994376
9 nand2_1_Y_004:9 0.775994376
10 nand2_1_Y_004:10 0.775994376
11 nand2_1_Y_004:11 0.775994376
12 nand2_1_Y_004:12 0.775994376
13 nand2_1_Y_004:13 0.775994376
14 nand2_1_Y_004:14 0.775994376
15 nand2_1_Y_004:15 0.775994376
16 nand2_1_Y_004:16 0.775994376
17 nand2_1_Y_004:17 0.775994376
18 nand2_1_Y_004:18 0.775994376
19 nand2_1_Y_004:19 0.775994376
20 nand2_1_Y_004:20 0.775994376
21 nand2_1_Y_004:21 1.16399156
22 nand2_1_Y_004:22 0.775994376
23 nand2_1_Y_004:23 0.775994376
24 nand2_1_Y_004:24 0.775994376
25 nand2_1_Y_004:25 0.775994376
26 nand2_1_Y_004:26 0.775994376
27 nand2_1_Y_004:27 0.775994376
28 nand2_1_Y_004:28 0.775994376
29 nand2_1_Y_004:29 0.775994376
30 nand2_1_Y_004:30 0.775994376
31 nand2_1_Y_004:31 0.387997188
32 nand2_1_Y_004:32 0.775994376
33 nand2_1_Y_004:33 0.775994376
34 nand2_1_Y_004:34 0.775994376
35 nand2_1_Y_004:35 0.775994376
36 nand2_1_Y_004:36 0.775994376
37 nand2_1_Y_004:37 0.775994376
38 nand2_1_Y_004:38 0.775994376
39 nand2_1_Y_004:39 0.775994376
40 nand2_1_Y_004:40 0.775994376
41 nand2_1_Y_004:41 0.775994376
42 nand2_1_Y_004:42 0.775994376
43 nand2_1_Y_004:43 0.775994376
44 nand2_1_Y_004:44 0.775994376
45 nand2_1_Y_004:45 0.775994376
46 nand2_1_Y_004:46 0.775994376
47 nand2_1_Y_004:47 0.775994376
48 nand2_1_Y_004:48 0.775994376
49 nand2_1_Y_004:49 0.775994376
50 nand2_1_Y_004:50 0.775994376
51 nand2_1_Y_004:51 0.775994376
52 nand2_1_Y_004:52 0.775994376
53 nand2_1_Y_004:53 0.775994376
54 nand2_1_Y_004:54 0.775994376
55 nand2_1_Y_004:55 0.775994376
56 nand2_1_Y_004:56 0.775994376
57 nand2_1_Y_004:57 0.775994376
58 nand2_1_Y_004:58 0.775994376
59 nand2_1_Y_004:59 0.775994376
60 nand2_1_Y_004:60 0.775994376
61 nand2_1_Y_004:61 0.387997188
*RES
1 u0:Y nand2_1_Y_004:1 0
2 nand2_1_Y_004:1 nand2_1_Y_004:2 8.89527302
3 nand2_1_Y_004:2 nand2_1_Y_004:3 8.89527302
4 nand2_1_Y_004:3 nand2_1_Y_004:4 8.89527302
5 nand2_1_Y_004:4 nand2_1_Y_004:5 8.89527302
6 nand2_1_Y_004:5 nand2_1_Y_004:6 8.89527302
7 nand2_1_Y_004:6 nand2_1_Y_004:7 8.89527302
8 nand2_1_Y_004:7 nand2_1_Y_004:8 8.89527302
9 nand2_1_Y_004:8 nand2_1_Y_004:9 8.89527302
10 nand2_1_Y_004:9 nand2_1_Y_004:10 8.89527302
11 nand2_1_Y_004:10 nand2_1_Y_004:11 8.89527302
12 nand2_1_Y_004:11 nand2_1_Y_004:12 8.89527302
13 nand2_1_Y_004:12 nand2_1_Y_004:13 8.89527302
14 nand2_1_Y_004:13 nand2_1_Y_004:14 8.89527302
15 nand2_1_Y_004:14 nand2_1_Y_004:15 8.89527302
16 nand2_1_Y_004:15 nand2_1_Y_004:16 8.89527302
17 nand2_1_Y_004:16 nand2_1_Y_004:17 8.89527302
18 nand2_1_Y_004:17 nand2_1_Y_004:18 8.89527302
19 nand2_1_Y_004:18 nand2_1_Y_004:19 8.89527302
20 nand2_1_Y_004:19 nand2_1_Y_004:20 8.89527302
21 nand2_1_Y_004:20 nand2_1_Y_004:21 8.89527302
22 nand2_1_Y_004:21 nand2_1_Y_004:22 8.89527302
23 nand2_1_Y_004:22 nand2_1_Y_004:23 8.89527302
24 nand2_1_Y_004:23 nand2_1_Y_004:24 8.89527302
25 nand2_1_Y_004:24 nand2_1_Y_004:25 8.89527302
26 nand2_1_Y_004:25 nand2_1_Y_004:26 8.89527302
27 nand2_1_Y_004:26 nand2_1_Y_004:27 8.89527302
28 nand2_1_Y_004:27 nand2_1_Y_004:28 8.89527302
29 nand2_1_Y_004:28 nand2_1_Y_004:29 8.89527302
30 nand2_1_Y_004:29 nand2_1_Y_004:30 8.89527302
31 nand2_1_Y_004:30 nand2_1_Y_004:31 8.89527302
32 nand2_1_Y_004:31 u1:B 0
33 nand2_1_Y_004:21 nand2_1_Y_004:32 8.89527302
34 nand2_1_Y_004:32 nand2_1_Y_004:33 8.89527302
35 nand2_1_Y_004:33 nand2_1_Y_004:34 8.89527302
36 nand2_1_Y_004:34 nand2_1_Y_004:35 8.89527302
37 nand2_1_Y_004:35 nand2_1_Y_004:36 8.89527302
38 nand2_1_Y_004:36 nand2_1_Y_004:37 8.89527302
39 nand2_1_Y_004:37 nand2_1_Y_004:38 8.89527302
40 nand2_1_Y_004:38 nand2_1_Y_004:39 8.89527302
41 nand2_1_Y_004:39 nand2_1_Y_004:40 8.89527302
42 nand2_1_Y_004:40 nand2_1_Y_004:41 8.89527302
43 nand2_1_Y_004:41 nand2_1_Y_004:42 8.89527302
44 nand2_1_Y_004:42 nand2_1_Y_004:43 8.89527302
45 nand2_1_Y_004:43 nand2_1_Y_004:44 8.89527302
46 nand2_1_Y_004:44 nand2_1_Y_004:45 8.89527302
47 nand2_1_Y_004:45 nand2_1_Y_004:46 8.89527302
48 nand2_1_Y_004:46 nand2_1_Y_004:47 8.89527302
49 nand2_1_Y_004:47 nand2_1_Y_004:48 8.89527302
50 nand2_1_Y_004:48 nand2_1_Y_004:49 8.89527302
51 nand2_1_Y_004:49 nand2_1_Y_004:50 8.89527302
52 nand2_1_Y_004:50 nand2_1_Y_004:51 8.89527302
53 nand2_1_Y_004:51 nand2_1_Y_004:52 8.89527302
54 nand2_1_Y_004:52 nand2_1_Y_004:53 8.89527302
55 nand2_1_Y_004:53 nand2_1_Y_004:54 8.89527302
56 nand2_1_Y_004:54 nand2_1_Y_004:55 8.89527302
57 nand2_1_Y_004:55 nand2_1_Y_004:56 8.89527302
58 nand2_1_Y_004:56 nand2_1_Y_004:57 8.89527302
59 nand2_1_Y_004:57 nand2_1_Y_004:58 8.89527302
60 nand2_1_Y_004:58 nand2_1_Y_004:59 8.89527302
61 nand2_1_Y_004:59 nand2_1_Y_004:60 8.89527302
62 nand2_1_Y_004:60 nand2_1_Y_004:61 8.89527302
63 nand2_1_Y_004:61 u2:A 0
*END
