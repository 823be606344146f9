// Written by abceff nets -seed 1
// Case net xnor2_1_Y_013: xnor2_1 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_013"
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

*D_NET xnor2_1_Y_013 58.7727131
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_013:1 0.432152302
2 xnor2_1_Y_013:2 0.864304604
3 xnor2_1_Y_013:3 0.864304604
4 xnor2_1_Y_013:4 0.864304604
5 xnor2_1_Y_013:5 0.864304604
6 xnor2_1_Y_013:6 0.864304604
7 xnor2_1_Y_013:7 0.864304604
8 xnor2_1_Y_013:8 0.864304604
9 xnor2_1_Y_013:9 0.864304604
10 xnor2_1_Y_013:10 0.864304604
11 xnor2_1_Y_013:11 0.864304604
12 xnor2_1_Y_013:12 0.864304604
13 xnor2_1_Y_013:13 0.864304604
14 xnor2_1_Y_013:14 0.864304604
15 xnor2_1_Y_013:15 0.864304604
16 xnor2_1_Y_013:16 0.864304604
17 xnor2_1_Y_013:17 0.864304604
18 xnor2_1_Y_013:18 0.864304604
19 xnor2_1_Y_013:19 0.864304604
20 xnor2_1_Y_013:20 0.864304604
21 xnor2_1_Y_013:21 0.864304604
22 xnor2_1_Y_013:22 0.864304604
23 xnor2_1_Y_013:23 0.864304604
24 xnor2_1_Y_013:24 0.864304604
25 xnor2_1_Y_013:25 0.864304604
26 xnor2_1_Y_013:26 0.864304604
27 xnor2_1_Y_013:27 0.864304604
28 xnor2_1_Y_013:28 0.864304604
29 xnor2_1_Y_013:29 0.864304604
30 xnor2_1_Y_013:30 0.864304604
31 xnor2_1_Y_013:31 0.864304604
32 xnor2_1_Y_013:32 0.864304604
33 xnor2_1_Y_013:33 0.864304604
34 xnor2_1_Y_013:34 0.864304604
35 xnor2_1_Y_013:35 0.864304604
36 xnor2_1_Y_013:36 0.864304604
37 xnor2_1_Y_013:37 0.864304604
38 xnor2_1_Y_013:38 0.864304604
39 xnor2_1_Y_013:39 0.864304604
40 xnor2_1_Y_013:40 0.864304604
41 xnor2_1_Y_013:41 0.864304604
42 xnor2_1_Y_013:42 0.864304604
43 xnor2_1_Y_013:43 0.864304604
44 xnor2_1_Y_013:44 0.864304604
45 xnor2_1_Y_013:45 0.864304604
46 xnor2_1_Y_013:46 0.864304604
47 xnor2_1_Y_013:47 0.864304604
48 xnor2_1_Y_013:48 0.864304604
49 xnor2_1_Y_013:49 0.864304604
50 xnor2_1_Y_013:50 0.864304604
51 xnor2_1_Y_013:51 0.864304604
52 xnor2_1_Y_013:52 0.864304604
53 xnor2_1_Y_013:53 0.864304604
54 xnor2_1_Y_013:54 0.864304604
55 xnor2_1_Y_013:55 0.864304604
56 xnor2_1_Y_013:56 0.864304604
57 xnor2_1_Y_013:57 0.864304604
58 xnor2_1_Y_013:58 0.864304604
59 xnor2_1_Y_013:59 0.864304604
60 xnor2_1_Y_013:60 0.864304604
61 xnor2_1_Y_013:61 0.864304604
62 xnor2_1_Y_013:62 0.864304604
63 xnor2_1_Y_013:63 0.864304604
64 xnor2_1_Y_013:64 0.864304604
65 xnor2_1_Y_013:65 0.864304604
66 xnor2_1_Y_013:66 0.864304604
67 xnor2_1_Y_013:67 0.864304604
68 xnor2_1_Y_013:68 0.864304604
69 xnor2_1_Y_013:69 0.432152302
*RES
1 u0:Y xnor2_1_Y_013:1 0
2 xnor2_1_Y_013:1 xnor2_1_Y_013:2 742.196333
3 xnor2_1_Y_013:2 xnor2_1_Y_013:3 742.196333
4 xnor2_1_Y_013:3 xnor2_1_Y_013:4 742.196333
5 xnor2_1_Y_013:4 xnor2_1_Y_013:5 742.196333
6 xnor2_1_Y_013:5 xnor2_1_Y_013:6 742.196333
7 xnor2_1_Y_013:6 xnor2_1_Y_013:7 742.196333
8 xnor2_1_Y_013:7 xnor2_1_Y_013:8 742.196333
9 xnor2_1_Y_013:8 xnor2_1_Y_013:9 742.196333
10 xnor2_1_Y_013:9 xnor2_1_Y_013:10 742.196333
11 xnor2_1_Y_013:10 xnor2_1_Y_013:11 742.196333
12 xnor2_1_Y_013:11 xnor2_1_Y_013:12 742.196333
13 xnor2_1_Y_013:12 xnor2_1_Y_013:13 742.196333
14 xnor2_1_Y_013:13 xnor2_1_Y_013:14 742.196333
15 xnor2_1_Y_013:14 xnor2_1_Y_013:15 742.196333
16 xnor2_1_Y_013:15 xnor2_1_Y_013:16 742.196333
17 xnor2_1_Y_013:16 xnor2_1_Y_013:17 742.196333
18 xnor2_1_Y_013:17 xnor2_1_Y_013:18 742.196333
19 xnor2_1_Y_013:18 xnor2_1_Y_013:19 742.196333
20 xnor2_1_Y_013:19 xnor2_1_Y_013:20 742.196333
21 xnor2_1_Y_013:20 xnor2_1_Y_013:21 742.196333
22 xnor2_1_Y_013:21 xnor2_1_Y_013:22 742.196333
23 xnor2_1_Y_013:22 xnor2_1_Y_013:23 742.196333
24 xnor2_1_Y_013:23 xnor2_1_Y_013:24 742.196333
25 xnor2_1_Y_013:24 xnor2_1_Y_013:25 742.196333
26 xnor2_1_Y_013:25 xnor2_1_Y_013:26 742.196333
27 xnor2_1_Y_013:26 xnor2_1_Y_013:27 742.196333
28 xnor2_1_Y_013:27 xnor2_1_Y_013:28 742.196333
29 xnor2_1_Y_013:28 xnor2_1_Y_013:29 742.196333
30 xnor2_1_Y_013:29 xnor2_1_Y_013:30 742.196333
31 xnor2_1_Y_013:30 xnor2_1_Y_013:31 742.196333
32 xnor2_1_Y_013:31 xnor2_1_Y_013:32 742.196333
33 xnor2_1_Y_013:32 xnor2_1_Y_013:33 742.196333
34 xnor2_1_Y_013:33 xnor2_1_Y_013:34 742.196333
35 xnor2_1_Y_013:34 xnor2_1_Y_013:35 742.196333
36 xnor2_1_Y_013:35 xnor2_1_Y_013:36 742.196333
37 xnor2_1_Y_013:36 xnor2_1_Y_013:37 742.196333
38 xnor2_1_Y_013:37 xnor2_1_Y_013:38 742.196333
39 xnor2_1_Y_013:38 xnor2_1_Y_013:39 742.196333
40 xnor2_1_Y_013:39 xnor2_1_Y_013:40 742.196333
41 xnor2_1_Y_013:40 xnor2_1_Y_013:41 742.196333
42 xnor2_1_Y_013:41 xnor2_1_Y_013:42 742.196333
43 xnor2_1_Y_013:42 xnor2_1_Y_013:43 742.196333
44 xnor2_1_Y_013:43 xnor2_1_Y_013:44 742.196333
45 xnor2_1_Y_013:44 xnor2_1_Y_013:45 742.196333
46 xnor2_1_Y_013:45 xnor2_1_Y_013:46 742.196333
47 xnor2_1_Y_013:46 xnor2_1_Y_013:47 742.196333
48 xnor2_1_Y_013:47 xnor2_1_Y_013:48 742.196333
49 xnor2_1_Y_013:48 xnor2_1_Y_013:49 742.196333
50 xnor2_1_Y_013:49 xnor2_1_Y_013:50 742.196333
51 xnor2_1_Y_013:50 xnor2_1_Y_013:51 742.196333
52 xnor2_1_Y_013:51 xnor2_1_Y_013:52 742.196333
53 xnor2_1_Y_013:52 xnor2_1_Y_013:53 742.196333
54 xnor2_1_Y_013:53 xnor2_1_Y_013:54 742.196333
55 xnor2_1_Y_013:54 xnor2_1_Y_013:55 742.196333
56 xnor2_1_Y_013:55 xnor2_1_Y_013:56 742.196333
57 xnor2_1_Y_013:56 xnor2_1_Y_013:57 742.196333
58 xnor2_1_Y_013:57 xnor2_1_Y_013:58 742.196333
59 xnor2_1_Y_013:58 xnor2_1_Y_013:59 742.196333
60 xnor2_1_Y_013:59 xnor2_1_Y_013:60 742.196333
61 xnor2_1_Y_013:60 xnor2_1_Y_013:61 742.196333
62 xnor2_1_Y_013:61 xnor2_1_Y_013:62 742.196333
63 xnor2_1_Y_013:62 xnor2_1_Y_013:63 742.196333
64 xnor2_1_Y_013:63 xnor2_1_Y_013:64 742.196333
65 xnor2_1_Y_013:64 xnor2_1_Y_013:65 742.196333
66 xnor2_1_Y_013:65 xnor2_1_Y_013:66 742.196333
67 xnor2_1_Y_013:66 xnor2_1_Y_013:67 742.196333
68 xnor2_1_Y_013:67 xnor2_1_Y_013:68 742.196333
69 xnor2_1_Y_013:68 xnor2_1_Y_013:69 742.196333
70 xnor2_1_Y_013:69 u1:A 0
*END
