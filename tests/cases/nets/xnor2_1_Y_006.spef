// Written by abceff nets -seed 1
// Case net xnor2_1_Y_006: xnor2_1 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_006"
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

*D_NET xnor2_1_Y_006 45.8393422
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_006:1 1.63711936
2 xnor2_1_Y_006:2 0.818559681
3 xnor2_1_Y_006:3 0.818559681
4 xnor2_1_Y_006:4 0.818559681
5 xnor2_1_Y_006:5 0.818559681
6 xnor2_1_Y_006:6 0.818559681
7 xnor2_1_Y_006:7 0.818559681
8 xnor2_1_Y_006:8 0.818559681
9 xnor2_1_Y_006:9 0.818559681
10 xnor2_1_Y_006:10 0.818559681
11 xnor2_1_Y_006:11 0.818559681
12 xnor2_1_Y_006:12 0.818559681
13 xnor2_1_Y_006:13 0.818559681
14 xnor2_1_Y_006:14 0.818559681
15 xnor2_1_Y_006:15 0.409279841
16 xnor2_1_Y_006:16 0.818559681
17 xnor2_1_Y_006:17 0.818559681
18 xnor2_1_Y_006:18 0.818559681
19 xnor2_1_Y_006:19 0.818559681
20 xnor2_1_Y_006:20 0.818559681
21 xnor2_1_Y_006:21 0.818559681
22 xnor2_1_Y_006:22 0.818559681
23 xnor2_1_Y_006:23 0.818559681
24 xnor2_1_Y_006:24 0.818559681
25 xnor2_1_Y_006:25 0.818559681
26 xnor2_1_Y_006:26 0.818559681
27 xnor2_1_Y_006:27 0.818559681
28 xnor2_1_Y_006:28 0.818559681
29 xnor2_1_Y_006:29 0.409279841
30 xnor2_1_Y_006:30 0.818559681
31 xnor2_1_Y_006:31 0.818559681
32 xnor2_1_Y_006:32 0.818559681
33 xnor2_1_Y_006:33 0.818559681
34 xnor2_1_Y_006:34 0.818559681
35 xnor2_1_Y_006:35 0.818559681
36 xnor2_1_Y_006:36 0.818559681
37 xnor2_1_Y_006:37 0.818559681
38 xnor2_1_Y_006:38 0.818559681
39 xnor2_1_Y_006:39 0.818559681
40 xnor2_1_Y_006:40 0.818559681
41 xnor2_1_Y_006:41 0.818559681
42 xnor2_1_Y_006:42 0.818559681
43 xnor2_1_Y_006:43 0.409279841
44 xnor2_1_Y_006:44 0.818559681
45 xnor2_1_Y_006:45 0.818559681
46 xnor2_1_Y_006:46 0.818559681
47 xnor2_1_Y_006:47 0.818559681
48 xnor2_1_Y_006:48 0.818559681
49 xnor2_1_Y_006:49 0.818559681
50 xnor2_1_Y_006:50 0.818559681
51 xnor2_1_Y_006:51 0.818559681
52 xnor2_1_Y_006:52 0.818559681
53 xnor2_1_Y_006:53 0.818559681
54 xnor2_1_Y_006:54 0.818559681
55 xnor2_1_Y_006:55 0.818559681
56 xnor2_1_Y_006:56 0.818559681
57 xnor2_1_Y_006:57 0.409279841
*RES
1 u0:Y xnor2_1_Y_006:1 0
2 xnor2_1_Y_006:1 xnor2_1_Y_006:2 702.914217
3 xnor2_1_Y_006:2 xnor2_1_Y_006:3 702.914217
4 xnor2_1_Y_006:3 xnor2_1_Y_006:4 702.914217
5 xnor2_1_Y_006:4 xnor2_1_Y_006:5 702.914217
6 xnor2_1_Y_006:5 xnor2_1_Y_006:6 702.914217
7 xnor2_1_Y_006:6 xnor2_1_Y_006:7 702.914217
8 xnor2_1_Y_006:7 xnor2_1_Y_006:8 702.914217
9 xnor2_1_Y_006:8 xnor2_1_Y_006:9 702.914217
10 xnor2_1_Y_006:9 xnor2_1_Y_006:10 702.914217
11 xnor2_1_Y_006:10 xnor2_1_Y_006:11 702.914217
12 xnor2_1_Y_006:11 xnor2_1_Y_006:12 702.914217
13 xnor2_1_Y_006:12 xnor2_1_Y_006:13 702.914217
14 xnor2_1_Y_006:13 xnor2_1_Y_006:14 702.914217
15 xnor2_1_Y_006:14 xnor2_1_Y_006:15 702.914217
16 xnor2_1_Y_006:15 u1:B 0
17 xnor2_1_Y_006:1 xnor2_1_Y_006:16 702.914217
18 xnor2_1_Y_006:16 xnor2_1_Y_006:17 702.914217
19 xnor2_1_Y_006:17 xnor2_1_Y_006:18 702.914217
20 xnor2_1_Y_006:18 xnor2_1_Y_006:19 702.914217
21 xnor2_1_Y_006:19 xnor2_1_Y_006:20 702.914217
22 xnor2_1_Y_006:20 xnor2_1_Y_006:21 702.914217
23 xnor2_1_Y_006:21 xnor2_1_Y_006:22 702.914217
24 xnor2_1_Y_006:22 xnor2_1_Y_006:23 702.914217
25 xnor2_1_Y_006:23 xnor2_1_Y_006:24 702.914217
26 xnor2_1_Y_006:24 xnor2_1_Y_006:25 702.914217
27 xnor2_1_Y_006:25 xnor2_1_Y_006:26 702.914217
28 xnor2_1_Y_006:26 xnor2_1_Y_006:27 702.914217
29 xnor2_1_Y_006:27 xnor2_1_Y_006:28 702.914217
30 xnor2_1_Y_006:28 xnor2_1_Y_006:29 702.914217
31 xnor2_1_Y_006:29 u2:A 0
32 xnor2_1_Y_006:1 xnor2_1_Y_006:30 702.914217
33 xnor2_1_Y_006:30 xnor2_1_Y_006:31 702.914217
34 xnor2_1_Y_006:31 xnor2_1_Y_006:32 702.914217
35 xnor2_1_Y_006:32 xnor2_1_Y_006:33 702.914217
36 xnor2_1_Y_006:33 xnor2_1_Y_006:34 702.914217
37 xnor2_1_Y_006:34 xnor2_1_Y_006:35 702.914217
38 xnor2_1_Y_006:35 xnor2_1_Y_006:36 702.914217
39 xnor2_1_Y_006:36 xnor2_1_Y_006:37 702.914217
40 xnor2_1_Y_006:37 xnor2_1_Y_006:38 702.914217
41 xnor2_1_Y_006:38 xnor2_1_Y_006:39 702.914217
42 xnor2_1_Y_006:39 xnor2_1_Y_006:40 702.914217
43 xnor2_1_Y_006:40 xnor2_1_Y_006:41 702.914217
44 xnor2_1_Y_006:41 xnor2_1_Y_006:42 702.914217
45 xnor2_1_Y_006:42 xnor2_1_Y_006:43 702.914217
46 xnor2_1_Y_006:43 u3:B 0
47 xnor2_1_Y_006:1 xnor2_1_Y_006:44 702.914217
48 xnor2_1_Y_006:44 xnor2_1_Y_006:45 702.914217
49 xnor2_1_Y_006:45 xnor2_1_Y_006:46 702.914217
50 xnor2_1_Y_006:46 xnor2_1_Y_006:47 702.914217
51 xnor2_1_Y_006:47 xnor2_1_Y_006:48 702.914217
52 xnor2_1_Y_006:48 xnor2_1_Y_006:49 702.914217
53 xnor2_1_Y_006:49 xnor2_1_Y_006:50 702.914217
54 xnor2_1_Y_006:50 xnor2_1_Y_006:51 702.914217
55 xnor2_1_Y_006:51 xnor2_1_Y_006:52 702.914217
56 xnor2_1_Y_006:52 xnor2_1_Y_006:53 702.914217
57 xnor2_1_Y_006:53 xnor2_1_Y_006:54 702.914217
58 xnor2_1_Y_006:54 xnor2_1_Y_006:55 702.914217
59 xnor2_1_Y_006:55 xnor2_1_Y_006:56 702.914217
60 xnor2_1_Y_006:56 xnor2_1_Y_006:57 702.914217
61 xnor2_1_Y_006:57 u4:B 0
*END
