// Written by abceff nets -seed 1
// Case net fa_1_SUM_021: fa_1 SUM driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_021"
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

*D_NET fa_1_SUM_021 34.5158053
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_021:1 0.431447566
2 fa_1_SUM_021:2 0.862895133
3 fa_1_SUM_021:3 0.862895133
4 fa_1_SUM_021:4 0.862895133
5 fa_1_SUM_021:5 0.862895133
6 fa_1_SUM_021:6 0.862895133
7 fa_1_SUM_021:7 0.862895133
8 fa_1_SUM_021:8 0.862895133
9 fa_1_SUM_021:9 0.862895133
10 fa_1_SUM_021:10 0.862895133
11 fa_1_SUM_021:11 0.862895133
12 fa_1_SUM_021:12 0.862895133
13 fa_1_SUM_021:13 0.862895133
14 fa_1_SUM_021:14 0.862895133
15 fa_1_SUM_021:15 0.862895133
16 fa_1_SUM_021:16 0.862895133
17 fa_1_SUM_021:17 0.862895133
18 fa_1_SUM_021:18 0.862895133
19 fa_1_SUM_021:19 0.862895133
20 fa_1_SUM_021:20 0.862895133
21 fa_1_SUM_021:21 0.862895133
22 fa_1_SUM_021:22 0.862895133
23 fa_1_SUM_021:23 0.862895133
24 fa_1_SUM_021:24 0.862895133
25 fa_1_SUM_021:25 0.862895133
26 fa_1_SUM_021:26 0.862895133
27 fa_1_SUM_021:27 0.862895133
28 fa_1_SUM_021:28 0.862895133
29 fa_1_SUM_021:29 0.862895133
30 fa_1_SUM_021:30 0.862895133
31 fa_1_SUM_021:31 0.862895133
32 fa_1_SUM_021:32 0.862895133
33 fa_1_SUM_021:33 0.862895133
34 fa_1_SUM_021:34 0.862895133
35 fa_1_SUM_021:35 0.862895133
36 fa_1_SUM_021:36 0.862895133
37 fa_1_SUM_021:37 0.862895133
38 fa_1_SUM_021:38 0.862895133
39 fa_1_SUM_021:39 0.862895133
40 fa_1_SUM_021:40 0.862895133
41 fa_1_SUM_021:41 0.431447566
*RES
1 u0:SUM fa_1_SUM_021:1 0
2 fa_1_SUM_021:1 fa_1_SUM_021:2 740.985991
3 fa_1_SUM_021:2 fa_1_SUM_021:3 740.985991
4 fa_1_SUM_021:3 fa_1_SUM_021:4 740.985991
5 fa_1_SUM_021:4 fa_1_SUM_021:5 740.985991
6 fa_1_SUM_021:5 fa_1_SUM_021:6 740.985991
7 fa_1_SUM_021:6 fa_1_SUM_021:7 740.985991
8 fa_1_SUM_021:7 fa_1_SUM_021:8 740.985991
9 fa_1_SUM_021:8 fa_1_SUM_021:9 740.985991
10 fa_1_SUM_021:9 fa_1_SUM_021:10 740.985991
11 fa_1_SUM_021:10 fa_1_SUM_021:11 740.985991
12 fa_1_SUM_021:11 fa_1_SUM_021:12 740.985991
13 fa_1_SUM_021:12 fa_1_SUM_021:13 740.985991
14 fa_1_SUM_021:13 fa_1_SUM_021:14 740.985991
15 fa_1_SUM_021:14 fa_1_SUM_021:15 740.985991
16 fa_1_SUM_021:15 fa_1_SUM_021:16 740.985991
17 fa_1_SUM_021:16 fa_1_SUM_021:17 740.985991
18 fa_1_SUM_021:17 fa_1_SUM_021:18 740.985991
19 fa_1_SUM_021:18 fa_1_SUM_021:19 740.985991
20 fa_1_SUM_021:19 fa_1_SUM_021:20 740.985991
21 fa_1_SUM_021:20 fa_1_SUM_021:21 740.985991
22 fa_1_SUM_021:21 fa_1_SUM_021:22 740.985991
23 fa_1_SUM_021:22 fa_1_SUM_021:23 740.985991
24 fa_1_SUM_021:23 fa_1_SUM_021:24 740.985991
25 fa_1_SUM_021:24 fa_1_SUM_021:25 740.985991
26 fa_1_SUM_021:25 fa_1_SUM_021:26 740.985991
27 fa_1_SUM_021:26 fa_1_SUM_021:27 740.985991
28 fa_1_SUM_021:27 fa_1_SUM_021:28 740.985991
29 fa_1_SUM_021:28 fa_1_SUM_021:29 740.985991
30 fa_1_SUM_021:29 fa_1_SUM_021:30 740.985991
31 fa_1_SUM_021:30 fa_1_SUM_021:31 740.985991
32 fa_1_SUM_021:31 fa_1_SUM_021:32 740.985991
33 fa_1_SUM_021:32 fa_1_SUM_021:33 740.985991
34 fa_1_SUM_021:33 fa_1_SUM_021:34 740.985991
35 fa_1_SUM_021:34 fa_1_SUM_021:35 740.985991
36 fa_1_SUM_021:35 fa_1_SUM_021:36 740.985991
37 fa_1_SUM_021:36 fa_1_SUM_021:37 740.985991
38 fa_1_SUM_021:37 fa_1_SUM_021:38 740.985991
39 fa_1_SUM_021:38 fa_1_SUM_021:39 740.985991
40 fa_1_SUM_021:39 fa_1_SUM_021:40 740.985991
41 fa_1_SUM_021:40 fa_1_SUM_021:41 740.985991
42 fa_1_SUM_021:41 u1:A 0
*END
