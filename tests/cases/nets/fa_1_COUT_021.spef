// Written by abceff nets -seed 1
// Case net fa_1_COUT_021: fa_1 COUT driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_021"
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

*D_NET fa_1_COUT_021 40.3522686
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_021:1 0.420336131
2 fa_1_COUT_021:2 0.840672262
3 fa_1_COUT_021:3 0.840672262
4 fa_1_COUT_021:4 0.840672262
5 fa_1_COUT_021:5 0.840672262
6 fa_1_COUT_021:6 0.840672262
7 fa_1_COUT_021:7 0.840672262
8 fa_1_COUT_021:8 0.840672262
9 fa_1_COUT_021:9 0.840672262
10 fa_1_COUT_021:10 0.840672262
11 fa_1_COUT_021:11 0.840672262
12 fa_1_COUT_021:12 0.840672262
13 fa_1_COUT_021:13 0.840672262
14 fa_1_COUT_021:14 0.840672262
15 fa_1_COUT_021:15 0.840672262
16 fa_1_COUT_021:16 0.840672262
17 fa_1_COUT_021:17 0.840672262
18 fa_1_COUT_021:18 0.840672262
19 fa_1_COUT_021:19 0.840672262
20 fa_1_COUT_021:20 0.840672262
21 fa_1_COUT_021:21 0.840672262
22 fa_1_COUT_021:22 0.840672262
23 fa_1_COUT_021:23 0.840672262
24 fa_1_COUT_021:24 0.840672262
25 fa_1_COUT_021:25 0.840672262
26 fa_1_COUT_021:26 0.840672262
27 fa_1_COUT_021:27 0.840672262
28 fa_1_COUT_021:28 0.840672262
29 fa_1_COUT_021:29 0.840672262
30 fa_1_COUT_021:30 0.840672262
31 fa_1_COUT_021:31 0.840672262
32 fa_1_COUT_021:32 0.840672262
33 fa_1_COUT_021:33 0.840672262
34 fa_1_COUT_021:34 0.840672262
35 fa_1_COUT_021:35 0.840672262
36 fa_1_COUT_021:36 0.840672262
37 fa_1_COUT_021:37 0.840672262
38 fa_1_COUT_021:38 0.840672262
39 fa_1_COUT_021:39 0.840672262
40 fa_1_COUT_021:40 0.840672262
41 fa_1_COUT_021:41 0.840672262
42 fa_1_COUT_021:42 0.840672262
43 fa_1_COUT_021:43 0.840672262
44 fa_1_COUT_021:44 0.840672262
45 fa_1_COUT_021:45 0.840672262
46 fa_1_COUT_021:46 0.840672262
47 fa_1_COUT_021:47 0.840672262
48 fa_1_COUT_021:48 0.840672262
49 fa_1_COUT_021:49 0.420336131
*RES
1 u0:COUT fa_1_COUT_021:1 0
2 fa_1_COUT_021:1 fa_1_COUT_021:2 721.90275
3 fa_1_COUT_021:2 fa_1_COUT_021:3 721.90275
4 fa_1_COUT_021:3 fa_1_COUT_021:4 721.90275
5 fa_1_COUT_021:4 fa_1_COUT_021:5 721.90275
6 fa_1_COUT_021:5 fa_1_COUT_021:6 721.90275
7 fa_1_COUT_021:6 fa_1_COUT_021:7 721.90275
8 fa_1_COUT_021:7 fa_1_COUT_021:8 721.90275
9 fa_1_COUT_021:8 fa_1_COUT_021:9 721.90275
10 fa_1_COUT_021:9 fa_1_COUT_021:10 721.90275
11 fa_1_COUT_021:10 fa_1_COUT_021:11 721.90275
12 fa_1_COUT_021:11 fa_1_COUT_021:12 721.90275
13 fa_1_COUT_021:12 fa_1_COUT_021:13 721.90275
14 fa_1_COUT_021:13 fa_1_COUT_021:14 721.90275
15 fa_1_COUT_021:14 fa_1_COUT_021:15 721.90275
16 fa_1_COUT_021:15 fa_1_COUT_021:16 721.90275
17 fa_1_COUT_021:16 fa_1_COUT_021:17 721.90275
18 fa_1_COUT_021:17 fa_1_COUT_021:18 721.90275
19 fa_1_COUT_021:18 fa_1_COUT_021:19 721.90275
20 fa_1_COUT_021:19 fa_1_COUT_021:20 721.90275
21 fa_1_COUT_021:20 fa_1_COUT_021:21 721.90275
22 fa_1_COUT_021:21 fa_1_COUT_021:22 721.90275
23 fa_1_COUT_021:22 fa_1_COUT_021:23 721.90275
24 fa_1_COUT_021:23 fa_1_COUT_021:24 721.90275
25 fa_1_COUT_021:24 fa_1_COUT_021:25 721.90275
26 fa_1_COUT_021:25 u1:A 0
27 fa_1_COUT_021:25 fa_1_COUT_021:26 721.90275
28 fa_1_COUT_021:26 fa_1_COUT_021:27 721.90275
29 fa_1_COUT_021:27 fa_1_COUT_021:28 721.90275
30 fa_1_COUT_021:28 fa_1_COUT_021:29 721.90275
31 fa_1_COUT_021:29 fa_1_COUT_021:30 721.90275
32 fa_1_COUT_021:30 fa_1_COUT_021:31 721.90275
33 fa_1_COUT_021:31 fa_1_COUT_021:32 721.90275
34 fa_1_COUT_021:32 fa_1_COUT_021:33 721.90275
35 fa_1_COUT_021:33 fa_1_COUT_021:34 721.90275
36 fa_1_COUT_021:34 fa_1_COUT_021:35 721.90275
37 fa_1_COUT_021:35 fa_1_COUT_021:36 721.90275
38 fa_1_COUT_021:36 fa_1_COUT_021:37 721.90275
39 fa_1_COUT_021:37 fa_1_COUT_021:38 721.90275
40 fa_1_COUT_021:38 fa_1_COUT_021:39 721.90275
41 fa_1_COUT_021:39 fa_1_COUT_021:40 721.90275
42 fa_1_COUT_021:40 fa_1_COUT_021:41 721.90275
43 fa_1_COUT_021:41 fa_1_COUT_021:42 721.90275
44 fa_1_COUT_021:42 fa_1_COUT_021:43 721.90275
45 fa_1_COUT_021:43 fa_1_COUT_021:44 721.90275
46 fa_1_COUT_021:44 fa_1_COUT_021:45 721.90275
47 fa_1_COUT_021:45 fa_1_COUT_021:46 721.90275
48 fa_1_COUT_021:46 fa_1_COUT_021:47 721.90275
49 fa_1_COUT_021:47 fa_1_COUT_021:48 721.90275
50 fa_1_COUT_021:48 fa_1_COUT_021:49 721.90275
51 fa_1_COUT_021:49 u2:B 0
*END
