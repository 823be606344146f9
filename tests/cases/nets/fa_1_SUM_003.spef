// Written by abceff nets -seed 1
// Case net fa_1_SUM_003: fa_1 SUM driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_003"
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

*D_NET fa_1_SUM_003 26.8464173
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_003:1 0.41947527
2 fa_1_SUM_003:2 0.83895054
3 fa_1_SUM_003:3 0.83895054
4 fa_1_SUM_003:4 0.83895054
5 fa_1_SUM_003:5 0.83895054
6 fa_1_SUM_003:6 0.83895054
7 fa_1_SUM_003:7 0.83895054
8 fa_1_SUM_003:8 0.83895054
9 fa_1_SUM_003:9 0.83895054
10 fa_1_SUM_003:10 0.83895054
11 fa_1_SUM_003:11 0.83895054
12 fa_1_SUM_003:12 0.83895054
13 fa_1_SUM_003:13 0.83895054
14 fa_1_SUM_003:14 0.83895054
15 fa_1_SUM_003:15 0.83895054
16 fa_1_SUM_003:16 0.83895054
17 fa_1_SUM_003:17 1.25842581
18 fa_1_SUM_003:18 0.83895054
19 fa_1_SUM_003:19 0.83895054
20 fa_1_SUM_003:20 0.83895054
21 fa_1_SUM_003:21 0.83895054
22 fa_1_SUM_003:22 0.83895054
23 fa_1_SUM_003:23 0.83895054
24 fa_1_SUM_003:24 0.83895054
25 fa_1_SUM_003:25 0.41947527
26 fa_1_SUM_003:26 0.83895054
27 fa_1_SUM_003:27 0.83895054
28 fa_1_SUM_003:28 0.83895054
29 fa_1_SUM_003:29 0.83895054
30 fa_1_SUM_003:30 0.83895054
31 fa_1_SUM_003:31 0.83895054
32 fa_1_SUM_003:32 0.83895054
33 fa_1_SUM_003:33 0.41947527
*RES
1 u0:SUM fa_1_SUM_003:1 0
2 fa_1_SUM_003:1 fa_1_SUM_003:2 8.83923385
3 fa_1_SUM_003:2 fa_1_SUM_003:3 8.83923385
4 fa_1_SUM_003:3 fa_1_SUM_003:4 8.83923385
5 fa_1_SUM_003:4 fa_1_SUM_003:5 8.83923385
6 fa_1_SUM_003:5 fa_1_SUM_003:6 8.83923385
7 fa_1_SUM_003:6 fa_1_SUM_003:7 8.83923385
8 fa_1_SUM_003:7 fa_1_SUM_003:8 8.83923385
9 fa_1_SUM_003:8 fa_1_SUM_003:9 8.83923385
10 fa_1_SUM_003:9 fa_1_SUM_003:10 8.83923385
11 fa_1_SUM_003:10 fa_1_SUM_003:11 8.83923385
12 fa_1_SUM_003:11 fa_1_SUM_003:12 8.83923385
13 fa_1_SUM_003:12 fa_1_SUM_003:13 8.83923385
14 fa_1_SUM_003:13 fa_1_SUM_003:14 8.83923385
15 fa_1_SUM_003:14 fa_1_SUM_003:15 8.83923385
16 fa_1_SUM_003:15 fa_1_SUM_003:16 8.83923385
17 fa_1_SUM_003:16 fa_1_SUM_003:17 8.83923385
18 fa_1_SUM_003:17 fa_1_SUM_003:18 8.83923385
19 fa_1_SUM_003:18 fa_1_SUM_003:19 8.83923385
20 fa_1_SUM_003:19 fa_1_SUM_003:20 8.83923385
21 fa_1_SUM_003:20 fa_1_SUM_003:21 8.83923385
22 fa_1_SUM_003:21 fa_1_SUM_003:22 8.83923385
23 fa_1_SUM_003:22 fa_1_SUM_003:23 8.83923385
24 fa_1_SUM_003:23 fa_1_SUM_003:24 8.83923385
25 fa_1_SUM_003:24 fa_1_SUM_003:25 8.83923385
26 fa_1_SUM_003:25 u1:A 0
27 fa_1_SUM_003:17 fa_1_SUM_003:26 8.83923385
28 fa_1_SUM_003:26 fa_1_SUM_003:27 8.83923385
29 fa_1_SUM_003:27 fa_1_SUM_003:28 8.83923385
30 fa_1_SUM_003:28 fa_1_SUM_003:29 8.83923385
31 fa_1_SUM_003:29 fa_1_SUM_003:30 8.83923385
32 fa_1_SUM_003:30 fa_1_SUM_003:31 8.83923385
33 fa_1_SUM_003:31 fa_1_SUM_003:32 8.83923385
34 fa_1_SUM_003:32 fa_1_SUM_003:33 8.83923385
35 fa_1_SUM_003:33 u2:A 0
*END
