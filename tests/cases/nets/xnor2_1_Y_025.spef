// Written by abceff nets -seed 1
// Case net xnor2_1_Y_025: xnor2_1 Y driving a comb of fanout 2 in li1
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

*D_NET xnor2_1_Y_025 30.4740034
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_025:1 0.423250048
2 xnor2_1_Y_025:2 0.846500095
3 xnor2_1_Y_025:3 0.846500095
4 xnor2_1_Y_025:4 0.846500095
5 xnor2_1_Y_025:5 0.846500095
6 xnor2_1_Y_025:6 0.846500095
7 xnor2_1_Y_025:7 0.846500095
8 xnor2_1_Y_025:8 0.846500095
9 xnor2_1_Y_025:9 0.846500095
10 xnor2_1_Y_025:10 0.846500095
11 xnor2_1_Y_025:11 0.846500095
12 xnor2_1_Y_025:12 0.846500095
13 xnor2_1_Y_025:13 1.26975014
14 xnor2_1_Y_025:14 0.846500095
15 xnor2_1_Y_025:15 0.846500095
16 xnor2_1_Y_025:16 0.846500095
17 xnor2_1_Y_025:17 0.846500095
18 xnor2_1_Y_025:18 0.846500095
19 xnor2_1_Y_025:19 0.423250048
20 xnor2_1_Y_025:20 0.846500095
21 xnor2_1_Y_025:21 0.846500095
22 xnor2_1_Y_025:22 0.846500095
23 xnor2_1_Y_025:23 0.846500095
24 xnor2_1_Y_025:24 0.846500095
25 xnor2_1_Y_025:25 0.846500095
26 xnor2_1_Y_025:26 0.846500095
27 xnor2_1_Y_025:27 0.846500095
28 xnor2_1_Y_025:28 0.846500095
29 xnor2_1_Y_025:29 0.846500095
30 xnor2_1_Y_025:30 0.846500095
31 xnor2_1_Y_025:31 0.846500095
32 xnor2_1_Y_025:32 0.846500095
33 xnor2_1_Y_025:33 0.846500095
34 xnor2_1_Y_025:34 0.846500095
35 xnor2_1_Y_025:35 0.846500095
36 xnor2_1_Y_025:36 0.846500095
37 xnor2_1_Y_025:37 0.423250048
*RES
1 u0:Y xnor2_1_Y_025:1 0
2 xnor2_1_Y_025:1 xnor2_1_Y_025:2 726.907231
3 xnor2_1_Y_025:2 xnor2_1_Y_025:3 726.907231
4 xnor2_1_Y_025:3 xnor2_1_Y_025:4 726.907231
5 xnor2_1_Y_025:4 xnor2_1_Y_025:5 726.907231
6 xnor2_1_Y_025:5 xnor2_1_Y_025:6 726.907231
7 xnor2_1_Y_025:6 xnor2_1_Y_025:7 726.907231
8 xnor2_1_Y_025:7 xnor2_1_Y_025:8 726.907231
9 xnor2_1_Y_025:8 xnor2_1_Y_025:9 726.907231
10 xnor2_1_Y_025:9 xnor2_1_Y_025:10 726.907231
11 xnor2_1_Y_025:10 xnor2_1_Y_025:11 726.907231
12 xnor2_1_Y_025:11 xnor2_1_Y_025:12 726.907231
13 xnor2_1_Y_025:12 xnor2_1_Y_025:13 726.907231
14 xnor2_1_Y_025:13 xnor2_1_Y_025:14 726.907231
15 xnor2_1_Y_025:14 xnor2_1_Y_025:15 726.907231
16 xnor2_1_Y_025:15 xnor2_1_Y_025:16 726.907231
17 xnor2_1_Y_025:16 xnor2_1_Y_025:17 726.907231
18 xnor2_1_Y_025:17 xnor2_1_Y_025:18 726.907231
19 xnor2_1_Y_025:18 xnor2_1_Y_025:19 726.907231
20 xnor2_1_Y_025:19 u1:B 0
21 xnor2_1_Y_025:13 xnor2_1_Y_025:20 726.907231
22 xnor2_1_Y_025:20 xnor2_1_Y_025:21 726.907231
23 xnor2_1_Y_025:21 xnor2_1_Y_025:22 726.907231
24 xnor2_1_Y_025:22 xnor2_1_Y_025:23 726.907231
25 xnor2_1_Y_025:23 xnor2_1_Y_025:24 726.907231
26 xnor2_1_Y_025:24 xnor2_1_Y_025:25 726.907231
27 xnor2_1_Y_025:25 xnor2_1_Y_025:26 726.907231
28 xnor2_1_Y_025:26 xnor2_1_Y_025:27 726.907231
29 xnor2_1_Y_025:27 xnor2_1_Y_025:28 726.907231
30 xnor2_1_Y_025:28 xnor2_1_Y_025:29 726.907231
31 xnor2_1_Y_025:29 xnor2_1_Y_025:30 726.907231
32 xnor2_1_Y_025:30 xnor2_1_Y_025:31 726.907231
33 xnor2_1_Y_025:31 xnor2_1_Y_025:32 726.907231
34 xnor2_1_Y_025:32 xnor2_1_Y_025:33 726.907231
35 xnor2_1_Y_025:33 xnor2_1_Y_025:34 726.907231
36 xnor2_1_Y_025:34 xnor2_1_Y_025:35 726.907231
37 xnor2_1_Y_025:35 xnor2_1_Y_025:36 726.907231
38 xnor2_1_Y_025:36 xnor2_1_Y_025:37 726.907231
39 xnor2_1_Y_025:37 u2:A 0
*END
