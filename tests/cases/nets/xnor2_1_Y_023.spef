// Written by abceff nets -seed 1
// Case net xnor2_1_Y_023: xnor2_1 Y driving a comb of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_023"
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

*D_NET xnor2_1_Y_023 29.8748587
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_023:1 0.373435733
2 xnor2_1_Y_023:2 0.746871467
3 xnor2_1_Y_023:3 0.746871467
4 xnor2_1_Y_023:4 0.746871467
5 xnor2_1_Y_023:5 0.746871467
6 xnor2_1_Y_023:6 1.1203072
7 xnor2_1_Y_023:7 0.746871467
8 xnor2_1_Y_023:8 0.746871467
9 xnor2_1_Y_023:9 0.746871467
10 xnor2_1_Y_023:10 0.746871467
11 xnor2_1_Y_023:11 0.373435733
12 xnor2_1_Y_023:12 0.746871467
13 xnor2_1_Y_023:13 0.746871467
14 xnor2_1_Y_023:14 0.746871467
15 xnor2_1_Y_023:15 0.746871467
16 xnor2_1_Y_023:16 1.1203072
17 xnor2_1_Y_023:17 0.746871467
18 xnor2_1_Y_023:18 0.746871467
19 xnor2_1_Y_023:19 0.746871467
20 xnor2_1_Y_023:20 0.746871467
21 xnor2_1_Y_023:21 0.373435733
22 xnor2_1_Y_023:22 0.746871467
23 xnor2_1_Y_023:23 0.746871467
24 xnor2_1_Y_023:24 0.746871467
25 xnor2_1_Y_023:25 0.746871467
26 xnor2_1_Y_023:26 1.1203072
27 xnor2_1_Y_023:27 0.746871467
28 xnor2_1_Y_023:28 0.746871467
29 xnor2_1_Y_023:29 0.746871467
30 xnor2_1_Y_023:30 0.746871467
31 xnor2_1_Y_023:31 0.373435733
32 xnor2_1_Y_023:32 0.746871467
33 xnor2_1_Y_023:33 0.746871467
34 xnor2_1_Y_023:34 0.746871467
35 xnor2_1_Y_023:35 0.746871467
36 xnor2_1_Y_023:36 0.746871467
37 xnor2_1_Y_023:37 0.746871467
38 xnor2_1_Y_023:38 0.746871467
39 xnor2_1_Y_023:39 0.746871467
40 xnor2_1_Y_023:40 0.746871467
41 xnor2_1_Y_023:41 0.373435733
*RES
1 u0:Y xnor2_1_Y_023:1 0
2 xnor2_1_Y_023:1 xnor2_1_Y_023:2 641.354057
3 xnor2_1_Y_023:2 xnor2_1_Y_023:3 641.354057
4 xnor2_1_Y_023:3 xnor2_1_Y_023:4 641.354057
5 xnor2_1_Y_023:4 xnor2_1_Y_023:5 641.354057
6 xnor2_1_Y_023:5 xnor2_1_Y_023:6 641.354057
7 xnor2_1_Y_023:6 xnor2_1_Y_023:7 641.354057
8 xnor2_1_Y_023:7 xnor2_1_Y_023:8 641.354057
9 xnor2_1_Y_023:8 xnor2_1_Y_023:9 641.354057
10 xnor2_1_Y_023:9 xnor2_1_Y_023:10 641.354057
11 xnor2_1_Y_023:10 xnor2_1_Y_023:11 641.354057
12 xnor2_1_Y_023:11 u1:B 0
13 xnor2_1_Y_023:6 xnor2_1_Y_023:12 641.354057
14 xnor2_1_Y_023:12 xnor2_1_Y_023:13 641.354057
15 xnor2_1_Y_023:13 xnor2_1_Y_023:14 641.354057
16 xnor2_1_Y_023:14 xnor2_1_Y_023:15 641.354057
17 xnor2_1_Y_023:15 xnor2_1_Y_023:16 641.354057
18 xnor2_1_Y_023:16 xnor2_1_Y_023:17 641.354057
19 xnor2_1_Y_023:17 xnor2_1_Y_023:18 641.354057
20 xnor2_1_Y_023:18 xnor2_1_Y_023:19 641.354057
21 xnor2_1_Y_023:19 xnor2_1_Y_023:20 641.354057
22 xnor2_1_Y_023:20 xnor2_1_Y_023:21 641.354057
23 xnor2_1_Y_023:21 u2:B 0
24 xnor2_1_Y_023:16 xnor2_1_Y_023:22 641.354057
25 xnor2_1_Y_023:22 xnor2_1_Y_023:23 641.354057
26 xnor2_1_Y_023:23 xnor2_1_Y_023:24 641.354057
27 xnor2_1_Y_023:24 xnor2_1_Y_023:25 641.354057
28 xnor2_1_Y_023:25 xnor2_1_Y_023:26 641.354057
29 xnor2_1_Y_023:26 xnor2_1_Y_023:27 641.354057
30 xnor2_1_Y_023:27 xnor2_1_Y_023:28 641.354057
31 xnor2_1_Y_023:28 xnor2_1_Y_023:29 641.354057
32 xnor2_1_Y_023:29 xnor2_1_Y_023:30 641.354057
33 xnor2_1_Y_023:30 xnor2_1_Y_023:31 641.354057
34 xnor2_1_Y_023:31 u3:A 0
35 xnor2_1_Y_023:26 xnor2_1_Y_023:32 641.354057
36 xnor2_1_Y_023:32 xnor2_1_Y_023:33 641.354057
37 xnor2_1_Y_023:33 xnor2_1_Y_023:34 641.354057
38 xnor2_1_Y_023:34 xnor2_1_Y_023:35 641.354057
39 xnor2_1_Y_023:35 xnor2_1_Y_023:36 641.354057
40 xnor2_1_Y_023:36 xnor2_1_Y_023:37 641.354057
41 xnor2_1_Y_023:37 xnor2_1_Y_023:38 641.354057
42 xnor2_1_Y_023:38 xnor2_1_Y_023:39 641.354057
43 xnor2_1_Y_023:39 xnor2_1_Y_023:40 641.354057
44 xnor2_1_Y_023:40 xnor2_1_Y_023:41 641.354057
45 xnor2_1_Y_023:41 u4:B 0
*END
