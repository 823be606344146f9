// Written by abceff nets -seed 1
// Case net inv_1_Y_020: inv_1 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_020"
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

*D_NET inv_1_Y_020 20.2561964
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_020:1 0.422004092
2 inv_1_Y_020:2 0.844008184
3 inv_1_Y_020:3 0.844008184
4 inv_1_Y_020:4 0.844008184
5 inv_1_Y_020:5 0.844008184
6 inv_1_Y_020:6 0.844008184
7 inv_1_Y_020:7 0.844008184
8 inv_1_Y_020:8 0.844008184
9 inv_1_Y_020:9 0.844008184
10 inv_1_Y_020:10 0.844008184
11 inv_1_Y_020:11 0.844008184
12 inv_1_Y_020:12 0.844008184
13 inv_1_Y_020:13 0.844008184
14 inv_1_Y_020:14 0.844008184
15 inv_1_Y_020:15 0.844008184
16 inv_1_Y_020:16 0.844008184
17 inv_1_Y_020:17 0.844008184
18 inv_1_Y_020:18 0.844008184
19 inv_1_Y_020:19 0.844008184
20 inv_1_Y_020:20 0.844008184
21 inv_1_Y_020:21 0.844008184
22 inv_1_Y_020:22 0.844008184
23 inv_1_Y_020:23 0.844008184
24 inv_1_Y_020:24 0.844008184
25 inv_1_Y_020:25 0.422004092
*RES
1 u0:Y inv_1_Y_020:1 0
2 inv_1_Y_020:1 inv_1_Y_020:2 724.767375
3 inv_1_Y_020:2 inv_1_Y_020:3 724.767375
4 inv_1_Y_020:3 inv_1_Y_020:4 724.767375
5 inv_1_Y_020:4 inv_1_Y_020:5 724.767375
6 inv_1_Y_020:5 inv_1_Y_020:6 724.767375
7 inv_1_Y_020:6 inv_1_Y_020:7 724.767375
8 inv_1_Y_020:7 inv_1_Y_020:8 724.767375
9 inv_1_Y_020:8 inv_1_Y_020:9 724.767375
10 inv_1_Y_020:9 inv_1_Y_020:10 724.767375
11 inv_1_Y_020:10 inv_1_Y_020:11 724.767375
12 inv_1_Y_020:11 inv_1_Y_020:12 724.767375
13 inv_1_Y_020:12 inv_1_Y_020:13 724.767375
14 inv_1_Y_020:13 u1:B 0
15 inv_1_Y_020:13 inv_1_Y_020:14 724.767375
16 inv_1_Y_020:14 inv_1_Y_020:15 724.767375
17 inv_1_Y_020:15 inv_1_Y_020:16 724.767375
18 inv_1_Y_020:16 inv_1_Y_020:17 724.767375
19 inv_1_Y_020:17 inv_1_Y_020:18 724.767375
20 inv_1_Y_020:18 inv_1_Y_020:19 724.767375
21 inv_1_Y_020:19 inv_1_Y_020:20 724.767375
22 inv_1_Y_020:20 inv_1_Y_020:21 724.767375
23 inv_1_Y_020:21 inv_1_Y_020:22 724.767375
24 inv_1_Y_020:22 inv_1_Y_020:23 724.767375
25 inv_1_Y_020:23 inv_1_Y_020:24 724.767375
26 inv_1_Y_020:24 inv_1_Y_020:25 724.767375
27 inv_1_Y_020:25 u2:A 0
*END
