// Written by abceff nets -seed 1
// Case net buf_1_X_011: buf_1 X driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_011"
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

*D_NET buf_1_X_011 15.6170157
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_011:1 0.433805991
2 buf_1_X_011:2 0.867611983
3 buf_1_X_011:3 0.867611983
4 buf_1_X_011:4 0.867611983
5 buf_1_X_011:5 0.867611983
6 buf_1_X_011:6 0.867611983
7 buf_1_X_011:7 0.867611983
8 buf_1_X_011:8 0.867611983
9 buf_1_X_011:9 0.867611983
10 buf_1_X_011:10 0.867611983
11 buf_1_X_011:11 0.867611983
12 buf_1_X_011:12 0.867611983
13 buf_1_X_011:13 0.867611983
14 buf_1_X_011:14 0.867611983
15 buf_1_X_011:15 0.867611983
16 buf_1_X_011:16 0.867611983
17 buf_1_X_011:17 0.867611983
18 buf_1_X_011:18 0.867611983
19 buf_1_X_011:19 0.433805991
*RES
1 u0:X buf_1_X_011:1 0
2 buf_1_X_011:1 buf_1_X_011:2 745.036448
3 buf_1_X_011:2 buf_1_X_011:3 745.036448
4 buf_1_X_011:3 buf_1_X_011:4 745.036448
5 buf_1_X_011:4 buf_1_X_011:5 745.036448
6 buf_1_X_011:5 buf_1_X_011:6 745.036448
7 buf_1_X_011:6 buf_1_X_011:7 745.036448
8 buf_1_X_011:7 buf_1_X_011:8 745.036448
9 buf_1_X_011:8 buf_1_X_011:9 745.036448
10 buf_1_X_011:9 buf_1_X_011:10 745.036448
11 buf_1_X_011:10 buf_1_X_011:11 745.036448
12 buf_1_X_011:11 buf_1_X_011:12 745.036448
13 buf_1_X_011:12 buf_1_X_011:13 745.036448
14 buf_1_X_011:13 buf_1_X_011:14 745.036448
15 buf_1_X_011:14 buf_1_X_011:15 745.036448
16 buf_1_X_011:15 buf_1_X_011:16 745.036448
17 buf_1_X_011:16 buf_1_X_011:17 745.036448
18 buf_1_X_011:17 buf_1_X_011:18 745.036448
19 buf_1_X_011:18 buf_1_X_011:19 745.036448
20 buf_1_X_011:19 u1:B 0
*END
