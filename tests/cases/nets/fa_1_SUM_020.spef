// Written by abceff nets -seed 1
// Case net fa_1_SUM_020: fa_1 SUM driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_020"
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

*D_NET fa_1_SUM_020 41.5229997
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_020:1 0.432531246
2 fa_1_SUM_020:2 0.865062493
3 fa_1_SUM_020:3 0.865062493
4 fa_1_SUM_020:4 0.865062493
5 fa_1_SUM_020:5 0.865062493
6 fa_1_SUM_020:6 0.865062493
7 fa_1_SUM_020:7 0.865062493
8 fa_1_SUM_020:8 0.865062493
9 fa_1_SUM_020:9 0.865062493
10 fa_1_SUM_020:10 0.865062493
11 fa_1_SUM_020:11 0.865062493
12 fa_1_SUM_020:12 0.865062493
13 fa_1_SUM_020:13 0.865062493
14 fa_1_SUM_020:14 0.865062493
15 fa_1_SUM_020:15 0.865062493
16 fa_1_SUM_020:16 0.865062493
17 fa_1_SUM_020:17 0.865062493
18 fa_1_SUM_020:18 0.865062493
19 fa_1_SUM_020:19 0.865062493
20 fa_1_SUM_020:20 0.865062493
21 fa_1_SUM_020:21 0.865062493
22 fa_1_SUM_020:22 0.865062493
23 fa_1_SUM_020:23 0.865062493
24 fa_1_SUM_020:24 0.865062493
25 fa_1_SUM_020:25 1.29759374
26 fa_1_SUM_020:26 0.865062493
27 fa_1_SUM_020:27 0.865062493
28 fa_1_SUM_020:28 0.865062493
29 fa_1_SUM_020:29 0.865062493
30 fa_1_SUM_020:30 0.865062493
31 fa_1_SUM_020:31 0.865062493
32 fa_1_SUM_020:32 0.865062493
33 fa_1_SUM_020:33 0.865062493
34 fa_1_SUM_020:34 0.865062493
35 fa_1_SUM_020:35 0.865062493
36 fa_1_SUM_020:36 0.865062493
37 fa_1_SUM_020:37 0.432531246
38 fa_1_SUM_020:38 0.865062493
39 fa_1_SUM_020:39 0.865062493
40 fa_1_SUM_020:40 0.865062493
41 fa_1_SUM_020:41 0.865062493
42 fa_1_SUM_020:42 0.865062493
43 fa_1_SUM_020:43 0.865062493
44 fa_1_SUM_020:44 0.865062493
45 fa_1_SUM_020:45 0.865062493
46 fa_1_SUM_020:46 0.865062493
47 fa_1_SUM_020:47 0.865062493
48 fa_1_SUM_020:48 0.865062493
49 fa_1_SUM_020:49 0.432531246
*RES
1 u0:SUM fa_1_SUM_020:1 0
2 fa_1_SUM_020:1 fa_1_SUM_020:2 742.847148
3 fa_1_SUM_020:2 fa_1_SUM_020:3 742.847148
4 fa_1_SUM_020:3 fa_1_SUM_020:4 742.847148
5 fa_1_SUM_020:4 fa_1_SUM_020:5 742.847148
6 fa_1_SUM_020:5 fa_1_SUM_020:6 742.847148
7 fa_1_SUM_020:6 fa_1_SUM_020:7 742.847148
8 fa_1_SUM_020:7 fa_1_SUM_020:8 742.847148
9 fa_1_SUM_020:8 fa_1_SUM_020:9 742.847148
10 fa_1_SUM_020:9 fa_1_SUM_020:10 742.847148
11 fa_1_SUM_020:10 fa_1_SUM_020:11 742.847148
12 fa_1_SUM_020:11 fa_1_SUM_020:12 742.847148
13 fa_1_SUM_020:12 fa_1_SUM_020:13 742.847148
14 fa_1_SUM_020:13 fa_1_SUM_020:14 742.847148
15 fa_1_SUM_020:14 fa_1_SUM_020:15 742.847148
16 fa_1_SUM_020:15 fa_1_SUM_020:16 742.847148
17 fa_1_SUM_020:16 fa_1_SUM_020:17 742.847148
18 fa_1_SUM_020:17 fa_1_SUM_020:18 742.847148
19 fa_1_SUM_020:18 fa_1_SUM_020:19 742.847148
20 fa_1_SUM_020:19 fa_1_SUM_020:20 742.847148
21 fa_1_SUM_020:20 fa_1_SUM_020:21 742.847148
22 fa_1_SUM_020:21 fa_1_SUM_020:22 742.847148
23 fa_1_SUM_020:22 fa_1_SUM_020:23 742.847148
24 fa_1_SUM_020:23 fa_1_SUM_020:24 742.847148
25 fa_1_SUM_020:24 fa_1_SUM_020:25 742.847148
26 fa_1_SUM_020:25 fa_1_SUM_020:26 742.847148
27 fa_1_SUM_020:26 fa_1_SUM_020:27 742.847148
28 fa_1_SUM_020:27 fa_1_SUM_020:28 742.847148
29 fa_1_SUM_020:28 fa_1_SUM_020:29 742.847148
30 fa_1_SUM_020:29 fa_1_SUM_020:30 742.847148
31 fa_1_SUM_020:30 fa_1_SUM_020:31 742.847148
32 fa_1_SUM_020:31 fa_1_SUM_020:32 742.847148
33 fa_1_SUM_020:32 fa_1_SUM_020:33 742.847148
34 fa_1_SUM_020:33 fa_1_SUM_020:34 742.847148
35 fa_1_SUM_020:34 fa_1_SUM_020:35 742.847148
36 fa_1_SUM_020:35 fa_1_SUM_020:36 742.847148
37 fa_1_SUM_020:36 fa_1_SUM_020:37 742.847148
38 fa_1_SUM_020:37 u1:B 0
39 fa_1_SUM_020:25 fa_1_SUM_020:38 742.847148
40 fa_1_SUM_020:38 fa_1_SUM_020:39 742.847148
41 fa_1_SUM_020:39 fa_1_SUM_020:40 742.847148
42 fa_1_SUM_020:40 fa_1_SUM_020:41 742.847148
43 fa_1_SUM_020:41 fa_1_SUM_020:42 742.847148
44 fa_1_SUM_020:42 fa_1_SUM_020:43 742.847148
45 fa_1_SUM_020:43 fa_1_SUM_020:44 742.847148
46 fa_1_SUM_020:44 fa_1_SUM_020:45 742.847148
47 fa_1_SUM_020:45 fa_1_SUM_020:46 742.847148
48 fa_1_SUM_020:46 fa_1_SUM_020:47 742.847148
49 fa_1_SUM_020:47 fa_1_SUM_020:48 742.847148
50 fa_1_SUM_020:48 fa_1_SUM_020:49 742.847148
51 fa_1_SUM_020:49 u2:A 0
*END
