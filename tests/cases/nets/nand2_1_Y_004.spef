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

*D_NET nand2_1_Y_004 45.8342341
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_004:1 0.38195195
2 nand2_1_Y_004:2 0.763903901
3 nand2_1_Y_004:3 0.763903901
4 nand2_1_Y_004:4 0.763903901
5 nand2_1_Y_004:5 0.763903901
6 nand2_1_Y_004:6 0.763903901
7 nand2_1_Y_004:7 0.763903901
8 nand2_1_Y_004:8 0.763903901
9 nand2_1_Y_004:9 0.763903901
10 nand2_1_Y_004:10 0.763903901
11 nand2_1_Y_004:11 0.763903901
12 nand2_1_Y_004:12 0.763903901
13 nand2_1_Y_004:13 0.763903901
14 nand2_1_Y_004:14 0.763903901
15 nand2_1_Y_004:15 0.763903901
16 nand2_1_Y_004:16 0.763903901
17 nand2_1_Y_004:17 0.763903901
18 nand2_1_Y_004:18 0.763903901
19 nand2_1_Y_004:19 0.763903901
20 nand2_1_Y_004:20 0.763903901
21 nand2_1_Y_004:21 1.14585585
22 nand2_1_Y_004:22 0.763903901
23 nand2_1_Y_004:23 0.763903901
24 nand2_1_Y_004:24 0.763903901
25 nand2_1_Y_004:25 0.763903901
26 nand2_1_Y_004:26 0.763903901
27 nand2_1_Y_004:27 0.763903901
28 nand2_1_Y_004:28 0.763903901
29 nand2_1_Y_004:29 0.763903901
30 nand2_1_Y_004:30 0.763903901
31 nand2_1_Y_004:31 0.38195195
32 nand2_1_Y_004:32 0.763903901
33 nand2_1_Y_004:33 0.763903901
34 nand2_1_Y_004:34 0.763903901
35 nand2_1_Y_004:35 0.763903901
36 nand2_1_Y_004:36 0.763903901
37 nand2_1_Y_004:37 0.763903901
38 nand2_1_Y_004:38 0.763903901
39 nand2_1_Y_004:39 0.763903901
40 nand2_1_Y_004:40 0.763903901
41 nand2_1_Y_004:41 0.763903901
42 nand2_1_Y_004:42 0.763903901
43 nand2_1_Y_004:43 0.763903901
44 nand2_1_Y_004:44 0.763903901
45 nand2_1_Y_004:45 0.763903901
46 nand2_1_Y_004:46 0.763903901
47 nand2_1_Y_004:47 0.763903901
48 nand2_1_Y_004:48 0.763903901
49 nand2_1_Y_004:49 0.763903901
50 nand2_1_Y_004:50 0.763903901
51 nand2_1_Y_004:51 0.763903901
52 nand2_1_Y_004:52 0.763903901
53 nand2_1_Y_004:53 0.763903901
54 nand2_1_Y_004:54 0.763903901
55 nand2_1_Y_004:55 0.763903901
56 nand2_1_Y_004:56 0.763903901
57 nand2_1_Y_004:57 0.763903901
58 nand2_1_Y_004:58 0.763903901
59 nand2_1_Y_004:59 0.763903901
60 nand2_1_Y_004:60 0.763903901
61 nand2_1_Y_004:61 0.38195195
*RES
1 u0:Y nand2_1_Y_004:1 0
2 nand2_1_Y_004:1 nand2_1_Y_004:2 8.75667913
3 nand2_1_Y_004:2 nand2_1_Y_004:3 8.75667913
4 nand2_1_Y_004:3 nand2_1_Y_004:4 8.75667913
5 nand2_1_Y_004:4 nand2_1_Y_004:5 8.75667913
6 nand2_1_Y_004:5 nand2_1_Y_004:6 8.75667913
7 nand2_1_Y_004:6 nand2_1_Y_004:7 8.75667913
8 nand2_1_Y_004:7 nand2_1_Y_004:8 8.75667913
9 nand2_1_Y_004:8 nand2_1_Y_004:9 8.75667913
10 nand2_1_Y_004:9 nand2_1_Y_004:10 8.75667913
11 nand2_1_Y_004:10 nand2_1_Y_004:11 8.75667913
12 nand2_1_Y_004:11 nand2_1_Y_004:12 8.75667913
13 nand2_1_Y_004:12 nand2_1_Y_004:13 8.75667913
14 nand2_1_Y_004:13 nand2_1_Y_004:14 8.75667913
15 nand2_1_Y_004:14 nand2_1_Y_004:15 8.75667913
16 nand2_1_Y_004:15 nand2_1_Y_004:16 8.75667913
17 nand2_1_Y_004:16 nand2_1_Y_004:17 8.75667913
18 nand2_1_Y_004:17 nand2_1_Y_004:18 8.75667913
19 nand2_1_Y_004:18 nand2_1_Y_004:19 8.75667913
20 nand2_1_Y_004:19 nand2_1_Y_004:20 8.75667913
21 nand2_1_Y_004:20 nand2_1_Y_004:21 8.75667913
22 nand2_1_Y_004:21 nand2_1_Y_004:22 8.75667913
23 nand2_1_Y_004:22 nand2_1_Y_004:23 8.75667913
24 nand2_1_Y_004:23 nand2_1_Y_004:24 8.75667913
25 nand2_1_Y_004:24 nand2_1_Y_004:25 8.75667913
26 nand2_1_Y_004:25 nand2_1_Y_004:26 8.75667913
27 nand2_1_Y_004:26 nand2_1_Y_004:27 8.75667913
28 nand2_1_Y_004:27 nand2_1_Y_004:28 8.75667913
29 nand2_1_Y_004:28 nand2_1_Y_004:29 8.75667913
30 nand2_1_Y_004:29 nand2_1_Y_004:30 8.75667913
31 nand2_1_Y_004:30 nand2_1_Y_004:31 8.75667913
32 nand2_1_Y_004:31 u1:B 0
33 nand2_1_Y_004:21 nand2_1_Y_004:32 8.75667913
34 nand2_1_Y_004:32 nand2_1_Y_004:33 8.75667913
35 nand2_1_Y_004:33 nand2_1_Y_004:34 8.75667913
36 nand2_1_Y_004:34 nand2_1_Y_004:35 8.75667913
37 nand2_1_Y_004:35 nand2_1_Y_004:36 8.75667913
38 nand2_1_Y_004:36 nand2_1_Y_004:37 8.75667913
39 nand2_1_Y_004:37 nand2_1_Y_004:38 8.75667913
40 nand2_1_Y_004:38 nand2_1_Y_004:39 8.75667913
41 nand2_1_Y_004:39 nand2_1_Y_004:40 8.75667913
42 nand2_1_Y_004:40 nand2_1_Y_004:41 8.75667913
43 nand2_1_Y_004:41 nand2_1_Y_004:42 8.75667913
44 nand2_1_Y_004:42 nand2_1_Y_004:43 8.75667913
45 nand2_1_Y_004:43 nand2_1_Y_004:44 8.75667913
46 nand2_1_Y_004:44 nand2_1_Y_004:45 8.75667913
47 nand2_1_Y_004:45 nand2_1_Y_004:46 8.75667913
48 nand2_1_Y_004:46 nand2_1_Y_004:47 8.75667913
49 nand2_1_Y_004:47 nand2_1_Y_004:48 8.75667913
50 nand2_1_Y_004:48 nand2_1_Y_004:49 8.75667913
51 nand2_1_Y_004:49 nand2_1_Y_004:50 8.75667913
52 nand2_1_Y_004:50 nand2_1_Y_004:51 8.75667913
53 nand2_1_Y_004:51 nand2_1_Y_004:52 8.75667913
54 nand2_1_Y_004:52 nand2_1_Y_004:53 8.75667913
55 nand2_1_Y_004:53 nand2_1_Y_004:54 8.75667913
56 nand2_1_Y_004:54 nand2_1_Y_004:55 8.75667913
57 nand2_1_Y_004:55 nand2_1_Y_004:56 8.75667913
58 nand2_1_Y_004:56 nand2_1_Y_004:57 8.75667913
59 nand2_1_Y_004:57 nand2_1_Y_004:58 8.75667913
60 nand2_1_Y_004:58 nand2_1_Y_004:59 8.75667913
61 nand2_1_Y_004:59 nand2_1_Y_004:60 8.75667913
62 nand2_1_Y_004:60 nand2_1_Y_004:61 8.75667913
63 nand2_1_Y_004:61 u2:A 0
*END
