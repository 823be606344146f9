// Written by abceff nets -seed 1
// Case net xnor2_1_Y_025: xnor2_1 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_025"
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

*D_NET xnor2_1_Y_025 33.7032392
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_025:1 0.434880506
2 xnor2_1_Y_025:2 0.869761013
3 xnor2_1_Y_025:3 0.869761013
4 xnor2_1_Y_025:4 0.869761013
5 xnor2_1_Y_025:5 0.869761013
6 xnor2_1_Y_025:6 0.869761013
7 xnor2_1_Y_025:7 0.869761013
8 xnor2_1_Y_025:8 0.869761013
9 xnor2_1_Y_025:9 0.869761013
10 xnor2_1_Y_025:10 0.869761013
11 xnor2_1_Y_025:11 0.869761013
12 xnor2_1_Y_025:12 0.869761013
13 xnor2_1_Y_025:13 0.869761013
14 xnor2_1_Y_025:14 0.869761013
15 xnor2_1_Y_025:15 0.869761013
16 xnor2_1_Y_025:16 0.869761013
17 xnor2_1_Y_025:17 0.869761013
18 xnor2_1_Y_025:18 0.869761013
19 xnor2_1_Y_025:19 0.869761013
20 xnor2_1_Y_025:20 0.869761013
21 xnor2_1_Y_025:21 0.869761013
22 xnor2_1_Y_025:22 0.869761013
23 xnor2_1_Y_025:23 0.869761013
24 xnor2_1_Y_025:24 0.869761013
25 xnor2_1_Y_025:25 0.869761013
26 xnor2_1_Y_025:26 0.869761013
27 xnor2_1_Y_025:27 0.869761013
28 xnor2_1_Y_025:28 0.869761013
29 xnor2_1_Y_025:29 0.869761013
30 xnor2_1_Y_025:30 0.869761013
31 xnor2_1_Y_025:31 0.869761013
32 xnor2_1_Y_025:32 0.856170997
33 xnor2_1_Y_025:33 0.842580981
34 xnor2_1_Y_025:34 0.842580981
35 xnor2_1_Y_025:35 0.842580981
36 xnor2_1_Y_025:36 0.842580981
37 xnor2_1_Y_025:37 0.842580981
38 xnor2_1_Y_025:38 0.842580981
39 xnor2_1_Y_025:39 0.842580981
40 xnor2_1_Y_025:40 0.42129049
*RES
1 u0:Y xnor2_1_Y_025:1 0
2 xnor2_1_Y_025:1 xnor2_1_Y_025:2 746.881864
3 xnor2_1_Y_025:2 xnor2_1_Y_025:3 746.881864
4 xnor2_1_Y_025:3 xnor2_1_Y_025:4 746.881864
5 xnor2_1_Y_025:4 xnor2_1_Y_025:5 746.881864
6 xnor2_1_Y_025:5 xnor2_1_Y_025:6 746.881864
7 xnor2_1_Y_025:6 xnor2_1_Y_025:7 746.881864
8 xnor2_1_Y_025:7 xnor2_1_Y_025:8 746.881864
9 xnor2_1_Y_025:8 xnor2_1_Y_025:9 746.881864
10 xnor2_1_Y_025:9 xnor2_1_Y_025:10 746.881864
11 xnor2_1_Y_025:10 xnor2_1_Y_025:11 746.881864
12 xnor2_1_Y_025:11 xnor2_1_Y_025:12 746.881864
13 xnor2_1_Y_025:12 xnor2_1_Y_025:13 746.881864
14 xnor2_1_Y_025:13 xnor2_1_Y_025:14 746.881864
15 xnor2_1_Y_025:14 xnor2_1_Y_025:15 746.881864
16 xnor2_1_Y_025:15 xnor2_1_Y_025:16 746.881864
17 xnor2_1_Y_025:16 xnor2_1_Y_025:17 746.881864
18 xnor2_1_Y_025:17 xnor2_1_Y_025:18 746.881864
19 xnor2_1_Y_025:18 xnor2_1_Y_025:19 746.881864
20 xnor2_1_Y_025:19 xnor2_1_Y_025:20 746.881864
21 xnor2_1_Y_025:20 xnor2_1_Y_025:21 746.881864
22 xnor2_1_Y_025:21 xnor2_1_Y_025:22 746.881864
23 xnor2_1_Y_025:22 xnor2_1_Y_025:23 746.881864
24 xnor2_1_Y_025:23 xnor2_1_Y_025:24 746.881864
25 xnor2_1_Y_025:24 xnor2_1_Y_025:25 746.881864
26 xnor2_1_Y_025:25 xnor2_1_Y_025:26 746.881864
27 xnor2_1_Y_025:26 xnor2_1_Y_025:27 746.881864
28 xnor2_1_Y_025:27 xnor2_1_Y_025:28 746.881864
29 xnor2_1_Y_025:28 xnor2_1_Y_025:29 746.881864
30 xnor2_1_Y_025:29 xnor2_1_Y_025:30 746.881864
31 xnor2_1_Y_025:30 xnor2_1_Y_025:31 746.881864
32 xnor2_1_Y_025:31 xnor2_1_Y_025:32 746.881864
33 xnor2_1_Y_025:32 xnor2_1_Y_025:33 723.541806
34 xnor2_1_Y_025:33 xnor2_1_Y_025:34 723.541806
35 xnor2_1_Y_025:34 xnor2_1_Y_025:35 723.541806
36 xnor2_1_Y_025:35 xnor2_1_Y_025:36 723.541806
37 xnor2_1_Y_025:36 xnor2_1_Y_025:37 723.541806
38 xnor2_1_Y_025:37 xnor2_1_Y_025:38 723.541806
39 xnor2_1_Y_025:38 xnor2_1_Y_025:39 723.541806
40 xnor2_1_Y_025:39 xnor2_1_Y_025:40 723.541806
41 xnor2_1_Y_025:40 u1:A 0
*END
