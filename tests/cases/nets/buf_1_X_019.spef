// Written by abceff nets -seed 1
// Case net buf_1_X_019: buf_1 X driving a star of fanout 3 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_019"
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

*D_NET buf_1_X_019 23.0810963
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_019:1 1.28228313
2 buf_1_X_019:2 0.854855417
3 buf_1_X_019:3 0.854855417
4 buf_1_X_019:4 0.854855417
5 buf_1_X_019:5 0.854855417
6 buf_1_X_019:6 0.854855417
7 buf_1_X_019:7 0.854855417
8 buf_1_X_019:8 0.854855417
9 buf_1_X_019:9 0.854855417
10 buf_1_X_019:10 0.427427709
11 buf_1_X_019:11 0.854855417
12 buf_1_X_019:12 0.854855417
13 buf_1_X_019:13 0.854855417
14 buf_1_X_019:14 0.854855417
15 buf_1_X_019:15 0.854855417
16 buf_1_X_019:16 0.854855417
17 buf_1_X_019:17 0.854855417
18 buf_1_X_019:18 0.854855417
19 buf_1_X_019:19 0.427427709
20 buf_1_X_019:20 0.854855417
21 buf_1_X_019:21 0.854855417
22 buf_1_X_019:22 0.854855417
23 buf_1_X_019:23 0.854855417
24 buf_1_X_019:24 0.854855417
25 buf_1_X_019:25 0.854855417
26 buf_1_X_019:26 0.854855417
27 buf_1_X_019:27 0.854855417
28 buf_1_X_019:28 0.427427709
*RES
1 u0:X buf_1_X_019:1 0
2 buf_1_X_019:1 buf_1_X_019:2 734.08212
3 buf_1_X_019:2 buf_1_X_019:3 734.08212
4 buf_1_X_019:3 buf_1_X_019:4 734.08212
5 buf_1_X_019:4 buf_1_X_019:5 734.08212
6 buf_1_X_019:5 buf_1_X_019:6 734.08212
7 buf_1_X_019:6 buf_1_X_019:7 734.08212
8 buf_1_X_019:7 buf_1_X_019:8 734.08212
9 buf_1_X_019:8 buf_1_X_019:9 734.08212
10 buf_1_X_019:9 buf_1_X_019:10 734.08212
11 buf_1_X_019:10 u1:A 0
12 buf_1_X_019:1 buf_1_X_019:11 734.08212
13 buf_1_X_019:11 buf_1_X_019:12 734.08212
14 buf_1_X_019:12 buf_1_X_019:13 734.08212
15 buf_1_X_019:13 buf_1_X_019:14 734.08212
16 buf_1_X_019:14 buf_1_X_019:15 734.08212
17 buf_1_X_019:15 buf_1_X_019:16 734.08212
18 buf_1_X_019:16 buf_1_X_019:17 734.08212
19 buf_1_X_019:17 buf_1_X_019:18 734.08212
20 buf_1_X_019:18 buf_1_X_019:19 734.08212
21 buf_1_X_019:19 u2:B 0
22 buf_1_X_019:1 buf_1_X_019:20 734.08212
23 buf_1_X_019:20 buf_1_X_019:21 734.08212
24 buf_1_X_019:21 buf_1_X_019:22 734.08212
25 buf_1_X_019:22 buf_1_X_019:23 734.08212
26 buf_1_X_019:23 buf_1_X_019:24 734.08212
27 buf_1_X_019:24 buf_1_X_019:25 734.08212
28 buf_1_X_019:25 buf_1_X_019:26 734.08212
29 buf_1_X_019:26 buf_1_X_019:27 734.08212
30 buf_1_X_019:27 buf_1_X_019:28 734.08212
31 buf_1_X_019:28 u3:A 0
*END
