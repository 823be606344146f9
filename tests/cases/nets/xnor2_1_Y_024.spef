// Written by abceff nets -seed 1
// Case net xnor2_1_Y_024: xnor2_1 Y driving a comb of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_024"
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

*D_NET xnor2_1_Y_024 21.2425536
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_024:1 0.3319149
2 xnor2_1_Y_024:2 0.6638298
3 xnor2_1_Y_024:3 0.6638298
4 xnor2_1_Y_024:4 0.6638298
5 xnor2_1_Y_024:5 0.995744701
6 xnor2_1_Y_024:6 0.6638298
7 xnor2_1_Y_024:7 0.6638298
8 xnor2_1_Y_024:8 0.6638298
9 xnor2_1_Y_024:9 0.3319149
10 xnor2_1_Y_024:10 0.6638298
11 xnor2_1_Y_024:11 0.6638298
12 xnor2_1_Y_024:12 0.6638298
13 xnor2_1_Y_024:13 0.995744701
14 xnor2_1_Y_024:14 0.6638298
15 xnor2_1_Y_024:15 0.6638298
16 xnor2_1_Y_024:16 0.6638298
17 xnor2_1_Y_024:17 0.3319149
18 xnor2_1_Y_024:18 0.6638298
19 xnor2_1_Y_024:19 0.6638298
20 xnor2_1_Y_024:20 0.6638298
21 xnor2_1_Y_024:21 0.995744701
22 xnor2_1_Y_024:22 0.6638298
23 xnor2_1_Y_024:23 0.6638298
24 xnor2_1_Y_024:24 0.6638298
25 xnor2_1_Y_024:25 0.3319149
26 xnor2_1_Y_024:26 0.6638298
27 xnor2_1_Y_024:27 0.6638298
28 xnor2_1_Y_024:28 0.6638298
29 xnor2_1_Y_024:29 0.6638298
30 xnor2_1_Y_024:30 0.6638298
31 xnor2_1_Y_024:31 0.6638298
32 xnor2_1_Y_024:32 0.6638298
33 xnor2_1_Y_024:33 0.3319149
*RES
1 u0:Y xnor2_1_Y_024:1 0
2 xnor2_1_Y_024:1 xnor2_1_Y_024:2 570.044451
3 xnor2_1_Y_024:2 xnor2_1_Y_024:3 570.044451
4 xnor2_1_Y_024:3 xnor2_1_Y_024:4 570.044451
5 xnor2_1_Y_024:4 xnor2_1_Y_024:5 570.044451
6 xnor2_1_Y_024:5 xnor2_1_Y_024:6 570.044451
7 xnor2_1_Y_024:6 xnor2_1_Y_024:7 570.044451
8 xnor2_1_Y_024:7 xnor2_1_Y_024:8 570.044451
9 xnor2_1_Y_024:8 xnor2_1_Y_024:9 570.044451
10 xnor2_1_Y_024:9 u1:B 0
11 xnor2_1_Y_024:5 xnor2_1_Y_024:10 570.044451
12 xnor2_1_Y_024:10 xnor2_1_Y_024:11 570.044451
13 xnor2_1_Y_024:11 xnor2_1_Y_024:12 570.044451
14 xnor2_1_Y_024:12 xnor2_1_Y_024:13 570.044451
15 xnor2_1_Y_024:13 xnor2_1_Y_024:14 570.044451
16 xnor2_1_Y_024:14 xnor2_1_Y_024:15 570.044451
17 xnor2_1_Y_024:15 xnor2_1_Y_024:16 570.044451
18 xnor2_1_Y_024:16 xnor2_1_Y_024:17 570.044451
19 xnor2_1_Y_024:17 u2:A 0
20 xnor2_1_Y_024:13 xnor2_1_Y_024:18 570.044451
21 xnor2_1_Y_024:18 xnor2_1_Y_024:19 570.044451
22 xnor2_1_Y_024:19 xnor2_1_Y_024:20 570.044451
23 xnor2_1_Y_024:20 xnor2_1_Y_024:21 570.044451
24 xnor2_1_Y_024:21 xnor2_1_Y_024:22 570.044451
25 xnor2_1_Y_024:22 xnor2_1_Y_024:23 570.044451
26 xnor2_1_Y_024:23 xnor2_1_Y_024:24 570.044451
27 xnor2_1_Y_024:24 xnor2_1_Y_024:25 570.044451
28 xnor2_1_Y_024:25 u3:A 0
29 xnor2_1_Y_024:21 xnor2_1_Y_024:26 570.044451
30 xnor2_1_Y_024:26 xnor2_1_Y_024:27 570.044451
31 xnor2_1_Y_024:27 xnor2_1_Y_024:28 570.044451
32 xnor2_1_Y_024:28 xnor2_1_Y_024:29 570.044451
33 xnor2_1_Y_024:29 xnor2_1_Y_024:30 570.044451
34 xnor2_1_Y_024:30 xnor2_1_Y_024:31 570.044451
35 xnor2_1_Y_024:31 xnor2_1_Y_024:32 570.044451
36 xnor2_1_Y_024:32 xnor2_1_Y_024:33 570.044451
37 xnor2_1_Y_024:33 u4:B 0
*END
