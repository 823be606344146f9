// Written by abceff nets -seed 1
// Case net mux2i_4_Y_016: mux2i_4 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_016"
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

*D_NET mux2i_4_Y_016 53.9513501
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_016:1 0.435091533
2 mux2i_4_Y_016:2 0.870183066
3 mux2i_4_Y_016:3 0.870183066
4 mux2i_4_Y_016:4 0.870183066
5 mux2i_4_Y_016:5 0.870183066
6 mux2i_4_Y_016:6 0.870183066
7 mux2i_4_Y_016:7 0.870183066
8 mux2i_4_Y_016:8 0.870183066
9 mux2i_4_Y_016:9 0.870183066
10 mux2i_4_Y_016:10 0.870183066
11 mux2i_4_Y_016:11 0.870183066
12 mux2i_4_Y_016:12 0.870183066
13 mux2i_4_Y_016:13 0.870183066
14 mux2i_4_Y_016:14 0.870183066
15 mux2i_4_Y_016:15 0.870183066
16 mux2i_4_Y_016:16 0.870183066
17 mux2i_4_Y_016:17 0.870183066
18 mux2i_4_Y_016:18 0.870183066
19 mux2i_4_Y_016:19 0.870183066
20 mux2i_4_Y_016:20 0.870183066
21 mux2i_4_Y_016:21 0.870183066
22 mux2i_4_Y_016:22 0.870183066
23 mux2i_4_Y_016:23 0.870183066
24 mux2i_4_Y_016:24 0.870183066
25 mux2i_4_Y_016:25 0.870183066
26 mux2i_4_Y_016:26 0.870183066
27 mux2i_4_Y_016:27 0.870183066
28 mux2i_4_Y_016:28 0.870183066
29 mux2i_4_Y_016:29 0.870183066
30 mux2i_4_Y_016:30 0.870183066
31 mux2i_4_Y_016:31 0.870183066
32 mux2i_4_Y_016:32 0.870183066
33 mux2i_4_Y_016:33 0.870183066
34 mux2i_4_Y_016:34 0.870183066
35 mux2i_4_Y_016:35 0.870183066
36 mux2i_4_Y_016:36 0.870183066
37 mux2i_4_Y_016:37 0.870183066
38 mux2i_4_Y_016:38 0.870183066
39 mux2i_4_Y_016:39 0.870183066
40 mux2i_4_Y_016:40 0.870183066
41 mux2i_4_Y_016:41 0.870183066
42 mux2i_4_Y_016:42 0.870183066
43 mux2i_4_Y_016:43 0.870183066
44 mux2i_4_Y_016:44 0.870183066
45 mux2i_4_Y_016:45 0.870183066
46 mux2i_4_Y_016:46 0.870183066
47 mux2i_4_Y_016:47 0.870183066
48 mux2i_4_Y_016:48 0.870183066
49 mux2i_4_Y_016:49 0.870183066
50 mux2i_4_Y_016:50 0.870183066
51 mux2i_4_Y_016:51 0.870183066
52 mux2i_4_Y_016:52 0.870183066
53 mux2i_4_Y_016:53 0.870183066
54 mux2i_4_Y_016:54 0.870183066
55 mux2i_4_Y_016:55 0.870183066
56 mux2i_4_Y_016:56 0.870183066
57 mux2i_4_Y_016:57 0.870183066
58 mux2i_4_Y_016:58 0.870183066
59 mux2i_4_Y_016:59 0.870183066
60 mux2i_4_Y_016:60 0.870183066
61 mux2i_4_Y_016:61 0.870183066
62 mux2i_4_Y_016:62 0.870183066
63 mux2i_4_Y_016:63 0.435091533
*RES
1 u0:Y mux2i_4_Y_016:1 0
2 mux2i_4_Y_016:1 mux2i_4_Y_016:2 747.244291
3 mux2i_4_Y_016:2 mux2i_4_Y_016:3 747.244291
4 mux2i_4_Y_016:3 mux2i_4_Y_016:4 747.244291
5 mux2i_4_Y_016:4 mux2i_4_Y_016:5 747.244291
6 mux2i_4_Y_016:5 mux2i_4_Y_016:6 747.244291
7 mux2i_4_Y_016:6 mux2i_4_Y_016:7 747.244291
8 mux2i_4_Y_016:7 mux2i_4_Y_016:8 747.244291
9 mux2i_4_Y_016:8 mux2i_4_Y_016:9 747.244291
10 mux2i_4_Y_016:9 mux2i_4_Y_016:10 747.244291
11 mux2i_4_Y_016:10 mux2i_4_Y_016:11 747.244291
12 mux2i_4_Y_016:11 mux2i_4_Y_016:12 747.244291
13 mux2i_4_Y_016:12 mux2i_4_Y_016:13 747.244291
14 mux2i_4_Y_016:13 mux2i_4_Y_016:14 747.244291
15 mux2i_4_Y_016:14 mux2i_4_Y_016:15 747.244291
16 mux2i_4_Y_016:15 mux2i_4_Y_016:16 747.244291
17 mux2i_4_Y_016:16 mux2i_4_Y_016:17 747.244291
18 mux2i_4_Y_016:17 mux2i_4_Y_016:18 747.244291
19 mux2i_4_Y_016:18 mux2i_4_Y_016:19 747.244291
20 mux2i_4_Y_016:19 mux2i_4_Y_016:20 747.244291
21 mux2i_4_Y_016:20 mux2i_4_Y_016:21 747.244291
22 mux2i_4_Y_016:21 mux2i_4_Y_016:22 747.244291
23 mux2i_4_Y_016:22 mux2i_4_Y_016:23 747.244291
24 mux2i_4_Y_016:23 mux2i_4_Y_016:24 747.244291
25 mux2i_4_Y_016:24 mux2i_4_Y_016:25 747.244291
26 mux2i_4_Y_016:25 mux2i_4_Y_016:26 747.244291
27 mux2i_4_Y_016:26 mux2i_4_Y_016:27 747.244291
28 mux2i_4_Y_016:27 mux2i_4_Y_016:28 747.244291
29 mux2i_4_Y_016:28 mux2i_4_Y_016:29 747.244291
30 mux2i_4_Y_016:29 mux2i_4_Y_016:30 747.244291
31 mux2i_4_Y_016:30 mux2i_4_Y_016:31 747.244291
32 mux2i_4_Y_016:31 mux2i_4_Y_016:32 747.244291
33 mux2i_4_Y_016:32 mux2i_4_Y_016:33 747.244291
34 mux2i_4_Y_016:33 mux2i_4_Y_016:34 747.244291
35 mux2i_4_Y_016:34 mux2i_4_Y_016:35 747.244291
36 mux2i_4_Y_016:35 mux2i_4_Y_016:36 747.244291
37 mux2i_4_Y_016:36 mux2i_4_Y_016:37 747.244291
38 mux2i_4_Y_016:37 mux2i_4_Y_016:38 747.244291
39 mux2i_4_Y_016:38 mux2i_4_Y_016:39 747.244291
40 mux2i_4_Y_016:39 mux2i_4_Y_016:40 747.244291
41 mux2i_4_Y_016:40 mux2i_4_Y_016:41 747.244291
42 mux2i_4_Y_016:41 mux2i_4_Y_016:42 747.244291
43 mux2i_4_Y_016:42 mux2i_4_Y_016:43 747.244291
44 mux2i_4_Y_016:43 mux2i_4_Y_016:44 747.244291
45 mux2i_4_Y_016:44 mux2i_4_Y_016:45 747.244291
46 mux2i_4_Y_016:45 mux2i_4_Y_016:46 747.244291
47 mux2i_4_Y_016:46 mux2i_4_Y_016:47 747.244291
48 mux2i_4_Y_016:47 mux2i_4_Y_016:48 747.244291
49 mux2i_4_Y_016:48 mux2i_4_Y_016:49 747.244291
50 mux2i_4_Y_016:49 mux2i_4_Y_016:50 747.244291
51 mux2i_4_Y_016:50 mux2i_4_Y_016:51 747.244291
52 mux2i_4_Y_016:51 mux2i_4_Y_016:52 747.244291
53 mux2i_4_Y_016:52 mux2i_4_Y_016:53 747.244291
54 mux2i_4_Y_016:53 mux2i_4_Y_016:54 747.244291
55 mux2i_4_Y_016:54 mux2i_4_Y_016:55 747.244291
56 mux2i_4_Y_016:55 mux2i_4_Y_016:56 747.244291
57 mux2i_4_Y_016:56 mux2i_4_Y_016:57 747.244291
58 mux2i_4_Y_016:57 mux2i_4_Y_016:58 747.244291
59 mux2i_4_Y_016:58 mux2i_4_Y_016:59 747.244291
60 mux2i_4_Y_016:59 mux2i_4_Y_016:60 747.244291
61 mux2i_4_Y_016:60 mux2i_4_Y_016:61 747.244291
62 mux2i_4_Y_016:61 mux2i_4_Y_016:62 747.244291
63 mux2i_4_Y_016:62 mux2i_4_Y_016:63 747.244291
64 mux2i_4_Y_016:63 u1:A 0
*END
