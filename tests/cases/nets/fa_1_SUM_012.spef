// Written by abceff nets -seed 1
// Case net fa_1_SUM_012: fa_1 SUM driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_012"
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

*D_NET fa_1_SUM_012 44.8708698
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_012:1 0.415471017
2 fa_1_SUM_012:2 0.830942034
3 fa_1_SUM_012:3 0.830942034
4 fa_1_SUM_012:4 0.830942034
5 fa_1_SUM_012:5 0.830942034
6 fa_1_SUM_012:6 0.830942034
7 fa_1_SUM_012:7 0.830942034
8 fa_1_SUM_012:8 0.830942034
9 fa_1_SUM_012:9 0.830942034
10 fa_1_SUM_012:10 0.830942034
11 fa_1_SUM_012:11 0.830942034
12 fa_1_SUM_012:12 0.830942034
13 fa_1_SUM_012:13 0.830942034
14 fa_1_SUM_012:14 0.830942034
15 fa_1_SUM_012:15 0.830942034
16 fa_1_SUM_012:16 0.830942034
17 fa_1_SUM_012:17 0.830942034
18 fa_1_SUM_012:18 0.830942034
19 fa_1_SUM_012:19 1.24641305
20 fa_1_SUM_012:20 0.830942034
21 fa_1_SUM_012:21 0.830942034
22 fa_1_SUM_012:22 0.830942034
23 fa_1_SUM_012:23 0.830942034
24 fa_1_SUM_012:24 0.830942034
25 fa_1_SUM_012:25 0.830942034
26 fa_1_SUM_012:26 0.830942034
27 fa_1_SUM_012:27 0.830942034
28 fa_1_SUM_012:28 0.415471017
29 fa_1_SUM_012:29 0.830942034
30 fa_1_SUM_012:30 0.830942034
31 fa_1_SUM_012:31 0.830942034
32 fa_1_SUM_012:32 0.830942034
33 fa_1_SUM_012:33 0.830942034
34 fa_1_SUM_012:34 0.830942034
35 fa_1_SUM_012:35 0.830942034
36 fa_1_SUM_012:36 0.830942034
37 fa_1_SUM_012:37 0.830942034
38 fa_1_SUM_012:38 0.830942034
39 fa_1_SUM_012:39 0.830942034
40 fa_1_SUM_012:40 0.830942034
41 fa_1_SUM_012:41 0.830942034
42 fa_1_SUM_012:42 0.830942034
43 fa_1_SUM_012:43 0.830942034
44 fa_1_SUM_012:44 0.830942034
45 fa_1_SUM_012:45 0.830942034
46 fa_1_SUM_012:46 0.830942034
47 fa_1_SUM_012:47 0.830942034
48 fa_1_SUM_012:48 0.830942034
49 fa_1_SUM_012:49 0.830942034
50 fa_1_SUM_012:50 0.830942034
51 fa_1_SUM_012:51 0.830942034
52 fa_1_SUM_012:52 0.830942034
53 fa_1_SUM_012:53 0.830942034
54 fa_1_SUM_012:54 0.830942034
55 fa_1_SUM_012:55 0.415471017
*RES
1 u0:SUM fa_1_SUM_012:1 0
2 fa_1_SUM_012:1 fa_1_SUM_012:2 713.5472
3 fa_1_SUM_012:2 fa_1_SUM_012:3 713.5472
4 fa_1_SUM_012:3 fa_1_SUM_012:4 713.5472
5 fa_1_SUM_012:4 fa_1_SUM_012:5 713.5472
6 fa_1_SUM_012:5 fa_1_SUM_012:6 713.5472
7 fa_1_SUM_012:6 fa_1_SUM_012:7 713.5472
8 fa_1_SUM_012:7 fa_1_SUM_012:8 713.5472
9 fa_1_SUM_012:8 fa_1_SUM_012:9 713.5472
10 fa_1_SUM_012:9 fa_1_SUM_012:10 713.5472
11 fa_1_SUM_012:10 fa_1_SUM_012:11 713.5472
12 fa_1_SUM_012:11 fa_1_SUM_012:12 713.5472
13 fa_1_SUM_012:12 fa_1_SUM_012:13 713.5472
14 fa_1_SUM_012:13 fa_1_SUM_012:14 713.5472
15 fa_1_SUM_012:14 fa_1_SUM_012:15 713.5472
16 fa_1_SUM_012:15 fa_1_SUM_012:16 713.5472
17 fa_1_SUM_012:16 fa_1_SUM_012:17 713.5472
18 fa_1_SUM_012:17 fa_1_SUM_012:18 713.5472
19 fa_1_SUM_012:18 fa_1_SUM_012:19 713.5472
20 fa_1_SUM_012:19 fa_1_SUM_012:20 713.5472
21 fa_1_SUM_012:20 fa_1_SUM_012:21 713.5472
22 fa_1_SUM_012:21 fa_1_SUM_012:22 713.5472
23 fa_1_SUM_012:22 fa_1_SUM_012:23 713.5472
24 fa_1_SUM_012:23 fa_1_SUM_012:24 713.5472
25 fa_1_SUM_012:24 fa_1_SUM_012:25 713.5472
26 fa_1_SUM_012:25 fa_1_SUM_012:26 713.5472
27 fa_1_SUM_012:26 fa_1_SUM_012:27 713.5472
28 fa_1_SUM_012:27 fa_1_SUM_012:28 713.5472
29 fa_1_SUM_012:28 u1:A 0
30 fa_1_SUM_012:19 fa_1_SUM_012:29 713.5472
31 fa_1_SUM_012:29 fa_1_SUM_012:30 713.5472
32 fa_1_SUM_012:30 fa_1_SUM_012:31 713.5472
33 fa_1_SUM_012:31 fa_1_SUM_012:32 713.5472
34 fa_1_SUM_012:32 fa_1_SUM_012:33 713.5472
35 fa_1_SUM_012:33 fa_1_SUM_012:34 713.5472
36 fa_1_SUM_012:34 fa_1_SUM_012:35 713.5472
37 fa_1_SUM_012:35 fa_1_SUM_012:36 713.5472
38 fa_1_SUM_012:36 fa_1_SUM_012:37 713.5472
39 fa_1_SUM_012:37 fa_1_SUM_012:38 713.5472
40 fa_1_SUM_012:38 fa_1_SUM_012:39 713.5472
41 fa_1_SUM_012:39 fa_1_SUM_012:40 713.5472
42 fa_1_SUM_012:40 fa_1_SUM_012:41 713.5472
43 fa_1_SUM_012:41 fa_1_SUM_012:42 713.5472
44 fa_1_SUM_012:42 fa_1_SUM_012:43 713.5472
45 fa_1_SUM_012:43 fa_1_SUM_012:44 713.5472
46 fa_1_SUM_012:44 fa_1_SUM_012:45 713.5472
47 fa_1_SUM_012:45 fa_1_SUM_012:46 713.5472
48 fa_1_SUM_012:46 fa_1_SUM_012:47 713.5472
49 fa_1_SUM_012:47 fa_1_SUM_012:48 713.5472
50 fa_1_SUM_012:48 fa_1_SUM_012:49 713.5472
51 fa_1_SUM_012:49 fa_1_SUM_012:50 713.5472
52 fa_1_SUM_012:50 fa_1_SUM_012:51 713.5472
53 fa_1_SUM_012:51 fa_1_SUM_012:52 713.5472
54 fa_1_SUM_012:52 fa_1_SUM_012:53 713.5472
55 fa_1_SUM_012:53 fa_1_SUM_012:54 713.5472
56 fa_1_SUM_012:54 fa_1_SUM_012:55 713.5472
57 fa_1_SUM_012:55 u2:A 0
*END
