// Written by abceff nets -seed 1
// Case net inv_1_Y_015: inv_1 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_015"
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

*D_NET inv_1_Y_015 53.3596988
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_015:1 0.430320152
2 inv_1_Y_015:2 0.860640304
3 inv_1_Y_015:3 0.860640304
4 inv_1_Y_015:4 0.860640304
5 inv_1_Y_015:5 0.860640304
6 inv_1_Y_015:6 0.860640304
7 inv_1_Y_015:7 0.860640304
8 inv_1_Y_015:8 0.860640304
9 inv_1_Y_015:9 0.860640304
10 inv_1_Y_015:10 0.860640304
11 inv_1_Y_015:11 0.860640304
12 inv_1_Y_015:12 0.860640304
13 inv_1_Y_015:13 0.860640304
14 inv_1_Y_015:14 0.860640304
15 inv_1_Y_015:15 0.860640304
16 inv_1_Y_015:16 0.860640304
17 inv_1_Y_015:17 0.860640304
18 inv_1_Y_015:18 0.860640304
19 inv_1_Y_015:19 0.860640304
20 inv_1_Y_015:20 0.860640304
21 inv_1_Y_015:21 0.860640304
22 inv_1_Y_015:22 0.860640304
23 inv_1_Y_015:23 0.860640304
24 inv_1_Y_015:24 0.860640304
25 inv_1_Y_015:25 0.860640304
26 inv_1_Y_015:26 0.860640304
27 inv_1_Y_015:27 0.860640304
28 inv_1_Y_015:28 0.860640304
29 inv_1_Y_015:29 0.860640304
30 inv_1_Y_015:30 0.860640304
31 inv_1_Y_015:31 0.860640304
32 inv_1_Y_015:32 0.860640304
33 inv_1_Y_015:33 0.860640304
34 inv_1_Y_015:34 0.860640304
35 inv_1_Y_015:35 0.860640304
36 inv_1_Y_015:36 0.860640304
37 inv_1_Y_015:37 0.860640304
38 inv_1_Y_015:38 0.860640304
39 inv_1_Y_015:39 0.860640304
40 inv_1_Y_015:40 0.860640304
41 inv_1_Y_015:41 0.860640304
42 inv_1_Y_015:42 0.860640304
43 inv_1_Y_015:43 0.860640304
44 inv_1_Y_015:44 0.860640304
45 inv_1_Y_015:45 0.860640304
46 inv_1_Y_015:46 0.860640304
47 inv_1_Y_015:47 0.860640304
48 inv_1_Y_015:48 0.860640304
49 inv_1_Y_015:49 0.860640304
50 inv_1_Y_015:50 0.860640304
51 inv_1_Y_015:51 0.860640304
52 inv_1_Y_015:52 0.860640304
53 inv_1_Y_015:53 0.860640304
54 inv_1_Y_015:54 0.860640304
55 inv_1_Y_015:55 0.860640304
56 inv_1_Y_015:56 0.860640304
57 inv_1_Y_015:57 0.860640304
58 inv_1_Y_015:58 0.860640304
59 inv_1_Y_015:59 0.860640304
60 inv_1_Y_015:60 0.860640304
61 inv_1_Y_015:61 0.860640304
62 inv_1_Y_015:62 0.860640304
63 inv_1_Y_015:63 0.430320152
*RES
1 u0:Y inv_1_Y_015:1 0
2 inv_1_Y_015:1 inv_1_Y_015:2 739.049722
3 inv_1_Y_015:2 inv_1_Y_015:3 739.049722
4 inv_1_Y_015:3 inv_1_Y_015:4 739.049722
5 inv_1_Y_015:4 inv_1_Y_015:5 739.049722
6 inv_1_Y_015:5 inv_1_Y_015:6 739.049722
7 inv_1_Y_015:6 inv_1_Y_015:7 739.049722
8 inv_1_Y_015:7 inv_1_Y_015:8 739.049722
9 inv_1_Y_015:8 inv_1_Y_015:9 739.049722
10 inv_1_Y_015:9 inv_1_Y_015:10 739.049722
11 inv_1_Y_015:10 inv_1_Y_015:11 739.049722
12 inv_1_Y_015:11 inv_1_Y_015:12 739.049722
13 inv_1_Y_015:12 inv_1_Y_015:13 739.049722
14 inv_1_Y_015:13 inv_1_Y_015:14 739.049722
15 inv_1_Y_015:14 inv_1_Y_015:15 739.049722
16 inv_1_Y_015:15 inv_1_Y_015:16 739.049722
17 inv_1_Y_015:16 inv_1_Y_015:17 739.049722
18 inv_1_Y_015:17 inv_1_Y_015:18 739.049722
19 inv_1_Y_015:18 inv_1_Y_015:19 739.049722
20 inv_1_Y_015:19 inv_1_Y_015:20 739.049722
21 inv_1_Y_015:20 inv_1_Y_015:21 739.049722
22 inv_1_Y_015:21 inv_1_Y_015:22 739.049722
23 inv_1_Y_015:22 inv_1_Y_015:23 739.049722
24 inv_1_Y_015:23 inv_1_Y_015:24 739.049722
25 inv_1_Y_015:24 inv_1_Y_015:25 739.049722
26 inv_1_Y_015:25 inv_1_Y_015:26 739.049722
27 inv_1_Y_015:26 inv_1_Y_015:27 739.049722
28 inv_1_Y_015:27 inv_1_Y_015:28 739.049722
29 inv_1_Y_015:28 inv_1_Y_015:29 739.049722
30 inv_1_Y_015:29 inv_1_Y_015:30 739.049722
31 inv_1_Y_015:30 inv_1_Y_015:31 739.049722
32 inv_1_Y_015:31 inv_1_Y_015:32 739.049722
33 inv_1_Y_015:32 u1:B 0
34 inv_1_Y_015:32 inv_1_Y_015:33 739.049722
35 inv_1_Y_015:33 inv_1_Y_015:34 739.049722
36 inv_1_Y_015:34 inv_1_Y_015:35 739.049722
37 inv_1_Y_015:35 inv_1_Y_015:36 739.049722
38 inv_1_Y_015:36 inv_1_Y_015:37 739.049722
39 inv_1_Y_015:37 inv_1_Y_015:38 739.049722
40 inv_1_Y_015:38 inv_1_Y_015:39 739.049722
41 inv_1_Y_015:39 inv_1_Y_015:40 739.049722
42 inv_1_Y_015:40 inv_1_Y_015:41 739.049722
43 inv_1_Y_015:41 inv_1_Y_015:42 739.049722
44 inv_1_Y_015:42 inv_1_Y_015:43 739.049722
45 inv_1_Y_015:43 inv_1_Y_015:44 739.049722
46 inv_1_Y_015:44 inv_1_Y_015:45 739.049722
47 inv_1_Y_015:45 inv_1_Y_015:46 739.049722
48 inv_1_Y_015:46 inv_1_Y_015:47 739.049722
49 inv_1_Y_015:47 inv_1_Y_015:48 739.049722
50 inv_1_Y_015:48 inv_1_Y_015:49 739.049722
51 inv_1_Y_015:49 inv_1_Y_015:50 739.049722
52 inv_1_Y_015:50 inv_1_Y_015:51 739.049722
53 inv_1_Y_015:51 inv_1_Y_015:52 739.049722
54 inv_1_Y_015:52 inv_1_Y_015:53 739.049722
55 inv_1_Y_015:53 inv_1_Y_015:54 739.049722
56 inv_1_Y_015:54 inv_1_Y_015:55 739.049722
57 inv_1_Y_015:55 inv_1_Y_015:56 739.049722
58 inv_1_Y_015:56 inv_1_Y_015:57 739.049722
59 inv_1_Y_015:57 inv_1_Y_015:58 739.049722
60 inv_1_Y_015:58 inv_1_Y_015:59 739.049722
61 inv_1_Y_015:59 inv_1_Y_015:60 739.049722
62 inv_1_Y_015:60 inv_1_Y_015:61 739.049722
63 inv_1_Y_015:61 inv_1_Y_015:62 739.049722
64 inv_1_Y_015:62 inv_1_Y_015:63 739.049722
65 inv_1_Y_015:63 u2:A 0
*END
