// Written by abceff nets -seed 1
// Case net inv_1_Y_020: inv_1 Y driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_020"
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

*D_NET inv_1_Y_020 59.1515415
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_020:1 0.86987561
2 inv_1_Y_020:2 0.86987561
3 inv_1_Y_020:3 0.86987561
4 inv_1_Y_020:4 0.86987561
5 inv_1_Y_020:5 0.86987561
6 inv_1_Y_020:6 0.86987561
7 inv_1_Y_020:7 0.86987561
8 inv_1_Y_020:8 0.86987561
9 inv_1_Y_020:9 0.86987561
10 inv_1_Y_020:10 0.86987561
11 inv_1_Y_020:11 0.86987561
12 inv_1_Y_020:12 0.86987561
13 inv_1_Y_020:13 0.86987561
14 inv_1_Y_020:14 0.86987561
15 inv_1_Y_020:15 0.86987561
16 inv_1_Y_020:16 0.86987561
17 inv_1_Y_020:17 0.86987561
18 inv_1_Y_020:18 0.86987561
19 inv_1_Y_020:19 0.86987561
20 inv_1_Y_020:20 0.86987561
21 inv_1_Y_020:21 0.86987561
22 inv_1_Y_020:22 0.86987561
23 inv_1_Y_020:23 0.86987561
24 inv_1_Y_020:24 0.86987561
25 inv_1_Y_020:25 0.86987561
26 inv_1_Y_020:26 0.86987561
27 inv_1_Y_020:27 0.86987561
28 inv_1_Y_020:28 0.86987561
29 inv_1_Y_020:29 0.86987561
30 inv_1_Y_020:30 0.86987561
31 inv_1_Y_020:31 0.86987561
32 inv_1_Y_020:32 0.86987561
33 inv_1_Y_020:33 0.86987561
34 inv_1_Y_020:34 0.86987561
35 inv_1_Y_020:35 0.434937805
36 inv_1_Y_020:36 0.86987561
37 inv_1_Y_020:37 0.86987561
38 inv_1_Y_020:38 0.86987561
39 inv_1_Y_020:39 0.86987561
40 inv_1_Y_020:40 0.86987561
41 inv_1_Y_020:41 0.86987561
42 inv_1_Y_020:42 0.86987561
43 inv_1_Y_020:43 0.86987561
44 inv_1_Y_020:44 0.86987561
45 inv_1_Y_020:45 0.86987561
46 inv_1_Y_020:46 0.86987561
47 inv_1_Y_020:47 0.86987561
48 inv_1_Y_020:48 0.86987561
49 inv_1_Y_020:49 0.86987561
50 inv_1_Y_020:50 0.86987561
51 inv_1_Y_020:51 0.86987561
52 inv_1_Y_020:52 0.86987561
53 inv_1_Y_020:53 0.86987561
54 inv_1_Y_020:54 0.86987561
55 inv_1_Y_020:55 0.86987561
56 inv_1_Y_020:56 0.86987561
57 inv_1_Y_020:57 0.86987561
58 inv_1_Y_020:58 0.86987561
59 inv_1_Y_020:59 0.86987561
60 inv_1_Y_020:60 0.86987561
61 inv_1_Y_020:61 0.86987561
62 inv_1_Y_020:62 0.86987561
63 inv_1_Y_020:63 0.86987561
64 inv_1_Y_020:64 0.86987561
65 inv_1_Y_020:65 0.86987561
66 inv_1_Y_020:66 0.86987561
67 inv_1_Y_020:67 0.86987561
68 inv_1_Y_020:68 0.86987561
69 inv_1_Y_020:69 0.434937805
*RES
1 u0:Y inv_1_Y_020:1 0
2 inv_1_Y_020:1 inv_1_Y_020:2 746.980271
3 inv_1_Y_020:2 inv_1_Y_020:3 746.980271
4 inv_1_Y_020:3 inv_1_Y_020:4 746.980271
5 inv_1_Y_020:4 inv_1_Y_020:5 746.980271
6 inv_1_Y_020:5 inv_1_Y_020:6 746.980271
7 inv_1_Y_020:6 inv_1_Y_020:7 746.980271
8 inv_1_Y_020:7 inv_1_Y_020:8 746.980271
9 inv_1_Y_020:8 inv_1_Y_020:9 746.980271
10 inv_1_Y_020:9 inv_1_Y_020:10 746.980271
11 inv_1_Y_020:10 inv_1_Y_020:11 746.980271
12 inv_1_Y_020:11 inv_1_Y_020:12 746.980271
13 inv_1_Y_020:12 inv_1_Y_020:13 746.980271
14 inv_1_Y_020:13 inv_1_Y_020:14 746.980271
15 inv_1_Y_020:14 inv_1_Y_020:15 746.980271
16 inv_1_Y_020:15 inv_1_Y_020:16 746.980271
17 inv_1_Y_020:16 inv_1_Y_020:17 746.980271
18 inv_1_Y_020:17 inv_1_Y_020:18 746.980271
19 inv_1_Y_020:18 inv_1_Y_020:19 746.980271
20 inv_1_Y_020:19 inv_1_Y_020:20 746.980271
21 inv_1_Y_020:20 inv_1_Y_020:21 746.980271
22 inv_1_Y_020:21 inv_1_Y_020:22 746.980271
23 inv_1_Y_020:22 inv_1_Y_020:23 746.980271
24 inv_1_Y_020:23 inv_1_Y_020:24 746.980271
25 inv_1_Y_020:24 inv_1_Y_020:25 746.980271
26 inv_1_Y_020:25 inv_1_Y_020:26 746.980271
27 inv_1_Y_020:26 inv_1_Y_020:27 746.980271
28 inv_1_Y_020:27 inv_1_Y_020:28 746.980271
29 inv_1_Y_020:28 inv_1_Y_020:29 746.980271
30 inv_1_Y_020:29 inv_1_Y_020:30 746.980271
31 inv_1_Y_020:30 inv_1_Y_020:31 746.980271
32 inv_1_Y_020:31 inv_1_Y_020:32 746.980271
33 inv_1_Y_020:32 inv_1_Y_020:33 746.980271
34 inv_1_Y_020:33 inv_1_Y_020:34 746.980271
35 inv_1_Y_020:34 inv_1_Y_020:35 746.980271
36 inv_1_Y_020:35 u1:B 0
37 inv_1_Y_020:1 inv_1_Y_020:36 746.980271
38 inv_1_Y_020:36 inv_1_Y_020:37 746.980271
39 inv_1_Y_020:37 inv_1_Y_020:38 746.980271
40 inv_1_Y_020:38 inv_1_Y_020:39 746.980271
41 inv_1_Y_020:39 inv_1_Y_020:40 746.980271
42 inv_1_Y_020:40 inv_1_Y_020:41 746.980271
43 inv_1_Y_020:41 inv_1_Y_020:42 746.980271
44 inv_1_Y_020:42 inv_1_Y_020:43 746.980271
45 inv_1_Y_020:43 inv_1_Y_020:44 746.980271
46 inv_1_Y_020:44 inv_1_Y_020:45 746.980271
47 inv_1_Y_020:45 inv_1_Y_020:46 746.980271
48 inv_1_Y_020:46 inv_1_Y_020:47 746.980271
49 inv_1_Y_020:47 inv_1_Y_020:48 746.980271
50 inv_1_Y_020:48 inv_1_Y_020:49 746.980271
51 inv_1_Y_020:49 inv_1_Y_020:50 746.980271
52 inv_1_Y_020:50 inv_1_Y_020:51 746.980271
53 inv_1_Y_020:51 inv_1_Y_020:52 746.980271
54 inv_1_Y_020:52 inv_1_Y_020:53 746.980271
55 inv_1_Y_020:53 inv_1_Y_020:54 746.980271
56 inv_1_Y_020:54 inv_1_Y_020:55 746.980271
57 inv_1_Y_020:55 inv_1_Y_020:56 746.980271
58 inv_1_Y_020:56 inv_1_Y_020:57 746.980271
59 inv_1_Y_020:57 inv_1_Y_020:58 746.980271
60 inv_1_Y_020:58 inv_1_Y_020:59 746.980271
61 inv_1_Y_020:59 inv_1_Y_020:60 746.980271
62 inv_1_Y_020:60 inv_1_Y_020:61 746.980271
63 inv_1_Y_020:61 inv_1_Y_020:62 746.980271
64 inv_1_Y_020:62 inv_1_Y_020:63 746.980271
65 inv_1_Y_020:63 inv_1_Y_020:64 746.980271
66 inv_1_Y_020:64 inv_1_Y_020:65 746.980271
67 inv_1_Y_020:65 inv_1_Y_020:66 746.980271
68 inv_1_Y_020:66 inv_1_Y_020:67 746.980271
69 inv_1_Y_020:67 inv_1_Y_020:68 746.980271
70 inv_1_Y_020:68 inv_1_Y_020:69 746.980271
71 inv_1_Y_020:69 u2:A 0
*END
