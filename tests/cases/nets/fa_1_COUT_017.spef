// Written by abceff nets -seed 1
// Case net fa_1_COUT_017: fa_1 COUT driving a star of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_017"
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

*D_NET fa_1_COUT_017 15.5176458
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_017:1 0.387941144
2 fa_1_COUT_017:2 0.775882289
3 fa_1_COUT_017:3 0.775882289
4 fa_1_COUT_017:4 0.775882289
5 fa_1_COUT_017:5 0.775882289
6 fa_1_COUT_017:6 0.775882289
7 fa_1_COUT_017:7 0.775882289
8 fa_1_COUT_017:8 0.775882289
9 fa_1_COUT_017:9 0.775882289
10 fa_1_COUT_017:10 0.775882289
11 fa_1_COUT_017:11 0.775882289
12 fa_1_COUT_017:12 0.775882289
13 fa_1_COUT_017:13 0.775882289
14 fa_1_COUT_017:14 0.775882289
15 fa_1_COUT_017:15 0.775882289
16 fa_1_COUT_017:16 0.775882289
17 fa_1_COUT_017:17 0.775882289
18 fa_1_COUT_017:18 0.775882289
19 fa_1_COUT_017:19 0.775882289
20 fa_1_COUT_017:20 0.775882289
21 fa_1_COUT_017:21 0.387941144
*RES
1 u0:COUT fa_1_COUT_017:1 0
2 fa_1_COUT_017:1 fa_1_COUT_017:2 8.89398815
3 fa_1_COUT_017:2 fa_1_COUT_017:3 8.89398815
4 fa_1_COUT_017:3 fa_1_COUT_017:4 8.89398815
5 fa_1_COUT_017:4 fa_1_COUT_017:5 8.89398815
6 fa_1_COUT_017:5 fa_1_COUT_017:6 8.89398815
7 fa_1_COUT_017:6 fa_1_COUT_017:7 8.89398815
8 fa_1_COUT_017:7 fa_1_COUT_017:8 8.89398815
9 fa_1_COUT_017:8 fa_1_COUT_017:9 8.89398815
10 fa_1_COUT_017:9 fa_1_COUT_017:10 8.89398815
11 fa_1_COUT_017:10 fa_1_COUT_017:11 8.89398815
12 fa_1_COUT_017:11 fa_1_COUT_017:12 8.89398815
13 fa_1_COUT_017:12 fa_1_COUT_017:13 8.89398815
14 fa_1_COUT_017:13 fa_1_COUT_017:14 8.89398815
15 fa_1_COUT_017:14 fa_1_COUT_017:15 8.89398815
16 fa_1_COUT_017:15 fa_1_COUT_017:16 8.89398815
17 fa_1_COUT_017:16 fa_1_COUT_017:17 8.89398815
18 fa_1_COUT_017:17 fa_1_COUT_017:18 8.89398815
19 fa_1_COUT_017:18 fa_1_COUT_017:19 8.89398815
20 fa_1_COUT_017:19 fa_1_COUT_017:20 8.89398815
21 fa_1_COUT_017:20 fa_1_COUT_017:21 8.89398815
22 fa_1_COUT_017:21 u1:B 0
*END
