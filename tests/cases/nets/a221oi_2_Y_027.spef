// Written by abceff nets -seed 1
// Case net a221oi_2_Y_027: a221oi_2 Y driving a chain of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_027"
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

*D_NET a221oi_2_Y_027 37.8191446
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand3_1
*CAP
1 a221oi_2_Y_027:1 0.429763007
2 a221oi_2_Y_027:2 0.859526014
3 a221oi_2_Y_027:3 0.859526014
4 a221oi_2_Y_027:4 0.859526014
5 a221oi_2_Y_027:5 0.859526014
6 a221oi_2_Y_027:6 0.859526014
7 a221oi_2_Y_027:7 0.859526014
8 a221oi_2_Y_027:8 0.859526014
9 a221oi_2_Y_027:9 0.859526014
10 a221oi_2_Y_027:10 0.859526014
11 a221oi_2_Y_027:11 0.859526014
12 a221oi_2_Y_027:12 0.859526014
13 a221oi_2_Y_027:13 0.859526014
14 a221oi_2_Y_027:14 0.859526014
15 a221oi_2_Y_027:15 0.859526014
16 a221oi_2_Y_027:16 0.859526014
17 a221oi_2_Y_027:17 0.859526014
18 a221oi_2_Y_027:18 0.859526014
19 a221oi_2_Y_027:19 0.859526014
20 a221oi_2_Y_027:20 0.859526014
21 a221oi_2_Y_027:21 0.859526014
22 a221oi_2_Y_027:22 0.859526014
23 a221oi_2_Y_027:23 0.859526014
24 a221oi_2_Y_027:24 0.859526014
25 a221oi_2_Y_027:25 0.859526014
26 a221oi_2_Y_027:26 0.859526014
27 a221oi_2_Y_027:27 0.859526014
28 a221oi_2_Y_027:28 0.859526014
29 a221oi_2_Y_027:29 0.859526014
30 a221oi_2_Y_027:30 0.859526014
31 a221oi_2_Y_027:31 0.859526014
32 a221oi_2_Y_027:32 0.859526014
33 a221oi_2_Y_027:33 0.859526014
34 a221oi_2_Y_027:34 0.859526014
35 a221oi_2_Y_027:35 0.859526014
36 a221oi_2_Y_027:36 0.859526014
37 a221oi_2_Y_027:37 0.859526014
38 a221oi_2_Y_027:38 0.859526014
39 a221oi_2_Y_027:39 0.859526014
40 a221oi_2_Y_027:40 0.859526014
41 a221oi_2_Y_027:41 0.859526014
42 a221oi_2_Y_027:42 0.859526014
43 a221oi_2_Y_027:43 0.859526014
44 a221oi_2_Y_027:44 0.859526014
45 a221oi_2_Y_027:45 0.429763007
*RES
1 u0:Y a221oi_2_Y_027:1 0
2 a221oi_2_Y_027:1 a221oi_2_Y_027:2 738.092858
3 a221oi_2_Y_027:2 a221oi_2_Y_027:3 738.092858
4 a221oi_2_Y_027:3 a221oi_2_Y_027:4 738.092858
5 a221oi_2_Y_027:4 a221oi_2_Y_027:5 738.092858
6 a221oi_2_Y_027:5 a221oi_2_Y_027:6 738.092858
7 a221oi_2_Y_027:6 a221oi_2_Y_027:7 738.092858
8 a221oi_2_Y_027:7 a221oi_2_Y_027:8 738.092858
9 a221oi_2_Y_027:8 a221oi_2_Y_027:9 738.092858
10 a221oi_2_Y_027:9 a221oi_2_Y_027:10 738.092858
11 a221oi_2_Y_027:10 a221oi_2_Y_027:11 738.092858
12 a221oi_2_Y_027:11 a221oi_2_Y_027:12 738.092858
13 a221oi_2_Y_027:12 u1:A 0
14 a221oi_2_Y_027:12 a221oi_2_Y_027:13 738.092858
15 a221oi_2_Y_027:13 a221oi_2_Y_027:14 738.092858
16 a221oi_2_Y_027:14 a221oi_2_Y_027:15 738.092858
17 a221oi_2_Y_027:15 a221oi_2_Y_027:16 738.092858
18 a221oi_2_Y_027:16 a221oi_2_Y_027:17 738.092858
19 a221oi_2_Y_027:17 a221oi_2_Y_027:18 738.092858
20 a221oi_2_Y_027:18 a221oi_2_Y_027:19 738.092858
21 a221oi_2_Y_027:19 a221oi_2_Y_027:20 738.092858
22 a221oi_2_Y_027:20 a221oi_2_Y_027:21 738.092858
23 a221oi_2_Y_027:21 a221oi_2_Y_027:22 738.092858
24 a221oi_2_Y_027:22 a221oi_2_Y_027:23 738.092858
25 a221oi_2_Y_027:23 u2:A 0
26 a221oi_2_Y_027:23 a221oi_2_Y_027:24 738.092858
27 a221oi_2_Y_027:24 a221oi_2_Y_027:25 738.092858
28 a221oi_2_Y_027:25 a221oi_2_Y_027:26 738.092858
29 a221oi_2_Y_027:26 a221oi_2_Y_027:27 738.092858
30 a221oi_2_Y_027:27 a221oi_2_Y_027:28 738.092858
31 a221oi_2_Y_027:28 a221oi_2_Y_027:29 738.092858
32 a221oi_2_Y_027:29 a221oi_2_Y_027:30 738.092858
33 a221oi_2_Y_027:30 a221oi_2_Y_027:31 738.092858
34 a221oi_2_Y_027:31 a221oi_2_Y_027:32 738.092858
35 a221oi_2_Y_027:32 a221oi_2_Y_027:33 738.092858
36 a221oi_2_Y_027:33 a221oi_2_Y_027:34 738.092858
37 a221oi_2_Y_027:34 u3:B 0
38 a221oi_2_Y_027:34 a221oi_2_Y_027:35 738.092858
39 a221oi_2_Y_027:35 a221oi_2_Y_027:36 738.092858
40 a221oi_2_Y_027:36 a221oi_2_Y_027:37 738.092858
41 a221oi_2_Y_027:37 a221oi_2_Y_027:38 738.092858
42 a221oi_2_Y_027:38 a221oi_2_Y_027:39 738.092858
43 a221oi_2_Y_027:39 a221oi_2_Y_027:40 738.092858
44 a221oi_2_Y_027:40 a221oi_2_Y_027:41 738.092858
45 a221oi_2_Y_027:41 a221oi_2_Y_027:42 738.092858
46 a221oi_2_Y_027:42 a221oi_2_Y_027:43 738.092858
47 a221oi_2_Y_027:43 a221oi_2_Y_027:44 738.092858
48 a221oi_2_Y_027:44 a221oi_2_Y_027:45 738.092858
49 a221oi_2_Y_027:45 u4:B 0
*END
