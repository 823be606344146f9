// Written by abceff nets -seed 1
// Case net xnor2_1_Y_024: xnor2_1 Y driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_024"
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

*D_NET xnor2_1_Y_024 33.9878217
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_024:1 0.435741304
2 xnor2_1_Y_024:2 0.871482607
3 xnor2_1_Y_024:3 0.871482607
4 xnor2_1_Y_024:4 0.871482607
5 xnor2_1_Y_024:5 0.871482607
6 xnor2_1_Y_024:6 0.871482607
7 xnor2_1_Y_024:7 0.871482607
8 xnor2_1_Y_024:8 0.871482607
9 xnor2_1_Y_024:9 0.871482607
10 xnor2_1_Y_024:10 0.871482607
11 xnor2_1_Y_024:11 0.871482607
12 xnor2_1_Y_024:12 0.871482607
13 xnor2_1_Y_024:13 0.871482607
14 xnor2_1_Y_024:14 0.871482607
15 xnor2_1_Y_024:15 0.871482607
16 xnor2_1_Y_024:16 0.871482607
17 xnor2_1_Y_024:17 0.871482607
18 xnor2_1_Y_024:18 0.871482607
19 xnor2_1_Y_024:19 0.871482607
20 xnor2_1_Y_024:20 0.871482607
21 xnor2_1_Y_024:21 0.871482607
22 xnor2_1_Y_024:22 0.871482607
23 xnor2_1_Y_024:23 0.871482607
24 xnor2_1_Y_024:24 0.871482607
25 xnor2_1_Y_024:25 0.871482607
26 xnor2_1_Y_024:26 0.871482607
27 xnor2_1_Y_024:27 0.871482607
28 xnor2_1_Y_024:28 0.871482607
29 xnor2_1_Y_024:29 0.871482607
30 xnor2_1_Y_024:30 0.871482607
31 xnor2_1_Y_024:31 0.871482607
32 xnor2_1_Y_024:32 0.871482607
33 xnor2_1_Y_024:33 0.871482607
34 xnor2_1_Y_024:34 0.871482607
35 xnor2_1_Y_024:35 0.871482607
36 xnor2_1_Y_024:36 0.871482607
37 xnor2_1_Y_024:37 0.871482607
38 xnor2_1_Y_024:38 0.871482607
39 xnor2_1_Y_024:39 0.871482607
40 xnor2_1_Y_024:40 0.435741304
*RES
1 u0:Y xnor2_1_Y_024:1 0
2 xnor2_1_Y_024:1 xnor2_1_Y_024:2 748.360234
3 xnor2_1_Y_024:2 xnor2_1_Y_024:3 748.360234
4 xnor2_1_Y_024:3 xnor2_1_Y_024:4 748.360234
5 xnor2_1_Y_024:4 xnor2_1_Y_024:5 748.360234
6 xnor2_1_Y_024:5 xnor2_1_Y_024:6 748.360234
7 xnor2_1_Y_024:6 xnor2_1_Y_024:7 748.360234
8 xnor2_1_Y_024:7 xnor2_1_Y_024:8 748.360234
9 xnor2_1_Y_024:8 xnor2_1_Y_024:9 748.360234
10 xnor2_1_Y_024:9 xnor2_1_Y_024:10 748.360234
11 xnor2_1_Y_024:10 xnor2_1_Y_024:11 748.360234
12 xnor2_1_Y_024:11 xnor2_1_Y_024:12 748.360234
13 xnor2_1_Y_024:12 xnor2_1_Y_024:13 748.360234
14 xnor2_1_Y_024:13 xnor2_1_Y_024:14 748.360234
15 xnor2_1_Y_024:14 xnor2_1_Y_024:15 748.360234
16 xnor2_1_Y_024:15 xnor2_1_Y_024:16 748.360234
17 xnor2_1_Y_024:16 xnor2_1_Y_024:17 748.360234
18 xnor2_1_Y_024:17 xnor2_1_Y_024:18 748.360234
19 xnor2_1_Y_024:18 xnor2_1_Y_024:19 748.360234
20 xnor2_1_Y_024:19 xnor2_1_Y_024:20 748.360234
21 xnor2_1_Y_024:20 xnor2_1_Y_024:21 748.360234
22 xnor2_1_Y_024:21 xnor2_1_Y_024:22 748.360234
23 xnor2_1_Y_024:22 xnor2_1_Y_024:23 748.360234
24 xnor2_1_Y_024:23 xnor2_1_Y_024:24 748.360234
25 xnor2_1_Y_024:24 xnor2_1_Y_024:25 748.360234
26 xnor2_1_Y_024:25 xnor2_1_Y_024:26 748.360234
27 xnor2_1_Y_024:26 xnor2_1_Y_024:27 748.360234
28 xnor2_1_Y_024:27 xnor2_1_Y_024:28 748.360234
29 xnor2_1_Y_024:28 xnor2_1_Y_024:29 748.360234
30 xnor2_1_Y_024:29 xnor2_1_Y_024:30 748.360234
31 xnor2_1_Y_024:30 xnor2_1_Y_024:31 748.360234
32 xnor2_1_Y_024:31 xnor2_1_Y_024:32 748.360234
33 xnor2_1_Y_024:32 xnor2_1_Y_024:33 748.360234
34 xnor2_1_Y_024:33 xnor2_1_Y_024:34 748.360234
35 xnor2_1_Y_024:34 xnor2_1_Y_024:35 748.360234
36 xnor2_1_Y_024:35 xnor2_1_Y_024:36 748.360234
37 xnor2_1_Y_024:36 xnor2_1_Y_024:37 748.360234
38 xnor2_1_Y_024:37 xnor2_1_Y_024:38 748.360234
39 xnor2_1_Y_024:38 xnor2_1_Y_024:39 748.360234
40 xnor2_1_Y_024:39 xnor2_1_Y_024:40 748.360234
41 xnor2_1_Y_024:40 u1:A 0
*END
