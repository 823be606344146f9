// Written by abceff nets -seed 1
// Case net nand3_1_Y_004: nand3_1 Y driving a chain of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_004"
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

*D_NET nand3_1_Y_004 39.1775522
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_004:1 0.384093649
2 nand3_1_Y_004:2 0.768187298
3 nand3_1_Y_004:3 0.768187298
4 nand3_1_Y_004:4 0.768187298
5 nand3_1_Y_004:5 0.768187298
6 nand3_1_Y_004:6 0.768187298
7 nand3_1_Y_004:7 0.768187298
8 nand3_1_Y_004:8 0.768187298
9 nand3_1_Y_004:9 0.768187298
10 nand3_1_Y_004:10 0.768187298
11 nand3_1_Y_004:11 0.768187298
12 nand3_1_Y_004:12 0.768187298
13 nand3_1_Y_004:13 0.768187298
14 nand3_1_Y_004:14 0.768187298
15 nand3_1_Y_004:15 0.768187298
16 nand3_1_Y_004:16 0.768187298
17 nand3_1_Y_004:17 0.768187298
18 nand3_1_Y_004:18 0.768187298
19 nand3_1_Y_004:19 0.768187298
20 nand3_1_Y_004:20 0.768187298
21 nand3_1_Y_004:21 0.768187298
22 nand3_1_Y_004:22 0.768187298
23 nand3_1_Y_004:23 0.768187298
24 nand3_1_Y_004:24 0.768187298
25 nand3_1_Y_004:25 0.768187298
26 nand3_1_Y_004:26 0.768187298
27 nand3_1_Y_004:27 0.768187298
28 nand3_1_Y_004:28 0.768187298
29 nand3_1_Y_004:29 0.768187298
30 nand3_1_Y_004:30 0.768187298
31 nand3_1_Y_004:31 0.768187298
32 nand3_1_Y_004:32 0.768187298
33 nand3_1_Y_004:33 0.768187298
34 nand3_1_Y_004:34 0.768187298
35 nand3_1_Y_004:35 0.768187298
36 nand3_1_Y_004:36 0.768187298
37 nand3_1_Y_004:37 0.768187298
38 nand3_1_Y_004:38 0.768187298
39 nand3_1_Y_004:39 0.768187298
40 nand3_1_Y_004:40 0.768187298
41 nand3_1_Y_004:41 0.768187298
42 nand3_1_Y_004:42 0.768187298
43 nand3_1_Y_004:43 0.768187298
44 nand3_1_Y_004:44 0.768187298
45 nand3_1_Y_004:45 0.768187298
46 nand3_1_Y_004:46 0.768187298
47 nand3_1_Y_004:47 0.768187298
48 nand3_1_Y_004:48 0.768187298
49 nand3_1_Y_004:49 0.768187298
50 nand3_1_Y_004:50 0.768187298
51 nand3_1_Y_004:51 0.768187298
52 nand3_1_Y_004:52 0.384093649
*RES
1 u0:Y nand3_1_Y_004:1 0
2 nand3_1_Y_004:1 nand3_1_Y_004:2 8.80577998
3 nand3_1_Y_004:2 nand3_1_Y_004:3 8.80577998
4 nand3_1_Y_004:3 nand3_1_Y_004:4 8.80577998
5 nand3_1_Y_004:4 nand3_1_Y_004:5 8.80577998
6 nand3_1_Y_004:5 nand3_1_Y_004:6 8.80577998
7 nand3_1_Y_004:6 nand3_1_Y_004:7 8.80577998
8 nand3_1_Y_004:7 nand3_1_Y_004:8 8.80577998
9 nand3_1_Y_004:8 nand3_1_Y_004:9 8.80577998
10 nand3_1_Y_004:9 nand3_1_Y_004:10 8.80577998
11 nand3_1_Y_004:10 nand3_1_Y_004:11 8.80577998
12 nand3_1_Y_004:11 nand3_1_Y_004:12 8.80577998
13 nand3_1_Y_004:12 nand3_1_Y_004:13 8.80577998
14 nand3_1_Y_004:13 nand3_1_Y_004:14 8.80577998
15 nand3_1_Y_004:14 nand3_1_Y_004:15 8.80577998
16 nand3_1_Y_004:15 nand3_1_Y_004:16 8.80577998
17 nand3_1_Y_004:16 nand3_1_Y_004:17 8.80577998
18 nand3_1_Y_004:17 nand3_1_Y_004:18 8.80577998
19 nand3_1_Y_004:18 nand3_1_Y_004:19 8.80577998
20 nand3_1_Y_004:19 nand3_1_Y_004:20 8.80577998
21 nand3_1_Y_004:20 nand3_1_Y_004:21 8.80577998
22 nand3_1_Y_004:21 nand3_1_Y_004:22 8.80577998
23 nand3_1_Y_004:22 nand3_1_Y_004:23 8.80577998
24 nand3_1_Y_004:23 nand3_1_Y_004:24 8.80577998
25 nand3_1_Y_004:24 nand3_1_Y_004:25 8.80577998
26 nand3_1_Y_004:25 nand3_1_Y_004:26 8.80577998
27 nand3_1_Y_004:26 nand3_1_Y_004:27 8.80577998
28 nand3_1_Y_004:27 nand3_1_Y_004:28 8.80577998
29 nand3_1_Y_004:28 nand3_1_Y_004:29 8.80577998
30 nand3_1_Y_004:29 nand3_1_Y_004:30 8.80577998
31 nand3_1_Y_004:30 nand3_1_Y_004:31 8.80577998
32 nand3_1_Y_004:31 nand3_1_Y_004:32 8.80577998
33 nand3_1_Y_004:32 nand3_1_Y_004:33 8.80577998
34 nand3_1_Y_004:33 nand3_1_Y_004:34 8.80577998
35 nand3_1_Y_004:34 nand3_1_Y_004:35 8.80577998
36 nand3_1_Y_004:35 nand3_1_Y_004:36 8.80577998
37 nand3_1_Y_004:36 nand3_1_Y_004:37 8.80577998
38 nand3_1_Y_004:37 nand3_1_Y_004:38 8.80577998
39 nand3_1_Y_004:38 nand3_1_Y_004:39 8.80577998
40 nand3_1_Y_004:39 nand3_1_Y_004:40 8.80577998
41 nand3_1_Y_004:40 nand3_1_Y_004:41 8.80577998
42 nand3_1_Y_004:41 nand3_1_Y_004:42 8.80577998
43 nand3_1_Y_004:42 nand3_1_Y_004:43 8.80577998
44 nand3_1_Y_004:43 nand3_1_Y_004:44 8.80577998
45 nand3_1_Y_004:44 nand3_1_Y_004:45 8.80577998
46 nand3_1_Y_004:45 nand3_1_Y_004:46 8.80577998
47 nand3_1_Y_004:46 nand3_1_Y_004:47 8.80577998
48 nand3_1_Y_004:47 nand3_1_Y_004:48 8.80577998
49 nand3_1_Y_004:48 nand3_1_Y_004:49 8.80577998
50 nand3_1_Y_004:49 nand3_1_Y_004:50 8.80577998
51 nand3_1_Y_004:50 nand3_1_Y_004:51 8.80577998
52 nand3_1_Y_004:51 nand3_1_Y_004:52 8.80577998
53 nand3_1_Y_004:52 u1:A 0
*END
