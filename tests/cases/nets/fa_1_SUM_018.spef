// Written by abceff nets -seed 1
// Case net fa_1_SUM_018: fa_1 SUM driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_018"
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

*D_NET fa_1_SUM_018 8.10974378
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_018:1 0.405487189
2 fa_1_SUM_018:2 0.810974378
3 fa_1_SUM_018:3 0.810974378
4 fa_1_SUM_018:4 0.810974378
5 fa_1_SUM_018:5 0.810974378
6 fa_1_SUM_018:6 0.810974378
7 fa_1_SUM_018:7 0.810974378
8 fa_1_SUM_018:8 0.810974378
9 fa_1_SUM_018:9 0.810974378
10 fa_1_SUM_018:10 0.810974378
11 fa_1_SUM_018:11 0.405487189
*RES
1 u0:SUM fa_1_SUM_018:1 0
2 fa_1_SUM_018:1 fa_1_SUM_018:2 696.400559
3 fa_1_SUM_018:2 fa_1_SUM_018:3 696.400559
4 fa_1_SUM_018:3 fa_1_SUM_018:4 696.400559
5 fa_1_SUM_018:4 fa_1_SUM_018:5 696.400559
6 fa_1_SUM_018:5 fa_1_SUM_018:6 696.400559
7 fa_1_SUM_018:6 fa_1_SUM_018:7 696.400559
8 fa_1_SUM_018:7 fa_1_SUM_018:8 696.400559
9 fa_1_SUM_018:8 fa_1_SUM_018:9 696.400559
10 fa_1_SUM_018:9 fa_1_SUM_018:10 696.400559
11 fa_1_SUM_018:10 fa_1_SUM_018:11 696.400559
12 fa_1_SUM_018:11 u1:B 0
*END
