// Written by abceff nets -seed 1
// Case net xnor2_1_Y_026: xnor2_1 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_026"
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

*D_NET xnor2_1_Y_026 30.5484265
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_026:1 0.424283701
2 xnor2_1_Y_026:2 0.848567402
3 xnor2_1_Y_026:3 0.848567402
4 xnor2_1_Y_026:4 0.848567402
5 xnor2_1_Y_026:5 0.848567402
6 xnor2_1_Y_026:6 0.848567402
7 xnor2_1_Y_026:7 0.848567402
8 xnor2_1_Y_026:8 0.848567402
9 xnor2_1_Y_026:9 0.848567402
10 xnor2_1_Y_026:10 0.848567402
11 xnor2_1_Y_026:11 0.848567402
12 xnor2_1_Y_026:12 0.848567402
13 xnor2_1_Y_026:13 0.848567402
14 xnor2_1_Y_026:14 0.848567402
15 xnor2_1_Y_026:15 0.848567402
16 xnor2_1_Y_026:16 0.848567402
17 xnor2_1_Y_026:17 0.848567402
18 xnor2_1_Y_026:18 0.848567402
19 xnor2_1_Y_026:19 0.848567402
20 xnor2_1_Y_026:20 0.848567402
21 xnor2_1_Y_026:21 0.848567402
22 xnor2_1_Y_026:22 0.848567402
23 xnor2_1_Y_026:23 0.848567402
24 xnor2_1_Y_026:24 0.848567402
25 xnor2_1_Y_026:25 0.848567402
26 xnor2_1_Y_026:26 0.848567402
27 xnor2_1_Y_026:27 0.848567402
28 xnor2_1_Y_026:28 0.848567402
29 xnor2_1_Y_026:29 0.848567402
30 xnor2_1_Y_026:30 0.848567402
31 xnor2_1_Y_026:31 0.848567402
32 xnor2_1_Y_026:32 0.848567402
33 xnor2_1_Y_026:33 0.848567402
34 xnor2_1_Y_026:34 0.848567402
35 xnor2_1_Y_026:35 0.848567402
36 xnor2_1_Y_026:36 0.848567402
37 xnor2_1_Y_026:37 0.424283701
*RES
1 u0:Y xnor2_1_Y_026:1 0
2 xnor2_1_Y_026:1 xnor2_1_Y_026:2 728.682471
3 xnor2_1_Y_026:2 xnor2_1_Y_026:3 728.682471
4 xnor2_1_Y_026:3 xnor2_1_Y_026:4 728.682471
5 xnor2_1_Y_026:4 xnor2_1_Y_026:5 728.682471
6 xnor2_1_Y_026:5 xnor2_1_Y_026:6 728.682471
7 xnor2_1_Y_026:6 xnor2_1_Y_026:7 728.682471
8 xnor2_1_Y_026:7 xnor2_1_Y_026:8 728.682471
9 xnor2_1_Y_026:8 xnor2_1_Y_026:9 728.682471
10 xnor2_1_Y_026:9 xnor2_1_Y_026:10 728.682471
11 xnor2_1_Y_026:10 xnor2_1_Y_026:11 728.682471
12 xnor2_1_Y_026:11 xnor2_1_Y_026:12 728.682471
13 xnor2_1_Y_026:12 xnor2_1_Y_026:13 728.682471
14 xnor2_1_Y_026:13 xnor2_1_Y_026:14 728.682471
15 xnor2_1_Y_026:14 xnor2_1_Y_026:15 728.682471
16 xnor2_1_Y_026:15 xnor2_1_Y_026:16 728.682471
17 xnor2_1_Y_026:16 xnor2_1_Y_026:17 728.682471
18 xnor2_1_Y_026:17 xnor2_1_Y_026:18 728.682471
19 xnor2_1_Y_026:18 xnor2_1_Y_026:19 728.682471
20 xnor2_1_Y_026:19 u1:A 0
21 xnor2_1_Y_026:19 xnor2_1_Y_026:20 728.682471
22 xnor2_1_Y_026:20 xnor2_1_Y_026:21 728.682471
23 xnor2_1_Y_026:21 xnor2_1_Y_026:22 728.682471
24 xnor2_1_Y_026:22 xnor2_1_Y_026:23 728.682471
25 xnor2_1_Y_026:23 xnor2_1_Y_026:24 728.682471
26 xnor2_1_Y_026:24 xnor2_1_Y_026:25 728.682471
27 xnor2_1_Y_026:25 xnor2_1_Y_026:26 728.682471
28 xnor2_1_Y_026:26 xnor2_1_Y_026:27 728.682471
29 xnor2_1_Y_026:27 xnor2_1_Y_026:28 728.682471
30 xnor2_1_Y_026:28 xnor2_1_Y_026:29 728.682471
31 xnor2_1_Y_026:29 xnor2_1_Y_026:30 728.682471
32 xnor2_1_Y_026:30 xnor2_1_Y_026:31 728.682471
33 xnor2_1_Y_026:31 xnor2_1_Y_026:32 728.682471
34 xnor2_1_Y_026:32 xnor2_1_Y_026:33 728.682471
35 xnor2_1_Y_026:33 xnor2_1_Y_026:34 728.682471
36 xnor2_1_Y_026:34 xnor2_1_Y_026:35 728.682471
37 xnor2_1_Y_026:35 xnor2_1_Y_026:36 728.682471
38 xnor2_1_Y_026:36 xnor2_1_Y_026:37 728.682471
39 xnor2_1_Y_026:37 u2:B 0
*END
