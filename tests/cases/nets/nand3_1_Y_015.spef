// Written by abceff nets -seed 1
// Case net nand3_1_Y_015: nand3_1 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_015"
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

*D_NET nand3_1_Y_015 71.2736476
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_015:1 0.4319615
2 nand3_1_Y_015:2 0.863923001
3 nand3_1_Y_015:3 0.863923001
4 nand3_1_Y_015:4 0.863923001
5 nand3_1_Y_015:5 0.863923001
6 nand3_1_Y_015:6 0.863923001
7 nand3_1_Y_015:7 0.863923001
8 nand3_1_Y_015:8 0.863923001
9 nand3_1_Y_015:9 0.863923001
10 nand3_1_Y_015:10 0.863923001
11 nand3_1_Y_015:11 0.863923001
12 nand3_1_Y_015:12 0.863923001
13 nand3_1_Y_015:13 0.863923001
14 nand3_1_Y_015:14 0.863923001
15 nand3_1_Y_015:15 0.863923001
16 nand3_1_Y_015:16 0.863923001
17 nand3_1_Y_015:17 0.863923001
18 nand3_1_Y_015:18 0.863923001
19 nand3_1_Y_015:19 0.863923001
20 nand3_1_Y_015:20 0.863923001
21 nand3_1_Y_015:21 0.863923001
22 nand3_1_Y_015:22 0.863923001
23 nand3_1_Y_015:23 0.863923001
24 nand3_1_Y_015:24 0.863923001
25 nand3_1_Y_015:25 0.863923001
26 nand3_1_Y_015:26 0.863923001
27 nand3_1_Y_015:27 0.863923001
28 nand3_1_Y_015:28 0.863923001
29 nand3_1_Y_015:29 0.863923001
30 nand3_1_Y_015:30 0.863923001
31 nand3_1_Y_015:31 0.863923001
32 nand3_1_Y_015:32 0.863923001
33 nand3_1_Y_015:33 0.863923001
34 nand3_1_Y_015:34 0.863923001
35 nand3_1_Y_015:35 0.863923001
36 nand3_1_Y_015:36 0.863923001
37 nand3_1_Y_015:37 0.863923001
38 nand3_1_Y_015:38 0.863923001
39 nand3_1_Y_015:39 0.863923001
40 nand3_1_Y_015:40 0.863923001
41 nand3_1_Y_015:41 0.863923001
42 nand3_1_Y_015:42 0.863923001
43 nand3_1_Y_015:43 0.863923001
44 nand3_1_Y_015:44 0.863923001
45 nand3_1_Y_015:45 0.863923001
46 nand3_1_Y_015:46 0.863923001
47 nand3_1_Y_015:47 0.863923001
48 nand3_1_Y_015:48 0.863923001
49 nand3_1_Y_015:49 0.863923001
50 nand3_1_Y_015:50 0.863923001
51 nand3_1_Y_015:51 0.863923001
52 nand3_1_Y_015:52 0.863923001
53 nand3_1_Y_015:53 0.863923001
54 nand3_1_Y_015:54 0.863923001
55 nand3_1_Y_015:55 0.863923001
56 nand3_1_Y_015:56 0.863923001
57 nand3_1_Y_015:57 0.863923001
58 nand3_1_Y_015:58 0.863923001
59 nand3_1_Y_015:59 0.863923001
60 nand3_1_Y_015:60 0.863923001
61 nand3_1_Y_015:61 0.863923001
62 nand3_1_Y_015:62 0.863923001
63 nand3_1_Y_015:63 0.863923001
64 nand3_1_Y_015:64 0.863923001
65 nand3_1_Y_015:65 0.863923001
66 nand3_1_Y_015:66 0.863923001
67 nand3_1_Y_015:67 0.851218251
68 nand3_1_Y_015:68 0.838513501
69 nand3_1_Y_015:69 0.838513501
70 nand3_1_Y_015:70 0.838513501
71 nand3_1_Y_015:71 0.838513501
72 nand3_1_Y_015:72 0.838513501
73 nand3_1_Y_015:73 0.838513501
74 nand3_1_Y_015:74 0.838513501
75 nand3_1_Y_015:75 0.838513501
76 nand3_1_Y_015:76 0.838513501
77 nand3_1_Y_015:77 0.838513501
78 nand3_1_Y_015:78 0.838513501
79 nand3_1_Y_015:79 0.838513501
80 nand3_1_Y_015:80 0.838513501
81 nand3_1_Y_015:81 0.838513501
82 nand3_1_Y_015:82 0.838513501
83 nand3_1_Y_015:83 0.838513501
84 nand3_1_Y_015:84 0.41925675
*RES
1 u0:Y nand3_1_Y_015:1 0
2 nand3_1_Y_015:1 nand3_1_Y_015:2 741.868642
3 nand3_1_Y_015:2 nand3_1_Y_015:3 741.868642
4 nand3_1_Y_015:3 nand3_1_Y_015:4 741.868642
5 nand3_1_Y_015:4 nand3_1_Y_015:5 741.868642
6 nand3_1_Y_015:5 nand3_1_Y_015:6 741.868642
7 nand3_1_Y_015:6 nand3_1_Y_015:7 741.868642
8 nand3_1_Y_015:7 nand3_1_Y_015:8 741.868642
9 nand3_1_Y_015:8 nand3_1_Y_015:9 741.868642
10 nand3_1_Y_015:9 nand3_1_Y_015:10 741.868642
11 nand3_1_Y_015:10 nand3_1_Y_015:11 741.868642
12 nand3_1_Y_015:11 nand3_1_Y_015:12 741.868642
13 nand3_1_Y_015:12 nand3_1_Y_015:13 741.868642
14 nand3_1_Y_015:13 nand3_1_Y_015:14 741.868642
15 nand3_1_Y_015:14 nand3_1_Y_015:15 741.868642
16 nand3_1_Y_015:15 nand3_1_Y_015:16 741.868642
17 nand3_1_Y_015:16 nand3_1_Y_015:17 741.868642
18 nand3_1_Y_015:17 nand3_1_Y_015:18 741.868642
19 nand3_1_Y_015:18 nand3_1_Y_015:19 741.868642
20 nand3_1_Y_015:19 nand3_1_Y_015:20 741.868642
21 nand3_1_Y_015:20 nand3_1_Y_015:21 741.868642
22 nand3_1_Y_015:21 nand3_1_Y_015:22 741.868642
23 nand3_1_Y_015:22 nand3_1_Y_015:23 741.868642
24 nand3_1_Y_015:23 nand3_1_Y_015:24 741.868642
25 nand3_1_Y_015:24 nand3_1_Y_015:25 741.868642
26 nand3_1_Y_015:25 nand3_1_Y_015:26 741.868642
27 nand3_1_Y_015:26 nand3_1_Y_015:27 741.868642
28 nand3_1_Y_015:27 nand3_1_Y_015:28 741.868642
29 nand3_1_Y_015:28 nand3_1_Y_015:29 741.868642
30 nand3_1_Y_015:29 nand3_1_Y_015:30 741.868642
31 nand3_1_Y_015:30 nand3_1_Y_015:31 741.868642
32 nand3_1_Y_015:31 nand3_1_Y_015:32 741.868642
33 nand3_1_Y_015:32 nand3_1_Y_015:33 741.868642
34 nand3_1_Y_015:33 nand3_1_Y_015:34 741.868642
35 nand3_1_Y_015:34 nand3_1_Y_015:35 741.868642
36 nand3_1_Y_015:35 nand3_1_Y_015:36 741.868642
37 nand3_1_Y_015:36 nand3_1_Y_015:37 741.868642
38 nand3_1_Y_015:37 nand3_1_Y_015:38 741.868642
39 nand3_1_Y_015:38 nand3_1_Y_015:39 741.868642
40 nand3_1_Y_015:39 nand3_1_Y_015:40 741.868642
41 nand3_1_Y_015:40 nand3_1_Y_015:41 741.868642
42 nand3_1_Y_015:41 nand3_1_Y_015:42 741.868642
43 nand3_1_Y_015:42 nand3_1_Y_015:43 741.868642
44 nand3_1_Y_015:43 nand3_1_Y_015:44 741.868642
45 nand3_1_Y_015:44 nand3_1_Y_015:45 741.868642
46 nand3_1_Y_015:45 nand3_1_Y_015:46 741.868642
47 nand3_1_Y_015:46 nand3_1_Y_015:47 741.868642
48 nand3_1_Y_015:47 nand3_1_Y_015:48 741.868642
49 nand3_1_Y_015:48 nand3_1_Y_015:49 741.868642
50 nand3_1_Y_015:49 nand3_1_Y_015:50 741.868642
51 nand3_1_Y_015:50 nand3_1_Y_015:51 741.868642
52 nand3_1_Y_015:51 nand3_1_Y_015:52 741.868642
53 nand3_1_Y_015:52 nand3_1_Y_015:53 741.868642
54 nand3_1_Y_015:53 nand3_1_Y_015:54 741.868642
55 nand3_1_Y_015:54 nand3_1_Y_015:55 741.868642
56 nand3_1_Y_015:55 nand3_1_Y_015:56 741.868642
57 nand3_1_Y_015:56 nand3_1_Y_015:57 741.868642
58 nand3_1_Y_015:57 nand3_1_Y_015:58 741.868642
59 nand3_1_Y_015:58 nand3_1_Y_015:59 741.868642
60 nand3_1_Y_015:59 nand3_1_Y_015:60 741.868642
61 nand3_1_Y_015:60 nand3_1_Y_015:61 741.868642
62 nand3_1_Y_015:61 nand3_1_Y_015:62 741.868642
63 nand3_1_Y_015:62 nand3_1_Y_015:63 741.868642
64 nand3_1_Y_015:63 nand3_1_Y_015:64 741.868642
65 nand3_1_Y_015:64 nand3_1_Y_015:65 741.868642
66 nand3_1_Y_015:65 nand3_1_Y_015:66 741.868642
67 nand3_1_Y_015:66 nand3_1_Y_015:67 741.868642
68 nand3_1_Y_015:67 nand3_1_Y_015:68 720.048976
69 nand3_1_Y_015:68 nand3_1_Y_015:69 720.048976
70 nand3_1_Y_015:69 nand3_1_Y_015:70 720.048976
71 nand3_1_Y_015:70 nand3_1_Y_015:71 720.048976
72 nand3_1_Y_015:71 nand3_1_Y_015:72 720.048976
73 nand3_1_Y_015:72 nand3_1_Y_015:73 720.048976
74 nand3_1_Y_015:73 nand3_1_Y_015:74 720.048976
75 nand3_1_Y_015:74 nand3_1_Y_015:75 720.048976
76 nand3_1_Y_015:75 nand3_1_Y_015:76 720.048976
77 nand3_1_Y_015:76 nand3_1_Y_015:77 720.048976
78 nand3_1_Y_015:77 nand3_1_Y_015:78 720.048976
79 nand3_1_Y_015:78 nand3_1_Y_015:79 720.048976
80 nand3_1_Y_015:79 nand3_1_Y_015:80 720.048976
81 nand3_1_Y_015:80 nand3_1_Y_015:81 720.048976
82 nand3_1_Y_015:81 nand3_1_Y_015:82 720.048976
83 nand3_1_Y_015:82 nand3_1_Y_015:83 720.048976
84 nand3_1_Y_015:83 nand3_1_Y_015:84 720.048976
85 nand3_1_Y_015:84 u1:B 0
*END
