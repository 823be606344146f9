// Written by abceff nets -seed 1
// Case net nand3_1_Y_019: nand3_1 Y driving a chain of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_019"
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

*D_NET nand3_1_Y_019 40.1874594
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand3_1_Y_019:1 0.386417879
2 nand3_1_Y_019:2 0.772835759
3 nand3_1_Y_019:3 0.772835759
4 nand3_1_Y_019:4 0.772835759
5 nand3_1_Y_019:5 0.772835759
6 nand3_1_Y_019:6 0.772835759
7 nand3_1_Y_019:7 0.772835759
8 nand3_1_Y_019:8 0.772835759
9 nand3_1_Y_019:9 0.772835759
10 nand3_1_Y_019:10 0.772835759
11 nand3_1_Y_019:11 0.772835759
12 nand3_1_Y_019:12 0.772835759
13 nand3_1_Y_019:13 0.772835759
14 nand3_1_Y_019:14 0.772835759
15 nand3_1_Y_019:15 0.772835759
16 nand3_1_Y_019:16 0.772835759
17 nand3_1_Y_019:17 0.772835759
18 nand3_1_Y_019:18 0.772835759
19 nand3_1_Y_019:19 0.772835759
20 nand3_1_Y_019:20 0.772835759
21 nand3_1_Y_019:21 0.772835759
22 nand3_1_Y_019:22 0.772835759
23 nand3_1_Y_019:23 0.772835759
24 nand3_1_Y_019:24 0.772835759
25 nand3_1_Y_019:25 0.772835759
26 nand3_1_Y_019:26 0.772835759
27 nand3_1_Y_019:27 0.772835759
28 nand3_1_Y_019:28 0.772835759
29 nand3_1_Y_019:29 0.772835759
30 nand3_1_Y_019:30 0.772835759
31 nand3_1_Y_019:31 0.772835759
32 nand3_1_Y_019:32 0.772835759
33 nand3_1_Y_019:33 0.772835759
34 nand3_1_Y_019:34 0.772835759
35 nand3_1_Y_019:35 0.772835759
36 nand3_1_Y_019:36 0.772835759
37 nand3_1_Y_019:37 0.772835759
38 nand3_1_Y_019:38 0.772835759
39 nand3_1_Y_019:39 0.772835759
40 nand3_1_Y_019:40 0.772835759
41 nand3_1_Y_019:41 0.772835759
42 nand3_1_Y_019:42 0.772835759
43 nand3_1_Y_019:43 0.772835759
44 nand3_1_Y_019:44 0.772835759
45 nand3_1_Y_019:45 0.772835759
46 nand3_1_Y_019:46 0.772835759
47 nand3_1_Y_019:47 0.772835759
48 nand3_1_Y_019:48 0.772835759
49 nand3_1_Y_019:49 0.772835759
50 nand3_1_Y_019:50 0.772835759
51 nand3_1_Y_019:51 0.772835759
52 nand3_1_Y_019:52 0.772835759
53 nand3_1_Y_019:53 0.386417879
*RES
1 u0:Y nand3_1_Y_019:1 0
2 nand3_1_Y_019:1 nand3_1_Y_019:2 8.85906558
3 nand3_1_Y_019:2 nand3_1_Y_019:3 8.85906558
4 nand3_1_Y_019:3 nand3_1_Y_019:4 8.85906558
5 nand3_1_Y_019:4 nand3_1_Y_019:5 8.85906558
6 nand3_1_Y_019:5 nand3_1_Y_019:6 8.85906558
7 nand3_1_Y_019:6 nand3_1_Y_019:7 8.85906558
8 nand3_1_Y_019:7 nand3_1_Y_019:8 8.85906558
9 nand3_1_Y_019:8 nand3_1_Y_019:9 8.85906558
10 nand3_1_Y_019:9 nand3_1_Y_019:10 8.85906558
11 nand3_1_Y_019:10 nand3_1_Y_019:11 8.85906558
12 nand3_1_Y_019:11 nand3_1_Y_019:12 8.85906558
13 nand3_1_Y_019:12 nand3_1_Y_019:13 8.85906558
14 nand3_1_Y_019:13 nand3_1_Y_019:14 8.85906558
15 nand3_1_Y_019:14 nand3_1_Y_019:15 8.85906558
16 nand3_1_Y_019:15 nand3_1_Y_019:16 8.85906558
17 nand3_1_Y_019:16 nand3_1_Y_019:17 8.85906558
18 nand3_1_Y_019:17 nand3_1_Y_019:18 8.85906558
19 nand3_1_Y_019:18 nand3_1_Y_019:19 8.85906558
20 nand3_1_Y_019:19 nand3_1_Y_019:20 8.85906558
21 nand3_1_Y_019:20 nand3_1_Y_019:21 8.85906558
22 nand3_1_Y_019:21 nand3_1_Y_019:22 8.85906558
23 nand3_1_Y_019:22 nand3_1_Y_019:23 8.85906558
24 nand3_1_Y_019:23 nand3_1_Y_019:24 8.85906558
25 nand3_1_Y_019:24 nand3_1_Y_019:25 8.85906558
26 nand3_1_Y_019:25 nand3_1_Y_019:26 8.85906558
27 nand3_1_Y_019:26 nand3_1_Y_019:27 8.85906558
28 nand3_1_Y_019:27 nand3_1_Y_019:28 8.85906558
29 nand3_1_Y_019:28 nand3_1_Y_019:29 8.85906558
30 nand3_1_Y_019:29 nand3_1_Y_019:30 8.85906558
31 nand3_1_Y_019:30 nand3_1_Y_019:31 8.85906558
32 nand3_1_Y_019:31 nand3_1_Y_019:32 8.85906558
33 nand3_1_Y_019:32 nand3_1_Y_019:33 8.85906558
34 nand3_1_Y_019:33 nand3_1_Y_019:34 8.85906558
35 nand3_1_Y_019:34 nand3_1_Y_019:35 8.85906558
36 nand3_1_Y_019:35 nand3_1_Y_019:36 8.85906558
37 nand3_1_Y_019:36 nand3_1_Y_019:37 8.85906558
38 nand3_1_Y_019:37 nand3_1_Y_019:38 8.85906558
39 nand3_1_Y_019:38 nand3_1_Y_019:39 8.85906558
40 nand3_1_Y_019:39 nand3_1_Y_019:40 8.85906558
41 nand3_1_Y_019:40 nand3_1_Y_019:41 8.85906558
42 nand3_1_Y_019:41 nand3_1_Y_019:42 8.85906558
43 nand3_1_Y_019:42 nand3_1_Y_019:43 8.85906558
44 nand3_1_Y_019:43 nand3_1_Y_019:44 8.85906558
45 nand3_1_Y_019:44 nand3_1_Y_019:45 8.85906558
46 nand3_1_Y_019:45 nand3_1_Y_019:46 8.85906558
47 nand3_1_Y_019:46 nand3_1_Y_019:47 8.85906558
48 nand3_1_Y_019:47 nand3_1_Y_019:48 8.85906558
49 nand3_1_Y_019:48 nand3_1_Y_019:49 8.85906558
50 nand3_1_Y_019:49 nand3_1_Y_019:50 8.85906558
51 nand3_1_Y_019:50 nand3_1_Y_019:51 8.85906558
52 nand3_1_Y_019:51 nand3_1_Y_019:52 8.85906558
53 nand3_1_Y_019:52 nand3_1_Y_019:53 8.85906558
54 nand3_1_Y_019:53 u1:B 0
*END
