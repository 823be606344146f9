// Written by abceff nets -seed 1
// Case net nand2_1_Y_015: nand2_1 Y driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_015"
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

*D_NET nand2_1_Y_015 61.3709349
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_015:1 0.43836382
2 nand2_1_Y_015:2 0.876727641
3 nand2_1_Y_015:3 0.876727641
4 nand2_1_Y_015:4 0.876727641
5 nand2_1_Y_015:5 0.876727641
6 nand2_1_Y_015:6 0.876727641
7 nand2_1_Y_015:7 0.876727641
8 nand2_1_Y_015:8 0.876727641
9 nand2_1_Y_015:9 0.876727641
10 nand2_1_Y_015:10 0.876727641
11 nand2_1_Y_015:11 0.876727641
12 nand2_1_Y_015:12 0.876727641
13 nand2_1_Y_015:13 0.876727641
14 nand2_1_Y_015:14 0.876727641
15 nand2_1_Y_015:15 0.876727641
16 nand2_1_Y_015:16 0.876727641
17 nand2_1_Y_015:17 0.876727641
18 nand2_1_Y_015:18 0.876727641
19 nand2_1_Y_015:19 0.876727641
20 nand2_1_Y_015:20 0.876727641
21 nand2_1_Y_015:21 0.876727641
22 nand2_1_Y_015:22 0.876727641
23 nand2_1_Y_015:23 0.876727641
24 nand2_1_Y_015:24 0.876727641
25 nand2_1_Y_015:25 0.876727641
26 nand2_1_Y_015:26 0.876727641
27 nand2_1_Y_015:27 0.876727641
28 nand2_1_Y_015:28 0.876727641
29 nand2_1_Y_015:29 0.876727641
30 nand2_1_Y_015:30 0.876727641
31 nand2_1_Y_015:31 0.876727641
32 nand2_1_Y_015:32 0.876727641
33 nand2_1_Y_015:33 0.876727641
34 nand2_1_Y_015:34 0.876727641
35 nand2_1_Y_015:35 0.876727641
36 nand2_1_Y_015:36 0.876727641
37 nand2_1_Y_015:37 0.876727641
38 nand2_1_Y_015:38 0.876727641
39 nand2_1_Y_015:39 0.876727641
40 nand2_1_Y_015:40 0.876727641
41 nand2_1_Y_015:41 0.876727641
42 nand2_1_Y_015:42 0.876727641
43 nand2_1_Y_015:43 0.876727641
44 nand2_1_Y_015:44 0.876727641
45 nand2_1_Y_015:45 0.876727641
46 nand2_1_Y_015:46 0.876727641
47 nand2_1_Y_015:47 0.876727641
48 nand2_1_Y_015:48 0.876727641
49 nand2_1_Y_015:49 0.876727641
50 nand2_1_Y_015:50 0.876727641
51 nand2_1_Y_015:51 0.876727641
52 nand2_1_Y_015:52 0.876727641
53 nand2_1_Y_015:53 0.876727641
54 nand2_1_Y_015:54 0.876727641
55 nand2_1_Y_015:55 0.876727641
56 nand2_1_Y_015:56 0.876727641
57 nand2_1_Y_015:57 0.876727641
58 nand2_1_Y_015:58 0.876727641
59 nand2_1_Y_015:59 0.876727641
60 nand2_1_Y_015:60 0.876727641
61 nand2_1_Y_015:61 0.876727641
62 nand2_1_Y_015:62 0.876727641
63 nand2_1_Y_015:63 0.876727641
64 nand2_1_Y_015:64 0.876727641
65 nand2_1_Y_015:65 0.876727641
66 nand2_1_Y_015:66 0.876727641
67 nand2_1_Y_015:67 0.876727641
68 nand2_1_Y_015:68 0.876727641
69 nand2_1_Y_015:69 0.876727641
70 nand2_1_Y_015:70 0.876727641
71 nand2_1_Y_015:71 0.43836382
*RES
1 u0:Y nand2_1_Y_015:1 0
2 nand2_1_Y_015:1 nand2_1_Y_015:2 752.864253
3 nand2_1_Y_015:2 nand2_1_Y_015:3 752.864253
4 nand2_1_Y_015:3 nand2_1_Y_015:4 752.864253
5 nand2_1_Y_015:4 nand2_1_Y_015:5 752.864253
6 nand2_1_Y_015:5 nand2_1_Y_015:6 752.864253
7 nand2_1_Y_015:6 nand2_1_Y_015:7 752.864253
8 nand2_1_Y_015:7 nand2_1_Y_015:8 752.864253
9 nand2_1_Y_015:8 nand2_1_Y_015:9 752.864253
10 nand2_1_Y_015:9 nand2_1_Y_015:10 752.864253
11 nand2_1_Y_015:10 nand2_1_Y_015:11 752.864253
12 nand2_1_Y_015:11 nand2_1_Y_015:12 752.864253
13 nand2_1_Y_015:12 nand2_1_Y_015:13 752.864253
14 nand2_1_Y_015:13 nand2_1_Y_015:14 752.864253
15 nand2_1_Y_015:14 nand2_1_Y_015:15 752.864253
16 nand2_1_Y_015:15 nand2_1_Y_015:16 752.864253
17 nand2_1_Y_015:16 nand2_1_Y_015:17 752.864253
18 nand2_1_Y_015:17 nand2_1_Y_015:18 752.864253
19 nand2_1_Y_015:18 nand2_1_Y_015:19 752.864253
20 nand2_1_Y_015:19 nand2_1_Y_015:20 752.864253
21 nand2_1_Y_015:20 nand2_1_Y_015:21 752.864253
22 nand2_1_Y_015:21 nand2_1_Y_015:22 752.864253
23 nand2_1_Y_015:22 nand2_1_Y_015:23 752.864253
24 nand2_1_Y_015:23 nand2_1_Y_015:24 752.864253
25 nand2_1_Y_015:24 nand2_1_Y_015:25 752.864253
26 nand2_1_Y_015:25 nand2_1_Y_015:26 752.864253
27 nand2_1_Y_015:26 nand2_1_Y_015:27 752.864253
28 nand2_1_Y_015:27 nand2_1_Y_015:28 752.864253
29 nand2_1_Y_015:28 nand2_1_Y_015:29 752.864253
30 nand2_1_Y_015:29 nand2_1_Y_015:30 752.864253
31 nand2_1_Y_015:30 nand2_1_Y_015:31 752.864253
32 nand2_1_Y_015:31 nand2_1_Y_015:32 752.864253
33 nand2_1_Y_015:32 nand2_1_Y_015:33 752.864253
34 nand2_1_Y_015:33 nand2_1_Y_015:34 752.864253
35 nand2_1_Y_015:34 nand2_1_Y_015:35 752.864253
36 nand2_1_Y_015:35 nand2_1_Y_015:36 752.864253
37 nand2_1_Y_015:36 nand2_1_Y_015:37 752.864253
38 nand2_1_Y_015:37 nand2_1_Y_015:38 752.864253
39 nand2_1_Y_015:38 nand2_1_Y_015:39 752.864253
40 nand2_1_Y_015:39 nand2_1_Y_015:40 752.864253
41 nand2_1_Y_015:40 nand2_1_Y_015:41 752.864253
42 nand2_1_Y_015:41 nand2_1_Y_015:42 752.864253
43 nand2_1_Y_015:42 nand2_1_Y_015:43 752.864253
44 nand2_1_Y_015:43 nand2_1_Y_015:44 752.864253
45 nand2_1_Y_015:44 nand2_1_Y_015:45 752.864253
46 nand2_1_Y_015:45 nand2_1_Y_015:46 752.864253
47 nand2_1_Y_015:46 nand2_1_Y_015:47 752.864253
48 nand2_1_Y_015:47 nand2_1_Y_015:48 752.864253
49 nand2_1_Y_015:48 nand2_1_Y_015:49 752.864253
50 nand2_1_Y_015:49 nand2_1_Y_015:50 752.864253
51 nand2_1_Y_015:50 nand2_1_Y_015:51 752.864253
52 nand2_1_Y_015:51 nand2_1_Y_015:52 752.864253
53 nand2_1_Y_015:52 nand2_1_Y_015:53 752.864253
54 nand2_1_Y_015:53 nand2_1_Y_015:54 752.864253
55 nand2_1_Y_015:54 nand2_1_Y_015:55 752.864253
56 nand2_1_Y_015:55 nand2_1_Y_015:56 752.864253
57 nand2_1_Y_015:56 nand2_1_Y_015:57 752.864253
58 nand2_1_Y_015:57 nand2_1_Y_015:58 752.864253
59 nand2_1_Y_015:58 nand2_1_Y_015:59 752.864253
60 nand2_1_Y_015:59 nand2_1_Y_015:60 752.864253
61 nand2_1_Y_015:60 nand2_1_Y_015:61 752.864253
62 nand2_1_Y_015:61 nand2_1_Y_015:62 752.864253
63 nand2_1_Y_015:62 nand2_1_Y_015:63 752.864253
64 nand2_1_Y_015:63 nand2_1_Y_015:64 752.864253
65 nand2_1_Y_015:64 nand2_1_Y_015:65 752.864253
66 nand2_1_Y_015:65 nand2_1_Y_015:66 752.864253
67 nand2_1_Y_015:66 nand2_1_Y_015:67 752.864253
68 nand2_1_Y_015:67 nand2_1_Y_015:68 752.864253
69 nand2_1_Y_015:68 nand2_1_Y_015:69 752.864253
70 nand2_1_Y_015:69 nand2_1_Y_015:70 752.864253
71 nand2_1_Y_015:70 nand2_1_Y_015:71 752.864253
72 nand2_1_Y_015:71 u1:B 0
*END
