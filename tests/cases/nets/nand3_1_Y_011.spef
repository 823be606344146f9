// Written by abceff nets -seed 1
// Case net nand3_1_Y_011: nand3_1 Y driving a comb of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_011"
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

*D_NET nand3_1_Y_011 39.4027029
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand3_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand3_1_Y_011:1 0.410444822
2 nand3_1_Y_011:2 0.820889644
3 nand3_1_Y_011:3 0.820889644
4 nand3_1_Y_011:4 0.820889644
5 nand3_1_Y_011:5 0.820889644
6 nand3_1_Y_011:6 0.820889644
7 nand3_1_Y_011:7 1.23133447
8 nand3_1_Y_011:8 0.820889644
9 nand3_1_Y_011:9 0.820889644
10 nand3_1_Y_011:10 0.820889644
11 nand3_1_Y_011:11 0.820889644
12 nand3_1_Y_011:12 0.820889644
13 nand3_1_Y_011:13 0.410444822
14 nand3_1_Y_011:14 0.820889644
15 nand3_1_Y_011:15 0.820889644
16 nand3_1_Y_011:16 0.820889644
17 nand3_1_Y_011:17 0.820889644
18 nand3_1_Y_011:18 0.820889644
19 nand3_1_Y_011:19 1.23133447
20 nand3_1_Y_011:20 0.820889644
21 nand3_1_Y_011:21 0.820889644
22 nand3_1_Y_011:22 0.820889644
23 nand3_1_Y_011:23 0.820889644
24 nand3_1_Y_011:24 0.820889644
25 nand3_1_Y_011:25 0.410444822
26 nand3_1_Y_011:26 0.820889644
27 nand3_1_Y_011:27 0.820889644
28 nand3_1_Y_011:28 0.820889644
29 nand3_1_Y_011:29 0.820889644
30 nand3_1_Y_011:30 0.820889644
31 nand3_1_Y_011:31 1.23133447
32 nand3_1_Y_011:32 0.820889644
33 nand3_1_Y_011:33 0.820889644
34 nand3_1_Y_011:34 0.820889644
35 nand3_1_Y_011:35 0.820889644
36 nand3_1_Y_011:36 0.820889644
37 nand3_1_Y_011:37 0.410444822
38 nand3_1_Y_011:38 0.820889644
39 nand3_1_Y_011:39 0.820889644
40 nand3_1_Y_011:40 0.820889644
41 nand3_1_Y_011:41 0.820889644
42 nand3_1_Y_011:42 0.820889644
43 nand3_1_Y_011:43 0.820889644
44 nand3_1_Y_011:44 0.820889644
45 nand3_1_Y_011:45 0.820889644
46 nand3_1_Y_011:46 0.820889644
47 nand3_1_Y_011:47 0.820889644
48 nand3_1_Y_011:48 0.820889644
49 nand3_1_Y_011:49 0.410444822
*RES
1 u0:Y nand3_1_Y_011:1 0
2 nand3_1_Y_011:1 nand3_1_Y_011:2 704.915004
3 nand3_1_Y_011:2 nand3_1_Y_011:3 704.915004
4 nand3_1_Y_011:3 nand3_1_Y_011:4 704.915004
5 nand3_1_Y_011:4 nand3_1_Y_011:5 704.915004
6 nand3_1_Y_011:5 nand3_1_Y_011:6 704.915004
7 nand3_1_Y_011:6 nand3_1_Y_011:7 704.915004
8 nand3_1_Y_011:7 nand3_1_Y_011:8 704.915004
9 nand3_1_Y_011:8 nand3_1_Y_011:9 704.915004
10 nand3_1_Y_011:9 nand3_1_Y_011:10 704.915004
11 nand3_1_Y_011:10 nand3_1_Y_011:11 704.915004
12 nand3_1_Y_011:11 nand3_1_Y_011:12 704.915004
13 nand3_1_Y_011:12 nand3_1_Y_011:13 704.915004
14 nand3_1_Y_011:13 u1:A 0
15 nand3_1_Y_011:7 nand3_1_Y_011:14 704.915004
16 nand3_1_Y_011:14 nand3_1_Y_011:15 704.915004
17 nand3_1_Y_011:15 nand3_1_Y_011:16 704.915004
18 nand3_1_Y_011:16 nand3_1_Y_011:17 704.915004
19 nand3_1_Y_011:17 nand3_1_Y_011:18 704.915004
20 nand3_1_Y_011:18 nand3_1_Y_011:19 704.915004
21 nand3_1_Y_011:19 nand3_1_Y_011:20 704.915004
22 nand3_1_Y_011:20 nand3_1_Y_011:21 704.915004
23 nand3_1_Y_011:21 nand3_1_Y_011:22 704.915004
24 nand3_1_Y_011:22 nand3_1_Y_011:23 704.915004
25 nand3_1_Y_011:23 nand3_1_Y_011:24 704.915004
26 nand3_1_Y_011:24 nand3_1_Y_011:25 704.915004
27 nand3_1_Y_011:25 u2:A 0
28 nand3_1_Y_011:19 nand3_1_Y_011:26 704.915004
29 nand3_1_Y_011:26 nand3_1_Y_011:27 704.915004
30 nand3_1_Y_011:27 nand3_1_Y_011:28 704.915004
31 nand3_1_Y_011:28 nand3_1_Y_011:29 704.915004
32 nand3_1_Y_011:29 nand3_1_Y_011:30 704.915004
33 nand3_1_Y_011:30 nand3_1_Y_011:31 704.915004
34 nand3_1_Y_011:31 nand3_1_Y_011:32 704.915004
35 nand3_1_Y_011:32 nand3_1_Y_011:33 704.915004
36 nand3_1_Y_011:33 nand3_1_Y_011:34 704.915004
37 nand3_1_Y_011:34 nand3_1_Y_011:35 704.915004
38 nand3_1_Y_011:35 nand3_1_Y_011:36 704.915004
39 nand3_1_Y_011:36 nand3_1_Y_011:37 704.915004
40 nand3_1_Y_011:37 u3:A 0
41 nand3_1_Y_011:31 nand3_1_Y_011:38 704.915004
42 nand3_1_Y_011:38 nand3_1_Y_011:39 704.915004
43 nand3_1_Y_011:39 nand3_1_Y_011:40 704.915004
44 nand3_1_Y_011:40 nand3_1_Y_011:41 704.915004
45 nand3_1_Y_011:41 nand3_1_Y_011:42 704.915004
46 nand3_1_Y_011:42 nand3_1_Y_011:43 704.915004
47 nand3_1_Y_011:43 nand3_1_Y_011:44 704.915004
48 nand3_1_Y_011:44 nand3_1_Y_011:45 704.915004
49 nand3_1_Y_011:45 nand3_1_Y_011:46 704.915004
50 nand3_1_Y_011:46 nand3_1_Y_011:47 704.915004
51 nand3_1_Y_011:47 nand3_1_Y_011:48 704.915004
52 nand3_1_Y_011:48 nand3_1_Y_011:49 704.915004
53 nand3_1_Y_011:49 u4:B 0
*END
