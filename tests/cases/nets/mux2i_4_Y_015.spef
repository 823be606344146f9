// Written by abceff nets -seed 1
// Case net mux2i_4_Y_015: mux2i_4 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_015"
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

*D_NET mux2i_4_Y_015 40.4650246
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_015:1 0.437459726
2 mux2i_4_Y_015:2 0.874919451
3 mux2i_4_Y_015:3 0.874919451
4 mux2i_4_Y_015:4 0.874919451
5 mux2i_4_Y_015:5 0.874919451
6 mux2i_4_Y_015:6 0.874919451
7 mux2i_4_Y_015:7 0.874919451
8 mux2i_4_Y_015:8 0.874919451
9 mux2i_4_Y_015:9 0.874919451
10 mux2i_4_Y_015:10 0.874919451
11 mux2i_4_Y_015:11 0.874919451
12 mux2i_4_Y_015:12 0.874919451
13 mux2i_4_Y_015:13 0.874919451
14 mux2i_4_Y_015:14 0.874919451
15 mux2i_4_Y_015:15 0.874919451
16 mux2i_4_Y_015:16 0.874919451
17 mux2i_4_Y_015:17 0.874919451
18 mux2i_4_Y_015:18 0.874919451
19 mux2i_4_Y_015:19 0.874919451
20 mux2i_4_Y_015:20 0.874919451
21 mux2i_4_Y_015:21 0.874919451
22 mux2i_4_Y_015:22 0.874919451
23 mux2i_4_Y_015:23 0.874919451
24 mux2i_4_Y_015:24 0.874919451
25 mux2i_4_Y_015:25 0.874919451
26 mux2i_4_Y_015:26 0.874919451
27 mux2i_4_Y_015:27 0.874919451
28 mux2i_4_Y_015:28 0.874919451
29 mux2i_4_Y_015:29 0.874919451
30 mux2i_4_Y_015:30 0.874919451
31 mux2i_4_Y_015:31 0.874919451
32 mux2i_4_Y_015:32 0.874919451
33 mux2i_4_Y_015:33 0.874919451
34 mux2i_4_Y_015:34 0.874919451
35 mux2i_4_Y_015:35 0.874919451
36 mux2i_4_Y_015:36 0.874919451
37 mux2i_4_Y_015:37 0.874919451
38 mux2i_4_Y_015:38 0.842109972
39 mux2i_4_Y_015:39 0.809300493
40 mux2i_4_Y_015:40 0.809300493
41 mux2i_4_Y_015:41 0.809300493
42 mux2i_4_Y_015:42 0.809300493
43 mux2i_4_Y_015:43 0.809300493
44 mux2i_4_Y_015:44 0.809300493
45 mux2i_4_Y_015:45 0.809300493
46 mux2i_4_Y_015:46 0.809300493
47 mux2i_4_Y_015:47 0.809300493
48 mux2i_4_Y_015:48 0.404650246
*RES
1 u0:Y mux2i_4_Y_015:1 0
2 mux2i_4_Y_015:1 mux2i_4_Y_015:2 751.311523
3 mux2i_4_Y_015:2 mux2i_4_Y_015:3 751.311523
4 mux2i_4_Y_015:3 mux2i_4_Y_015:4 751.311523
5 mux2i_4_Y_015:4 mux2i_4_Y_015:5 751.311523
6 mux2i_4_Y_015:5 mux2i_4_Y_015:6 751.311523
7 mux2i_4_Y_015:6 mux2i_4_Y_015:7 751.311523
8 mux2i_4_Y_015:7 mux2i_4_Y_015:8 751.311523
9 mux2i_4_Y_015:8 mux2i_4_Y_015:9 751.311523
10 mux2i_4_Y_015:9 mux2i_4_Y_015:10 751.311523
11 mux2i_4_Y_015:10 mux2i_4_Y_015:11 751.311523
12 mux2i_4_Y_015:11 mux2i_4_Y_015:12 751.311523
13 mux2i_4_Y_015:12 mux2i_4_Y_015:13 751.311523
14 mux2i_4_Y_015:13 mux2i_4_Y_015:14 751.311523
15 mux2i_4_Y_015:14 mux2i_4_Y_015:15 751.311523
16 mux2i_4_Y_015:15 mux2i_4_Y_015:16 751.311523
17 mux2i_4_Y_015:16 mux2i_4_Y_015:17 751.311523
18 mux2i_4_Y_015:17 mux2i_4_Y_015:18 751.311523
19 mux2i_4_Y_015:18 mux2i_4_Y_015:19 751.311523
20 mux2i_4_Y_015:19 mux2i_4_Y_015:20 751.311523
21 mux2i_4_Y_015:20 mux2i_4_Y_015:21 751.311523
22 mux2i_4_Y_015:21 mux2i_4_Y_015:22 751.311523
23 mux2i_4_Y_015:22 mux2i_4_Y_015:23 751.311523
24 mux2i_4_Y_015:23 mux2i_4_Y_015:24 751.311523
25 mux2i_4_Y_015:24 mux2i_4_Y_015:25 751.311523
26 mux2i_4_Y_015:25 mux2i_4_Y_015:26 751.311523
27 mux2i_4_Y_015:26 mux2i_4_Y_015:27 751.311523
28 mux2i_4_Y_015:27 mux2i_4_Y_015:28 751.311523
29 mux2i_4_Y_015:28 mux2i_4_Y_015:29 751.311523
30 mux2i_4_Y_015:29 mux2i_4_Y_015:30 751.311523
31 mux2i_4_Y_015:30 mux2i_4_Y_015:31 751.311523
32 mux2i_4_Y_015:31 mux2i_4_Y_015:32 751.311523
33 mux2i_4_Y_015:32 mux2i_4_Y_015:33 751.311523
34 mux2i_4_Y_015:33 mux2i_4_Y_015:34 751.311523
35 mux2i_4_Y_015:34 mux2i_4_Y_015:35 751.311523
36 mux2i_4_Y_015:35 mux2i_4_Y_015:36 751.311523
37 mux2i_4_Y_015:36 mux2i_4_Y_015:37 751.311523
38 mux2i_4_Y_015:37 mux2i_4_Y_015:38 751.311523
39 mux2i_4_Y_015:38 mux2i_4_Y_015:39 694.963159
40 mux2i_4_Y_015:39 mux2i_4_Y_015:40 694.963159
41 mux2i_4_Y_015:40 mux2i_4_Y_015:41 694.963159
42 mux2i_4_Y_015:41 mux2i_4_Y_015:42 694.963159
43 mux2i_4_Y_015:42 mux2i_4_Y_015:43 694.963159
44 mux2i_4_Y_015:43 mux2i_4_Y_015:44 694.963159
45 mux2i_4_Y_015:44 mux2i_4_Y_015:45 694.963159
46 mux2i_4_Y_015:45 mux2i_4_Y_015:46 694.963159
47 mux2i_4_Y_015:46 mux2i_4_Y_015:47 694.963159
48 mux2i_4_Y_015:47 mux2i_4_Y_015:48 694.963159
49 mux2i_4_Y_015:48 u1:A 0
*END
