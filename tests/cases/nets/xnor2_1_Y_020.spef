// Written by abceff nets -seed 1
// Case net xnor2_1_Y_020: xnor2_1 Y driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_020"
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

*D_NET xnor2_1_Y_020 31.9965244
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_020:1 0.4210069
2 xnor2_1_Y_020:2 0.8420138
3 xnor2_1_Y_020:3 0.8420138
4 xnor2_1_Y_020:4 0.8420138
5 xnor2_1_Y_020:5 0.8420138
6 xnor2_1_Y_020:6 0.8420138
7 xnor2_1_Y_020:7 0.8420138
8 xnor2_1_Y_020:8 0.8420138
9 xnor2_1_Y_020:9 0.8420138
10 xnor2_1_Y_020:10 0.8420138
11 xnor2_1_Y_020:11 0.8420138
12 xnor2_1_Y_020:12 0.8420138
13 xnor2_1_Y_020:13 0.8420138
14 xnor2_1_Y_020:14 0.8420138
15 xnor2_1_Y_020:15 0.8420138
16 xnor2_1_Y_020:16 0.8420138
17 xnor2_1_Y_020:17 0.8420138
18 xnor2_1_Y_020:18 0.8420138
19 xnor2_1_Y_020:19 0.8420138
20 xnor2_1_Y_020:20 1.22092001
21 xnor2_1_Y_020:21 0.79991311
22 xnor2_1_Y_020:22 0.79991311
23 xnor2_1_Y_020:23 0.79991311
24 xnor2_1_Y_020:24 0.79991311
25 xnor2_1_Y_020:25 0.79991311
26 xnor2_1_Y_020:26 0.79991311
27 xnor2_1_Y_020:27 0.79991311
28 xnor2_1_Y_020:28 0.79991311
29 xnor2_1_Y_020:29 0.79991311
30 xnor2_1_Y_020:30 0.399956555
31 xnor2_1_Y_020:31 0.79991311
32 xnor2_1_Y_020:32 0.79991311
33 xnor2_1_Y_020:33 0.79991311
34 xnor2_1_Y_020:34 0.79991311
35 xnor2_1_Y_020:35 0.79991311
36 xnor2_1_Y_020:36 0.79991311
37 xnor2_1_Y_020:37 0.79991311
38 xnor2_1_Y_020:38 0.79991311
39 xnor2_1_Y_020:39 0.79991311
40 xnor2_1_Y_020:40 0.399956555
*RES
1 u0:Y xnor2_1_Y_020:1 0
2 xnor2_1_Y_020:1 xnor2_1_Y_020:2 8.87150854
3 xnor2_1_Y_020:2 xnor2_1_Y_020:3 8.87150854
4 xnor2_1_Y_020:3 xnor2_1_Y_020:4 8.87150854
5 xnor2_1_Y_020:4 xnor2_1_Y_020:5 8.87150854
6 xnor2_1_Y_020:5 xnor2_1_Y_020:6 8.87150854
7 xnor2_1_Y_020:6 xnor2_1_Y_020:7 8.87150854
8 xnor2_1_Y_020:7 xnor2_1_Y_020:8 8.87150854
9 xnor2_1_Y_020:8 xnor2_1_Y_020:9 8.87150854
10 xnor2_1_Y_020:9 xnor2_1_Y_020:10 8.87150854
11 xnor2_1_Y_020:10 xnor2_1_Y_020:11 8.87150854
12 xnor2_1_Y_020:11 xnor2_1_Y_020:12 8.87150854
13 xnor2_1_Y_020:12 xnor2_1_Y_020:13 8.87150854
14 xnor2_1_Y_020:13 xnor2_1_Y_020:14 8.87150854
15 xnor2_1_Y_020:14 xnor2_1_Y_020:15 8.87150854
16 xnor2_1_Y_020:15 xnor2_1_Y_020:16 8.87150854
17 xnor2_1_Y_020:16 xnor2_1_Y_020:17 8.87150854
18 xnor2_1_Y_020:17 xnor2_1_Y_020:18 8.87150854
19 xnor2_1_Y_020:18 xnor2_1_Y_020:19 8.87150854
20 xnor2_1_Y_020:19 xnor2_1_Y_020:20 8.87150854
21 xnor2_1_Y_020:20 xnor2_1_Y_020:21 8.42793312
22 xnor2_1_Y_020:21 xnor2_1_Y_020:22 8.42793312
23 xnor2_1_Y_020:22 xnor2_1_Y_020:23 8.42793312
24 xnor2_1_Y_020:23 xnor2_1_Y_020:24 8.42793312
25 xnor2_1_Y_020:24 xnor2_1_Y_020:25 8.42793312
26 xnor2_1_Y_020:25 xnor2_1_Y_020:26 8.42793312
27 xnor2_1_Y_020:26 xnor2_1_Y_020:27 8.42793312
28 xnor2_1_Y_020:27 xnor2_1_Y_020:28 8.42793312
29 xnor2_1_Y_020:28 xnor2_1_Y_020:29 8.42793312
30 xnor2_1_Y_020:29 xnor2_1_Y_020:30 8.42793312
31 xnor2_1_Y_020:30 u1:A 0
32 xnor2_1_Y_020:20 xnor2_1_Y_020:31 8.42793312
33 xnor2_1_Y_020:31 xnor2_1_Y_020:32 8.42793312
34 xnor2_1_Y_020:32 xnor2_1_Y_020:33 8.42793312
35 xnor2_1_Y_020:33 xnor2_1_Y_020:34 8.42793312
36 xnor2_1_Y_020:34 xnor2_1_Y_020:35 8.42793312
37 xnor2_1_Y_020:35 xnor2_1_Y_020:36 8.42793312
38 xnor2_1_Y_020:36 xnor2_1_Y_020:37 8.42793312
39 xnor2_1_Y_020:37 xnor2_1_Y_020:38 8.42793312
40 xnor2_1_Y_020:38 xnor2_1_Y_020:39 8.42793312
41 xnor2_1_Y_020:39 xnor2_1_Y_020:40 8.42793312
42 xnor2_1_Y_020:40 u2:B 0
*END
