// Written by abceff nets -seed 1
// Case net inv_1_Y_015: inv_1 Y driving a htree of fanout 1 in li1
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

*D_NET inv_1_Y_015 53.3453273
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_015:1 0.437256781
2 inv_1_Y_015:2 0.874513562
3 inv_1_Y_015:3 0.874513562
4 inv_1_Y_015:4 0.874513562
5 inv_1_Y_015:5 0.874513562
6 inv_1_Y_015:6 0.874513562
7 inv_1_Y_015:7 0.874513562
8 inv_1_Y_015:8 0.874513562
9 inv_1_Y_015:9 0.874513562
10 inv_1_Y_015:10 0.874513562
11 inv_1_Y_015:11 0.874513562
12 inv_1_Y_015:12 0.874513562
13 inv_1_Y_015:13 0.874513562
14 inv_1_Y_015:14 0.874513562
15 inv_1_Y_015:15 0.874513562
16 inv_1_Y_015:16 0.874513562
17 inv_1_Y_015:17 0.874513562
18 inv_1_Y_015:18 0.874513562
19 inv_1_Y_015:19 0.874513562
20 inv_1_Y_015:20 0.874513562
21 inv_1_Y_015:21 0.874513562
22 inv_1_Y_015:22 0.874513562
23 inv_1_Y_015:23 0.874513562
24 inv_1_Y_015:24 0.874513562
25 inv_1_Y_015:25 0.874513562
26 inv_1_Y_015:26 0.874513562
27 inv_1_Y_015:27 0.874513562
28 inv_1_Y_015:28 0.874513562
29 inv_1_Y_015:29 0.874513562
30 inv_1_Y_015:30 0.874513562
31 inv_1_Y_015:31 0.874513562
32 inv_1_Y_015:32 0.874513562
33 inv_1_Y_015:33 0.874513562
34 inv_1_Y_015:34 0.874513562
35 inv_1_Y_015:35 0.874513562
36 inv_1_Y_015:36 0.874513562
37 inv_1_Y_015:37 0.874513562
38 inv_1_Y_015:38 0.874513562
39 inv_1_Y_015:39 0.874513562
40 inv_1_Y_015:40 0.874513562
41 inv_1_Y_015:41 0.874513562
42 inv_1_Y_015:42 0.874513562
43 inv_1_Y_015:43 0.874513562
44 inv_1_Y_015:44 0.874513562
45 inv_1_Y_015:45 0.874513562
46 inv_1_Y_015:46 0.874513562
47 inv_1_Y_015:47 0.874513562
48 inv_1_Y_015:48 0.874513562
49 inv_1_Y_015:49 0.874513562
50 inv_1_Y_015:50 0.874513562
51 inv_1_Y_015:51 0.874513562
52 inv_1_Y_015:52 0.874513562
53 inv_1_Y_015:53 0.874513562
54 inv_1_Y_015:54 0.874513562
55 inv_1_Y_015:55 0.874513562
56 inv_1_Y_015:56 0.874513562
57 inv_1_Y_015:57 0.874513562
58 inv_1_Y_015:58 0.874513562
59 inv_1_Y_015:59 0.874513562
60 inv_1_Y_015:60 0.874513562
61 inv_1_Y_015:61 0.874513562
62 inv_1_Y_015:62 0.437256781
*RES
1 u0:Y inv_1_Y_015:1 0
2 inv_1_Y_015:1 inv_1_Y_015:2 750.962978
3 inv_1_Y_015:2 inv_1_Y_015:3 750.962978
4 inv_1_Y_015:3 inv_1_Y_015:4 750.962978
5 inv_1_Y_015:4 inv_1_Y_015:5 750.962978
6 inv_1_Y_015:5 inv_1_Y_015:6 750.962978
7 inv_1_Y_015:6 inv_1_Y_015:7 750.962978
8 inv_1_Y_015:7 inv_1_Y_015:8 750.962978
9 inv_1_Y_015:8 inv_1_Y_015:9 750.962978
10 inv_1_Y_015:9 inv_1_Y_015:10 750.962978
11 inv_1_Y_015:10 inv_1_Y_015:11 750.962978
12 inv_1_Y_015:11 inv_1_Y_015:12 750.962978
13 inv_1_Y_015:12 inv_1_Y_015:13 750.962978
14 inv_1_Y_015:13 inv_1_Y_015:14 750.962978
15 inv_1_Y_015:14 inv_1_Y_015:15 750.962978
16 inv_1_Y_015:15 inv_1_Y_015:16 750.962978
17 inv_1_Y_015:16 inv_1_Y_015:17 750.962978
18 inv_1_Y_015:17 inv_1_Y_015:18 750.962978
19 inv_1_Y_015:18 inv_1_Y_015:19 750.962978
20 inv_1_Y_015:19 inv_1_Y_015:20 750.962978
21 inv_1_Y_015:20 inv_1_Y_015:21 750.962978
22 inv_1_Y_015:21 inv_1_Y_015:22 750.962978
23 inv_1_Y_015:22 inv_1_Y_015:23 750.962978
24 inv_1_Y_015:23 inv_1_Y_015:24 750.962978
25 inv_1_Y_015:24 inv_1_Y_015:25 750.962978
26 inv_1_Y_015:25 inv_1_Y_015:26 750.962978
27 inv_1_Y_015:26 inv_1_Y_015:27 750.962978
28 inv_1_Y_015:27 inv_1_Y_015:28 750.962978
29 inv_1_Y_015:28 inv_1_Y_015:29 750.962978
30 inv_1_Y_015:29 inv_1_Y_015:30 750.962978
31 inv_1_Y_015:30 inv_1_Y_015:31 750.962978
32 inv_1_Y_015:31 inv_1_Y_015:32 750.962978
33 inv_1_Y_015:32 inv_1_Y_015:33 750.962978
34 inv_1_Y_015:33 inv_1_Y_015:34 750.962978
35 inv_1_Y_015:34 inv_1_Y_015:35 750.962978
36 inv_1_Y_015:35 inv_1_Y_015:36 750.962978
37 inv_1_Y_015:36 inv_1_Y_015:37 750.962978
38 inv_1_Y_015:37 inv_1_Y_015:38 750.962978
39 inv_1_Y_015:38 inv_1_Y_015:39 750.962978
40 inv_1_Y_015:39 inv_1_Y_015:40 750.962978
41 inv_1_Y_015:40 inv_1_Y_015:41 750.962978
42 inv_1_Y_015:41 inv_1_Y_015:42 750.962978
43 inv_1_Y_015:42 inv_1_Y_015:43 750.962978
44 inv_1_Y_015:43 inv_1_Y_015:44 750.962978
45 inv_1_Y_015:44 inv_1_Y_015:45 750.962978
46 inv_1_Y_015:45 inv_1_Y_015:46 750.962978
47 inv_1_Y_015:46 inv_1_Y_015:47 750.962978
48 inv_1_Y_015:47 inv_1_Y_015:48 750.962978
49 inv_1_Y_015:48 inv_1_Y_015:49 750.962978
50 inv_1_Y_015:49 inv_1_Y_015:50 750.962978
51 inv_1_Y_015:50 inv_1_Y_015:51 750.962978
52 inv_1_Y_015:51 inv_1_Y_015:52 750.962978
53 inv_1_Y_015:52 inv_1_Y_015:53 750.962978
54 inv_1_Y_015:53 inv_1_Y_015:54 750.962978
55 inv_1_Y_015:54 inv_1_Y_015:55 750.962978
56 inv_1_Y_015:55 inv_1_Y_015:56 750.962978
57 inv_1_Y_015:56 inv_1_Y_015:57 750.962978
58 inv_1_Y_015:57 inv_1_Y_015:58 750.962978
59 inv_1_Y_015:58 inv_1_Y_015:59 750.962978
60 inv_1_Y_015:59 inv_1_Y_015:60 750.962978
61 inv_1_Y_015:60 inv_1_Y_015:61 750.962978
62 inv_1_Y_015:61 inv_1_Y_015:62 750.962978
63 inv_1_Y_015:62 u1:B 0
*END
