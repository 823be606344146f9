// Written by abceff nets -seed 1
// Case net buf_1_X_012: buf_1 X driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_012"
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

*D_NET buf_1_X_012 18.7019344
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_012:1 0.425043963
2 buf_1_X_012:2 0.850087926
3 buf_1_X_012:3 0.850087926
4 buf_1_X_012:4 0.850087926
5 buf_1_X_012:5 0.850087926
6 buf_1_X_012:6 0.850087926
7 buf_1_X_012:7 0.850087926
8 buf_1_X_012:8 0.850087926
9 buf_1_X_012:9 0.850087926
10 buf_1_X_012:10 0.850087926
11 buf_1_X_012:11 0.850087926
12 buf_1_X_012:12 1.20429123
13 buf_1_X_012:13 0.779247266
14 buf_1_X_012:14 0.779247266
15 buf_1_X_012:15 0.779247266
16 buf_1_X_012:16 0.779247266
17 buf_1_X_012:17 0.779247266
18 buf_1_X_012:18 0.389623633
19 buf_1_X_012:19 0.779247266
20 buf_1_X_012:20 0.779247266
21 buf_1_X_012:21 0.779247266
22 buf_1_X_012:22 0.779247266
23 buf_1_X_012:23 0.779247266
24 buf_1_X_012:24 0.389623633
*RES
1 u0:X buf_1_X_012:1 0
2 buf_1_X_012:1 buf_1_X_012:2 729.988176
3 buf_1_X_012:2 buf_1_X_012:3 729.988176
4 buf_1_X_012:3 buf_1_X_012:4 729.988176
5 buf_1_X_012:4 buf_1_X_012:5 729.988176
6 buf_1_X_012:5 buf_1_X_012:6 729.988176
7 buf_1_X_012:6 buf_1_X_012:7 729.988176
8 buf_1_X_012:7 buf_1_X_012:8 729.988176
9 buf_1_X_012:8 buf_1_X_012:9 729.988176
10 buf_1_X_012:9 buf_1_X_012:10 729.988176
11 buf_1_X_012:10 buf_1_X_012:11 729.988176
12 buf_1_X_012:11 buf_1_X_012:12 729.988176
13 buf_1_X_012:12 buf_1_X_012:13 669.155828
14 buf_1_X_012:13 buf_1_X_012:14 669.155828
15 buf_1_X_012:14 buf_1_X_012:15 669.155828
16 buf_1_X_012:15 buf_1_X_012:16 669.155828
17 buf_1_X_012:16 buf_1_X_012:17 669.155828
18 buf_1_X_012:17 buf_1_X_012:18 669.155828
19 buf_1_X_012:18 u1:A 0
20 buf_1_X_012:12 buf_1_X_012:19 669.155828
21 buf_1_X_012:19 buf_1_X_012:20 669.155828
22 buf_1_X_012:20 buf_1_X_012:21 669.155828
23 buf_1_X_012:21 buf_1_X_012:22 669.155828
24 buf_1_X_012:22 buf_1_X_012:23 669.155828
25 buf_1_X_012:23 buf_1_X_012:24 669.155828
26 buf_1_X_012:24 u2:B 0
*END
