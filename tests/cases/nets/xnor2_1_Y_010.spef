// Written by abceff nets -seed 1
// Case net xnor2_1_Y_010: xnor2_1 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_010"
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

*D_NET xnor2_1_Y_010 48.4017231
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 xnor2_1_Y_010:1 0.432158242
2 xnor2_1_Y_010:2 0.864316484
3 xnor2_1_Y_010:3 0.864316484
4 xnor2_1_Y_010:4 0.864316484
5 xnor2_1_Y_010:5 0.864316484
6 xnor2_1_Y_010:6 0.864316484
7 xnor2_1_Y_010:7 0.864316484
8 xnor2_1_Y_010:8 0.864316484
9 xnor2_1_Y_010:9 0.864316484
10 xnor2_1_Y_010:10 0.864316484
11 xnor2_1_Y_010:11 0.864316484
12 xnor2_1_Y_010:12 0.864316484
13 xnor2_1_Y_010:13 0.864316484
14 xnor2_1_Y_010:14 0.864316484
15 xnor2_1_Y_010:15 0.864316484
16 xnor2_1_Y_010:16 0.864316484
17 xnor2_1_Y_010:17 0.864316484
18 xnor2_1_Y_010:18 0.864316484
19 xnor2_1_Y_010:19 0.864316484
20 xnor2_1_Y_010:20 0.864316484
21 xnor2_1_Y_010:21 0.864316484
22 xnor2_1_Y_010:22 0.864316484
23 xnor2_1_Y_010:23 0.864316484
24 xnor2_1_Y_010:24 0.864316484
25 xnor2_1_Y_010:25 0.864316484
26 xnor2_1_Y_010:26 0.864316484
27 xnor2_1_Y_010:27 0.864316484
28 xnor2_1_Y_010:28 0.864316484
29 xnor2_1_Y_010:29 0.864316484
30 xnor2_1_Y_010:30 0.864316484
31 xnor2_1_Y_010:31 0.864316484
32 xnor2_1_Y_010:32 0.864316484
33 xnor2_1_Y_010:33 0.864316484
34 xnor2_1_Y_010:34 0.864316484
35 xnor2_1_Y_010:35 0.864316484
36 xnor2_1_Y_010:36 0.864316484
37 xnor2_1_Y_010:37 0.864316484
38 xnor2_1_Y_010:38 0.864316484
39 xnor2_1_Y_010:39 0.864316484
40 xnor2_1_Y_010:40 0.864316484
41 xnor2_1_Y_010:41 0.864316484
42 xnor2_1_Y_010:42 0.864316484
43 xnor2_1_Y_010:43 0.864316484
44 xnor2_1_Y_010:44 0.864316484
45 xnor2_1_Y_010:45 0.864316484
46 xnor2_1_Y_010:46 0.864316484
47 xnor2_1_Y_010:47 0.864316484
48 xnor2_1_Y_010:48 0.864316484
49 xnor2_1_Y_010:49 0.864316484
50 xnor2_1_Y_010:50 0.864316484
51 xnor2_1_Y_010:51 0.864316484
52 xnor2_1_Y_010:52 0.864316484
53 xnor2_1_Y_010:53 0.864316484
54 xnor2_1_Y_010:54 0.864316484
55 xnor2_1_Y_010:55 0.864316484
56 xnor2_1_Y_010:56 0.864316484
57 xnor2_1_Y_010:57 0.432158242
*RES
1 u0:Y xnor2_1_Y_010:1 0
2 xnor2_1_Y_010:1 xnor2_1_Y_010:2 742.206534
3 xnor2_1_Y_010:2 xnor2_1_Y_010:3 742.206534
4 xnor2_1_Y_010:3 xnor2_1_Y_010:4 742.206534
5 xnor2_1_Y_010:4 xnor2_1_Y_010:5 742.206534
6 xnor2_1_Y_010:5 xnor2_1_Y_010:6 742.206534
7 xnor2_1_Y_010:6 xnor2_1_Y_010:7 742.206534
8 xnor2_1_Y_010:7 xnor2_1_Y_010:8 742.206534
9 xnor2_1_Y_010:8 xnor2_1_Y_010:9 742.206534
10 xnor2_1_Y_010:9 xnor2_1_Y_010:10 742.206534
11 xnor2_1_Y_010:10 xnor2_1_Y_010:11 742.206534
12 xnor2_1_Y_010:11 xnor2_1_Y_010:12 742.206534
13 xnor2_1_Y_010:12 xnor2_1_Y_010:13 742.206534
14 xnor2_1_Y_010:13 xnor2_1_Y_010:14 742.206534
15 xnor2_1_Y_010:14 xnor2_1_Y_010:15 742.206534
16 xnor2_1_Y_010:15 xnor2_1_Y_010:16 742.206534
17 xnor2_1_Y_010:16 xnor2_1_Y_010:17 742.206534
18 xnor2_1_Y_010:17 xnor2_1_Y_010:18 742.206534
19 xnor2_1_Y_010:18 xnor2_1_Y_010:19 742.206534
20 xnor2_1_Y_010:19 xnor2_1_Y_010:20 742.206534
21 xnor2_1_Y_010:20 xnor2_1_Y_010:21 742.206534
22 xnor2_1_Y_010:21 xnor2_1_Y_010:22 742.206534
23 xnor2_1_Y_010:22 xnor2_1_Y_010:23 742.206534
24 xnor2_1_Y_010:23 xnor2_1_Y_010:24 742.206534
25 xnor2_1_Y_010:24 xnor2_1_Y_010:25 742.206534
26 xnor2_1_Y_010:25 xnor2_1_Y_010:26 742.206534
27 xnor2_1_Y_010:26 xnor2_1_Y_010:27 742.206534
28 xnor2_1_Y_010:27 xnor2_1_Y_010:28 742.206534
29 xnor2_1_Y_010:28 xnor2_1_Y_010:29 742.206534
30 xnor2_1_Y_010:29 u1:B 0
31 xnor2_1_Y_010:29 xnor2_1_Y_010:30 742.206534
32 xnor2_1_Y_010:30 xnor2_1_Y_010:31 742.206534
33 xnor2_1_Y_010:31 xnor2_1_Y_010:32 742.206534
34 xnor2_1_Y_010:32 xnor2_1_Y_010:33 742.206534
35 xnor2_1_Y_010:33 xnor2_1_Y_010:34 742.206534
36 xnor2_1_Y_010:34 xnor2_1_Y_010:35 742.206534
37 xnor2_1_Y_010:35 xnor2_1_Y_010:36 742.206534
38 xnor2_1_Y_010:36 xnor2_1_Y_010:37 742.206534
39 xnor2_1_Y_010:37 xnor2_1_Y_010:38 742.206534
40 xnor2_1_Y_010:38 xnor2_1_Y_010:39 742.206534
41 xnor2_1_Y_010:39 xnor2_1_Y_010:40 742.206534
42 xnor2_1_Y_010:40 xnor2_1_Y_010:41 742.206534
43 xnor2_1_Y_010:41 xnor2_1_Y_010:42 742.206534
44 xnor2_1_Y_010:42 xnor2_1_Y_010:43 742.206534
45 xnor2_1_Y_010:43 xnor2_1_Y_010:44 742.206534
46 xnor2_1_Y_010:44 xnor2_1_Y_010:45 742.206534
47 xnor2_1_Y_010:45 xnor2_1_Y_010:46 742.206534
48 xnor2_1_Y_010:46 xnor2_1_Y_010:47 742.206534
49 xnor2_1_Y_010:47 xnor2_1_Y_010:48 742.206534
50 xnor2_1_Y_010:48 xnor2_1_Y_010:49 742.206534
51 xnor2_1_Y_010:49 xnor2_1_Y_010:50 742.206534
52 xnor2_1_Y_010:50 xnor2_1_Y_010:51 742.206534
53 xnor2_1_Y_010:51 xnor2_1_Y_010:52 742.206534
54 xnor2_1_Y_010:52 xnor2_1_Y_010:53 742.206534
55 xnor2_1_Y_010:53 xnor2_1_Y_010:54 742.206534
56 xnor2_1_Y_010:54 xnor2_1_Y_010:55 742.206534
57 xnor2_1_Y_010:55 xnor2_1_Y_010:56 742.206534
58 xnor2_1_Y_010:56 xnor2_1_Y_010:57 742.206534
59 xnor2_1_Y_010:57 u2:C 0
*END
