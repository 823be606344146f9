// Written by abceff nets -seed 1
// Case net a221oi_2_Y_033: a221oi_2 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_033"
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

*D_NET a221oi_2_Y_033 43.4656756
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_033:1 1.67175675
2 a221oi_2_Y_033:2 0.835878377
3 a221oi_2_Y_033:3 0.835878377
4 a221oi_2_Y_033:4 0.835878377
5 a221oi_2_Y_033:5 0.835878377
6 a221oi_2_Y_033:6 0.835878377
7 a221oi_2_Y_033:7 0.835878377
8 a221oi_2_Y_033:8 0.835878377
9 a221oi_2_Y_033:9 0.835878377
10 a221oi_2_Y_033:10 0.835878377
11 a221oi_2_Y_033:11 0.835878377
12 a221oi_2_Y_033:12 0.835878377
13 a221oi_2_Y_033:13 0.835878377
14 a221oi_2_Y_033:14 0.417939189
15 a221oi_2_Y_033:15 0.835878377
16 a221oi_2_Y_033:16 0.835878377
17 a221oi_2_Y_033:17 0.835878377
18 a221oi_2_Y_033:18 0.835878377
19 a221oi_2_Y_033:19 0.835878377
20 a221oi_2_Y_033:20 0.835878377
21 a221oi_2_Y_033:21 0.835878377
22 a221oi_2_Y_033:22 0.835878377
23 a221oi_2_Y_033:23 0.835878377
24 a221oi_2_Y_033:24 0.835878377
25 a221oi_2_Y_033:25 0.835878377
26 a221oi_2_Y_033:26 0.835878377
27 a221oi_2_Y_033:27 0.417939189
28 a221oi_2_Y_033:28 0.835878377
29 a221oi_2_Y_033:29 0.835878377
30 a221oi_2_Y_033:30 0.835878377
31 a221oi_2_Y_033:31 0.835878377
32 a221oi_2_Y_033:32 0.835878377
33 a221oi_2_Y_033:33 0.835878377
34 a221oi_2_Y_033:34 0.835878377
35 a221oi_2_Y_033:35 0.835878377
36 a221oi_2_Y_033:36 0.835878377
37 a221oi_2_Y_033:37 0.835878377
38 a221oi_2_Y_033:38 0.835878377
39 a221oi_2_Y_033:39 0.835878377
40 a221oi_2_Y_033:40 0.417939189
41 a221oi_2_Y_033:41 0.835878377
42 a221oi_2_Y_033:42 0.835878377
43 a221oi_2_Y_033:43 0.835878377
44 a221oi_2_Y_033:44 0.835878377
45 a221oi_2_Y_033:45 0.835878377
46 a221oi_2_Y_033:46 0.835878377
47 a221oi_2_Y_033:47 0.835878377
48 a221oi_2_Y_033:48 0.835878377
49 a221oi_2_Y_033:49 0.835878377
50 a221oi_2_Y_033:50 0.835878377
51 a221oi_2_Y_033:51 0.835878377
52 a221oi_2_Y_033:52 0.835878377
53 a221oi_2_Y_033:53 0.417939189
*RES
1 u0:Y a221oi_2_Y_033:1 0
2 a221oi_2_Y_033:1 a221oi_2_Y_033:2 717.786141
3 a221oi_2_Y_033:2 a221oi_2_Y_033:3 717.786141
4 a221oi_2_Y_033:3 a221oi_2_Y_033:4 717.786141
5 a221oi_2_Y_033:4 a221oi_2_Y_033:5 717.786141
6 a221oi_2_Y_033:5 a221oi_2_Y_033:6 717.786141
7 a221oi_2_Y_033:6 a221oi_2_Y_033:7 717.786141
8 a221oi_2_Y_033:7 a221oi_2_Y_033:8 717.786141
9 a221oi_2_Y_033:8 a221oi_2_Y_033:9 717.786141
10 a221oi_2_Y_033:9 a221oi_2_Y_033:10 717.786141
11 a221oi_2_Y_033:10 a221oi_2_Y_033:11 717.786141
12 a221oi_2_Y_033:11 a221oi_2_Y_033:12 717.786141
13 a221oi_2_Y_033:12 a221oi_2_Y_033:13 717.786141
14 a221oi_2_Y_033:13 a221oi_2_Y_033:14 717.786141
15 a221oi_2_Y_033:14 u1:B 0
16 a221oi_2_Y_033:1 a221oi_2_Y_033:15 717.786141
17 a221oi_2_Y_033:15 a221oi_2_Y_033:16 717.786141
18 a221oi_2_Y_033:16 a221oi_2_Y_033:17 717.786141
19 a221oi_2_Y_033:17 a221oi_2_Y_033:18 717.786141
20 a221oi_2_Y_033:18 a221oi_2_Y_033:19 717.786141
21 a221oi_2_Y_033:19 a221oi_2_Y_033:20 717.786141
22 a221oi_2_Y_033:20 a221oi_2_Y_033:21 717.786141
23 a221oi_2_Y_033:21 a221oi_2_Y_033:22 717.786141
24 a221oi_2_Y_033:22 a221oi_2_Y_033:23 717.786141
25 a221oi_2_Y_033:23 a221oi_2_Y_033:24 717.786141
26 a221oi_2_Y_033:24 a221oi_2_Y_033:25 717.786141
27 a221oi_2_Y_033:25 a221oi_2_Y_033:26 717.786141
28 a221oi_2_Y_033:26 a221oi_2_Y_033:27 717.786141
29 a221oi_2_Y_033:27 u2:A 0
30 a221oi_2_Y_033:1 a221oi_2_Y_033:28 717.786141
31 a221oi_2_Y_033:28 a221oi_2_Y_033:29 717.786141
32 a221oi_2_Y_033:29 a221oi_2_Y_033:30 717.786141
33 a221oi_2_Y_033:30 a221oi_2_Y_033:31 717.786141
34 a221oi_2_Y_033:31 a221oi_2_Y_033:32 717.786141
35 a221oi_2_Y_033:32 a221oi_2_Y_033:33 717.786141
36 a221oi_2_Y_033:33 a221oi_2_Y_033:34 717.786141
37 a221oi_2_Y_033:34 a221oi_2_Y_033:35 717.786141
38 a221oi_2_Y_033:35 a221oi_2_Y_033:36 717.786141
39 a221oi_2_Y_033:36 a221oi_2_Y_033:37 717.786141
40 a221oi_2_Y_033:37 a221oi_2_Y_033:38 717.786141
41 a221oi_2_Y_033:38 a221oi_2_Y_033:39 717.786141
42 a221oi_2_Y_033:39 a221oi_2_Y_033:40 717.786141
43 a221oi_2_Y_033:40 u3:A 0
44 a221oi_2_Y_033:1 a221oi_2_Y_033:41 717.786141
45 a221oi_2_Y_033:41 a221oi_2_Y_033:42 717.786141
46 a221oi_2_Y_033:42 a221oi_2_Y_033:43 717.786141
47 a221oi_2_Y_033:43 a221oi_2_Y_033:44 717.786141
48 a221oi_2_Y_033:44 a221oi_2_Y_033:45 717.786141
49 a221oi_2_Y_033:45 a221oi_2_Y_033:46 717.786141
50 a221oi_2_Y_033:46 a221oi_2_Y_033:47 717.786141
51 a221oi_2_Y_033:47 a221oi_2_Y_033:48 717.786141
52 a221oi_2_Y_033:48 a221oi_2_Y_033:49 717.786141
53 a221oi_2_Y_033:49 a221oi_2_Y_033:50 717.786141
54 a221oi_2_Y_033:50 a221oi_2_Y_033:51 717.786141
55 a221oi_2_Y_033:51 a221oi_2_Y_033:52 717.786141
56 a221oi_2_Y_033:52 a221oi_2_Y_033:53 717.786141
57 a221oi_2_Y_033:53 u4:B 0
*END
