// Written by abceff nets -seed 1
// Case net a221oi_2_Y_028: a221oi_2 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_028"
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

*D_NET a221oi_2_Y_028 30.5232442
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_028:1 0.423933947
2 a221oi_2_Y_028:2 0.847867895
3 a221oi_2_Y_028:3 0.847867895
4 a221oi_2_Y_028:4 0.847867895
5 a221oi_2_Y_028:5 0.847867895
6 a221oi_2_Y_028:6 0.847867895
7 a221oi_2_Y_028:7 0.847867895
8 a221oi_2_Y_028:8 0.847867895
9 a221oi_2_Y_028:9 0.847867895
10 a221oi_2_Y_028:10 0.847867895
11 a221oi_2_Y_028:11 0.847867895
12 a221oi_2_Y_028:12 0.847867895
13 a221oi_2_Y_028:13 0.847867895
14 a221oi_2_Y_028:14 0.847867895
15 a221oi_2_Y_028:15 0.847867895
16 a221oi_2_Y_028:16 0.847867895
17 a221oi_2_Y_028:17 0.847867895
18 a221oi_2_Y_028:18 0.847867895
19 a221oi_2_Y_028:19 0.847867895
20 a221oi_2_Y_028:20 0.847867895
21 a221oi_2_Y_028:21 0.847867895
22 a221oi_2_Y_028:22 0.847867895
23 a221oi_2_Y_028:23 0.847867895
24 a221oi_2_Y_028:24 0.847867895
25 a221oi_2_Y_028:25 0.847867895
26 a221oi_2_Y_028:26 0.847867895
27 a221oi_2_Y_028:27 0.847867895
28 a221oi_2_Y_028:28 0.847867895
29 a221oi_2_Y_028:29 0.847867895
30 a221oi_2_Y_028:30 0.847867895
31 a221oi_2_Y_028:31 0.847867895
32 a221oi_2_Y_028:32 0.847867895
33 a221oi_2_Y_028:33 0.847867895
34 a221oi_2_Y_028:34 0.847867895
35 a221oi_2_Y_028:35 0.847867895
36 a221oi_2_Y_028:36 0.847867895
37 a221oi_2_Y_028:37 0.423933947
*RES
1 u0:Y a221oi_2_Y_028:1 0
2 a221oi_2_Y_028:1 a221oi_2_Y_028:2 728.081789
3 a221oi_2_Y_028:2 a221oi_2_Y_028:3 728.081789
4 a221oi_2_Y_028:3 a221oi_2_Y_028:4 728.081789
5 a221oi_2_Y_028:4 a221oi_2_Y_028:5 728.081789
6 a221oi_2_Y_028:5 a221oi_2_Y_028:6 728.081789
7 a221oi_2_Y_028:6 a221oi_2_Y_028:7 728.081789
8 a221oi_2_Y_028:7 a221oi_2_Y_028:8 728.081789
9 a221oi_2_Y_028:8 a221oi_2_Y_028:9 728.081789
10 a221oi_2_Y_028:9 a221oi_2_Y_028:10 728.081789
11 a221oi_2_Y_028:10 a221oi_2_Y_028:11 728.081789
12 a221oi_2_Y_028:11 a221oi_2_Y_028:12 728.081789
13 a221oi_2_Y_028:12 a221oi_2_Y_028:13 728.081789
14 a221oi_2_Y_028:13 a221oi_2_Y_028:14 728.081789
15 a221oi_2_Y_028:14 a221oi_2_Y_028:15 728.081789
16 a221oi_2_Y_028:15 a221oi_2_Y_028:16 728.081789
17 a221oi_2_Y_028:16 a221oi_2_Y_028:17 728.081789
18 a221oi_2_Y_028:17 a221oi_2_Y_028:18 728.081789
19 a221oi_2_Y_028:18 a221oi_2_Y_028:19 728.081789
20 a221oi_2_Y_028:19 u1:A 0
21 a221oi_2_Y_028:19 a221oi_2_Y_028:20 728.081789
22 a221oi_2_Y_028:20 a221oi_2_Y_028:21 728.081789
23 a221oi_2_Y_028:21 a221oi_2_Y_028:22 728.081789
24 a221oi_2_Y_028:22 a221oi_2_Y_028:23 728.081789
25 a221oi_2_Y_028:23 a221oi_2_Y_028:24 728.081789
26 a221oi_2_Y_028:24 a221oi_2_Y_028:25 728.081789
27 a221oi_2_Y_028:25 a221oi_2_Y_028:26 728.081789
28 a221oi_2_Y_028:26 a221oi_2_Y_028:27 728.081789
29 a221oi_2_Y_028:27 a221oi_2_Y_028:28 728.081789
30 a221oi_2_Y_028:28 a221oi_2_Y_028:29 728.081789
31 a221oi_2_Y_028:29 a221oi_2_Y_028:30 728.081789
32 a221oi_2_Y_028:30 a221oi_2_Y_028:31 728.081789
33 a221oi_2_Y_028:31 a221oi_2_Y_028:32 728.081789
34 a221oi_2_Y_028:32 a221oi_2_Y_028:33 728.081789
35 a221oi_2_Y_028:33 a221oi_2_Y_028:34 728.081789
36 a221oi_2_Y_028:34 a221oi_2_Y_028:35 728.081789
37 a221oi_2_Y_028:35 a221oi_2_Y_028:36 728.081789
38 a221oi_2_Y_028:36 a221oi_2_Y_028:37 728.081789
39 a221oi_2_Y_028:37 u2:B 0
*END
