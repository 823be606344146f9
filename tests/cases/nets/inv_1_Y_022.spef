// Written by abceff nets -seed 1
// Case net inv_1_Y_022: inv_1 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_022"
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

*D_NET inv_1_Y_022 41.2079191
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_022:1 0.429249157
2 inv_1_Y_022:2 0.858498315
3 inv_1_Y_022:3 0.858498315
4 inv_1_Y_022:4 0.858498315
5 inv_1_Y_022:5 0.858498315
6 inv_1_Y_022:6 0.858498315
7 inv_1_Y_022:7 0.858498315
8 inv_1_Y_022:8 0.858498315
9 inv_1_Y_022:9 0.858498315
10 inv_1_Y_022:10 0.858498315
11 inv_1_Y_022:11 0.858498315
12 inv_1_Y_022:12 0.858498315
13 inv_1_Y_022:13 0.858498315
14 inv_1_Y_022:14 0.858498315
15 inv_1_Y_022:15 0.858498315
16 inv_1_Y_022:16 0.858498315
17 inv_1_Y_022:17 0.858498315
18 inv_1_Y_022:18 0.858498315
19 inv_1_Y_022:19 0.858498315
20 inv_1_Y_022:20 0.858498315
21 inv_1_Y_022:21 0.858498315
22 inv_1_Y_022:22 0.858498315
23 inv_1_Y_022:23 0.858498315
24 inv_1_Y_022:24 0.858498315
25 inv_1_Y_022:25 0.858498315
26 inv_1_Y_022:26 0.858498315
27 inv_1_Y_022:27 0.858498315
28 inv_1_Y_022:28 0.858498315
29 inv_1_Y_022:29 0.858498315
30 inv_1_Y_022:30 0.858498315
31 inv_1_Y_022:31 0.858498315
32 inv_1_Y_022:32 0.858498315
33 inv_1_Y_022:33 0.858498315
34 inv_1_Y_022:34 0.858498315
35 inv_1_Y_022:35 0.858498315
36 inv_1_Y_022:36 0.858498315
37 inv_1_Y_022:37 0.858498315
38 inv_1_Y_022:38 0.858498315
39 inv_1_Y_022:39 0.858498315
40 inv_1_Y_022:40 0.858498315
41 inv_1_Y_022:41 0.858498315
42 inv_1_Y_022:42 0.858498315
43 inv_1_Y_022:43 0.858498315
44 inv_1_Y_022:44 0.858498315
45 inv_1_Y_022:45 0.858498315
46 inv_1_Y_022:46 0.858498315
47 inv_1_Y_022:47 0.858498315
48 inv_1_Y_022:48 0.858498315
49 inv_1_Y_022:49 0.429249157
*RES
1 u0:Y inv_1_Y_022:1 0
2 inv_1_Y_022:1 inv_1_Y_022:2 737.210352
3 inv_1_Y_022:2 inv_1_Y_022:3 737.210352
4 inv_1_Y_022:3 inv_1_Y_022:4 737.210352
5 inv_1_Y_022:4 inv_1_Y_022:5 737.210352
6 inv_1_Y_022:5 inv_1_Y_022:6 737.210352
7 inv_1_Y_022:6 inv_1_Y_022:7 737.210352
8 inv_1_Y_022:7 inv_1_Y_022:8 737.210352
9 inv_1_Y_022:8 inv_1_Y_022:9 737.210352
10 inv_1_Y_022:9 inv_1_Y_022:10 737.210352
11 inv_1_Y_022:10 inv_1_Y_022:11 737.210352
12 inv_1_Y_022:11 inv_1_Y_022:12 737.210352
13 inv_1_Y_022:12 inv_1_Y_022:13 737.210352
14 inv_1_Y_022:13 inv_1_Y_022:14 737.210352
15 inv_1_Y_022:14 inv_1_Y_022:15 737.210352
16 inv_1_Y_022:15 inv_1_Y_022:16 737.210352
17 inv_1_Y_022:16 inv_1_Y_022:17 737.210352
18 inv_1_Y_022:17 inv_1_Y_022:18 737.210352
19 inv_1_Y_022:18 inv_1_Y_022:19 737.210352
20 inv_1_Y_022:19 inv_1_Y_022:20 737.210352
21 inv_1_Y_022:20 inv_1_Y_022:21 737.210352
22 inv_1_Y_022:21 inv_1_Y_022:22 737.210352
23 inv_1_Y_022:22 inv_1_Y_022:23 737.210352
24 inv_1_Y_022:23 inv_1_Y_022:24 737.210352
25 inv_1_Y_022:24 inv_1_Y_022:25 737.210352
26 inv_1_Y_022:25 u1:B 0
27 inv_1_Y_022:25 inv_1_Y_022:26 737.210352
28 inv_1_Y_022:26 inv_1_Y_022:27 737.210352
29 inv_1_Y_022:27 inv_1_Y_022:28 737.210352
30 inv_1_Y_022:28 inv_1_Y_022:29 737.210352
31 inv_1_Y_022:29 inv_1_Y_022:30 737.210352
32 inv_1_Y_022:30 inv_1_Y_022:31 737.210352
33 inv_1_Y_022:31 inv_1_Y_022:32 737.210352
34 inv_1_Y_022:32 inv_1_Y_022:33 737.210352
35 inv_1_Y_022:33 inv_1_Y_022:34 737.210352
36 inv_1_Y_022:34 inv_1_Y_022:35 737.210352
37 inv_1_Y_022:35 inv_1_Y_022:36 737.210352
38 inv_1_Y_022:36 inv_1_Y_022:37 737.210352
39 inv_1_Y_022:37 inv_1_Y_022:38 737.210352
40 inv_1_Y_022:38 inv_1_Y_022:39 737.210352
41 inv_1_Y_022:39 inv_1_Y_022:40 737.210352
42 inv_1_Y_022:40 inv_1_Y_022:41 737.210352
43 inv_1_Y_022:41 inv_1_Y_022:42 737.210352
44 inv_1_Y_022:42 inv_1_Y_022:43 737.210352
45 inv_1_Y_022:43 inv_1_Y_022:44 737.210352
46 inv_1_Y_022:44 inv_1_Y_022:45 737.210352
47 inv_1_Y_022:45 inv_1_Y_022:46 737.210352
48 inv_1_Y_022:46 inv_1_Y_022:47 737.210352
49 inv_1_Y_022:47 inv_1_Y_022:48 737.210352
50 inv_1_Y_022:48 inv_1_Y_022:49 737.210352
51 inv_1_Y_022:49 u2:A 0
*END
