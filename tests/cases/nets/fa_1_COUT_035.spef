// Written by abceff nets -seed 1
// Case net fa_1_COUT_035: fa_1 COUT driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_035"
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

*D_NET fa_1_COUT_035 27.4343347
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_035:1 0.415671739
2 fa_1_COUT_035:2 0.831343477
3 fa_1_COUT_035:3 0.831343477
4 fa_1_COUT_035:4 0.831343477
5 fa_1_COUT_035:5 0.831343477
6 fa_1_COUT_035:6 0.831343477
7 fa_1_COUT_035:7 0.831343477
8 fa_1_COUT_035:8 0.831343477
9 fa_1_COUT_035:9 0.831343477
10 fa_1_COUT_035:10 0.831343477
11 fa_1_COUT_035:11 0.831343477
12 fa_1_COUT_035:12 1.2123759
13 fa_1_COUT_035:13 0.762064854
14 fa_1_COUT_035:14 0.762064854
15 fa_1_COUT_035:15 0.762064854
16 fa_1_COUT_035:16 0.762064854
17 fa_1_COUT_035:17 0.762064854
18 fa_1_COUT_035:18 0.381032427
19 fa_1_COUT_035:19 0.831343477
20 fa_1_COUT_035:20 0.831343477
21 fa_1_COUT_035:21 0.831343477
22 fa_1_COUT_035:22 0.831343477
23 fa_1_COUT_035:23 0.831343477
24 fa_1_COUT_035:24 0.831343477
25 fa_1_COUT_035:25 0.831343477
26 fa_1_COUT_035:26 0.831343477
27 fa_1_COUT_035:27 0.831343477
28 fa_1_COUT_035:28 0.831343477
29 fa_1_COUT_035:29 0.796704166
30 fa_1_COUT_035:30 0.762064854
31 fa_1_COUT_035:31 0.762064854
32 fa_1_COUT_035:32 0.762064854
33 fa_1_COUT_035:33 0.762064854
34 fa_1_COUT_035:34 0.762064854
35 fa_1_COUT_035:35 0.381032427
*RES
1 u0:COUT fa_1_COUT_035:1 0
2 fa_1_COUT_035:1 fa_1_COUT_035:2 713.891928
3 fa_1_COUT_035:2 fa_1_COUT_035:3 713.891928
4 fa_1_COUT_035:3 fa_1_COUT_035:4 713.891928
5 fa_1_COUT_035:4 fa_1_COUT_035:5 713.891928
6 fa_1_COUT_035:5 fa_1_COUT_035:6 713.891928
7 fa_1_COUT_035:6 fa_1_COUT_035:7 713.891928
8 fa_1_COUT_035:7 fa_1_COUT_035:8 713.891928
9 fa_1_COUT_035:8 fa_1_COUT_035:9 713.891928
10 fa_1_COUT_035:9 fa_1_COUT_035:10 713.891928
11 fa_1_COUT_035:10 fa_1_COUT_035:11 713.891928
12 fa_1_COUT_035:11 fa_1_COUT_035:12 713.891928
13 fa_1_COUT_035:12 fa_1_COUT_035:13 654.400934
14 fa_1_COUT_035:13 fa_1_COUT_035:14 654.400934
15 fa_1_COUT_035:14 fa_1_COUT_035:15 654.400934
16 fa_1_COUT_035:15 fa_1_COUT_035:16 654.400934
17 fa_1_COUT_035:16 fa_1_COUT_035:17 654.400934
18 fa_1_COUT_035:17 fa_1_COUT_035:18 654.400934
19 fa_1_COUT_035:18 u1:A 0
20 fa_1_COUT_035:12 fa_1_COUT_035:19 713.891928
21 fa_1_COUT_035:19 fa_1_COUT_035:20 713.891928
22 fa_1_COUT_035:20 fa_1_COUT_035:21 713.891928
23 fa_1_COUT_035:21 fa_1_COUT_035:22 713.891928
24 fa_1_COUT_035:22 fa_1_COUT_035:23 713.891928
25 fa_1_COUT_035:23 fa_1_COUT_035:24 713.891928
26 fa_1_COUT_035:24 fa_1_COUT_035:25 713.891928
27 fa_1_COUT_035:25 fa_1_COUT_035:26 713.891928
28 fa_1_COUT_035:26 fa_1_COUT_035:27 713.891928
29 fa_1_COUT_035:27 fa_1_COUT_035:28 713.891928
30 fa_1_COUT_035:28 fa_1_COUT_035:29 713.891928
31 fa_1_COUT_035:29 fa_1_COUT_035:30 654.400934
32 fa_1_COUT_035:30 fa_1_COUT_035:31 654.400934
33 fa_1_COUT_035:31 fa_1_COUT_035:32 654.400934
34 fa_1_COUT_035:32 fa_1_COUT_035:33 654.400934
35 fa_1_COUT_035:33 fa_1_COUT_035:34 654.400934
36 fa_1_COUT_035:34 fa_1_COUT_035:35 654.400934
37 fa_1_COUT_035:35 u2:B 0
*END
