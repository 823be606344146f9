// Written by abceff nets -seed 1
// Case net inv_1_Y_011: inv_1 Y driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_011"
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

*D_NET inv_1_Y_011 45.9342308
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 inv_1_Y_011:1 0.4333418
2 inv_1_Y_011:2 0.8666836
3 inv_1_Y_011:3 0.8666836
4 inv_1_Y_011:4 0.8666836
5 inv_1_Y_011:5 0.8666836
6 inv_1_Y_011:6 0.8666836
7 inv_1_Y_011:7 0.8666836
8 inv_1_Y_011:8 0.8666836
9 inv_1_Y_011:9 0.8666836
10 inv_1_Y_011:10 0.8666836
11 inv_1_Y_011:11 0.8666836
12 inv_1_Y_011:12 0.8666836
13 inv_1_Y_011:13 0.8666836
14 inv_1_Y_011:14 0.8666836
15 inv_1_Y_011:15 0.8666836
16 inv_1_Y_011:16 0.8666836
17 inv_1_Y_011:17 0.8666836
18 inv_1_Y_011:18 0.8666836
19 inv_1_Y_011:19 0.8666836
20 inv_1_Y_011:20 0.8666836
21 inv_1_Y_011:21 0.8666836
22 inv_1_Y_011:22 0.8666836
23 inv_1_Y_011:23 0.8666836
24 inv_1_Y_011:24 0.8666836
25 inv_1_Y_011:25 0.8666836
26 inv_1_Y_011:26 0.8666836
27 inv_1_Y_011:27 0.8666836
28 inv_1_Y_011:28 0.8666836
29 inv_1_Y_011:29 0.8666836
30 inv_1_Y_011:30 0.8666836
31 inv_1_Y_011:31 0.8666836
32 inv_1_Y_011:32 0.8666836
33 inv_1_Y_011:33 0.8666836
34 inv_1_Y_011:34 0.8666836
35 inv_1_Y_011:35 0.8666836
36 inv_1_Y_011:36 0.8666836
37 inv_1_Y_011:37 0.8666836
38 inv_1_Y_011:38 0.8666836
39 inv_1_Y_011:39 0.8666836
40 inv_1_Y_011:40 0.8666836
41 inv_1_Y_011:41 0.8666836
42 inv_1_Y_011:42 0.8666836
43 inv_1_Y_011:43 0.8666836
44 inv_1_Y_011:44 0.8666836
45 inv_1_Y_011:45 0.8666836
46 inv_1_Y_011:46 0.8666836
47 inv_1_Y_011:47 0.8666836
48 inv_1_Y_011:48 0.8666836
49 inv_1_Y_011:49 0.8666836
50 inv_1_Y_011:50 0.8666836
51 inv_1_Y_011:51 0.8666836
52 inv_1_Y_011:52 0.8666836
53 inv_1_Y_011:53 0.8666836
54 inv_1_Y_011:54 0.4333418
*RES
1 u0:Y inv_1_Y_011:1 0
2 inv_1_Y_011:1 inv_1_Y_011:2 744.239226
3 inv_1_Y_011:2 inv_1_Y_011:3 744.239226
4 inv_1_Y_011:3 inv_1_Y_011:4 744.239226
5 inv_1_Y_011:4 inv_1_Y_011:5 744.239226
6 inv_1_Y_011:5 inv_1_Y_011:6 744.239226
7 inv_1_Y_011:6 inv_1_Y_011:7 744.239226
8 inv_1_Y_011:7 inv_1_Y_011:8 744.239226
9 inv_1_Y_011:8 inv_1_Y_011:9 744.239226
10 inv_1_Y_011:9 inv_1_Y_011:10 744.239226
11 inv_1_Y_011:10 inv_1_Y_011:11 744.239226
12 inv_1_Y_011:11 inv_1_Y_011:12 744.239226
13 inv_1_Y_011:12 inv_1_Y_011:13 744.239226
14 inv_1_Y_011:13 inv_1_Y_011:14 744.239226
15 inv_1_Y_011:14 inv_1_Y_011:15 744.239226
16 inv_1_Y_011:15 inv_1_Y_011:16 744.239226
17 inv_1_Y_011:16 inv_1_Y_011:17 744.239226
18 inv_1_Y_011:17 inv_1_Y_011:18 744.239226
19 inv_1_Y_011:18 inv_1_Y_011:19 744.239226
20 inv_1_Y_011:19 inv_1_Y_011:20 744.239226
21 inv_1_Y_011:20 inv_1_Y_011:21 744.239226
22 inv_1_Y_011:21 inv_1_Y_011:22 744.239226
23 inv_1_Y_011:22 inv_1_Y_011:23 744.239226
24 inv_1_Y_011:23 inv_1_Y_011:24 744.239226
25 inv_1_Y_011:24 inv_1_Y_011:25 744.239226
26 inv_1_Y_011:25 inv_1_Y_011:26 744.239226
27 inv_1_Y_011:26 inv_1_Y_011:27 744.239226
28 inv_1_Y_011:27 inv_1_Y_011:28 744.239226
29 inv_1_Y_011:28 inv_1_Y_011:29 744.239226
30 inv_1_Y_011:29 inv_1_Y_011:30 744.239226
31 inv_1_Y_011:30 inv_1_Y_011:31 744.239226
32 inv_1_Y_011:31 inv_1_Y_011:32 744.239226
33 inv_1_Y_011:32 inv_1_Y_011:33 744.239226
34 inv_1_Y_011:33 inv_1_Y_011:34 744.239226
35 inv_1_Y_011:34 inv_1_Y_011:35 744.239226
36 inv_1_Y_011:35 inv_1_Y_011:36 744.239226
37 inv_1_Y_011:36 inv_1_Y_011:37 744.239226
38 inv_1_Y_011:37 inv_1_Y_011:38 744.239226
39 inv_1_Y_011:38 inv_1_Y_011:39 744.239226
40 inv_1_Y_011:39 inv_1_Y_011:40 744.239226
41 inv_1_Y_011:40 inv_1_Y_011:41 744.239226
42 inv_1_Y_011:41 inv_1_Y_011:42 744.239226
43 inv_1_Y_011:42 inv_1_Y_011:43 744.239226
44 inv_1_Y_011:43 inv_1_Y_011:44 744.239226
45 inv_1_Y_011:44 inv_1_Y_011:45 744.239226
46 inv_1_Y_011:45 inv_1_Y_011:46 744.239226
47 inv_1_Y_011:46 inv_1_Y_011:47 744.239226
48 inv_1_Y_011:47 inv_1_Y_011:48 744.239226
49 inv_1_Y_011:48 inv_1_Y_011:49 744.239226
50 inv_1_Y_011:49 inv_1_Y_011:50 744.239226
51 inv_1_Y_011:50 inv_1_Y_011:51 744.239226
52 inv_1_Y_011:51 inv_1_Y_011:52 744.239226
53 inv_1_Y_011:52 inv_1_Y_011:53 744.239226
54 inv_1_Y_011:53 inv_1_Y_011:54 744.239226
55 inv_1_Y_011:54 u1:C 0
*END
