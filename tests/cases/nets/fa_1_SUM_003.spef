// Written by abceff nets -seed 1
// Case net fa_1_SUM_003: fa_1 SUM driving a htree of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_003"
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

*D_NET fa_1_SUM_003 27.2672112
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_SUM_003:1 0.4009884
2 fa_1_SUM_003:2 0.801976799
3 fa_1_SUM_003:3 0.801976799
4 fa_1_SUM_003:4 0.801976799
5 fa_1_SUM_003:5 0.801976799
6 fa_1_SUM_003:6 0.801976799
7 fa_1_SUM_003:7 0.801976799
8 fa_1_SUM_003:8 0.801976799
9 fa_1_SUM_003:9 0.801976799
10 fa_1_SUM_003:10 0.801976799
11 fa_1_SUM_003:11 0.801976799
12 fa_1_SUM_003:12 0.801976799
13 fa_1_SUM_003:13 0.801976799
14 fa_1_SUM_003:14 0.801976799
15 fa_1_SUM_003:15 0.801976799
16 fa_1_SUM_003:16 0.801976799
17 fa_1_SUM_003:17 0.801976799
18 fa_1_SUM_003:18 1.15841093
19 fa_1_SUM_003:19 0.757422533
20 fa_1_SUM_003:20 0.757422533
21 fa_1_SUM_003:21 0.757422533
22 fa_1_SUM_003:22 0.757422533
23 fa_1_SUM_003:23 0.757422533
24 fa_1_SUM_003:24 0.757422533
25 fa_1_SUM_003:25 0.757422533
26 fa_1_SUM_003:26 0.757422533
27 fa_1_SUM_003:27 0.378711266
28 fa_1_SUM_003:28 0.757422533
29 fa_1_SUM_003:29 0.757422533
30 fa_1_SUM_003:30 0.757422533
31 fa_1_SUM_003:31 0.757422533
32 fa_1_SUM_003:32 0.757422533
33 fa_1_SUM_003:33 0.757422533
34 fa_1_SUM_003:34 0.757422533
35 fa_1_SUM_003:35 0.757422533
36 fa_1_SUM_003:36 0.378711266
*RES
1 u0:SUM fa_1_SUM_003:1 0
2 fa_1_SUM_003:1 fa_1_SUM_003:2 8.44967627
3 fa_1_SUM_003:2 fa_1_SUM_003:3 8.44967627
4 fa_1_SUM_003:3 fa_1_SUM_003:4 8.44967627
5 fa_1_SUM_003:4 fa_1_SUM_003:5 8.44967627
6 fa_1_SUM_003:5 fa_1_SUM_003:6 8.44967627
7 fa_1_SUM_003:6 fa_1_SUM_003:7 8.44967627
8 fa_1_SUM_003:7 fa_1_SUM_003:8 8.44967627
9 fa_1_SUM_003:8 fa_1_SUM_003:9 8.44967627
10 fa_1_SUM_003:9 fa_1_SUM_003:10 8.44967627
11 fa_1_SUM_003:10 fa_1_SUM_003:11 8.44967627
12 fa_1_SUM_003:11 fa_1_SUM_003:12 8.44967627
13 fa_1_SUM_003:12 fa_1_SUM_003:13 8.44967627
14 fa_1_SUM_003:13 fa_1_SUM_003:14 8.44967627
15 fa_1_SUM_003:14 fa_1_SUM_003:15 8.44967627
16 fa_1_SUM_003:15 fa_1_SUM_003:16 8.44967627
17 fa_1_SUM_003:16 fa_1_SUM_003:17 8.44967627
18 fa_1_SUM_003:17 fa_1_SUM_003:18 8.44967627
19 fa_1_SUM_003:18 fa_1_SUM_003:19 7.98024981
20 fa_1_SUM_003:19 fa_1_SUM_003:20 7.98024981
21 fa_1_SUM_003:20 fa_1_SUM_003:21 7.98024981
22 fa_1_SUM_003:21 fa_1_SUM_003:22 7.98024981
23 fa_1_SUM_003:22 fa_1_SUM_003:23 7.98024981
24 fa_1_SUM_003:23 fa_1_SUM_003:24 7.98024981
25 fa_1_SUM_003:24 fa_1_SUM_003:25 7.98024981
26 fa_1_SUM_003:25 fa_1_SUM_003:26 7.98024981
27 fa_1_SUM_003:26 fa_1_SUM_003:27 7.98024981
28 fa_1_SUM_003:27 u1:A 0
29 fa_1_SUM_003:18 fa_1_SUM_003:28 7.98024981
30 fa_1_SUM_003:28 fa_1_SUM_003:29 7.98024981
31 fa_1_SUM_003:29 fa_1_SUM_003:30 7.98024981
32 fa_1_SUM_003:30 fa_1_SUM_003:31 7.98024981
33 fa_1_SUM_003:31 fa_1_SUM_003:32 7.98024981
34 fa_1_SUM_003:32 fa_1_SUM_003:33 7.98024981
35 fa_1_SUM_003:33 fa_1_SUM_003:34 7.98024981
36 fa_1_SUM_003:34 fa_1_SUM_003:35 7.98024981
37 fa_1_SUM_003:35 fa_1_SUM_003:36 7.98024981
38 fa_1_SUM_003:36 u2:A 0
*END
