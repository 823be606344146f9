// Written by abceff nets -seed 1
// Case net fa_1_COUT_007: fa_1 COUT driving a star of fanout 3 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_007"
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

*D_NET fa_1_COUT_007 42.4290534
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_007:1 1.24791333
2 fa_1_COUT_007:2 0.831942223
3 fa_1_COUT_007:3 0.831942223
4 fa_1_COUT_007:4 0.831942223
5 fa_1_COUT_007:5 0.831942223
6 fa_1_COUT_007:6 0.831942223
7 fa_1_COUT_007:7 0.831942223
8 fa_1_COUT_007:8 0.831942223
9 fa_1_COUT_007:9 0.831942223
10 fa_1_COUT_007:10 0.831942223
11 fa_1_COUT_007:11 0.831942223
12 fa_1_COUT_007:12 0.831942223
13 fa_1_COUT_007:13 0.831942223
14 fa_1_COUT_007:14 0.831942223
15 fa_1_COUT_007:15 0.831942223
16 fa_1_COUT_007:16 0.831942223
17 fa_1_COUT_007:17 0.831942223
18 fa_1_COUT_007:18 0.415971112
19 fa_1_COUT_007:19 0.831942223
20 fa_1_COUT_007:20 0.831942223
21 fa_1_COUT_007:21 0.831942223
22 fa_1_COUT_007:22 0.831942223
23 fa_1_COUT_007:23 0.831942223
24 fa_1_COUT_007:24 0.831942223
25 fa_1_COUT_007:25 0.831942223
26 fa_1_COUT_007:26 0.831942223
27 fa_1_COUT_007:27 0.831942223
28 fa_1_COUT_007:28 0.831942223
29 fa_1_COUT_007:29 0.831942223
30 fa_1_COUT_007:30 0.831942223
31 fa_1_COUT_007:31 0.831942223
32 fa_1_COUT_007:32 0.831942223
33 fa_1_COUT_007:33 0.831942223
34 fa_1_COUT_007:34 0.831942223
35 fa_1_COUT_007:35 0.415971112
36 fa_1_COUT_007:36 0.831942223
37 fa_1_COUT_007:37 0.831942223
38 fa_1_COUT_007:38 0.831942223
39 fa_1_COUT_007:39 0.831942223
40 fa_1_COUT_007:40 0.831942223
41 fa_1_COUT_007:41 0.831942223
42 fa_1_COUT_007:42 0.831942223
43 fa_1_COUT_007:43 0.831942223
44 fa_1_COUT_007:44 0.831942223
45 fa_1_COUT_007:45 0.831942223
46 fa_1_COUT_007:46 0.831942223
47 fa_1_COUT_007:47 0.831942223
48 fa_1_COUT_007:48 0.831942223
49 fa_1_COUT_007:49 0.831942223
50 fa_1_COUT_007:50 0.831942223
51 fa_1_COUT_007:51 0.831942223
52 fa_1_COUT_007:52 0.415971112
*RES
1 u0:COUT fa_1_COUT_007:1 0
2 fa_1_COUT_007:1 fa_1_COUT_007:2 714.406084
3 fa_1_COUT_007:2 fa_1_COUT_007:3 714.406084
4 fa_1_COUT_007:3 fa_1_COUT_007:4 714.406084
5 fa_1_COUT_007:4 fa_1_COUT_007:5 714.406084
6 fa_1_COUT_007:5 fa_1_COUT_007:6 714.406084
7 fa_1_COUT_007:6 fa_1_COUT_007:7 714.406084
8 fa_1_COUT_007:7 fa_1_COUT_007:8 714.406084
9 fa_1_COUT_007:8 fa_1_COUT_007:9 714.406084
10 fa_1_COUT_007:9 fa_1_COUT_007:10 714.406084
11 fa_1_COUT_007:10 fa_1_COUT_007:11 714.406084
12 fa_1_COUT_007:11 fa_1_COUT_007:12 714.406084
13 fa_1_COUT_007:12 fa_1_COUT_007:13 714.406084
14 fa_1_COUT_007:13 fa_1_COUT_007:14 714.406084
15 fa_1_COUT_007:14 fa_1_COUT_007:15 714.406084
16 fa_1_COUT_007:15 fa_1_COUT_007:16 714.406084
17 fa_1_COUT_007:16 fa_1_COUT_007:17 714.406084
18 fa_1_COUT_007:17 fa_1_COUT_007:18 714.406084
19 fa_1_COUT_007:18 u1:B 0
20 fa_1_COUT_007:1 fa_1_COUT_007:19 714.406084
21 fa_1_COUT_007:19 fa_1_COUT_007:20 714.406084
22 fa_1_COUT_007:20 fa_1_COUT_007:21 714.406084
23 fa_1_COUT_007:21 fa_1_COUT_007:22 714.406084
24 fa_1_COUT_007:22 fa_1_COUT_007:23 714.406084
25 fa_1_COUT_007:23 fa_1_COUT_007:24 714.406084
26 fa_1_COUT_007:24 fa_1_COUT_007:25 714.406084
27 fa_1_COUT_007:25 fa_1_COUT_007:26 714.406084
28 fa_1_COUT_007:26 fa_1_COUT_007:27 714.406084
29 fa_1_COUT_007:27 fa_1_COUT_007:28 714.406084
30 fa_1_COUT_007:28 fa_1_COUT_007:29 714.406084
31 fa_1_COUT_007:29 fa_1_COUT_007:30 714.406084
32 fa_1_COUT_007:30 fa_1_COUT_007:31 714.406084
33 fa_1_COUT_007:31 fa_1_COUT_007:32 714.406084
34 fa_1_COUT_007:32 fa_1_COUT_007:33 714.406084
35 fa_1_COUT_007:33 fa_1_COUT_007:34 714.406084
36 fa_1_COUT_007:34 fa_1_COUT_007:35 714.406084
37 fa_1_COUT_007:35 u2:B 0
38 fa_1_COUT_007:1 fa_1_COUT_007:36 714.406084
39 fa_1_COUT_007:36 fa_1_COUT_007:37 714.406084
40 fa_1_COUT_007:37 fa_1_COUT_007:38 714.406084
41 fa_1_COUT_007:38 fa_1_COUT_007:39 714.406084
42 fa_1_COUT_007:39 fa_1_COUT_007:40 714.406084
43 fa_1_COUT_007:40 fa_1_COUT_007:41 714.406084
44 fa_1_COUT_007:41 fa_1_COUT_007:42 714.406084
45 fa_1_COUT_007:42 fa_1_COUT_007:43 714.406084
46 fa_1_COUT_007:43 fa_1_COUT_007:44 714.406084
47 fa_1_COUT_007:44 fa_1_COUT_007:45 714.406084
48 fa_1_COUT_007:45 fa_1_COUT_007:46 714.406084
49 fa_1_COUT_007:46 fa_1_COUT_007:47 714.406084
50 fa_1_COUT_007:47 fa_1_COUT_007:48 714.406084
51 fa_1_COUT_007:48 fa_1_COUT_007:49 714.406084
52 fa_1_COUT_007:49 fa_1_COUT_007:50 714.406084
53 fa_1_COUT_007:50 fa_1_COUT_007:51 714.406084
54 fa_1_COUT_007:51 fa_1_COUT_007:52 714.406084
55 fa_1_COUT_007:52 u3:A 0
*END
