// Written by abceff nets -seed 1
// Case net inv_1_Y_018: inv_1 Y driving a comb of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_018"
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

*D_NET inv_1_Y_018 58.9638528
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_018:1 0.4094712
2 inv_1_Y_018:2 0.8189424
3 inv_1_Y_018:3 0.8189424
4 inv_1_Y_018:4 0.8189424
5 inv_1_Y_018:5 0.8189424
6 inv_1_Y_018:6 0.8189424
7 inv_1_Y_018:7 0.8189424
8 inv_1_Y_018:8 0.8189424
9 inv_1_Y_018:9 0.8189424
10 inv_1_Y_018:10 0.8189424
11 inv_1_Y_018:11 0.8189424
12 inv_1_Y_018:12 0.8189424
13 inv_1_Y_018:13 0.8189424
14 inv_1_Y_018:14 0.8189424
15 inv_1_Y_018:15 0.8189424
16 inv_1_Y_018:16 0.8189424
17 inv_1_Y_018:17 0.8189424
18 inv_1_Y_018:18 0.8189424
19 inv_1_Y_018:19 0.8189424
20 inv_1_Y_018:20 0.8189424
21 inv_1_Y_018:21 0.8189424
22 inv_1_Y_018:22 0.8189424
23 inv_1_Y_018:23 0.8189424
24 inv_1_Y_018:24 0.8189424
25 inv_1_Y_018:25 1.2284136
26 inv_1_Y_018:26 0.8189424
27 inv_1_Y_018:27 0.8189424
28 inv_1_Y_018:28 0.8189424
29 inv_1_Y_018:29 0.8189424
30 inv_1_Y_018:30 0.8189424
31 inv_1_Y_018:31 0.8189424
32 inv_1_Y_018:32 0.8189424
33 inv_1_Y_018:33 0.8189424
34 inv_1_Y_018:34 0.8189424
35 inv_1_Y_018:35 0.8189424
36 inv_1_Y_018:36 0.8189424
37 inv_1_Y_018:37 0.4094712
38 inv_1_Y_018:38 0.8189424
39 inv_1_Y_018:39 0.8189424
40 inv_1_Y_018:40 0.8189424
41 inv_1_Y_018:41 0.8189424
42 inv_1_Y_018:42 0.8189424
43 inv_1_Y_018:43 0.8189424
44 inv_1_Y_018:44 0.8189424
45 inv_1_Y_018:45 0.8189424
46 inv_1_Y_018:46 0.8189424
47 inv_1_Y_018:47 0.8189424
48 inv_1_Y_018:48 0.8189424
49 inv_1_Y_018:49 0.8189424
50 inv_1_Y_018:50 0.8189424
51 inv_1_Y_018:51 0.8189424
52 inv_1_Y_018:52 0.8189424
53 inv_1_Y_018:53 0.8189424
54 inv_1_Y_018:54 0.8189424
55 inv_1_Y_018:55 0.8189424
56 inv_1_Y_018:56 0.8189424
57 inv_1_Y_018:57 0.8189424
58 inv_1_Y_018:58 0.8189424
59 inv_1_Y_018:59 0.8189424
60 inv_1_Y_018:60 0.8189424
61 inv_1_Y_018:61 0.8189424
62 inv_1_Y_018:62 0.8189424
63 inv_1_Y_018:63 0.8189424
64 inv_1_Y_018:64 0.8189424
65 inv_1_Y_018:65 0.8189424
66 inv_1_Y_018:66 0.8189424
67 inv_1_Y_018:67 0.8189424
68 inv_1_Y_018:68 0.8189424
69 inv_1_Y_018:69 0.8189424
70 inv_1_Y_018:70 0.8189424
71 inv_1_Y_018:71 0.8189424
72 inv_1_Y_018:72 0.8189424
73 inv_1_Y_018:73 0.4094712
*RES
1 u0:Y inv_1_Y_018:1 0
2 inv_1_Y_018:1 inv_1_Y_018:2 8.62842688
3 inv_1_Y_018:2 inv_1_Y_018:3 8.62842688
4 inv_1_Y_018:3 inv_1_Y_018:4 8.62842688
5 inv_1_Y_018:4 inv_1_Y_018:5 8.62842688
6 inv_1_Y_018:5 inv_1_Y_018:6 8.62842688
7 inv_1_Y_018:6 inv_1_Y_018:7 8.62842688
8 inv_1_Y_018:7 inv_1_Y_018:8 8.62842688
9 inv_1_Y_018:8 inv_1_Y_018:9 8.62842688
10 inv_1_Y_018:9 inv_1_Y_018:10 8.62842688
11 inv_1_Y_018:10 inv_1_Y_018:11 8.62842688
12 inv_1_Y_018:11 inv_1_Y_018:12 8.62842688
13 inv_1_Y_018:12 inv_1_Y_018:13 8.62842688
14 inv_1_Y_018:13 inv_1_Y_018:14 8.62842688
15 inv_1_Y_018:14 inv_1_Y_018:15 8.62842688
16 inv_1_Y_018:15 inv_1_Y_018:16 8.62842688
17 inv_1_Y_018:16 inv_1_Y_018:17 8.62842688
18 inv_1_Y_018:17 inv_1_Y_018:18 8.62842688
19 inv_1_Y_018:18 inv_1_Y_018:19 8.62842688
20 inv_1_Y_018:19 inv_1_Y_018:20 8.62842688
21 inv_1_Y_018:20 inv_1_Y_018:21 8.62842688
22 inv_1_Y_018:21 inv_1_Y_018:22 8.62842688
23 inv_1_Y_018:22 inv_1_Y_018:23 8.62842688
24 inv_1_Y_018:23 inv_1_Y_018:24 8.62842688
25 inv_1_Y_018:24 inv_1_Y_018:25 8.62842688
26 inv_1_Y_018:25 inv_1_Y_018:26 8.62842688
27 inv_1_Y_018:26 inv_1_Y_018:27 8.62842688
28 inv_1_Y_018:27 inv_1_Y_018:28 8.62842688
29 inv_1_Y_018:28 inv_1_Y_018:29 8.62842688
30 inv_1_Y_018:29 inv_1_Y_018:30 8.62842688
31 inv_1_Y_018:30 inv_1_Y_018:31 8.62842688
32 inv_1_Y_018:31 inv_1_Y_018:32 8.62842688
33 inv_1_Y_018:32 inv_1_Y_018:33 8.62842688
34 inv_1_Y_018:33 inv_1_Y_018:34 8.62842688
35 inv_1_Y_018:34 inv_1_Y_018:35 8.62842688
36 inv_1_Y_018:35 inv_1_Y_018:36 8.62842688
37 inv_1_Y_018:36 inv_1_Y_018:37 8.62842688
38 inv_1_Y_018:37 u1:A 0
39 inv_1_Y_018:25 inv_1_Y_018:38 8.62842688
40 inv_1_Y_018:38 inv_1_Y_018:39 8.62842688
41 inv_1_Y_018:39 inv_1_Y_018:40 8.62842688
42 inv_1_Y_018:40 inv_1_Y_018:41 8.62842688
43 inv_1_Y_018:41 inv_1_Y_018:42 8.62842688
44 inv_1_Y_018:42 inv_1_Y_018:43 8.62842688
45 inv_1_Y_018:43 inv_1_Y_018:44 8.62842688
46 inv_1_Y_018:44 inv_1_Y_018:45 8.62842688
47 inv_1_Y_018:45 inv_1_Y_018:46 8.62842688
48 inv_1_Y_018:46 inv_1_Y_018:47 8.62842688
49 inv_1_Y_018:47 inv_1_Y_018:48 8.62842688
50 inv_1_Y_018:48 inv_1_Y_018:49 8.62842688
51 inv_1_Y_018:49 inv_1_Y_018:50 8.62842688
52 inv_1_Y_018:50 inv_1_Y_018:51 8.62842688
53 inv_1_Y_018:51 inv_1_Y_018:52 8.62842688
54 inv_1_Y_018:52 inv_1_Y_018:53 8.62842688
55 inv_1_Y_018:53 inv_1_Y_018:54 8.62842688
56 inv_1_Y_018:54 inv_1_Y_018:55 8.62842688
57 inv_1_Y_018:55 inv_1_Y_018:56 8.62842688
58 inv_1_Y_018:56 inv_1_Y_018:57 8.62842688
59 inv_1_Y_018:57 inv_1_Y_018:58 8.62842688
60 inv_1_Y_018:58 inv_1_Y_018:59 8.62842688
61 inv_1_Y_018:59 inv_1_Y_018:60 8.62842688
62 inv_1_Y_018:60 inv_1_Y_018:61 8.62842688
63 inv_1_Y_018:61 inv_1_Y_018:62 8.62842688
64 inv_1_Y_018:62 inv_1_Y_018:63 8.62842688
65 inv_1_Y_018:63 inv_1_Y_018:64 8.62842688
66 inv_1_Y_018:64 inv_1_Y_018:65 8.62842688
67 inv_1_Y_018:65 inv_1_Y_018:66 8.62842688
68 inv_1_Y_018:66 inv_1_Y_018:67 8.62842688
69 inv_1_Y_018:67 inv_1_Y_018:68 8.62842688
70 inv_1_Y_018:68 inv_1_Y_018:69 8.62842688
71 inv_1_Y_018:69 inv_1_Y_018:70 8.62842688
72 inv_1_Y_018:70 inv_1_Y_018:71 8.62842688
73 inv_1_Y_018:71 inv_1_Y_018:72 8.62842688
74 inv_1_Y_018:72 inv_1_Y_018:73 8.62842688
75 inv_1_Y_018:73 u2:B 0
*END
