// Written by abceff nets -seed 1
// Case net a221oi_2_Y_011: a221oi_2 Y driving a comb of fanout 3 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_011"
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

*D_NET a221oi_2_Y_011 35.8334157
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_011:1 0.426588282
2 a221oi_2_Y_011:2 0.853176565
3 a221oi_2_Y_011:3 0.853176565
4 a221oi_2_Y_011:4 0.853176565
5 a221oi_2_Y_011:5 0.853176565
6 a221oi_2_Y_011:6 0.853176565
7 a221oi_2_Y_011:7 0.853176565
8 a221oi_2_Y_011:8 0.853176565
9 a221oi_2_Y_011:9 1.27976485
10 a221oi_2_Y_011:10 0.853176565
11 a221oi_2_Y_011:11 0.853176565
12 a221oi_2_Y_011:12 0.853176565
13 a221oi_2_Y_011:13 0.853176565
14 a221oi_2_Y_011:14 0.853176565
15 a221oi_2_Y_011:15 0.426588282
16 a221oi_2_Y_011:16 0.853176565
17 a221oi_2_Y_011:17 0.853176565
18 a221oi_2_Y_011:18 0.853176565
19 a221oi_2_Y_011:19 0.853176565
20 a221oi_2_Y_011:20 0.853176565
21 a221oi_2_Y_011:21 0.853176565
22 a221oi_2_Y_011:22 0.853176565
23 a221oi_2_Y_011:23 1.27976485
24 a221oi_2_Y_011:24 0.853176565
25 a221oi_2_Y_011:25 0.853176565
26 a221oi_2_Y_011:26 0.853176565
27 a221oi_2_Y_011:27 0.853176565
28 a221oi_2_Y_011:28 0.853176565
29 a221oi_2_Y_011:29 0.426588282
30 a221oi_2_Y_011:30 0.853176565
31 a221oi_2_Y_011:31 0.853176565
32 a221oi_2_Y_011:32 0.853176565
33 a221oi_2_Y_011:33 0.853176565
34 a221oi_2_Y_011:34 0.853176565
35 a221oi_2_Y_011:35 0.853176565
36 a221oi_2_Y_011:36 0.853176565
37 a221oi_2_Y_011:37 0.853176565
38 a221oi_2_Y_011:38 0.853176565
39 a221oi_2_Y_011:39 0.853176565
40 a221oi_2_Y_011:40 0.853176565
41 a221oi_2_Y_011:41 0.853176565
42 a221oi_2_Y_011:42 0.853176565
43 a221oi_2_Y_011:43 0.426588282
*RES
1 u0:Y a221oi_2_Y_011:1 0
2 a221oi_2_Y_011:1 a221oi_2_Y_011:2 732.640454
3 a221oi_2_Y_011:2 a221oi_2_Y_011:3 732.640454
4 a221oi_2_Y_011:3 a221oi_2_Y_011:4 732.640454
5 a221oi_2_Y_011:4 a221oi_2_Y_011:5 732.640454
6 a221oi_2_Y_011:5 a221oi_2_Y_011:6 732.640454
7 a221oi_2_Y_011:6 a221oi_2_Y_011:7 732.640454
8 a221oi_2_Y_011:7 a221oi_2_Y_011:8 732.640454
9 a221oi_2_Y_011:8 a221oi_2_Y_011:9 732.640454
10 a221oi_2_Y_011:9 a221oi_2_Y_011:10 732.640454
11 a221oi_2_Y_011:10 a221oi_2_Y_011:11 732.640454
12 a221oi_2_Y_011:11 a221oi_2_Y_011:12 732.640454
13 a221oi_2_Y_011:12 a221oi_2_Y_011:13 732.640454
14 a221oi_2_Y_011:13 a221oi_2_Y_011:14 732.640454
15 a221oi_2_Y_011:14 a221oi_2_Y_011:15 732.640454
16 a221oi_2_Y_011:15 u1:A 0
17 a221oi_2_Y_011:9 a221oi_2_Y_011:16 732.640454
18 a221oi_2_Y_011:16 a221oi_2_Y_011:17 732.640454
19 a221oi_2_Y_011:17 a221oi_2_Y_011:18 732.640454
20 a221oi_2_Y_011:18 a221oi_2_Y_011:19 732.640454
21 a221oi_2_Y_011:19 a221oi_2_Y_011:20 732.640454
22 a221oi_2_Y_011:20 a221oi_2_Y_011:21 732.640454
23 a221oi_2_Y_011:21 a221oi_2_Y_011:22 732.640454
24 a221oi_2_Y_011:22 a221oi_2_Y_011:23 732.640454
25 a221oi_2_Y_011:23 a221oi_2_Y_011:24 732.640454
26 a221oi_2_Y_011:24 a221oi_2_Y_011:25 732.640454
27 a221oi_2_Y_011:25 a221oi_2_Y_011:26 732.640454
28 a221oi_2_Y_011:26 a221oi_2_Y_011:27 732.640454
29 a221oi_2_Y_011:27 a221oi_2_Y_011:28 732.640454
30 a221oi_2_Y_011:28 a221oi_2_Y_011:29 732.640454
31 a221oi_2_Y_011:29 u2:A 0
32 a221oi_2_Y_011:23 a221oi_2_Y_011:30 732.640454
33 a221oi_2_Y_011:30 a221oi_2_Y_011:31 732.640454
34 a221oi_2_Y_011:31 a221oi_2_Y_011:32 732.640454
35 a221oi_2_Y_011:32 a221oi_2_Y_011:33 732.640454
36 a221oi_2_Y_011:33 a221oi_2_Y_011:34 732.640454
37 a221oi_2_Y_011:34 a221oi_2_Y_011:35 732.640454
38 a221oi_2_Y_011:35 a221oi_2_Y_011:36 732.640454
39 a221oi_2_Y_011:36 a221oi_2_Y_011:37 732.640454
40 a221oi_2_Y_011:37 a221oi_2_Y_011:38 732.640454
41 a221oi_2_Y_011:38 a221oi_2_Y_011:39 732.640454
42 a221oi_2_Y_011:39 a221oi_2_Y_011:40 732.640454
43 a221oi_2_Y_011:40 a221oi_2_Y_011:41 732.640454
44 a221oi_2_Y_011:41 a221oi_2_Y_011:42 732.640454
45 a221oi_2_Y_011:42 a221oi_2_Y_011:43 732.640454
46 a221oi_2_Y_011:43 u3:A 0
*END
