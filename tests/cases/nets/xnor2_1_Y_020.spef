// Written by abceff nets -seed 1
// Case net xnor2_1_Y_020: xnor2_1 Y driving a comb of fanout 1 in met2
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

*D_NET xnor2_1_Y_020 29.1202436
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_020:1 0.388269914
2 xnor2_1_Y_020:2 0.776539828
3 xnor2_1_Y_020:3 0.776539828
4 xnor2_1_Y_020:4 0.776539828
5 xnor2_1_Y_020:5 0.776539828
6 xnor2_1_Y_020:6 0.776539828
7 xnor2_1_Y_020:7 0.776539828
8 xnor2_1_Y_020:8 0.776539828
9 xnor2_1_Y_020:9 0.776539828
10 xnor2_1_Y_020:10 0.776539828
11 xnor2_1_Y_020:11 0.776539828
12 xnor2_1_Y_020:12 0.776539828
13 xnor2_1_Y_020:13 0.776539828
14 xnor2_1_Y_020:14 0.776539828
15 xnor2_1_Y_020:15 0.776539828
16 xnor2_1_Y_020:16 0.776539828
17 xnor2_1_Y_020:17 0.776539828
18 xnor2_1_Y_020:18 0.776539828
19 xnor2_1_Y_020:19 0.776539828
20 xnor2_1_Y_020:20 0.776539828
21 xnor2_1_Y_020:21 0.776539828
22 xnor2_1_Y_020:22 0.776539828
23 xnor2_1_Y_020:23 0.776539828
24 xnor2_1_Y_020:24 0.776539828
25 xnor2_1_Y_020:25 0.776539828
26 xnor2_1_Y_020:26 0.776539828
27 xnor2_1_Y_020:27 0.776539828
28 xnor2_1_Y_020:28 0.776539828
29 xnor2_1_Y_020:29 0.776539828
30 xnor2_1_Y_020:30 0.776539828
31 xnor2_1_Y_020:31 0.752272959
32 xnor2_1_Y_020:32 0.728006089
33 xnor2_1_Y_020:33 0.728006089
34 xnor2_1_Y_020:34 0.728006089
35 xnor2_1_Y_020:35 0.728006089
36 xnor2_1_Y_020:36 0.728006089
37 xnor2_1_Y_020:37 0.728006089
38 xnor2_1_Y_020:38 0.728006089
39 xnor2_1_Y_020:39 0.364003044
*RES
1 u0:Y xnor2_1_Y_020:1 0
2 xnor2_1_Y_020:1 xnor2_1_Y_020:2 8.90152557
3 xnor2_1_Y_020:2 xnor2_1_Y_020:3 8.90152557
4 xnor2_1_Y_020:3 xnor2_1_Y_020:4 8.90152557
5 xnor2_1_Y_020:4 xnor2_1_Y_020:5 8.90152557
6 xnor2_1_Y_020:5 xnor2_1_Y_020:6 8.90152557
7 xnor2_1_Y_020:6 xnor2_1_Y_020:7 8.90152557
8 xnor2_1_Y_020:7 xnor2_1_Y_020:8 8.90152557
9 xnor2_1_Y_020:8 xnor2_1_Y_020:9 8.90152557
10 xnor2_1_Y_020:9 xnor2_1_Y_020:10 8.90152557
11 xnor2_1_Y_020:10 xnor2_1_Y_020:11 8.90152557
12 xnor2_1_Y_020:11 xnor2_1_Y_020:12 8.90152557
13 xnor2_1_Y_020:12 xnor2_1_Y_020:13 8.90152557
14 xnor2_1_Y_020:13 xnor2_1_Y_020:14 8.90152557
15 xnor2_1_Y_020:14 xnor2_1_Y_020:15 8.90152557
16 xnor2_1_Y_020:15 xnor2_1_Y_020:16 8.90152557
17 xnor2_1_Y_020:16 xnor2_1_Y_020:17 8.90152557
18 xnor2_1_Y_020:17 xnor2_1_Y_020:18 8.90152557
19 xnor2_1_Y_020:18 xnor2_1_Y_020:19 8.90152557
20 xnor2_1_Y_020:19 xnor2_1_Y_020:20 8.90152557
21 xnor2_1_Y_020:20 xnor2_1_Y_020:21 8.90152557
22 xnor2_1_Y_020:21 xnor2_1_Y_020:22 8.90152557
23 xnor2_1_Y_020:22 xnor2_1_Y_020:23 8.90152557
24 xnor2_1_Y_020:23 xnor2_1_Y_020:24 8.90152557
25 xnor2_1_Y_020:24 xnor2_1_Y_020:25 8.90152557
26 xnor2_1_Y_020:25 xnor2_1_Y_020:26 8.90152557
27 xnor2_1_Y_020:26 xnor2_1_Y_020:27 8.90152557
28 xnor2_1_Y_020:27 xnor2_1_Y_020:28 8.90152557
29 xnor2_1_Y_020:28 xnor2_1_Y_020:29 8.90152557
30 xnor2_1_Y_020:29 xnor2_1_Y_020:30 8.90152557
31 xnor2_1_Y_020:30 xnor2_1_Y_020:31 8.90152557
32 xnor2_1_Y_020:31 xnor2_1_Y_020:32 8.34518022
33 xnor2_1_Y_020:32 xnor2_1_Y_020:33 8.34518022
34 xnor2_1_Y_020:33 xnor2_1_Y_020:34 8.34518022
35 xnor2_1_Y_020:34 xnor2_1_Y_020:35 8.34518022
36 xnor2_1_Y_020:35 xnor2_1_Y_020:36 8.34518022
37 xnor2_1_Y_020:36 xnor2_1_Y_020:37 8.34518022
38 xnor2_1_Y_020:37 xnor2_1_Y_020:38 8.34518022
39 xnor2_1_Y_020:38 xnor2_1_Y_020:39 8.34518022
40 xnor2_1_Y_020:39 u1:B 0
*END
