// Written by abceff nets -seed 1
// Case net inv_1_Y_011: inv_1 Y driving a chain of fanout 2 in li1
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

*D_NET inv_1_Y_011 34.9923408
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_011:1 0.43740426
2 inv_1_Y_011:2 0.87480852
3 inv_1_Y_011:3 0.87480852
4 inv_1_Y_011:4 0.87480852
5 inv_1_Y_011:5 0.87480852
6 inv_1_Y_011:6 0.87480852
7 inv_1_Y_011:7 0.87480852
8 inv_1_Y_011:8 0.87480852
9 inv_1_Y_011:9 0.87480852
10 inv_1_Y_011:10 0.87480852
11 inv_1_Y_011:11 0.87480852
12 inv_1_Y_011:12 0.87480852
13 inv_1_Y_011:13 0.87480852
14 inv_1_Y_011:14 0.87480852
15 inv_1_Y_011:15 0.87480852
16 inv_1_Y_011:16 0.87480852
17 inv_1_Y_011:17 0.87480852
18 inv_1_Y_011:18 0.87480852
19 inv_1_Y_011:19 0.87480852
20 inv_1_Y_011:20 0.87480852
21 inv_1_Y_011:21 0.87480852
22 inv_1_Y_011:22 0.87480852
23 inv_1_Y_011:23 0.87480852
24 inv_1_Y_011:24 0.87480852
25 inv_1_Y_011:25 0.87480852
26 inv_1_Y_011:26 0.87480852
27 inv_1_Y_011:27 0.87480852
28 inv_1_Y_011:28 0.87480852
29 inv_1_Y_011:29 0.87480852
30 inv_1_Y_011:30 0.87480852
31 inv_1_Y_011:31 0.87480852
32 inv_1_Y_011:32 0.87480852
33 inv_1_Y_011:33 0.87480852
34 inv_1_Y_011:34 0.87480852
35 inv_1_Y_011:35 0.87480852
36 inv_1_Y_011:36 0.87480852
37 inv_1_Y_011:37 0.87480852
38 inv_1_Y_011:38 0.87480852
39 inv_1_Y_011:39 0.87480852
40 inv_1_Y_011:40 0.87480852
41 inv_1_Y_011:41 0.43740426
*RES
1 u0:Y inv_1_Y_011:1 0
2 inv_1_Y_011:1 inv_1_Y_011:2 751.216264
3 inv_1_Y_011:2 inv_1_Y_011:3 751.216264
4 inv_1_Y_011:3 inv_1_Y_011:4 751.216264
5 inv_1_Y_011:4 inv_1_Y_011:5 751.216264
6 inv_1_Y_011:5 inv_1_Y_011:6 751.216264
7 inv_1_Y_011:6 inv_1_Y_011:7 751.216264
8 inv_1_Y_011:7 inv_1_Y_011:8 751.216264
9 inv_1_Y_011:8 inv_1_Y_011:9 751.216264
10 inv_1_Y_011:9 inv_1_Y_011:10 751.216264
11 inv_1_Y_011:10 inv_1_Y_011:11 751.216264
12 inv_1_Y_011:11 inv_1_Y_011:12 751.216264
13 inv_1_Y_011:12 inv_1_Y_011:13 751.216264
14 inv_1_Y_011:13 inv_1_Y_011:14 751.216264
15 inv_1_Y_011:14 inv_1_Y_011:15 751.216264
16 inv_1_Y_011:15 inv_1_Y_011:16 751.216264
17 inv_1_Y_011:16 inv_1_Y_011:17 751.216264
18 inv_1_Y_011:17 inv_1_Y_011:18 751.216264
19 inv_1_Y_011:18 inv_1_Y_011:19 751.216264
20 inv_1_Y_011:19 inv_1_Y_011:20 751.216264
21 inv_1_Y_011:20 inv_1_Y_011:21 751.216264
22 inv_1_Y_011:21 u1:B 0
23 inv_1_Y_011:21 inv_1_Y_011:22 751.216264
24 inv_1_Y_011:22 inv_1_Y_011:23 751.216264
25 inv_1_Y_011:23 inv_1_Y_011:24 751.216264
26 inv_1_Y_011:24 inv_1_Y_011:25 751.216264
27 inv_1_Y_011:25 inv_1_Y_011:26 751.216264
28 inv_1_Y_011:26 inv_1_Y_011:27 751.216264
29 inv_1_Y_011:27 inv_1_Y_011:28 751.216264
30 inv_1_Y_011:28 inv_1_Y_011:29 751.216264
31 inv_1_Y_011:29 inv_1_Y_011:30 751.216264
32 inv_1_Y_011:30 inv_1_Y_011:31 751.216264
33 inv_1_Y_011:31 inv_1_Y_011:32 751.216264
34 inv_1_Y_011:32 inv_1_Y_011:33 751.216264
35 inv_1_Y_011:33 inv_1_Y_011:34 751.216264
36 inv_1_Y_011:34 inv_1_Y_011:35 751.216264
37 inv_1_Y_011:35 inv_1_Y_011:36 751.216264
38 inv_1_Y_011:36 inv_1_Y_011:37 751.216264
39 inv_1_Y_011:37 inv_1_Y_011:38 751.216264
40 inv_1_Y_011:38 inv_1_Y_011:39 751.216264
41 inv_1_Y_011:39 inv_1_Y_011:40 751.216264
42 inv_1_Y_011:40 inv_1_Y_011:41 751.216264
43 inv_1_Y_011:41 u2:A 0
*END
