// Written by abceff nets -seed 1
// Case net fa_1_SUM_011: fa_1 SUM driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_011"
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

*D_NET fa_1_SUM_011 32.2296006
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_011:1 0.413200008
2 fa_1_SUM_011:2 0.826400016
3 fa_1_SUM_011:3 0.826400016
4 fa_1_SUM_011:4 0.826400016
5 fa_1_SUM_011:5 0.826400016
6 fa_1_SUM_011:6 0.826400016
7 fa_1_SUM_011:7 0.826400016
8 fa_1_SUM_011:8 0.826400016
9 fa_1_SUM_011:9 0.826400016
10 fa_1_SUM_011:10 0.826400016
11 fa_1_SUM_011:11 0.826400016
12 fa_1_SUM_011:12 0.826400016
13 fa_1_SUM_011:13 0.826400016
14 fa_1_SUM_011:14 1.21008574
15 fa_1_SUM_011:15 0.767371444
16 fa_1_SUM_011:16 0.767371444
17 fa_1_SUM_011:17 0.767371444
18 fa_1_SUM_011:18 0.767371444
19 fa_1_SUM_011:19 0.767371444
20 fa_1_SUM_011:20 0.767371444
21 fa_1_SUM_011:21 0.383685722
22 fa_1_SUM_011:22 0.826400016
23 fa_1_SUM_011:23 0.826400016
24 fa_1_SUM_011:24 0.826400016
25 fa_1_SUM_011:25 0.826400016
26 fa_1_SUM_011:26 0.826400016
27 fa_1_SUM_011:27 0.826400016
28 fa_1_SUM_011:28 0.826400016
29 fa_1_SUM_011:29 0.826400016
30 fa_1_SUM_011:30 0.826400016
31 fa_1_SUM_011:31 0.826400016
32 fa_1_SUM_011:32 0.826400016
33 fa_1_SUM_011:33 0.826400016
34 fa_1_SUM_011:34 0.79688573
35 fa_1_SUM_011:35 0.767371444
36 fa_1_SUM_011:36 0.767371444
37 fa_1_SUM_011:37 0.767371444
38 fa_1_SUM_011:38 0.767371444
39 fa_1_SUM_011:39 0.767371444
40 fa_1_SUM_011:40 0.767371444
41 fa_1_SUM_011:41 0.383685722
*RES
1 u0:SUM fa_1_SUM_011:1 0
2 fa_1_SUM_011:1 fa_1_SUM_011:2 709.646875
3 fa_1_SUM_011:2 fa_1_SUM_011:3 709.646875
4 fa_1_SUM_011:3 fa_1_SUM_011:4 709.646875
5 fa_1_SUM_011:4 fa_1_SUM_011:5 709.646875
6 fa_1_SUM_011:5 fa_1_SUM_011:6 709.646875
7 fa_1_SUM_011:6 fa_1_SUM_011:7 709.646875
8 fa_1_SUM_011:7 fa_1_SUM_011:8 709.646875
9 fa_1_SUM_011:8 fa_1_SUM_011:9 709.646875
10 fa_1_SUM_011:9 fa_1_SUM_011:10 709.646875
11 fa_1_SUM_011:10 fa_1_SUM_011:11 709.646875
12 fa_1_SUM_011:11 fa_1_SUM_011:12 709.646875
13 fa_1_SUM_011:12 fa_1_SUM_011:13 709.646875
14 fa_1_SUM_011:13 fa_1_SUM_011:14 709.646875
15 fa_1_SUM_011:14 fa_1_SUM_011:15 658.957813
16 fa_1_SUM_011:15 fa_1_SUM_011:16 658.957813
17 fa_1_SUM_011:16 fa_1_SUM_011:17 658.957813
18 fa_1_SUM_011:17 fa_1_SUM_011:18 658.957813
19 fa_1_SUM_011:18 fa_1_SUM_011:19 658.957813
20 fa_1_SUM_011:19 fa_1_SUM_011:20 658.957813
21 fa_1_SUM_011:20 fa_1_SUM_011:21 658.957813
22 fa_1_SUM_011:21 u1:A 0
23 fa_1_SUM_011:14 fa_1_SUM_011:22 709.646875
24 fa_1_SUM_011:22 fa_1_SUM_011:23 709.646875
25 fa_1_SUM_011:23 fa_1_SUM_011:24 709.646875
26 fa_1_SUM_011:24 fa_1_SUM_011:25 709.646875
27 fa_1_SUM_011:25 fa_1_SUM_011:26 709.646875
28 fa_1_SUM_011:26 fa_1_SUM_011:27 709.646875
29 fa_1_SUM_011:27 fa_1_SUM_011:28 709.646875
30 fa_1_SUM_011:28 fa_1_SUM_011:29 709.646875
31 fa_1_SUM_011:29 fa_1_SUM_011:30 709.646875
32 fa_1_SUM_011:30 fa_1_SUM_011:31 709.646875
33 fa_1_SUM_011:31 fa_1_SUM_011:32 709.646875
34 fa_1_SUM_011:32 fa_1_SUM_011:33 709.646875
35 fa_1_SUM_011:33 fa_1_SUM_011:34 709.646875
36 fa_1_SUM_011:34 fa_1_SUM_011:35 658.957813
37 fa_1_SUM_011:35 fa_1_SUM_011:36 658.957813
38 fa_1_SUM_011:36 fa_1_SUM_011:37 658.957813
39 fa_1_SUM_011:37 fa_1_SUM_011:38 658.957813
40 fa_1_SUM_011:38 fa_1_SUM_011:39 658.957813
41 fa_1_SUM_011:39 fa_1_SUM_011:40 658.957813
42 fa_1_SUM_011:40 fa_1_SUM_011:41 658.957813
43 fa_1_SUM_011:41 u2:A 0
*END
