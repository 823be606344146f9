// Written by abceff nets -seed 1
// Case net xnor2_1_Y_025: xnor2_1 Y driving a chain of fanout 2 in li1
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

*D_NET xnor2_1_Y_025 39.7743312
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_025:1 0.432329687
2 xnor2_1_Y_025:2 0.864659375
3 xnor2_1_Y_025:3 0.864659375
4 xnor2_1_Y_025:4 0.864659375
5 xnor2_1_Y_025:5 0.864659375
6 xnor2_1_Y_025:6 0.864659375
7 xnor2_1_Y_025:7 0.864659375
8 xnor2_1_Y_025:8 0.864659375
9 xnor2_1_Y_025:9 0.864659375
10 xnor2_1_Y_025:10 0.864659375
11 xnor2_1_Y_025:11 0.864659375
12 xnor2_1_Y_025:12 0.864659375
13 xnor2_1_Y_025:13 0.864659375
14 xnor2_1_Y_025:14 0.864659375
15 xnor2_1_Y_025:15 0.864659375
16 xnor2_1_Y_025:16 0.864659375
17 xnor2_1_Y_025:17 0.864659375
18 xnor2_1_Y_025:18 0.864659375
19 xnor2_1_Y_025:19 0.864659375
20 xnor2_1_Y_025:20 0.864659375
21 xnor2_1_Y_025:21 0.864659375
22 xnor2_1_Y_025:22 0.864659375
23 xnor2_1_Y_025:23 0.864659375
24 xnor2_1_Y_025:24 0.864659375
25 xnor2_1_Y_025:25 0.864659375
26 xnor2_1_Y_025:26 0.864659375
27 xnor2_1_Y_025:27 0.864659375
28 xnor2_1_Y_025:28 0.864659375
29 xnor2_1_Y_025:29 0.864659375
30 xnor2_1_Y_025:30 0.864659375
31 xnor2_1_Y_025:31 0.864659375
32 xnor2_1_Y_025:32 0.864659375
33 xnor2_1_Y_025:33 0.864659375
34 xnor2_1_Y_025:34 0.864659375
35 xnor2_1_Y_025:35 0.864659375
36 xnor2_1_Y_025:36 0.864659375
37 xnor2_1_Y_025:37 0.864659375
38 xnor2_1_Y_025:38 0.864659375
39 xnor2_1_Y_025:39 0.864659375
40 xnor2_1_Y_025:40 0.864659375
41 xnor2_1_Y_025:41 0.864659375
42 xnor2_1_Y_025:42 0.864659375
43 xnor2_1_Y_025:43 0.864659375
44 xnor2_1_Y_025:44 0.864659375
45 xnor2_1_Y_025:45 0.864659375
46 xnor2_1_Y_025:46 0.864659375
47 xnor2_1_Y_025:47 0.432329687
*RES
1 u0:Y xnor2_1_Y_025:1 0
2 xnor2_1_Y_025:1 xnor2_1_Y_025:2 742.500982
3 xnor2_1_Y_025:2 xnor2_1_Y_025:3 742.500982
4 xnor2_1_Y_025:3 xnor2_1_Y_025:4 742.500982
5 xnor2_1_Y_025:4 xnor2_1_Y_025:5 742.500982
6 xnor2_1_Y_025:5 xnor2_1_Y_025:6 742.500982
7 xnor2_1_Y_025:6 xnor2_1_Y_025:7 742.500982
8 xnor2_1_Y_025:7 xnor2_1_Y_025:8 742.500982
9 xnor2_1_Y_025:8 xnor2_1_Y_025:9 742.500982
10 xnor2_1_Y_025:9 xnor2_1_Y_025:10 742.500982
11 xnor2_1_Y_025:10 xnor2_1_Y_025:11 742.500982
12 xnor2_1_Y_025:11 xnor2_1_Y_025:12 742.500982
13 xnor2_1_Y_025:12 xnor2_1_Y_025:13 742.500982
14 xnor2_1_Y_025:13 xnor2_1_Y_025:14 742.500982
15 xnor2_1_Y_025:14 xnor2_1_Y_025:15 742.500982
16 xnor2_1_Y_025:15 xnor2_1_Y_025:16 742.500982
17 xnor2_1_Y_025:16 xnor2_1_Y_025:17 742.500982
18 xnor2_1_Y_025:17 xnor2_1_Y_025:18 742.500982
19 xnor2_1_Y_025:18 xnor2_1_Y_025:19 742.500982
20 xnor2_1_Y_025:19 xnor2_1_Y_025:20 742.500982
21 xnor2_1_Y_025:20 xnor2_1_Y_025:21 742.500982
22 xnor2_1_Y_025:21 xnor2_1_Y_025:22 742.500982
23 xnor2_1_Y_025:22 xnor2_1_Y_025:23 742.500982
24 xnor2_1_Y_025:23 xnor2_1_Y_025:24 742.500982
25 xnor2_1_Y_025:24 u1:A 0
26 xnor2_1_Y_025:24 xnor2_1_Y_025:25 742.500982
27 xnor2_1_Y_025:25 xnor2_1_Y_025:26 742.500982
28 xnor2_1_Y_025:26 xnor2_1_Y_025:27 742.500982
29 xnor2_1_Y_025:27 xnor2_1_Y_025:28 742.500982
30 xnor2_1_Y_025:28 xnor2_1_Y_025:29 742.500982
31 xnor2_1_Y_025:29 xnor2_1_Y_025:30 742.500982
32 xnor2_1_Y_025:30 xnor2_1_Y_025:31 742.500982
33 xnor2_1_Y_025:31 xnor2_1_Y_025:32 742.500982
34 xnor2_1_Y_025:32 xnor2_1_Y_025:33 742.500982
35 xnor2_1_Y_025:33 xnor2_1_Y_025:34 742.500982
36 xnor2_1_Y_025:34 xnor2_1_Y_025:35 742.500982
37 xnor2_1_Y_025:35 xnor2_1_Y_025:36 742.500982
38 xnor2_1_Y_025:36 xnor2_1_Y_025:37 742.500982
39 xnor2_1_Y_025:37 xnor2_1_Y_025:38 742.500982
40 xnor2_1_Y_025:38 xnor2_1_Y_025:39 742.500982
41 xnor2_1_Y_025:39 xnor2_1_Y_025:40 742.500982
42 xnor2_1_Y_025:40 xnor2_1_Y_025:41 742.500982
43 xnor2_1_Y_025:41 xnor2_1_Y_025:42 742.500982
44 xnor2_1_Y_025:42 xnor2_1_Y_025:43 742.500982
45 xnor2_1_Y_025:43 xnor2_1_Y_025:44 742.500982
46 xnor2_1_Y_025:44 xnor2_1_Y_025:45 742.500982
47 xnor2_1_Y_025:45 xnor2_1_Y_025:46 742.500982
48 xnor2_1_Y_025:46 xnor2_1_Y_025:47 742.500982
49 xnor2_1_Y_025:47 u2:B 0
*END
